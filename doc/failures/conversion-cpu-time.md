# Conversion run over its CPU budget

The first conversion bench ran two frames after reset with a 1 ns step ceiling and Gear integration, and one level took 7.3 CPU-minutes at tt (scratch run of the bench deck for +0.451172 V), well over the 5 CPU-minutes that a whole conversion may cost. Most of that time went into the first frame, which only waited for the output register. The bench now reads the first frame after reset, whose code is valid because the output register loads only once a whole frame has completed.

A trapezoidal run with a 5 ns ceiling then gave the same code (708) in 2.3 CPU-minutes at tt, but it failed at ff_hot, and so did a 1 ns ceiling with the trapezoidal method (failure note "A step flag flips on a falling clock edge"). The bench now keeps Gear integration and the 1 ns ceiling over the one frame: in the CI run of 2026-12-25 (commit 131117e) the eight levels took 29.64 CPU-minutes at tt (3.7 a level), 38.36 at ss_cold and 35.00 at ff_hot.

With the core rail, the pin receivers and the kit cells extracted by Magic, one level took 5.8 CPU-minutes at tt (46.77 for the eight levels, `signoff sim signoff/naiad.toml conversion --corner tt`). Three ways to cut it were tried on the level +0.451172 V at tt, each a scratch rerun of that bench's deck. A 5 ns step ceiling under Gear took 140 CPU-seconds against 202 with the 1 ns ceiling and gave the same code on the level -0.151172 V, but on +0.451172 V a flip-flop of the Johnson counter changed state before its clock edge, and the frame gave two end-of-conversion pulses and codes 592 and 627 instead of 708. A 10 ns ceiling took 163 CPU-seconds, longer than 5 ns. A reltol of 2e-3 gave 445 where the default gives 446 on the level -0.151172 V. The 1 ns ceiling and the default reltol stay.

What did help is the linear solver. KLU instead of Sparse 1.3 took the same level from 343 to 167 CPU-seconds with the same ten decisions, so the configuration now sets `klu` for every simulation. The eight levels then took 20.35 CPU-minutes at ff_hot (`signoff sim signoff/naiad.toml conversion --corner ff_hot`), about 2.5 a level, still above the aim of 2.

With the logic on its own rail the runs hold about 2440 MOSFETs, 1834 of them in the kit cells of the logic, and ngspice spends three quarters of a level in evaluating them. From a steady supply the operating point of the whole ADC failed at ss_cold by gmin stepping, true gmin stepping and source stepping, and ngspice's fallback took 79 of the 232 CPU-seconds of the level −0.151172 V (scratch rerun of the bench's deck with `rusage`). Each run now powers up from a one-period vdd ramp, from an operating point with every node at rest, and the run ends one cycle earlier, just after the code can be read. Four more ways were tried on that level at ss_cold, each on a scratch copy of the deck: vntol = 1e-5 with abstol = 1e-10, gmin = 1e-11, and rshunt = 1e12 or 1e10 all took 194 to 202 CPU-seconds against 205 with the defaults, because ss_cold needs about 4.9 Newton iterations a time point against 3.7 at tt whatever the tolerance. Device bypass (bypass = 1) moved the supply current by 18 % and a code by one at tt and was dropped. A 2 ns step ceiling at the default truncation tolerance started the frame a cycle late at ss_cold.

The decisions also turned out to need a tighter truncation tolerance than the default (failure note "Conversion decisions at ff_hot set by the truncation tolerance"). The conversion decks now run at trtol = 3 with a 2 ns ceiling, which costs about 20 % more than the default with a 1 ns ceiling. A level then takes about 3.1 CPU-minutes at tt, 4.0 at ss_cold and 2.9 at ff_hot (`signoff sim signoff/naiad.toml conversion` at each corner, three corners side by side with two runs each), over the aim of 2.5.

The stress run, which keeps the default tolerance, took 6.0 CPU-minutes at tt with a 0.5 ns ceiling and 4.2 with a 1 ns ceiling, with a worst device voltage 8 mV apart, and it now runs with the 1 ns ceiling. Its one save line of about 1170 nodes is more than ngspice takes (a test deck with a line of 1200 gave "save: too many args."), and ngspice then saves every node, so the list is now split into lines of 100 nodes and any run whose log holds that message fails.

Every figure in this note is from a schematic simulation of the project's own blocks, with the kit cells extracted by Magic and, from the KLU runs on, the bootstrap pair extracted from its layout.
