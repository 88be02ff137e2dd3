# Rail bench lost its figures to the vref-late release

The rail bench runs a second pair of LDOs whose vref rises from 0 to 1.2 V in 20 ns, 1 µs after the end of the vdd ramp, and it reads the release of the internal reset from their rail-good flags. The first cut took the first rise of each flag through half its rail after vref reached 95 %. With the planted start-up fault (the core LDO's comparator inputs swapped), the faulty LDO grounds its pass gate from the start of the ramp, vdda follows vdd, and the core flag is already high when vref rises. The measure found no rise, and because the release is computed from it, signoff dropped every figure of the run. `rail_overshoot` then read "not measured" at tt and ff_hot instead of missed.

The measure was fragile without the fault too. Each flag compares its tap with vref, so while vref is absent a flag can read good on a floating rail. The core flag sits at the rail's own level, 0.743 V at tt and 0.635 V at ff_hot, and falls only when vref rises. The logic flag reads 0.043 V at tt, but 0.184 V on a vddl of 0.320 V at ff_hot. At ss_cold both flags stay below 0.03 V.

The bench now takes the last rise of each flag through half its rail, and the release is the later of the two, counted from vref at 95 %. The core flag is the later one at every corner (53.3 ns at tt, 108.8 ns at ss_cold, 44.6 ns at ff_hot). With the fault, `rail_overshoot` is missed again at 1.793 V at tt and 1.971 V at ff_hot, and `vref_late_rail_overshoot` with it. At ss_cold both read 1.613 V and are met.

Every figure here is from the schematic (`signoff sim signoff/naiad.toml rail` at each corner, and the same on a scratch copy of the project with the fault patch applied).
