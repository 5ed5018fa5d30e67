import math
import os
import statistics
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "gds"
STDCELL_GDS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

# LAYERS
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}  # 6 is TopMetal1
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}  # VIA[n] joins METAL[n] and METAL[n + 1]
TEXT = 25

# SB T SWITCH (width, length)
T_SWITCH = {"MSA": ("2u", "0.13u"), "MSB": ("2u", "0.13u"), "MSH": ("0.5u", "0.13u")}

# CAPACITOR ARRAY
# Rows from the top, in common centroid about the middle. A and a are the VBE units of
# halves p and n, D and d the delta-VBE units, I and i the integrating units, dots dummies.
ARRAY = [
    "..........",
    ".IiIdIDiI.",
    ".iIdDidIi.",
    ".IiDiDIiI.",
    ".iIiAaiIi.",
    ".IiIdidiI.",
    ".iIDidDIi.",
    ".IidIDIiI.",
    "..........",
]
UNIT = {  # symbol: (top plate, bottom plate)
    "A": ("x_p", "pl_vbe_p"), "a": ("x_n", "pl_vbe_n"),
    "D": ("x_p", "pl_dvbe_p"), "d": ("x_n", "pl_dvbe_n"),
    "I": ("b_p", "out_p"), "i": ("b_n", "out_n"),
    ".": ("vssa", "vssa"),
}
UNIT_SIZE = 12.88
VBE_SIZE = 13.07  # 1.03 units, for alpha = 6.8
SIZE = {symbol: VBE_SIZE if symbol in "Aa" else UNIT_SIZE for symbol in UNIT}
UNIT_PITCH = 16.0

# Capacitors beside the array, half p: (array row from the bottom, column, size, top, bottom).
# Half n is the mirror image, with the nets of its own half.
SIDE_CAPS = [
    (0, 1, 22.3, "lsl_p", "lsh_p"), (2, 1, 22.3, "lsl_p", "lsh_p"),
    (4, 1, 22.3, "lsl_p", "lsh_p"), (6, 1, 22.3, "lsl_p", "lsh_p"),
    (0, 0, 25.8, "opout_p", "cz_p"),
]

# Common-mode capacitors in a row between the array and the switches, half p from the axis
# outwards: (size, top, bottom). The injection plate stays out of the array's bands, and the
# common-mode nodes' trunks stay short.
COMMON_MODE_CAPS = [(15.76, "cma", "inj"), (15.76, "cma", "inj"), (14.4, "cma", "out_p"),
                    (14.4, "cma", "out_p"), (14.4, "cmc", "out_p"), (14.4, "cmc", "out_p")]
MIRROR = {"cma": "cmd", "cmd": "cma", "cmb": "cmc", "cmc": "cmb"}

PORTS = ("pl_vbe_p pl_vbe_n pl_dvbe_p pl_dvbe_n opout_p opout_n out_p out_n x_p x_n "
         "p1e p1e_b p2e p2e_b p1e_run p1e_rst p2_b vbp_op vcmi vrref vdda vssa").split()
PROBES = ["b_p", "b_n"]

# COUPLING
# Trunks of the nets in AVOID keep QUIET_SLOTS free slots from the nets listed for them.
SUMMING = {"x_p", "x_n"}
FLOATING = {"b_p", "b_n"}
CLOCKS = {"p1e", "p1e_b", "p2e", "p2e_b", "p1e_run", "p1e_rst", "p2_b", "inj"}
COMMON_MODE = {"cma", "cmb", "cmc", "cmd"}
OUTPUTS = {"out_p", "out_n", "opout_p", "opout_n", "lsh_p", "lsh_n"}
MOVING = CLOCKS | COMMON_MODE | FLOATING | OUTPUTS
PLATES = {"pl_vbe_p", "pl_vbe_n", "pl_dvbe_p", "pl_dvbe_n"}
AVOID = {**{net: MOVING for net in SUMMING}, **{net: CLOCKS | COMMON_MODE | PLATES for net in FLOATING},
         **{net: CLOCKS | OUTPUTS for net in COMMON_MODE}}
QUIET_SLOTS = 3
GUARD_TRACKS = 2

