"""The search: design problems, the optimiser and the check of its cost function."""
