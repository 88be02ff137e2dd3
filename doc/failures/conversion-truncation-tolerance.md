# Conversion decisions at ff_hot set by the truncation tolerance

With the logic on its own rail and each conversion powered up from the vdd ramp, the conversion bench at ff_hot read a level error of 2.42 LSB, over the 2 LSB limit, and the model disagreed with the transistors by two codes at +1.051172 V (971 against 973). A run of the same level from a steady supply had given 972, and the level −0.451172 V at tt also moved by a code between the two starts.

A scratch copy of the +1.051172 V deck at ff_hot with the top plates, the preamp outputs and the latch nodes saved showed where the code was lost. In cycle 8 the top plates differed by +1.93 mV and the preamp gave +11.4 mV to the latch, yet the latch decided for the N side. Its two regenerative nodes started the right way, and the wrong one overtook within 0.1 ns, while the simulator took 50 ps steps through a regeneration of about 20 ps. The sampled value itself was 0.5 mV lower than in tighter runs. The cause is ngspice's truncation tolerance (trtol, 7 by default), which sets how far the local truncation error may run before a step is cut. It let both the hold edge and the latch's regeneration go by in steps that were too long.

Reruns of the scratch deck with trtol at 3, 2 and 1 agreed within 0.05 mV on every residue and gave 973, as the model does. A 0.1 ns step ceiling with the default trtol, tried as a reference, was stopped after 25 minutes. The conversion decks now run at trtol = 3 with a 2 ns step ceiling. That took 164 CPU-seconds for the level at ff_hot, against 139 at the default with a 1 ns ceiling and 200 at trtol = 3 with a 1 ns ceiling. The level −0.151172 V at ss_cold, whose frame had started a cycle late with a 2 ns ceiling at the default trtol, converted on time to 446 at trtol = 3 with the 2 ns ceiling.

The stress bench keeps the default trtol with a 1 ns ceiling. Its figure is a peak voltage, which a 0.5 ns ceiling moved by 8 mV, and its one code is 10 % beyond full scale, far from any threshold.

This also bears on the earlier ff_hot figures. The large-signal error that the transistors seemed to show there (−1.57 LSB at −0.751172 V in the run of commit 4e3cd6a) came from runs at the default tolerance, and part or all of it may be this error rather than a property of the circuit.

Every figure here is from the schematic of the project's blocks with the bootstrap pair and the kit cells extracted, from `signoff sim signoff/naiad.toml conversion` and scratch reruns of its level decks.
