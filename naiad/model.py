"""Model bench: block runs at one corner, then the real-number model in Icarus."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from naiad import levels, linearity, runner, spectrum

BOLTZMANN = 1.380649e-23
COMMON_MODE = 0.9
STEPS = 8
MODEL_SOURCES = ("rtl/sar_logic.sv", "model/naiad_model.sv", "model/model_tb.sv")

# ramp past both end codes, so every inner code is crossed about 30 times
RAMP_VOLTS = 1.26
RAMP_COUNT = 32768

# coherent -1 dBFS record near Nyquist
SINE_COUNT = 4096
SINE_CYCLES = 2039
SINE_AMPLITUDE = 1.2 * 10 ** (-1 / 20)

# short sampler run: 32 frames at 15/32 of fs after two frames of boost settling
SAMPLER_FRAMES = 32
SAMPLER_BIN = 15
SAMPLER_SETTLING = 2
SAMPLER_READ_DELAY = 60e-9


def controls():
    """The 34 bottom-plate controls in the order the CDAC run steps them, P side first."""
    order = []
    for side in "pn":
        for k in range(1, STEPS + 1):
            order += [(side, "a", k), (side, "b", k)]
        order.append((side, "u", 9))
    return order


def control_name(side, half, step):
    return f"{side}{half}{step}"


def deck_head(env, title):
    return f"""* naiad-sampler {title}
.include {env['header']}
.include {env['netlist']}
{runner.parent_text()}

* supplies, the blocks on the core rail
Vdd vdd_src 0 {env['vdd']}
Rdd vdd_src vdd 0.5
Vss vss 0 0
Xldo vdd vref vdda rail_good vss core_ldo
Vref vref_src 0 {env['vref']}
Rref vref_src vref 10
Xdecap vref vss vref_decap
"""


# CDAC block run

CDAC_HOLD_NS = 300
CDAC_STEP_NS = 100
METER_F = 10e-9


def cdac_deck(env):
    """Both CDACs with the sampler on their top plates.

    The top plates are first held at the common mode, where the charge that
    one side draws when every bottom plate moves gives its capacitance. Then
    they float, and each control in turn moves its plate from the reset level
    to the active one, which gives its weight as the top-plate step over vref.
    """
    rail = runner.LOGIC_RAIL_PER_VREF * float(env["vref"])
    order = controls()
    release = CDAC_HOLD_NS + 3 * CDAC_STEP_NS
    first = release + CDAC_STEP_NS
    stop = first + (len(order) + 1) * CDAC_STEP_NS
    edges = {}
    for side in "pn":
        for k in range(1, STEPS + 1):
            edges[control_name(side, "a", k)] = [(0, 1)]
            edges[control_name(side, "b", k)] = [(0, 0)]
        edges[control_name(side, "u", 9)] = [(0, 1)]

    # held phase, P side only: b halves rise, then a halves and u9 fall, then back
    for k in range(1, STEPS + 1):
        edges[control_name("p", "b", k)] += [(CDAC_HOLD_NS, 1), (CDAC_HOLD_NS + 2 * CDAC_STEP_NS, 0)]
        edges[control_name("p", "a", k)] += [(CDAC_HOLD_NS + CDAC_STEP_NS, 0), (CDAC_HOLD_NS + 2 * CDAC_STEP_NS, 1)]
    edges["pu9"] += [(CDAC_HOLD_NS + CDAC_STEP_NS, 0), (CDAC_HOLD_NS + 2 * CDAC_STEP_NS, 1)]

    # floating phase, each control to its active level and left there
    for index, (side, half, step) in enumerate(order):
        name = control_name(side, half, step)
        active = 1 if half == "b" else 0
        edges[name].append((first + index * CDAC_STEP_NS, active))

    sources = []
    for name, changes in edges.items():
        points = [f"0 {changes[0][1] * rail:.4f}"]
        for (_, before), (when, level) in zip(changes, changes[1:]):
            points.append(f"{when}n {before * rail:.4f} {when + 1}n {level * rail:.4f}")
        sources.append(f"V{name} {name}_src 0 pwl({' '.join(points)})")
        sources.append(f"X{name}_buffer {name}_src vss vss vddl vddl {name} sky130_fd_sc_hd__buf_2")

    measures = []
    for index, (side, half, step) in enumerate(order):
        when = first + index * CDAC_STEP_NS
        node = f"top{side}"
        name = control_name(side, half, step)
        measures.append(f"meas tran before_{name} find v({node}) at={when - 1}n")
        measures.append(f"meas tran after_{name} find v({node}) at={when + CDAC_STEP_NS - 5}n")
        measures.append(f"meas tran vref_{name} find v(vref) at={when + CDAC_STEP_NS - 5}n")
    for label, start in (("rise", CDAC_HOLD_NS), ("fall", CDAC_HOLD_NS + CDAC_STEP_NS)):
        measures.append(f"meas tran meter_{label}_before find v(meter_p) at={start - 1}n")
        measures.append(f"meas tran meter_{label}_after find v(meter_p) at={start + CDAC_STEP_NS - 5}n")
        measures.append(f"meas tran vref_{label} find v(vref) at={start + CDAC_STEP_NS - 5}n")
    for side in "pn":
        measures.append(f"meas tran quiet_{side}_start find v(top{side}) at={release + 10}n")
        measures.append(f"meas tran quiet_{side}_end find v(top{side}) at={first - 1}n")

    text = deck_head(env, "CDAC weights") + f"""
