"""State-dependent leakage of sky130 standard cells."""
