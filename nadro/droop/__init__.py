"""nadro droop: drops.csv, the supply step of each instance, and the per-instance SDF (section 7)."""
