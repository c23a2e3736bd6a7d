"""joist-tally: pattern source, code reader and figures of the integrating digitizer."""
