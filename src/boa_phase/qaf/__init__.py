"""The qaf block: its device-level network and sizing, the layout plan and the sizing report."""
