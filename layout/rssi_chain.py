# =============================================================================
# rssi_chain.py   klayout.db drawing of the LNA, gain and rectifier chain
# =============================================================================
import os
import sys
from types import SimpleNamespace

import klayout.db as db

# ---- layers -------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "lvtn": (125, 44),
    "capm": (89, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005

# ---- rule values (um) ---------------------------------------------------------
SD = 0.34                   # source/drain strip between gates
ISLAND_GAP = 0.60           # diffusion break between islands
TRACK_PITCH = 0.60          # met2 tracks
TRACK_WIDTH = 0.30
SPINE_PITCH = 1.00          # met3 spines
SPINE_WIDTH = 0.40
HEAD = 2.16                 # res_high_po head: licon slot plus both margins
SLOT_PITCH = 0.51           # head slots across a wide res_high_po
RES_GAP = 0.60              # between resistor strips
MIM_MARGIN = 0.20           # met3 plate beyond capm
MIM_GAP = 1.50              # plate to plate
UNIT_GAP = 1.00             # unit to unit on one plate
SIDE_GAP = 4.00             # plate to plate between the p and n sides
OUTPUT_SPACE = 3.00         # extra space beside a signal spine
JOIN_BASE = 0.50            # first series join above the top heads
JOIN_PITCH = 1.20           # between nested series joins
TIE_PITCH = 0.50            # licon and mcon along a tap
GATE_PAD = 0.27             # poly across a gate contact


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    """A cell with helpers that draw on named layers in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*pair) for key, pair in LAYERS.items()}
        self.label_index = {key: layout.layer(*pair) for key, pair in LABELS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.label_index[layer]).insert(db.DText(text, snap(x), snap(y)))

    def place(self, child, x, y):
        self.cell.insert(db.DCellInstArray(child.cell.cell_index(), db.DTrans(snap(x), snap(y))))

    def bbox(self):
        return self.cell.dbbox()

    # ---- vias ----------------------------------------------------------------
    def via1(self, x, y):
        self.square("via1", x, y, 0.15)
        self.square("met1", x, y, 0.32)
        self.square("met2", x, y, 0.32)

    def via2(self, x, y):
        self.square("via2", x, y, 0.20)
        self.square("met2", x, y, 0.40)
        self.square("met3", x, y, 0.40)

    def via3(self, x, y):
        self.square("via3", x, y, 0.20)
        self.square("met3", x, y, 0.50)
        self.square("met4", x, y, 0.50)

    def wire(self, layer, x1, y1, x2, y2, width):
        half = width / 2
        if abs(x1 - x2) < 1e-9:
            self.box(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
        else:
            self.box(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)

    # ---- contacts --------------------------------------------------------------
    def contact_column(self, x, y1, y2):
        """licon, li, mcon and met1 over a diffusion strip from y1 to y2."""
        count = max(1, int((y2 - y1 - 0.12 - 0.17) / 0.34 + 1e-9) + 1)
        span = 0.17 + (count - 1) * 0.34
        start = y1 + (y2 - y1 - span) / 2
        for k in range(count):
            self.box("licon", x - 0.085, start + k * 0.34, x + 0.085, start + k * 0.34 + 0.17)
        li_bottom, li_top = start - 0.08, start + span + 0.08
        self.box("li", x - 0.085, li_bottom, x + 0.085, li_top)
        mcount = max(1, int((li_top - li_bottom - 0.17) / 0.38 + 1e-9) + 1)
        mspan = 0.17 + (mcount - 1) * 0.38
        mstart = li_bottom + (li_top - li_bottom - mspan) / 2
        for k in range(mcount):
            self.box("mcon", x - 0.085, mstart + k * 0.38, x + 0.085, mstart + k * 0.38 + 0.17)
        self.box("met1", x - 0.115, mstart - 0.06, x + 0.115, mstart + mspan + 0.06)
        return mstart - 0.06, mstart + mspan + 0.06


# =============================================================================
# Devices
# =============================================================================
class Row:
    """Points where a row of devices meets its tracks above and below."""

    def __init__(self):
        self.up = []        # (x, y, net): met1 rises from y to the net's track
        self.down = []      # (x, y, net): met1 falls from y to the net's track
        self.x1 = self.x2 = self.y1 = self.y2 = 0.0


def mos_row(drawing, x0, y0, kind, w, l, islands, ends=1):
    """Islands of fingers along x, gates vertical, gate contacts below the diffusion.

    Each island is (sd_nets, gate_nets) with one more source/drain net than gates.
    kind is "n", "p" or "plvt". With ends 2 every gate but a dummy's is contacted
    above the diffusion as well, and those contacts take the tracks nearest the row.
    """
    row = Row()
    tops = []
    x = x0
    for sd_nets, gate_nets in islands:
        width = len(sd_nets) * SD + len(gate_nets) * l
        drawing.box("diff", x, y0, x + width, y0 + w)
        for k, net in enumerate(sd_nets):
            cx = x + k * (SD + l) + SD / 2
            bottom, top = drawing.contact_column(cx, y0, y0 + w)
            row.up.append((cx, top, net))
        for k, net in enumerate(gate_nets):
            gx = x + SD + k * (SD + l) + l / 2
            both = ends == 2 and net not in sd_nets[k:k + 2]
            drawing.box("poly", gx - l / 2, y0 - 0.55, gx + l / 2, y0 + w + (0.55 if both else 0.15))
            for sign, base in ((-1, y0), (1, y0 + w))[:2 if both else 1]:
                # A gate narrower than the pad widens under its contact, which must sit
                # 0.05 um inside the poly (licon.8).
                if l < GATE_PAD:
                    drawing.box("poly", gx - GATE_PAD / 2, base + sign * 0.22,
                                gx + GATE_PAD / 2, base + sign * 0.55)
                drawing.box("licon", gx - 0.085, base + sign * 0.30, gx + 0.085, base + sign * 0.47)
                drawing.box("li", gx - 0.085, base + sign * 0.22, gx + 0.085, base + sign * 0.55)
                drawing.box("mcon", gx - 0.085, base + sign * 0.30, gx + 0.085, base + sign * 0.47)
                drawing.box("met1", gx - 0.115, base + sign * 0.24, gx + 0.115, base + sign * 0.53)
            row.down.append((gx, y0 - 0.53, net))
            if both:
                tops.append((gx, y0 + w + 0.53, net))
        x += width + ISLAND_GAP
    row.up = tops + row.up
    row.x1, row.x2 = x0, x - ISLAND_GAP
    drawing.box("npc", row.x1, y0 - 0.57, row.x2, y0 - 0.20)
    if ends == 2:
        drawing.box("npc", row.x1, y0 + w + 0.20, row.x2, y0 + w + 0.57)
    implant = "nsdm" if kind == "n" else "psdm"
    drawing.box(implant, row.x1 - 0.125, y0 - 0.125, row.x2 + 0.125, y0 + w + 0.125)
    row.y1, row.y2 = y0 - 0.6, y0 + w + (0.6 if ends == 2 else 0.0)
    if kind == "plvt":
        drawing.box("lvtn", row.x1 - 0.18, y0 - 0.18, row.x2 + 0.18, y0 + w + 0.18)
    return row


def resistor_strip(drawing, x, y, w, l):
    """One vertical res_high_po segment; returns the centres of its two heads."""
    top = y + 2 * HEAD + l
    drawing.box("poly", x - w / 2, y, x + w / 2, top)
    drawing.box("polyres", x - w / 2, y + HEAD, x + w / 2, y + HEAD + l)
    drawing.box("psdm", x - w / 2 - 0.11, y - 0.11, x + w / 2 + 0.11, top + 0.11)
    drawing.box("npc", x - w / 2 - 0.095, y - 0.095, x + w / 2 + 0.095, top + 0.095)
    # The kit's end resistance assumes contact across the whole width, so a wide
    # strip gets a row of slots rather than one, which also keeps the LNA's tail
    # and load currents from dropping millivolts in a single slot.
    count = int((w - 0.16 - 0.19) / SLOT_PITCH + 1e-9) + 1
    slots = [x + (k - (count - 1) / 2) * SLOT_PITCH for k in range(count)]
    heads = []
    for base in (y + 0.08, top - 0.08 - 2.0):
        drawing.box("li", x - max(0.17, w) / 2, base - 0.08, x + max(0.17, w) / 2, base + 2.08)
        mid = base + 1.0
        for sx in slots:
            drawing.box("licon", sx - 0.095, base, sx + 0.095, base + 2.0)
            for k in (-0.5, 0.5):
                drawing.square("mcon", sx, mid + k, 0.17)
        drawing.box("met1", slots[0] - 0.16, mid - 0.645, slots[-1] + 0.16, mid + 0.645)
        heads.append(mid)
    return heads


def centroid_group(drawing, x0, y0, w, length, pattern, nets, gaps, dummy=None, strap=True):
    """Resistors in series segments placed about one centre, dummies at the ends.

    pattern is a string of letters such as "XCABDDBACX" or "XABBAABBAX". Each letter is
    one resistor whose segments take its places from left to right, and nets[letter]
    names its nodes from the first end through every joint to the last end. The first
    end reaches its track below the group, and the last end below after an even count of
    segments or above after an odd one. Consecutive segments are joined above and below
    the group in turn, and the joins on each side nest, the innermost nearest, so no two
    of them cross. X is a dummy tied to the net dummy, its heads strapped together in
    met1, or with strap False each head led to its own track, which leaves the body free
    of metal for a MIM plate above. gaps holds the space after each place.
    """
    row = Row()
    if isinstance(gaps, (int, float)):
        gaps = [gaps] * (len(pattern) - 1)
    if len(gaps) != len(pattern) - 1:
        raise ValueError(f"{pattern}: {len(gaps)} gaps for {len(pattern)} places")
    xs, x = [], x0 + w / 2
    for k in range(len(pattern)):
        xs.append(x)
        if k < len(gaps):
            x += w + gaps[k]
    places = {}
    for k, letter in enumerate(pattern):
        places.setdefault(letter, []).append(k)

    # joins, their nesting on each side, and the strips whose ends connect downward
    joins, below = [], set(places.get("X", []))
    for letter, ks in places.items():
        if letter == "X":
            continue
        if len(nets[letter]) != len(ks) + 1:
            raise ValueError(f"{pattern}: resistor {letter} needs {len(ks) + 1} nets")
        joins += [(letter, ks[i], ks[i + 1], "top" if i % 2 == 0 else "bottom")
                  for i in range(len(ks) - 1)]
        below.add(ks[0])
        if len(ks) % 2 == 0:
            below.add(ks[-1])
    level = {}
    for letter, a, b, side in joins:
        same = [(c, e) for _, c, e, other in joins if other == side and (c, e) != (a, b)]
        if any(a < c < b < e or c < a < e < b for c, e in same):
            raise ValueError(f"{pattern}: the joins of {letter} cross another")
        if side == "bottom" and any(a < k < b for k in below):
            raise ValueError(f"{pattern}: a join of {letter} crosses the link of an end strip")
        level[(a, b)] = sum(1 for c, e in same if a < c and e < b)

    top = y0 + 2 * HEAD + length
    highest, lowest = top, y0
    heads = {k: resistor_strip(drawing, xs[k], y0, w, length) for k in range(len(pattern))}
    for letter, ks in places.items():
        if letter == "X":
            for k in ks:
                bottom, upper = heads[k]
                if strap:
                    drawing.box("met1", xs[k] - 0.16, bottom - 0.645, xs[k] + 0.16, upper + 0.645)
                else:
                    row.up.append((xs[k], upper + 0.645, dummy))
                row.down.append((xs[k], bottom - 0.645, dummy))
            continue
        names = nets[letter]
        row.down.append((xs[ks[0]], heads[ks[0]][0] - 0.645, names[0]))
        if len(ks) % 2 == 0:
            row.down.append((xs[ks[-1]], heads[ks[-1]][0] - 0.645, names[-1]))
        else:
            row.up.append((xs[ks[-1]], heads[ks[-1]][1] + 0.645, names[-1]))
    for letter, a, b, side in joins:
        if side == "top":
            yj = top + JOIN_BASE + level[(a, b)] * JOIN_PITCH
            highest = max(highest, yj + 0.115)
        else:
            yj = y0 - JOIN_BASE - level[(a, b)] * JOIN_PITCH
            lowest = min(lowest, yj - 0.115)
        end = 1 if side == "top" else 0
        for k in (a, b):
            drawing.wire("met1", xs[k], heads[k][end], xs[k], yj, 0.23)
        drawing.wire("met1", xs[a], yj, xs[b], yj, 0.23)
    drawing.box("rpm", x0 - 0.46, y0 - 0.2, xs[-1] + w / 2 + 0.46, top + 0.2)
    row.x1, row.x2 = x0, xs[-1] + w / 2
    row.y1, row.y2 = lowest, highest
    row.body = (y0 + HEAD, y0 + HEAD + length)
    row.xs = xs
    return row


def mim(drawing, x, y, size, units=1, rows=1):
    """cap_mim_m3_1 units in rows on one met3 plate, lower left corner at x, y.

    size is the side of a square unit or the (width, height) of a rectangular one.
    """
    sx, sy = size if isinstance(size, tuple) else (size, size)
    plate = rows * sy + (rows - 1) * UNIT_GAP + 2 * MIM_MARGIN
    length = units * sx + (units - 1) * UNIT_GAP + 2 * MIM_MARGIN
    drawing.box("met3", x, y, x + length, y + plate)
    drawing.box("met4", x + MIM_MARGIN, y + MIM_MARGIN, x + length - MIM_MARGIN, y + plate - MIM_MARGIN)
    nx, ny = (int((side - 0.6 - 0.2) / 0.4) + 1 for side in (sx, sy))
    start_x, start_y = ((side - (0.2 + (count - 1) * 0.4)) / 2
                        for side, count in ((sx, nx), (sy, ny)))
    for row in range(rows):
        for unit in range(units):
            cx1 = x + MIM_MARGIN + unit * (sx + UNIT_GAP)
            cy1 = y + MIM_MARGIN + row * (sy + UNIT_GAP)
            drawing.box("capm", cx1, cy1, cx1 + sx, cy1 + sy)
            for i in range(nx):
                for j in range(ny):
                    drawing.box("via3", cx1 + start_x + i * 0.4, cy1 + start_y + j * 0.4,
                                cx1 + start_x + i * 0.4 + 0.2, cy1 + start_y + j * 0.4 + 0.2)
    return length


# =============================================================================
# Blocks: rows stacked over met2 tracks, one met3 spine for each net
# =============================================================================
class Stack:
    """Blocks stacked upwards in one cell, sharing a channel of spines on the right."""

    def __init__(self, layout, name, external=(), full=()):
        self.drawing = Drawing(layout, name)
        self.layout = layout
        self.name = name
        self.cursor = 0.0
        self.tracks = []          # (net, y, [x ...])
        self.blocks = []          # (kind, net, y1, y2)
        self.right = 0.0
        self.external = list(external) + [n for n in full if n not in external]
        self.full = list(full)
        self.count = 0
        self.block_start = None
        self.straps = []
        self.align = None         # right edge that later rows are moved against

    # ---- blocks --------------------------------------------------------------
    def begin(self, ring="p", net="vss"):
        self.cursor += 1.6
        self.block_start = (self.cursor - 1.6, ring, net)

    def end(self):
        self.cursor += 0.4
        y1, ring, net = self.block_start
        self.blocks.append((ring, net, y1, self.cursor))
        if net not in self.external:
            self.external.append(net)
        self.cursor += 2.4 if ring == "n" else 1.6

    # ---- rows ------------------------------------------------------------------
    def row_cell(self):
        self.count += 1
        return Drawing(self.layout, f"{self.name}_{self.count}")

    def mos(self, kind, w, l, islands, ends=1):
        # a tap strip below every row of transistors keeps each diffusion near a tap
        self.straps.append((self.cursor + 0.35, self.block_start[1]))
        self.cursor += 0.7
        cell = self.row_cell()
        self.add(cell, mos_row(cell, 0.0, 0.0, kind, w, l, islands, ends))

    def mos_beside(self, kind, w, l, islands, groups, order=None):
        """A row of transistors with small resistor groups at its right, on one set of tracks."""
        self.straps.append((self.cursor + 0.35, self.block_start[1]))
        self.cursor += 0.7
        cell = self.row_cell()
        row = mos_row(cell, 0.0, 0.0, kind, w, l, islands)
        x = row.x2 + 2.0
        for function, *arguments in groups:
            group = function(cell, x, 0.0, *arguments)
            row.up += group.up
            row.down += group.down
            row.y1, row.y2 = min(row.y1, group.y1), max(row.y2, group.y2)
            x = group.x2 + 2.0
        row.x2 = x - 2.0
        self.add(cell, row, order)

    def resistors(self, groups, order=None):
        """Resistor groups side by side, each (function, w, length, pattern, nets, ...)."""
        cell = self.row_cell()
        band = Row()
        band.x1 = band.y1 = 0.0
        x = 0.0
        rows = []
        for group in groups:
            function, *arguments = group
            row = function(cell, x, 0.0, *arguments)
            band.up += row.up
            band.down += row.down
            band.y2 = max(band.y2, row.y2)
            rows.append(row)
            x = row.x2 + 2.0
        band.x2 = x - 2.0
        offset = self.add(cell, band, order)
        for row in rows:
            row.y1 += offset
            row.y2 += offset
            row.body = (row.body[0] + offset, row.body[1] + offset)
        return rows

    def add(self, cell, row, order=None):
        """Places a row above the cursor with its tracks; order puts those nets first."""
        first = list(order or [])
        down = list(dict.fromkeys(net for _, _, net in row.down))
        down.sort(key=lambda net: first.index(net) if net in first else len(first))
        up = list(dict.fromkeys(net for _, _, net in row.up))
        up.sort(key=lambda net: first.index(net) if net in first else len(first))
        shift = max(0.0, self.align - row.x2) if self.align is not None else 0.0
        down_y = {net: self.cursor + TRACK_PITCH * (k + 0.5) for k, net in enumerate(down)}
        lowest = min([row.y1] + [y for _, y, _ in row.down])
        offset = self.cursor + TRACK_PITCH * len(down) + 0.6 - lowest
        self.drawing.place(cell, shift, offset)
        highest = max([row.y2] + [y for _, y, _ in row.up]) + offset
        up_y = {net: highest + 0.6 + TRACK_PITCH * k for k, net in enumerate(up)}
        d = self.drawing
        for points, ys in ((row.down, down_y), (row.up, up_y)):
            xs = {net: [] for net in ys}
            for x, y, net in points:
                d.wire("met1", x + shift, y + offset, x + shift, ys[net], 0.23)
                d.via1(x + shift, ys[net])
                xs[net].append(x + shift)
            for net, y in ys.items():
                self.tracks.append((net, y, xs[net]))
        self.cursor = max(up_y.values()) + TRACK_PITCH / 2 if up_y else highest + 1.0
        self.right = max(self.right, row.x2 + shift)
        return offset

    # ---- spines and rings --------------------------------------------------------
    def finish(self, last=()):
        d = self.drawing
        counts = {}
        for net, _, _ in self.tracks:
            counts[net] = counts.get(net, 0) + 1
        nets = [n for n in dict.fromkeys(n for n, _, _ in self.tracks)
                if (counts[n] > 1 or n in self.external) and n not in last]
        nets += [n for n in self.external if n not in nets and n not in last]
        nets += [n for n in last if n in counts or n in self.external]
        x = max(self.right + 1.2, getattr(self, "min_channel", 0.0))
        self.spines = {}
        for net in nets:
            # signal spines are long, so they keep away from each other
            if net in last:
                x += OUTPUT_SPACE
            self.spines[net] = x
            x += SPINE_PITCH
        self.width = x - SPINE_PITCH + 1.0
        bottom, top = -0.4, self.cursor - 1.2
        self.height = top + 0.4
        for net, y, xs in self.tracks:
            x2 = self.spines.get(net, max(xs) + 0.16)
            d.box("met2", min(xs) - 0.16, y - TRACK_WIDTH / 2, x2 + 0.2, y + TRACK_WIDTH / 2)
            if net in self.spines:
                d.via2(self.spines[net], y)
        for ring, net, y1, y2 in self.blocks:
            ring_ring(d, -1.6, y1, self.width, y2, ring)
            d.via1(self.spines[net], y1)
            d.via2(self.spines[net], y1)
            self.tracks.append((net, y1, [self.spines[net]]))
            if ring == "n":
                d.box("nwell", -2.05, y1 - 0.45, self.width + 0.45, y2 + 0.45)
        for y, ring in self.straps:
            tap_strip(d, -1.6, self.width, y, ring)
            net = next(n for _, n, y1, y2 in self.blocks if y1 < y < y2)
            d.via1(self.spines[net], y)
            d.via2(self.spines[net], y)
            self.tracks.append((net, y, [self.spines[net]]))
        self.extent = {}
        for net, sx in self.spines.items():
            ys = [y for n, y, _ in self.tracks if n == net]
            y1, y2 = (bottom, top) if net in self.full or not ys else (min(ys), max(ys))
            d.box("met3", sx - SPINE_WIDTH / 2, y1 - 0.2, sx + SPINE_WIDTH / 2, y2 + 0.2)
            self.extent[net] = [y1, y2]
        return self

    def reach(self, net, y):
        """Extends a spine to y (in the stack's own frame); returns its x."""
        sx = self.spines[net]
        y1, y2 = self.extent[net]
        if y < y1 or y > y2:
            a, b = (y, y1) if y < y1 else (y2, y)
            self.drawing.box("met3", sx - SPINE_WIDTH / 2, a - 0.2, sx + SPINE_WIDTH / 2, b + 0.2)
            self.extent[net] = [min(y, y1), max(y, y2)]
        return sx


def tie_points(a, b, margin=0.55):
    """Contact centres at pitch along a tap from a to b."""
    count = int((b - a - 2 * margin + 0.5) / TIE_PITCH + 1e-9)
    if count < 1:
        raise ValueError(f"tap of {b - a:.2f} um has no room for a contact")
    return [a + margin + k * TIE_PITCH for k in range(count)]


def tap_strip(d, x1, x2, y, kind):
    """Horizontal tap in li and met1, joined to the sides of its ring."""
    d.box("tap", x1, y - 0.25, x2, y + 0.25)
    implant = "psdm" if kind == "p" else "nsdm"
    d.box(implant, x1, y - 0.375, x2, y + 0.375)
    d.box("li", x1, y - 0.17, x2, y + 0.17)
    d.box("met1", x1, y - 0.145, x2, y + 0.145)
    for x in tie_points(x1, x2):
        d.square("licon", x, y, 0.17)
        d.square("mcon", x, y, 0.17)


def link(drawing, x1, y, x2, width=0.5):
    """Horizontal met4 from a via3 at x1 to one at x2."""
    drawing.box("met4", min(x1, x2) - 0.2, y - width / 2, max(x1, x2) + 0.2, y + width / 2)
    drawing.via3(x2, y)


def ring_ring(d, x1, y1, x2, y2, kind):
    """Tap ring centred on the rectangle x1 y1 x2 y2, contacted to met1 on every side."""
    half = 0.25
    implant = "psdm" if kind == "p" else "nsdm"
    for a, b, c, e in ((x1 - half, y1 - half, x2 + half, y1 + half),
                       (x1 - half, y2 - half, x2 + half, y2 + half),
                       (x1 - half, y1 - half, x1 + half, y2 + half),
                       (x2 - half, y1 - half, x2 + half, y2 + half)):
        d.box("tap", a, b, c, e)
        d.box(implant, a - 0.125, b - 0.125, c + 0.125, e + 0.125)
        d.box("li", a + 0.08, b + 0.08, c - 0.08, e - 0.08)
        d.box("met1", a + 0.105, b + 0.105, c - 0.105, e - 0.105)
    for y in (y1, y2):
        for x in tie_points(x1, x2):
            d.square("licon", x, y, 0.17)
            d.square("mcon", x, y, 0.17)
    for x in (x1, x2):
        for y in tie_points(y1, y2):
            d.square("licon", x, y, 0.17)
            d.square("mcon", x, y, 0.17)


def dummy(net):
    return ([net, net], [net])


# =============================================================================
# Rectifier
# =============================================================================
RECT = {
    "mirror_n": (1.0, 16.0),     # reference, tails and replica: w, l of each series unit
    "pair": (1.5, 2.0),          # W kept against the narrow-width effect, L short for the pin load
    "mirror_p": (1.0, 16.0),     # replica and threshold
    "output": (3.0, 12.0),       # half of a 6/12 output mirror unit, one in each row
    "output_dummy": 1.5,         # width of the dummies at the ends of the output rows
    "diode_replica": (6.0, 12.0),
    "cascode": (6.0, 1.0, 4),    # w, l, fingers
    "clamp_replica": (18.0, 1.0, 2),  # w, l, fingers
}

# Pairs: the order puts the centroid of each pair's five large devices (A, B) on its
# small device (a, b) at an even pitch, with a dummy at each end.
RECT_PAIR = "XABBAAabABBBAX"

# Bias columns from the left, each two series units. The right half mirrors the
# left, so every group has its centroid at the middle of its array, where a tap
# column stands.
RECT_N_COLUMNS = "RA RB PB RA RR AR BP BR AR"
RECT_P_COLUMNS = "FT FT FT FT FF TF TF TF TF"

# Output mirror: four diode units (D) among eleven outputs (O), both centred on the
# middle unit, with a dummy (X) at each end. Each unit is split into two 3 um
# halves, one in each of two identical rows.
RECT_OUTPUT = "XOODOODOOODOODOOX"
RECT_OUTPUT_ROWS = 2
OUTPUT_GAP = 0.30               # between output units on one gate

POLY_END = 0.13                 # poly beyond the diffusion
TAB = 0.30                      # poly strap from a gate band to its contact
TAB_SPACE = 0.10                # strap to diffusion
COLUMN_GAP = 0.70               # between bias columns; a mid strap runs in each gap
TAP_WIDTH = 0.41                # tap column among the bias columns
TAP_CLEAR = 0.95                # tap column to the next run's gate strap
TAP_SPACE = 0.45                # poly band to a tap column, clear of its mid strap
POLY_SPACE = 0.25               # poly band to the next run's gate strap
BREAK = POLY_END + POLY_SPACE + TAB + TAB_SPACE        # between runs on different gates


def contact_row(drawing, x1, x2, y):
    """licon, li, mcon and met1 across a diffusion strip from x1 to x2, centred on y."""
    count = max(1, int((x2 - x1 - 0.12 - 0.17) / 0.34 + 1e-9) + 1)
    span = 0.17 + (count - 1) * 0.34
    start = x1 + (x2 - x1 - span) / 2
    for k in range(count):
        drawing.box("licon", start + k * 0.34, y - 0.085, start + k * 0.34 + 0.17, y + 0.085)
    left, right = start - 0.08, start + span + 0.08
    drawing.box("li", left, y - 0.085, right, y + 0.085)
    mcount = max(1, int((right - left - 0.17) / 0.38 + 1e-9) + 1)
    mspan = 0.17 + (mcount - 1) * 0.38
    mstart = left + (right - left - mspan) / 2
    for k in range(mcount):
        drawing.box("mcon", mstart + k * 0.38, y - 0.085, mstart + k * 0.38 + 0.17, y + 0.085)
    drawing.box("met1", mstart - 0.06, y - 0.145, mstart + mspan + 0.06, y + 0.145)
    return y - 0.145, y + 0.145


def poly_contact(drawing, x, y):
    """Gate contact on a poly pad centred on x, y, with its npc."""
    drawing.box("poly", x - 0.15, y - 0.165, x + 0.15, y + 0.165)
    drawing.square("licon", x, y, 0.17)
    drawing.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    drawing.square("mcon", x, y, 0.17)
    drawing.box("met1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)
    drawing.box("npc", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def unit_row(drawing, x0, y0, kind, w, l, slots, gap=COLUMN_GAP, shared=()):
    """Units of a long L with their gates across the row, one island a slot.

    Each slot is (nets, gate) or (nets, gate, width), its nets listed from the foot
    of the island to its head with one unit in series between each two, or None
    where a tap column stands. The foot reaches its track below, the head its track
    above, and a middle net listed in shared rises on a met1 strap in the gap to
    the right of its slot. Neighbours on one gate share their poly bands, which a
    strap on the left of the run joins and leads to a contact, above where the gate
    is the run's head net alone and below otherwise. A run of dummies at the right
    end has its strap on its right.
    """
    row = Row()
    series = {len(slot[0]) - 1 for slot in slots if slot}
    if len(series) != 1:
        raise ValueError("units of one row need the same count in series")
    series = series.pop()
    top = y0 + (series + 1) * SD + series * l
    below, above = y0 - 0.45, top + 0.45

    def width(slot):
        return slot[2] if len(slot) > 2 else w

    def dummy_slot(slot):
        return all(net == slot[1] for net in slot[0])

    # places and runs
    xs, runs, x = [], [], x0
    for k, slot in enumerate(slots):
        previous = slots[k - 1] if k else None
        if k and slot is None:
            x += POLY_END + TAP_SPACE
        elif k and previous is None:
            x += TAP_WIDTH + TAP_CLEAR
        elif k:
            same = slot[1] == previous[1] and dummy_slot(slot) == dummy_slot(previous)
            x += gap if same else max(gap, BREAK)
            if same:
                runs[-1][1] = k
        if slot is not None and (not runs or runs[-1][1] != k):
            runs.append([k, k])
        xs.append(x)
        x += TAP_WIDTH if slot is None else width(slot)
    row.taps = [x for x, slot in zip(xs, slots) if slot is None]

    # islands with their contacts and mid straps
    for slot, x in zip(slots, xs):
        if slot is None:
            continue
        nets, size = slot[0], width(slot)
        drawing.box("diff", x, y0, x + size, top)
        bottom, _ = contact_row(drawing, x, x + size, y0 + SD / 2)
        _, high = contact_row(drawing, x, x + size, top - SD / 2)
        row.down.append((x + size / 2, bottom, nets[0]))
        row.up.append((x + size / 2, high, nets[-1]))
        for j, mid in enumerate(nets[1:-1], start=1):
            if mid not in shared:
                continue
            mid_y = y0 + j * (SD + l) + SD / 2
            contact_row(drawing, x, x + size, mid_y)
            strap = x + size + COLUMN_GAP / 2
            drawing.box("met1", x + size / 2, mid_y - 0.145, strap + 0.115, mid_y + 0.145)
            drawing.box("met1", strap - 0.115, mid_y - 0.145, strap + 0.115, high)
            row.up.append((strap, high, mid))

    # poly bands of each run, joined by a strap and contacted
    implant = "nsdm" if kind == "n" else "psdm"
    edges, lvt = [], []
    for first, last in runs:
        left, right = xs[first], xs[last] + width(slots[last])
        for j in range(series):
            y1 = y0 + SD + j * (SD + l)
            drawing.box("poly", left - POLY_END, y1, right + POLY_END, y1 + l)
        gate, foot, head = slots[first][1], slots[first][0][0], slots[first][0][-1]
        up = gate == head and gate != foot
        on_right = last == len(slots) - 1 and dummy_slot(slots[last])
        if on_right:
            sx = right + TAB_SPACE + TAB / 2
            x1, x2 = right + POLY_END, sx + TAB / 2
        else:
            sx = left - TAB_SPACE - TAB / 2
            x1, x2 = sx - TAB / 2, left - POLY_END
        y = above if up else below
        drawing.box("poly", x1, min(y, y0 + SD), x2, max(y, top - SD))
        poly_contact(drawing, sx, y)
        (row.up if up else row.down).append((sx, y + (0.145 if up else -0.145), gate))
        edges += [sx - 0.15, sx + 0.15]
        drawing.box(implant, left - 0.125, y0 - 0.125, right + 0.125, top + 0.125)
        span = [left - POLY_END - 0.18, right + POLY_END + 0.18]
        if lvt and span[0] - lvt[-1][1] < 0.38:
            lvt[-1][1] = span[1]
        else:
            lvt.append(span)
    if kind == "plvt":
        for x1, x2 in lvt:
            drawing.box("lvtn", x1, y0 + SD - 0.18, x2, top - SD + 0.18)

    ends = [x + (TAP_WIDTH if slot is None else width(slot)) for slot, x in zip(slots, xs)]
    row.x1, row.x2 = min(xs + edges) - 0.3, max(ends + edges) + 0.3
    row.y1, row.y2 = below - 0.2, above + 0.2
    row.top = top
    row.xs = xs
    return row


def unit_mos(stack, kind, w, l, slots, gap=COLUMN_GAP, shared=(), beside=None, order=None):
    """A unit_row on the stack, its tap strip below and its tap columns joined to it.

    beside(cell, x) draws more devices to the right of the units and returns their Row.
    order puts those nets' tracks first, as in Stack.add.
    """
    strap = stack.cursor + 0.35
    stack.straps.append((strap, stack.block_start[1]))
    stack.cursor += 0.7
    cell = stack.row_cell()
    row = unit_row(cell, 0.0, 0.0, kind, w, l, slots, gap, shared)
    if beside:
        extra = beside(cell, row.x2 + 1.0)
        row.up += extra.up
        row.down += extra.down
        row.x2 = extra.x2
        row.y1, row.y2 = min(row.y1, extra.y1), max(row.y2, extra.y2)
        row.taps += getattr(extra, "taps", [])
    offset = stack.add(cell, row, order)

    # Every column is taller than twice the latch-up distance to the strap, so tap
    # columns stand among the bias columns and rise from the strap to their tops.
    d = stack.drawing
    tap_implant = "psdm" if kind == "n" else "nsdm"
    for x in row.taps:
        y1, y2 = strap - 0.25, offset + row.top
        d.box("tap", x, y1, x + TAP_WIDTH, y2)
        d.box(tap_implant, x - 0.125, y1, x + TAP_WIDTH + 0.125, y2 + 0.125)
        tap_column(d, x, y1 + 0.3, y2)


def tap_column(drawing, x, y1, y2):
    """li, licon, mcon and met1 up a tap column of TAP_WIDTH from y1 to y2."""
    drawing.box("li", x + 0.12, y1 - 0.3, x + TAP_WIDTH - 0.12, y2 - 0.08)
    points = tie_points(y1, y2)
    for y in points:
        drawing.square("licon", x + TAP_WIDTH / 2, y, 0.17)
        drawing.square("mcon", x + TAP_WIDTH / 2, y, 0.17)
    top = points[-1] + 0.145
    drawing.box("met1", x + TAP_WIDTH / 2 - 0.115, y1 - 0.2, x + TAP_WIDTH / 2 + 0.115, top)
    return top


def cascode_well(drawing, x, source, drain, gate):
    """The cascode in a well of its own, tied to its source by a tap column on its left."""
    w, l, fingers = RECT["cascode"]
    row = mos_row(drawing, x + TAP_WIDTH + 0.5, 0.0, "plvt", w, l,
                  [(alternate(source, drain, fingers + 1), [gate] * fingers)])
    drawing.box("tap", x, 0.0, x + TAP_WIDTH, w)
    drawing.box("nsdm", x - 0.125, -0.125, x + TAP_WIDTH + 0.125, w + 0.125)
    top = tap_column(drawing, x, 0.3, w)
    row.up.append((x + TAP_WIDTH / 2, top, source))
    drawing.box("nwell", x - 0.18, -0.18, row.x2 + 0.18, w + 0.18)
    row.x1 = x
    return row


def clamp_replica(drawing, x, vdd, clb, direp):
    """The clamp's replica fingers between dummies, then its replica mirror unit."""
    w, l, fingers = RECT["clamp_replica"]
    row = mos_row(drawing, x, 0.0, "plvt", w, l,
                  [dummy(vdd), (alternate(direp, clb, fingers + 1), [clb] * fingers), dummy(vdd)])
    w, l = RECT["diode_replica"]
    unit = unit_row(drawing, row.x2 + 1.0, 0.0, "plvt", w, l, [([vdd, direp], direp)])
    row.up += unit.up
    row.down += unit.down
    row.y1, row.y2 = min(row.y1, unit.y1), max(row.y2, unit.y2)

    # a tap column beyond the unit keeps its far corner within the latch-up distance
    row.taps = [unit.x2 - 0.3 + POLY_END + TAP_SPACE]
    row.x2 = row.taps[0] + TAP_WIDTH + 0.3
    return row


def draw_rect(layout, name, n=None):
    """rssi_rect: pair, n mirror and cascode in a p ring, p mirrors in the vdd well."""
    nets = {k: k for k in ("vdd", "vss", "inp", "inn", "isum", "ib")}
    nets.update(n or {})
    vdd, vss, inp, inn, isum, ib = (nets[k] for k in ("vdd", "vss", "inp", "inn", "isum", "ib"))
    stack = Stack(layout, name, external=[inp, inn], full=[vdd, vss, isum, ib])
    stack.ports = nets
    local = {k: f"{name}_{k}" for k in ("small", "rep", "taila", "tailb", "outcas", "refmid",
                                        "tamid", "tbmid", "repmid", "prefmid", "pthrmid",
                                        "clb", "cbm1", "cbm2", "cbm3", "direp", "clmid")}
    small, rep, taila, tailb, outcas = (local[k] for k in
                                        ("small", "rep", "taila", "tailb", "outcas"))
    clb, direp = local["clb"], local["direp"]

    # pairs, drains below and tails above, every gap wide enough for a gate strap
    stack.begin("p", vss)
    units = {"A": ([vdd, taila], inn), "a": ([small, taila], inp),
             "B": ([vdd, tailb], inp), "b": ([small, tailb], inn), "X": ([vss, vss], vss)}
    w, l = RECT["pair"]
    # vss runs between the two input tracks, which would otherwise couple the tap's p
    # and n nodes
    unit_mos(stack, "n", w, l, [units[k] for k in RECT_PAIR], gap=BREAK, order=[inn, vss, inp])

    # n bias columns: reference, tails and replica interleaved, then the clamp bias,
    # whose four units in series fold over two columns joined at the foot; the
    # cascode stands beside them in its own well
    w, l = RECT["mirror_n"]
    kinds = {"R": (ib, local["refmid"]), "A": (taila, local["tamid"]),
             "B": (tailb, local["tbmid"]), "P": (rep, local["repmid"])}
    columns = [([vss, kinds[k][1], kinds[k][0]], ib) for k in RECT_N_COLUMNS.replace(" ", "")]
    columns.insert(len(columns) // 2, None)
    columns += [([local["cbm2"], local["cbm1"], clb], ib),
                ([local["cbm2"], local["cbm3"], vss], ib), None]
    unit_mos(stack, "n", w, l, columns, shared=[kinds[k][1] for k in kinds],
             beside=lambda cell, x: cascode_well(cell, x, outcas, isum, rep))
    stack.end()

    # p columns and the output mirror in the vdd well, clamp devices beside them
    stack.begin("n", vdd)
    w, l = RECT["mirror_p"]
    kinds = {"F": (rep, local["prefmid"]), "T": (small, local["pthrmid"])}
    columns = [([vdd, kinds[k][1], kinds[k][0]], rep) for k in RECT_P_COLUMNS.replace(" ", "")]
    columns.insert(len(columns) // 2, None)
    columns = [([vss, local["clmid"], small], clb)] + columns + [None]
    unit_mos(stack, "plvt", w, l, columns, shared=[kinds[k][1] for k in kinds],
             beside=lambda cell, x: clamp_replica(cell, x, vdd, clb, direp))
    w, l = RECT["output"]
    units = {"D": ([small, vdd], small), "O": ([outcas, vdd], small),
             "X": ([vdd, vdd], vdd, RECT["output_dummy"])}
    for _ in range(RECT_OUTPUT_ROWS):
        unit_mos(stack, "plvt", w, l, [units[k] for k in RECT_OUTPUT], gap=OUTPUT_GAP)
    stack.end()
    return stack


# =============================================================================
# MIM columns
# =============================================================================
class Column:
    """cap_mim_m3_1 plates stacked upwards; neighbours with one top net share met4."""

    def __init__(self, drawing, x, y, size, caps, units=1, rows=1, gaps=None):
        # caps: (top_net, bottom_net) from the bottom up; gaps: between neighbours
        self.drawing = drawing
        self.plates = []
        height = size[1] if isinstance(size, tuple) else size
        plate = rows * height + (rows - 1) * UNIT_GAP + 2 * MIM_MARGIN
        gaps = gaps or [MIM_GAP] * (len(caps) - 1)
        py = y
        for k, (top, bottom) in enumerate(caps):
            if k:
                py += plate + gaps[k - 1]
            length = mim(drawing, x, py, size, units, rows=rows)
            self.plates.append((x, py, x + length, py + plate, top, bottom))
            if k and caps[k - 1][0] == top:
                drawing.box("met4", x + MIM_MARGIN, py - gaps[k - 1] - MIM_MARGIN,
                            x + length - MIM_MARGIN, py + MIM_MARGIN)
        self.x1, self.y1 = x, y
        self.x2 = x + length
        self.y2 = py + plate

    def tab(self, index, length=1.2, shift=0.0):
        """met3 tab of a bottom plate to the right, with a via3 at its end."""
        _, y1, x2, y2, _, _ = self.plates[index]
        cy = (y1 + y2) / 2 + shift
        self.drawing.box("met3", x2 - 0.1, cy - 0.3, x2 + length, cy + 0.3)
        point = (x2 + length - 0.3, cy)
        self.drawing.via3(*point)
        return point

    def top_tab(self, index, length=1.6, shift=0.0):
        """met4 tab of a top plate to the right; returns its end."""
        x1, y1, x2, y2, _, _ = self.plates[index]
        cy = (y1 + y2) / 2 + shift
        self.drawing.box("met4", x2 - 1.0, cy - 0.25, x2 + length, cy + 0.25)
        return x2 + length - 0.2, cy

    def top_edge(self, index):
        """Left edge of a top plate, at its centre height."""
        x1, y1, _, y2, _, _ = self.plates[index]
        return x1 + MIM_MARGIN, (y1 + y2) / 2


BANK_GAP = 4.0              # above the input bank, clear of its joins


def input_bank(drawing, x, y, size, p, n):
    """The LNA's coupling caps as four plates of two units, in the order p n n p.

    p and n are (top, bottom) nets. The bottom plates take the inputs and the top plates
    the gates. The p plates are joined below the bank and the n plates above it, in met3
    for the bottom and met4 for the top, and both gate joins span the same length.
    """
    pitch = size + 2 * MIM_MARGIN + MIM_GAP
    nets = (p, n, n, p)
    columns = [Column(drawing, x + k * pitch, y, size, [net], rows=2) for k, net in enumerate(nets)]
    x2, y2 = columns[-1].x2, columns[0].y2
    side = columns[0].x2 - x
    bank = SimpleNamespace(x1=x, y1=y, x2=x2, y2=y2, landings={}, tabs=[])
    for (top, bottom), edge, outward in ((p, y, -1), (n, y2, 1)):
        ys, yg = edge + outward * 1.5, edge + outward * 2.8
        drawing.box("met3", x + 2.0, ys - 0.3, x2 - 2.0, ys + 0.3)
        drawing.box("met4", x + side - 6.0, yg - 0.25, x2 + 1.2, yg + 0.25)
        for k, net in enumerate(nets):
            if net != (top, bottom):
                continue
            left = x + k * pitch
            drawing.box("met3", left + 2.0, ys, left + 3.0, edge - outward * 0.1)
            drawing.box("met4", left + side - 6.0, yg, left + side - 5.0, edge - outward * 1.2)
        drawing.via3(x + 2.5, ys)
        bank.landings[bottom] = (x + 2.5, ys)
        bank.tabs.append(((x2 + 1.0, yg), top))
    return bank


# =============================================================================
# Gain stage with its input coupling and the tap of its input node
# =============================================================================
GAIN = {
    "c1": (33.15, 18.1),           # coupling and tap MIM, 1.2 pF, width x height
    "r1": (0.35, 87.01),           # R1 and tap resistors, two halves each
    "pair": (4.5, 0.25, 4),        # w, l, fingers for each side of 18 um
    "tail": (1.2, 1.2, 4, 10),     # w, l, fingers an island, islands a side
    "diode": (1.0, 4.0, 2),
    "rs": (1.41, 2.98),            # two segments
    "rd": (1.41, 13.0),            # four segments a side
    "rt": (1.41, 12.1),            # two segments a side
}

# Taps C D and R1 A B share one centre. A and B face each other at the wide gaps, and
# the spread fills the width of the MIM column above, which also covers the dummies.
R1_PATTERN = "XCABDDBACX"
R1_GAPS = [2.5, 3.0, 5.0, 3.0, 3.0, 3.0, 5.0, 3.0, 2.5]
PAIR_PATTERN = "XABBAX"
PAIR_GAPS = [1.5, 1.5, 0.6, 1.5, 1.5]
RD_PATTERN = "XABBAABBAX"
RD_GAPS = [1.0, 1.0, 0.6, 1.0, 0.6, 1.0, 0.6, 1.0, 1.0]


def alternate(first, second, count):
    return [first if k % 2 == 0 else second for k in range(count)]


def column_over(stack, row, size, caps, gaps):
    """MIM column centred over the resistor bodies of row, clear of their heads."""
    plate = size[1] + 2 * MIM_MARGIN
    height = len(caps) * plate + sum(gaps)
    width = size[0] + 2 * MIM_MARGIN
    x = (row.xs[0] + row.xs[-1] - width) / 2
    y = (row.body[0] + row.body[1] - height) / 2
    if y < row.body[0] + 0.5:
        raise ValueError(f"{stack.name}: MIM column of {height:.1f} um is taller than the bodies")
    return Column(stack.drawing, max(x, 0.0), y, size, caps, gaps=gaps)


def draw_gain(layout, name, n):
    """rssi_gain and the tap of its input: R1 and taps under the MIM column, the pair,
    the tails and the loads."""
    vdd, vss, ib, vb = n["vdd"], n["vss"], n["ib"], n["vb"]
    outp, outn, gp, gn, tp, tn = (n[k] for k in ("outp", "outn", "gp", "gn", "tp", "tn"))
    sp, sn, up, un = (f"{name}_{k}" for k in ("sp", "sn", "tailp", "tailn"))
    stack = Stack(layout, name, external=[gp, gn, tp, tn, outp, outn], full=[vdd, vss, ib, vb])
    stack.nets = n
    stack.begin("p", vss)

    # R1 and taps, common centroid
    w, l = GAIN["r1"]
    nets = {"A": [vb, f"{name}_r1p", gp], "B": [vb, f"{name}_r1n", gn],
            "C": [vb, f"{name}_rtap_p", tp], "D": [vb, f"{name}_rtap_n", tn]}
    # quiet tracks between the two sides, each tap track beside its own gate track
    (r1,) = stack.resistors([(centroid_group, w, l, R1_PATTERN, nets, R1_GAPS, vss, False)],
                            order=[tp, gp, vss, vb, gn, tn])

    w, l, fingers = GAIN["pair"]
    side_a = (alternate(sp, outn, fingers // 2 + 1), [gp] * (fingers // 2))
    side_b = (alternate(sn, outp, fingers // 2 + 1), [gn] * (fingers // 2))
    # The pair sits next to R1, so that the gate nodes stay short, and RS beside it
    # joins its sources. Two fingers share each drain, which halves the junction load
    # on the outputs.
    rw, rl = GAIN["rs"]
    # Every track of the pair has a neighbour that moves in phase with it or is quiet.
    stack.mos_beside("n", w, l, [dummy(vss), side_a, side_b, side_b, side_a, dummy(vss)],
                     [(centroid_group, rw, rl, "AA", {"A": [sp, f"{name}_rs", sn]}, RES_GAP)],
                     order=[outp, gp, sp, vss, sn, gn, outn])

    w, l, fingers, islands = GAIN["tail"]
    side_a = (alternate(up, sp, fingers + 1), [ib] * fingers)
    side_b = (alternate(un, sn, fingers + 1), [ib] * fingers)
    # The outer rows mirror the inner ones about the diode row, so the two sides share
    # one centroid.
    per_row = islands // 2
    for k in range(4):
        order = alternate(side_a, side_b, per_row) if k in (0, 3) else \
            alternate(side_b, side_a, per_row)
        stack.mos("n", w, l, order)
        if k == 1:
            dw, dl, dfingers = GAIN["diode"]
            stack.mos("n", dw, dl, [(alternate(vss, ib, dfingers + 1), [ib] * dfingers)])

    # loads and tail resistors
    w, l = GAIN["rd"]
    nodes = {side: [vdd] + [f"{name}_rd{side.lower()}{k}" for k in (1, 2, 3)] + [out]
             for side, out in (("P", outp), ("N", outn))}
    groups = [(centroid_group, w, l, RD_PATTERN, {"A": nodes["P"], "B": nodes["N"]}, RD_GAPS,
               vss)]
    w, l = GAIN["rt"]
    groups.append((centroid_group, w, l, PAIR_PATTERN,
                   {"A": [vss, f"{name}_rtp", up], "B": [vss, f"{name}_rtn", un]}, RES_GAP, vss))
    # quiet tracks between the two outputs and beside each
    stack.resistors(groups, order=[outp, vdd, vss, outn, un, up])
    stack.end()

    # p and n units of each cap side by side, n p p n from the bottom up; the wider gap
    # between sides keeps the p-n coupling of the bottom plates near 1 fF
    inn, inp = n["inn"], n["inp"]
    column = column_over(stack, r1, GAIN["c1"], [(inn, tn), (inp, tp), (inp, gp), (inn, gn)],
                         [SIDE_GAP, MIM_GAP, SIDE_GAP])
    stack.column = column
    stack.min_channel = column.x2 + 2.0
    stack.tabs = [(column.tab(k), net) for k, net in enumerate((tn, tp, gp, gn))]
    return stack


def finish_gain(stack):
    # Signal spines come last, spaced apart, p side before n side. Each tap spine stands
    # beside the gate of its own side, which moves in phase with it.
    keys = ("outp", "gp", "tp", "tn", "gn", "outn")
    stack.finish(last=[stack.nets[k] for k in keys if k in stack.nets])
    for (x, y), net in stack.tabs:
        link(stack.drawing, x, y, stack.reach(net, y))
    return stack


# =============================================================================
# LNA
# =============================================================================
LNA = {
    "cin": (35.3, 4),              # coupling MIM side and units a side
    "cf": (35.3, 4),               # vbin filter
    "r1": (0.35, 49.51),           # R1 and RF, two halves each
    "rd": (2.85, 6.815),           # two halves a side
    "rt": (5.73, 3.6),
    "pair": (17.5, 0.5, 16),       # w, l, fingers a side
    "tail": (12.0, 1.2, 4, 10),    # w, l, fingers an island, islands
    "diode": (1.0, 8.0, 4),
}

# R1 A B and RF E share one centre; RF keeps the two sides apart
LNA_R1_PATTERN = "XAEBBEAX"
LNA_R1_GAPS = [2.5, 2.5, 2.5, 1.0, 2.5, 2.5, 2.5]


def draw_lna(layout, name, n):
    """rssi_lna: R1 and RF beside the coupling and filter MIM banks, then the rest."""
    vdd, vss, ib, vb = n["vdd"], n["vss"], n["ib"], n["vb"]
    outp, outn, gp, gn = (n[k] for k in ("outp", "outn", "gp", "gn"))
    vbin, tail, tg = (f"{name}_{k}" for k in ("vbin", "tail", "tg"))
    stack = Stack(layout, name, external=[gp, gn, outp, outn, vbin], full=[vdd, vss, ib, vb])
    stack.nets = n
    stack.begin("p", vss)

    # R1 and RF, with the MIM banks beside them
    w, l = LNA["r1"]
    nets = {"A": [vbin, f"{name}_r1p", gp], "B": [vbin, f"{name}_r1n", gn],
            "E": [vb, f"{name}_rf", vbin]}
    (r1,) = stack.resistors([(centroid_group, w, l, LNA_R1_PATTERN, nets, LNA_R1_GAPS, vss)])
    size, units = LNA["cin"]
    bank = input_bank(stack.drawing, r1.x2 + 3.0, r1.y1 + 3.5, size, (gp, n["inp"]), (gn, n["inn"]))
    size, units = LNA["cf"]
    filter_row = Column(stack.drawing, bank.x1, bank.y2 + BANK_GAP, size, [(vbin, vss)],
                        units=units)
    stack.cursor = max(stack.cursor, filter_row.y2 + 1.0)

    # The rows above sit at the right, under the end of the banks, so that their
    # tracks to the channel stay short.
    stack.align = bank.x2

    # diode with the loads and the tail resistor beside it
    w, l = LNA["rd"]
    groups = [(centroid_group, w, l, PAIR_PATTERN,
               {"A": [vdd, f"{name}_rdp", outp], "B": [vdd, f"{name}_rdn", outn]}, PAIR_GAPS, vss)]
    w, l = LNA["rt"]
    groups.append((centroid_group, w, l, "A", {"A": [tg, vss]}, []))
    w, l, fingers = LNA["diode"]
    stack.mos_beside("n", w, l, [(alternate(vss, ib, fingers + 1), [ib] * fingers)], groups,
                     order=[outp, vdd, vss, outn, tg, ib])
    # The loads and the tail resistor carry the whole LNA current far from the supply
    # straps, so each supply reaches them on a feeder of its own (vdd between the loads,
    # vss at the tail resistor).
    latest = {net: (y, xs) for net, y, xs in stack.tracks}
    stack.feeders = [(vdd, (min(latest[vdd][1]) + max(latest[vdd][1])) / 2, latest[vdd][0]),
                     (vss, max(latest[vss][1]) - 1.2, latest[vss][0])]
    w, l, fingers, islands = LNA["tail"]
    unit = (alternate(tg, tail, fingers + 1), [ib] * fingers)
    stack.mos("n", w, l, [unit] * islands)

    # pair: finger pairs in the order A B B A on a shared tail
    w, l, fingers = LNA["pair"]
    group_a = ([tail, outn, tail], [gp, gp])
    group_b = ([tail, outp, tail], [gn, gn])
    sds, gates = [tail], []
    for group in [group_a, group_b, group_b, group_a] * (fingers // 4):
        sds += group[0][1:]
        gates += group[1]
    # Each 17.5 um finger is contacted at both ends, which quarters its gate resistance.
    stack.mos("n", w, l, [dummy(vss), (sds, gates), dummy(vss)], ends=2)
    stack.end()

    stack.bank = bank
    # The bank's p column faces the vb spine alone, so the channel keeps 5 um from it to
    # hold the p-n imbalance of the gates' coupling to vb low.
    stack.min_channel = max(bank.x2 + 5.0, filter_row.x2 + 2.0)
    stack.tabs = bank.tabs + \
        [(filter_row.tab(0, shift=-5), vss), (filter_row.top_tab(0, shift=5), vbin)]
    return stack


# =============================================================================
# Taps of the chain input and of the limiter output
# =============================================================================
TAP_C = 24.5                       # tap MIM side, 1.2 pF
TAP_PATTERN = "XCDDCX"
TAP_GAPS = [2.5, 8.0, 2.0, 8.0, 2.5]


def draw_tap(layout, name, n):
    vss, vb, tp, tn = n["vss"], n["vb"], n["tp"], n["tn"]
    stack = Stack(layout, name, external=[tp, tn], full=[vss, vb])
    stack.nets = n
    stack.begin("p", vss)
    w, l = GAIN["r1"]
    nets = {"C": [vb, f"{name}_rp", tp], "D": [vb, f"{name}_rn", tn]}
    (row,) = stack.resistors([(centroid_group, w, l, TAP_PATTERN, nets, TAP_GAPS, vss, False)],
                             order=[tp, vss, vb, tn])
    stack.end()

    # p below n, so that the chain input's two landings never cross
    column = column_over(stack, row, (TAP_C, TAP_C), [(n["inp"], tp), (n["inn"], tn)],
                         [MIM_GAP])
    stack.column = column
    stack.min_channel = column.x2 + 2.0
    stack.tabs = [(column.tab(0), tp), (column.tab(1), tn)]
    return stack


# =============================================================================
# Chain
# =============================================================================
STAGE_GAP = 2.0             # between stage outlines; the supply ties run here
RECT_GAP = 1.5              # between rectifier outlines
ROW_GAP = 2.5               # stage row to rectifier row; the tap links run here
STRAP_WIDTH = 10.0
STRAP_SPACE = 2.0
BUS_WIDTH = 1.0
TIE_WIDTH = 1.0
RECT_STRAP_BASE = 12.0      # first rectifier strap above the rectifier's input edge


def at(block, x, y):
    """Chain point of a point in a placed block's own frame."""
    point = block.trans * db.DPoint(x, y)
    return point.x, point.y


def extend(block, net, y):
    """Extends a block's spine to the chain height y; returns the spine's chain x."""
    local = (block.trans.inverted() * db.DPoint(0.0, y)).y
    return at(block, block.reach(net, local), 0.0)[0]


def outline(block, layer=None):
    """Chain box of a placed block, or of its shapes on one layer."""
    if layer is None:
        box = block.drawing.bbox()
    else:
        index = block.layout.layer(*LAYERS[layer])
        region = db.Region(block.drawing.cell.begin_shapes_rec(index))
        box = region.bbox().to_dtype(block.layout.dbu)
    return box.transformed(block.trans)


def via3_array(drawing, x, y1, y2, width=0.5):
    """Columns of via3 at 0.4 pitch on a met3 line of the given width from y1 to y2."""
    columns = max(1, int((width - 0.32) / 0.4) + 1)
    rows = max(1, int((y2 - y1 - 0.33) / 0.4) + 1)
    drawing.box("met3", x - width / 2, y1, x + width / 2, y2)
    for i in range(columns):
        for j in range(rows):
            drawing.square("via3", x + (i - (columns - 1) / 2) * 0.4,
                           (y1 + y2) / 2 + (j - (rows - 1) / 2) * 0.4, 0.2)


def draw_chain(layout):
    chain = Drawing(layout, "rssi_chain")
    common = {"vdd": "vdd", "vss": "vss", "vb": "vb"}

    # taps, LNA and gain stages, each gain stage with the tap of its input node
    nodes = [("inp", "inn"), ("s1p", "s1n")] + [(f"s{k}p", f"s{k}n") for k in range(2, 9)] + \
        [("limp", "limn")]
    tap1 = finish_gain(draw_tap(layout, "tap1", dict(common, inp="inp", inn="inn",
                                                     tp="t1p", tn="t1n")))
    lna = finish_gain(draw_lna(layout, "lna", dict(common, ib="ib_lna", inp="inp", inn="inn",
                                                   outp="s1p", outn="s1n", gp="lna_gp",
                                                   gn="lna_gn")))
    gains = []
    for k in range(1, 9):
        inp, inn = nodes[k]
        outp, outn = nodes[k + 1]
        stage = draw_gain(layout, f"g{k}", dict(common, ib=f"ib_g{k}", inp=inp, inn=inn,
                                                 outp=outp, outn=outn, gp=f"g{k}_gp",
                                                 gn=f"g{k}_gn", tp=f"t{k + 1}p", tn=f"t{k + 1}n"))
        gains.append(finish_gain(stage))
    tap10 = finish_gain(draw_tap(layout, "tap10", dict(common, inp="limp", inn="limn",
                                                       tp="t10p", tn="t10n")))
    rects = []
    for j in range(1, 11):
        rect = draw_rect(layout, f"r{j}", dict(vdd="vdd", vss="vss", inp=f"t{j}p", inn=f"t{j}n",
                                                isum="isum", ib=f"ib_r{j}"))
        rect.finish()
        # r1 is turned over so that it spreads under the LNA instead of past the chain's end
        rect.trans = db.DTrans(db.DTrans.M90 if j == 1 else db.DTrans.R0)
        rects.append(rect)
    stages = [tap1, lna] + gains + [tap10]
    signal = [lna] + gains + [tap10]
    owner = dict(zip([tap1] + gains + [tap10], rects))

    # The stages are turned over, so that their taps face the rectifier row above, and
    # every rectifier is centred on the tap spines of its stage. A stage moves right as
    # far as its rectifier needs to clear the one before.
    top = max(stage.drawing.bbox().top for stage in stages)
    stage_y = snap(top)
    rect_y = snap(stage_y + 0.6 + ROW_GAP + 0.6)
    link_y = (stage_y + 0.6 + 0.3 * ROW_GAP, stage_y + 0.6 + 0.7 * ROW_GAP)
    stage_edge = rect_edge = None
    for stage in stages:
        stage.trans = db.DTrans(db.DTrans.M0, 0.0, stage_y)
        box = outline(stage)
        x = 0.0 if stage_edge is None else stage_edge + STAGE_GAP - box.left
        rect = owner.get(stage)
        if rect:
            taps = [stage.spines[stage.nets[k]] for k in ("tp", "tn")]
            inputs = [at(rect, rect.spines[rect.ports[k]], 0.0)[0] for k in ("inp", "inn")]
            middle = (inputs[0] + inputs[1]) / 2
            rect_box = outline(rect)
            if rect_edge is not None:
                x = max(x, rect_edge + RECT_GAP - (rect_box.left - middle) - sum(taps) / 2)
            shift = snap(x + sum(taps) / 2 - middle)
            rect.trans = db.DTrans(rect.trans.rot, rect.trans.is_mirror(), shift, rect_y)
            rect_edge = outline(rect).right
        stage.trans = db.DTrans(db.DTrans.M0, snap(x), stage_y)
        stage_edge = outline(stage).right
    for block in stages + rects:
        chain.cell.insert(db.DCellInstArray(block.drawing.cell.cell_index(), block.trans))
    left = min(outline(block).left for block in stages + rects)
    right = max(outline(block).right for block in stages + rects)

    # Tap links: each tap spine rises into the row gap and meets its rectifier input on a
    # met4 jog. Where the two jogs would overlap, the n jog takes the upper level.
    for stage, rect in owner.items():
        ends = {side: (extend(stage, stage.nets["t" + side], link_y[0]),
                       extend(rect, rect.ports["in" + side], link_y[1]))
                for side in ("p", "n")}
        spans = [sorted(ends[side]) for side in ("p", "n")]
        apart = spans[0][1] + 1.0 < spans[1][0] or spans[1][1] + 1.0 < spans[0][0]
        for side, y in (("p", link_y[0]), ("n", link_y[0 if apart else 1])):
            x1, x2 = ends[side]
            extend(stage, stage.nets["t" + side], y)
            extend(rect, rect.ports["in" + side], y)
            chain.via3(x1, y)
            link(chain, x1, y, x2)

    # Supply straps of the stage row lie over the upper rows of the tall stages, clear of
    # the MIM columns, with the vb bus below them.
    tall = [lna] + gains
    clear = max(stage.drawing.cell.dbbox_per_layer(layout.layer(*LAYERS["met4"])).top
                for stage in tall) + 2.0
    ceiling = min(stage.height for stage in tall) - 1.0
    vdd_band = (ceiling - STRAP_WIDTH, ceiling)
    vss_band = (vdd_band[0] - STRAP_SPACE - STRAP_WIDTH, vdd_band[0] - STRAP_SPACE)
    vb_y = vss_band[0] - STRAP_SPACE - BUS_WIDTH / 2
    if vb_y - BUS_WIDTH / 2 < clear:
        raise ValueError("no room for the stage straps above the MIM columns")
    straps = {}
    for net, (y1, y2) in (("vdd", vdd_band), ("vss", vss_band)):
        a, b = sorted(stage_y - y for y in (y1, y2))
        straps[("stage", net)] = (a, b)
        for stage in stages:
            if net in stage.spines:
                extend(stage, net, a)
                via3_array(chain, extend(stage, net, b), a, b)
    for net, x, y in lna.feeders:
        x, y = at(lna, x, y)
        a, b = straps[("stage", net)]
        for k in range(4):
            chain.square("via2", x + (k - 1.5) * 0.4, y, 0.2)
        chain.box("met2", x - 0.85, y - 0.2, x + 0.85, y + 0.2)
        chain.box("met3", x - 1.0, min(y - 0.2, a), x + 1.0, max(y + 0.2, b))
        via3_array(chain, x, a, b, width=2.0)
    vb = stage_y - vb_y
    chain.box("met4", left, vb - BUS_WIDTH / 2, right, vb + BUS_WIDTH / 2)
    chain.label("met4", left + 1.0, vb, "vb")
    for stage in stages:
        x = extend(stage, "vb", vb)
        via3_array(chain, x, vb - BUS_WIDTH / 2, vb + BUS_WIDTH / 2)
        ib = stage.nets.get("ib")
        if ib:
            chain.label("met3", *at(stage, stage.spines[ib], stage.extent[ib][1]), ib)

    # rectifier straps over the rows next to the inputs, the isum bus near the far edge
    for k, net in enumerate(("vss", "vdd")):
        y1 = rect_y + RECT_STRAP_BASE + k * (STRAP_WIDTH + STRAP_SPACE)
        straps[("rect", net)] = (y1, y1 + STRAP_WIDTH)
        for rect in rects:
            via3_array(chain, extend(rect, net, y1), y1, y1 + STRAP_WIDTH)
    isum = rect_y + min(rect.height for rect in rects) - 6.0
    chain.box("met4", left, isum - BUS_WIDTH / 2, right, isum + BUS_WIDTH / 2)
    chain.label("met4", left + 1.0, isum, "isum")
    for rect in rects:
        via3_array(chain, extend(rect, "isum", isum), isum - BUS_WIDTH / 2, isum + BUS_WIDTH / 2)
        ib = rect.ports["ib"]
        chain.label("met3", *at(rect, rect.spines[ib], rect.extent[ib][1]), ib)
    for (_, net), (y1, y2) in straps.items():
        chain.box("met4", left, y1, right, y2)
        for x in (left + 1.0, right - 1.0):
            chain.label("met4", x, (y1 + y2) / 2, net)

    # The rows are tied in met3 in every gap between stages, where no other met3 runs.
    # A tie also crosses the rectifier row up to its straps, so it must miss the
    # rectifiers' own met3.
    rect_metal = db.Region()
    index = layout.layer(*LAYERS["met3"])
    for rect in rects:
        shapes = db.Region(rect.drawing.cell.begin_shapes_rec(index))
        rect_metal += shapes.transformed(rect.trans.to_itype(layout.dbu))
    for before, after in zip(stages, stages[1:]):
        x1, x2 = outline(before, "met3").right, outline(after, "met3").left
        middle = (x1 + x2) / 2
        if x2 - x1 < 2 * TIE_WIDTH + 0.9:
            raise ValueError(f"no room for the supply ties between {before.name} and {after.name}")
        for k, net in enumerate(("vss", "vdd")):
            x = middle + (k - 0.5) * (TIE_WIDTH + 0.3)
            low, high = straps[("stage", net)], straps[("rect", net)]
            tie = db.DBox(x - TIE_WIDTH / 2, low[0], x + TIE_WIDTH / 2, high[1])
            if not (rect_metal & db.Region(tie.to_itype(layout.dbu))).is_empty():
                raise ValueError(f"the {net} tie at x {x:.1f} meets a rectifier's met3")
            via3_array(chain, x, *low, width=TIE_WIDTH)
            via3_array(chain, x, *high, width=TIE_WIDTH)
            chain.box("met3", x - TIE_WIDTH / 2, low[0], x + TIE_WIDTH / 2, high[1])

    # stage outputs to the next MIM column, the input from the left edge
    for k, stage in enumerate(signal[:-1]):
        target = signal[k + 1]
        column = target.column
        # An input whose plates are split by the other side's lands on each run of them
        # from the spine of the stage before, because a strap between the runs would
        # pass along tp and gp.
        landings = []
        for side, pick in (("n", 0), ("p", -1)):
            indices = [j for j, plate in enumerate(column.plates)
                       if plate[4] == target.nets["in" + side]]
            runs = [[indices[0]]]
            for j in indices[1:]:
                if j == runs[-1][-1] + 1:
                    runs[-1].append(j)
                else:
                    runs.append([j])
            landings += [(stage.nets["out" + side], run[pick]) for run in runs]
        for net, index in landings:
            cx, cy = column.top_edge(index)
            px, y = at(target, cx, cy + 6.0)
            sx = extend(stage, net, y)
            chain.via3(sx, y)
            chain.box("met4", sx - 0.2, y - 0.25, px + 1.0, y + 0.25)
            if net in ("limp", "limn"):
                chain.label("met4", px - 1.0, y, net)
    inputs = {"inp": [], "inn": []}
    landings = [(tap1, tap1.column.top_edge(0), "inp"), (tap1, tap1.column.top_edge(1), "inn")] + \
        [(lna, point, net) for net, point in lna.bank.landings.items()]
    for stack, point, net in landings:
        xv = left - 2.0 if net == "inp" else left - 4.0
        cx, cy = at(stack, *point)
        chain.box("met4", xv - 0.3, cy - 0.3, cx + 1.0, cy + 0.3)
        inputs[net].append(cy)
    for net, xv in (("inp", left - 2.0), ("inn", left - 4.0)):
        chain.box("met4", xv - 0.3, min(inputs[net]) - 0.3, xv + 0.3, max(inputs[net]) + 0.3)
        chain.label("met4", xv, min(inputs[net]), net)
    return chain


def main(argv):
    path = argv[1] if len(argv) > 1 else "build/gds/rssi_chain.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    chain = draw_chain(layout)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    box = chain.bbox()
    print(f"rssi_chain: {box.width():.1f} x {box.height():.1f} um, "
          f"{box.width() * box.height() / 1e6:.4f} mm2, written to {path}")


if __name__ == "__main__":
    main(sys.argv)
