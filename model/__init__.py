"""Rockphase per-reference-cycle model: its fit, the plant, the loop transfer and the model bench."""
