"""Stelvo: low-voltage current-mode bipolar cells for IHP SG13G2."""
