# Array substrate left floating in the extraction

The first drawing of the unit array had no substrate contact, because nothing in it sits in the substrate. Magic then extracted the substrate under the array as a net of its own, `untied_substrate`, with 45 fF to the a1 plates alone and a share of every other plate's metal3 and metal2. In the whole ADC that node floated behind capacitors, so the bottom plates' capacitance to ground was wrong, and an operating point had nothing to set it.

The array now has a substrate tap at its lower left corner, tied to the vss exit of the corner dummy on metal2. In the extraction the same capacitances now go to vss (60 fF from the a1 plates), and no other substrate net is left. The group weights did not move (a1 128.028 units, worst DNL 0.0964 LSB without the tap and 0.0963 LSB with it at tt), because the substrate only loads the bottom plates, which the drivers hold.

The figures are from `signoff run -j 1 signoff/cdac.toml --only pex` on the present layout with and without the tap, read in the extracted netlist `build/signoff/cdac/netlists/cdac_array.spice`, and from `signoff sim signoff/cdac.toml array --corner tt` on each.