* sampler in hold on the top plates, as in the ADC
* The comparator is left off, because its gate charge is far from linear in
* the top-plate voltages. The model adds it from the comparator's own run.
Vcm_in cm_in 0 {COMMON_MODE}
Rsp cm_in vip 1k
Rsn cm_in vin 1k
Xsampler vip vin topp topn vss vss vdda vss bootstrap_pair

* top-plate hold switches of the bench, released at {release} ns
* The P side is held through a 10 nF meter capacitor, whose settled voltage
* step gives the charge that the array draws, whatever the time step. The
* 10 kohm bleed sets its level against junction leakage at 125 C, and loses
* 0.1 % of the charge in a step.
Vcmp cmp_in 0 {COMMON_MODE}
Cmeter cmp_in meter_p {METER_F:g}
Rbleed cmp_in meter_p 10k
Vcmn cmn_src 0 {COMMON_MODE}
* One small NMOS a side with its gate driven to 3 V, so it holds 0.9 V firmly
* and still adds under a femtofarad to the plate once it is off.
Vhold hold 0 pwl(0 3 {release}n 3 {release + 1}n 0)
Xholdp topp hold meter_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xholdn topn hold cmn_src vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* controls, each through a buffer on the logic rail
Xlogic_ldo vdd vref vddl logic_good vss logic_ldo
{chr(10).join(sources)}

Xdacp topp pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pu9 vref vss cdac
Xdacn topn na1 na2 na3 na4 na5 na6 na7 na8 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nu9 vref vss cdac

.options method=gear
.control
save v(topp) v(topn) v(vref) v(meter_p)
tran 0.5n {stop}n 0 5n
{chr(10).join(measures)}
.endc
.end
"""
    runner.check_kit_cells(text, env["netlist"])
    return text


def read_measures(log, names):
    values = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match and match.group(1) in names:
            values[match.group(1)] = float(match.group(2))
    missing = sorted(set(names) - set(values))
    if missing:
        raise runner.RunError("measures missing: " + ", ".join(missing[:5]))
    return values


def read_cdac(folder):
    """Weights of the 34 controls, and the P side's capacitance and top-plate parasitic."""
    order = controls()
    names = []
    for side, half, step in order:
        name = control_name(side, half, step)
        names += [f"before_{name}", f"after_{name}", f"vref_{name}"]
    names += [f"meter_{label}_{end}" for label in ("rise", "fall") for end in ("before", "after")]
    names += ["vref_rise", "vref_fall"]
    names += [f"quiet_{side}_{end}" for side in "pn" for end in ("start", "end")]
    values = read_measures((folder / "run.log").read_text(errors="replace"), names)

    # Leakage of the off switches moves a floating plate by a few uV in each
    # step at 125 C, so the drift of the quiet window is taken off every step.
    quiet_ns = CDAC_STEP_NS - 11
    window_ns = CDAC_STEP_NS - 4
    drift = {side: (values[f"quiet_{side}_end"] - values[f"quiet_{side}_start"]) * window_ns / quiet_ns for side in "pn"}

    weights = {}
    for side, half, step in order:
        name = control_name(side, half, step)
        step_volts = values[f"after_{name}"] - values[f"before_{name}"] - drift[side]
        # a and u9 fall, b rises
        sign = 1 if half == "b" else -1
        weights[name] = sign * step_volts / values[f"vref_{name}"]
    if min(weights.values()) <= 0:
        raise runner.RunError("a CDAC control moved its top plate the wrong way")

    # every unit but the terminating one moved once in the held phase
    charge = {label: METER_F * (values[f"meter_{label}_after"] - values[f"meter_{label}_before"]) for label in ("rise", "fall")}
    moved = abs(charge["rise"]) / values["vref_rise"] + abs(charge["fall"]) / values["vref_fall"]
    array = moved * 512 / 511
    weight_sum = sum(weight for name, weight in weights.items() if name.startswith("p")) + weights["pu9"]
    parasitic = array * (1 / weight_sum - 1)
    return {"weights": weights, "array_f": array, "parasitic_f": parasitic, "drift_v": max(drift.values(), key=abs)}


