"""Aging-aware Liberty characterisation of sky130_fd_sc_hd cells."""
