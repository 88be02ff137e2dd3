Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the
specification and working concrete cases by hand. Findings R1 to R12 came
from that review and were fixed in the plan. R13 to R21 came from a second
review of the plan with the core rail, and were fixed in the plan and the
circuit. R22 to R35 came from a third review, of the plan with the logic
rail, the drawn CDAC array and the offset calibration. The rows of that
review that belong to the logic rail (R22, R23, R25 and R30 to R33) are
fixed in the circuit. R24 and R35 belong to the drawn array and are in the
table. R26 to R29 and R34 belong to the offset calibration, which is not
built yet, and are left out until it is. R36 to R41 came from a fourth review, of the landed logic
rail, its netlists and its bench logs, with the stress and rail decks rerun
at a finer step and with vref after vdd. The last column names the test or
run of this project that covers each finding, and the README and the
datasheet give the figures of the last clean-clone run of ``.ci/run``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One flip-flop per decision can't tell an undecided step from P < N,
       so +0.45 V converts to 512 and -0.45 V to 0.
     - high
     - Each step k has a flag act_k, set with d_k at the end of cycle k and
       cleared at the end of cycle 10. Its controls are act·d, NAND(act, d),
       act·¬d and NAND(act, ¬d), so act = 0 is the reset pattern.
     - ``levels_typical`` at ±0.451172 V (conversion bench), and
       ``logic_bench``, which checks all 34 controls in both decision signs
       in every cycle.
   * - R2
     - The output register loaded at cycle 0 from cleared decisions, and the
       first frame after reset raised eoc on a code never converted.
     - medium
     - The decisions are held through cycle 11. The output register loads
       at the edge that closes cycle 11, and eoc rises half a cycle later.
     - The conversion bench reads the first frame after reset and finds its
       code only after eoc. ``logic_bench`` checks that no eoc comes before
       a whole frame, and ``logic_reset`` that no output is unknown after
       reset.
   * - R3
     - Diode loads of plain pfet_01v8 put the preamp outputs at 0.3 to 0.5 V
       at ss_cold, and the gain of 4 is lost.
     - high
     - pfet_01v8_lvt loads (with a cross-coupled lvt pair at half width for
       gain), an nfet_01v8_lvt latch pair, and output CM budgeted at latch
       Vth + 0.2 V at ss_cold.
     - The comparator bench prints ``gain``, ``out_cm_v`` and
       ``vth_margin_v`` at every corner, and ``comparator_resolve`` runs at
       ss_cold with the resistor bias.
   * - R4
     - A 42 fF preamp pair holds an input-dependent charge that moves the
       residue by about 1.7 LSB at ±1.05 V.
     - medium
     - The input pair is 8/0.25 µm, about 9 fF of gate a side.
     - ``levels`` at the outer levels, and ``model_agreement``. The model
       takes the gate charge from a block run of the comparator alone
       (failure note "Comparator gate charge missing from the model").
   * - R5
     - Levels on code thresholds flip at random between a noisy model and
       silent transistors.
     - medium
     - The eight levels sit at code centres (±0.151172, ±0.451172,
       ±0.751172 and ±1.051172 V), and the model runs without noise for
       agreement.
     - ``tests/test_levels.py`` checks the ideal codes of the eight levels,
       and ``model_agreement`` compares the noiseless model with the
       transistors on them.
   * - R6
     - A driver holding its plate low has its PMOS gate at 1.98 V while the
       plate dips below ground, so VGD reaches 2.16 to 2.25 V.
     - high
     - The pre-drivers run on vref, so the driver gates swing 0 to vref.
     - ``device_stress`` at ff_hot scans every driver.
   * - R7
     - The precharge NMOS sees (2 - k)·vdd at the start of hold, and a cold
       doubler start can put 3.2 V across a cross-coupled device.
     - high
     - The doubler output is limited to (1 + Cr)·vdd with Cr below k - 0.04,
       and the pump runs from the start of the vdd ramp.
     - ``device_stress`` from a 1 µs vdd ramp at every corner, and
       ``boost_startup``.
   * - R8
     - With the pump gated by trk, a pump edge falls on each trk edge.
     - medium
     - The pump runs in the clk-low halves of cycles 1 to 10, in reset and in
       idle. Its enable is registered on the rising edge, not the falling
       edge of the plan: it then changes only while clk is high, so the
       gate dbl = ¬clk · enable never cuts a pump pulse. It is also stopped
       in the idle cycle before a frame, so no pump pulse ends on the rising
       trk edge.
     - ``boost_startup`` with its first-track VGS check, and ``sampler_sfdr``.
   * - R9
     - A deep-n-well switch with its body on the source forward-biases the
       top-plate junction during conversion.
     - high if used
     - The fallback is not used. If it is taken, its body goes to the input
       during track and to vss during hold.
     - Nothing runs it now, because the fallback is not in the circuit.
   * - R10
     - A serial conversion bench costs about 26 CPU-minutes a corner.
     - high
     - The eight levels run as parallel ngspice processes, one folder each,
       at most four at once because each holds about 1.4 GB, over one frame
       after reset with Gear integration at a 1 ns step ceiling, and with
       ``minutes`` set from a measured run.
     - The conversion bench log prints its CPU time (29.64 CPU-minutes for
       the eight levels at tt in the CI run of 2026-12-25 of commit 131117e, schematic), and
       the README records it with the CI wall time.
   * - R11
     - The SNDR budget used typical capacitance and left out latch noise.
     - medium
     - ``naiad/budget.py`` computes the budget per corner from the kit's Ca
       and dw, latch noise included.
     - ``tests/test_budget.py``, and ``model_sndr`` at every corner with the
       comparator noise from ``.noise``.
   * - R12
     - A long-channel pfet_01v8 pull-up with VSG = 1.2 V can't settle the MSB
       half in 75 ns at ss_cold.
     - medium
     - Pull-ups are pfet_01v8_lvt at L = 0.35 µm with the n-well on vref.
     - The ``cdac_settle`` bench at ss_cold with cap high (13.4 ns on 2026-12-25, run with
       ``signoff sim``; ``signoff run`` leaves it out because no row uses
       it), and ``levels`` at ss_cold.
   * - R13
     - At ff_hot vdd is 1.98 V, and lightly loaded standard cells overshoot
       their rails through gate-drain capacitance. The kit's dfrtp_1,
       extracted from its layout, reaches 2.23 V, the first cut's logic
       2.37 V and its StrongARM latch 2.10 V.
     - high
     - Every block runs from vdda = 4/3·vref = 1.60 V, made by the core LDO
       (``spice/core_ldo.spice``). Only the LDO and the pass devices of the
       pin receivers (``spice/pin_receiver.spice``) see vdd.
     - ``device_stress`` (stress bench, whole ADC from a vdd ramp) and
       ``logic_cell_stress`` (cell_stress bench) at every corner in
       ``signoff run signoff/naiad.toml``.
   * - R14
     - The startup bench ramped vdd over 5 µs, the pump charged C3 during
       the ramp, and the count read 0 cycles at every corner whatever the
       pump did.
     - medium
     - vdd now ramps in one clock period, with the LDO, the pin receivers,
       the reset gate and the SAR logic in the deck, and the count starts
       at the end of the ramp. The first-track VGS error is still printed.
     - ``boost_startup`` (startup bench) at every corner.
   * - R15
     - The stress scan included the bench's own clock, reset and start
       buffers, so a bench device could set or hide the figure.
     - medium
     - Only devices inside the ADC instance are scanned. Every pin is
       driven from a vdd-level source through 50 Ω with 1 ns edges. The run
       starts from the one-period vdd ramp, and its second frame is 10 %
       beyond negative full scale (-1.32 V).
     - ``device_stress`` at every corner, and ``overrange_code`` (a row of
       the project's own configuration, code 0 expected) from the same run.
   * - R16
     - The kit's standard-cell SPICE has no junction areas, so the logic's
       nodes were lighter than drawn and its kicks and delays wrong.
     - medium
     - Every kit cell that the design uses is a ``[[cell]]`` with an empty
       schematic and ``parasitics = "c"``, so signoff extracts it from the
       kit's layout with Magic. The command benches take every cell from
       ``$SIGNOFF_NETLIST`` and stop with an error if one is missing.
     - Every bench that holds logic or buffers (conversion, stress,
       cell_stress, startup, sampler, comparator).
   * - R17
     - One conversion cost 3.7 CPU-minutes, and the CI run took 28.5
       minutes with a third of its benches.
     - high
     - Tried and recorded in the failure note "Conversion run over its CPU
       budget": a 5 ns step ceiling (a flip-flop changed state before its
       clock edge), reltol 2e-3 (a code moved by one) and a 10 ns ceiling
       (slower). The 1 ns ceiling under Gear stays. The KLU solver halves
       the time of a level with the same decisions and is set for every
       simulation. The sampler bench now reads 64 frames instead of 128,
       which pays for its tighter tolerance.
     - The conversion bench's log prints its CPU time, and the README
       records it with the CI wall time. The aim of 2 CPU-minutes a level
       is not met (2.7 at tt, 3.5 at ss_cold and 2.5 at ff_hot).
   * - R18
     - The Yosys script named a fixed kit path.
     - low
     - ``flow/synth.tcl`` reads the Liberty path from ``PDK_ROOT`` and
       stops if it is not set.
     - ``make logic`` in ``.ci/run``, and the ``rebuilt`` check of the
       mapped netlist.
   * - R19
     - At ss_cold the NMOS-input error amplifier can pull the pass gate only
       to its tail node, so vdda would need about 7 cycles to reach 95 %.
     - high
     - A start-up comparator on the divider holds the pass gate at ground
       until vdda nears 1.38 V, then hands the gate to a replica of the pass
       device for about 30 ns, so the loop starts from the right level.
     - ``rail_startup`` and ``rail_overshoot`` (rail bench, rows of the
       project's own configuration), ``boost_startup`` at ss_cold and
       ``device_stress`` from the ramp at ff_hot. The planted fault
       ``circuit_startup_inputs`` swaps the comparator's inputs and must
       fail ``rail_overshoot``.
   * - R20
     - Two cycles of rst_n after the ramp may end while vdda is still low,
       and a Johnson counter in one of its 52 illegal states never returns.
     - high
     - A rail-good comparator on the divider (rising at about 1.5 V) is
       ANDed with rst_n into the logic's reset. The counter's feedback bit
       takes the majority of three taps, so every one of the 64 states
       joins the sequence within 8 clocks.
     - ``tests/test_logic_recovery.py`` (Icarus, all 64 states in three
       modes), and the startup and stress benches from the ramp.
   * - R21
     - A five-transistor OTA driving the pass gate directly puts a second
       pole near the crossover, 15° to 29° of margin at tt, with the
       crossover beside the 6 MHz clock.
     - high
     - The error amplifier drives the pass gate through a PI network
       (75 kΩ and 11.6 pF to a replica of the pass device), which sets a
       gain of about 3 above a 150 kHz zero and keeps the gate pole over
       four times the crossover, and the crossover near 1.5 MHz at most.
     - ``rail_phase_margin`` (rail bench, loop broken at the divider tap
       with a series probe, idle and peak load) at every corner.
   * - R22
     - ``device_stress`` read 2.14 V at tt, 2.07 V at ss_cold and 2.08 V at
       ff_hot on the 1.6 V rail. The twelve worst devices were all inside
       kit cells of the logic, whose floating stack nodes are clamped about
       0.5 V above the cell's rail, and three attempts on vdda failed.
     - high
     - Every kit cell runs from vddl = 9/8·vref = 1.35 V, made by
       ``spice/logic_ldo.spice``. ``spice/level_up.spice`` takes trk, dbl,
       the comparator clock, the code and eoc up to vdda, and every input of
       a kit cell swings from a vddl driver. The blocks on vdda are
       hand-written, or kit buffers with no series stack.
     - ``device_stress`` (stress bench, whole ADC from the one-period vdd
       ramp) and ``logic_cell_stress`` (cell_stress bench) at every corner,
       and ``shifter_stress`` (shifter bench, at most 1.95 V).
   * - R23
     - With no load at ff_hot the core LDO's output rose to 1.79 V, because
       the pass device leaks more than the divider draws.
     - medium
     - Each LDO has a bleeder that copies the leakage of an off replica of
       its pass device through a current mirror, so it draws tens of nA at
       tt and several µA at ff_hot.
     - ``rail_no_load`` and ``logic_rail_no_load`` (rail bench, each rail
       with no load, at most 3 % above its level at idle load) at every
       corner.
   * - R24
     - ``model_agreement`` reads exactly 1 LSB at every corner, its limit.
       At tt the model's gain is about 0.2 % high, and the transistors
       show a step of about 1 LSB around mid-scale that the model lacks
       (445 and 578 against the model's 446 and 577 at ∓0.151 V).
     - medium
     - The step is the preamp's gate charge, far from linear in the
       differential input, which the model took into its CDAC weights as
       a linear load. The CDAC block run now leaves the comparator off, a
       block run of the comparator alone gives its gate charge as a table,
       and the model decides on the charge of each top plate (failure note
       "Comparator gate charge missing from the model"). The weights and
       the top-plate capacitance come from the extracted array. A
       remaining difference at ss_cold was a latch flipped by the 2 ns step
       ceiling, which is now 1 ns (failure note "A latch flipped by the
       time step at ss_cold").
     - ``model_agreement`` at every corner, with the per-level table of
       the conversion bench (model minus transistors and the distance to
       the model's nearest transition).
   * - R25
     - The clean-clone CI took 31.6 minutes and 178 CPU-minutes. ``signoff
       run -j 6`` with four ngspice runs inside each conversion bench loaded
       8 cores to 14, and ngspice dropped the stress deck's save line of
       about 1100 nodes and saved every node.
     - high
     - ``.ci/run`` chooses ``signoff run -j`` and the runs of each command
       bench (``NAIAD_RUNS_AT_ONCE``) together from ``nproc``, so that no
       more ngspice runs than cores are active. The save list is split
       into lines of 100 and a log with "too many args" fails the run. The
       conversion runs power up from the vdd ramp, which removes an
       operating point that failed at ss_cold. The README keeps a CPU
       budget per bench. The conversion stays above 2.5 CPU-minutes a
       level, because its decisions need a truncation tolerance of 3
       (failure notes "Conversion run over its CPU budget" and
       "Conversion decisions at ff_hot set by the truncation tolerance").
     - The README's CPU table, from the logs of the last clean-clone run.
   * - R30
     - A single vddl inverter between the comparator's SR output, or the
       core rail-good flag, and the logic inverts both, so +0.451 V reads 0
       and the reset is held while the rail is good.
     - high
     - ``spice/level_down.spice`` is two inverters on vddl, so the polarity
       that ``sar_logic`` reads is unchanged.
     - ``levels`` at every corner (conversion bench), ``boost_startup``
       (startup bench, which holds the reset gate), and the shifter bench.
   * - R31
     - If vdda came up while vddl was still down, dbl would sit still, the
       doubler's capacitors would charge to an imbalance, and the first
       pump edge would put about 2.1 V across its cross-coupled pair at
       ff_hot.
     - high
     - Both LDOs hold their pass gates at ground from the start of the vdd
       ramp, through a hold path that works below the 0.8 V that the
       start-up comparators need, so both rails follow vdd together until
       vddl is let go at about 1.25 V.
     - The rail bench prints ``rail_gap_v``, the largest vdda − vddl before
       vddl's release, at every corner, and ``device_stress`` runs from the
       ramp.
   * - R32
     - Released at 1.215 V, the logic LDO runs on to 1.47 to 1.52 V, and
       its clamped stack nodes then reach 2.00 V.
     - high
     - The release is at 1.25 V, the start-up path pulls its gate within a
       few ns of the tap crossing, and the gate then jumps to a replica
       level near the idle current, so vddl lands near 1.3 V and the loop
       takes it the rest of the way.
     - ``logic_rail_peak`` (rail bench, at most 1.40 V) and
       ``logic_rail_startup`` at every corner, and ``device_stress`` from
       the ramp.
   * - R33
     - A reset that holds every flip-flop until vddl is above 1.4 V can
       never release on a 1.35 V rail.
     - high
     - vddl is held within ±2 % and the logic rail-good comparator trips at
       1.296 V, between the 1.28 V of the flow's slowest Liberty view and
       the lowest regulated vddl. Its pair is 4 × 4 µm, for a 3σ offset of
       about 6 mV at vddl. The internal reset is rst_n AND both rail-good
       flags, formed by an and3_1 on vddl.
     - ``logic_rail_level`` and ``logic_rail_good_trip`` (rail bench) at
       every corner, and the flow, timed at ``ss_n40C_1v28`` and
       ``ff_n40C_1v56``.
   * - R35
     - Splitting ``cdac`` into the array and its drivers leaves the planted
       CDAC fault patching a file that the decks no longer read, and a
       listed parent ``cdac`` would hide the array's layout.
     - medium
     - The cell lists and ``[library]`` name ``cdac_array`` and
       ``cdac_drivers``, and the decks and command benches take ``cdac``
       as a parent. The fault turns one dummy of the ring into a unit of
       step 2's a half in the writer, its netlist and the layout script
       alike, so LVS of the array still passes and only the weights show
       it. A missing via on one a2 column is a layout fault of its own.
     - ``model_cdac_unit`` caught by ``model_dnl`` through the extracted
       array, and ``layout_column_via`` caught by LVS in
       ``signoff/cdac.toml``.
   * - R36
     - ``device_stress`` read 1.969 V at ss_cold in CI, from the default
       truncation tolerance and a 1 ns step ceiling. At a tolerance of 1
       with a 0.2 ns ceiling the same deck read 2.052 V across the shield
       of the bootstrap's N switch: at the hold edge the discharge device
       pulled the shield's source from 1.24 V to 0.72 V while the gate was
       still near 2.8 V, for about 15 ps above 2.0 V.
     - high
     - The shield is 24 µm wide, six times the discharge device, and the
       top switch 4 µm, so the shield's source stays high while the gate is
       still boosted (the boost falls by about 0.15 V). A slower edge for
       the discharge device was tried and lost about 15 dB of SFDR. The
       pair's stress is held by a bench of its own with a 5 ps step through
       each hold edge, shown converged, and the whole-ADC run is compared
       once with the fine reference (failure note "Shield overstressed by
       the fast discharge at the hold edge").
     - ``pair_stress`` (drawn pair with its shifters, phase buffers and
       load, ±FS and 10 % beyond, at most 1.95 V) and ``device_stress`` at
       every corner, ``sampler_sfdr``, ``pair_sfdr`` and ``boost_startup``.
   * - R37
     - With vdd up and vref still at zero, neither LDO's hold path can act
       and both rails float on leakage, to 0.74 V and 0.33 V at tt. The
       benches only ever brought vref up first, so what the shifters, the
       pump and the logic do in that state was not simulated. Both rail-good
       flags compare their taps with vref itself, so they check the loop's
       error and not the rail, and a low vref would let the logic leave
       reset on a low vddl.
     - medium
     - The floating state is kept and shown harmless. The rail bench also
       powers both LDOs up with vref 1 µs after the vdd ramp, and the
       stress run adds a second power-up in that order, with rst_n released
       once vref has settled, through the first conversion. The datasheet
       gives the allowed power sequences, among them that rst_n rises only
       once vref has settled.
     - ``vref_late_rail_overshoot`` and ``vref_late_logic_rail_peak`` (rail
       bench), ``vref_late_boost_startup`` (startup bench) and
       ``vref_late_code`` with ``device_stress`` (stress bench) at every
       corner. That run found the LDOs' start-up logic switching at the
       full vdd when vref arrives, which lifts its outputs over vdd at
       ff_hot (failure note "Logic LDO's start-up comparator kicked over
       vdd by a late vref"), and ``device_stress`` stays open there.
   * - R38
     - The core rail rejects 1 MHz ripple on vdd by only 1.1 dB at ss_cold,
       where it is in dropout (34 mV of headroom at peak load), 15 dB at tt
       and 20 dB at ff_hot. The logic rail rejects it by 27 to 31 dB.
     - low
     - No change to the circuit. The datasheet gives each rail's rejection
       and headroom per corner. The effect of ripple on a conversion is
       not a row.
     - The rail bench prints ``vdda_psrr_db`` and ``vddl_psrr_db`` at every
       corner.
   * - R39
     - ``model_agreement`` reads exactly its 1 LSB limit. With a gain error
       of 2 % the eight levels no longer sit at code centres, so a level a
       few tenths of an LSB from a transition can convert a code apart on
       the model and on transistors while both are right to a fraction of
       an LSB.
     - low
     - The conversion bench sweeps the noiseless model over ±3 LSB around
       each level and prints, for each level that differs, how far the
       model's transition toward the transistors' code lies. The failure
       note "Model and transistors a code apart near a transition" explains
       each difference.
     - ``model_agreement`` with the per-level table of the conversion bench
       at every corner.
   * - R40
     - The clean-clone CI took 34.4 minutes on 8 cores with 137
       CPU-minutes, because ``signoff run -j 4`` with two runs a command
       bench kept only about 4.6 cores busy.
     - medium
     - ``.ci/run`` gives ``signoff run`` three quarters of the cores and
       keeps the rest as spare cores that the command benches take, one for each
       ngspice run beyond their first, so no more runs than cores are
       active and a bench left alone at the end takes every free core.
     - The README's CPU table, with the wall and CPU time of the last
       clean-clone run and the time projected for 2 cores.
   * - R41
     - ``sar_logic`` loaded the code and raised eoc on the same clock edge,
       so a host that captures the code on eoc rising had no setup time,
       and a heavier load on one code pin delayed that bit past eoc.
     - medium
     - A falling-edge flip-flop raises eoc half a cycle after the code
       loads, still for one cycle, so the code is stable about 83 ns before
       eoc rises. The model's testbench takes the code at eoc rising, the
       flow times eoc from the falling edge, and the transistor benches
       read the code at eoc's rising edge.
     - ``logic_bench`` (the code is stable from at least half a cycle
       before eoc rises until eoc has fallen, and eoc is high for one
       cycle), the flow rows, and ``levels`` at every corner.
   * - R42
     - With vref after vdd, device stress exceeds 2.0 V at 1.98 V and
       −40 °C at every process corner, which no stress-bench corner runs.
     - high
     - None yet. The datasheet asks for vref first.
     - ``device_stress`` in ``signoff/pending``.
