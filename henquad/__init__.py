"""SG13G2 layout primitives and analysis for the qmix mixer."""
