"""Decks for command benches: the corner's header, the cells signoff supplies, and our bench."""

import csv
import os
import re
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SimulationError(RuntimeError):
    pass


def revision(folders):
    """The commit a record was made at, and whether any of folders differed from it."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    try:
        head = git("rev-parse", "--short", "HEAD")
        changed = git("status", "--porcelain", "--untracked-files=no", "--", *folders)
    except (OSError, subprocess.CalledProcessError) as error:
        raise SimulationError(f"git can't name the revision: {error}") from error
    names = ", ".join(folders[:-1]) + " or " + folders[-1] if len(folders) > 1 else folders[0]
    return head + (f" with local changes to {names}" if changed else "")


def inline(path, seen=()):
    """The file's lines with every .include replaced by the included file, recursively."""
    path = os.path.abspath(path)
    if path in seen:
        raise SimulationError(f"{path} includes itself")
    lines = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
            if match:
                name = match.group(1).strip("\"'")
                lines += inline(os.path.join(os.path.dirname(path), name), seen + (path,))
            else:
                lines.append(line.rstrip("\n"))
    return lines


def drop_subcircuits(lines, names):
    """Remove the definitions of the named subcircuits, which signoff supplies itself."""
    kept, skipping = [], False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
            continue
        if skipping:
            if words and words[0].lower() == ".ends":
                skipping = False
            continue
        kept.append(line)
    if skipping:
        raise SimulationError("a .subckt has no .ends")
    return kept


CORE_LOADS = os.path.join(ROOT, "bench", "core_loads.spice")
TRIM = os.path.join(ROOT, "ip", "trim.spice")
LIMITS = os.path.join(ROOT, "signoff", "dablin.limits.toml")
# the corner at whose temperature and supplies the specification sets the trim
TRIM_CORNER = "tt"


def nominal_conditions(path=LIMITS):
    """The temperature and supplies of the corner where the trim is set: temp, vdd and the
    corner's other parameters (vdd33)."""
    try:
        with open(path, "rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"{path}: {error}") from None
    found = [corner for corner in corners if corner.get("name") == TRIM_CORNER]
    if len(found) != 1:
        raise SimulationError(f"{path} names the corner {TRIM_CORNER} {len(found)} times, not once")
    corner = found[0]
    values = {"temp": corner.get("temp"), "vdd": corner.get("vdd"), **corner.get("params", {})}
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SimulationError(f"{path}: the corner {TRIM_CORNER} gives {name} as {value!r}, not a number")
    return {name: float(value) for name, value in values.items()}


def nominal_codes(path=TRIM):
    """The fixed driver and output-stage codes of ip/trim.spice."""
    with open(path) as handle:
        match = re.search(r"^\.param trim_d_code=(\d+) trim_o_code=(\d+)", handle.read(), re.MULTILINE)
    if not match:
        raise SimulationError(f"{path} has no .param line of trim codes")
    return int(match.group(1)), int(match.group(2))


def corner_tables(folder, bench, corners, table, columns, rows):
    """The rows of one record tool's table from each corner of a signoff run folder, in order.

    Each corner's table must hold the header columns and exactly rows lines of that corner."""
    lines = []
    for corner in corners:
        path = os.path.join(folder, "spec", bench, corner, table)
        if not os.path.exists(path):
            raise SimulationError(f"{path} is missing: the run at {corner} did not finish")
        with open(path, newline="") as handle:
            found = list(csv.reader(handle))
        if not found or found[0] != list(columns) or len(found) != 1 + rows or \
                any(len(line) != len(columns) or line[0] != corner for line in found[1:]):
            raise SimulationError(f"{path} is not a whole table of this tool at {corner}")
        lines += found[1:]
    return lines


def write_record(path, header, columns, rows):
    """A committed record: one comment line that says how it was made, then the table."""
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# {header}\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)


def compose(bench, params=None, schematic=False, temp=None):
    """Deck text for bench (a path) at the corner signoff set in the environment.

    With schematic set, the cells come from ip/ in place of signoff's netlist, and the drawn
    core's estimated wire loads are added. With temp set, it replaces the corner's temperature
    (params can replace its supplies)."""
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read().splitlines()
    if temp is not None:
        lines = [i for i, line in enumerate(header) if re.match(r"\s*\.temp\s", line, re.IGNORECASE)]
        if len(lines) != 1:
            raise SimulationError(f"the corner's header sets .temp {len(lines)} times, not once")
        header[lines[0]] = f".temp {temp:g}"
    netlist = []
    if not schematic:
        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            netlist = handle.read().splitlines()
    supplied = {line.split()[1].lower() for line in netlist
                if line.lower().startswith(".subckt") and len(line.split()) > 1}
    body = drop_subcircuits(inline(bench), supplied)
    if schematic:
        loads = inline(CORE_LOADS)
        control = next((i for i, line in enumerate(body) if line.lower().startswith(".control")), len(body))
        body = body[:control] + loads + body[control:]
    # kit standard cells, which signoff adds to plain decks itself
    cells = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                         "sg13g2_stdcell.spice")
    if any(re.search(r"\bsg13g2_\w+_\d+\b", line) for line in body if line[:1] in "xX"):
        netlist = netlist + [f".include {cells}"]
    title, body = body[0], body[1:]
    # The corner's own .param lines are stated again after the body, so that a deck that sets
    # vdd or vdd33 can't override the corner (a later .param wins in ngspice).
    corner = [line for line in header if re.match(r"\s*\.param\s", line, re.IGNORECASE)]
    overrides = corner + [f".param {name}={value}" for name, value in (params or {}).items()]
    text = "\n".join([title] + header + netlist + body)
    text = text.replace("$ROOT", ROOT)
    if overrides:
        # a later .param wins in ngspice, so the overrides go just before the control block
        text = re.sub(r"(?im)^\.control", "\n".join(overrides) + "\n.control", text, count=1)
    return text + "\n"


