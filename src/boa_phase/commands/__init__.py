"""The size and check commands of the command line."""
