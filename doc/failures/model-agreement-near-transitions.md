# Model and transistors a code apart near a transition

`model_agreement` reads exactly its limit of 1 LSB at every corner, which looked like a missing mechanism in the model. The eight levels were chosen at code centres of an ideal converter, but with a gain error of about 2 % they no longer sit at centres of the real one. A level whose input falls a few tenths of an LSB from a transition can then convert a code apart in the model and on transistors while both are right to a fraction of an LSB.

The conversion bench now sweeps the noiseless model over ±3 LSB around each level in steps of 0.05 LSB. For a level where the two agree it prints the distance to the model's nearest transition, and where they differ, the distance to the model transition that lies toward the transistors' code, which is how far the model would have to move to agree. In the clean-clone `.ci/run` of commit 8c9ad63, five of the 24 levels differ by one code, and each lies within a third of an LSB of that transition:

| Corner | Level (V) | Transistors | Model | Model transition toward the transistors' code |
|---|---|---|---|---|
| tt | −0.151172 | 445 | 446 | 0.13 LSB below |
| tt | +0.151172 | 578 | 577 | 0.17 LSB above |
| ss_cold | −1.051172 | 55 | 54 | 0.32 LSB above |
| ss_cold | +1.051172 | 968 | 969 | 0.28 LSB below |
| ff_hot | +0.751172 | 841 | 842 | 0.08 LSB below |

The pairs are odd about mid-scale, so two small effects explain them. At ss_cold the model's span over the 900 LSB between the outer pair is about 0.6 LSB too wide, a gain about 0.07 % above the transistors'. At tt the inner pair needs the transistors' codes to sit about 0.15 LSB further from mid-scale. Neither reaches a third of an LSB, and the level errors stay within 0.71 LSB. An earlier run at tt, before the wider shield of the bootstrap pair, showed the same inner pair at 0.18 and 0.22 LSB and the outer pair at tt at 0.63 and 0.58 LSB (`signoff sim signoff/naiad.toml conversion --corner tt`). The transistor codes come from the mixed netlist (the project's blocks from their schematics, the bootstrap pair and the kit cells extracted), and the model codes from the noiseless model with the block runs of the same corner.

Both effects came from the comparator's gate charge, which the model then took in as a linear load of its CDAC run (failure note "Comparator gate charge missing from the model"). Near mid-scale the real charge is steeper than that load, which puts the transistors' codes at ±0.151 V about 0.17 LSB further out. Towards full scale it is flatter, so the model's gain came out high, by about 0.08 % at ±1.05 V from the weights and gate charge of our runs at tt and ss_cold. With the gate charge in the model, every level agrees at tt and ff_hot in runs with the array from its schematic. At ss_cold every level agrees but one, whose transistor code was moved by a latch flip in the simulator (failure note "A latch flipped by the time step at ss_cold"). In the clean-clone `.ci/run` of commit f53791b, with the drawn array and the conversion at a 1 ns step ceiling, all 24 levels convert to the same code on the model and on transistors, and `model_agreement` reads 0 at every corner.
