# Rail bench read both rails below ground

Once the forced logic LDO of the trip measurement was in the rail bench, the operating point at peak load failed at tt. Gmin and source stepping both failed, ngspice fell back to a transient operating point, and the bench printed vdda_v = -0.630 V and vddl_peak_v = -0.632 V with no error. The forced instance has its loop open, so its amplifier output sits at a rail on almost no current, and that stalls Newton for the whole deck. On the shared vref the same instance also stopped the power-up 8 ns into the ramp with a timestep too small.

The forced instance now has a supply and a reference of its own, both at zero except while its trip is searched, and a nodeset starts every operating point near the regulated rails. The trip is found by a bisection of twelve operating points, because a DC sweep of the forced rail took up to 2000 iterations a point at ss_cold and over two minutes for the bench. With the planted start-up fault of the core LDO, the 0.5 Ω and 10 Ω that both LDOs shared drove the power-up into 25 ps steps, and a run at tt went on for over 15 minutes, so each LDO now has its own. The bench now runs in 10 to 17 s a corner, and 11 to 14 s with the fault, which still fails `rail_overshoot` (1.793 V at tt, 1.971 V at ff_hot).

Every figure here is from the schematic (`signoff sim signoff/naiad.toml rail` at each corner, and scratch copies of its deck with and without the fault patch).
