# naiad-sampler datasheet

naiad-sampler is a 10-bit, 500 kS/s fully differential SAR ADC on SKY130 for the housekeeping channel of a power-management chip. It reads divided-down rails, current-sense outputs and die temperature over a ±1.2 V differential range around 0.9 V. The input is sampled on the top plates of two binary-weighted MIM arrays through a pair of constant-VGS bootstrapped switches, so the switch resistance hardly moves with the input and the sampler stays linear up to Nyquist. A preamplifier and a StrongARM latch compare the two top plates, and a synchronous SAR logic steps the bottom plates through inverters supplied from vref. Every block runs from vdda, a 1.6 V core rail that an on-chip LDO makes from vdd, because a node that switches from the 1.98 V supply is kicked past the 2.0 V stress limit.

```
 vdd, vref -> [core_ldo] -> vdda 1.6 V, rail_good      clk, rst_n, start -> [pin_receiver] x3
 vip -1k-+--[bootstrap_pair]--+-- topp --[cdac P]== bottom-plate drivers <- pa, pb, pu9
 vin -1k-+   trk, dbl         +-- topn --[cdac N]== bottom-plate drivers <- na, nb, nu9
                                   |        |
                             [preamp]-[strongarm + SR latch]-> cmp_out
 receivers, rst_n AND rail_good -> [sar_logic: Johnson counter, decision register] -> code9..0, eoc
 [bias] -> vbn (preamp tail)                  vref 1.2 V, [vref_decap]
```

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| vip, vin | in | 0.3 to 1.5 V each | ±1.2 V differential full scale around 0.9 V, driven through 1 kΩ each |
| vref | in | 1.2 V | supplies the bottom-plate drivers and sets the LDO's level, decoupled on chip (124 pF) |
| clk | in | 0 to vdd, 6 MHz | 12 cycles a conversion, through a pin receiver |
| rst_n | in | 0 to vdd | low clears the logic; hold it low for two cycles after power-up |
| start | in | 0 to vdd | taken at a rising clk edge; held high, conversions run back to back |
| code9 … code0 | out | 0 to vdda | offset binary, loaded at the edge that closes cycle 11 and held until the next load, 12 cycles later |
| eoc | out | 0 to vdda | rises at the falling clk edge half a cycle after the code loads and stays high for one cycle, so a host that captures the code on eoc rising has about 83 ns of setup |
| vdd | supply | 1.62 to 1.98 V | feeds only the LDO and the pin receivers' pass devices |
| vss | supply | 0 V | |

The outputs swing to vdda (1.55 to 1.65 V), which a 1.8 V receiver reads as high.

## Operating conditions

| Condition | Range |
|---|---|
| vdd | 1.62 to 1.98 V |
| vref | 1.2 V |
| Temperature | −40 to 125 °C |
| Clock | 6 MHz, 12 cycles a conversion, 500 kS/s |
| Source impedance | 1 kΩ on each input |
| Input common mode | 0.9 V |

The signed-off corners are tt (1.8 V, 27 °C, typical R and C), ss_cold (1.62 V, −40 °C, high R and C) and ff_hot (1.98 V, 125 °C, low R and C).

## Conversion timing

The logic runs on rising clk edges, except for eoc, which is retimed to the falling edge. A conversion begins one cycle after start is first seen high.

| Cycle | trk | Comparator | DAC and registers |
|---|---|---|---|
| 0 | high (track) | idle | bottom plates in the reset pattern |
| 1 to 10 | low | fires at the falling edge, decision k taken at the next rising edge | step k moves at the start of cycle k+1 |
| 11 | low | idle | DAC back to the reset pattern, code loaded at the closing edge, eoc high for one cycle from half a cycle later |

The input is sampled at the falling edge of trk, at the start of cycle 1. The top plates then have the high half of each bit cycle (83 ns) to settle before the comparator fires. The first frame after reset gives no eoc until it has completed, so a stale code never appears.

The host should capture the code on the rising edge of eoc. The code and eoc leave through identical level shifters, and their skew depends on the shifters' mismatch and on the load of each pin. Because the code settles half a cycle before eoc rises and does not change until well after eoc falls, a few nanoseconds of skew in either direction are harmless.

## Results

