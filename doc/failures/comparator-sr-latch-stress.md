# SR latch mid node pulled under ground

With the buffered SR latch, the stacking order of each NAND leaves a floating mid node in one transition. With the set input on the upper NMOS, the lower device turns off last on every new decision, and with the set input on the lower NMOS it does so on every repeated decision. Its channel charge then pulls the mid node about 0.2 V under vss, and the stress scan of the `signoff sim signoff/naiad.toml comparator --corner ff_hot` run showed 2.2 V across the upper device. The fix puts the set input on the lower device and adds a minimum PMOS that ties the mid node to the NAND output while the set input is low. That brought the worst case down to 2.10 V, which still fails the 2.0 V limit at ff_hot. The remaining excess is edge overshoot on the latch nodes and is still open.

Every figure in this note is from a schematic simulation; nothing here was drawn or extracted.
