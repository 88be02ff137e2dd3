# Shield overstressed by the fast discharge at the hold edge

When hold begins, trk_b turns the discharge device on within about 50 ps. The main gate is still joined to the top plate of C3 through the top switch at that moment, so it can fall only as fast as the shield carries the charge of both, while dis is a small node that the discharge device pulls down almost at once. With the shield at 8 µm, twice the discharge device, dis fell from 1.24 V to 0.72 V while the gate was still near 2.8 V, and the shield saw more than 2.0 V between drain and source for about 15 ps. The design review found this in a rerun of the whole-ADC stress deck at a truncation tolerance of 1 with a 0.2 ns step ceiling, which read 2.052 V at ss_cold. CI's setting, the default tolerance with a 1 ns ceiling, stepped over the peak and read 1.969 V.

## Pair stress bench

The `pair_stress` bench simulates the drawn pair from its extraction, driven through the level shifters and buf_4 phase buffers of the top level and loaded by both arrays in their reset pattern and the preamp. Both rails come from their LDOs on a steady vdd, so the core rail's own kick at the hold edge and its dropout level at ss_cold reach the pair. After four pump cycles it runs four 1 µs frames, one each at +FS, −FS and 10 % beyond both (±1.32 V differential around 0.9 V, 1 kΩ a side). A PULSE source with a limited number of pulses puts a breakpoint every 5 ps over a 4 ns window at each hold edge, and the rest of the run takes Gear steps under a 1 ns ceiling at a truncation tolerance of 1. The post script scans every device of the pair from the first track phase on, and names the extracted devices by their schematic paths. One corner takes about 43 CPU-seconds.

The tolerance matters even though the peak lies inside the fine window. At the default tolerance the steps outside the window, through the track phase and the pump, left the peak 11 mV low (1.8531 V against 1.8629 V with a 0.1 ns ceiling throughout), and at a tolerance of 1 every halving moves the figure by about 1 mV:

| Setting at ss_cold, pair as now drawn | `max_stress_v` |
|---|---|
| as committed: 5 ps window step, 1 ns ceiling, trtol 1 | 1.8641 V |
| window step halved to 2.5 ps | 1.8652 V |
| ceiling halved to 0.5 ns | 1.8641 V |
| trtol halved to 0.5 | 1.8649 V |
| 5 ps window step, 0.1 ns ceiling, default trtol | 1.8629 V |
| 5 ps window step, 1 ns ceiling, default trtol | 1.8531 V |

The first row is `signoff sim signoff/naiad.toml pair_stress --corner ss_cold`, the second the same with `--at fine=2.5p`, and the others are scratch copies of the deck with only the `tran` line or the options changed. On the old sizes the bench read 2.0974 V at the default tolerance and 2.0992 V with `--at fine=2.5p`.

## Fix

A slower edge of its own for the discharge device was tried first. A minimum inverter from trk, with the discharge device at 2 µm and the top switch at 4 µm, brought the stress down to 1.87 V at ss_cold on the schematic, but `sampler_sfdr` fell to 64.4 dB at tt and 62.6 dB at ss_cold on the drawn pair. The bottom plate then wins the race that the failure note "First floor plan of the bootstrap pair lost SFDR to trk_b wiring" describes, and the instant at which the switch opens follows the input. On the schematic, the discharge device at 4 µm on the same slow edge kept 73.8 dB at tt but left the input device at 2.06 V between gate and source, and a weaker discharge device (2 µm) on trk_b with the 4 µm top switch read 2.12 V.

The discharge device therefore stays at 4 µm on trk_b, and the shield grows to 24 µm. It now carries the gate's charge with a smaller gate-source voltage, so dis stays higher while the gate is still boosted. The top switch grows from 2 µm to 4 µm, which keeps the gate closer to the top plate while the bottom plate is grounded and took 40 mV off the stress with a 16 µm shield. The wider shield costs boost: dis is charged from the gate at every track edge, and the gate-source voltage in track at ss_cold falls from about 1.45 V to 1.30 V in the pair stress bench on the schematic. In the startup bench at tt, with +1.07 V at the input, the P side's settled value falls from 1.33 V to 1.17 V. The sampler's SFDR is unchanged within 1 dB. In the layout the two shield halves are 12 µm tall, so row 1 and the pair grow by 7 µm in height.

| Figure (extracted pair) | Corner | Before | After |
|---|---|---|---|
| `pair_stress.max_stress_v` | tt | 1.9822 V | 1.7037 V |
| | ss_cold | 2.1058 V | 1.8641 V |
| | ff_hot | 1.8074 V | 1.6694 V |
| `sampler.sfdr_db` | tt | 80.28 dB | 79.60 dB |
| | ss_cold | 80.54 dB | 80.29 dB |
| | ff_hot | 82.99 dB | 82.09 dB |
| `sampler.sfdr_db`, worst of 5 mismatch samples | tt | 79.95 dB | 79.53 dB |
| `pair.sfdr_db` | tt | 79.84 dB | 80.09 dB |
| | ss_cold | 79.19 dB | 79.83 dB |
| | ff_hot | 75.75 dB | 78.40 dB |
| `startup.boost_cycles` | tt | 1.04 | 1.06 |
| | ss_cold | 2.04 | 2.09 |
| | ff_hot | 1.01 | 1.02 |

