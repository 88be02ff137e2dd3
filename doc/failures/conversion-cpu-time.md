# Conversion run over its CPU budget

The first conversion bench ran two frames after reset with a 1 ns step ceiling and Gear integration, and one level took 7.3 CPU-minutes at tt (scratch run of the bench deck for +0.451172 V), well over the 5 CPU-minutes that a whole conversion may cost. Most of the time went into the idle stretches, where the step ceiling alone set the step. We now read the first frame after reset, whose code is valid because the output register loads only once a whole frame has completed, and let the trapezoidal method run with a 5 ns ceiling. The same level gives the same code (708) in 2.3 CPU-minutes.
