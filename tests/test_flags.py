import klayout.db as db

from surhlatch import access, flags, template
from surhlatch.cellfile import CellFile
from surhlatch.drawing import Canvas

RULES = template.load()
CELL = CellFile(name="case", generator="klayout.db", pins={"A": "input", "VSS": "ground"})


def stripe_cell(others=()):
    """An outline, a pin A on a 0.16 um stripe over the column at 1.20, and other Metal1 boxes."""
    canvas = Canvas("case")
    canvas.box("prBoundary", 0, 0, 2.40, 5.88)
    canvas.pin("A", 1.12, 1.50, 1.28, 3.50)
    for box in others:
        canvas.box("Metal1", *box)
    return canvas


def columns(canvas):
    metal1 = canvas.region("Metal1")
    probe = db.Region(db.Box(1199, 2499, 1201, 2501))
    layer = access.Layer(flags._rects(metal1.interacting(probe)), flags._rects(metal1.not_interacting(probe)),
                         flags.VIA.metal1_spacing)
    metal2 = access.Layer([], [], flags.VIA.spacing)
    return [x for x, _ in access.points(layer, metal2, 2400, flags.VIA, RULES)]


def test_single_column_pin_gets_one_flag():
    canvas = stripe_cell()
    assert columns(canvas) == [1200]
    drawn = flags.widen(canvas, CELL, RULES)
    assert len(drawn) == 1
    assert columns(canvas) == [720, 1200]


def test_flag_keeps_the_metal1_spacing():
    # other Metal1 left of the stripe leaves the flag to 1.68 only
    canvas = stripe_cell([(0.40, 1.0, 0.80, 4.0)])
    drawn = flags.widen(canvas, CELL, RULES)
    assert [box[2] for _, box in drawn] == [1.825]
    assert canvas.region("Metal1").space_check(180).is_empty()


def test_no_room_leaves_the_pin_alone():
    canvas = stripe_cell([(0.40, 1.0, 0.80, 4.0), (1.60, 1.0, 2.00, 4.0)])
    assert flags.widen(canvas, CELL, RULES) == []
    assert columns(canvas) == [1200]


def test_pin_with_two_columns_is_left_alone():
    canvas = Canvas("case")
    canvas.box("prBoundary", 0, 0, 2.40, 5.88)
    canvas.pin("A", 0.50, 1.125, 1.40, 1.335)
    assert flags.widen(canvas, CELL, RULES) == []


def test_flag_spacing_limit():
    # a flag to 0.72 ends at 0.575, so Metal1 ending at 0.395 is exactly M1.b away
    inside = stripe_cell([(0.10, 1.0, 0.395, 4.0)])
    assert [box[0] for _, box in flags.widen(inside, CELL, RULES)] == [0.575]
    past = stripe_cell([(0.10, 1.0, 0.40, 4.0)])
    assert [box[2] for _, box in flags.widen(past, CELL, RULES)] == [1.825]


def test_flag_skips_a_column_that_no_wire_leaves():
    # Metal2 above and below the column at 0.72 leaves a Via1 room but no way out, so the flag goes right
    canvas = stripe_cell()
    for box in ((0.57, 0.30, 0.87, 0.50), (0.57, 4.50, 0.87, 4.70)):
        canvas.box("Metal2", *box)
    drawn = flags.widen(canvas, CELL, RULES)
    assert [box[2] for _, box in drawn] == [1.825]


def test_flag_takes_the_nearer_column_when_it_has_a_way_out():
    canvas = stripe_cell()
    canvas.box("Metal2", 0.57, 0.30, 0.87, 0.50)
    drawn = flags.widen(canvas, CELL, RULES)
    assert [box[0] for _, box in drawn] == [0.575]
