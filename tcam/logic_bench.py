"""Self-checking bench and reset test of tcam_ctrl in Icarus (python3 -m tcam.logic_bench [FOLDER]).

The RTL is compiled afresh with each bench, so a patched copy needs no build step. The work folder defaults to
$SIGNOFF_DIR.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "tcam_ctrl.sv"
BENCHES = ROOT / "benches" / "logic"
SECONDS = 120


class BenchError(RuntimeError):
    pass


# (top module, sources after the RTL, summary figure)
RUNS = (
    ("tcam_ctrl_tb", ("bank_model.sv", "tcam_ctrl_tb.sv"), "failures"),
    ("tcam_ctrl_reset_tb", ("tcam_ctrl_reset_tb.sv",), "unknown_outputs"),
)


def summary(text, figure):
    """The count on the one line `logic.FIGURE = N` of a bench's output."""
    pattern = re.compile(rf"^logic\.{re.escape(figure)}\s*=\s*(.*)$")
    values = [match.group(1).strip() for match in map(pattern.match, text.splitlines()) if match]
    if not values:
        raise BenchError(f"no line logic.{figure} in the bench output")
    if len(values) > 1:
        raise BenchError(f"{len(values)} lines logic.{figure} in the bench output")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"logic.{figure} is {values[0]!r}, not a count")
    return int(values[0])


def run(command, log):
    """Runs one tool, keeps its output in log, and returns its standard output."""
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=SECONDS)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {SECONDS} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def bench(folder, top, sources, figure):
    image = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-o", str(image), "-s", top, str(RTL)] + [str(BENCHES / name) for name in sources],
        folder / f"{top}.compile.log")
    output = run(["vvp", "-n", str(image)], folder / f"{top}.log")
    for line in output.splitlines():
        if line.startswith("logic: "):
            print(line)
    return summary(output, figure)


def main(argv):
    if len(argv) > 1:
        folder = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise BenchError("give a work folder or set SIGNOFF_DIR")
    folder.mkdir(parents=True, exist_ok=True)
    figures = {figure: bench(folder, top, sources, figure) for top, sources, figure in RUNS}
    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