# SHIELDS
# The nodes that join a summing node in phase 1 and are driven in reset (SHIELDED) lose charge
# in proportion to the state through a coupling to a net that follows the output (the
# outputs and the floating plates), and whatever they see that the other half's do not is an
# offset. Their trunks run between two vssa trunks. In a band their tracks come first, each
# twin pair between two vssa tracks, so that both members of a pair that cannot share a
# track have the same neighbours.
SWITCH_MIDDLE = {"sbm_p", "sbm_n"}
SHIELDED = SUMMING | COMMON_MODE | SWITCH_MIDDLE
SHIELD = "vssa"
QUIET_GROUPS = [SUMMING | SWITCH_MIDDLE, COMMON_MODE]
# The other groups follow, from the bottom (nets, free tracks below), with the remaining nets
# in place of None. The floating plates go last, nearest the devices above, so that their
# stubs run short beside those of the T switch's middle node.
GROUPS = [(None, 0), (FLOATING, GUARD_TRACKS)]

# ROUTING GRID
GRID = 0.005
TRACK_PITCH = {2: 0.5, 4: 0.8}  # by track metal
TRACK_WIDTH = 0.22
STUB_WIDTH = {1: 0.26, 5: 0.3}
TRUNK_PITCH = 1.2
TRUNK_WIDTH = 0.3
BAND_MARGIN = 0.45
GAP = 1.0  # least gap between two spans that share a track
TRUNK_SLOTS = 400  # search limit for a free trunk slot


def snap(value):
    return round(value / GRID) * GRID


def apart(one, other):
    return one[1] + GAP < other[0] or other[1] + GAP < one[0]