Every figure below comes from one run, `.ci/run` on a clean clone of commit 4e3cd6a on 2026-12-25 (`signoff run signoff/naiad.toml` and `signoff run signoff/bootstrap.toml`, their `spec/values.csv` and run folders). The source column says what was simulated. "Mixed" means the project's own blocks from their schematics, with the bootstrap pair extracted from its layout and the kit's standard cells extracted from theirs by Magic. "Model" means the real-number model in Icarus with parameters from mixed block runs at the same corner. "RTL" and "flow" are the logic in Icarus and its OpenROAD layout.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Sampler SFDR, −1 dBFS at 242.2 kHz | at least 70 dB (76 dB stretch) | 80.28 dB | 80.54 dB | 82.99 dB | mixed |
| Sampler SFDR, worst of 5 mismatch samples | at least 70 dB | 79.95 dB | | | mixed |
| Pair SFDR, the pair alone into MIM loads | at least 70 dB | 79.84 dB | 79.19 dB | 75.75 dB | extracted (`bootstrap.toml`) |
| Boost start-up after a one-period vdd ramp | at most 3 cycles | 1.04 | 2.04 | 1.01 | mixed |
| Largest device voltage | at most 2.0 V | **2.1395 V** | **2.0686 V** | **2.0811 V** | mixed |
| Comparator, ±1.17 mV resolved | at most 30 ns | 0.466 ns | 0.806 ns | 0.365 ns | schematic |
| Level error, eight DC levels, endpoint-corrected | at most 2 LSB | 0.706 LSB | 0.566 LSB | 1.567 LSB | mixed |
| Offset (untrimmed) | | 0 LSB | 0 LSB | 0.5 LSB | mixed |
| Gain error (untrimmed) | | 2.01 % | 1.78 % | 2.79 % | mixed |
| Power | at most 400 µW at tt | 142.8 µW | 108.9 µW | 199.4 µW | mixed |
| Model against transistors, eight levels | at most 1 LSB | 1 LSB | 1 LSB | 1 LSB | model and mixed |
| DNL, worst of 20 mismatch sets | under 0.5 LSB | 0.276 LSB | | | model |
| INL, worst of 20 mismatch sets | under 1 LSB | 0.288 LSB | | | model |
| SNDR, −1 dBFS at 248.9 kHz, 4096 points (noise estimated) | at least 58 dB (60 dB stretch) | 60.30 dB | 59.98 dB | 59.61 dB | model |
| LDO phase margin, worst load | at least 45° | 76.9° | 115.3° | 71.5° | schematic |
| LDO start-up to 95 % after the ramp | at most 166.7 ns | 22.3 ns | 88.9 ns | 4.6 ns | schematic |
| LDO overshoot at power-up | at most 1.73 V | 1.624 V | 1.578 V | 1.639 V | schematic |
| Logic testbench failures | 0 | 0 | | | RTL |
| Unknown outputs after reset | 0 | 0 | | | RTL |
| Routing and DRC violations | 0 | 0 | | | flow |
| Setup and hold slack, slow corner, 5 % derate | at least 0 | 4.362 ns, 0.978 ns | | | flow |
| Setup and hold slack, fast corner, 5 % derate | at least 0 | 8.296 ns, 0.350 ns | | | flow |

The model's parameters at each corner came from its block runs in the same run:

| Corner | Ctot a side | Top-plate Cp | Sampler cubic term | Comparator noise (estimate) | Model SFDR |
|---|---|---|---|---|---|
| tt | 4.729 pF | 112 fF (2.37 %) | −3.35e-4 V⁻² | 286 µV rms | 78.6 dB |
| ss_cold | 5.750 pF | 115 fF (2.00 %) | −3.28e-4 V⁻² | 255 µV rms | 75.8 dB |
| ff_hot | 3.836 pF | 118 fF (3.06 %) | −2.50e-4 V⁻² | 355 µV rms | 73.5 dB |

ngspice has no periodic noise analysis and its devices are silent in transient, so the comparator noise is an estimate. It is the preamp's output noise from `.noise` with the latch in reset as its load, integrated from 100 Hz to 100 GHz and divided by the preamp's DC gain (5.9 to 6.7). The latch's own noise is not in it. The kT/C noise is taken as 2kT over each side's Ctot + Cp. Both are drawn with fixed seeds in the model's 4096-point record. The DNL and INL come from a noiseless ramp of 32768 conversions, about 30 a code, so they are resolved to about 0.03 LSB, and the mismatch sets draw only the CDAC's capacitors.

## Budgets

The unit capacitor comes from `naiad/budget.py`, which takes the larger of the matching and kT/C minima and checks the tracking time constant against Tclk/((N+1)·ln 2) = 21.9 ns. Matching and kT/C both allow well under 1 fF, so the unit is the smallest MIM that we draw, 2 µm × 2 µm.

Unit capacitor (`python3 -m naiad.budget`, Rs 1 kΩ, Ron 300 Ω, Cp 5 %):

| Corner | 2 µm × 2 µm unit (fF) | Matching minimum (fF) | kT/C minimum (fF) | Settling maximum (fF) | Ctot a side (pF) |
|---|---|---|---|---|---|
| tt | 9.245 | 0.814 | 0.469 | 31.3 | 4.733 |
| ss_cold | 11.239 | 0.908 | 0.469 | 31.3 | 5.754 |
| ff_hot | 7.517 | 0.725 | 0.469 | 31.3 | 3.849 |