# sampler block run

def sampler_deck(env):
    period = runner.CLOCK_PERIOD * 1e9
    frame = runner.CYCLES_PER_FRAME * period
    tone = SAMPLER_BIN / SAMPLER_FRAMES / (frame * 1e-9)
    rail = runner.RAIL_PER_VREF * float(env["vref"])
    stop = (SAMPLER_SETTLING + SAMPLER_FRAMES) * frame + 2 * period
    # pump in the clk-low halves of cycles 1 to 10
    points = ["0 0"]
    for cycle in range(1, 11):
        low = (cycle + 0.5) * period
        points += [f"{low:.3f}n 0", f"{low + 1:.3f}n {rail:.4f}", f"{low + period / 2 - 1:.3f}n {rail:.4f}", f"{low + period / 2:.3f}n 0"]
    points.append(f"{frame:.3f}n 0")
    text = deck_head(env, "short sampler run") + f"""
* -1 dBFS tone through the 1 kohm source of each side
Vip vip_src 0 sin({COMMON_MODE} {SINE_AMPLITUDE / 2:.6f} {tone:.3f} 0 0 0)
Vin vin_src 0 sin({COMMON_MODE} {-SINE_AMPLITUDE / 2:.6f} {tone:.3f} 0 0 0)
Rsp vip_src vip 1k
Rsn vin_src vin 1k

* trk high in cycle 0 of each frame, pump as the logic runs it
Vtrk trk_src 0 pulse(0 {rail:.4f} 0 1n 1n {period - 1:.3f}n {frame:.3f}n)
Vdbl dbl_src 0 pwl({' '.join(points)}) r=0
Xbtrk trk_src vss vss vdda vdda trk sky130_fd_sc_hd__buf_4
Xbdbl dbl_src vss vss vdda vdda dbl sky130_fd_sc_hd__buf_4
Cwtrk trk vss 20f
Cwdbl dbl vss 20f

* sampler into both CDACs in the reset pattern and the comparator in reset
Xsampler vip vin topp topn trk dbl vdda vss bootstrap_pair
Xdacp topp vdda vdda vdda vdda vdda vdda vdda vdda vss vss vss vss vss vss vss vss vdda vref vss cdac
Xdacn topn vdda vdda vdda vdda vdda vdda vdda vdda vss vss vss vss vss vss vss vss vdda vref vss cdac
Xcomparator topp topn vss cmp_out cmp_outb vdda vss comparator
Ccmp cmp_out vss 5f
Ccmpb cmp_outb vss 5f

* spurs near -80 dBc need reltol 1e-4 (failure note on the sampler's reltol)
.options reltol=1e-4
.control
save v(topp) v(topn)
tran 10n {stop:.1f}n
let held = v(topp) - v(topn)
linearize held
wrdata held.txt held
.endc
.end
"""
    runner.check_kit_cells(text, env["netlist"])
    return text, tone


def fit_sampler(held_samples, instants, tone):
    """Cubic from input to held voltage, with the sampling delay found by search.

    The input at each instant is the source tone, so the only unknown besides
    the coefficients is how late after the trk edge the switch really opens.
    """
    def fit(delay):
        x = SINE_AMPLITUDE * np.sin(2 * np.pi * tone * (instants + delay))
        basis = np.vstack([x**0, x, x**2, x**3]).T
        coefficients, *_ = np.linalg.lstsq(basis, held_samples, rcond=None)
        residual = held_samples - basis @ coefficients
        return float(residual @ residual), coefficients

    delays = np.linspace(-20e-9, 20e-9, 401)
    best = min(delays, key=lambda delay: fit(delay)[0])
    fine = np.linspace(best - 0.1e-9, best + 0.1e-9, 201)
    best = min(fine, key=lambda delay: fit(delay)[0])
    return fit(best)[1], best


