"""Passive quadrature networks for IHP SG13G2."""
