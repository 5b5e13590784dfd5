"""Draw dablin_core from the kit's PCells: python3 -m layout.core OUT.gds."""
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

from layout.netlist import read_core

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = [ROOT / "ip" / name for name in ("core.spice", "driver.spice", "cascode.spice")]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# layers
ACTIV, GATPOLY, CONT, PSD, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (44, 0)
METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67}
VIA = {1: 19, 2: 29, 3: 49, 4: 66}

# wiring rules, um
GRID = 0.005
VIA_SIZE, VIA_PITCH, VIA_INSET = 0.19, 0.48, 0.06
CONT_SIZE, CONT_PITCH = 0.16, 0.36
GAP = 0.3
STRIP = 0.21
RISER, RISER_PITCH = 0.3, 0.7
TRACK, TRACK_PITCH = 0.4, 0.8
RING = 1.0
PAD = (0.34, 0.44)

# Buses carry the stage current at 1 mA per um of each stacked metal.
OUTPUT_MA, DRIVER_MA = 21.0, 6.0


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Core:
    """Drawing primitives over one gdstk cell at a time, and the PCells they place."""

    def __init__(self):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.pcells = {}
        self.cell = None

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def metal(self, level, x0, y0, x1, y1):
        self.box((METAL[level], 0), x0, y0, x1, y1)

    def array(self, layer, size, pitch, inset, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        columns = max(1, int((x1 - x0 - 2 * inset - size) / pitch) + 1)
        rows = max(1, int((y1 - y0 - 2 * inset - size) / pitch) + 1)
        left = (x0 + x1 - (columns - 1) * pitch - size) / 2
        bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = snap(left + i * pitch), snap(bottom + j * pitch)
                self.box(layer, x, y, x + size, y + size)

    def vias(self, level, x0, y0, x1, y1):
        self.array((VIA[level], 0), VIA_SIZE, VIA_PITCH, VIA_INSET, x0, y0, x1, y1)

    def stack(self, low, high, x0, y0, x1, y1):
        for level in range(low, high + 1):
            self.metal(level, x0, y0, x1, y1)
            if level < high:
                self.vias(level, x0, y0, x1, y1)

    def via_stack(self, low, high, x, y):
        """Single vias from metal low to metal high on pads of the minimum metal area."""
        self.stack(low, high, x - PAD[0] / 2, y - PAD[1] / 2, x + PAD[0] / 2, y + PAD[1] / 2)

    def tap(self, x0, y0, x1, y1, contacts=None):
        """Substrate tie: p+ active under Metal1, contacts over the part given."""
        self.box(ACTIV, x0, y0, x1, y1)
        self.box(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        self.metal(1, x0, y0, x1, y1)
        self.array(CONT, CONT_SIZE, CONT_PITCH, 0.07, *(contacts or (x0, y0, x1, y1)))

    def ring(self, x0, y0, x1, y1):
        """Guard ring around the box; the sides keep their contacts clear of the corners."""
        self.tap(x0 - RING, y0 - RING, x1 + RING, y0)
        self.tap(x0 - RING, y1, x1 + RING, y1 + RING)
        self.tap(x0 - RING, y0, x0, y1, (x0 - RING, y0 + GAP, x0, y1 - GAP))
        self.tap(x1, y0, x1 + RING, y1, (x1, y0 + GAP, x1 + RING, y1 - GAP))

    def pin(self, level, net, x0, y0, x1, y1):
        self.box((METAL[level], 2), x0, y0, x1, y1)
        self.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=METAL[level], texttype=25))

    def pcell(self, device, fingers):
        """The kit's PCell for some fingers of a device, generated once per size."""
        hv = device.model == "sg13_hv_nmos"
        finger = snap(device.w / device.ng)
        if abs(finger * device.ng - device.w) > 1e-3 * device.w:
            sys.exit(f"layout: {device.name} has w/ng = {device.w / device.ng:.4f} um, off the 5 nm grid")
        if finger < 0.3 and abs(finger / 0.01 - round(finger / 0.01)) > 1e-6:
            sys.exit(f"layout: {device.name} has {finger} um fingers, which the PCell draws without contacts")
        kind = "nmosHV" if hv else "nmos"
        name = f"{kind}_w{finger:g}_l{device.l:g}_ng{fingers}".replace(".", "p")
        if name not in self.pcells:
            out = ROOT / "build" / "gds" / "pcells" / f"{name}.gds"
            out.parent.mkdir(parents=True, exist_ok=True)
            subprocess.run([KLAYOUT_PYTHON, str(ROOT / "layout" / "pcell.py"), kind, name,
                            f"{finger * fingers:.4f}u", f"{device.l:g}u", str(fingers), str(out)],
                           check=True, env={**os.environ, "KLAYOUT_PATH": str(KIT)})
            cell = gdstk.read_gds(str(out)).cells[0]
            self.library.add(cell)
            self.pcells[name] = cell
        return self.pcells[name]

    def width(self, device, fingers):
        boxes = [p.bounding_box() for p in self.pcell(device, fingers).get_polygons(layer=ACTIV[0], datatype=0)]
        return max(b[1][0] for b in boxes) - min(b[0][0] for b in boxes)

    def device(self, device, fingers, x, y, gate_height=0.26, diode=False, strip=None, drains_down=False):
        """Fingers with their active's lower left at (x, y), their strips and their gate bar.

        Even strips are sources and reach down to y - 2 GAP; odd strips are drains and rise in
        Metal2 to the returned drain_top, onto the gate bar for a diode. With drains_down they
        run in Metal2 from the active down to y - GAP - 0.5 instead, where a bar under the
        device can join them. Sources get Metal2 of the given strip width only where their
        current needs it."""
        cell = self.pcell(device, fingers)
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y))))
        height = snap(device.w / device.ng)

        def centres(layer):
            return sorted(x + (p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2
                          for p in cell.get_polygons(layer=layer, datatype=0))

        strips, gates = centres(METAL[1]), centres(GATPOLY[0])
        gate = (y + height + 0.22, y + height + 0.22 + gate_height)
        gate_middle = sum(gate) / 2
        drain_top = gate_middle + VIA_SIZE / 2 + 0.05 if diode else gate[1] + 2 * GAP
        drain_span = (y - GAP - 0.5, y + height) if drains_down else (y, drain_top)

        # strips; a short drain strip widens to the minimum Metal1 area
        drain_strip = max(STRIP, math.ceil(0.092 / height / 0.01) * 0.01)
        width = strip or STRIP
        for i, centre in enumerate(strips):
            left, right = centre - STRIP / 2, centre + STRIP / 2
            if i % 2 == 0:
                self.metal(1, left, y - 2 * GAP, right, y + height)
                if strip:
                    self.vias(1, left, y, right, y + height)
                    self.metal(2, centre - strip / 2, y - 2 * GAP, centre + strip / 2, y + height)
            else:
                self.vias(1, left, y, right, y + height)
                self.metal(1, centre - drain_strip / 2, y, centre + drain_strip / 2, y + height)
                self.metal(2, centre - width / 2, drain_span[0], centre + width / 2, drain_span[1])
                if diode:
                    self.vias(1, left, gate[0], right, gate[1])

        # gate
        self.box(GATPOLY, gates[0] - 0.15, y + height + 0.16, gates[-1] + 0.15, y + height + 0.5)
        for centre in gates:
            self.box(CONT, centre - 0.08, y + height + 0.27, centre + 0.08, y + height + 0.43)
        left, right = strips[0] - 0.15, strips[-1] + 0.15
        self.metal(1, left, gate[0], right, gate[1])
        return {"left": left, "right": right, "bottom": y, "gate": gate,
                "drain_top": y + height if drains_down else drain_top}


def bus_height(current_ma, layers):
    return max(2.0, math.ceil(current_ma / layers))


class Stage:
    """An RF row, its mirror in common centroid, the trim tracks and gate switches below, in a ring.

    A trim finger hangs from the mirror's gate with its own gate on a net of its own, which a
    pass device joins to the mirror's gate and a pull-down ties to vss."""

    def __init__(self, core, devices, rows, current_ma):
        self.core = core
        self.rows = [devices[name] for name in rows]
        mirror = next(d for d in devices.values() if d.name.startswith("MB") and d.name[2:] == rows[0][1:])
        self.vg = mirror.gate
        trims = [d for d in devices.values()
                 if d.drain == self.vg and d.source == "vss" and d.gate != self.vg and d is not mirror]
        self.mirror = [mirror] + sorted(trims, key=lambda d: -d.w)
        gates = {d.gate for d in trims}
        # each finger's pass, then its pull-down
        switches = [d for d in devices.values() if d not in trims and {d.drain, d.source} & gates]
        self.switches = sorted(switches, key=lambda d: (sorted({d.drain, d.source} & gates), self.vg not in (d.drain, d.source)))
        self.nets = [self.vg] + sorted(gates)
        self.current = current_ma
        self.risers = []          # (x, y, net): a Metal2 point to join to the net's track
        self.extent = None

    def grow(self, x0, y0, x1, y1):
        e = self.extent or [x0, y0, x1, y1]
        self.extent = [min(e[0], x0), min(e[1], y0), max(e[2], x1), max(e[3], y1)]

    def draw(self):
        core = self.core
        self.cell = core.cell = core.library.new_cell(f"stage_{self.rows[0].name}")
        axis = core.width(self.rows[0], self.rows[0].ng) / 2
        pairs, odd = [], []
        for device in self.mirror:
            if device.ng // 2:
                pairs.append((device, device.ng // 2))
            if device.ng % 2:
                odd.append(device)
        if not pairs or pairs[0][0] is not self.mirror[0]:
            sys.exit(f"layout: {self.mirror[0].name} needs two fingers or more to sit on both sides of its row")

        # switch row, the trim device of odd finger count on the axis
        # Its source goes straight down to the ring, so only one fits there.
        y = 0.9 + GAP
        if len(odd) > 1 or any(d is self.mirror[0] for d in odd):
            sys.exit(f"layout: only one trim finger of odd count fits on the axis of {self.rows[0].name}")
        for device in odd:
            self.draw_axis(device, axis, y)
        axis_left = self.extent[0] if self.extent else axis - 1.0
        axis_right = self.extent[2] if self.extent else axis + 1.0
        left, right = axis_left - 2.0, axis_right + 2.0
        half = (len(self.switches) + 1) // 2
        for index, device in enumerate(self.switches):
            width = core.width(device, device.ng)
            # a pass carries its source's column on its right
            extra = 0.0 if device.source == "vss" else 2 * GAP + 0.15
            if index < half:
                part = self.draw_switch(device, left - width - extra, y)
                left = part["left"] - 2.5
            else:
                part = self.draw_switch(device, right + 1.0, y)
                right = part["right"] + extra + 1.5

        # tracks and the source bus
        track_base = self.extent[3] + 0.6 + TRACK / 2
        tracks = {net: track_base + i * TRACK_PITCH for i, net in enumerate(self.nets)}
        vss_bottom = track_base + (len(self.nets) - 1) * TRACK_PITCH + TRACK / 2 + 0.6
        vss_top = vss_bottom + bus_height(self.current, 3)
        y_row = vss_top + GAP

        # RF row and mirror halves, the larger fingers nearer the row
        rf = self.rows[0]
        strip = 0.3 if rf.model == "sg13_hv_nmos" else None
        row = core.device(rf, rf.ng, 0, y_row, gate_height=0.7, strip=strip)
        self.grow(row["left"], vss_bottom, row["right"], row["gate"][1])
        # Mirror risers come down where the switch risers go up, so the halves stay clear of the switch row.
        offset = max(axis, axis - self.extent[0], self.extent[2] - axis) + 1.5
        parts = []
        for device, fingers in pairs:
            width = core.width(device, fingers)
            for side in (1, -1):
                parts.append(self.draw_half(device, fingers, axis + side * (offset + width / 2), y_row, side))
            offset += width + 2 * GAP + RISER_PITCH * (1 if device.gate == self.vg else 2) + 1.0
        vss = (min(row["left"], parts[1]["left"]), vss_bottom, max(row["right"], parts[0]["right"]), vss_top)
        core.stack(1, 3, *vss)
        core.tap(vss[0] + 0.3, vss_bottom + 1.3, vss[2] - 0.3, y_row - 2 * GAP)

        # drain side: one bus, or the mid bus and a second row under the output bus
        bottom = max(p["gate"][1] for p in parts + [row]) + GAP
        rows = [row]
        if len(self.rows) == 1:
            drain = (row["left"], bottom, row["right"], bottom + bus_height(self.current, 2))
            core.stack(2, 3, *drain)
            pins = {rf.drain: (3, drain)}
        else:
            upper = self.rows[1]
            width = core.width(upper, upper.ng)
            mid_top = bottom + 2.0
            top_row = core.device(upper, upper.ng, axis - width / 2, mid_top + GAP, gate_height=0.7, strip=strip)
            mid = (min(row["left"], top_row["left"]), bottom, max(row["right"], top_row["right"]), mid_top)
            core.stack(1, 3, *mid)
            drain_bottom = top_row["gate"][1] + GAP
            drain = (top_row["left"], drain_bottom, top_row["right"], drain_bottom + bus_height(self.current, 3))
            core.stack(2, 4, *drain)
            pins = {upper.drain: (4, drain), rf.drain: (3, mid)}
            rows.append(top_row)
        for device, part in zip(self.rows, rows):
            pins[device.gate] = (1, (part["left"], part["gate"][0], part["left"] + 1.5, part["gate"][1]))
            self.grow(part["left"], part["bottom"], part["right"], part["gate"][1])
        self.grow(*drain)

        # thick oxide over the hv rows and mirror
        if rf.model == "sg13_hv_nmos":
            core.box(TGO, min(p["left"] for p in parts + rows) - 1.0, vss_bottom + 0.8,
                     max(p["right"] for p in parts + rows) + 1.0, drain[3] + 0.6)

        # tracks, pins and ring
        self.draw_tracks(tracks)
        for net, (level, (x0, y0, x1, y1)) in pins.items():
            core.pin(level, net, x0, y0, min(x1, x0 + 1.5), y1)
        x0, _, x1, y1 = self.extent
        inner = (x0 - 1.0, 0.0, x1 + 1.0, y1 + 1.0)
        core.ring(*inner)
        # vss out to the ring, under the trim fingers, whose sources reach down into it
        for end, edge in ((vss[0], inner[0]), (vss[2], inner[2])):
            core.metal(1, end, vss_bottom, edge, vss_top)
        self.vss = vss
        return (inner[0] - RING, -RING, inner[2] + RING, inner[3] + RING)

    def draw_half(self, device, fingers, centre, y, outward):
        """Half of a mirror device at the row, with its risers on the outer side.

        The diode's gate rises in the first column. A trim finger's drains join under it in a
        Metal2 bar that rises in the first column, and its gate rises in the second."""
        core = self.core
        width = core.width(device, fingers)
        diode = device.gate == self.vg
        part = core.device(device, fingers, centre - width / 2, y, diode=diode, drains_down=not diode)
        edge = part["right"] if outward > 0 else part["left"]
        columns = [edge + outward * (2 * GAP + RISER_PITCH * k) for k in range(2)]
        column = columns[0] if diode else columns[1]
        gate_middle = sum(part["gate"]) / 2
        core.metal(1, edge, part["gate"][0], column + outward * 0.15, part["gate"][1])
        core.via_stack(1, 2, column, gate_middle)
        self.risers.append((column, gate_middle, device.gate))
        if not diode:
            far = part["left"] if outward > 0 else part["right"]
            core.metal(2, far, y - GAP - 0.5, columns[0] + outward * 0.15, y - GAP)
            self.risers.append((columns[0], y - GAP - 0.25, device.drain))
        self.grow(min(part["left"], column - 0.15), y - GAP - 0.5, max(part["right"], column + 0.15), part["gate"][1])
        return part

    def draw_axis(self, device, axis, y):
        """A single-finger trim device centred on the axis below the tracks.

        Its source goes down to the ring. Its drain rises to a Metal2 bar over the gate and its
        gate runs out to the right, each to a column of its own."""
        core = self.core
        width = core.width(device, 1)
        part = core.device(device, 1, axis - width / 2, y)
        columns = [part["right"] + 2 * GAP + RISER_PITCH * k for k in range(2)]
        gate_middle = sum(part["gate"]) / 2
        core.metal(1, part["right"], part["gate"][0], columns[1] + 0.15, part["gate"][1])
        core.via_stack(1, 2, columns[1], gate_middle)
        self.risers.append((columns[1], gate_middle, device.gate))
        bar = (part["gate"][1] + GAP, part["drain_top"])
        core.metal(2, part["left"], bar[0], columns[0] + 0.15, bar[1])
        self.risers.append((columns[0], sum(bar) / 2, device.drain))
        core.metal(1, part["left"], -0.1, part["right"], y - GAP)
        self.grow(part["left"], y - GAP - 0.5, columns[1] + 0.15, bar[1])
        if device.model == "sg13_hv_nmos":
            core.box(TGO, part["left"] - 0.6, y - 0.7, part["right"] + 0.6, part["gate"][1] + 0.7)
        return part

    def draw_switch(self, device, x, y):
        """A gate switch: gate pin on its left, drain raised to its track.

        A pull-down's source goes to the ring. A pass's source strips join in a bar under it,
        which rises in a column on its right."""
        core = self.core
        part = core.device(device, device.ng, x, y)
        column = part["right"]
        if device.source == "vss":
            core.metal(1, part["left"], -0.1, part["right"], y - GAP)
        else:
            column += 2 * GAP
            core.stack(1, 2, part["left"], y - GAP - 0.5, column + 0.15, y - GAP)
            self.risers.append((column, y - GAP - 0.25, device.source))
        bar = (part["gate"][1] + GAP, part["drain_top"])
        core.metal(2, part["left"], bar[0], part["right"], bar[1])
        self.risers.append(((part["left"] + part["right"]) / 2, sum(bar) / 2, device.drain))
        core.metal(1, part["left"] - 1.2, part["gate"][0], part["left"], part["gate"][1])
        core.pin(1, device.gate, part["left"] - 1.2, part["gate"][0], part["left"] - 0.6, part["gate"][1])
        if device.model == "sg13_hv_nmos":
            core.box(TGO, part["left"] - 0.6, y - 0.7, part["right"] + 0.6, part["gate"][1] + 0.7)
        self.grow(part["left"] - 1.2, 0, column + 0.15, bar[1])
        return part

    def draw_tracks(self, tracks):
        """Metal2 tracks, one per net, each riser in Metal3 from its point onto its own track."""
        core = self.core
        xs = [x for x, _, _ in self.risers]
        for net, centre in tracks.items():
            if not any(r[2] == net for r in self.risers):
                sys.exit(f"layout: nothing reaches the {net} track")
            core.metal(2, min(xs) - 0.5, centre - TRACK / 2, max(xs) + 0.5, centre + TRACK / 2)
        core.pin(2, self.vg, min(xs) - 0.5, tracks[self.vg] - TRACK / 2, min(xs) + 0.5, tracks[self.vg] + TRACK / 2)
        for x, y, net in self.risers:
            low, high = sorted((y, tracks[net]))
            core.metal(3, x - RISER / 2, low - 0.15, x + RISER / 2, high + 0.15)
            for point in (y, tracks[net]):
                core.vias(2, x - 0.145, point - 0.145, x + 0.145, point + 0.145)
        self.grow(min(xs) - 0.5, 0, max(xs) + 0.5, 0)


def main(out):
    _, devices = read_core(NETLISTS)
    core = Core()
    stages = [Stage(core, devices, ["M1"], DRIVER_MA), Stage(core, devices, ["M2", "M3"], OUTPUT_MA)]
    boxes = [stage.draw() for stage in stages]

    # stages side by side, rings abutting
    top = core.library.new_cell("dablin_core")
    shift = boxes[0][2] - boxes[1][0]
    for stage, dx in zip(stages, (0, shift)):
        moved = stage.cell.copy(stage.cell.name, translation=(snap(dx), 0))
        top.add(*moved.polygons, *moved.references, *moved.labels)
        core.library.remove(stage.cell)
    core.cell = top
    vss = stages[1].vss
    core.pin(3, "vss", vss[0] + shift, vss[1], vss[0] + shift + 2.0, vss[3])
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    core.library.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"layout: dablin_core {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(core.pcells)} PCell sizes, written to {out}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else str(ROOT / "build" / "gds" / "dablin_core.gds"))
