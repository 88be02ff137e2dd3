# naiad-sampler

naiad-sampler is a 10-bit, 500 kS/s fully differential SAR ADC on SKY130 for
the housekeeping channel of a power-management chip. The input is sampled on
the top plates of two binary-weighted MIM arrays through a pair of
constant-VGS bootstrapped switches. A preamplifier and a StrongARM latch
compare the two top plates, and a synchronous SAR logic steps the bottom
plates through inverters supplied from vref. Two on-chip LDOs make the rails
from vdd. The analog blocks run from vdda, a 1.6 V core rail (4/3 of vref),
and every kit cell of the logic from vddl, a 1.35 V logic rail (9/8 of vref),
so that no switching node sits on the 1.98 V supply and the kit cells'
floating stack nodes, which are kicked about 0.5 V past their own rail, stay
under the 2.0 V stress limit. The clock, reset and start pins come in through
receivers on vddl, and level shifters take the phases and the outputs up to
vdda. The circuit is hand-written SPICE for ngspice, the logic is
SystemVerilog mapped to sky130_fd_sc_hd cells, and the bootstrap pair and
the CDAC unit array are drawn in Magic Tcl scripts.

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

## Results

The datasheet (`doc/datasheet.md`) gives the pins, timing, supplies and power
sequences, budgets, power by block, input range and curves. Every figure
below comes from one run, `.ci/run` on a clean clone of commit f53791b on
2026-12-26 (`signoff run` on `signoff/naiad.toml`, `signoff/bootstrap.toml`
and `signoff/cdac.toml`, their `spec/values.csv` and run folders). The
verdicts were SIGNOFF OPEN for `naiad` and SIGNOFF PASS for `bootstrap` and
`cdac`. Corners: tt is 1.8 V and 27 °C, ss_cold 1.62 V and -40 °C with
high R and C, ff_hot 1.98 V and 125 °C with low R and C, and vref is 1.2 V
throughout.

The netlist column says what was simulated. "Mixed" means the project's
own blocks from their schematics, with the bootstrap pair and both CDAC
unit arrays extracted from their layouts and the kit's standard cells,
those of the logic among them, extracted from theirs by Magic, so every
mixed figure takes the drawn array. "Schematic" means no drawn block takes
part, though any kit cells are still extracted. "Model" is the real-number
model in Icarus with its parameters from mixed block runs at the same
corner, its CDAC weights among them, "RTL" the logic in Icarus, and "flow"
its OpenROAD layout.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| `sampler_sfdr`, -1 dBFS near Nyquist | at least 70 dB | 80.28 dB | 80.81 dB | 82.61 dB | `sampler` | mixed |
| `sampler_sfdr_mismatch`, worst of 5 samples | at least 70 dB | 80.16 dB | | | `sampler` | mixed |
| `sampler_sfdr_stretch` (stretch) | at least 76 dB | 80.28 dB | 80.81 dB | 82.61 dB | `sampler` | mixed |
| `pair_sfdr`, the pair alone into MIM loads | at least 70 dB | 80.09 dB | 79.83 dB | 78.40 dB | `pair` (`bootstrap.toml`) | extracted |
| `boost_startup` | at most 3 cycles | 1.06 | 2.09 | 1.02 | `startup` | mixed |
| `device_stress`, both power-up orders | at most 2.0 V | 1.8283 V | 1.7960 V | **2.0002 V, missed** | `stress` | mixed |
| `rail_phase_margin` | at least 45° | 76.9° | 115.3° | 70.8° | `rail` | schematic |
| `logic_rail_phase_margin` | at least 45° | 72.7° | 77.5° | 76.4° | `rail` | schematic |
| `comparator_resolve`, ±1.17 mV | at most 30 ns | 0.466 ns | 0.807 ns | 0.366 ns | `comparator` | schematic |
| `levels_typical` | at most 2 LSB | 0.420 LSB | | | `conversion` | mixed |
| `levels` | at most 2 LSB | 0.420 LSB | 0.418 LSB | 0.445 LSB | `conversion` | mixed |
| `power` | at most 400 µW | 177.8 µW | | | `conversion` | mixed |
| `offset` (stretch, no limit) | | 0 LSB | 0 LSB | 0 LSB | `conversion` | mixed |
| `gain_error` (stretch, no limit) | | 2.90 % | 2.45 % | 3.79 % | `conversion` | mixed |
| `model_agreement`, eight levels | at most 1 LSB | 0 LSB | 0 LSB | 0 LSB | `conversion` | model and mixed |
| `model_dnl`, worst of 20 mismatch sets | at most 0.5 LSB | 0.115 LSB | | | `model` | model |
| `model_inl`, worst of 20 mismatch sets | at most 1 LSB | 0.251 LSB | | | `model` | model |
| `model_sndr`, noise estimated from `.noise` | at least 58 dB | 60.07 dB | 60.27 dB | 59.81 dB | `model` | model |
| `model_sndr_stretch` (stretch) | at least 60 dB | 60.07 dB | 60.27 dB | **59.81 dB, missed** | `model` | model |
| `logic_bench`, failures | 0 | 0 | | | `logic` | RTL |
| `logic_reset`, unknown outputs | 0 | 0 | | | `logic` | RTL |
| `flow_violations` | 0 | 0 | | | `flow` | flow |
| `flow_setup_slow`, `flow_hold_slow` | at least 0 | 0.920 ns, 1.368 ns | | | `flow` | flow |
| `flow_setup_fast`, `flow_hold_fast` | at least 0 | 8.297 ns, 0.405 ns | | | `flow` | flow |

