# CDAC weights biased by top-plate leakage at ff_hot

In the model's CDAC run each control moves its plate and the weight is read from the top-plate step 96 ns later. At ff_hot the floating top plates leak about 9 µV in that time, which the first cut read as part of every step. Falling a halves then came out heavier than rising b halves by 0.012 units at every step (0.3 % of step 6, for example), and the model's ramp showed an INL of 0.245 LSB.

The run now reads the drift of each plate in a quiet window before the first step and takes it off every step. The a and b halves then agree within 0.005 units at ff_hot and the INL reads 0.237 LSB. At tt the drift is under 4 µV a step.

Figures are from `signoff sim signoff/naiad.toml model --corner ff_hot --samples 0` of 2026-12-25 before and after the change (schematic, with the pair and the kit cells extracted).
