# SR latch memory in the StrongARM decision

The first StrongARM drove its NAND SR latch directly from the two regenerative nodes, with each node on the upper NMOS of a NAND stack. `signoff sim signoff/naiad.toml comparator --corner tt` failed with no `out1` or `out3` measured, because the latch repeated the previous full-scale decision for ±1.17 mV inputs (8 mV at the latch). The NAND input device on the side that had lost last time was fully inverted and the other was barely on, so the two nodes carried different loads and the old decision acted as an offset of several millivolts. Two minimum inverters now sit between each regenerative node and the SR latch, which gives both nodes the same load for either stored state. The bench now resolves correctly at every corner, and a scratch run still resolves ±20 µV after a full-scale opposite decision.

Every figure in this note is from a schematic simulation; nothing here was drawn or extracted.
