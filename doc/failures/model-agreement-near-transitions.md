# Model and transistors a code apart near a transition

`model_agreement` reads exactly its limit of 1 LSB at every corner, which looked like a missing mechanism in the model. The eight levels were chosen at code centres of an ideal converter, but with a gain error of about 2 % they no longer sit at centres of the real one. A level whose input falls a few tenths of an LSB from a transition can then convert a code apart in the model and on transistors while both are right to a fraction of an LSB.

The conversion bench now sweeps the noiseless model over ±3 LSB around each level in steps of 0.05 LSB. For a level where the two agree it prints the distance to the model's nearest transition, and where they differ, the distance to the model transition that lies toward the transistors' code, which is how far the model would have to move to agree. At tt (`signoff sim signoff/naiad.toml conversion --corner tt`, kit cells extracted) four levels differ:

| Level (V) | Transistors | Model | Model transition toward the transistors' code |
|---|---|---|---|
| −1.051172 | 54 | 53 | 0.63 LSB above |
| −0.151172 | 445 | 446 | 0.18 LSB below |
| +0.151172 | 578 | 577 | 0.22 LSB above |
| +1.051172 | 969 | 970 | 0.58 LSB below |

The pattern is odd about mid-scale, and two small effects explain it. The outer pair needs the model's span to be about 1.2 LSB wider over the 900 LSB between them, a gain about 0.13 % above the transistors'. That is what a CDAC block run gives when it misses part of the whole ADC's top-plate parasitic. The inner pair needs the transistors' codes to sit about 0.2 LSB further from mid-scale there, a step that the model does not carry. Each is under one LSB, the level errors stay within 0.71 LSB, and the remaining mismatch is traced with the extracted array, whose weights and parasitic the model will take.
