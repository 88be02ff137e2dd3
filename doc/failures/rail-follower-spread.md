# Logic rail follower with its gate on vdd

The first logic rail was an nfet_01v8_lvt source follower with its gate on vdd. A scratch ngspice deck of the follower alone, loaded by 1 to 200 µA, gave vlogic of 1.33 to 1.61 V at ff_hot but only 0.81 to 0.98 V at ss_cold, where the hd cells (hvt PMOS) take 69 ns for a ten-gate path at 1.0 V. The follower's drop is a threshold, so it is largest at ss_cold and smallest at ff_hot, which is the wrong way round, and the supply range adds 0.36 V on top. A native follower on a fixed fraction of vdd (0.8) still left ss_cold near 1.05 V. The native follower is now biased from two stacked NMOS diodes fed by a poly resistor, whose threshold shift cancels most of the follower's own, so vlogic stays between about 1.25 and 1.5 V over the three corners.

The follower is no longer used. The logic rail now comes from an LDO of its own, `logic_ldo`, which holds vddl within 0.6 % of 9/8·vref at every corner.

Every figure in this note is from a schematic simulation; nothing here was drawn or extracted.
