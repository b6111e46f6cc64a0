import math

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "Activ.label": (1, 1),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via1": (19, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

DBU = 0.001

# kit rules used by the drawing code
CNT_A = 0.16
CNT_B = 0.18
CNT_C = 0.07
CNT_D = 0.07
CNT_F = 0.11
GAT_C = 0.18
M1_C1 = 0.05
M1_D = 0.09
PSD_C = 0.18
PSD_I = 0.30


def units(value):
    return int(round(value / DBU))


class Canvas:
    def __init__(self, name, layout=None):
        self.layout = layout or db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(
            db.Box(units(min(x1, x2)), units(min(y1, y2)), units(max(x1, x2)), units(max(y1, y2))))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(text, db.Trans(units(x), units(y))))

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.index[layer])).merged()

    def contact(self, x, y):
        half = CNT_A / 2
        self.box("Cont", x - half, y - half, x + half, y + half)

    def pin(self, name, x1, y1, x2, y2, layer="Metal1"):
        self.box(layer, x1, y1, x2, y2)
        self.box(layer + ".pin", x1, y1, x2, y2)
        self.label(layer + ".text", name, (x1 + x2) / 2, (y1 + y2) / 2)

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def contact_positions(low, high):
    # contacts spread over [low, high] at the least pitch, centred
    usable = high - low - 2 * CNT_C
    count = max(1, int((usable - CNT_A) / (CNT_A + CNT_B) + 1e-6) + 1)
    span = count * CNT_A + (count - 1) * CNT_B
    start = low + (high - low - span) / 2 + CNT_A / 2
    return [round(start + i * (CNT_A + CNT_B), 4) for i in range(count)]


M1_B = 0.18


def ring_pad(template):
    return math.ceil(max(CNT_A + 2 * M1_C1, M1_D / CNT_A) / 0.01) * 0.01


def free_ring_contacts(canvas, template, width):
    """The leftmost site centre on each middle ring whose contact pad keeps M1.b to all Metal1."""
    metal = canvas.region("Metal1")
    pad = ring_pad(template)
    chosen = []
    for kind, (low, high) in (("p", template.p_ring), ("n", template.n_ring)):
        y = (low + high) / 2
        for x in template.metal2_track_x(width):
            if x - CNT_A / 2 < template.side_wall + CNT_C or x + CNT_A / 2 > width - template.side_wall - CNT_C:
                continue
            box = db.Box(units(x - CNT_A / 2 - M1_B), units(y - pad / 2 - M1_B),
                         units(x + CNT_A / 2 + M1_B), units(y + pad / 2 + M1_B))
            if metal.interacting(db.Region(box)).is_empty():
                chosen.append((kind, x))
                break
    return chosen


def frame(canvas, template, width, ring_contacts=(), walls=()):
    """Rails, taps, guard rings, side and inner walls, wells, implants and the outline of one cell.

    Each inner wall is a full ring wall centred on x, splitting the cell into compartments
    that are each enclosed by their own rings.
    """
    height = template.height
    rail = template.rail_width / 2
    ring = template.ring_width / 2
    wall = template.side_wall
    enclosure = template.psd_enclosure
    side = template.psd_side_extension

    canvas.box("prBoundary", 0, 0, width, height)

    # rails and their taps
    for name, y in (("VSS", 0.0), ("VDD", height)):
        canvas.pin(name, 0, y - rail, width, y + rail)
        canvas.box("Activ", 0, y - ring, width, y + ring)
        for x in template.metal2_track_x(width):
            canvas.contact(x, y)

    # middle rings and side walls
    p_low, p_high = template.p_ring
    n_low, n_high = template.n_ring
    canvas.box("Activ", 0, p_low, width, p_high)
    canvas.box("Activ", 0, n_low, width, n_high)
    columns = [(0, wall), (width - wall, width)]
    columns += [(x - template.ring_width / 2, x + template.ring_width / 2) for x in walls]
    for x1, x2 in columns:
        canvas.box("Activ", x1, -ring, x2, p_high)
        canvas.box("Activ", x1, n_low, x2, height + ring)

    # ring contacts, each with a Metal1 pad tall enough for M1.d
    pad = ring_pad(template)
    for kind, x in ring_contacts:
        low, high = template.p_ring if kind == "p" else template.n_ring
        y = (low + high) / 2
        canvas.contact(x, y)
        canvas.box("Metal1", x - CNT_A / 2, y - pad / 2, x + CNT_A / 2, y + pad / 2)

    # pSD over the P+ compartment frame, NWell over the N+ one
    canvas.box("pSD", -side, -template.psd_bottom_extension, width + side, ring + enclosure)
    canvas.box("pSD", -side, p_low - enclosure, width + side, p_high + enclosure)
    arms = [(-side, wall + enclosure), (width - wall - enclosure, width + side)]
    arms += [(x1 - enclosure, x2 + enclosure) for x1, x2 in columns[2:]]
    for x1, x2 in arms:
        canvas.box("pSD", x1, -template.psd_bottom_extension, x2, p_high + enclosure)
    extension = template.nwell_side_extension
    canvas.box("NWell", -extension, template.nwell_bottom, width + extension,
               height + template.nwell_top_extension)


