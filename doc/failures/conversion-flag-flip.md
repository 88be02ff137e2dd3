# A step flag flips on a falling clock edge

The conversion bench at ff_hot, with trapezoidal integration, missed `levels` badly: 36.7 LSB with a 5 ns step ceiling and 17.3 LSB with a 1 ns ceiling (`signoff sim signoff/naiad.toml conversion --corner ff_hot`), while tt and ss_cold were within 0.6 LSB. The level at +0.751172 V converted to 856 where the endpoint line gives about 839. A scratch copy of that run with the top plates, the comparator and the bottom-plate controls saved showed the cause: the act flag of step 6, a sky130_fd_sc_hd__dfrtp_1 whose D had been high since the rising edge, changed its output on the falling clock edge at 1667.4 ns, half a cycle early. pb6 then switched a 4-unit half of the P array during the sixth comparison, the top plate moved 10 mV under the comparator, and two decisions came out wrong.

A flip-flop cannot do that, and the simulator made it do so. In a scratch deck of one dfrtp_1 at ff_hot, the slave latch node moved 0.245 V at the falling edge with the trapezoidal method and a 1 ns ceiling, but only 0.017 V with a 10 ps step and 0.012 V with Gear integration at the 1 ns ceiling. In the whole ADC the same ringing was enough to flip the latch. The SAR logic alone at ff_hot, run 6.5 µs with Gear, took 284 CPU-s against 245 CPU-s with the trapezoidal method.

Fix: the whole-ADC decks of the conversion bench use Gear integration (`.options method=gear`) at the 1 ns ceiling. A `signoff sim` run at ff_hot then gave 0.418 LSB in 34.0 CPU-minutes for the eight levels, with the logic netlist of that time; the CI run of 2026-12-25 (`.ci/run` of commit 131117e on a clean clone, logic rebuilt from source) gives the same 0.418 LSB at ff_hot in 35.00 CPU-minutes.

Every figure in this note is from a schematic simulation; nothing here was drawn or extracted.
