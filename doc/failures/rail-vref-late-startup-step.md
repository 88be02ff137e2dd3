# Vref-late start-up run needs a 1 ns step ceiling

The startup bench's second run brings vref up 1 µs after the vdd ramp and releases rst_n two cycles after vref has settled. Its first cut took the first run's settings, a 0.5 ns step with a 2 ns ceiling, and two of its results turned out to depend on the step.

While the logic is held in reset, the pump charges C3 in steps to about 85 mV under vdda, and at tt C3 then sits on a plateau from 1.43 to 1.50 µs, right at 95 % of its settled voltage (1.5209 V). The plateau is at 1.5199 V with the 2 ns ceiling, 1.5232 V with 1 ns and 1.5254 V with 0.5 ns. With 2 ns, C3 crossed 95 % only with the next pump step at 1.502 µs and `vref_late_boost_cycles` read 1.89. With 1 ns and 0.5 ns it crosses at 1.413 and 1.410 µs, and the count reads 1.36 and 1.34. Every reading is inside the 3 cycles, but the count can move by half a cycle on a few mV.

At ss_cold the 2 ns ceiling also let the trk flip-flop change at the first clock edge after the release, together with the flip-flop that registers start. Its D input was still at 0.26 V when its output crossed half of vddl. The first track phase then lasted three cycles (1.598 to 2.094 µs) and every later frame came a cycle late, so a run that stopped at 4.0 µs held no complete second track phase and read a VGS error of 0 %. With the 1 ns ceiling the first track phase ends at 1.935 µs and the second frame's begins at 3.765 µs, as the RTL gives. The clock edge at the flip-flops is slow at ss_cold (about 3 ns from 0.29 to 1.08 V), so this is worth a look in the logic's own runs, but here it follows the step and not the circuit.

The second run now uses a 1 ns ceiling and stops at 4.2 µs. `reset` also drops the save list, so the first cut's second run kept every node, and the list is now given again after it.

Those figures came before the bootstrap's shield was widened. With the final pair, whose boost is about 0.15 V lower, the plateau at tt lies under the threshold and C3 crosses 95 % with the pump step at 1.503 µs. The count then reads 1.8989 cycles at a 1 ns ceiling (clean-clone `.ci/run` of commit 8c9ad63) and 1.8988 at 0.5 ns (a scratch rerun of that run's deck), so it no longer sits on the edge.

Every figure here is from the startup bench's mixed netlist (`signoff sim signoff/naiad.toml startup` at tt and ss_cold, and scratch reruns of its second run alone at tt with ceilings of 2, 1 and 0.5 ns and at ss_cold with more nodes saved).
