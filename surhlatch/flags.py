import klayout.db as db

from surhlatch import access, drawing
from surhlatch.access import NM

# the drawing code's copy of the kit's Via1 and Metal2 rules, which tests/test_access.py holds against the kit
VIA = access.ViaRules(
    cut=round(drawing.V1_A * NM),
    metal1=(round(drawing.V1_C * NM), round(drawing.V1_C1 * NM)),
    metal2=(round(drawing.M2_C * NM), round(drawing.M2_C1 * NM)),
    spacing=round(drawing.M2_B * NM),
    metal1_spacing=round(drawing.M1_B * NM),
    wire=round(drawing.M2_A * NM),
    table=access.SpacingTable(
        runs=(0, round(drawing.M2_E_RUN * NM)),
        widths=(0, round(drawing.M2_E_WIDTH * NM)),
        values=((round(drawing.M2_B * NM),) * 2, (round(drawing.M2_B * NM), round(drawing.M2_E * NM)))),
)
REACH = 960
SIGNALS = ("input", "output")


def _rects(region):
    rects = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            rects.append((box.left, box.bottom, box.right, box.top))
    return rects


def _labels(canvas, pins):
    found = {}
    for shape in canvas.cell.shapes(canvas.index["Metal1.text"]).each():
        if shape.is_text() and pins.get(shape.text_string) in SIGNALS:
            found.setdefault(shape.text_string, []).append(shape.text_pos)
    return found


def _candidates(own, have, width, rules, label_y):
    """Flags from a side of the pin's Metal1 to a column it misses, shortest first, then nearest the label."""
    step = int(round(rules.grid * NM))
    half = VIA.cut // 2 + VIA.metal1[0]
    end = VIA.cut // 2 + VIA.metal1[1]
    margin = VIA.metal1_spacing // 2
    options = []
    for rect in own:
        for column in access.columns(width, rules):
            if column in have or rect[0] <= column <= rect[2]:
                continue
            if column > rect[2]:
                left, right, length = rect[0], column + end, column + end - rect[2]
            else:
                left, right, length = column - end, rect[2], rect[0] - column + end
            if length > REACH or left < margin or right > width - margin:
                continue
            low = rect[1] + half
            low += -low % step
            for y in range(low, rect[3] - half + 1, step):
                options.append((length, abs(y - label_y), column, y, (left, y - half, right, y + half)))
    return sorted(options)


def widen(canvas, cell, rules):
    """Give each signal pin a Metal1 flag to one more Metal2 column until it reaches access.LEAST of them.

    A flag keeps the Metal1 spacing to other metal and, as a notch, to the pin, and the Via1 at its
    end keeps the Metal2 spacing and leaves a Metal2 wire free to the top or bottom edge. Pins that
    no flag within REACH can help are left as they are, and the access check then fails them.
    Returns the flags drawn as (pin, box in um).
    """
    outline = canvas.region("prBoundary").bbox()
    width, height = outline.width(), outline.height()
    drawn = []
    for pin, spots in sorted(_labels(canvas, cell.pins).items()):
        metal1 = canvas.region("Metal1")
        probe = db.Region()
        for spot in spots:
            probe.insert(db.Box(spot, spot).enlarged(1, 1))
        own = _rects(metal1.interacting(probe))
        others = _rects(metal1.not_interacting(probe))
        metal2 = access.Layer([], _rects(canvas.region("Metal2")), VIA.spacing)
        layer = access.Layer(own, others, VIA.metal1_spacing)
        have = {x for x, _ in access.points(layer, metal2, width, VIA, rules, height=height)}
        label_y = min(spot.y for spot in spots)
        while len(have) < access.LEAST:
            flag = None
            for _, _, column, _, box in _candidates(layer.own, have, width, rules, label_y):
                if not layer.clear(box):
                    continue
                wider = access.Layer(layer.own + [box], others, VIA.metal1_spacing)
                if access.points(wider, metal2, width, VIA, rules, only=[column], height=height):
                    flag = column, box, wider
                    break
            if flag is None:
                break
            column, box, layer = flag
            have.add(column)
            canvas.box("Metal1", *(value / NM for value in box))
            drawn.append((pin, tuple(value / NM for value in box)))
    return drawn