def rect(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def via(cell, level, x, y, size=0.19):
    x, y = snap(x), snap(y)
    rect(cell, VIA[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, level, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=METAL[level][0], texttype=TEXT))


def wire(cell, level, points, width):
    """Manhattan wire through the points, each segment a rectangle."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        half = width / 2
        rect(cell, METAL[level], min(x0, x1) - half, min(y0, y1) - half,
             max(x0, x1) + half, max(y0, y1) + half)


def half_n(net):
    return net[:-2] + "_n" if net.endswith("_p") else net


def twin(net):
    """The net's counterpart in the other half, if it has one."""
    if net.endswith("_p") or net.endswith("_n"):
        return net[:-1] + ("n" if net.endswith("_p") else "p")
    return MIRROR.get(net)


# KIT CELLS
class Kit:
    """IHP PCells through KLayout, each variant copied into a static cell and read by gdstk."""

    def __init__(self, library):
        pdk = Path(os.environ["PDK_ROOT"])
        python = pdk / "ihp-sg13g2/libs.tech/klayout/python"
        sys.path += [str(python), str(python / "pycell4klayout-api/source/python")]
        import pya
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

        self.pya = pya
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.library = library
        self.cells = {}
        self.folder = OUT / "kit"
        self.folder.mkdir(parents=True, exist_ok=True)
        stdcells = gdstk.read_gds(str(pdk / STDCELL_GDS))
        self.buffer = next(c for c in stdcells.cells if c.name == "sg13g2_buf_2")
        library.add(self.buffer)

    def cell(self, pcell, **params):
        name = pcell + "_" + "_".join(f"{key}{value}" for key, value in sorted(params.items()))
        name = name.replace(".", "p")
        if name in self.cells:
            return self.cells[name]
        variant = self.layout.create_cell(pcell, "SG13_dev", params)
        static = self.layout.create_cell(name)
        static.copy_tree(variant)
        static.flatten(True)
        path = self.folder / f"{name}.gds"
        options = self.pya.SaveLayoutOptions()
        options.write_context_info = False
        options.add_cell(static.cell_index())
        self.layout.write(str(path), options)
        cell = next(c for c in gdstk.read_gds(str(path)).cells if c.name == name)
        self.library.add(cell)
        self.cells[name] = cell
        return cell


def shapes(cell, layer):
    """Bounding boxes of a cell's polygons on one layer, without repeats, left to right."""
    boxes = {tuple(round(v, 3) for corner in p.bounding_box() for v in corner)
             for p in cell.polygons if (p.layer, p.datatype) == layer}
    return sorted(boxes)


def active_top(cell):
    return max(box[3] for box in shapes(cell, ACTIV))


# ROUTING
class Band:
    """Horizontal tracks on one metal, crossing vertical stubs of the metal next to it."""

    def __init__(self, plan, name, track_level, stub_level, bottom):
        self.plan, self.name = plan, name
        self.track_level, self.stub_level = track_level, stub_level
        self.bottom = bottom
        self.index = len(plan.bands)
        self.tracks = plan.capacity.get(name, 60)
        self.top = bottom + 2 * BAND_MARGIN + self.tracks * TRACK_PITCH[track_level]
        self.pins = []  # (net, x, where its stub starts)
        plan.bands.append(self)

    def pin(self, net, x, start):
        self.pins.append((net, x, start))

    def spans(self):
        spans = {}
        for net, x, _ in self.pins:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net in spans:
            reach = list(spans[net]) + self.plan.trunks.get(net, [])
            spans[net] = (min(reach), max(reach))
            if net in CLOCKS:
                spans[net] = (-max(map(abs, reach)), max(map(abs, reach)))
        return spans

    def shields(self):
        return [x for x, (low, high) in self.plan.shields.items() if low <= self.index <= high]

    def assign(self):
        """Left-edge packing, with a net and its twin of the other half kept on one track."""
        spans = self.spans()
        tracks, self.track = [], {}

        def place(group, first):
            for index in range(first, len(tracks) + 1):
                if index == len(tracks):
                    tracks.append([])
                if all(apart(spans[n], span) for n in group for span in tracks[index]):
                    break
            for n in group:
                tracks[index].append(spans[n])
                self.track[n] = index

        quiet = [net for net in spans if net in SHIELDED]
        if quiet and set(spans) - SHIELDED:
            reach = [x for net in quiet for x in spans[net]] + self.shields()
            reach += self.plan.trunks.get(SHIELD, [])
            extent = (min(reach), max(reach))

            def shield():
                name = f"{SHIELD}:{len(tracks)}"
                spans[name] = extent
                self.track[name] = len(tracks)
                tracks.append([extent])

            shield()
            for group_nets in QUIET_GROUPS:
                for net in sorted((n for n in quiet if n in group_nets), key=lambda n: (spans[n][0], n)):
                    if net in self.track:
                        continue
                    other = twin(net)
                    pair = other in spans and other not in self.track
                    if pair and apart(spans[net], spans[other]):
                        place([net, other], len(tracks))
                    else:
                        place([net], len(tracks))
                        if pair:
                            place([other], len(tracks))
                    shield()

        rest = set(spans) - set(self.track) - set().union(*(nets for nets, _ in GROUPS if nets))
        for group_nets, guard in GROUPS:
            group_nets = rest if group_nets is None else group_nets
            nets = sorted((n for n in spans if n in group_nets and n not in self.track),
                          key=lambda n: (spans[n][0], n))
            if not nets:
                continue
            first = len(tracks) + (guard if tracks else 0)
            tracks += [[] for _ in range(first - len(tracks))]
            for net in nets:
                if net in self.track:
                    continue
                group = [net]
                other = twin(net)
                if other in nets and other not in self.track and apart(spans[net], spans[other]):
                    group.append(other)
                place(group, first)
        self.plan.needed[self.name] = len(tracks)
        return spans

    def y(self, net):
        return self.bottom + BAND_MARGIN + (self.track[net] + 0.5) * TRACK_PITCH[self.track_level]

    def draw(self, cell):
        spans = self.assign()
        for net, (low, high) in spans.items():
            y = self.y(net)
            wire(cell, self.track_level, [(low - 0.2, y), (high + 0.2, y)], TRACK_WIDTH)
            net = net.split(":")[0]
            if net in self.plan.trunks:
                self.plan.trunk_ys.setdefault(net, []).append(y)
                for x in self.plan.trunks[net]:
                    via(cell, min(self.track_level, 3), x, y)
            if net == SHIELD:
                for x in (x for x in self.shields() if low <= x <= high):
                    self.plan.shield_ys.setdefault(x, []).append(y)
                    via(cell, min(self.track_level, 3), x, y)
        for net, x, start in self.pins:
            end = self.y(net) - 0.2 if start > self.top else self.y(net) + 0.2
            wire(cell, self.stub_level, [(x, start), (x, end)], STUB_WIDTH[self.stub_level])
            via(cell, min(self.track_level, self.stub_level), x, self.y(net))


class Plan:
    def __init__(self, capacity):
        self.capacity = capacity
        self.needed = {}
        self.bands = []
        self.trunks = {}
        self.trunk_ys = {}
        self.shields = {}  # x: (first band, last band)
        self.guarded = {}
        self.shield_ys = {}

    def place_trunks(self):
        """Vertical Metal3 trunks for the nets that span bands, near the median of their pins."""
        pins, bands = {}, {}
        for band in self.bands:
            for net, x, _ in band.pins:
                pins.setdefault(net, []).append(x)
                bands.setdefault(net, set()).add(band.name)
        needs = [net for net in pins if len(bands[net]) > 1 or net in PORTS + PROBES]
        taken, shield_slots = {}, {}
        reach = {net: [band.index for band in self.bands if band.name in names]
                 for net, names in bands.items()}

        def free(slot, net):
            if slot in taken or slot in shield_slots:
                return False
            if net in SHIELDED and any(slot + side in taken for side in (-1, 1)):
                return False
            if any(taken.get(slot + side) in SHIELDED for side in (-1, 1)):
                return False
            near = {taken.get(slot + step) for step in range(-QUIET_SLOTS, QUIET_SLOTS + 1)} - {None}
            return not any(other in AVOID.get(net, ()) or net in AVOID.get(other, ()) for other in near)

        def take(slot, net):
            taken[slot] = net
            self.trunks.setdefault(net, []).append(slot * TRUNK_PITCH)
            if net in SHIELDED:
                for side in (-1, 1):
                    shield_slots.setdefault(slot + side, set()).add(net)

        for net in sorted(needs, key=lambda n: (n not in AVOID, -len(pins[n]), n)):
            if net in self.trunks:
                continue
            other = twin(net)
            slot = round(statistics.median(pins[net]) / TRUNK_PITCH)
            if net in CLOCKS:
                # A clock serves both halves, so it gets two trunks mirrored about the axis and
                # tracks that span the axis evenly, and every coupling of it to a half has a twin.
                other = net
            if other in needs:
                # twins of the two halves get trunks mirrored about the axis
                slot = next((s for s in range(max(abs(slot), 1), TRUNK_SLOTS)
                             if free(s, net) and free(-s, other)), None)
                if slot is None:
                    raise RuntimeError(f"no free trunk slots for {net} and {other}")
                left, right = sorted((net, other), key=lambda n: (statistics.median(pins[n]), n))
                take(-slot, left)
                take(slot, right)
                continue
            nearest = (slot + (step + 1) // 2 * (1 if step % 2 else -1) for step in range(2 * TRUNK_SLOTS))
            candidate = next((c for c in nearest if free(c, net)), None)
            if candidate is None:
                raise RuntimeError(f"no free trunk slot for {net}")
            take(candidate, net)
        self.shields = {slot * TRUNK_PITCH: (min(reach[net][0] for net in nets),
                                             max(reach[net][-1] for net in nets))
                        for slot, nets in shield_slots.items()}
        self.guarded = {slot * TRUNK_PITCH: nets for slot, nets in shield_slots.items()}

    def draw(self, cell):
        self.place_trunks()
        for band in self.bands:
            band.draw(cell)
        for net, ys in self.trunk_ys.items():
            for x in self.trunks[net]:
                wire(cell, 3, [(x, min(ys) - 0.2), (x, max(ys) + 0.2)], TRUNK_WIDTH)
            if net in PORTS + PROBES and net not in ("vssa", "vdda"):
                label(cell, 3, net, self.trunks[net][0], (min(ys) + max(ys)) / 2)
        for x, nets in self.guarded.items():
            ys = self.shield_ys.get(x, []) + [y for net in nets for y in self.trunk_ys[net]]
            if not self.shield_ys.get(x):
                raise RuntimeError(f"shield trunk at x = {x:g} meets no vssa track")
            wire(cell, 3, [(x, min(ys) - 0.2), (x, max(ys) + 0.2)], TRUNK_WIDTH)


# DEVICE ROWS
def mos(kind, w, l, ng, d, g, s):
    return {"kind": kind, "params": {"w": w, "l": l, "ng": ng}, "nets": (d, g, s)}


def fingers(kind, w, l, pattern, nets):
    """Single-finger devices in the order of pattern, one letter a device of nets."""
    width = f"{float(w[:-1]) / pattern.count('A'):g}u"
    return [mos(kind, width, l, 1, *nets[letter]) for letter in pattern]


def mirrored(item):
    item = dict(item)
    if "nets" in item:
        item["nets"] = tuple(half_n(net) for net in item["nets"])
    if "net" in item:
        item["net"] = half_n(item["net"])
    return item


class Place:
    """Where a cell's own x lands, reflected about its origin when flip is set."""

    def __init__(self, origin, flip):
        self.origin, self.flip = origin, flip

    def x(self, local):
        return self.origin - local if self.flip else self.origin + local

    def reference(self, geometry, y):
        if self.flip:
            return gdstk.Reference(geometry, (self.origin, y), rotation=math.pi, x_reflection=True)
        return gdstk.Reference(geometry, (self.origin, y))


class Row:
    """Kit devices on one baseline, a band of source and drain stubs below, a gate band above."""

    def __init__(self, kit, plan, cell, name, half, center=(), gap=2.0):
        self.kit, self.plan, self.cell, self.name = kit, plan, cell, name
        self.items = [(mirrored(item), +1) for item in half] + [(item, 0) for item in center] \
            + [(item, -1) for item in half]
        self.gap = gap

    def geometry(self, item):
        kind = item["kind"]
        if kind in ("nmos", "pmos"):
            return self.kit.cell(kind, **item["params"])
        if kind == "ptap":
            return self.kit.cell("ptap1", w="0.78u", l="0.78u")
        if kind == "ntap":
            return self.kit.cell("ntap1", w="1u", l="1u")
        if kind == "rppd":
            return self.kit.cell("rppd", **item["params"])
        return self.kit.buffer

    def draw(self, bottom):
        cells = [(item, side, self.geometry(item)) for item, side in self.items]
        self.lower = Band(self.plan, self.name + ".lower", 2, 1, bottom)
        self.base = self.lower.top + 0.8

        # x of each cell: half p leftwards from the centre group, half n its mirror
        center = [c for c in cells if c[1] == 0]
        widths = [c[2].bounding_box()[1][0] - c[2].bounding_box()[0][0] for c in center]
        x = -(sum(widths) + 1.2 * max(len(center) - 1, 0)) / 2
        # Cells left of the axis are reflected, so that every strip of half p lies at the mirror
        # image of its twin's in half n. The buffer straddles the axis and keeps its own face.
        placed = []
        for (item, side, geometry), width in zip(center, widths):
            (left, _), (right, _) = geometry.bounding_box()
            flip = item["kind"] != "buffer" and x + width / 2 < 0
            placed.append((item, Place(x + right if flip else x - left, flip), geometry))
            x += width + 1.2
        edge = max(x - 1.2, self.gap / 2) if center else self.gap / 2
        for side in (+1, -1):
            x = edge
            for item, s, geometry in cells:
                if s != side:
                    continue
                (left, _), (right, _) = geometry.bounding_box()
                spacing = 1.2 if item["kind"] in ("ptap", "ntap") else 0.6
                x += spacing
                placed.append((item, Place(x - left, False) if side > 0 else Place(left - x, True), geometry))
                x += right - left
        self.placed = placed

        top = self.base + max(self.extent(item, geometry) for item, _, geometry in placed) + 0.8
        self.upper = Band(self.plan, self.name + ".upper", 2, 1, top)
        for item, place, geometry in placed:
            self.cell.add(place.reference(geometry, self.base))
            self.connect(item, place, geometry)
        self.wells()
        return self.upper.top

    def extent(self, item, geometry):
        if item["kind"] in ("nmos", "pmos"):
            return active_top(geometry) + 0.48
        return geometry.bounding_box()[1][1]

    def connect(self, item, place, geometry):
        base, kind = self.base, item["kind"]
        if kind in ("nmos", "pmos"):
            drain, gate, source = item["nets"]
            strips = shapes(geometry, METAL[1])
            height = max(s[3] for s in strips)
            for index, strip in enumerate(strips):
                net = source if index % 2 == 0 else drain
                self.lower.pin(net, place.x((strip[0] + strip[2]) / 2), base + 0.3)
            self.gate(place, shapes(geometry, GATPOLY), height, gate)
        elif kind in ("ptap", "ntap"):
            pad = shapes(geometry, METAL[1])[0]
            x = place.x((pad[0] + pad[2]) / 2)
            self.lower.pin(item["net"], x, base + (pad[1] + pad[3]) / 2)
            if item.get("label"):
                label(self.cell, 1, item["net"], x, base + (pad[1] + pad[3]) / 2)
        elif kind == "rppd":
            low, high = shapes(geometry, METAL[1])[0], shapes(geometry, METAL[1])[-1]
            bottom_pad, top_pad = sorted((low, high), key=lambda b: b[1])
            x = place.x((low[0] + low[2]) / 2)
            self.lower.pin(item["nets"][0], x, base + bottom_pad[1] + 0.1)
            self.upper.pin(item["nets"][1], x, base + top_pad[3] - 0.1)
        else:
            self.buffer(place.origin, *item["nets"])

    def gate(self, place, polys, height, net):
        """Poly bar over the gate ends with contacts and a Metal1 bar; the PCells draw none."""
        extra = max(0.0, (0.30 - (polys[0][2] - polys[0][0])) / 2)
        y0 = self.base + height
        x0, x1 = sorted((place.x(polys[0][0] - extra), place.x(polys[-1][2] + extra)))
        rect(self.cell, GATPOLY, x0, y0 + 0.18, x1, y0 + 0.48)
        centers = [place.x((p[0] + p[2]) / 2) for p in polys]
        for x in centers:
            rect(self.cell, CONT, x - 0.08, y0 + 0.25, x + 0.08, y0 + 0.41)
        rect(self.cell, METAL[1], min(centers) - 0.11, y0 + 0.20, max(centers) + 0.11, y0 + 0.46)
        middle = centers[len(centers) // 2]
        self.upper.pin(net, middle, y0 + 0.33)

    def buffer(self, origin, output, data, supply, ground):
        """sg13g2_buf_2, its pins led out on Metal2 to stubs clear of the cell, up among the clocks."""
        base, cell = self.base, self.cell
        for pin_x, stub_x, net in ((0.95, -0.7, output), (1.95, 3.1, data)):
            y = base + 1.685
            via(cell, 1, origin + pin_x, y)
            via(cell, 1, origin + stub_x, y)
            wire(cell, 2, [(origin + pin_x, y), (origin + stub_x, y)], 0.3)
            rect(cell, METAL[1], origin + stub_x - 0.15, y - 0.15, origin + stub_x + 0.15, y + 0.15)
            self.upper.pin(net, origin + stub_x, y - 0.1)
        self.lower.pin(ground, origin + 1.2, base)
        self.upper.pin(supply, origin + 1.2, base + 3.78)

    def wells(self):
        """One NWell over each half's PMOS and taps.

        The DRC deck grows nBuLay under a wide NWell. One rectangle that holds the tap keeps
        that nBuLay clear of the tap's own.
        """
        groups = {}
        for item, place, geometry in self.placed:
            if item["kind"] in ("pmos", "ntap"):
                (x0, y0), (x1, y1) = geometry.bounding_box()
                x0, x1 = sorted((place.x(x0), place.x(x1)))
                side = "p" if place.flip else "n"
                box = groups.get(side, [x0, y0, x1, y1])
                groups[side] = [min(box[0], x0), min(box[1], y0), max(box[2], x1),
                                max(box[3], active_top(geometry) + 0.31 if item["kind"] == "pmos" else y1)]
        for x0, y0, x1, y1 in groups.values():
            rect(self.cell, NWELL, x0 - 1.0, self.base + y0, x1 + 1.0, self.base + y1)


def device_rows():
    """Half p from the axis outwards; half n is drawn as its mirror image."""
    sa, sb, sh = (T_SWITCH[name] for name in ("MSA", "MSB", "MSH"))
    tap = {"kind": "ptap", "net": "vssa"}
    switches = [
        tap,
        mos("nmos", *sa, 1, "sbm_p", "p1e", "x_p"),   # MSAP
        mos("nmos", *sb, 1, "b_p", "p1e", "sbm_p"),   # MSBP
        mos("nmos", *sh, 1, "sbm_p", "p2e", "vcmi"),  # MSHP
        mos("nmos", "2u", "0.13u", 1, "lsl_p", "p2e", "x_p"),  # MRLP
        mos("nmos", "2u", "0.13u", 1, "lsl_p", "p1e", "vcmi"),  # MQLP
        tap,
    ]
    common_mode = [
        {"kind": "ptap", "net": "vssa", "label": True},
        mos("nmos", "0.5u", "0.13u", 1, "cmb", "p2e", "vssa"),   # MGB
        mos("nmos", "0.5u", "0.13u", 1, "cma", "p2e", "vssa"),   # MGA
        mos("nmos", "0.5u", "0.13u", 1, "cmc", "p1e_rst", "x_p"),  # MKC
        mos("nmos", "0.5u", "0.13u", 1, "cmb", "p1e_run", "x_p"),  # MJB
        mos("nmos", "0.5u", "0.13u", 1, "cma", "p1e", "x_p"),    # MJA
        {"kind": "buffer", "nets": ("inj", "p2_b", "vdda", "vssa")},  # XINJ
        mos("nmos", "0.5u", "0.13u", 1, "cmd", "p1e", "x_n"),    # MJD
        mos("nmos", "0.5u", "0.13u", 1, "cmc", "p1e_run", "x_n"),  # MJC
        mos("nmos", "0.5u", "0.13u", 1, "cmb", "p1e_rst", "x_n"),  # MKB
        mos("nmos", "0.5u", "0.13u", 1, "cmd", "p2e", "vssa"),   # MGD
        mos("nmos", "0.5u", "0.13u", 1, "cmc", "p2e", "vssa"),   # MGC
        {"kind": "ptap", "net": "vssa"},
    ]
    # The tap beside the axis keeps the reset switches within 20 um of a well tie, which the
    # 3 um output device no longer allows from the tap beyond it.
    supply_pmos = [
        {"kind": "ntap", "net": "vdda"},
        mos("pmos", "4u", "0.13u", 1, "lsh_p", "p2e_b", "out_p"),  # MRHP
        mos("pmos", "4u", "0.13u", 1, "lsh_p", "p1e_b", "vrref"),  # MQHP
        mos("pmos", "144u", "3u", 8, "opout_p", "vbp_op", "vdda"),  # MOP
        {"kind": "ntap", "net": "vdda", "label": True},
        mos("pmos", "18u", "1u", 3, "tail_p", "vbp_op", "vdda"),   # MTP
    ]
    pair = fingers("pmos", "28u", "1.5u", "ABBAABBA",
                   {"A": ("d1_p", "x_p", "tail_p"), "B": ("o1_p", "vcmi", "tail_p")})
    pair = [{"kind": "ntap", "net": "tail_p", "label": True}] + pair + [{"kind": "ntap", "net": "tail_p"}]
    loads = [tap] + fingers("nmos", "6.45u", "3u", "ABBA",
                            {"A": ("d1_p", "d1_p", "vssa"), "B": ("o1_p", "d1_p", "vssa")})
    loads += [mos("nmos", "24u", "2u", 4, "opout_p", "o1_p", "vssa"),  # MCSP
              {"kind": "rppd", "params": {"w": "0.5u", "l": "26.5u"}, "nets": ("o1_p", "cz_p")},  # XRZP
              tap]
    return [("switches", switches, common_mode, 2.0), ("supply", supply_pmos, (), 2.0),
            ("pair", pair, (), 5.0), ("loads", loads, (), 2.0)]


# CAPACITORS
def capacitor(kit, cell, band, x0, y0, size, top, bottom):
    """cap_cmim with its lower-left MIM corner at (x0, y0), both plates led down into band.

    The top plate leaves on a TopMetal1 tab to a Metal5 pad below the bottom plate. A dummy
    has that pad joined to its bottom plate, so both plates sit on one net.
    """
    text = f"{size:g}u"
    cell.add(gdstk.Reference(kit.cell("cmim", w=text, l=text), (x0, y0)))
    near, far = (0.7, 0.3) if x0 + size / 2 > 0 else (0.3, 0.7)  # half n is the mirror image
    top_x, bottom_x, pad_y = snap(x0 + near * size), snap(x0 + far * size), y0 - 1.7
    rect(cell, METAL[6], top_x - 1.0, pad_y - 0.65, top_x + 1.0, y0 + 1.0)
    rect(cell, METAL[5], top_x - 0.5, pad_y - 0.5, top_x + 0.5, pad_y + 0.5)
    via(cell, 5, top_x, pad_y, 0.42)
    band.pin(top, top_x, pad_y - 0.3)
    if top == bottom:
        rect(cell, METAL[5], top_x - 0.5, pad_y, top_x + 0.5, y0 - 0.5)
    else:
        band.pin(bottom, bottom_x, y0 - 0.3)


def capacitors(kit, plan, cell, bottom):
    """Array rows from the bottom, each above its own band; side capacitors share the bands."""
    counts = {symbol: "".join(ARRAY).count(symbol) for symbol in UNIT}
    ring = 2 * (len(ARRAY) + len(ARRAY[0])) - 4
    if counts != {"A": 1, "a": 1, "D": 7, "d": 7, "I": 20, "i": 20, ".": ring}:
        raise ValueError(f"capacitor array holds {counts}, not the schematic's units in a ring of {ring} dummies")
    columns = len(ARRAY[0])
    array_edge = columns / 2 * UNIT_PITCH - (UNIT_PITCH - UNIT_SIZE) / 2 + 0.6
    side_x = [array_edge + 4.6, array_edge + 4.6 + 25.8 + 1.2 + 4.6]
    y = bottom
    for row, pattern in enumerate(reversed(ARRAY)):
        band = Band(plan, f"array{row}", 4, 5, y)
        y0 = band.top + 2.7
        for column, symbol in enumerate(pattern):
            x0 = (column - columns / 2) * UNIT_PITCH + (UNIT_PITCH - SIZE[symbol]) / 2
            capacitor(kit, cell, band, x0, y0 - (SIZE[symbol] - UNIT_SIZE) / 2, SIZE[symbol], *UNIT[symbol])
        for side_row, column, size, top, bottom_net in SIDE_CAPS:
            if side_row != row:
                continue
            x0 = side_x[column]
            capacitor(kit, cell, band, -x0 - size, y0, size, top, bottom_net)
            capacitor(kit, cell, band, x0, y0, size, half_n(top), half_n(bottom_net))
        y = y0 + UNIT_SIZE + 0.6 + 0.8

    band = Band(plan, "common_mode", 4, 5, y)
    y0 = band.top + 2.7
    x = 2.0
    for size, top, bottom_net in COMMON_MODE_CAPS:
        capacitor(kit, cell, band, -x - size, y0, size, top, bottom_net)
        capacitor(kit, cell, band, x, y0, size, MIRROR.get(top, top), half_n(bottom_net))
        x += size + 1.2 + 4.6
    return y0 + max(size for size, _, _ in COMMON_MODE_CAPS) + 0.6 + 0.8


def build(capacity):
    library = gdstk.Library("integrator1")
    kit = Kit(library)
    cell = library.new_cell("integrator1")
    plan = Plan(capacity)
    y = capacitors(kit, plan, cell, 0.0)
    for name, half, center, gap in device_rows():
        y = Row(kit, plan, cell, name, half, center, gap).draw(y + 1.0)
    plan.draw(cell)
    return library, plan


def main():
    # The first pass counts the tracks that each band needs, the second draws to size.
    _, plan = build({})
    capacity = dict(plan.needed)
    # Every array band gets the tallest one's height, so that the stubs of the two halves'
    # units, which lie in rows that are point images of each other, have equal lengths.
    tallest = max(count for name, count in capacity.items() if name.startswith("array"))
    capacity.update({name: tallest for name in capacity if name.startswith("array")})
    library, second = build(capacity)
    if second.needed != plan.needed:
        raise RuntimeError("track counts moved between the two passes")
    OUT.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT / "integrator1.gds"))


if __name__ == "__main__":
    main()