def local_cosim(text, folder):
    """The deck with each co-simulation file linked into the run folder and named relative to it.

    Icarus's co-simulation hung at the first step in about one run in four when sim_args held
    the absolute path of a clone under /tmp, and never with a relative name, as signoff's own
    plain decks use."""
    def link(match):
        path = match.group(1)
        if not os.path.isabs(path):
            return match.group(0)
        if not os.path.exists(path):
            raise SimulationError(f"co-simulation file {path} is missing; run make tac")
        local = os.path.join(folder, os.path.basename(path))
        if os.path.lexists(local):
            os.remove(local)
        os.symlink(path, local)
        return f'sim_args=["./{os.path.basename(path)}"]'
    return re.sub(r'sim_args=\["([^"]+)"\]', link, text)


def cpu_seconds(pid):
    """User plus system CPU time of a running process, from /proc."""
    with open(f"/proc/{pid}/stat") as handle:
        fields = handle.read().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def simulate(deck, folder, poll=5.0, stalled=12, timeout=1800):
    """ngspice's exit code and output, or None when it hung.

    ngspice's co-simulation shim now and then deadlocks between its own thread and Icarus's,
    and the process then sleeps with its CPU time frozen. We take a process whose CPU time has
    not moved for stalled polls in a row as hung and kill it."""
    with open(os.path.join(folder, "ngspice.out"), "w+") as output:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT, text=True)
        last, still, waited = -1.0, 0, 0.0
        while True:
            try:
                code = process.wait(timeout=poll)
                break
            except subprocess.TimeoutExpired:
                waited += poll
            try:
                used = cpu_seconds(process.pid)
            except OSError:
                continue
            still = still + 1 if used == last else 0
            last = used
            if still >= stalled or waited >= timeout:
                process.kill()
                process.wait()
                if waited >= timeout:
                    raise SimulationError(f"ngspice ran past {timeout} s on {deck}")
                return None
        output.seek(0)
        return code, output.read()


def run(name, text, folder=None):
    """Run one deck in the bench's folder (or the given one); returns ngspice's output, raises on any error.

    A run that hangs is started once more; a second hang is an error."""
    folder = folder or os.environ["SIGNOFF_DIR"]
    os.makedirs(folder, exist_ok=True)
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
        handle.writelines(f"osdi {os.path.join(kit, model)}\n" for model in OSDI)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(local_cosim(text, folder))
    result = simulate(deck, folder)
    if result is None:
        print(f"{name}: ngspice hung in {folder}, started again", file=sys.stderr)
        result = simulate(deck, folder)
        if result is None:
            raise SimulationError(f"{name}: ngspice hung twice in {folder}")
    code, output = result
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    errors = [line for line in output.splitlines()
              if re.search(r"\berror\b|timestep too small|simulation\(s\) aborted", line, re.IGNORECASE)]
    if code != 0 or errors:
        raise SimulationError(f"{name}: ngspice failed: " + "; ".join(errors[:3] or [f"exit {code}"]))
    return output


def figure(output, name):
    """The number printed as 'name = number'."""
    matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE)
    if not matches:
        raise SimulationError(f"no line '{name} = number' in ngspice's output")
    return float(matches[-1])


def command(name, main):
    """Run a command bench's main; a failed simulation or measurement exits 1 with its reason."""
    from meas import rawfile
    from meas.spectrum import MeasurementError
    try:
        main()
    except (SimulationError, MeasurementError, rawfile.RawFileError, KeyError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def timed(task, *args):
    """The task's result and its wall time."""
    started = time.time()
    result = task(*args)
    return result, time.time() - started


def record_tool(name, corner_table, collect):
    """A record tool's entry: its corner's table as a command bench, or --collect FOLDER."""
    if sys.argv[1:2] == ["--collect"] and len(sys.argv) == 3:
        command(name, lambda: collect(sys.argv[2]))
    elif len(sys.argv) == 1:
        command(name, corner_table)
    else:
        sys.exit(f"usage: {os.path.basename(sys.argv[0])} [--collect FOLDER]")
