from surhlatch.drawing import CNT_A, device_row, free_ring_contacts, gate_pad, via1

SITES = 33
N_BAND = (0.48, 1.48)
P_BAND = (3.44, 5.40)
NARROW_P = 3.53

# contact rows and Metal1 tracks (each track 0.21 um, so a Via1 lands anywhere on it)
VSS_Y = 0.63
LOW = 0.63
N1 = 1.23
N_PAD, N_PAD_VIA = 1.70, 1.62
B1, B2, B3 = 2.065, 2.455, 2.845
P_PAD, P_PAD_VIA = 3.22, 3.29
P1, P2, P3, P4 = 3.68, 4.07, 4.46, 4.85
VDD_Y = 5.25

TRACK = 0.21
LINE = 0.16
M2_WIDTH = 0.20
M2_MIN_LENGTH = 0.72
END = 0.145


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


def sections():
    """Compartments from left to right, each (nmos chains, pmos chains, shift from the wall)."""
    driver_a = (
        [[d("VSS", VSS_Y), g("CLK", 0.74, "MN0", -0.135), d("ckb_a", N1, name="a_ckb_n")],
         [d("ck_a", N1, name="a_ck_n"), g("ckb_a", 0.50, "MN1", 0.135), d("VSS", VSS_Y),
          g("D", 0.74, "MN4", 0.105), d("db", LOW, name="db_n")]],
        [[d("VDD", VDD_Y), g("CLK", 1.12, "MP0", -0.135), d("ckb_a", P2, name="a_ckb_p")],
         [d("ck_a", P1, name="a_ck_p"), g("ckb_a", 0.84, "MP1", 0.135), d("VDD", VDD_Y),
          g("D", 1.12, "MP4", 0.105), d("db", P1, name="db_p")]],
        0.0,
    )
    half_a = (
        [[d("VSS", VSS_Y), g("db", 1.0, "MN6", -0.085), d("wn_a"), g("ck_a", 1.0, "MN5", 0.085),
          d("X0", LOW, name="a_x0"), g("X1", 0.15, "MN9", 0.025), d("VSS", VSS_Y),
          g("X2", 0.15, "MN10", -0.065), d("X1", N1, name="a_x1_n")]],
        [[d("VDD", VDD_Y), g("db", 1.96, "MP8", -0.085), d("wp_b"), g("ckb_b", 1.96, "MP7", 0.085),
          d("X2", P2, name="a_x2"), g("X1", 0.30, "MP11", 0.025, NARROW_P), d("VDD", VDD_Y),
          g("X0", 0.30, "MP10", 0.0, NARROW_P), d("X1", P1, name="a_x1_p")]],
        0.0,
    )
    output = (
        [[d("VSS", VSS_Y), g("X2", 1.0, "MN14", -0.085), d("cn"), g("X0", 1.0, "MN13", 0.085),
          d("qn", N1, name="qn_n", extra=(0.24, 0.19)), g("Q", 0.15, "MN15", -0.065),
          d("VSS", VSS_Y, name="keeper_vss"), g("qn", 0.74, "MN16", -0.155), d("Q", N1, name="q_n")]],
        [[d("VDD", VDD_Y), g("X2", 1.96, "MP14", -0.085), d("cp"), g("X0", 1.96, "MP13", 0.085),
          d("qn", P1, name="qn_p", extra=(0.24, 0.19)), g("Q", 0.15, "MP15", -0.065), d("VDD", VDD_Y),
          g("qn", 1.12, "MP16", -0.155), d("Q", P1, name="q_p")]],
        0.0,
    )
    half_b = (
        [[d("X3", N1, name="b_x3_n"), g("X0", 0.15, "MN12", 0.0), d("VSS", VSS_Y),
          g("X3", 0.15, "MN11", 0.0), d("X2", LOW, name="b_x2", extra=(0.0, 0.23)),
          g("ck_b", 1.0, "MN7", -0.085), d("wn_b"), g("db", 1.0, "MN8", 0.085), d("VSS", VSS_Y)]],
        [[d("X3", P1, name="b_x3_p"), g("X2", 0.30, "MP12", 0.135, NARROW_P), d("VDD", VDD_Y),
          g("X3", 0.30, "MP9", 0.045, NARROW_P), d("X0", P2, name="b_x0", extra=(0.50, 0.24)),
          g("ckb_a", 1.96, "MP5", -0.085), d("wp_a"), g("db", 1.96, "MP6", 0.085), d("VDD", VDD_Y)]],
        0.0,
    )
    driver_b = (
        [[d("VSS", VSS_Y), g("ckb_b", 0.50, "MN3", -0.135), d("ck_b", N1, name="b_ck_n")],
         [d("ckb_b", N1, name="b_ckb_n"), g("CLK", 0.74, "MN2", 0.135), d("VSS", VSS_Y)]],
        [[d("VDD", VDD_Y), g("ckb_b", 0.84, "MP3", -0.135), d("ck_b", P1, name="b_ck_p")],
         [d("ckb_b", P2, name="b_ckb_p"), g("CLK", 1.12, "MP2", 0.135), d("VDD", VDD_Y)]],
        # keeps the PMOS X0 drain of half b 2.5 um from the driver's drains
        0.50,
    )
    return driver_a, half_a, output, half_b, driver_b


