# naiad-sampler datasheet

naiad-sampler is a 10-bit, 500 kS/s fully differential SAR ADC on SKY130 for the housekeeping channel of a power-management chip. It reads divided-down rails, current-sense outputs and die temperature over a ±1.2 V differential range around 0.9 V. The input is sampled on the top plates of two binary-weighted MIM arrays through a pair of constant-VGS bootstrapped switches, so the switch resistance hardly moves with the input and the sampler stays linear up to Nyquist. A preamplifier and a StrongARM latch compare the two top plates, and a synchronous SAR logic steps the bottom plates through inverters supplied from vref.

Two on-chip LDOs make the rails from vdd. The analog blocks run from vdda, a 1.6 V core rail (4/3 of vref), and every kit cell of the logic from vddl, a 1.35 V logic rail (9/8 of vref). A node that switches from the 1.98 V supply would be kicked past the 2.0 V stress limit, and the kit cells' floating stack nodes are kicked about 0.5 V past their own rail, which the 1.35 V rail keeps under the limit. Level shifters take trk, dbl, the comparator clock, the code and eoc up to vdda, and the comparator's decision and the core rail-good flag come down to vddl through two inverters each.

```
 vdd, vref -[core_ldo]--> vdda 1.6 V, core_good     bootstrap pair, preamp, bias, latch, shifter outputs
 vdd, vref -[logic_ldo]-> vddl 1.35 V, logic_good   kit cells, pin receivers, shifter inputs
 clk, rst_n, start -[pin_receiver] x3 (vddl)
 vip -1k-+--[bootstrap_pair]--+-- topp --[cdac P]== bottom-plate drivers on vref <- pa, pb, pu9
 vin -1k-+   trk, dbl         +-- topn --[cdac N]== bottom-plate drivers on vref <- na, nb, nu9
             ^ [level_up] x3         |        |
             |                 [preamp]-[strongarm + SR latch]-[level_down]-> cmp (vddl)
 rst_n AND core_good AND logic_good -> [sar_logic on vddl] -[level_up] x11-> code9..0, eoc (vdda)
 [bias] -> vbn (preamp tail)                  vref 1.2 V, [vref_decap]
```

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| vip, vin | in | 0.3 to 1.5 V each | ±1.2 V differential full scale around 0.9 V, driven through 1 kΩ each |
| vref | in | 1.2 V | supplies the bottom-plate drivers and sets both rails, decoupled on chip (124 pF) |
| clk | in | 0 to vdd, 6 MHz | 12 cycles a conversion, through a pin receiver on vddl |
| rst_n | in | 0 to vdd | low clears the logic. Hold it low for two cycles after power-up, and raise it only once vref has settled (see Power sequences) |
| start | in | 0 to vdd | taken at a rising clk edge; held high, conversions run back to back |
| code9 … code0 | out | 0 to vdda | offset binary, loaded at the edge that closes cycle 11 and held until the next load, 12 cycles later |
| eoc | out | 0 to vdda | rises at the falling clk edge half a cycle after the code loads and stays high for one cycle, so a host that captures the code on eoc rising has about 83 ns of setup |
| vdd | supply | 1.62 to 1.98 V | feeds only the two LDOs and the pin receivers' pass devices |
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

## Supplies and power sequences

| Rail | Level | Made from | Loads |
|---|---|---|---|
| vdda | 4/3·vref = 1.60 V | vdd through `core_ldo`, at least 200 pF of MOS decoupling | bootstrap pair, preamp, bias, latch, shifter outputs and output pins |
| vddl | 9/8·vref = 1.35 V | vdd through `logic_ldo`, at least 100 pF of MOS decoupling | every kit cell, pin receivers, shifter inputs |

Each LDO regulates by the ratio of a matched `res_high_po` divider, so both rails follow vref. Each has a start-up path that holds its pass gate on from the start of the vdd ramp, so the two rails rise together with vdd, and a rail-good flag on its divider tap. The internal reset is rst_n AND both flags. The rail bench gives each rail's rejection of vdd ripple at 1 MHz and its headroom (vdd minus the rail at peak load):