Rows of the project's own configuration:

| Row | Limit | tt | ss_cold | ff_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| `pair_stress`, fine step through each hold edge | at most 1.95 V | 1.7039 V | 1.8644 V | 1.6694 V | `pair_stress` | mixed |
| `cdac_settle`, MSB step to 0.5 LSB | at most 75 ns | 12.2 ns | 15.8 ns | 10.0 ns | `cdac_settle` | mixed |
| `array_dnl` (`cdac.toml`), from the extracted group weights | at most 0.5 LSB | 0.096 LSB | 0.081 LSB | 0.116 LSB | `array` | extracted |
| `logic_cell_stress` | at most 2.0 V | 1.5886 V | 1.6638 V | 1.5618 V | `cell_stress` | schematic |
| `shifter_edge` | at most 1 ns | 0.175 ns | 0.174 ns | 0.178 ns | `shifter` | schematic |
| `shifter_stress` | at most 1.95 V | 1.6775 V | 1.7227 V | 1.6898 V | `shifter` | schematic |
| `rail_startup`, after a one-period ramp | at most 166.7 ns | 21.1 ns | 87.9 ns | 3.5 ns | `rail` | schematic |
| `rail_overshoot` | at most 1.73 V | 1.6260 V | 1.5873 V | 1.6346 V | `rail` | schematic |
| `logic_rail_startup` | at most 166.7 ns | 0.0 ns | 22.6 ns | 0.0 ns | `rail` | schematic |
| `logic_rail_peak` | at most 1.40 V | 1.3679 V | 1.3567 V | 1.3732 V | `rail` | schematic |
| `logic_rail_level`, against 9/8 vref | at most 2 % | 0.14 % | 0.10 % | 0.52 % | `rail` | schematic |
| `logic_rail_good_trip` | 1.28 to 1.32 V | 1.2960 V | 1.2961 V | 1.2960 V | `rail` | schematic |
| `rail_no_load` | at most 3 % | 0.31 % | 0.41 % | 1.94 % | `rail` | schematic |
| `logic_rail_no_load` | at most 3 % | 0.05 % | 0.04 % | 0.23 % | `rail` | schematic |
| `vref_late_rail_overshoot`, vref 1 µs after vdd | at most 1.73 V | 1.6058 V | 1.5845 V | 1.6023 V | `rail` | schematic |
| `vref_late_logic_rail_peak` | at most 1.40 V | 1.3656 V | 1.3556 V | 1.3683 V | `rail` | schematic |
| `vref_late_boost_startup` | at most 3 cycles | 1.90 | 2.01 | 0.90 | `startup` | mixed |
| `overrange_code`, -1.32 V | at most 0 | 0 | 0 | 0 | `stress` | mixed |
| `vref_late_code`, first frame with vref late | at most 0 | 0 | 0 | 0 | `stress` | mixed |

