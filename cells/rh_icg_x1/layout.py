import klayout.db as db

from surhlatch.drawing import CNT_A, Canvas, device_row, free_ring_contacts, gate_pad, units, via1

SITES = 44
N_BAND = (0.48, 1.48)
P_BAND = (3.44, 5.40)

# contact rows and Metal1 tracks
R0, R1 = 0.63, 1.23
N_PAD, P_PAD = 1.70, 3.22
N_PAD_VIA, P_PAD_VIA = 1.62, 3.29
B1, B2, B3 = 2.065, 2.455, 2.845
P1, P2, P3, P4 = 3.68, 4.07, 4.46, 4.85
TOP = 5.25

TRACK = 0.21
LINE = 0.16
PAD = 0.30
M2_WIDTH = 0.20
M2_MIN_LENGTH = 0.72
END = 0.145
# half width of a Via1 landing on a gate pad, wide enough for M1.d
LANDING = 0.18
GAP = 0.21
WALL_SPACE = 0.36
# moves the output compartment right, so that three Metal2 hops fit into the wall zone before it
OUTPUT_SHIFT = 0.45


def d(net, *contacts, name=None, extra=None):
    item = {"net": net, "contacts": list(contacts), "name": name}
    if extra:
        item["extra"] = extra
    return item


def g(net, width, name, pad=0.0, channel=None):
    item = {"net": net, "width": width, "name": name, "pad": pad}
    if channel is not None:
        item["channel"] = channel
    return item


def driver(side):
    """Clock driver and NAND of one half; side b is drawn as a mirror image of side a."""
    ck, ckb, gn, gm, node = (f"ck_{side}", f"ckb_{side}", f"gn_{side}", f"gm_{side}", "X0" if side == "a" else "X2")
    names = {"a": ("MN0", "MN1", "MN13", "MN14", "MP0", "MP1", "MP13", "MP14"),
             "b": ("MN2", "MN3", "MN15", "MN16", "MP2", "MP3", "MP15", "MP16")}[side]
    nmos = [[d(ckb, R1, name=f"{side}_ckb_n"), g("CLK", 0.74, names[0], -0.045), d("VSS", R0),
             g(ckb, 0.74, names[1], 0.015), d(ck, R0, name=f"{side}_ck_n")],
            [d(gn, R1, name=f"{side}_gn_n"), g("CLK", 1.0, names[2], -0.1), d(gm),
             g(node, 1.0, names[3], 0.185), d("VSS", R0)]]
    pmos = [[d(ckb, P3, name=f"{side}_ckb_p"), g("CLK", 1.12, names[4], -0.075), d("VDD", TOP),
             g(ckb, 1.12, names[5], -0.015), d(ck, P4, name=f"{side}_ck_p")],
            [d("VDD", TOP), g("CLK", 1.6, names[6], -0.16), d(gn, TOP, name=f"{side}_gn_p"),
             g(node, 1.6, names[7], 0.0), d("VDD", TOP)]]
    return nmos, pmos