SNDR at −1 dBFS (same command), noise in µV rms. The baseline allows Cp of 237 fF, 250 µV of comparator noise and distortion 70 dB below the tone. The stretch column assumes Cp of 77 fF, 120 µV and 76 dB.

| Corner | Quantisation | kT/C | Comparator | Distortion | Total | SNDR (dB) | Stretch SNDR (dB) |
|---|---|---|---|---|---|---|---|
| tt | 710 | 42 | 250 | 239 | 791 | 59.61 | 60.56 |
| ss_cold | 704 | 33 | 250 | 239 | 785 | 59.67 | 60.58 |
| ff_hot | 718 | 53 | 250 | 239 | 799 | 59.52 | 60.52 |

Quantisation dominates, so the comparator's noise decides whether the 60 dB stretch is reached. The model's block runs measure what the budget assumes (see Results).

## Power

The figures are the highest of the eight levels' averages over one frame, taken at the vdd and vref pins in the conversion bench. The split by block takes the comparator's draw from the comparator bench and the LDO's own current from the rail bench (both in the same run), the CDAC drivers from the vref pin, and the rest by difference.

| Block | tt (µW) | ss_cold (µW) | ff_hot (µW) |
|---|---|---|---|
| Preamp, bias and latch (from vdda, through the LDO) | 96.3 | 75.6 | 122.4 |
| LDO error amplifier, divider, start-up and rail-good comparators | 40.9 | 31.6 | 53.9 |
| CDAC drivers (vref) | 0.7 | 0.7 | 16.0 |
| Logic, bootstrap pair, phase buffers and pin receivers (difference) | 5.0 | 0.9 | 7.1 |
| Total | 142.8 | 108.9 | 199.4 |

The vref draw at ff_hot is mostly leakage of the drivers and the vref decoupling at 125 °C.

## Input range

The top-plate parasitic scales every DAC step by Ctot/(Ctot + Cp), so the transfer has a positive gain error and the end codes are reached before ±1.2 V. The range below is the input at which the endpoint line of the conversion bench reaches code 1023 and code 0, from its gain error and offset.

| Corner | Gain error | Offset | Code 1023 from | Code 0 below |
|---|---|---|---|---|
| tt | 2.01 % | 0 LSB | +1.174 V | −1.174 V |
| ss_cold | 1.78 % | 0 LSB | +1.177 V | −1.177 V |
| ff_hot | 2.79 % | 0.5 LSB | +1.164 V | −1.166 V |

A −1 dBFS tone (±1.07 V) never clips. An input beyond the range gives the end code, and the stress run checks this with a frame 10 % beyond negative full scale, which reads code 0 at every corner.

## Layout

The drawn core is the bootstrap pair, with the P side mirrored onto the N side, the main switches and their dummies in common centroid over two rows and the two boost capacitors side by side at the centre. It measures 81.72 µm × 63.20 µm (5164.7 µm²), passes DRC and LVS in `signoff/bootstrap.toml`, and its capacitance-only extraction replaces the schematic in every bench that holds it. The CDAC arrays, comparator and LDO are not drawn yet.

The SAR logic goes through the stock OpenROAD flow on sky130hd (`flow/run_flow.py`) with the 6 MHz clock and the slow (ss, −40 °C, 1.44 V) and fast (ff, 100 °C, 1.65 V) Liberty views. It places 271 cells with 2465 µm² of cell area on a 4690 µm² die, routes with no violation, and meets setup and hold at both corners with a 5 % derate. That layout is not yet part of the ADC's drawn core.

![bootstrap pair](bootstrap_pair.png)

## What is not met

Device stress is over the 2.0 V limit at every corner (2.1395 V at tt, 2.0686 V at ss_cold and 2.0811 V at ff_hot), and the project's own check of a lightly loaded flip-flop reads 2.0112 V at tt. In both cases the nodes between series devices inside the kit's dfrtp_1 and nand3_1 cells float during a switching edge and are kicked about 0.5 V past the 1.6 V core rail. Three designs were tried (the cells on vdd, a lower logic rail with level shifters, and the core rail), and none closed the gap. It needs a flip-flop without such floating nodes or a lower core rail, and either one changes the architecture. Both rows stay open in `signoff/pending`.

The 60 dB stretch of the model SNDR is met at tt (60.30 dB) and missed at ss_cold (59.98 dB) and ff_hot (59.61 dB), because the comparator's estimated noise (255 to 355 µV) is above the 120 µV that the stretch budget allows. The 76 dB stretch of the sampler SFDR is met at every corner.

## Curves

The curves are drawn by `doc/plots/make_plots.py` (`make plots SPEC=...`) from the run folders of the run named under Results: the sampler's held samples at tt, the model's DNL and INL at tt without mismatch and for the mismatch set with the worst DNL, and the LDO's loop gain at both loads and every corner.

![sampler spectrum](sampler_spectrum.png)

![model DNL and INL](model_linearity.png)

![LDO loop gain](rail_loop.png)