def place(canvas, template):
    gap = 0.21
    wall_space = template.ring_width / 2 + 0.21
    x = template.side_clearance
    items, walls, every = {}, [], []
    for index, (nmos, pmos, offset) in enumerate(sections()):
        ends = []
        for kind, chains, band, align, shift in (("n", nmos, N_BAND, "high", offset),
                                                  ("p", pmos, P_BAND, "low", offset)):
            cursor = x + shift
            for chain in chains:
                _, cursor = device_row(canvas, kind, cursor, chain, band, align)
                for item in chain:
                    every.append(item)
                    if item.get("name"):
                        items[item["name"]] = item
                    if "width" in item:
                        item["kind"] = kind
                cursor += gap
            ends.append(cursor - gap)
        x = max(ends)
        if index in (0, 1, 3):
            walls.append(round(x + wall_space, 3))
            x += 2 * wall_space
        elif index == 2:
            x += gap
    return items, walls, x, every


class Wiring:
    def __init__(self, canvas, items):
        self.canvas = canvas
        self.items = items

    def x(self, name):
        item = self.items[name]
        return item["x"] + item.get("pad", 0.0) if "width" in item else item["x"]

    def track(self, y, *xs, left=END, right=END):
        self.canvas.box("Metal1", min(xs) - left, y - TRACK / 2, max(xs) + right, y + TRACK / 2)

    def stub(self, x, y1, y2):
        self.canvas.box("Metal1", x - LINE / 2, min(y1, y2), x + LINE / 2, max(y1, y2))

    def pad_via(self, x, kind, grow=0):
        y = N_PAD_VIA if kind == "n" else P_PAD_VIA
        low, high = (N_PAD_VIA - 0.105, N_PAD + CNT_A / 2) if kind == "n" else (P_PAD - CNT_A / 2, P_PAD_VIA + 0.105)
        left, right = {-1: (0.215, 0.145), 0: (0.18, 0.18), 1: (0.145, 0.215)}[grow]
        self.canvas.box("Metal1", x - left, low, x + right, high)
        return y

    def low_pad(self, x1, x2):
        self.canvas.box("Metal1", x1, LOW - 0.16, x2, LOW + 0.16)

    def metal2(self, x, *ys):
        low, high = min(ys) - END, max(ys) + END
        if high - low < M2_MIN_LENGTH:
            high = low + M2_MIN_LENGTH
        self.canvas.box("Metal2", x - M2_WIDTH / 2, low, x + M2_WIDTH / 2, high)
        for y in ys:
            via1(self.canvas, x, y)

    def pad_metal(self, x, y):
        half = CNT_A / 2
        self.canvas.box("Metal1", x - 0.13, y - half, x + 0.13, y + half)


def gates(canvas, items):
    for item in items.values():
        if "width" not in item:
            continue
        low, high = item["channel_span"]
        pad_x = item["x"] + item["pad"]
        if item["kind"] == "n":
            gate_pad(canvas, pad_x, N_PAD, item["x"], 0.13, low - 0.18)
        else:
            gate_pad(canvas, pad_x, P_PAD, item["x"], 0.13, high + 0.18)


def supply_straps(canvas, template, every, narrow=()):
    """Contact pads and straps to the rails; a VSS pad named in narrow is no wider than its contact."""
    half = CNT_A / 2
    for item in every:
        if "width" in item or item["net"] not in ("VSS", "VDD"):
            continue
        x = item["x"]
        if item["net"] == "VSS":
            side, end = (half, half + 0.05) if item.get("name") in narrow else (0.13, half)
            canvas.box("Metal1", x - side, VSS_Y - end, x + side, VSS_Y + end)
            canvas.box("Metal1", x - LINE / 2, 0, x + LINE / 2, VSS_Y + half)
        else:
            canvas.box("Metal1", x - 0.13, VDD_Y - half, x + 0.13, VDD_Y + half)
            canvas.box("Metal1", x - LINE / 2, VDD_Y - half, x + LINE / 2, template.height)