def mos(canvas, kind, gate_x, active, length=0.13, contacts=("source", "drain")):
    """One transistor with a contact column on each side; returns the x centres of source and drain."""
    low, high = active
    half = length / 2
    reach = half + CNT_F + CNT_A + CNT_C
    canvas.box("Activ", gate_x - reach, low, gate_x + reach, high)
    canvas.box("GatPoly", gate_x - half, low - GAT_C, gate_x + half, high + GAT_C)
    columns = {"source": gate_x - half - CNT_F - CNT_A / 2, "drain": gate_x + half + CNT_F + CNT_A / 2}
    if kind == "p":
        canvas.box("pSD", min(gate_x - reach - PSD_C, gate_x - half - PSD_I), low - PSD_I,
                   max(gate_x + reach + PSD_C, gate_x + half + PSD_I), high + PSD_I)
    return columns


# kit rules for the device rows, Via1 and Metal2
GAT_B = 0.18
GAT_D = 0.07
V1_A = 0.19
V1_C = 0.01
V1_C1 = 0.05
M2_A = 0.20
M2_B = 0.21
M2_C = 0.005
M2_C1 = 0.05
M2_E = 0.24
M2_E_WIDTH = 0.39
M2_E_RUN = 1.0
PAD = CNT_A + 2 * CNT_D


def via1(canvas, x, y, horizontal=True):
    """One Via1 with its Metal1 and Metal2 landings; the Metal1 endcap runs along a horizontal wire."""
    half = V1_A / 2
    canvas.box("Via1", x - half, y - half, x + half, y + half)
    if horizontal:
        canvas.box("Metal1", x - half - V1_C1, y - half - V1_C, x + half + V1_C1, y + half + V1_C)
    else:
        canvas.box("Metal1", x - half - V1_C, y - half - V1_C1, x + half + V1_C, y + half + V1_C1)
    canvas.box("Metal2", x - half - M2_C, y - half - M2_C1, x + half + M2_C, y + half + M2_C1)


def gate_pad(canvas, pad_x, pad_y, gate_x, length, reach_y):
    """A contacted poly pad at (pad_x, pad_y), joined to a gate finger at gate_x that reaches reach_y."""
    half = PAD / 2
    canvas.box("GatPoly", pad_x - half, pad_y - half, pad_x + half, pad_y + half)
    canvas.box("GatPoly", gate_x - length / 2, min(pad_y, reach_y), gate_x + length / 2, max(pad_y, reach_y))
    canvas.contact(pad_x, pad_y)