def halves():
    half_a = (
        [[d("VSS", R0), g("E", 0.74, "MN4", -0.1), d("eb", R0, name="eb_n")],
         [d("VSS", R0), g("eb", 1.0, "MN6", -0.085), d("wn_a"), g("ckb_a", 1.0, "MN5", 0.085),
          d("X0", R0, name="a_x0"), g("X1", 0.15, "MN9", 0.025), d("VSS", R0), g("X2", 0.15, "MN10", 0.0),
          d("X1", R0, name="a_x1_n")]],
        [[d("VDD", TOP), g("E", 1.12, "MP4", -0.1), d("eb", P2, name="eb_p")],
         [d("VDD", TOP), g("eb", 1.96, "MP8", -0.085), d("wp_b"), g("ck_b", 1.96, "MP7", 0.085),
          d("X2", P2, name="a_x2"), g("X1", 0.30, "MP11", 0.025), d("VDD", TOP), g("X0", 0.30, "MP10", 0.0),
          d("X1", TOP, name="a_x1_p")]],
    )
    output = (
        [[d("GCLK", R0, name="k_gclk_n", extra=(OUTPUT_SHIFT, 0.0)), g("gk", 0.15, "MN22"), d("VSS", R0)],
         [d("gk", R0, name="k_gk_n"), g("GCLK", 0.15, "MN21", 0.185), d("VSS", R0)],
         [d("GCLK", R0, name="c_gclk_n"), g("gn_a", 0.70, "MN17", -0.135), d("cn", R1, name="c_cn1"),
          g("gn_a", 0.70, "MN19"), d("GCLK", R0, name="c_gclk2_n")],
         [d("VSS", R0), g("gn_b", 0.70, "MN18"), d("cn", R1, name="c_cn2"), g("gn_b", 0.70, "MN20", 0.135),
          d("VSS", R0)]],
        [[d("GCLK", TOP, name="k_gclk_p", extra=(OUTPUT_SHIFT, 0.0)), g("gk", 0.15, "MP22"), d("VDD", TOP)],
         [d("gk", TOP, name="k_gk_p"), g("GCLK", 0.15, "MP21", 0.185), d("VDD", TOP)],
         [d("GCLK", P4, TOP, name="c_gclk_p"), g("gn_a", 1.60, "MP17"), d("cp", P4, name="c_cp1"),
          g("gn_a", 1.60, "MP19"), d("GCLK", TOP, name="c_gclk2_p")],
         [d("VDD", TOP), g("gn_b", 1.60, "MP18"), d("cp", P4, name="c_cp2"), g("gn_b", 1.60, "MP20"),
          d("VDD", TOP)]],
    )
    half_b = (
        [[d("X3", R0, name="b_x3_n", extra=(0.15, 0.0)), g("X0", 0.15, "MN12"), d("VSS", R0), g("X3", 0.15, "MN11", -0.025),
          d("X2", R0, name="b_x2"), g("ckb_b", 1.0, "MN7", -0.085), d("wn_b"), g("eb", 1.0, "MN8", 0.085),
          d("VSS", R0)]],
        [[d("X3", TOP, name="b_x3_p", extra=(0.15, 0.0)), g("X2", 0.30, "MP12"), d("VDD", TOP), g("X3", 0.30, "MP9", -0.025),
          d("X0", P1, name="b_x0"), g("ck_a", 1.96, "MP5", -0.085), d("wp_a"), g("eb", 1.96, "MP6", 0.085),
          d("VDD", TOP)]],
    )
    return half_a, output, half_b


def collect(chains, kind, items, every):
    for chain in chains:
        for item in chain:
            every.append(item)
            if "width" in item:
                item["kind"] = kind
                items[item["name"]] = item
            elif item.get("name"):
                items[item["name"]] = item


STACK_NODES = ("cn", "cp", "gk", "gm_a", "gm_b")


def draw_chains(canvas, nmos, pmos, start):
    ends = []
    for kind, chains, band, align in (("n", nmos, N_BAND, "high"), ("p", pmos, P_BAND, "low")):
        cursor = start
        for chain in chains:
            _, cursor = device_row(canvas, kind, cursor, chain, band, align)
            cursor += GAP
        ends.append(cursor - GAP)
    return max(ends)


def place(canvas, template, width):
    items, every, walls = {}, [], []

    # clock driver a at the left edge
    nmos, pmos = driver("a")
    x = draw_chains(canvas, nmos, pmos, template.side_clearance)
    collect(nmos, "n", items, every)
    collect(pmos, "p", items, every)
    driver_right = x

    for nmos, pmos in halves():
        walls.append(round(x + WALL_SPACE, 3))
        x = draw_chains(canvas, nmos, pmos, x + 2 * WALL_SPACE)
        collect(nmos, "n", items, every)
        collect(pmos, "p", items, every)

    # clock driver b, mirrored against the right edge
    walls.append(round(width - driver_right - WALL_SPACE, 3))
    mirror = Canvas("mirror", canvas.layout)
    nmos, pmos = driver("b")
    draw_chains(mirror, nmos, pmos, template.side_clearance)
    mirror.cell.transform(db.Trans(db.Trans.M90, units(width), 0))
    canvas.cell.copy_shapes(mirror.cell)
    canvas.layout.delete_cell(mirror.cell.cell_index())
    for chain in nmos + pmos:
        for item in chain:
            item["x"] = round(width - item["x"], 4)
            if "width" in item:
                item["pad"] = -item["pad"]
    collect(nmos, "n", items, every)
    collect(pmos, "p", items, every)
    return items, walls, every