def draw(canvas, template):
    items, walls, _, every = place(canvas, template)
    gates(canvas, items)
    # Q's pin track on LOW passes 0.18 um right of the keeper's VSS pad
    supply_straps(canvas, template, every, narrow=("keeper_vss",))
    wires = Wiring(canvas, items)
    route(wires)
    width = SITES * template.site_width
    return width, free_ring_contacts(canvas, template, width), walls


def route(w):
    c = w.canvas
    x = w.x

    # pad metal over every gate contact
    for name, item in w.items.items():
        if "width" in item:
            w.pad_metal(x(name), N_PAD if item["kind"] == "n" else P_PAD)

    # CLK, both drivers
    clk_a, clk_b = x("MN0"), x("MN2")
    for column in (clk_a, clk_b):
        w.stub(column, N_PAD, P4)
    w.track(P4, clk_a, clk_b)

    # ckb_a: driver a to MP5 of half b
    column = x("a_ckb_n")
    w.stub(column, N1, P3)
    w.track(N1, column, left=0.13, right=0.13)
    w.track(P2, column, left=0.13, right=0.13)
    w.stub(x("MN1"), N_PAD, P3)
    w.track(P3, column, x("MN1"), x("MP5"), left=LINE / 2)
    w.pad_via(x("MP5"), "p", -1)
    w.metal2(x("MP5"), P_PAD_VIA, P3)

    # ck_a: driver a to MN5 of half a
    column = x("a_ck_n")
    w.stub(column, N1, P1)
    w.track(P1, column, left=0.13, right=0.13)
    w.track(N1, column, x("MN5"))
    w.stub(x("MN5"), N1, N_PAD)

    # D
    column = x("MN4")
    w.stub(column, N_PAD, P_PAD)

    # db: data inverter to both halves
    # The Metal2 steps right over the wall at N1, so D reaches the Metal2 column at 3.12 too.
    low, column = 3.10, 3.60
    c.box("Metal1", x("db_n") - 0.13, LOW - 0.105, low + END, LOW + 0.105)
    via1(c, low, LOW)
    c.box("Metal2", low - M2_WIDTH / 2, LOW - END, low + M2_WIDTH / 2, N1 + M2_WIDTH / 2)
    c.box("Metal2", low - M2_WIDTH / 2, N1 - M2_WIDTH / 2, column + M2_WIDTH / 2, N1 + M2_WIDTH / 2)
    c.box("Metal2", column - M2_WIDTH / 2, N1 - M2_WIDTH / 2, column + M2_WIDTH / 2, B2)
    w.metal2(column, B2, P1)
    w.track(P1, x("db_p"), column)
    w.stub(x("MN6"), N_PAD, P_PAD)
    w.stub(x("MN8"), N_PAD, B2)
    w.track(B2, column, x("MN6"), x("MP6"))
    w.pad_via(x("MP6"), "p", 1)
    w.metal2(x("MP6"), B2, P_PAD_VIA)

    # ckb_b: driver b to MP7 of half a
    w.stub(x("MP7"), B3, P_PAD)
    column = x("b_ckb_n")
    w.stub(column, N1, P2)
    w.track(N1, column, left=0.13, right=0.13)
    w.stub(x("MN3"), N_PAD, P2)
    w.track(B3, x("MP7"), x("MN3"), right=0.08)
    w.track(P2, x("MN3"), column, left=LINE / 2, right=0.13)

    # ck_b: driver b to MN7 of half b
    column = x("b_ck_n")
    w.stub(column, N1, P1)
    w.track(P1, column, left=0.13, right=0.13)
    w.track(N1, x("MN7"), column, right=0.13)
    w.stub(x("MN7"), N1, N_PAD)

    # X0
    low = x("a_x0") - 0.10
    w.low_pad(low - END, x("a_x0") + 0.13)
    w.metal2(low, LOW, B1)
    c.box("Metal1", x("MP10") - 0.13, P_PAD - CNT_A / 2, 5.75 + END, P_PAD + CNT_A / 2)
    w.metal2(5.75, B1, P_PAD_VIA)
    w.stub(x("MN13"), N_PAD, B1)
    w.pad_via(x("MP13"), "p", 1)
    w.metal2(x("MN13"), B1, P_PAD_VIA)
    w.stub(x("MN12"), N_PAD, B1)
    w.metal2(x("b_x0"), B1, P2)
    w.track(P2, x("b_x0"), left=END, right=0.30)
    w.track(B1, low, x("b_x0"))

    # X1
    column = x("MN9")
    w.metal2(column, N_PAD_VIA, P_PAD_VIA)
    w.stub(column, N1, N_PAD)
    w.stub(column, P_PAD, P1)
    w.track(N1, column, x("a_x1_n"), right=0.13)
    w.track(P1, column, x("a_x1_p"), right=0.13)

    # X2
    w.pad_via(x("MN10"), "n", 1)
    w.metal2(x("MN10"), N_PAD_VIA, P2)
    w.pad_via(x("MN14"), "n", -1)
    w.pad_via(x("MP14"), "p", -1)
    w.metal2(x("MN14"), N_PAD_VIA, P_PAD_VIA, P2)
    w.pad_via(x("MP12"), "p", -1)
    w.metal2(x("MP12"), P_PAD_VIA, P2)
    w.low_pad(x("b_x2") - END, x("b_x2") + END)
    w.metal2(x("b_x2"), LOW, P2)
    w.track(P2, x("a_x2"), x("b_x2"), left=0.13)

    # X3
    column = x("b_x3_n") - 0.04
    w.metal2(column, N1, P1)
    w.track(N1, column, x("MN11"), right=0.08)
    w.track(P1, column, x("MP9"), right=0.08)
    w.stub(x("MN11"), N1, N_PAD)
    w.stub(x("MP9"), P_PAD, P1)

    # qn and Q, the keeper loop
    # qn joins its drains to the gates of MN16 and MP16 on N1 and P1, and Q's Metal2 reaches round
    # it from the gates to the drains. Q's pin is a track on LOW, and Q's Metal2 starts 1.475 um up,
    # so a Via1 on the columns at 8.88 and 9.36 leaves Metal2 free to the bottom edge and, at 8.88,
    # room upwards for a patch of the least Metal2 area.
    qn = x("qn_n")
    w.track(N1, qn, x("MN16"), right=0.08)
    w.track(P1, qn, x("MP16"), right=0.08)
    w.stub(x("MN16"), N1, N_PAD)
    w.stub(x("MP16"), P_PAD, P1)
    w.metal2(qn, N1, P1)

    gate, drain = x("MN15"), x("q_n")
    half = M2_WIDTH / 2
    w.pad_via(gate, "n", -1)
    w.pad_via(x("MP15"), "p", -1)
    # the NMOS drain's via sits 0.025 um right of the drain to keep M1.b to the pad of MN16
    right = drain + 0.025
    c.box("Metal2", gate - half, N_PAD_VIA - half, gate + half, P1 + END)
    c.box("Metal2", gate - half, N_PAD_VIA - half, right + half, N_PAD_VIA + half)
    c.box("Metal2", gate - half, P1 - half, drain + half, P1 + END)
    for y in (N_PAD_VIA, P_PAD_VIA):
        via1(c, gate, y)
    via1(c, right, N_PAD_VIA, horizontal=False)
    via1(c, drain, P1)
    w.stub(drain, LOW, N_PAD_VIA)
    # the island over the PMOS drain reaches down towards P_PAD for M1.d
    c.box("Metal1", drain - END, 3.43, drain + END, P1 + TRACK / 2)

    # node labels on their own Metal1
    spots = {
        "X0": ((x("a_x0") + 5.75) / 2, B1),
        "X1": ((x("MN9") + x("a_x1_n")) / 2, N1),
        "X2": ((x("a_x2") + x("b_x2")) / 2, P2),
        "X3": ((x("b_x3_n") + x("MN11")) / 2, N1),
        "ck_a": ((x("a_ck_n") + x("MN5")) / 2, N1),
        "ckb_a": ((x("MN1") + x("MP5")) / 2, P3),
        "ck_b": ((x("MN7") + x("b_ck_n")) / 2, N1),
        "ckb_b": ((x("MP7") + x("MN3")) / 2, B3),
    }
    for net, (x_label, y) in spots.items():
        c.label("Metal1.text", net, x_label, y)

    # pins
    c.pin("D", x("MN4") - LINE / 2, B1 - 0.07, 3.12 + END, B1 + 0.14)
    c.pin("CLK", 0.24 - END, B1 - 0.07, x("MN0") + LINE / 2, B1 + 0.14)
    c.pin("Q", 8.75, LOW - TRACK / 2, 9.36 + END, LOW + TRACK / 2)
