"""Self-checking bench and reset test of the test-access controller, each run in Icarus."""

import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from bench.deck import SimulationError  # noqa: E402

RTL = os.path.join(ROOT, "rtl", "tac.sv")
FINISHED = re.compile(r"^.+: \$finish called at ", re.MULTILINE)
REPORTED = 5

# name, sources besides the RTL, figures, figures that must be above zero
BENCHES = (
    ("tac_bench", ("bench/tac_model.sv", "bench/tac_bench.sv"), ("failures", "checks", "stray_cases"), ("checks",)),
    ("tac_reset", ("bench/tac_reset.sv",), ("unknown_outputs", "samples"), ("samples",)),
)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        os.makedirs(folder, exist_ok=True)
        return folder
    build = os.path.join(ROOT, "build")
    os.makedirs(build, exist_ok=True)
    return tempfile.mkdtemp(prefix="logic_", dir=build)


def execute(arguments, folder, log):
    """stdout of a tool run in folder, kept with its stderr in log; raises when the tool fails."""
    result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stderr or result.stdout).strip().splitlines()[-3:]
        raise SimulationError(f"{arguments[0]} exited with {result.returncode}: " + " / ".join(tail))
    return result.stdout


def parse(output, names, positive=()):
    """The named figures of a bench's output, as integers.

    Each figure must be printed exactly once as 'name = digits', and the bench must have reached
    its $finish after printing them all."""
    figures, last = {}, 0
    for name in names:
        lines = list(re.finditer(rf"^{re.escape(name)} = (.*)$", output, re.MULTILINE))
        if len(lines) != 1:
            raise SimulationError(f"{len(lines)} lines '{name} = N' in the bench's output, not one")
        value = lines[0].group(1).strip()
        if not re.fullmatch(r"\d+", value):
            raise SimulationError(f"'{name} = {value}' is not a count")
        figures[name] = int(value)
        last = max(last, lines[0].end())
    finished = FINISHED.search(output, last)
    if not finished:
        raise SimulationError("the bench did not reach its end after its figures")
    for name in positive:
        if figures[name] <= 0:
            raise SimulationError(f"{name} = {figures[name]}: the bench checked nothing")
    return figures


def simulate(name, sources, names, positive, folder):
    compiled = f"{name}.vvp"
    paths = [os.path.join(ROOT, source) for source in sources] + [RTL]
    execute(["iverilog", "-g2012", "-o", compiled] + paths, folder, f"{name}.compile.log")
    output = execute(["vvp", "-n", compiled], folder, f"{name}.log")
    figures = parse(output, names, positive)
    notes = [line for line in output.splitlines() if re.match(r"(FAIL|UNKNOWN) ", line)]
    for line in notes[:REPORTED]:
        print(f"{name}: {line}", file=sys.stderr)
    return figures


def main():
    folder = run_folder()
    figures = {}
    for name, sources, names, positive in BENCHES:
        figures.update(simulate(name, sources, names, positive, folder))
    for name in ("failures", "checks", "stray_cases", "unknown_outputs"):
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    # deck.command would import the spectrum code and with it scipy, which this bench never needs
    try:
        main()
    except (SimulationError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
