"""Logic bench: the SAR logic around the ideal model, and its reset test, in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# name, sources, figure line
BENCHES = (
    ("logic_tb", ("rtl/sar_logic.sv", "model/naiad_model.sv", "benches/logic_tb.sv"), "failures"),
    ("reset_tb", ("rtl/sar_logic.sv", "benches/reset_tb.sv"), "reset_unknowns"),
)

# failed checks echoed ahead of the figures, the rest stay in the log
SHOWN_FAILURES = 10


class BenchError(RuntimeError):
    pass


def figure(text, name, log):
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(name)]
    if not lines:
        raise BenchError(f"no '{name} = N' line in {log}")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} '{name}' lines in {log}")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise BenchError(f"garbled line '{lines[0]}' in {log}")
    return int(match.group(1))


def run_bench(folder, name, sources, figure_name):
    paths = [ROOT / source for source in sources]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    image.unlink(missing_ok=True)

    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, paths)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"{name} does not compile, see {folder / (name + '.compile.log')}")

    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    # vvp still exits 0 after $error, so its error words count too
    if result.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR|Error|VVP error)", result.stdout + result.stderr):
        raise BenchError(f"{name} run failed (exit {result.returncode}), see {log}")

    value = figure(result.stdout, figure_name, log)
    lines = [line for line in result.stdout.splitlines() if line.strip() and not line.startswith(figure_name) and "$finish" not in line]
    failed = [line for line in lines if line.startswith(("fail:", "unknown:"))]
    for line in failed[:SHOWN_FAILURES]:
        print(f"  {line}")
    if len(failed) > SHOWN_FAILURES:
        print(f"  ... {len(failed) - SHOWN_FAILURES} more in {log}")
    for line in lines:
        if not line.startswith(("fail:", "unknown:")):
            print(f"  {line}")
    return value


def main():
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on PATH")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    figures = []
    for name, sources, figure_name in BENCHES:
        print(f"{name}:")
        figures.append((figure_name, run_bench(folder, name, sources, figure_name)))
    for figure_name, value in figures:
        print(f"{figure_name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
