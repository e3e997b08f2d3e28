"""Octick: TSPC and timing cells for IHP SG13G2, and the tools that build their views."""
