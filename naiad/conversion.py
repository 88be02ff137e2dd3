"""Conversion bench: the eight DC levels on transistors, one ngspice run each, side by side."""

import subprocess
import sys
from pathlib import Path

import numpy as np

from naiad import levels, model, runner

FRAMES = 1
# Each run powers up from a one-period vdd ramp. From a steady supply the
# operating point of the whole ADC failed by every method at ss_cold, and
# ngspice's fallback took 79 of the 232 CPU-seconds of a level.
RAMP_NS = runner.CLOCK_PERIOD * 1e9
BITS = runner.CODE_BITS


def control(stop_ns):
    period = runner.CLOCK_PERIOD
    frame = runner.CYCLES_PER_FRAME * period
    # the last frame, from the start of its track cycle to its closing edge
    end = stop_ns * 1e-9 - 0.75 * period
    begin = end - frame
    return f"""wrdata codes.txt v(eoc) {' '.join(f'v({bit})' for bit in BITS)}
meas tran supply_avg avg i(vdd) from={begin:.4e} to={end:.4e}
meas tran reference_avg avg i(vref) from={begin:.4e} to={end:.4e}"""


# A level whose input lies near a transition of the model can differ by a code
# from the transistors while both are right to a fraction of an LSB, so the
# model also sweeps a few LSB around each level.
SWEEP_SPAN_LSB = 3
SWEEP_STEP_LSB = 0.05


def transition_distances(image, folder, parameter_text, sides):
    """Distance in LSB from each level to the model's nearest transition on its side (0 for either)."""
    offsets = np.arange(-SWEEP_SPAN_LSB, SWEEP_SPAN_LSB + SWEEP_STEP_LSB / 2, SWEEP_STEP_LSB)
    grid = [level + offsets * levels.LSB for level in levels.LEVELS]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "levels.txt").write_text("".join(f"{value:.7f}\n" for inputs in grid for value in inputs))
    swept = model.run_model(image, folder, parameter_text, [f"+levels={folder / 'levels.txt'}"])
    if len(swept) != len(offsets) * len(grid):
        raise runner.RunError(f"the model sweep gave {len(swept)} codes for {len(offsets) * len(grid)} inputs")
    swept = np.reshape(swept, (len(grid), len(offsets)))
    return [levels.nearest_transition(inputs, row, level, side) for inputs, row, level, side in zip(grid, swept, levels.LEVELS, sides)]


def read_power(log, vdd, vref):
    values = {}
    for line in log.splitlines():
        parts = line.replace("=", " = ").split()
        if len(parts) >= 3 and parts[1] == "=" and parts[0] in ("supply_avg", "reference_avg"):
            values[parts[0]] = float(parts[2])
    if len(values) != 2:
        raise runner.RunError("power measures missing")
    return -(values["supply_avg"] * vdd + values["reference_avg"] * vref) * 1e6


def main():
    env = runner.environment()
    vdd, vref = float(env["vdd"]), float(env["vref"])
    base = Path(env["dir"])
    jobs = []
    for index, level in enumerate(levels.LEVELS):
        text, stop = runner.deck(env, level, FRAMES, ["v(eoc)", *(f"v({b})" for b in BITS), "i(vdd)", "i(vref)"], "", ramp=RAMP_NS)
        text = text.replace("\n.endc", "\n" + control(stop) + "\n.endc")
        jobs.append((base / f"level{index}", text))
    # block runs for the model at this corner
    blocks, tone = model.block_jobs(env, base / "model", with_noise=False)
    seconds = runner.run_all(blocks + jobs)

    codes = {}
    powers = []
    for (folder, _), level in zip(jobs, levels.LEVELS):
        time_axis, table = runner.read_table(folder / "codes.txt", 1 + len(BITS))
        found = runner.codes_at_eoc(time_axis, table[:, 0], table[:, 1:], runner.RAIL_PER_VREF * vref)
        if len(found) < FRAMES:
            raise runner.RunError(f"{folder.name}: {len(found)} codes for {FRAMES} frames")
        codes[level] = found[-1]
        powers.append(read_power((folder / "run.log").read_text(), vdd, vref))
        print(f"level {level:+.6f} V: codes {found}, ideal {levels.ideal_code(level):.1f}")

    result = levels.figures(codes)

    # the noiseless model at the same levels
    block_results = model.read_blocks(base / "model", tone, with_noise=False)
    image = model.compile_model(base)
    model.report_gate(block_results["gate"])
    quiet = model.parameters(block_results["cdac"], block_results["sampler"], vref=vref, gate=block_results["gate"])
    predicted = model.level_codes(image, base / "model" / "levels", quiet)
    if len(predicted) != len(levels.LEVELS):
        raise runner.RunError(f"the model gave {len(predicted)} codes for {len(levels.LEVELS)} levels")
    differences = [model_code - codes[level] for model_code, level in zip(predicted, levels.LEVELS)]
    # Where the two differ, the model transition that lies toward the
    # transistors' code tells how far the model would have to move to agree.
    sides = [int(np.sign(-difference)) for difference in differences]
    distances = transition_distances(image, base / "model" / "sweep", quiet, sides)
    for level, model_code, difference, distance in zip(levels.LEVELS, predicted, differences, distances):
        where = f"{abs(distance):.2f} LSB {'above' if distance > 0 else 'below'}"
        if difference:
            where = f"model transition toward the transistors' code {where}"
        else:
            where = f"nearest model transition {where}"
        print(f"level {level:+.6f} V: transistors {codes[level]}, model {model_code}, model minus transistors {difference:+d}, {where}")
    print(f"largest difference {max(differences, key=abs):+d} LSB")
    for level, error in zip(levels.LEVELS, result["errors_lsb"]):
        print(f"level {level:+.6f} V: endpoint-corrected error {error:+.2f} LSB")
    print(f"CPU time of the eight runs and the three block runs: {seconds / 60:.2f} min")
    print(f"level_error_lsb = {result['level_error_lsb']:.4f}")
    print(f"offset_lsb = {round(result['offset_lsb'], 4) + 0.0:.4f}")
    print(f"gain_error_pct = {result['gain_error_pct']:.4f}")
    print(f"power_uw = {max(powers):.2f}")
    print(f"model_agreement_lsb = {max(abs(difference) for difference in differences)}")


if __name__ == "__main__":
    try:
        main()
    except (runner.RunError, levels.LevelError, subprocess.CalledProcessError, OSError, ValueError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        sys.exit(1)
