"""Decks for command benches: the corner's header, the cells signoff supplies, and our bench."""

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SimulationError(RuntimeError):
    pass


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


def compose(bench, params=None):
    """Deck text for bench (a path) at the corner signoff set in the environment."""
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read().splitlines()
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read().splitlines()
    supplied = {line.split()[1].lower() for line in netlist
                if line.lower().startswith(".subckt") and len(line.split()) > 1}
    body = drop_subcircuits(inline(bench), supplied)
    # kit standard cells, which signoff adds to plain decks itself
    cells = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                         "sg13g2_stdcell.spice")
    if any(re.search(r"\bsg13g2_\w+_\d+\b", line) for line in body if line[:1] in "xX"):
        netlist = netlist + [f".include {cells}"]
    title, body = body[0], body[1:]
    overrides = [f".param {name}={value}" for name, value in (params or {}).items()]
    text = "\n".join([title] + header + netlist + body)
    text = text.replace("$ROOT", ROOT)
    if overrides:
        # a later .param wins in ngspice, so the overrides go just before the control block
        text = re.sub(r"(?im)^\.control", "\n".join(overrides) + "\n.control", text, count=1)
    return text + "\n"


def run(name, text, folder=None):
    """Run one deck in the bench's folder (or the given one); returns ngspice's output, raises on any error."""
    folder = folder or os.environ["SIGNOFF_DIR"]
    os.makedirs(folder, exist_ok=True)
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
        handle.writelines(f"osdi {os.path.join(kit, model)}\n" for model in OSDI)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            timeout=1800)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    errors = [line for line in output.splitlines()
              if re.search(r"\berror\b|timestep too small|simulation\(s\) aborted", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise SimulationError(f"{name}: ngspice failed: " + "; ".join(errors[:3] or [f"exit {result.returncode}"]))
    return output


def figure(output, name):
    """The number printed as 'name = number'."""
    matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE)
    if not matches:
        raise SimulationError(f"no line '{name} = number' in ngspice's output")
    return float(matches[-1])
