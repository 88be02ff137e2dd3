# Conversion run over its CPU budget

The first conversion bench ran two frames after reset with a 1 ns step ceiling and Gear integration, and one level took 7.3 CPU-minutes at tt (scratch run of the bench deck for +0.451172 V), well over the 5 CPU-minutes that a whole conversion may cost. Most of that time went into the first frame, which only waited for the output register. The bench now reads the first frame after reset, whose code is valid because the output register loads only once a whole frame has completed.

A trapezoidal run with a 5 ns ceiling then gave the same code (708) in 2.3 CPU-minutes at tt, but it failed at ff_hot, and so did a 1 ns ceiling with the trapezoidal method (failure note "A step flag flips on a falling clock edge"). The bench now keeps Gear integration and the 1 ns ceiling over the one frame: in the CI run of 2026-12-25 (commit 131117e) the eight levels took 29.64 CPU-minutes at tt (3.7 a level), 38.36 at ss_cold and 35.00 at ff_hot.

Every figure in this note is from a schematic simulation; nothing here was drawn or extracted.
