"""scgain measurement, trim and model code."""