class Wiring:
    def __init__(self, canvas, items):
        self.canvas = canvas
        self.items = items
        self.columns = []

    def x(self, name):
        item = self.items[name]
        return round(item["x"] + item.get("pad", 0.0), 4) if "width" in item else item["x"]

    def box(self, x1, y1, x2, y2, layer="Metal1"):
        self.canvas.box(layer, x1, y1, x2, y2)

    def track(self, y, x1, x2, left=END, right=END):
        self.box(min(x1, x2) - left, y - TRACK / 2, max(x1, x2) + right, y + TRACK / 2)

    def stub(self, x, y1, y2):
        self.box(x - LINE / 2, min(y1, y2), x + LINE / 2, max(y1, y2))

    def jog(self, y, contact, via, reach=0.0):
        """Metal1 along a contact row from a contact to a via, reaching past the via for M1.d."""
        if via >= contact:
            self.box(contact - 0.13, y - TRACK / 2, via + END + reach, y + TRACK / 2)
        else:
            self.box(via - END - reach, y - TRACK / 2, contact + 0.13, y + TRACK / 2)

    def column(self, x, *ys):
        low, high = min(ys) - END, max(ys) + END
        if high - low < M2_MIN_LENGTH:
            middle = (low + high) / 2
            low, high = middle - M2_MIN_LENGTH / 2, middle + M2_MIN_LENGTH / 2
        self.box(x - M2_WIDTH / 2, low, x + M2_WIDTH / 2, high, "Metal2")
        for y in ys:
            via1(self.canvas, x, y)
        self.columns.append((x, low, high))

    def pad_via(self, x, kind, left=LANDING, right=LANDING):
        """Via onto a gate pad; the landing is moved away from the tracks next to the pad row."""
        if kind == "n":
            self.box(x - left, N_PAD_VIA - 0.105, x + right, N_PAD + CNT_A / 2)
            via1(self.canvas, x, N_PAD_VIA)
            return N_PAD_VIA
        self.box(x - left, P_PAD - CNT_A / 2, x + right, P_PAD_VIA + 0.105)
        via1(self.canvas, x, P_PAD_VIA)
        return P_PAD_VIA

    def pad_column(self, x, kinds, *ys, left=LANDING, right=LANDING):
        vias = [self.pad_via(x, kind, left, right) for kind in kinds]
        self.column(x, *(vias + list(ys)))


def gates(canvas, items, bridges, narrow):
    bridged = {name for first, second, _ in bridges.values() for name in (first, second)}
    for name, item in items.items():
        if "width" not in item or name in bridged:
            continue
        low, high = item["channel_span"]
        pad_x = item["x"] + item["pad"]
        if item["kind"] == "n":
            gate_pad(canvas, pad_x, N_PAD, item["x"], 0.13, low - 0.18)
        else:
            gate_pad(canvas, pad_x, P_PAD, item["x"], 0.13, high + 0.18)
        y = N_PAD if item["kind"] == "n" else P_PAD
        if name in narrow:
            # a stub leaves the pad on its far side, so the enclosure is taken along the stub
            low, high = (y - 0.13, y + CNT_A / 2) if item["kind"] == "n" else (y - CNT_A / 2, y + 0.13)
            canvas.box("Metal1", pad_x - CNT_A / 2, low, pad_x + CNT_A / 2, high)
        else:
            canvas.box("Metal1", pad_x - 0.13, y - CNT_A / 2, pad_x + 0.13, y + CNT_A / 2)

    # gates of one net side by side share one poly bar in the pad row
    for first, second, contacts in bridges.values():
        one, two = items[first], items[second]
        y = N_PAD if one["kind"] == "n" else P_PAD
        for item in (one, two):
            low, high = item["channel_span"]
            reach = low - 0.18 if item["kind"] == "n" else high + 0.18
            canvas.box("GatPoly", item["x"] - 0.065, min(y, reach), item["x"] + 0.065, max(y, reach))
        left = min(one["x"] - 0.065, *(x - PAD / 2 for x in contacts))
        right = max(two["x"] + 0.065, *(x + PAD / 2 for x in contacts))
        canvas.box("GatPoly", left, y - PAD / 2, right, y + PAD / 2)
        for x in contacts:
            canvas.contact(x, y)
            canvas.box("Metal1", x - 0.13, y - CNT_A / 2, x + 0.13, y + CNT_A / 2)