def read_sampler(folder, tone):
    data = np.loadtxt(folder / "held.txt")
    if data.ndim != 2 or data.shape[1] != 2:
        raise runner.RunError("held.txt: expected time and one vector")
    period = runner.CLOCK_PERIOD
    frame = runner.CYCLES_PER_FRAME * period
    # trk falls at the end of cycle 0, the held value is read later in cycle 1
    opens = (SAMPLER_SETTLING + np.arange(SAMPLER_FRAMES)) * frame + period
    reads = opens + SAMPLER_READ_DELAY
    if reads[-1] > data[-1, 0]:
        raise runner.RunError("held.txt: the run ends before the last sample")
    held = np.interp(reads, data[:, 0], data[:, 1])
    coefficients, delay = fit_sampler(held, opens, tone)
    return coefficients, delay


# comparator noise estimate

NOISE_FROM_HZ = 100
NOISE_TO_HZ = 100e9


def noise_deck(env):
    """Preamp with the latch in reset as its load, DC gain and .noise at the latch input."""
    text = deck_head(env, "comparator noise estimate") + f"""
* .noise gives wrong answers under KLU
.options sparse

* inputs at the common mode, one side driven
Vcm cm 0 {COMMON_MODE}
Vdrive inp cm dc 0 ac 1
Xcomparator inp cm vss cmp_out cmp_outb vdda vss comparator
Ccmp cmp_out vss 5f
Ccmpb cmp_outb vss 5f

.control
op
let output_offset = v(xcomparator.prep) - v(xcomparator.pren)
print output_offset
ac dec 10 1k 1k
let gain_dc = abs(v(xcomparator.prep) - v(xcomparator.pren))
print gain_dc
noise v(xcomparator.prep, xcomparator.pren) vdrive dec 20 {NOISE_FROM_HZ} {NOISE_TO_HZ:g}
setplot noise2
print onoise_total
.endc
.end
"""
    runner.check_kit_cells(text, env["netlist"])
    return text


def read_noise(folder):
    values = read_measures((folder / "run.log").read_text(errors="replace"), ["output_offset", "gain_dc", "onoise_total"])
    gain = values["gain_dc"]
    if not gain > 1:
        raise runner.RunError(f"preamp gain {gain:g} from the noise run is not believable")
    return {"gain": gain, "offset_v": values["output_offset"] / gain, "rms_v": values["onoise_total"] / gain}


# comparator gate charge

# d ramps past both ends of the table, slowly enough to be quasi-static
GATE_RAMP_VOLTS = 1.35
GATE_TABLE_VOLTS = 1.3
GATE_TABLE_POINTS = 105
GATE_SETTLE_NS = 100
GATE_RAMP_NS = 5000
GATE_STEP_NS = 5


def gate_deck(env, step_ns=GATE_STEP_NS):
    """Comparator alone with clk low, its inputs ramped apart about the common mode.

    Each input is driven through a 0 V source, whose current integrates to the
    charge that the comparator draws from that top plate.
    """
    stop = GATE_SETTLE_NS + GATE_RAMP_NS

    def ramp(sign):
        start = COMMON_MODE - sign * GATE_RAMP_VOLTS / 2
        end = COMMON_MODE + sign * GATE_RAMP_VOLTS / 2
        return f"pwl(0 {start:.4f} {GATE_SETTLE_NS}n {start:.4f} {stop}n {end:.4f})"

    text = deck_head(env, "comparator gate charge") + f"""
* inputs at {COMMON_MODE} V +- d/2, d from -{GATE_RAMP_VOLTS} V to +{GATE_RAMP_VOLTS} V
Vp srcp 0 {ramp(1)}
Vn srcn 0 {ramp(-1)}
Vmeterp srcp inp 0
Vmetern srcn inn 0
Xcomparator inp inn vss cmp_out cmp_outb vdda vss comparator
Ccmp cmp_out vss 5f
Ccmpb cmp_outb vss 5f

* The print step is 0.5 ns. With it equal to a step ceiling of 2 or
* 2.5 ns, ngspice crawled from the start and stopped on a time step too small.
.options method=gear
.control
save inp inn vmeterp#branch vmetern#branch
tran 0.5n {stop}n 0 {step_ns}n
let d = v(inp) - v(inn)
wrdata gate.txt d vmeterp#branch vmetern#branch
.endc
.end
"""
    runner.check_kit_cells(text, env["netlist"])
    return text


