# Level shifter nodes pulled under ground by their own pull-downs

The first `level_up` had nothing on its two cross-coupled nodes but the PMOS gates and the junctions. In the stress run of the whole ADC at tt (`signoff sim signoff/naiad.toml stress --corner tt`, with a working copy of the logic LDO) the six worst devices were the cross-coupled PMOS of the shifters, at 1.908 V, and a scratch rerun of that deck put x_b of the code9 shifter at -0.31 V as its input rose, with 1.916 V across its PMOS. The pull-down that turns off leaves its node floating until the other side's PMOS pulls it up, and its channel charge and gate-drain coupling push that node under ground. A scratch copy of the `shifter` bench at tt showed the same on both nodes, x at -0.18 V and x_b at -0.20 V.

In the same scratch copy, narrower pull-downs (0.65 µm) and longer PMOS (0.6 µm) each changed the dip by under 30 mV. Slowing the input inverter (L = 0.3 µm) took x_b to -0.04 V but left x, whose pull-down sees the input edge itself, at -0.14 V. A PMOS gate of 1 µm × 1 µm from each node to vdda, which is inverted and holds about 8 fF while its node is low, brought both to -0.07 V for 0.3 ns more delay, and that is the fix. The `shifter` bench now reads 1.68 V at tt, 1.72 V at ss_cold and 1.69 V at ff_hot across the worst device of either shifter, with edges of 0.18 to 0.31 ns.

Every figure here is from the schematic of the project's blocks with the kit cells extracted by Magic.
