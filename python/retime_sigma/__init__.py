"""retime-sigma measurement and loop code."""