| Corner | vdda rejection | vdda headroom | vddl rejection | vddl headroom |
|---|---|---|---|---|
| tt | 15.3 dB | 0.201 V | 29.2 dB | 0.450 V |
| ss_cold | 1.1 dB | 0.034 V | 26.9 dB | 0.270 V |
| ff_hot | 19.8 dB | 0.381 V | 30.7 dB | 0.629 V |

At ss_cold the core LDO is in dropout at peak load, so vdda follows vdd there and rejects almost none of its ripple. The logic rail keeps over 25 dB at every corner.

Two power sequences are allowed, and only the first meets every row:

| Sequence | What happens | Checked by |
|---|---|---|
| vref settled before vdd rises, rst_n low for two cycles after the ramp | both rails follow vdd up, vddl within 0.1 V of vdda until it is let go near 1.25 V, and both regulate within one clock period of the ramp's end | rail bench (`rail_startup`, `rail_overshoot`, `logic_rail_startup`, `logic_rail_peak`), startup and stress benches from a one-period ramp |
| vdd first, vref up to 1 µs later, rst_n raised once vref has settled | while vref is absent neither hold path acts and both rails float on leakage (vdda 0.74 V and vddl 0.32 V at tt), then both come up under the same peak limits and the flags release the reset 53 ns after vref reaches 95 % at tt (109 ns at ss_cold). Device stress then exceeds the 2.0 V limit at 1.98 V (see What is not met), so a user who must meet every row brings vref up first | rail bench (`vref_late_rail_overshoot`, `vref_late_logic_rail_peak`), startup bench (`vref_late_boost_startup`), stress bench (`vref_late_code` and `device_stress`, whose run in this order converts a full-scale frame) |

rst_n must rise only once vref has settled. The rail-good flags compare their taps with vref itself, so they check the loop's error and not the rail, and a low vref would let the logic leave reset on a rail below the 1.28 V at which its timing is signed off.

## Results