def read_gate(folder):
    """G(d) = Qp - Qn on the table's points, zero at d = 0."""
    time_axis, table = runner.read_table(folder / "gate.txt", 3)
    ramping = time_axis >= GATE_SETTLE_NS * 1e-9
    time_axis, table = time_axis[ramping], table[ramping]
    difference = table[:, 0]
    if np.any(np.diff(difference) <= 0):
        raise runner.RunError("gate.txt: d does not rise through the ramp")
    steps = np.diff(time_axis)[:, None] * (table[1:, 1:] + table[:-1, 1:]) / 2
    charge = np.concatenate([[0.0], np.cumsum(steps[:, 0] - steps[:, 1])])
    volts = np.linspace(-GATE_TABLE_VOLTS, GATE_TABLE_VOLTS, GATE_TABLE_POINTS)
    if volts[0] < difference[0] or volts[-1] > difference[-1]:
        raise runner.RunError("gate.txt: the ramp does not span the table")
    charge = np.interp(volts, difference, charge)
    charge -= np.interp(0.0, volts, charge)
    return {"volts": volts, "charge": charge}


def report_gate(gate):
    points = (-1.2, -0.15, 0.15, 1.2)
    values = np.interp(points, gate["volts"], gate["charge"])
    print("comparator gate charge: " + ", ".join(f"G({d:+.2f} V) = {value * 1e15:.2f} fC" for d, value in zip(points, values)))


# model runs

def parameters(cdac, sampler=None, noise=None, temperature=None, vref=1.2, gate=None):
    """Parameter lines of the model, noiseless unless noise and temperature are given.

    Without `gate` the model leaves out the comparator's gate charge.
    """
    lines = [f"vref 0 {vref:.6g}"]
    coefficients = sampler if sampler is not None else [0.0, 1.0, 0.0, 0.0]
    lines += [f"sampler {k} {value:.9e}" for k, value in enumerate(coefficients)]
    for name, weight in cdac["weights"].items():
        side, half, step = name[0], name[1], name[2:]
        if half == "u":
            lines.append(f"w_{side}u9 0 {weight:.9e}")
        else:
            lines.append(f"w_{side}{half} {step} {weight:.9e}")
    if gate is not None:
        lines.append(f"top_plate_f 0 {cdac['array_f'] + cdac['parasitic_f']:.9e}")
        lines += [f"gate_volts {k} {value:.6f}" for k, value in enumerate(gate["volts"])]
        lines += [f"gate_charge {k} {value:.9e}" for k, value in enumerate(gate["charge"])]
    if noise is not None:
        kelvin = float(temperature) + 273.15
        # both sides sample kT over their whole top-plate capacitance
        ktc = math.sqrt(2 * BOLTZMANN * kelvin / ((cdac["array_f"] + cdac["parasitic_f"])))
        lines += [f"ktc_rms 0 {ktc:.6e}", f"comparator_offset 0 {noise['offset_v']:.6e}", f"comparator_rms 0 {noise['rms_v']:.6e}"]
    return "\n".join(lines) + "\n"


def compile_model(folder, root="."):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise runner.RunError(f"{tool} is not on PATH")
    image = folder / "model.vvp"
    sources = [str(Path(root, name).resolve()) for name in MODEL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], check=True, cwd=folder)
    return image


def run_model(image, folder, parameter_text, stimulus, seed=1):
    """Codes of one model run; `stimulus` is a list of plusargs."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model.par").write_text(parameter_text)
    codes_path = folder / "codes.txt"
    arguments = ["vvp", "-n", str(image), f"+model_params={folder / 'model.par'}", f"+model_seed={seed}", f"+codes={codes_path}", *stimulus]
    result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise runner.RunError(f"model run in {folder.name} failed")
    codes = [int(line) for line in codes_path.read_text().split()]
    return codes


def ramp_codes(image, folder, parameter_text):
    return run_model(image, folder, parameter_text, ["+ramp", f"+from={-RAMP_VOLTS}", f"+to={RAMP_VOLTS}", f"+count={RAMP_COUNT}"])


def sine_codes(image, folder, parameter_text, seed):
    return run_model(image, folder, parameter_text, ["+sine", f"+amplitude={SINE_AMPLITUDE:.9f}", f"+cycles={SINE_CYCLES}", f"+count={SINE_COUNT}"], seed)


def level_codes(image, folder, parameter_text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "levels.txt").write_text("".join(f"{level:.6f}\n" for level in levels.LEVELS))
    return run_model(image, folder, parameter_text, [f"+levels={folder / 'levels.txt'}"])


def block_jobs(env, base, with_noise):
    """Decks of the block runs of one corner, for runner.run_all, and the sampler's tone."""
    sampler_text, tone = sampler_deck(env)
    jobs = [(base / "cdac", cdac_deck(env)), (base / "sampler", sampler_text), (base / "gate", gate_deck(env))]
    if with_noise:
        jobs.append((base / "noise", noise_deck(env)))
    return jobs, tone


