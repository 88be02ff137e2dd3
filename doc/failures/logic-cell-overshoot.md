# Standard-cell overshoot against the stress limit

The stress bench of the whole ADC at tt (`signoff sim signoff/naiad.toml stress --corner tt`) gave 2.39 V, on a vdd of 1.8 V, and the worst devices were all inside sky130_fd_sc_hd__dfrtp_1 flip-flops of the SAR logic. An internal latch node of each flip-flop is isolated while the clock switches and is kicked about 0.45 V above vdd through the gate-drain capacitance of its neighbours. The `cell_stress` bench repeats this on one flip-flop and two inverters and gives 2.25 V at ff_hot. A scratch run with Gear integration and a 5 ps step gave the same figure, so it is not numerical ringing, and every flip-flop of the library that was tried (dfrtp, dfrbp, dfxtp, dfstp, dfbbp, dlxtp, edfxtp) reached 2.2 to 2.3 V at ff_hot. Note that the kit's cell netlists carry no wiring capacitance, which would soften the kick somewhat. The fix is not in yet: the logic, the phase buffers and the latch must move to an internal rail well below vdd, with level shifting into the vdd blocks.

The logic now runs from its own 1.35 V rail (failure note "Kit cells on the core rail still overshoot at their stack nodes" gives the figures).

Every figure in this note is from a schematic simulation; nothing here was drawn or extracted.
