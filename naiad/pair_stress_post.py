"""Post script of the pair stress bench: the pair's largest VGS, VGD or VDS."""

import os
import sys
from pathlib import Path

from naiad import stress

PAIR = "xpair."
# The bench's pump starts at full swing from the operating point, which kicks
# the doubler far beyond what the product's pump sees when it starts with the
# vdda ramp, so the scan begins at the first track phase.
SCAN_FROM = 600e-9
WORST_LISTED = 6
# the bench's instance of the pair, for the schematic names of extracted devices
INSTANCE = "Xpair vip vin topp topn trk_buf dbl_buf vdda 0 bootstrap_pair"


def schematic_names():
    """Schematic device paths by (gate, {drain, source}), in the extraction's node names.

    Run from the project's root, where the schematic's includes resolve.
    """
    lines = stress.read_lines("spice/bootstrap_pair.spice") + [INSTANCE]
    names = {}

    def flat(node):
        return node.replace(PAIR + "xp.", PAIR + "xp_").replace(PAIR + "xn.", PAIR + "xn_")

    for path, drain, gate, source in stress.mosfets(lines):
        key = (flat(gate), frozenset((flat(drain), flat(source))))
        names[key] = names[key] + "/" + path if key in names else path
    return names


def label(device, names):
    """A device's schematic path, or its own path where the schematic has no such device."""
    path, drain, gate, source = device
    return names.get((gate, frozenset((drain, source))), path)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    devices = [device for device in stress.mosfets(stress.read_lines(str(folder / "run.sp"))) if device[0].startswith(PAIR)]
    if not devices:
        raise stress.StressError("no MOSFET of the pair found")
    raw = folder / "pair_stress.raw"
    whole = stress.raw_voltages(str(raw))
    scanned = whole("time") >= SCAN_FROM
    points = int(scanned.sum())

    def voltage(node):
        return whole(node)[scanned]

    ranked = stress.ranking(devices, voltage, len(devices))
    names = schematic_names()
    by_path = {device[0]: device for device in devices}
    print(f"{len(devices)} MOSFETs of the pair scanned over {points} time points")

    # the split halves of one schematic device are listed once
    listed = set()
    for value, path, pair in ranked:
        name = label(by_path[path], names)
        if name not in listed and len(listed) < WORST_LISTED:
            listed.add(name)
            print(f"  {value:.4f} V {pair} {name}")
    print(f"max_stress_v = {ranked[0][0]:.4f}")
    raw.unlink()


if __name__ == "__main__":
    try:
        main()
    except (stress.StressError, OSError, ValueError, KeyError) as error:
        print(f"pair stress: {error}", file=sys.stderr)
        sys.exit(1)