Every row of the specification is met at every corner but one.
`device_stress` is missed when vref comes up after vdd, at 1.98 V at every
process corner and by more at -40 °C than at 125 °C. The stress bench's
second power-up brings vref up 1 µs after vdd, and of its corners only
ff_hot reaches 1.98 V. There it reads 2.0002 V across the NMOS of the core
LDO's release inverter. No bench of the project runs 1.98 V at -40 °C, and
the miss there is known from runs outside the benches, whose conditions the
failure note "Logic LDO's start-up comparator kicked over vdd by a late
vref" gives without figures. In that order the start-up comparators and
release inverters of both LDOs switch while vdd already sits at 1.98 V, and
their edges lift a high output over vdd, more in the cold. Three recorded
attempts on the logic LDO's comparator took it from 2.0074 V to 1.984 V at
ff_hot (same note), and the row is listed in `signoff/pending`. With vref
settled before vdd the limit is met, and the worst device at ff_hot reads
1.985 V, so the datasheet asks a user who must meet every row to bring vref
up first. The hold edge of the bootstrap pair, which the whole-ADC run steps
over, is held by `pair_stress` with a converged 5 ps step (failure note
"Shield overstressed by the fast discharge at the hold edge"). The model's
SNDR stretch is missed at ff_hot (59.81 dB), because the estimated
comparator noise is above the stretch budget. The five planted faults are
caught in the same run: the swapped inputs of the core LDO's start-up
comparator fail `rail_overshoot`, one dummy of the array turned into a unit
of step 2 in the netlist and the layout alike fails `model_dnl`, step 9's
flag left out of the end-of-frame clear fails `logic_bench`, the missing via
in the pair fails LVS in `bootstrap.toml`, and a missing via on one a2
column of the array fails LVS in `cdac.toml`.

This is the first run with the drawn array in every whole-ADC bench. Its
unit carries about 0.9 fF of fringe to the top-plate straps, so the array
is about 9 % larger than the schematic's and the top plate carries 99 fF of
the array's own parasitic, and the gain error rises to 2.5 to 3.8 %. Every
row met before is still met.