def read_blocks(base, tone, with_noise):
    result = {"cdac": read_cdac(base / "cdac"), "gate": read_gate(base / "gate")}
    result["sampler"], result["delay"] = read_sampler(base / "sampler", tone)
    if with_noise:
        result["noise"] = read_noise(base / "noise")
    return result


def report_cdac(cdac):
    weights = cdac["weights"]
    print(f"CDAC: {cdac['array_f'] * 1e12:.4f} pF a side, top-plate parasitic {cdac['parasitic_f'] * 1e15:.1f} fF "
          f"({100 * cdac['parasitic_f'] / cdac['array_f']:.2f} %), drift {cdac['drift_v'] * 1e6:.1f} uV a step taken off")
    print("weights in units of vref/512: " + " ".join(f"{name} {weight * 512:.4f}" for name, weight in weights.items()))


def main():
    env = runner.environment()
    base = Path(env["dir"])
    seed = os.environ.get("SIGNOFF_SEED", "")
    image = compile_model(base)

    # A mismatch sample judges the DAC with the comparator's gate charge,
    # both with the sample's mismatch, and leaves the sampler out.
    if seed:
        seconds = runner.run_all([(base / "cdac", cdac_deck(env)), (base / "gate", gate_deck(env))])
        cdac = read_cdac(base / "cdac")
        gate = read_gate(base / "gate")
        report_cdac(cdac)
        report_gate(gate)
        codes = ramp_codes(image, base / "ramp", parameters(cdac, vref=float(env["vref"]), gate=gate))
        figures = linearity.ramp(codes)
        print(f"CPU time of the block runs: {seconds / 60:.2f} min")
        print(f"model figures, mismatch sample {seed}, noiseless ramp of {RAMP_COUNT} conversions:")
        print(f"dnl_lsb = {figures['dnl_lsb']:.4f}")
        print(f"inl_lsb = {figures['inl_lsb']:.4f}")
        return

    jobs, tone = block_jobs(env, base, with_noise=True)
    seconds = runner.run_all(jobs)
    blocks = read_blocks(base, tone, with_noise=True)
    cdac, noise, gate = blocks["cdac"], blocks["noise"], blocks["gate"]
    report_cdac(cdac)
    report_gate(gate)
    s = blocks["sampler"]
    print(f"sampler: held = {s[0]:.3e} + {s[1]:.6f} x + {s[2]:.3e} x^2 + {s[3]:.3e} x^3, opening {blocks['delay'] * 1e9:.2f} ns after the trk edge")
    print(f"comparator (estimate from .noise of the preamp at the latch input): gain {noise['gain']:.2f}, "
          f"input-referred {noise['rms_v'] * 1e6:.1f} uV rms from {NOISE_FROM_HZ} Hz to {NOISE_TO_HZ:g} Hz, offset {noise['offset_v'] * 1e6:.1f} uV")

    quiet = parameters(cdac, blocks["sampler"], vref=float(env["vref"]), gate=gate)
    noisy = parameters(cdac, blocks["sampler"], noise, os.environ["SIGNOFF_TEMP"], vref=float(env["vref"]), gate=gate)
    figures = linearity.ramp(ramp_codes(image, base / "ramp", quiet))
    codes = sine_codes(image, base / "sine", noisy, seed=1)
    volts = (np.asarray(codes, dtype=float) - 511.5) * levels.LSB
    tone = spectrum.analyse(volts, SINE_CYCLES)
    print(f"CPU time of the block runs: {seconds / 60:.2f} min")
    print(f"model figures, noiseless ramp of {RAMP_COUNT} conversions and a {SINE_COUNT}-point sine with kT/C and comparator noise (noise an estimate):")
    print(f"dnl_lsb = {figures['dnl_lsb']:.4f}")
    print(f"inl_lsb = {figures['inl_lsb']:.4f}")
    print(f"sndr_db = {tone['sndr_db']:.2f}")
    print(f"sfdr_db = {tone['sfdr_db']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (runner.RunError, linearity.LinearityError, spectrum.SpectrumError, subprocess.CalledProcessError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
