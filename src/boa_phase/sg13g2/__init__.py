"""SG13G2 devices: the spiral model and its fit, partial inductances, drawn wires, device equivalents at the kit's corners and the floorplan."""
