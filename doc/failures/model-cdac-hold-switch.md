# CDAC capacitance read low in the model's block run

The model's CDAC run first holds both top plates at 0.9 V and reads the charge that one side draws when its bottom plates move, which gives the array's capacitance and, from the floating weights, its top-plate parasitic. The first cut held the plates through one 2 µm NMOS with its gate on the 1.6 V rail. With its source at 0.9 V and its body at ground, that device is close to threshold, and a plate pushed above 0.9 V was not pulled back at all. The run then read 1.40 pF a side instead of about 4.7 pF. A transmission gate of the same small size still read 2.20 pF for the rising half and 1.87 pF for the falling half, because both of its devices sit near threshold at 0.9 V and the plates settled over hundreds of nanoseconds.

Wide transmission gates (20 µm) read the right charge, 9.25 fF a unit, but their junctions stayed on the floating plates and raised the parasitic from 2.4 % to 2.8 % of the array, which is a load the ADC does not have. The hold switch is now one 1 µm NMOS a side with its gate driven to 3 V by the bench, which holds 0.9 V firmly and adds under a femtofarad once it is off.

Figures are from `signoff sim signoff/naiad.toml model --corner tt --samples 0` of 2026-12-25 (schematic, with the pair and the kit cells extracted), one run for each version of the hold switch.
