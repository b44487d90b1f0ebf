"""Rockphase per-reference-cycle model: its fit, the plant and the loop transfer."""
