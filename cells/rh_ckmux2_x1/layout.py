from surhlatch.drawing import CNT_A, device_row, free_ring_contacts, gate_pad

SITES = 9
N_BAND = (0.48, 1.48)
P_BAND = (3.44, 5.40)

# contact rows
N_LOW, N_HIGH = 0.63, 0.97
P_ROWS = (4.15, 4.49, 4.83, 5.17)
P_SHORT = (4.81, 5.15)
P0_ROWS = (4.23, 4.57, 4.91, 5.25)

# gate pads, each 0.48 um from the next and the first 0.34 um right of the sn column
N_PAD = 1.70
P_PAD = 3.22
PAD_OFFSET = 0.34
PAD_PITCH = 0.48
# the PMOS sn pad is raised so that the S pin on T3 keeps M1.b to it
P_RAISED = 3.40

# Metal1 tracks
N_TRACK = 1.31
P_TRACK = 3.61
P0_LINK = 5.25
T1, T2, T3 = 2.10, 2.48, 2.94

# pin access points (Metal2 track x, Metal1 track y)
A1_SPOT = (1.68, 2.10)
A0_COLUMN = 2.16
Y_SPOT = (3.60, 4.20)

LINE = 0.16
HALF = LINE / 2
CAP = 0.05
PIN = 0.21
VIA_LONG = 0.145
VIA_SHORT = 0.105


def d(net, *contacts, name=None, extra=None):
    item = {"net": net, "contacts": list(contacts), "name": name}
    if extra:
        item["extra"] = extra
    return item


def g(net, width, name):
    return {"net": net, "width": width, "name": name}


def bare(net, space, name):
    return {"net": net, "contacts": [], "name": name, "space": space}


def nmos_chain():
    return [d("sn", N_LOW, name="n_sn"), g("S", 0.50, "MN0"), d("VSS", N_LOW, N_HIGH, name="n_vss0"),
            g("S", 0.74, "MN4"), bare("n1", 0.36, "n_n1"), g("A1", 0.74, "MN3"),
            d("yn", N_LOW, N_HIGH, name="n_yn"), g("A0", 0.90, "MN1"), bare("n0", 0.365, "n_n0"),
            g("sn", 0.90, "MN2"), d("VSS", N_LOW, name="n_vss1"), g("yn", 0.74, "MN5"),
            d("Y", N_LOW, N_HIGH, name="n_y", extra=(0.035, 0.0))]


# PMOS Activ sits at the top of its band, so P_TRACK runs under it
def pmos_chain():
    return [d("sn", *P_SHORT, name="p_sn"), g("S", 0.74, "MP0"), d("VDD", *P_SHORT, name="p_vdd0"),
            g("sn", 1.40, "MP2"), d("p0", *P0_ROWS, name="p_p0a"), g("S", 1.40, "MP4"),
            d("yn", *P_ROWS[:3], name="p_yn"), g("A1", 1.40, "MP3"), d("p0", *P0_ROWS, name="p_p0b"),
            g("A0", 1.40, "MP1"), d("VDD", *P_ROWS, name="p_vdd1"), g("yn", 1.40, "MP5"),
            d("Y", *P_ROWS, name="p_y", extra=(0.03, 0.0))]


class Wires:
    def __init__(self, canvas):
        self.canvas = canvas

    def box(self, x1, y1, x2, y2):
        self.canvas.box("Metal1", x1, y1, x2, y2)

    def column(self, x, y1, y2):
        self.box(x - HALF, min(y1, y2), x + HALF, max(y1, y2))

    def stack(self, x, y1, y2):
        half = CNT_A / 2
        self.column(x, min(y1, y2) - half - CAP, max(y1, y2) + half + CAP)

    def flat(self, x, y, left=CAP, right=CAP):
        half = CNT_A / 2
        self.box(x - half - left, y - half, x + half + right, y + half)

    def row(self, y, x1, x2, width=LINE):
        self.box(min(x1, x2) - HALF, y - width / 2, max(x1, x2) + HALF, y + width / 2)


def gates(canvas, items, x, pads):
    for name in ("MN4", "MN3", "MN1", "MN2", "MN5"):
        low, _ = items[name]["channel_span"]
        gate_pad(canvas, pads[name], N_PAD, x[name], 0.13, low - 0.18)

    # one S pad bridges both S fingers of the NMOS row
    low, _ = items["MN0"]["channel_span"]
    canvas.box("GatPoly", x["MN0"] - 0.065, low - 0.18, x["MN0"] + 0.065, N_PAD)
    canvas.box("GatPoly", x["MN0"] - 0.065, N_PAD - 0.15, x["MN4"] + 0.065, N_PAD + 0.15)

    for name in ("MP0", "MP2", "MP4", "MP3", "MP1", "MP5"):
        _, high = items[name]["channel_span"]
        pad_y = P_RAISED if name == "MP2" else P_PAD
        gate_pad(canvas, pads[name], pad_y, x[name], 0.13, high + 0.18)