def contacts(canvas, template, every):
    half = CNT_A / 2
    for item in every:
        if "width" in item:
            continue
        x = item["x"]
        if item["net"] == "VSS":
            canvas.box("Metal1", x - LINE / 2, 0, x + LINE / 2, R0 + half + 0.05)
            continue
        for y in item["contacts"]:
            canvas.box("Metal1", x - 0.13, y - half, x + 0.13, y + half)
        if item["net"] == "VDD":
            canvas.box("Metal1", x - LINE / 2, TOP - half, x + LINE / 2, template.height)


def draw(canvas, template):
    width = SITES * template.site_width
    items, walls, every = place(canvas, template, width)
    wires = Wiring(canvas, items)
    bridges = route(wires, width)
    gates(canvas, items, bridges, {"MN5", "MP7", "MN7", "MP5"})
    contacts(canvas, template, every)
    label_stack_nodes(canvas, every)
    return width, free_ring_contacts(canvas, template, width), walls


def label_stack_nodes(canvas, every):
    """Names the output-stage nets that the own deck and the study pair, on their diffusion.

    gm_a and gm_b lie between two gates with no contact, so Metal1 cannot carry their
    names; the texts go on Activ.label at each net's first diffusion of each type.
    """
    seen = set()
    for item in every:
        net = item.get("net")
        if "width" in item or net not in STACK_NODES:
            continue
        # every group draws its nmos chains before its pmos chains, and gk has one drain of each
        kind = "p" if net == "cp" or (net == "gk" and net in seen) else "n"
        seen.add(net)
        y = N_BAND[1] - 0.05 if kind == "n" else P_BAND[0] + 0.05
        canvas.label("Activ.label", net, item["x"], y)


def driver_route(w, side, width):
    flip = (lambda x: x) if side == "a" else (lambda x: round(width - x, 4))
    clk_inner, inverter, nand, node_n, node_p = {
        "a": ("MN0", "MN1", "MN13", "MN14", "MP14"), "b": ("MN2", "MN3", "MN15", "MN16", "MP16")}[side]
    x = w.x

    # clock input, first inverter gates on a Metal1 vertical
    column = x(clk_inner)
    w.box(column - TRACK / 2, N_PAD - CNT_A / 2, column + TRACK / 2, P_PAD + CNT_A / 2)
    w.track(B2, column, x(nand))
    w.pad_column(x(nand), "np", B2, P3)

    # inverted clock: both drains to the second inverter
    column = x(inverter)
    w.track(R1, x(f"{side}_ckb_n"), column)
    w.stub(column, R1, N_PAD_VIA)
    w.track(P3, x(f"{side}_ckb_p"), column)
    w.pad_column(column, "np", B3 if side == "a" else B1, P3)

    # clock, to the write PMOS of the far half
    column = flip(1.795)
    w.jog(R0, x(f"{side}_ck_n"), column)
    w.column(column, R0, P4)

    # nand output
    column = flip(2.83)
    w.jog(TOP, x(f"{side}_gn_p"), column)
    w.jog(TOP, column, x(f"{side}_gn_p"), reach=0.08)
    w.column(column, R1, TOP)

    # storage node into the nand
    column = flip(3.28)
    w.box(min(x(node_n), column) - 0.13, N_PAD - CNT_A / 2, max(x(node_n), column) + 0.13, N_PAD + CNT_A / 2)
    row = P1 if side == "a" else P2
    w.pad_column(column, "n", row)
    w.stub(x(node_p), P_PAD, row)


