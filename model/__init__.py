"""Rockphase behavioural model and the measurement code of its benches."""
