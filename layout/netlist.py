"""Device sizes and nets of dablin_core, read from the subcircuits under ip/."""
import re
from dataclasses import dataclass
from pathlib import Path

SCALE = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    model: str
    w: float
    l: float
    ng: int
    rfmode: int = 0


def micrometres(text):
    """A SPICE length in micrometres: 11.19u, 450n or 4e-6."""
    text = text.lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text) * 1e6


def logical_lines(text):
    """Lines with comments dropped and '+' continuations joined to the line they continue."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line has no line to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuits(paths):
    """Every .subckt in the files: name -> (ports, instance lines as token lists)."""
    subcircuits = {}
    current = None
    for path in paths:
        for line in logical_lines(Path(path).read_text()):
            tokens = line.split()
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                current = subcircuits[tokens[1]] = (tokens[2:], [])
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                current[1].append(tokens)
    return subcircuits


def flatten(subcircuits, top, nets=None):
    """Transistors of a subcircuit with their nets seen from the top; X dropped from names."""
    ports, lines = subcircuits[top]
    nets = nets or {port: port for port in ports}
    devices = []
    for tokens in lines:
        positional = [t for t in tokens if "=" not in t]
        params = dict(t.lower().split("=", 1) for t in tokens if "=" in t)
        model, nodes = positional[-1], [nets.get(n, n) for n in positional[1:-1]]
        if model in subcircuits:
            inner = dict(zip(subcircuits[model][0], nodes))
            devices += flatten(subcircuits, model, inner)
        elif model.startswith("sg13_"):
            devices.append(Device(
                name=tokens[0][1:], drain=nodes[0], gate=nodes[1], source=nodes[2], model=model,
                w=micrometres(params["w"]), l=micrometres(params["l"]),
                ng=int(params.get("ng", 1)), rfmode=int(params.get("rfmode", 0))))
    return devices


def merge_fingers(devices):
    """Devices by name, with the fingers of a row (M1_0, M1_1, ...) joined into one device.

    The fingers of a row must share their nets, model, length and finger width."""
    merged = {}
    for device in devices:
        name = re.sub(r"_\d+$", "", device.name)
        row = merged.get(name)
        if row is None:
            merged[name] = Device(**{**vars(device), "name": name})
            continue
        same = (row.drain, row.gate, row.source, row.model, row.rfmode) == \
            (device.drain, device.gate, device.source, device.model, device.rfmode)
        if not same or abs(row.l - device.l) > 1e-6 or abs(row.w / row.ng - device.w / device.ng) > 1e-6:
            raise ValueError(f"{device.name} differs from the other fingers of {name}")
        row.w += device.w
        row.ng += device.ng
    return merged


def read_core(paths, top="dablin_core"):
    """Ports of the top cell and its transistors by name."""
    subcircuits = read_subcircuits(paths)
    return subcircuits[top][0], merge_fingers(flatten(subcircuits, top))
