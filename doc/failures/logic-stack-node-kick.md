# Kit cells on the core rail still overshoot at their stack nodes

Moving the logic to the 1.6 V core rail took the rails of every standard cell 0.38 V below vdd at ff_hot, which should have left room for the 0.3 to 0.4 V kicks seen on vdd. It was not enough. In the stress run of the whole ADC at tt (`signoff sim signoff/naiad.toml stress --corner tt`) the worst devices are all inside kit cells, with 2.14 V across a device of a nand3_1 and 2.08 to 2.10 V across device X12 of every dfrtp_1 of the logic. The cell stress bench (one flip-flop and three inverters behind pin receivers) gives 2.011 V at tt, 1.942 V at ss_cold and 1.909 V at ff_hot.

The node is the middle of a series stack. In dfrtp_1 it is a_651_413#, between two PMOS of a clocked inverter, which floats while both are off and is lifted to 2.01 V, 0.41 V above the rail, when the clock and data edges couple into it through the gate capacitances. Its junction to the n-well clamps it only near 0.5 V above vdda, and less at 125 °C, which is why tt is worse than ff_hot here.

We tried the pin receiver's output stage at half and at twice its width, because the edge rate of the clock and data into the flip-flop sets the kick. Neither helped (2.097 V and 2.040 V at tt against 2.011 V), and the original size stays. Moving vdda lower would cost the bootstrap drive and the comparator's headroom at ss_cold, and a flip-flop without floating stack nodes is not in the kit's hd library. The rows `device_stress` and `logic_cell_stress` stay in `signoff/pending` with these figures.

The fix came with the logic rail. Every kit cell now runs from vddl, 1.35 V from a second LDO, with level shifters up to vdda for the phases and outputs and two vddl inverters down for the decision and the core rail-good flag. The clamp stays about 0.5 V above the cell's rail, so the stack nodes now stop near 1.85 V. The stress run of the whole ADC reads 1.863 V at tt, 1.969 V at ss_cold and 1.985 V at ff_hot (`signoff sim signoff/naiad.toml stress` at each corner), where the worst devices are now the bootstrap pair at ss_cold and devices that hold vdd itself at ff_hot. The cell stress bench, with its flip-flop and receivers on vddl, reads 1.620, 1.747 and 1.604 V.

Every figure here is from the schematic of the project's blocks, the extracted bootstrap pair and the kit cells extracted by Magic, from `signoff sim` runs of the named benches.