def route(w, width):
    c = w.canvas
    x = w.x

    driver_route(w, "a", width)
    driver_route(w, "b", width)

    # long tracks
    w.track(R1, x("a_gn_n"), x("MN17"), left=0.13, right=LINE / 2)
    w.track(R1, x("MN20"), x("b_gn_n"), left=LINE / 2, right=0.13)
    # ckb_a runs on B3 past the E pin, whose Via1 landing needs B1 clear
    hop = 5.5
    w.track(B3, x("MN1"), hop)
    w.column(hop, B1, B3)
    w.track(B1, hop, x("MN5"), right=LINE / 2)
    w.track(B1, x("MN7"), x("MN3"), left=LINE / 2)
    w.track(P1, x("MP14"), x("b_x0"), left=LINE / 2, right=0.13)
    w.track(P2, x("a_x2"), x("MP16"), left=0.13, right=LINE / 2)
    w.track(P3, x("MN13"), x("MN15"))
    w.track(B2, 4.99, x("MN8"))

    # ckb_a and ckb_b down to the write NMOS
    w.stub(x("MN5"), N_PAD, B1)
    w.stub(x("MN7"), N_PAD, B1)

    # ck_b: P4 over half b, B1 over the output, B3 over half a
    x1_column = round(x("a_x1_n") + 0.14, 3)
    x3_column = round(x("b_x3_n") - 0.71, 3)
    hop_b_left, hop_b_right = round(x1_column + 0.47, 3), round(x3_column - 0.52, 3)
    w.track(P4, hop_b_right, x("b_ck_p"), right=0.13)
    w.column(hop_b_right, B1, P4)
    w.track(B1, hop_b_left, hop_b_right)
    w.column(hop_b_left, B1, B3)
    w.track(B3, x("MP7"), hop_b_left, left=LINE / 2)
    w.stub(x("MP7"), B3, P_PAD)

    # ck_a: P4 over half a, B3 over the output and half b
    hop_a = round(hop_b_left + 0.47, 3)
    w.track(P4, x("a_ck_p"), hop_a, left=0.13)
    w.column(hop_a, B3, P4)
    w.track(B3, hop_a, x("MP5"), right=LINE / 2)
    w.stub(x("MP5"), B3, P_PAD)

    # E, the input inverter
    # The pads' Metal2 sits on the column at 4.56 and is part of the pin, because the eb column
    # and the clock columns leave E's Metal1 no second column of its own.
    e_column = 4.56
    w.pad_column(e_column, "np", left=0.215 + e_column - x("MN4"), right=END)
    e_pin = 4.08

    # eb: inverter drains to both write halves
    # the pad vias sit 0.05 um right of the column to keep M1.b to E's pads
    column = 4.99
    w.jog(R0, column, x("eb_n"), reach=0.1)
    w.jog(P2, column, x("eb_p"), reach=0.1)
    w.box(column - 0.105, N_PAD - CNT_A / 2, x("MN6") + 0.13, N_PAD + CNT_A / 2)
    w.box(column - 0.105, P_PAD - CNT_A / 2, x("MP8") + 0.13, P_PAD + CNT_A / 2)
    w.column(column, R0, B2, P2)
    for y in (N_PAD_VIA, P_PAD_VIA):
        via1(c, column + 0.05, y)
    w.pad_column(x("MN8"), "np", B2)

    # X0 in half a
    x0_column = 6.0
    column = x0_column
    w.jog(R0, x("a_x0"), column, reach=0.05)
    w.column(column, R0, P1)
    w.stub(x("MP10"), P_PAD, P1)

    # X2 in half a
    w.pad_column(x("MN10"), "n", P2)

    # X1
    pads = x("MN9")
    w.pad_column(pads, "np", B1)
    column = x1_column
    w.jog(R0, x("a_x1_n"), column, reach=0.04)
    w.jog(TOP, x("a_x1_p"), column, reach=0.04)
    w.column(column, R0, B1, TOP)
    w.track(B1, pads, column)

    # keeper: gk between its drains and the gates of MN22 and MP22
    column = x("k_gk_n")
    w.box(column - 0.2, R0 - TRACK / 2, column + 0.25, R0 + TRACK / 2)
    w.box(column - 0.2, TOP - TRACK / 2, column + 0.25, TOP + TRACK / 2)
    w.box(x("MN22") - 0.13, N_PAD - CNT_A / 2, column + 0.105, N_PAD + CNT_A / 2)
    w.box(x("MP22") - 0.13, P_PAD - CNT_A / 2, column + 0.105, P_PAD + CNT_A / 2)
    w.column(column, R0, N_PAD_VIA, P_PAD_VIA, TOP)

    # GCLK: keeper drains and gates, C-element drains
    column = round(x("k_gclk_n") + 0.08, 3)
    w.jog(R0, column, x("k_gclk_n"), reach=0.1)
    w.box(x("k_gclk_p") - 0.03, P4, x("k_gclk_p") + 0.13, TOP)
    w.column(column, R0, P4)
    w.track(P4, column, x("c_gclk_p"), right=0.13)
    w.pad_column(x("MN21"), "np", P4, left=END, right=0.23)
    w.track(R0, x("c_gclk_n"), x("c_gclk2_n"), left=0.13, right=0.13)
    w.track(TOP, x("c_gclk_p"), x("c_gclk2_p"), left=0.13, right=0.13)
    w.column(x("c_gclk2_n"), R0, TOP)

    # gn_a and gn_b into the C-element
    w.stub(x("MN17"), R1, N_PAD)
    middle = x("c_cn1")
    w.box(x("MN17") - LINE / 2, N_PAD_VIA - 0.105, middle, N_PAD + CNT_A / 2)
    w.pad_column(middle, "np")
    w.stub(x("MN20"), R1, N_PAD)
    middle_b = x("c_cn2")
    w.box(middle_b, N_PAD_VIA - 0.105, x("MN20") + LINE / 2, N_PAD + CNT_A / 2)
    w.pad_column(middle_b, "np")

    # cn and cp
    w.track(R1, x("c_cn1"), x("c_cn2"), left=0.13, right=0.13)
    w.track(P4, x("c_cp1"), x("c_cp2"), left=0.13, right=0.13)

    # half b: X3
    pads = x("MN11")
    w.pad_column(pads, "np", B1)
    column = x3_column
    w.jog(R0, x("b_x3_n"), column)
    w.jog(TOP, x("b_x3_p"), column)
    w.column(column, R0, B1, TOP)
    w.track(B1, column, pads)

    # half b: X0 gate of MN12, X2 gate of MP12 and drain of MN7
    column = round(x3_column + 0.43, 3)
    w.box(column - 0.105, N_PAD - CNT_A / 2, x("MN12") + 0.13, N_PAD + CNT_A / 2)
    w.column(column, N_PAD_VIA, P1)
    c.box("Metal1", column - END, N_PAD_VIA - 0.105, column + END, N_PAD + CNT_A / 2)
    w.pad_column(x("MP12"), "p", P2)
    column = round(x("b_x2") + 0.13, 3)
    w.jog(R0, x("b_x2"), column, reach=0.05)
    w.column(column, R0, P2)

    # node labels on their own Metal1
    spots = {
        "X0": ((x("MP14") + x("b_x0")) / 2, P1),
        "X1": ((x("MN9") + x("a_x1_n")) / 2, B1),
        "X2": ((x("a_x2") + width - 3.28) / 2, P2),
        "X3": ((x("MN11") + x("b_x3_n")) / 2, B1),
        "ck_a": ((x("a_ck_p") + x0_column) / 2, P4),
        "ckb_a": ((x("MN1") + hop) / 2, B3),
        "ck_b": ((x("MP7") + hop_b_left) / 2, B3),
        "ckb_b": ((x("MN7") + x("MN3")) / 2, B1),
        "gn_a": ((x("a_gn_n") + x("MN4")) / 2, R1),
        "gn_b": ((x("MN20") + x("b_gn_n")) / 2, R1),
    }
    for net, (x_label, y) in spots.items():
        c.label("Metal1.text", net, x_label, y)

    # pins, each with a Via1 landing on a Metal2 track and a Metal1 track
    clk = x("MN0")
    c.pin("CLK", clk - TRACK / 2, 2.52 - END, clk + TRACK / 2, 2.52 + END)
    c.pin("E", e_pin - END, 1.68 - 0.105, x("MN4") + 0.13, 1.68 + 0.105)
    c.pin("E", e_column - M2_WIDTH / 2, N_PAD_VIA - END, e_column + M2_WIDTH / 2, P_PAD_VIA + END, "Metal2")
    gclk = 11.28
    c.pin("GCLK", gclk - END, R0, gclk + END, 0.84 + 0.105)
    # the keeper's P4 track reaches the column at 10.80, which the C-element's Metal2 keeps from R0
    keeper = round(x("k_gclk_n") + 0.08, 3)
    c.pin("GCLK", keeper - END, P4 - TRACK / 2, x("c_gclk_p") + 0.13, P4 + TRACK / 2)

    return {"gn_a_n": ("MN17", "MN19", [x("MN17"), middle]),
            "gn_a_p": ("MP17", "MP19", [middle]),
            "gn_b_n": ("MN18", "MN20", [middle_b, x("MN20")]),
            "gn_b_p": ("MP18", "MP20", [middle_b])}
