# Logic LDO's start-up comparator kicked over vdd by a late vref

The first clean-clone run with vref coming up 1 µs after vdd in the stress bench missed `device_stress` at ff_hot with 2.0074 V (`.ci/run` of commit a62316e). The worst devices were in the logic LDO's start-up comparator: 2.007 V from gate to drain of XC6 and 2.005 V across XC2. While vref is absent the comparator sits released, with start_out held at vdd only by the mirror device XC4, which carries no current because both inputs are off. When vref then rises in 20 ns, the gate-drain charge of XC2 lifts start_out above vdd, 33 mV at ff_hot in a scratch deck of the logic LDO alone (vdd at 1.98 V, vref from 0 to 1.2 V in 20 ns). Devices that hold vdd have only 20 mV to the limit there.

These were tried, each in that scratch deck and then in the rail bench at tt and ff_hot:

| Change | Worst comparator device at ff_hot | `vref_late_logic_rail_peak` at ff_hot |
|---|---|---|
| none | 2.013 V (start_out) | 1.373 V |
| MIM from start_out to vdd, 2 × 2 / 3 × 3 / 4 × 4 µm | 2.000 / 1.993 / 1.988 V | 1.405 V (2.5 µm), 1.416 V (3 µm), 1.437 V (4 µm) |
| input pair at 1 µm instead of 2 µm | 1.999 V | not run |
| lvt cascode between XC2 and start_out, gate on vdd | 2.044 V across XC2 in the stress bench | 1.386 V |
| a fifth of a bias unit from the mirror's diode to ground | 1.987 V | 1.368 V |

A capacitor on start_out slows the release, and the logic rail then runs past its 1.40 V peak limit when vref comes late. The cascode moved the kick onto its own source, which floats while the comparator is released. The small standing current keeps XC3 and XC4 conducting while both inputs are off, so XC4 holds start_out at vdd with a low impedance. It shifts the release by a few mV, and every rail row stays met at tt, ss_cold and ff_hot (`signoff sim signoff/naiad.toml rail` at each corner). The core LDO's comparator reads 1.987 V in the same order without it, because its XC6 is four times wider and loads start_out.

With the standing current in place, the stress bench at ff_hot (`signoff sim signoff/naiad.toml stress --corner ff_hot`) read 1.984 V as the logic LDO's worst device in the vref-late run, and a new worst of 2.0001 V across the NMOS of the core LDO's release inverter (XI6), which had read 1.985 V in the run of commit a62316e. In the vref-late order every start-up comparator and release inverter of both LDOs switches while vdd already sits at 1.98 V, and each rising input edge lifts its gate's high output over vdd through the gate-drain capacitance before the output falls. Those devices hold vdd itself, with 20 mV to the limit, and the kicks of 5 to 20 mV that the default truncation tolerance and a 1 ns ceiling resolve are not converged at that level. `device_stress` therefore stays open at ff_hot in `signoff/pending` with its best figure. Closing it needs start-up logic in which no single device holds vdd while it switches (stacked devices, or slower edges into the release chain), or a hold that keeps each LDO's start-up path still until vref is present.

The rail bench's peaks at ff_hot with the fix are converged: a scratch rerun of its deck from the run of commit 8c9ad63 with the step and the ceiling halved (0.1 and 0.2 ns) moved `vref_late_vddl_peak_v` from 1.36831 to 1.36837 V, `vref_late_vdda_peak_v` by 3 µV and `logic_peak_v` by 46 µV. Every figure in this note is from the schematic of the LDOs, alone in the scratch deck and the rail bench, and with the rest of the ADC (bootstrap pair and kit cells extracted) in the stress bench.

## The cold end of the supply

The stress bench runs tt, ss_cold and ff_hot, so its power-ups reach 1.98 V only at 125 °C, and the three attempts above were judged there alone. The specification's supply and temperature ranges also meet at 1.98 V and −40 °C, and no bench of the project runs that crossing. Runs made outside the benches found the limit missed there with vref late at every process corner, by more than the stress bench's 2.0002 V at ff_hot in the clean-clone `.ci/run` of commit f53791b. The kick over vdd grows in the cold. The same runs met the limit with vref settled before vdd. They are not the project's runs, so their figures are not given here. What they found, without figures:

| Netlist | Corner, all at 1.98 V | Worst devices, vref late |
|---|---|---|
| whole ADC, with the pair, the arrays and the kit cells extracted and the other blocks from their schematics, 50 ps step | ss, −40 °C, high R and C | logic LDO's release inverters (XI3 drain-source, XI5 gate-source, XI6 gate-drain), then the core LDO's XI6 |
| logic LDO alone, 10 µA load, 20 ps step | ff, tt and ss at −40 °C, and ss at 125 °C | XI3 drain-source, XI5 gate-source |
| core LDO alone, 60 µA load, 20 ps step | ff, −40 °C | XI6 drain-source |

Conditions of those runs:

- vdd ramped from 0 to 1.98 V in one clock period
- vref held at 0 V until 1 µs after the ramp, then ramped to 1.2 V in 100 ns through 10 Ω
- input at +FS, 1.5 V and 0.3 V through 1 kΩ each
- clk, rst_n and start at vdd level through 100 Ω with 1 ns edges, rst_n raised two cycles after vref
- every code and eoc pin into a kit buf_1 and 50 fF
- gear integration

`device_stress` is therefore open at 1.98 V at every process corner with vref late, not only at ff_hot, and the datasheet asks a user who must meet every row to bring vref up first. The fix named above still stands, and a stress run at 1.98 V and −40 °C has to come with it.