After the fix the worst device at tt and ss_cold is still the P side's shield (drain-source), and at ff_hot the doubler's buffer (1.67 V). The "before" stress figures are the committed bench run on a scratch copy with the old sizes and drawing, and the other "before" figures are from the CI run of commit 4e3cd6a. The "after" figures are from `signoff sim` of the `pair_stress`, `sampler` and `startup` benches and from `signoff run signoff/bootstrap.toml`, which ends SIGNOFF PASS.

The runs of the fixed pair took these CPU times, in seconds, each one ngspice process with `signoff sim -j 1` (user time of the whole command, extraction included):

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| `pair_stress` | 43 | 43 | 42 |
| `sampler` | 229 | 245 | 223 |
| `startup` | 160 | 208 | 146 |
| `pair` (`bootstrap.toml`) | | | 27 |

The mismatch run of the sampler at tt (`--samples 5`, the nominal run and five samples one after another) took 1442 CPU-seconds.

## Whole-ADC stress run

The stress bench of the whole ADC was run on a scratch copy of the fixed design twice at each of ss_cold and tt: once as committed (Gear, default trtol, 1 ns ceiling) and once at a truncation tolerance of 1 with a 0.2 ns ceiling, each with `NAIAD_RUNS_AT_ONCE=1 signoff sim signoff/naiad.toml stress --corner ss_cold` (or `tt`). The two settings now agree on `device_stress` within 12 mV: 1.8198 V against 1.8319 V at ss_cold and 1.8653 V against 1.8688 V at tt. The committed setting still misses the short peak on the shield, which the reference puts first at ss_cold (1.832 V on the N side, whose input is high only in the overrange frame) and the committed run leaves out of its worst ten. At tt the shield is not among the worst 24 of either run. The runs took 5.05 and 3.89 CPU-minutes as committed, and 12.20 and 12.24 at the reference setting. Sampler devices are named by their schematic path with the extracted instance in parentheses. These runs still took the logic's kit cells from the kit's own SPICE, without junctions (failure note "Kit cells inside the logic simulated without junctions"), so the logic devices in the tables below read differently in CI, where they are extracted.

At ss_cold:

| | default trtol, 1 ns ceiling | trtol 1, 0.2 ns ceiling |
|---|---|---|
| 1 | 1.820 V vds `xadc.xlogic.x46.x3` | 1.832 V vds `xadc.xsampler.xn.xmshield` (x24) |
| 2 | 1.801 V vds `xadc.xcomparator.xlatch.xm20` | 1.832 V vds `xadc.xsampler.xn.xmshield` (x37) |
| 3 | 1.801 V vds `xadc.xcomparator.xlatch.xm22` | 1.816 V vds `xadc.xlogic.x46.x3` |
| 4 | 1.792 V vds `xadc.xcomparator.xlatch.xm25` | 1.782 V vds `xadc.xsampler.xp.xmshield` (x21) |
| 5 | 1.792 V vds `xadc.xcomparator.xlatch.xm27` | 1.782 V vds `xadc.xsampler.xp.xmshield` (x31) |
| 6 | 1.769 V vds `xadc.xlogic.x83.x1` | 1.747 V vds `xadc.xcomparator.xlatch.xm26` |
| 7 | 1.750 V vds `xadc.xlogic.x111.x4` | 1.742 V vgs `xadc.xcomparator.xlatch.xm25` |
| 8 | 1.748 V vds `xadc.xlogic.x149.x4` | 1.739 V vds `xadc.xcomparator.xlatch.xm21` |
| 9 | 1.744 V vds `xadc.xlogic.x133.x12` | 1.735 V vgs `xadc.xcomparator.xlatch.xm20` |
| 10 | 1.740 V vds `xadc.xcomparator.xlatch.xm21` | 1.716 V vds `xadc.xlogic.x78.x4` |

At tt:

| | default trtol, 1 ns ceiling | trtol 1, 0.2 ns ceiling |
|---|---|---|
| 1 | 1.865 V vds `xadc.xlogic.x46.x3` | 1.869 V vds `xadc.xlogic.x46.x3` |
| 2 | 1.836 V vds `xadc.xlogic.x117.x12` | 1.817 V vgs `xadc.xlogic_ldo.xcr` |
| 3 | 1.836 V vds `xadc.xlogic.x127.x12` | 1.817 V vgs `xadc.xlogic_ldo.xi6` |
| 4 | 1.836 V vds `xadc.xlogic.x116.x12` | 1.817 V vgd `xadc.xlogic_ldo.xi5` |
| 5 | 1.836 V vds `xadc.xlogic.x126.x12` | 1.809 V vgs `xadc.xcore_ldo.xcr` |
| 6 | 1.836 V vds `xadc.xlogic.x115.x12` | 1.809 V vgs `xadc.xcore_ldo.xi6` |
| 7 | 1.836 V vds `xadc.xlogic.x125.x12` | 1.809 V vgd `xadc.xcore_ldo.xi5` |
| 8 | 1.836 V vds `xadc.xlogic.x149.x12` | 1.808 V vds `xadc.xlogic_ldo.xg8` |
| 9 | 1.836 V vds `xadc.xlogic.x119.x12` | 1.803 V vds `xadc.xlogic_ldo.xi4` |
| 10 | 1.836 V vds `xadc.xlogic.x129.x12` | 1.803 V vds `xadc.xlogic_ldo.xi2` |

The committed setting is thus within 12 mV of the reference for the whole ADC, but it cannot stand in for the pair bench on the hold edge, so `pair_stress` holds the pair to 1.95 V with its own converged step.
