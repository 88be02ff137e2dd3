# Preamp gain with plain diode loads

The first preamp had an nfet_01v8_lvt pair (W = 6 µm, L = 0.15 µm) into diode-connected pfet_01v8_lvt loads alone, and a scratch deck of the preamp and bias gave a gain of only 2.3 to 2.5 over tt, ss_cold and ff_hot. With diode loads the gain is gm of the pair over gm of the load, and at 25 µA a side the load cannot be made weak enough without pulling the output CM under the latch threshold at ss_cold. The short pair also lost gain to its own output conductance. The pair is now 0.25 µm long and the loads 0.5 µm, with a cross-coupled pfet_01v8_lvt pair at half the diode width, which cancels half of the load gm. `signoff sim signoff/naiad.toml comparator` now gives a gain of 6.3 to 6.9 at the three corners.

Every figure in this note is from a schematic simulation; nothing here was drawn or extracted.
