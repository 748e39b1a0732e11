"""One layout generator per cell: build(layout) -> top cell."""
