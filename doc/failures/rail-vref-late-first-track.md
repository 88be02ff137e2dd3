# Long first track phase after a vref-late power-up

The startup bench's second run brings vref up 1 µs after the vdd ramp and releases rst_n two cycles after vref has settled (1.52 µs). At tt and ff_hot the first frame follows the RTL. start is registered at the first clock edge after the release, trk rises at the second (1.75 µs) and falls one cycle later. At ss_cold trk rose at the first edge after the release (1.598 µs), together with the flip-flop that registers start, and stayed high for three cycles, to 2.094 µs. The frames after it are regular, so the second frame's track phase ends at 4.095 µs instead of 3.92 µs.

The first cut of that run stopped at 4.0 µs, before the second frame's track phase had ended at ss_cold. The first and the last track phase were then the same one, and the VGS error of the first track phase read 0 %. The run now goes to 4.2 µs, and the error reads 0.57 %. The boost count is not affected, because the pump charges C3 while the logic is still held in reset (95 % at 1.508 µs, 1.93 cycles after the end of vref's ramp).

In a scratch rerun of the second run at ss_cold, the internal reset rises at 1.535 µs and the clock at the flip-flops at 1.596 µs, on an edge of about 3 ns (0.29 to 1.08 V from 1594.4 to 1597.2 ns). The trk flip-flop's output crossed half of vddl at 1597.9 ns while its D input was still at 0.26 V, and the D input rose only behind the start flip-flop's output. This looks like a race through the trk flip-flop on the slow edge of the clock receiver, but the cause is not settled. The logic and the receiver are not changed here. With vref before vdd, the first track phase ends at 0.92 to 0.93 µs at every corner, as the RTL gives.

Every figure here is from the startup bench's mixed netlist (`signoff sim signoff/naiad.toml startup --corner ss_cold`, and a scratch rerun of its deck with late = 1 from the start and the logic's flip-flop nodes saved).
