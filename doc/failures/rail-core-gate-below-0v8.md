# Core pass gate let go below vdd = 0.8 V

A scratch deck of the core LDO alone on the one-period vdd ramp showed the pass gate reaching ground only once vdd passed about 0.86 V at tt and 0.97 V at ss_cold, when the start-up comparator and the pull-up of start work. Until then the pass gate floated up with the replica through the PI capacitor, to 0.27 V at vdd = 0.65 V at tt and 0.33 V at vdd = 0.78 V at ss_cold, which kept the pass device off. vdda stayed under 10 mV until vdd reached 0.76 V at tt, and the logic rail, with a start-up path of its own, could come up at another point of the ramp (R31).

A hold path now grounds the gate from the start of the ramp. An lvt PMOS from vref pulls a hold node up to vref while vdda is under about 0.7 V, and an lvt NMOS on that node pulls the pass gate down. The gate now stays below 20 mV while vdd is under 0.9 V, at every corner. vdda now starts to rise as soon as vdd clears the pass device's own threshold, at about 0.5 V at tt (59 mV at vdd = 0.76 V, against 7 mV before) and about 0.75 V at ss_cold, where the lvt threshold is near 0.7 V. The logic LDO has the same hold, so the two rails start together. The hold relies on vref being up before vdd, as it is in every bench.

Every figure here is from the schematic (a scratch deck of the core LDO on the ramp at the three corners).
