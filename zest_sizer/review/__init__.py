"""Hand analysis for the spec review."""
