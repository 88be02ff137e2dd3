"""Post script of the shifter bench: device stress inside the two level shifters."""

import os
import sys
from pathlib import Path

from naiad import stress

SCANNED = ("xup.", "xdown.")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    devices = [device for device in stress.mosfets(stress.read_lines(str(folder / "run.sp"))) if device[0].startswith(SCANNED)]
    if not devices:
        raise stress.StressError("no MOSFET of the shifters found")
    worst = stress.ranking(devices, stress.raw_voltages(str(folder / "shifter.raw")), 3)
    for value, where, pair in worst:
        print(f"  {value:.3f} V {pair} {where}")
    print(f"max_stress_v = {worst[0][0]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (stress.StressError, OSError, ValueError) as error:
        print(f"shifter: {error}", file=sys.stderr)
        sys.exit(1)
