"""Layout of Stelvo slices in KLayout Python: the kit's PCells (kit), drawing helpers (draw), the slice
template (frame) and the clock-steered core that stv_latch and stv_mux2 share (core)."""
