"""The whole tile: every block of one parameter set."""
