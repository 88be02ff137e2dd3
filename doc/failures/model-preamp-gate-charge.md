# Comparator gate charge missing from the model

The preamp's input pair (nfet_01v8_lvt, 8/0.25 µm) runs continuously on the top plates, and the charge it draws is far from linear in the differential input d. Each top plate keeps its charge from the sampling instant, so what the SAR loop really digitises is C0·d0 + G(d0) − G(0), where d0 is the held difference, C0 the capacitance of a plate without the comparator and G(d) = Qp − Qn the differential charge that the comparator draws. The model used to take the comparator into its CDAC block run instead. There each control moves one plate alone, so the comparator entered the weights as a linear load and its curvature was lost.

We measured G with the comparator alone at each corner: clk low, inputs at 0.9 V ± d/2 driven through 0 V sources, and d ramped from −1.35 V to +1.35 V in 5 µs. At tt its slope is 26.7 fF at d = 0, rises to about 35 fF at ±0.05 V and falls to 7 to 10 fF beyond ±0.3 V. G(0.15 V) is 3.48 fC, whereas the chord through G(±1.2 V) = ±12.54 fC gives only 1.57 fC there. On a top plate of 4.77 pF the difference is 0.40 mV, so a level at ±0.151 V converts 0.17 LSB further from mid-scale than a linear model predicts. This is the step that the failure note on levels near a transition left unexplained.

| Corner | C0 a side | G(0.15 V) | Chord at 0.15 V | Step at ±0.151 V | Comparator's load in the old CDAC run |
|---|---|---|---|---|---|
| tt | 4.774 pF | 3.48 fC | 1.57 fC | 0.17 LSB | 17.2 fF |
| ss_cold | 5.795 pF | 3.72 fC | 1.62 fC | 0.16 LSB | 19.1 fF |
| ff_hot | 3.889 pF | 3.14 fC | 1.57 fC | 0.17 LSB | 14.6 fF |

The last column is the drop in the CDAC run's top-plate parasitic when the comparator is taken off. The old weights also carried it unevenly. At tt the weight of step 1 moved by 0.31 % and that of step 3 by 0.47 %.

## Fix

The CDAC block run leaves the comparator off, so its weights are C_k/C0 and its C0 is the array with the sampler in hold and the bench's hold switches. A new block run of the comparator alone integrates the currents of the two 0 V sources and gives G on 105 points from −1.3 V to +1.3 V. Linear interpolation between them stays within 0.044 fC (0.004 LSB) of the ramp at tt. The model reads C0 and the table (`top_plate_f`, `gate_volts` and `gate_charge`) and decides on held + S + (G(held) − G(0))/C0, with S the DAC's linear term. Without a table G is zero. The model bench and the conversion bench both run the new block run, while a mismatch sample of the model bench still judges the DAC alone.

The run takes 1.4 to 1.8 CPU-seconds. Halving the step ceiling from 5 ns to 2.5 ns moved G by at most 2.1 aC at tt, 4.6 aC at ss_cold and 1.5 aC at ff_hot, and a 1.25 ns ceiling or a 10 µs ramp by at most 7.2 aC. That is under 0.001 LSB. With the print step equal to the ceiling (2 or 2.5 ns), ngspice crawled from the start and stopped on a time step too small, so the deck keeps a 0.5 ns print step.

## Results

Each row gives the transistors' code and, before and after the fix, the model's code and the distance to the model's nearest transition. Where the codes differ, the distance is to the model transition toward the transistors' code. A positive distance lies above the level.

