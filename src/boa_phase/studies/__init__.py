"""Studies and views: the corner study, hand sizing, convergence, robustness, throughput, our re-simulation, the views and the characterisation."""
