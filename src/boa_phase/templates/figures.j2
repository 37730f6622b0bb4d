{% macro figures(voi, voq, inp, inn, centre) %}
* figures
* unset units keeps cph() in radians whatever a .spiceinit sets. cph() is continuous
* over the band, so the wrap to -180..180 deg is done here.
* meas keeps 7 significant digits of its result, which is all the figures carry.
unset units
let vin = v({{ inp }}) - v({{ inn }})
let phase_unwrapped = 90 - cph({{ voq }} / {{ voi }}) * 180 / pi
let phase_curve = phase_unwrapped - 360 * floor((phase_unwrapped + 180) / 360)
let phase_magnitude = abs(phase_curve)
let gain_curve = (mag({{ voq }}) - mag({{ voi }})) / mag({{ voi }})
let gain_magnitude = abs(gain_curve)
let gain_average = (mag({{ voi }}) + mag({{ voq }})) / (2 * mag(vin))
meas ac phase_worst max phase_magnitude
meas ac gain_worst max gain_magnitude
meas ac gain_centre find gain_average at={{ centre }}
let phase_error_deg = phase_worst
let gain_error = gain_worst
let gain_mean = gain_centre
print phase_error_deg
print gain_error
print gain_mean
{% endmacro %}
