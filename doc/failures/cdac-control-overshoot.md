# CDAC control inputs overshoot vdd

In the first cut the pre-driver NMOS of b1 saw a gate-source voltage of 2.024 V at ff_hot, and the pre-driver PMOS 2.002 V gate to drain (scratch run of the cdac_settle testbench at ff_hot with every driver node saved and scanned). The sky130_fd_sc_hd__buf_2 that drives a control input had nothing on its output but two small pre-driver gates, so its own Miller kick carried the output about 45 mV above vdd on each edge. A 10 fF routing estimate now sits on every control input of the cdac, which is about what the wire from the SAR logic adds, and the worst case is 1.992 V.

Every figure in this note is from a schematic simulation; nothing here was drawn or extracted.
