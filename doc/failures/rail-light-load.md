# Core rail rises towards vdd at light load at ff_hot

The cell stress bench first fed one flip-flop and three inverters from the core LDO and nothing else. At ff_hot (vdd 1.98 V, 125 °C) vdda then settled at 1.79 V instead of 1.60 V, and the flip-flop reached 2.08 V across one device. The leakage of the lvt pass device (W = 56 µm) at 125 °C is larger than the 2.2 µA that the divider and the flip-flop draw, and the error amplifier can lift the pass gate only to about 0.15 V below vdd, so it can't shut the device off.

In the product the rail always carries the comparator's bias and preamplifier, about 60 µA, as soon as it is up, and the rail bench regulates to 1.600 V at ff_hot with 65 µA. The cell stress bench now loads the rail with 27 kΩ, which stands for that current, and the flip-flop then stays at 1.91 V.

The regulator still depends on that load. A bleeder of a few tens of µA inside the LDO, or a pull-up of the pass gate to vdd, would make it safe on its own, and this should be done before the LDO is used with another load.

Both LDOs now carry a bleeder that copies the pass device's leakage (failure note "Core rail bleeder of fixed bias units"), and the cell stress bench has no stand-in load. With no load at ff_hot vdda stays 1.94 % and vddl 0.23 % above their levels at idle load (`signoff sim signoff/naiad.toml rail --corner ff_hot`).

Every figure here is from the schematic (`signoff sim signoff/naiad.toml cell_stress --corner ff_hot` and a scratch rerun of its deck).
