"""Post script of the CDAC array bench: group weights, worst DNL and top-plate parasitic."""

import os
import re
import sys
from pathlib import Path

import numpy as np

STEPS = 8
GROUPS = [f"a{k}" for k in range(1, STEPS + 1)] + [f"b{k}" for k in range(1, STEPS + 1)] + ["u9"]


class ArrayError(RuntimeError):
    pass


def read_values(log):
    values = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    wanted = ["step_v", "top_f"] + [f"{end}_{group}" for group in GROUPS for end in ("before", "after")]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise ArrayError("measures missing: " + ", ".join(missing[:5]))
    return values


def transitions(weights):
    """Transition levels of a SAR whose decision k adds or takes off weights[k].

    Decision k compares the input with the sum of the signed weights of the
    decisions before it, so the transitions are every such partial sum.
    """
    levels = [0.0]
    partial = np.zeros(1)
    for weight in weights:
        partial = np.concatenate([partial - weight, partial + weight])
        levels.extend(partial)
    return np.sort(np.array(levels))


def linearity(weights):
    """Worst DNL and INL in LSB, against the line through the end transitions."""
    edges = transitions(weights)
    widths = np.diff(edges)
    lsb = (edges[-1] - edges[0]) / len(widths)
    dnl = widths / lsb - 1
    inl = (edges - edges[0]) / lsb - np.arange(len(edges))
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def analyse(values):
    capacitance = {}
    for group in GROUPS:
        step = values[f"after_{group}"] - values[f"before_{group}"]
        capacitance[group] = values["top_f"] * step / values["step_v"]
    unit = capacitance["u9"]
    # differential step k: the a half of one side and the b half of the other
    weights = [capacitance[f"a{k}"] + capacitance[f"b{k}"] for k in range(1, STEPS + 1)] + [unit]
    # the terminating unit sits on vss and cannot be stepped, so it is taken as a u9 unit
    array = sum(capacitance.values()) + unit
    parasitic = values["top_f"] - array
    return capacitance, weights, array, parasitic


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    values = read_values((folder / "run.log").read_text(errors="replace"))
    capacitance, weights, array, parasitic = analyse(values)
    unit = array / 512
    for group in GROUPS:
        nominal = 1 if group == "u9" else 2 ** (STEPS - int(group[1:]))
        print(f"{group}: {capacitance[group] * 1e15:9.3f} fF, {capacitance[group] / unit:8.3f} units for {nominal}")
    dnl, inl = linearity(weights)
    print(f"array {array * 1e12:.4f} pF, unit {unit * 1e15:.3f} fF")
    print(f"top_parasitic_ff = {parasitic * 1e15 + 0.0:.2f}")
    print(f"top_parasitic_pct = {100 * parasitic / array:.3f}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"dnl_lsb = {dnl:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ArrayError, OSError, KeyError, ValueError, ZeroDivisionError) as error:
        print(f"array: {error}", file=sys.stderr)
        sys.exit(1)
