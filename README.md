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
SystemVerilog mapped to sky130_fd_sc_hd cells, and the bootstrap pair is
drawn in a Magic Tcl script.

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
below comes from one run, `.ci/run` on a clean clone of commit @commit@ on
2026-12-25 (`signoff run signoff/naiad.toml` and `signoff run
signoff/bootstrap.toml`, their `spec/values.csv` and run folders). The
verdicts were @verdict_naiad@ for `naiad` and @verdict_bootstrap@ for
`bootstrap`. Corners: tt is 1.8 V and 27 °C, ss_cold 1.62 V and -40 °C with
high R and C, ff_hot 1.98 V and 125 °C with low R and C, and vref is 1.2 V
throughout.

The netlist column says what was simulated. "Mixed" means the project's
own blocks from their schematics, with the bootstrap pair extracted from
its layout and the kit's standard cells, those of the logic among them,
extracted from theirs by Magic. "Schematic" means no drawn block takes part,
though any kit cells are still extracted. "Model" is the real-number model
in Icarus with its parameters from mixed block runs at the same corner,
"RTL" the logic in Icarus, and "flow" its OpenROAD layout.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| `sampler_sfdr`, -1 dBFS near Nyquist | at least 70 dB | @sampler_sfdr:tt@ dB | @sampler_sfdr:ss_cold@ dB | @sampler_sfdr:ff_hot@ dB | `sampler` | mixed |
| `sampler_sfdr_mismatch`, worst of 5 samples | at least 70 dB | @sampler_sfdr_mismatch:tt@ dB | | | `sampler` | mixed |
| `sampler_sfdr_stretch` (stretch) | at least 76 dB | @sampler_sfdr:tt@ dB | @sampler_sfdr:ss_cold@ dB | @sampler_sfdr:ff_hot@ dB | `sampler` | mixed |
| `pair_sfdr`, the pair alone into MIM loads | at least 70 dB | @pair_sfdr:tt@ dB | @pair_sfdr:ss_cold@ dB | @pair_sfdr:ff_hot@ dB | `pair` (`bootstrap.toml`) | extracted |
| `boost_startup` | at most 3 cycles | @boost_startup:tt@ | @boost_startup:ss_cold@ | @boost_startup:ff_hot@ | `startup` | mixed |
| `device_stress`, both power-up orders | at most 2.0 V | @device_stress:tt@ V | @device_stress:ss_cold@ V | @device_stress:ff_hot@ V | `stress` | mixed |
| `rail_phase_margin` | at least 45° | @rail_phase_margin:tt@° | @rail_phase_margin:ss_cold@° | @rail_phase_margin:ff_hot@° | `rail` | schematic |
| `logic_rail_phase_margin` | at least 45° | @logic_rail_phase_margin:tt@° | @logic_rail_phase_margin:ss_cold@° | @logic_rail_phase_margin:ff_hot@° | `rail` | schematic |
| `comparator_resolve`, ±1.17 mV | at most 30 ns | @comparator_resolve:tt@ ns | @comparator_resolve:ss_cold@ ns | @comparator_resolve:ff_hot@ ns | `comparator` | schematic |
| `levels_typical` | at most 2 LSB | @levels_typical:tt@ LSB | | | `conversion` | mixed |
| `levels` | at most 2 LSB | @levels:tt@ LSB | @levels:ss_cold@ LSB | @levels:ff_hot@ LSB | `conversion` | mixed |
| `power` | at most 400 µW | @power:tt@ µW | | | `conversion` | mixed |
| `offset` (stretch, no limit) | | @offset:tt@ LSB | @offset:ss_cold@ LSB | @offset:ff_hot@ LSB | `conversion` | mixed |
| `gain_error` (stretch, no limit) | | @gain_error:tt@ % | @gain_error:ss_cold@ % | @gain_error:ff_hot@ % | `conversion` | mixed |
| `model_agreement`, eight levels | at most 1 LSB | @model_agreement:tt@ LSB | @model_agreement:ss_cold@ LSB | @model_agreement:ff_hot@ LSB | `conversion` | model and mixed |
| `model_dnl`, worst of 20 mismatch sets | at most 0.5 LSB | @model_dnl:tt@ LSB | | | `model` | model |
| `model_inl`, worst of 20 mismatch sets | at most 1 LSB | @model_inl:tt@ LSB | | | `model` | model |
| `model_sndr`, noise estimated from `.noise` | at least 58 dB | @model_sndr:tt@ dB | @model_sndr:ss_cold@ dB | @model_sndr:ff_hot@ dB | `model` | model |
| `model_sndr_stretch` (stretch) | at least 60 dB | @model_sndr_stretch:tt@ dB | @model_sndr_stretch:ss_cold@ dB | @model_sndr_stretch:ff_hot@ dB | `model` | model |
| `logic_bench`, failures | 0 | @logic_bench:tt@ | | | `logic` | RTL |
| `logic_reset`, unknown outputs | 0 | @logic_reset:tt@ | | | `logic` | RTL |
| `flow_violations` | 0 | @flow_violations:tt@ | | | `flow` | flow |
| `flow_setup_slow`, `flow_hold_slow` | at least 0 | @flow_setup_slow:tt@ ns, @flow_hold_slow:tt@ ns | | | `flow` | flow |
| `flow_setup_fast`, `flow_hold_fast` | at least 0 | @flow_setup_fast:tt@ ns, @flow_hold_fast:tt@ ns | | | `flow` | flow |

