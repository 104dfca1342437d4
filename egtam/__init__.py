"""Egtam: compiler for a padded test tile around an SR-latch time amplifier on IHP SG13G2."""
