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

The datasheet (`doc/datasheet.md`) gives the pins, timing, budgets, power by
block, input range and curves. Every figure below comes from one run,
`.ci/run` on a clean clone of commit 4e3cd6a on 2026-12-25 (`signoff run
signoff/naiad.toml` and `signoff run signoff/bootstrap.toml`, their
`spec/values.csv`). The verdicts were SIGNOFF OPEN for `naiad` and SIGNOFF
PASS for `bootstrap`. Corners: tt is 1.8 V and 27 °C, ss_cold 1.62 V and
-40 °C with high R and C, ff_hot 1.98 V and 125 °C with low R and C; vref is
1.2 V throughout.

The netlist column says what was simulated. "Mixed" means the project's
own blocks from their schematics, with the bootstrap pair extracted from
its layout and the kit's standard cells extracted from theirs by Magic.
"Schematic" means no drawn block takes part, though the kit cells are still
extracted. "Model" is the real-number model in Icarus with its parameters
from mixed block runs at the same corner, "RTL" the logic in Icarus, and
"flow" its OpenROAD layout.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| `sampler_sfdr`, -1 dBFS near Nyquist | at least 70 dB | 80.28 dB | 80.54 dB | 82.99 dB | `sampler` | mixed |
| `sampler_sfdr_mismatch`, worst of 5 samples | at least 70 dB | 79.95 dB | | | `sampler` | mixed |
| `sampler_sfdr_stretch` (stretch) | at least 76 dB | 80.28 dB | 80.54 dB | 82.99 dB | `sampler` | mixed |
| `pair_sfdr`, the pair alone into MIM loads | at least 70 dB | 79.84 dB | 79.19 dB | 75.75 dB | `pair` (`bootstrap.toml`) | extracted |
| `boost_startup` | at most 3 cycles | 1.04 | 2.04 | 1.01 | `startup` | mixed |
| `device_stress` | at most 2.0 V | **2.1395 V, missed** | **2.0686 V, missed** | **2.0811 V, missed** | `stress` | mixed |
| `rail_phase_margin` | at least 45° | 76.9° | 115.3° | 71.5° | `rail` | schematic |
| `comparator_resolve`, ±1.17 mV | at most 30 ns | 0.466 ns | 0.806 ns | 0.365 ns | `comparator` | schematic |
| `levels_typical` | at most 2 LSB | 0.706 LSB | | | `conversion` | mixed |
| `levels` | at most 2 LSB | 0.706 LSB | 0.566 LSB | 1.567 LSB | `conversion` | mixed |
| `power` | at most 400 µW | 142.8 µW | | | `conversion` | mixed |
| `offset` (stretch, no limit) | | 0 LSB | 0 LSB | 0.5 LSB | `conversion` | mixed |
| `gain_error` (stretch, no limit) | | 2.01 % | 1.78 % | 2.79 % | `conversion` | mixed |
| `model_agreement`, eight levels | at most 1 LSB | 1 LSB | 1 LSB | 1 LSB | `conversion` | model and mixed |
| `model_dnl`, worst of 20 mismatch sets | at most 0.5 LSB | 0.276 LSB | | | `model` | model |
| `model_inl`, worst of 20 mismatch sets | at most 1 LSB | 0.288 LSB | | | `model` | model |
| `model_sndr`, noise estimated from `.noise` | at least 58 dB | 60.30 dB | 59.98 dB | 59.61 dB | `model` | model |
| `model_sndr_stretch` (stretch) | at least 60 dB | 60.30 dB | **59.98 dB, missed** | **59.61 dB, missed** | `model` | model |
| `logic_bench`, failures | 0 | 0 | | | `logic` | RTL |
| `logic_reset`, unknown outputs | 0 | 0 | | | `logic` | RTL |
| `flow_violations` | 0 | 0 | | | `flow` | flow |
| `flow_setup_slow`, `flow_hold_slow` | at least 0 | 4.362 ns, 0.978 ns | | | `flow` | flow |
| `flow_setup_fast`, `flow_hold_fast` | at least 0 | 8.296 ns, 0.350 ns | | | `flow` | flow |

Rows of the project's own configuration:

| Row | Limit | tt | ss_cold | ff_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| `logic_cell_stress` | at most 2.0 V | **2.0112 V, missed** | 1.9421 V | 1.9087 V | `cell_stress` | schematic |
| `rail_startup`, after a one-period ramp | at most 166.7 ns | 22.3 ns | 88.9 ns | 4.6 ns | `rail` | schematic |
| `rail_overshoot` | at most 1.73 V | 1.624 V | 1.578 V | 1.639 V | `rail` | schematic |
| `overrange_code`, -1.32 V | at most 0 | 0 | 0 | 0 | `stress` | mixed |

The row `pair_stress` (at most 1.95 V, bench `pair_stress`, the drawn pair
with its phase buffers and loads) came after that run, together with a wider
shield in the pair. Its figures and those of the benches it bears on are in
the failure note "Shield overstressed by the fast discharge at the hold
edge".

The two stress rows are missed because floating stack nodes inside the
kit's flip-flops and NAND gates are kicked about 0.5 V beyond the 1.6 V core
rail (failure note "Kit cells on the core rail still overshoot at their
stack nodes"). Both are listed in `signoff/pending` with their reasons. The
model's SNDR stretch is missed at ss_cold and ff_hot because the estimated
comparator noise (255 to 355 µV rms) is above the stretch budget of 120 µV.
The four planted faults are caught in the same run: the swapped inputs of
the LDO's start-up comparator fail `rail_overshoot`, a unit capacitor pasted
twice into the CDAC netlist fails `model_dnl` (through the model's block
run), step 9's flag left out of the end-of-frame clear in the RTL fails
`logic_bench`, and the missing via in the pair fails LVS. The crossings of
the corners are in `doc/crossings.md`, where all 24 figures are met.

### CPU and wall time

The whole CI run, `.ci/run` with an empty HOME on 8 cores, took 31.6 minutes
of wall time (1894 s) and 178 CPU-minutes, of which `signoff run` on
`naiad.toml` spent 1532 s on the rows and 273 s on the faults. That is over
the aim of 30 minutes. The conversion bench simulates one frame after reset
for each of the eight levels, with Gear integration, a 1 ns step ceiling and
the KLU solver, and also runs the model's CDAC and sampler block runs. It
took 26.45 CPU-minutes at tt, 32.38 at ss_cold and 24.59 at ff_hot, so one
level costs about 2.9 CPU-minutes at tt against the aim of 2 (failure note
"Conversion run over its CPU budget"). The stress run took 6.77, 7.58 and
6.70 CPU-minutes. The model bench's ngspice block runs took 2.74, 2.67 and
2.51 CPU-minutes, and 0.22 on average for each mismatch set, whose CDAC run
reads its charge from a meter capacitor so that it can take 5 ns steps.
The same code before its last refactor (commit ccf112a, the same decks but
for the noise run's inputs, and the same figures) took 29.2 minutes and 164
CPU-minutes with the same figures, so the wall time moves by a few minutes
from run to run.
The run of commit fe679cb, before the meter capacitor, took 33.3 minutes
and 191 CPU-minutes, and the previous issue's run of commit 32e721f, without
the model, logic bench, flow and two of the faults, took 23.1 minutes.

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
signoff run -j 4 signoff/naiad.toml
```

A command bench (conversion, stress, model) starts several ngspice runs of
its own, up to `NAIAD_RUNS_AT_ONCE` (four by default). `.ci/run` gives
`signoff run` half the cores and lists the other half as spare cores in
`NAIAD_SPARE_CORES`, a folder of lock files. Each command bench runs its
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
| `benches/` | ngspice decks of the rail, startup, sampler, comparator, CDAC, pair and pair stress benches, and the logic testbench and reset test |
| `naiad/` | budget, spectrum, linearity, levels and stress measurements, netlist writers, the command benches (conversion, stress, model, logic), the crossings runner |
| `tests/` | pytest tests, their cases and the planted faults |
| `signoff/` | the two configurations, the copy of the locked limits, and `pending` |
| `crossings/` | the configuration of the crossings, outside CI |
| `doc/` | the datasheet, the design review, design failures, the crossings table, the curves and their script |