Every figure below comes from one run, `.ci/run` on a clean clone of commit f53791b on 2026-12-26 (`signoff run` on `signoff/naiad.toml`, `signoff/bootstrap.toml` and `signoff/cdac.toml`, their `spec/values.csv` and run folders). The source column says what was simulated. "Mixed" means the project's own blocks from their schematics, with the bootstrap pair and both CDAC unit arrays extracted from their layouts and the kit's standard cells, those of the logic among them, extracted from theirs by Magic. "Model" means the real-number model in Icarus with parameters from mixed block runs at the same corner. "RTL" and "flow" are the logic in Icarus and its OpenROAD layout.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Sampler SFDR, −1 dBFS at 242.2 kHz | at least 70 dB (76 dB stretch) | 80.28 dB | 80.81 dB | 82.61 dB | mixed |
| Sampler SFDR, worst of 5 mismatch samples | at least 70 dB | 80.16 dB | | | mixed |
| Pair SFDR, the pair alone into MIM loads | at least 70 dB | 80.09 dB | 79.83 dB | 78.40 dB | extracted (`bootstrap.toml`) |
| Boost start-up after a one-period vdd ramp | at most 3 cycles | 1.06 | 2.09 | 1.02 | mixed |
| Boost start-up with vref 1 µs after vdd | at most 3 cycles | 1.90 | 2.01 | 0.90 | mixed |
| Largest device voltage, whole ADC from power-up in both orders | at most 2.0 V | 1.8283 V | 1.7960 V | **2.0002 V** | mixed |
| Largest device voltage in the pair, fine step through each hold edge | at most 1.95 V | 1.7039 V | 1.8644 V | 1.6694 V | mixed |
| Largest device voltage in a lightly loaded flip-flop on vddl | at most 2.0 V | 1.5886 V | 1.6638 V | 1.5618 V | schematic |
| Comparator, ±1.17 mV resolved | at most 30 ns | 0.466 ns | 0.807 ns | 0.366 ns | schematic |
| Level error, eight DC levels, endpoint-corrected | at most 2 LSB | 0.420 LSB | 0.418 LSB | 0.445 LSB | mixed |
| Offset (untrimmed) | | 0 LSB | 0 LSB | 0 LSB | mixed |
| Gain error (untrimmed) | | 2.90 % | 2.45 % | 3.79 % | mixed |
| Power | at most 400 µW at tt | 177.8 µW | 136.5 µW | 302.2 µW | mixed |
| Model against transistors, eight levels | at most 1 LSB | 0 LSB | 0 LSB | 0 LSB | model and mixed |
| DNL, worst of 20 mismatch sets | under 0.5 LSB | 0.115 LSB | | | model |
| INL, worst of 20 mismatch sets | under 1 LSB | 0.251 LSB | | | model |
| SNDR, −1 dBFS at 248.9 kHz, 4096 points (noise estimated) | at least 58 dB (60 dB stretch) | 60.07 dB | 60.27 dB | 59.81 dB | model |
| Core LDO phase margin, worst load | at least 45° | 76.9° | 115.3° | 70.8° | schematic |
| Logic LDO phase margin, worst load | at least 45° | 72.7° | 77.5° | 76.4° | schematic |
| Core rail start-up to 95 % after the ramp | at most 166.7 ns | 21.1 ns | 87.9 ns | 3.5 ns | schematic |
| Core rail peak at power-up, vref first / vref late | at most 1.73 V | 1.6260 / 1.6058 V | 1.5873 / 1.5845 V | 1.6346 / 1.6023 V | schematic |
| Logic rail start-up to 95 % after the ramp | at most 166.7 ns | 0.0 ns | 22.6 ns | 0.0 ns | schematic |
| Logic rail peak at power-up, vref first / vref late | at most 1.40 V | 1.3679 / 1.3656 V | 1.3567 / 1.3556 V | 1.3732 / 1.3683 V | schematic |
| Logic rail against 9/8·vref, idle and peak load | within 2 % | 0.14 % | 0.10 % | 0.52 % | schematic |
| Logic rail-good trip | 1.28 to 1.32 V | 1.2960 V | 1.2961 V | 1.2960 V | schematic |
| Rails with no load, against idle load (core / logic) | within 3 % | 0.31 / 0.05 % | 0.41 / 0.04 % | 1.94 / 0.23 % | schematic |
| Level shifter edge into a phase buffer | at most 1 ns | 0.175 ns | 0.174 ns | 0.178 ns | schematic |
| CDAC MSB step settled to 0.5 LSB | at most 75 ns | 12.2 ns | 15.8 ns | 10.0 ns | mixed |
| Worst DNL of the drawn array's group weights, no mismatch | at most 0.5 LSB | 0.096 LSB | 0.081 LSB | 0.116 LSB | extracted (`cdac.toml`) |
| Code of a frame 10 % beyond −FS | 0 | 0 | 0 | 0 | mixed |
| First code with vref late, against vref first | 0 | 0 | 0 | 0 | mixed |
| Logic testbench failures | 0 | 0 | | | RTL |
| Unknown outputs after reset | 0 | 0 | | | RTL |
| Routing and DRC violations | 0 | 0 | | | flow |
| Setup and hold slack, slow corner, 5 % derate | at least 0 | 0.920 ns, 1.368 ns | | | flow |
| Setup and hold slack, fast corner, 5 % derate | at least 0 | 8.297 ns, 0.405 ns | | | flow |

The model's parameters at each corner came from its block runs in the same run:

| Corner | Ctot a side | Top-plate Cp without the comparator | Comparator gate charge G(0.15 V) | Sampler cubic term | Comparator noise (estimate) | Model SFDR |
|---|---|---|---|---|---|---|
| tt | 5.179 pF | 144 fF (2.78 %) | 3.48 fC | −3.42e−04 V⁻² | 286 µV rms | 70.5 dB |
| ss_cold | 6.200 pF | 145 fF (2.34 %) | 3.72 fC | −3.22e−04 V⁻² | 255 µV rms | 72.2 dB |
| ff_hot | 4.286 pF | 153 fF (3.58 %) | 3.14 fC | −2.53e−04 V⁻² | 356 µV rms | 74.9 dB |