| Corner | Level (V) | Transistors | Model before | Distance before (LSB) | Model after | Distance after (LSB) |
|---|---|---|---|---|---|---|
| tt | −1.051172 | 58 | 57 | +0.08 | 58 | +0.42 |
| tt | −0.751172 | 187 | 187 | +0.42 | 187 | +0.18 |
| tt | −0.451172 | 317 | 317 | −0.08 | 317 | −0.13 |
| tt | −0.151172 | 446 | 446 | +0.17 | 446 | +0.47 |
| tt | +0.151172 | 577 | 577 | −0.13 | 577 | −0.43 |
| tt | +0.451172 | 706 | 706 | +0.12 | 706 | +0.17 |
| tt | +0.751172 | 836 | 836 | −0.38 | 836 | −0.18 |
| tt | +1.051172 | 965 | 966 | −0.03 | 965 | −0.37 |
| ss_cold | −1.051172 | 59 | 58 | +0.37 | 59 | −0.28 |
| ss_cold | −0.751172 | 188 | 188 | −0.12 | 188 | −0.38 |
| ss_cold | −0.451172 | 317 | 317 | −0.38 | 317 | −0.48 |
| ss_cold | −0.151172 | 446 | 446 | +0.02 | 446 | +0.37 |
| ss_cold | +0.151172 | 575 | 576 | −0.98 | 577 | −0.33 |
| ss_cold | +0.451172 | 706 | 706 | +0.42 | 706 | −0.48 |
| ss_cold | +0.751172 | 835 | 835 | +0.18 | 835 | +0.37 |
| ss_cold | +1.051172 | 964 | 965 | −0.32 | 964 | +0.32 |
| ff_hot | −1.051172 | 56 | 56 | −0.03 | 56 | −0.48 |
| ff_hot | −0.751172 | 186 | 186 | −0.08 | 186 | −0.22 |
| ff_hot | −0.451172 | 316 | 316 | −0.43 | 316 | −0.38 |
| ff_hot | −0.151172 | 446 | 446 | +0.42 | 446 | −0.33 |
| ff_hot | +0.151172 | 577 | 577 | −0.43 | 577 | +0.37 |
| ff_hot | +0.451172 | 707 | 707 | +0.47 | 707 | +0.42 |
| ff_hot | +0.751172 | 837 | 837 | +0.12 | 837 | +0.28 |
| ff_hot | +1.051172 | 967 | 967 | +0.08 | 967 | −0.48 |

`model_agreement` went from 1 to 0 LSB at tt, stayed at 0 at ff_hot, and went from 1 to 2 LSB at ss_cold. Every level now agrees except +0.151172 V at ss_cold, where the transistors' code of 575 is itself wrong. It lies 1.58 LSB off the transistors' own endpoint line, while its mirror level converts to 446 (1023 − 577). A rerun of that level with more nodes saved shows the fourth decision taken correctly on +2.9 mV and held for 92 ns, after which the StrongARM's regenerative nodes swap within one 0.43 ns time step, with no change at any of its inputs. The logic then takes the flipped decision, and the DAC moves the wrong way. With the step ceiling at 1 ns instead of 2 ns, or trtol at 1 instead of 3, the latch holds and the level converts to 577, which is the model's code. The flip is therefore numerical. The whole conversion bench at ss_cold with a 1 ns ceiling converts every level to the model's code, so `model_agreement` reads 0 LSB and `levels` 0.42 LSB instead of 1.58 LSB, for 36.7 CPU-minutes instead of 33.0. The 2 ns ceiling was chosen against the bench's CPU budget (failure note "Conversion run over its CPU budget"), so it is left as it is here and is to be settled with that budget.

The model bench at tt (`--samples 0`) shows what the curvature costs the ADC. The model's INL goes from 0.194 to 0.302 LSB, its SNDR from 60.02 to 59.45 dB, and its SFDR from 78.6 to 68.2 dB, limited by the third harmonic. Without noise, the third harmonic of the −1 dBFS tone is −68.9 dBc with the table and −76.4 dBc without. `model_sndr` stays met, but `model_sndr_stretch` (60 dB) is now missed at tt. Its DNL went from 0.196 to 0.105 LSB, because the weights no longer carry the comparator unevenly (the new weights without the table give 0.073 LSB).

## Runs

The "before" figures come from commit 982926f and the "after" figures from commit 8c53b57, each with `signoff sim build/naiad-schematic.toml conversion --corner <corner> -j 1` (three ngspice runs at once) at tt, ss_cold and ff_hot, and with `signoff sim build/naiad-schematic.toml model --corner tt --samples 0 -j 1`. `build/naiad-schematic.toml` is `signoff/naiad.toml` without the `[[cell]]` entry of `cdac_array`, so the array was simulated from its schematic, since its layout is being drawn at the same time. The bootstrap pair and the kit cells were extracted. The convergence figures, the interpolation error and the CPU times of the gate charge run come from scratch runs of the same deck with the header and netlist of those runs. The ss_cold analysis comes from scratch reruns of the level deck of the "after" run at ss_cold, one as it was with more nodes saved, one with a 1 ns ceiling and one with trtol 1. The whole bench with a 1 ns ceiling ran from a scratch copy of commit 8c53b57 with `STEP_CEILING_NS` at 1 in `naiad/runner.py`. The noiseless harmonics come from the model with the parameter file of the model bench's run, with and without the table. No run used the drawn array, and the model's mismatch samples were not run.