`model_agreement` is 0 at every corner: the 24 levels convert to the same
code on the model and on transistors. The conversion bench prints each
level's codes, the difference and the distance to the model's nearest
transition, which is 0.02 to 0.48 LSB in this run. Two causes of the earlier
differences were found. The preamp's gate charge is far from linear in the
input and was in the model only as a linear load (failure note "Comparator
gate charge missing from the model"), and the model now takes it from a
block run of the comparator. A 2 ns step ceiling let a latch flip at
ss_cold (failure note "A latch flipped by the time step at ss_cold"), and
the conversion decks now run with a 1 ns ceiling, which gave the same eight
codes at ss_cold as 0.5 ns. With the gate charge in the model its SFDR
falls to 70.5 dB at tt, from the third harmonic that this charge makes, so
the chip should show it too. Each mismatch set of `model_dnl` and
`model_inl` runs the DAC and the comparator's gate charge with that set's
mismatch, and leaves the sampler's polynomial out. The nominal model with
the polynomial reads an INL of 0.24, 0.22 and 0.41 LSB at tt, ss_cold and
ff_hot (model bench, printed beside the rows).

### CPU and wall time

The whole CI run, `.ci/run` with an empty HOME on 8 cores, took 49.0
minutes of wall time (2941 s) and 234.0 CPU-minutes (14037 s of user and
system time from `/usr/bin/time`). `signoff run` on `naiad.toml` spent
2563 s on its rows and 281 s on its faults, and `bootstrap.toml` and
`cdac.toml` under a minute each. That is over the aim of 30 minutes and
over the 170 CPU-minutes of the budget below. The table gives each bench's
CPU minutes in that run: for a command bench the CPU time of its ngspice
runs as it prints it (the model bench's Icarus runs are not in it), and for
a deck or the flow the wall time of each run from its files, which is its
CPU time on a core of its own.

| Bench | tt | ss_cold | ff_hot | Samples at tt | Total | Budget |
|---|---|---|---|---|---|---|
| `conversion` (eight levels and three block runs) | 33.76 | 38.30 | 30.83 | | 102.89 | 60, **missed** |
| `sampler` | 4.62 | 4.85 | 4.39 | 24.74 (5) | 38.60 | 36, **missed** |
| `stress` (two power-ups) | 10.39 | 11.27 | 9.29 | | 30.95 | 18, **missed** |
| `startup` (two power-ups) | 7.01 | 8.42 | 6.68 | | 22.11 | 22, **missed** |
| `model` | 2.30 | 2.54 | 2.29 | 4.21 (20) | 11.34 | 12 |
| `pair_stress` | 0.82 | 0.83 | 0.80 | | 2.45 | 3 |
| `pair` (`bootstrap.toml`) | 0.52 | 0.51 | 0.47 | | 1.50 | 2 |
| `flow` | 1.22 | | | | 1.22 | 2 |
| `rail` | 0.40 | 0.44 | 0.35 | | 1.19 | 1.5 |
| `comparator` | 0.30 | 0.29 | 0.32 | | 0.91 | 1 |
| `cdac_settle` | 0.18 | 0.17 | 0.17 | | 0.52 | 0.5, **missed** |
| `shifter`, `cell_stress`, `logic`, `array` (`cdac.toml`) | 0.08 | 0.09 | 0.07 | | 0.24 | 0.5 |
| faults, build and tests (by difference) | | | | | 20.0 | 12, **missed** |
| all | | | | | 234.0 | 170, **missed** |

The conversion takes 3.9 to 4.8 CPU-minutes a level against the 2.5 of the
budget. It grew by about 12 % with the 1 ns step ceiling that the latch
flip at ss_cold called for. The drawn array adds its 100 dummies a side and
capacitors between existing nets, and a scratch run of the conversion at tt
with it and the 2 ns ceiling took 25.3 CPU-minutes, no more than before.
The stress run takes 9 to 11 a corner against 6. The run before, of commit
0e7443e, which differs only in the model bench's mismatch sets, took 222.2
CPU-minutes and 50.4 minutes, with every deck bench 5 to 10 % faster, so
the CPU time of one bench moves by that much from run to run with the load
on the machine.

On a machine with 2 cores, `.ci/run` gives `signoff run` two slots and no
spare cores, so the command benches run one ngspice at a time and 234
CPU-minutes need at least 117 minutes, which does not leave CI well inside
its 120-minute limit. The run on 8 cores also kept only 4 to 5 runs going
while the three conversions ran, because each took only its own slot and
the two spare cores. Bringing the whole-ADC runs back under their budget,
and letting a conversion use the slots that signoff has left free, come
before the offset calibration adds more.

The clean-clone run of commit 8c9ad63 on 2026-12-25, with the array from
its schematic and a 2 ns ceiling, took 43.9 minutes and 213.8 CPU-minutes.

## Running it

The first command sets up the Python packages, builds the mapped logic and
the CDAC netlists and draws the bootstrap pair and the CDAC array. The
second runs the main job, the conversion at the typical corner, with the
eight DC levels on transistors side by side and then the noiseless model at
the same levels.
The third runs the model bench, whose block runs give the model its
parameters before Icarus runs it:

```
python3 -m pip install -r requirements.txt && make all layout
signoff sim signoff/naiad.toml conversion --corner tt
signoff sim signoff/naiad.toml model --corner tt
```

The test command runs the unit tests, among them the Icarus test that
forces the Johnson counter into each of its 64 states, and the second
command signs off a configuration of `signoff/` (`.ci/run` runs both, the
second on `naiad.toml`, `bootstrap.toml` and `cdac.toml`):

```
make test
signoff run -j 6 signoff/naiad.toml
```

A command bench (conversion, stress, model) starts several ngspice runs of
its own, up to `NAIAD_RUNS_AT_ONCE` (four by default). `.ci/run` gives
`signoff run` three quarters of the cores and lists the rest as spare cores
in `NAIAD_SPARE_CORES`, a folder of lock files. Each command bench runs its
first ngspice on its own signoff slot and takes a spare core for every
further one, so no more runs than cores are active, and a conversion that is
left alone at the end of the run still uses every free core.

`make crossings` runs each block's shortest bench at four crossings of the
locked corners (`crossings/crossings.toml`) and writes `doc/crossings.md`. It
is run by hand, not in CI. `make layout-plot` redraws `doc/bootstrap_pair.png`
and `doc/cdac_array.png`,
`make flow` runs the OpenROAD flow of the logic into `build/flow`, and `make
plots SPEC=build/signoff/naiad/spec` draws the datasheet's curves from the
run folders of a `signoff run`.

## The drawn bootstrap pair

`layout/bootstrap_pair.tcl` places the kit's device generators and wires
them by hand, with the P side mirrored onto the N side, the main switches and
dummies in common centroid over two rows and the two boost capacitors side
by side at the centre. The pair measures 81.72 µm × 63.20 µm (5164.7 µm²).
`signoff/bootstrap.toml` checks it with DRC, LVS and Magic's extraction, and
holds the pair's SFDR into one array's MIM load a side to the 70 dB of
`sampler_sfdr` at three corners. In `signoff/naiad.toml` the pair is
simulated from that extraction in every bench that holds it.

The pair's own stress is held by `pair_stress` in `signoff/naiad.toml`: the
extracted pair with its shifters, phase buffers and load, through frames at
±FS and 10 % beyond, with a 5 ps step over each hold edge. The whole-ADC
stress run steps too coarsely to see the 15 ps peak of that edge (failure
note "Shield overstressed by the fast discharge at the hold edge").

![bootstrap pair](doc/bootstrap_pair.png)

## The drawn CDAC array

`layout/cdac_array.tcl` draws one side's 512 units of 2 µm × 2 µm, 16 rows
of 32 columns on a 3.54 µm × 5.0 µm pitch, inside a ring of 100 dummy units
whose plates sit on vss. Each unit is its own instance of the kit's MIM, so
each draws its own mismatch. Every group takes whole columns, or for the
smallest groups column segments, placed point-symmetric about the centre,
so the centroids of a1 to b7 sit exactly on it and the four single units
within half a pitch. The bottom plates of a column share its metal3 and
leave on metal2 under their own column, down to metal3 bus tracks and pins
at the bottom edge, where the drivers sit. The top plates are joined by one
metal4 strap a row into two side spines and a bus along the top. A
substrate tap at the lower left corner ties the substrate to vss. The array
measures 122.0 µm × 101.4 µm (12368 µm²) a side, and both sides use the same
cell.

`signoff/cdac.toml` checks the array with DRC and LVS and holds the worst
DNL from its extracted group weights, without mismatch, to the 0.5 LSB of
the specification (`array` bench). In `signoff/naiad.toml` the array is
simulated from its capacitance-only extraction in every bench that holds
it, and its drivers and the parent `cdac` from their schematics, with a
10 fF estimate for the top-plate link to the pair and the comparator.

![CDAC unit array](doc/cdac_array.png)

## Tools

The project needs `signoff`, the sign-off command installed on this machine,
together with ngspice, Yosys (with read_slang), Icarus Verilog, Magic,
netgen, OpenROAD with OpenSTA and KLayout, the stock OpenROAD flow scripts
under `$FLOW_HOME` and the SKY130 kit under `$PDK_ROOT`. The layout picture
also needs KLayout's Python module (`$PYTHON_EXE`). `signoff run` ends in a
verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`. Python 3.11 with numpy
and scipy runs the measurements, the budget, the model bench and the netlist
writers, and pytest runs their tests (`requirements.txt`). The datasheet's
curves also need matplotlib (`doc/plots/requirements.txt`, installed by `make
plots` into a venv of its own). `.ci/run` installs all that CI uses into a
fresh environment, builds everything from source, runs the test command and
then `signoff run` on every configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file; `cdac.spice`, `cdac_array.spice`, `cdac_drivers.spice` and `sar_logic.spice` are generated by `naiad/cdac_writer.py` and `naiad/netlist.py` |
| `rtl/` | `sar_logic.sv` |
| `model/` | the real-number model `naiad_model.sv` and its testbench |
| `flow/` | the Yosys script that maps the logic for transistor runs, and the stock OpenROAD flow of the logic (`config.mk`, `constraint.sdc`, `run_flow.py`) |
| `layout/` | the Magic Tcl scripts of the bootstrap pair and the CDAC unit array, and their make rules |
| `benches/` | ngspice decks of the rail, startup, sampler, comparator, CDAC settling, CDAC array, shifter, pair and pair stress benches, and the logic testbench and reset test |
| `naiad/` | budget, spectrum, linearity, levels and stress measurements, netlist writers, the runner that the command benches share (with its spare cores), the command benches (conversion, stress, model, logic), the crossings runner |
| `tests/` | pytest tests, their cases and the planted faults |
| `signoff/` | the three configurations, the copy of the locked limits, and `pending` |
| `crossings/` | the configuration of the crossings, outside CI |
| `doc/` | the datasheet, the design review, design failures, the crossings table, the curves and their script |