def draw(canvas, template):
    nmos, pmos = nmos_chain(), pmos_chain()
    device_row(canvas, "n", template.side_clearance, nmos, N_BAND, "low")
    device_row(canvas, "p", template.side_clearance, pmos, P_BAND, "high")
    items = {item["name"]: item for item in nmos + pmos}
    x = {name: item["x"] for name, item in items.items()}

    order = ["MP0", "MP2", "MP4", "MP3", "MP1", "MP5"]
    pads = {name: round(x["p_sn"] + PAD_OFFSET + PAD_PITCH * index, 3) for index, name in enumerate(order)}
    # MN3's pad sits 0.015 um left of MP4's, so A0 reaches the Metal2 column at 2.16 with M1.b to A1
    pads.update({"MN4": pads["MP0"], "MN3": round(pads["MP4"] - 0.015, 3), "MN1": pads["MP3"],
                 "MN2": pads["MP1"], "MN5": pads["MP5"]})
    gates(canvas, items, x, pads)
    route(Wires(canvas), x, pads, template)

    width = SITES * template.site_width
    return width, free_ring_contacts(canvas, template, width)


def route(wires, x, pads, template):
    canvas = wires.canvas
    half = CNT_A / 2
    n_bottom = N_PAD - half - CAP
    p_top = P_PAD + half + CAP

    # supplies
    for name in ("n_vss0", "n_vss1"):
        wires.column(x[name], 0, N_LOW)
        wires.flat(x[name], N_LOW)
    wires.column(x["n_vss0"], N_LOW, N_HIGH)
    wires.flat(x["n_vss0"], N_HIGH)
    for name, rows in (("p_vdd0", P_SHORT), ("p_vdd1", P_ROWS)):
        wires.stack(x[name], rows[0], template.height)

    # sn
    column = x["p_sn"]
    wires.stack(column, N_LOW, P_SHORT[-1])
    wires.row(N_TRACK, column, pads["MN2"])
    wires.column(pads["MN2"], N_TRACK, N_PAD)
    wires.flat(pads["MN2"], N_PAD)
    wires.row(P_TRACK, column, pads["MP2"])
    wires.box(pads["MP2"] - half - CAP, P_RAISED - half, pads["MP2"] + half + CAP, P_TRACK + HALF)

    # S
    wires.column(pads["MN4"], n_bottom, p_top)
    wires.column(pads["MP4"], T3, p_top)
    canvas.pin("S", pads["MP0"] - HALF, T3 - PIN / 2, pads["MP4"] + HALF, T3 + PIN / 2)

    # A1
    wires.column(pads["MN3"], n_bottom, T2)
    wires.row(T2, pads["MN3"], pads["MP3"])
    wires.column(pads["MP3"], T2, p_top)
    spot_x, spot_y = A1_SPOT
    canvas.pin("A1", spot_x - VIA_LONG, spot_y - PIN / 2, pads["MN3"] + HALF, spot_y + PIN / 2)

    # A0
    wires.column(pads["MN1"], n_bottom, T1)
    wires.column(pads["MP1"], T1, p_top)
    canvas.pin("A0", A0_COLUMN - VIA_SHORT, T1 - PIN / 2, pads["MP1"] + HALF, T1 + PIN / 2)

    # yn
    column = pads["MN5"]
    wires.column(x["n_yn"], N_LOW - half - CAP, N_HIGH)
    wires.flat(x["n_yn"], N_HIGH)
    wires.row(N_HIGH, x["n_yn"], column)
    wires.column(column, N_HIGH, P_TRACK)
    wires.row(P_TRACK, x["p_yn"], column)
    wires.column(x["p_yn"], P_TRACK, P_ROWS[2] + half + CAP)
    canvas.label("Metal1.text", "yn", column, (T1 + T3) / 2)

    # p0
    for name in ("p_p0a", "p_p0b"):
        wires.stack(x[name], P0_ROWS[0], P0_LINK)
    wires.row(P0_LINK, x["p_p0a"], x["p_p0b"])

    # Y
    wires.stack(x["n_y"], N_LOW, N_HIGH)
    wires.stack(x["p_y"], N_LOW, P_ROWS[-1])
    spot_x, spot_y = Y_SPOT
    canvas.pin("Y", spot_x - VIA_SHORT, spot_y - VIA_LONG, spot_x + VIA_SHORT, spot_y + VIA_LONG)
