"""The network core: topologies, figures, the nodal solver, the references, loads, netlists, ngspice and schematics."""
