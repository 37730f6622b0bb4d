"""The specification's limits that the search and its reports hold."""
LIMITS = dict(phase_error_deg=4.0, gain_error=0.25, gain_mean=0.7)

STRETCH_GAIN_ERROR = 0.17