The top-plate Cp is what the CDAC block run sees on a plate besides the array's units, with the sampler in hold and the comparator off. The comparator's gate charge comes from a block run of the comparator alone, whose inputs are ramped apart about the common mode, and the model decides on the charge of each top plate with it. Its curvature shifts levels near mid-scale by about 0.17 LSB outward and makes a third harmonic, which now sets the model's SFDR.

ngspice has no periodic noise analysis and its devices are silent in transient, so the comparator noise is an estimate. It is the preamp's output noise from `.noise` with the latch in reset as its load, integrated from 100 Hz to 100 GHz and divided by the preamp's DC gain (5.9 to 6.7). The latch's own noise is not in it. The kT/C noise is taken as 2kT over each side's Ctot + Cp. Both are drawn with fixed seeds in the model's 4096-point record. The DNL and INL come from a noiseless ramp of 32768 conversions, about 30 a code, so they are resolved to about 0.03 LSB, and the mismatch sets draw the CDAC's capacitors and the comparator. A mismatch set runs the DAC and the comparator's gate charge, and leaves the sampler's polynomial out. The model bench also prints the nominal model with the polynomial, which reads a DNL of 0.047, 0.042 and 0.217 LSB and an INL of 0.237, 0.220 and 0.406 LSB at tt, ss_cold and ff_hot, mostly the gate charge's S-curve about mid-scale.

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

The figures are the highest of the eight levels' averages over one frame, taken at the vdd and vref pins in the conversion bench. The split by block takes the comparator's draw from the comparator bench, each LDO's own current from the rail bench and the CDAC drivers from the vref pin of the conversion runs, and the rest by difference. The split is from the clean-clone run of commit 8c9ad63 on 2026-12-25, with the array from its schematic. In the run named under Results the totals were 177.8 µW at tt, 136.5 µW at ss_cold and 302.2 µW at ff_hot, and the split was not redone.

| Block | tt (µW) | ss_cold (µW) | ff_hot (µW) |
|---|---|---|---|
| Preamp, bias and latch (from vdda, through the core LDO) | 96.3 | 75.6 | 122.2 |
| Core LDO: error amplifier, divider, bleeder, start-up and rail-good comparators | 40.8 | 31.6 | 89.4 |
| Logic LDO: the same parts | 23.9 | 17.4 | 46.1 |
| CDAC drivers and vref decoupling (vref) | 2.0 | 2.7 | 19.1 |
| Logic, bootstrap pair, shifters, phase buffers and pin receivers (difference) | 14.4 | 8.6 | 24.9 |
| Total | 177.3 | 135.9 | 301.7 |

Each LDO's bleeder copies the leakage of its pass device, so both LDOs draw most at ff_hot. The specification bounds power at tt only.

## Input range

The top-plate parasitic scales every DAC step by Ctot/(Ctot + Cp), so the transfer has a positive gain error and the end codes are reached before ±1.2 V. The range below is the input at which the endpoint line of the conversion bench reaches code 1023 and code 0, from its gain error and offset.

| Corner | Gain error | Offset | Code 1023 from | Code 0 below |
|---|---|---|---|---|
| tt | 2.90 % | 0 LSB | +1.164 V | −1.164 V |
| ss_cold | 2.45 % | 0 LSB | +1.169 V | −1.169 V |
| ff_hot | 3.79 % | 0 LSB | +1.154 V | −1.154 V |

A −1 dBFS tone (±1.07 V) never clips. An input beyond the range gives the end code, and the stress run checks this with a frame 10 % beyond negative full scale, which reads code 0 at every corner.

## Layout

The drawn core is the bootstrap pair and the CDAC unit array. In the pair the P side is mirrored onto the N side, the main switches and their dummies are in common centroid over two rows, and the two boost capacitors sit side by side at the centre. It measures 81.72 µm × 63.20 µm (5164.7 µm²) and passes DRC and LVS in `signoff/bootstrap.toml`.

