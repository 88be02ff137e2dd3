# naiad-sampler

naiad-sampler is a 10-bit, 500 kS/s fully differential SAR ADC on SKY130 for
the housekeeping channel of a power-management chip. The input is sampled on
the top plates of two binary-weighted MIM arrays through a pair of
constant-VGS bootstrapped switches. A preamplifier and a StrongARM latch
compare the two top plates, and a synchronous SAR logic steps the bottom
plates through inverters supplied from vref. Every block runs from vdda, a
1.6 V core rail (4/3 of vref) that an on-chip LDO makes from vdd, and the
clock, reset and start pins come in through receivers that keep vdd out of
the core. The circuit is hand-written SPICE for ngspice, the logic is
SystemVerilog mapped to sky130_fd_sc_hd cells, and the bootstrap pair is
drawn in a Magic Tcl script.

```
 vdd, vref -> [core_ldo] -> vdda 1.6 V, rail_good      clk, rst_n, start -> [pin_receiver] x3
 vip -1k-+--[bootstrap_pair]--+-- topp --[cdac P]== bottom-plate drivers <- pa, pb, pu9
 vin -1k-+   trk, dbl         +-- topn --[cdac N]== bottom-plate drivers <- na, nb, nu9
                                   |        |
                             [preamp]-[strongarm + SR latch]-> cmp_out
 receivers, rst_n AND rail_good -> [sar_logic: Johnson counter, decision register] -> code9..0, eoc
 [bias] -> vbn (preamp tail)                  vref 1.2 V, [vref_decap]
```

## Results

Every figure below is from the schematic with estimated wire loads (nothing
is drawn yet), on the kit's models. All of them come from one run:
`.ci/run` on a clean clone on 2026-12-25 (commit 131117e), that is `signoff run
signoff/naiad.toml` (`spec/values.csv` of that run), whose verdict was
SIGNOFF OPEN. The last column names the bench. Corners: tt is 1.8 V and
27 °C, ss_cold 1.62 V and -40 °C with high R and C, ff_hot 1.98 V and
125 °C with low R and C; vref is 1.2 V throughout.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| `sampler_sfdr`, -1 dBFS near Nyquist | at least 70 dB | 89.3 dB | 82.47 dB | 91.8 dB | `sampler` |
| `sampler_sfdr_mismatch`, worst of 5 samples | at least 70 dB | 87.48 dB | | | `sampler` |
| `sampler_sfdr_stretch` (stretch) | at least 76 dB | 89.3 dB | 82.47 dB | 91.8 dB | `sampler` |
| `boost_startup` | at most 3 cycles | 0 | 0 | 0 | `startup` |
| `device_stress` | at most 2.0 V | **2.259 V, missed** | **2.058 V, missed** | **2.373 V, missed** | `stress` |
| `comparator_resolve`, ±1.17 mV | at most 30 ns | 0.342 ns | 0.727 ns | 0.255 ns | `comparator` |
| `levels_typical` | at most 2 LSB | 0.566 LSB | | | `conversion` |
| `levels` | at most 2 LSB | 0.566 LSB | 0.007 LSB | 0.418 LSB | `conversion` |
| `power` | at most 400 µW | 121.0 µW | | | `conversion` |
| `offset` (stretch, no limit) | | 0 LSB | 0 LSB | 0 LSB | `conversion` |
| `gain_error` (stretch, no limit) | | 1.78 % | 1.56 % | 2.45 % | `conversion` |
| `logic_cell_stress` (the project's own row) | at most 2.0 V | **2.188 V, missed** | **2.048 V, missed** | **2.253 V, missed** | `cell_stress` |

`model_agreement`, the model rows, the logic bench rows and the flow rows
have no figure yet, because their parts are not built.

Rows that are not met, and the parts that are not built yet (the model, the
logic bench, the OpenROAD flow, the drawn bootstrap pair and the four planted
faults), are listed in `signoff/pending` with their reasons.

## Running it

The first command sets up the Python packages, builds the mapped logic and
the CDAC netlist and draws the bootstrap pair; the second runs the main job,
the conversion at the typical corner, with the eight DC levels on
transistors side by side:

```
python3 -m pip install -r requirements.txt && make all layout
signoff sim signoff/naiad.toml conversion --corner tt
```

The test command runs the unit tests, among them the Icarus test that
forces the Johnson counter into each of its 64 states, and the second
command signs off a configuration of `signoff/` (`.ci/run` runs both, the
second on `naiad.toml` and `bootstrap.toml`):

```
make test
signoff run -j 6 signoff/naiad.toml
```

`make crossings` runs each block's shortest bench at four crossings of the
locked corners (`crossings/crossings.toml`) and writes `doc/crossings.md`. It
is run by hand, not in CI. `make layout-plot` redraws `doc/bootstrap_pair.png`.

## The drawn bootstrap pair

`layout/bootstrap_pair.tcl` places the kit's device generators and wires
them by hand, with the P side mirrored onto the N side, the main switches and
dummies in common centroid over two rows and the two boost capacitors side
by side at the centre. The pair measures 81.72 µm × 56.20 µm (4592.7 µm²).
`signoff/bootstrap.toml` checks it with DRC, LVS and Magic's extraction, and
holds the pair's SFDR into one array's MIM load a side to the 70 dB of
`sampler_sfdr` at three corners. In `signoff/naiad.toml` the pair is
simulated from that extraction in every bench that holds it.

![bootstrap pair](doc/bootstrap_pair.png)

## Tools

The project needs `signoff`, the sign-off command installed on this machine,
together with ngspice, Yosys (with read_slang), Icarus Verilog, Magic,
netgen and the SKY130 kit under `$PDK_ROOT`; the layout picture also needs
KLayout's Python module (`$PYTHON_EXE`). `signoff run` ends in a verdict
line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`. Python 3.11 with numpy and scipy
runs the measurements, the budget and the netlist writers, and pytest runs
their tests (`requirements.txt`). `.ci/run` installs all of it into a fresh
environment, builds everything from source, runs the test command and then
`signoff run` on every configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file; `cdac.spice` and `sar_logic.spice` are generated by `naiad/cdac_writer.py` and `naiad/netlist.py` |
| `rtl/` | `sar_logic.sv` |
| `flow/` | the Yosys script that maps the logic |
| `layout/` | the Magic Tcl script of the bootstrap pair and its make rules |
| `benches/` | ngspice decks of the rail, startup, sampler, comparator, CDAC and pair benches |
| `naiad/` | budget, spectrum, levels and stress measurements, netlist writers, the command benches, the crossings runner |
| `tests/` | pytest tests, their cases and the planted faults |
| `signoff/` | the two configurations, the copy of the locked limits, and `pending` |
| `crossings/` | the configuration of the crossings, outside CI |
| `doc/` | the design review, design failures, the crossings table and the layout picture |
