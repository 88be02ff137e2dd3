# Logic rail-good flag high during the ramp

The first rail-good output of the logic LDO copied the core's: a second stage on vdd whose output is high while the rail is bad, brought down to vddl through an NMOS pass device with its gate on vddl, and inverted there. During the ramp the pass device passes only vddl less a threshold, which the vddl inverter read as low, so good followed vddl up (0.83 V at vddl = 1.04 V at tt, long before the trip) and would have let the logic out of reset early.

The comparator's inputs are now swapped, so the vdd-side signal is high only when the rail is good, and a level that the pass device cannot carry reads as not good. A keeper on vddl finishes the swing once it has switched. In the rail bench good now first rises at 1.31 to 1.33 V of vddl on the ramp, at every corner.

Every figure here is from the schematic (a scratch deck of the logic LDO on the ramp, and `signoff sim signoff/naiad.toml rail` at each corner).