The array holds one side's 512 units of 2 µm × 2 µm in 16 rows of 32 columns, on a 3.54 µm × 5.0 µm pitch, inside a ring of dummy units on vss. Each group takes columns or column segments placed point-symmetric about the centre, so every group's centroid is within half a pitch of it. Bottom plates are joined on metal3 along each column and leave on metal2 at the bottom edge, and the top plates are joined by metal4 straps along the rows. It measures 122.0 µm × 101.4 µm (12368 µm²) a side, and both sides use the same cell. It passes DRC and LVS in `signoff/cdac.toml`, whose `array` bench steps each group's bottom plates with the top plate floating:

| Corner | Unit | Array a side | Top-plate parasitic of the array | Worst DNL from the group weights | Worst INL |
|---|---|---|---|---|---|
| tt | 10.13 fF | 5.184 pF | 99.3 fF (1.92 %) | 0.096 LSB | 0.107 LSB |
| ss_cold | 12.12 fF | 6.206 pF | 99.3 fF (1.60 %) | 0.081 LSB | 0.089 LSB |
| ff_hot | 8.40 fF | 4.300 pF | 99.3 fF (2.31 %) | 0.116 LSB | 0.128 LSB |

The unit includes about 0.88 fF of fringe from its own bottom plate to the top-plate straps, which every group carries in proportion. The parasitic column is the rest of the top plate's capacitance within the array (the dummies, spines and bus), taking the terminating unit as one unit. Both drawn blocks are simulated from their capacitance-only extraction in every bench that holds them, and so every whole-ADC figure of this datasheet takes the extracted array.

![CDAC unit array](cdac_array.png)

The SAR logic goes through the stock OpenROAD flow on sky130hd (`flow/run_flow.py`) with the 6 MHz clock and the Liberty views of its own rail: ss at −40 °C and 1.28 V for setup (the kit's slowest view, below the rail-good release) and ff at −40 °C and 1.56 V for hold (the fastest view at or above the highest vddl). It routes with no violation and meets setup and hold at both corners with a 5 % derate. That layout is not yet part of the ADC's drawn core.

![bootstrap pair](bootstrap_pair.png)

## What is not met

Device stress exceeds the 2.0 V limit when vref comes up after vdd, at 1.98 V at every process corner, and by more at −40 °C than at 125 °C. With vref settled before vdd it is met. While vref is absent, the start-up comparators and release inverters of both LDOs sit still with vdd across them. When vref arrives they switch at the full 1.98 V, and each rising input edge lifts a high output over vdd before it falls, more in the cold. Of the signed-off corners only ff_hot reaches 1.98 V, and there the stress bench reads 2.0002 V across the NMOS of the core LDO's release inverter with vref 1 µs late. No bench of this design runs 1.98 V at −40 °C, and the larger miss there is known from runs outside the benches, whose figures are not given here. Three changes to the logic LDO's comparator were tried, and the last (a small standing current in its mirror) took that LDO from 2.0074 V to 1.984 V at ff_hot (failure note "Logic LDO's start-up comparator kicked over vdd by a late vref", which also gives the conditions of the runs at −40 °C). The row stays open in `signoff/pending`. With vref up first, the worst device at ff_hot reads 1.985 V, and tt (1.8283 V) and ss_cold (1.7960 V) are met in both orders.

The 60 dB stretch of the model SNDR is met at tt (60.07 dB) and ss_cold (60.27 dB) and missed at ff_hot (59.81 dB), because the comparator's estimated noise (255 to 355 µV) is above the 120 µV that the stretch budget allows. The comparator's gate charge now also costs the model some SFDR (70.5 to 74.9 dB). The 76 dB stretch of the sampler SFDR is met at every corner.

The comparator runs without offset calibration, which is still to be built.

## Curves

The curves are drawn by `doc/plots/make_plots.py` (`make plots SPEC=...`) from the run folders of the run named under Results: the sampler's held samples at tt, the model's DNL and INL at tt without mismatch and for the mismatch set with the worst DNL, and the LDO's loop gain at both loads and every corner.

![sampler spectrum](sampler_spectrum.png)

![model DNL and INL](model_linearity.png)

![LDO loop gain](rail_loop.png)