def device_row(canvas, kind, start, items, band, align, length=0.13):
    """Transistors in one row that share diffusion, from left to right.

    items alternate between diffusions and gates, starting and ending with a diffusion.
    A diffusion is a dict with "net" and "contacts" (y centres, empty when the node has no
    contact) and optionally "extra", Activ added (before, after) its contact column.  A gate
    is a dict with "net", "width" and optionally "channel", the bottom of its channel.  band
    is the (low, high) Activ range of the row and align ("low" or "high") the side the
    narrow channels sit against.  A diffusion that is taller than a neighbouring channel
    steps down 0.07 um from that gate (Gat.d).  Every item gets its x centre as "x", every
    gate its channel as "channel_span".  Returns the centres and the right end of the row.
    """
    low, high = band

    def channel(width, gate=None):
        if gate is not None and "channel" in gate:
            return gate["channel"], gate["channel"] + width
        return (low, low + width) if align == "low" else (high - width, high)

    def extent(item, neighbours):
        spans = [channel(gate["width"], gate) for gate in neighbours]
        if item["contacts"]:
            spans += [(y - CNT_A / 2 - CNT_C, y + CNT_A / 2 + CNT_C) for y in item["contacts"]]
        return min(span[0] for span in spans), max(span[1] for span in spans)

    def inside(span, outer):
        return outer[0] - 1e-9 <= span[0] and span[1] <= outer[1] + 1e-9

    # x layout: each diffusion is sized from the contact and the jogs its neighbours need
    centres = []
    x = start
    for index, item in enumerate(items):
        if index % 2:
            centres.append(x + length / 2)
            x += length
            continue
        gates = [items[i] for i in (index - 1, index + 1) if 0 <= i < len(items)]
        span = extent(item, gates)
        sides = []
        for i in (index - 1, index + 1):
            if not 0 <= i < len(items):
                sides.append(CNT_C)
                continue
            jog = not inside(span, channel(items[i]["width"], items[i]))
            contact_inside = item["contacts"] and all(
                inside((y - CNT_A / 2 - CNT_C, y + CNT_A / 2 + CNT_C), channel(items[i]["width"], items[i]))
                for y in item["contacts"])
            if item["contacts"]:
                sides.append(CNT_F if contact_inside else GAT_D + CNT_C)
            else:
                sides.append(GAT_D if jog else GAT_B / 2)
        if item["contacts"]:
            before, after = item.get("extra", (0, 0))
            width = before + sides[0] + CNT_A + sides[1] + after
            centres.append(x + before + sides[0] + CNT_A / 2)
        else:
            width = max(item.get("space", GAT_B), sides[0] + sides[1])
            centres.append(x + width / 2)
        item["_span"], item["_x"] = span, (x, x + width)
        x += width
    end = x

    # Activ, gates and contacts
    for index, item in enumerate(items):
        item["x"] = centres[index]
        if index % 2:
            item["channel_span"] = channel(item["width"], item)
            gate_low, gate_high = channel(item["width"], item)
            left = centres[index] - length / 2
            canvas.box("Activ", left, gate_low, left + length, gate_high)
            continue
        x1, x2 = item["_x"]
        span = item["_span"]
        core1, core2 = x1, x2
        for i, side in ((index - 1, "left"), (index + 1, "right")):
            if 0 <= i < len(items) and not inside(span, channel(items[i]["width"], items[i])):
                neck = channel(items[i]["width"], items[i])
                if side == "left":
                    canvas.box("Activ", x1, neck[0], x1 + GAT_D, neck[1])
                    core1 = x1 + GAT_D
                else:
                    canvas.box("Activ", x2 - GAT_D, neck[0], x2, neck[1])
                    core2 = x2 - GAT_D
        canvas.box("Activ", core1, span[0], core2, span[1])
        for y in item["contacts"]:
            canvas.contact(centres[index], y)
    if kind == "p":
        spans = [item["_span"] for item in items[::2]]
        spans += [channel(item["width"], item) for item in items[1::2]]
        canvas.box("pSD", start - PSD_C, min(s[0] for s in spans) - PSD_I,
                   end + PSD_C, max(s[1] for s in spans) + PSD_I)
    return centres, end