Rows of the project's own configuration:

| Row | Limit | tt | ss_cold | ff_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| `pair_stress`, fine step through each hold edge | at most 1.95 V | @pair_stress:tt@ V | @pair_stress:ss_cold@ V | @pair_stress:ff_hot@ V | `pair_stress` | mixed |
| `logic_cell_stress` | at most 2.0 V | @logic_cell_stress:tt@ V | @logic_cell_stress:ss_cold@ V | @logic_cell_stress:ff_hot@ V | `cell_stress` | schematic |
| `shifter_edge` | at most 1 ns | @shifter_edge:tt@ ns | @shifter_edge:ss_cold@ ns | @shifter_edge:ff_hot@ ns | `shifter` | schematic |
| `shifter_stress` | at most 1.95 V | @shifter_stress:tt@ V | @shifter_stress:ss_cold@ V | @shifter_stress:ff_hot@ V | `shifter` | schematic |
| `rail_startup`, after a one-period ramp | at most 166.7 ns | @rail_startup:tt@ ns | @rail_startup:ss_cold@ ns | @rail_startup:ff_hot@ ns | `rail` | schematic |
| `rail_overshoot` | at most 1.73 V | @rail_overshoot:tt@ V | @rail_overshoot:ss_cold@ V | @rail_overshoot:ff_hot@ V | `rail` | schematic |
| `logic_rail_startup` | at most 166.7 ns | @logic_rail_startup:tt@ ns | @logic_rail_startup:ss_cold@ ns | @logic_rail_startup:ff_hot@ ns | `rail` | schematic |
| `logic_rail_peak` | at most 1.40 V | @logic_rail_peak:tt@ V | @logic_rail_peak:ss_cold@ V | @logic_rail_peak:ff_hot@ V | `rail` | schematic |
| `logic_rail_level`, against 9/8 vref | at most 2 % | @logic_rail_level:tt@ % | @logic_rail_level:ss_cold@ % | @logic_rail_level:ff_hot@ % | `rail` | schematic |
| `logic_rail_good_trip` | 1.28 to 1.32 V | @logic_rail_good_trip:tt@ V | @logic_rail_good_trip:ss_cold@ V | @logic_rail_good_trip:ff_hot@ V | `rail` | schematic |
| `rail_no_load` | at most 3 % | @rail_no_load:tt@ % | @rail_no_load:ss_cold@ % | @rail_no_load:ff_hot@ % | `rail` | schematic |
| `logic_rail_no_load` | at most 3 % | @logic_rail_no_load:tt@ % | @logic_rail_no_load:ss_cold@ % | @logic_rail_no_load:ff_hot@ % | `rail` | schematic |
| `vref_late_rail_overshoot`, vref 1 µs after vdd | at most 1.73 V | @vref_late_rail_overshoot:tt@ V | @vref_late_rail_overshoot:ss_cold@ V | @vref_late_rail_overshoot:ff_hot@ V | `rail` | schematic |
| `vref_late_logic_rail_peak` | at most 1.40 V | @vref_late_logic_rail_peak:tt@ V | @vref_late_logic_rail_peak:ss_cold@ V | @vref_late_logic_rail_peak:ff_hot@ V | `rail` | schematic |
| `vref_late_boost_startup` | at most 3 cycles | @vref_late_boost_startup:tt@ | @vref_late_boost_startup:ss_cold@ | @vref_late_boost_startup:ff_hot@ | `startup` | mixed |
| `overrange_code`, -1.32 V | at most 0 | @overrange_code:tt@ | @overrange_code:ss_cold@ | @overrange_code:ff_hot@ | `stress` | mixed |
| `vref_late_code`, first frame with vref late | at most 0 | @vref_late_code:tt@ | @vref_late_code:ss_cold@ | @vref_late_code:ff_hot@ | `stress` | mixed |

@summary@

### CPU and wall time

@cputext@

## Running it

The first command sets up the Python packages, builds the mapped logic and
the CDAC netlist and draws the bootstrap pair; the second runs the main job,
the conversion at the typical corner, with the eight DC levels on
transistors side by side and then the noiseless model at the same levels.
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
second on `naiad.toml` and `bootstrap.toml`):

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
is run by hand, not in CI. `make layout-plot` redraws `doc/bootstrap_pair.png`,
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
| `spice/` | one block a file; `cdac.spice` and `sar_logic.spice` are generated by `naiad/cdac_writer.py` and `naiad/netlist.py` |
| `rtl/` | `sar_logic.sv` |
| `model/` | the real-number model `naiad_model.sv` and its testbench |
| `flow/` | the Yosys script that maps the logic for transistor runs, and the stock OpenROAD flow of the logic (`config.mk`, `constraint.sdc`, `run_flow.py`) |
| `layout/` | the Magic Tcl script of the bootstrap pair and its make rules |
| `benches/` | ngspice decks of the rail, startup, sampler, comparator, CDAC, shifter, pair and pair stress benches, and the logic testbench and reset test |
| `naiad/` | budget, spectrum, linearity, levels and stress measurements, netlist writers, the runner that the command benches share (with its spare cores), the command benches (conversion, stress, model, logic), the crossings runner |
| `tests/` | pytest tests, their cases and the planted faults |
| `signoff/` | the two configurations, the copy of the locked limits, and `pending` |
| `crossings/` | the configuration of the crossings, outside CI |
| `doc/` | the datasheet, the design review, design failures, the crossings table, the curves and their script |
