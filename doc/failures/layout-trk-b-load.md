# First floor plan of the bootstrap pair lost SFDR to trk_b wiring

The first drawing interleaved the main switches and dummies in one row of sixteen units, four of each per side, which spread them over 25 µm across the axis. Each side's trk_b inverter sat at the far end of its logic row, so trk_b ran the whole width of the core in two channels and carried 20.5 fF of extracted wiring a side. The extracted pair met the 70 dB row only narrowly, at 72.6 dB at ss_cold and 71.4 dB at ff_hot, where the schematic reads 81.1 dB and 74.6 dB.

We found the cause by removing groups of extracted capacitances from the ss_cold netlist. Without those on trk_b the SFDR rose to 91.5 dB, and without those on grd it fell to 65.6 dB. The hold edge is a race between trk_b, which discharges the main gate through the shield, and grd, which pulls the bottom plate of C3 to ground. When grd wins, the main gate follows the bottom plate down, and the instant at which the switch opens then depends on the input.

The drawing now puts the switch and dummy halves in common centroid over two rows of four columns, 6.3 µm wide, with the trk_b inverter right beside them, and trk_b carries 9.9 fF a side. A stronger trk_b inverter, or a grd that rises a little later, would take this race out of the layout's hands.

Note that ngspice's default reltol of 1e-3 is too loose for this bench. At that tolerance the schematic read 95.7 dB at ff_hot, where 1e-4 and 1e-5 agree on 74.6 dB, so the pair bench now sets reltol to 1e-4.

Every figure here is from scratch reruns, not kept, of the decks that `signoff sim signoff/bootstrap.toml pair` wrote, at reltol 1e-4 unless the text gives another tolerance. The extracted figures and capacitances are from Magic's extraction of the first floor plan, except the 9.9 fF of the present one.
