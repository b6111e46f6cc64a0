import json
import os
from pathlib import Path

import pytest

from access_lefs import lef
from surhlatch import ROOT, access, drawing, flags, template

CASES = ROOT / "tests" / "cases"
RULES = template.load()
KIT = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2"
DECK_VALUES = KIT / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"

# a Metal1 track under the columns at 0.72 and 1.20
TRACK = ("Metal1", (0.50, 1.125, 1.40, 1.335))


@pytest.fixture(scope="module")
def via():
    return access.kit_rules()


def built_cells():
    import tomllib
    with open(ROOT / "signoff" / "surhlatch.toml", "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def points(path, via, pin="A"):
    macro = access.read_lef(path, "case")
    return [x for x, _ in access.access_points(macro, next(p for p in macro.pins if p.name == pin), via, RULES)]


def passes(path, via):
    return all(ok for ok, _ in access.check(path, "case", via, RULES))


# kit rules

def test_kit_rules_match_the_drc_deck(via):
    values = json.loads(DECK_VALUES.read_text())["drc_rules"]
    assert via.cut == round(values["V1_a"] * 1000)
    assert via.metal1 == (round(values["V1_c"] * 1000), round(values["V1_c1"] * 1000))
    assert via.metal2[0] == round(values["Mn_c"] * 1000)
    assert via.spacing == round(values["Mn_b"] * 1000)
    assert via.metal1_spacing == round(values["M1_b"] * 1000)
    assert via.wire == round(values["Mn_a"] * 1000)
    wide, run = round(values["Mn_e_w"] * 1000), round(values["Mn_e_cr"] * 1000)
    assert via.table.lookup(wide, 10 ** 4) == round(values["Mn_b"] * 1000)
    assert via.table.lookup(wide + 5, run) == round(values["Mn_b"] * 1000)
    assert via.table.lookup(wide + 5, run + 5) == round(values["Mn_e"] * 1000)


def test_drawing_code_uses_the_kit_via(via):
    assert via.cut == round(drawing.V1_A * 1000)
    assert via.metal1 == (round(drawing.V1_C * 1000), round(drawing.V1_C1 * 1000))
    assert via.metal2 == (round(drawing.M2_C * 1000), round(drawing.M2_C1 * 1000))
    assert via.spacing == round(drawing.M2_B * 1000)
    assert via.metal1_spacing == round(drawing.M1_B * 1000)
    assert via.wire == round(drawing.M2_A * 1000) == flags.VIA.wire


def test_drawing_code_copies_the_kit_metal2_table_below_10_um(via):
    for width in (200, 390, 395, 9995):
        for run in (0, 1000, 1005, 9995):
            assert flags.VIA.table.lookup(width, run) == via.table.lookup(width, run), (width, run)


def test_missing_kit_lef_fails(tmp_path):
    with pytest.raises(access.AccessError):
        access.kit_rules(tmp_path / "none.lef")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(access.AccessError):
        access.kit_rules()


@pytest.mark.parametrize("cut", ["ENCLOSURE BELOW 0.010 0.05 ;", "ENCLOSURE ABOVE 0.005 0.05 ;",
                                 "PARALLELRUNLENGTH 0.00    1.00    10.00"])
def test_kit_lef_without_a_rule_fails(tmp_path, cut):
    text = (KIT / access.KIT_TECH_LEF.relative_to("ihp-sg13g2")).read_text()
    assert cut in text
    path = tmp_path / "tech.lef"
    path.write_text(text.replace(cut, "", 1))
    with pytest.raises(access.AccessError):
        access.kit_rules(path)


def metal2_block(text):
    start = text.index("LAYER Metal2")
    return start, text.index("END Metal2", start)


@pytest.mark.parametrize("old, new", [("WIDTH\t\t0.20 ;", ""), ("WIDTH\t\t0.20 ;", "WIDTH\t\t0.2x ;"),
                                      ("WIDTH 0.39        0.21    0.24    0.24", "WIDTH 0.39        0.21    0.24"),
                                      ("WIDTH 0.39 ", "WIDTH 10.5 ")])
def test_kit_lef_with_a_broken_metal2_rule_fails(tmp_path, old, new):
    text = (KIT / access.KIT_TECH_LEF.relative_to("ihp-sg13g2")).read_text()
    start, end = metal2_block(text)
    block = text[start:end]
    assert old in block
    path = tmp_path / "tech.lef"
    path.write_text(text[:start] + block.replace(old, new, 1) + text[end:])
    with pytest.raises(access.AccessError):
        access.kit_rules(path)


def test_garbled_kit_lef_fails(tmp_path):
    path = tmp_path / "tech.lef"
    path.write_bytes(b"\x00\x01LAYER Via1\nENCLOSURE BELOW x y ;\nEND Via1\n")
    with pytest.raises(access.AccessError):
        access.kit_rules(path)


# the latch before and after Q was moved onto the columns

def test_latch_as_committed_before_fails_on_q(via):
    # By hand: Q's Metal1 runs from x 8.06 to 9.175, over the columns at 8.40 and 8.88. At 8.40 the
    # Metal2 landing (8.30 to 8.50) comes 0.02 um from qn's Metal2 at 8.52, and at 8.88 it overlaps
    # Q's own Metal2 at 8.93, which the LEF lists as an obstruction. D's Metal1 (x 2.36 to 2.785)
    # lies over the column at 2.64 only.
    results = dict((line.split(":")[0], ok) for ok, line in
                   access.check(CASES / "rh_latp_x1_q_off_grid.lef", "rh_latp_x1", via, RULES))
    assert results == {"rh_latp_x1 D": False, "rh_latp_x1 CLK": True, "rh_latp_x1 Q": False}
    macro = access.read_lef(CASES / "rh_latp_x1_q_off_grid.lef", "rh_latp_x1")
    pins = {pin.name: pin for pin in macro.pins}
    assert access.access_points(macro, pins["Q"], via, RULES) == []
    assert [x for x, _ in access.access_points(macro, pins["D"], via, RULES)] == [2640]


def test_latch_with_q_in_pockets_fails_on_q(via):
    # By hand: Q's track on N1 (y 1.125 to 1.335) reaches the columns at 7.44 and 7.92. Going down,
    # a wire on 7.44 (7.34 to 7.54) passes 0.09 um from qn's Metal2 at 7.63 and a wire on 7.92
    # runs into it (0.485 to 0.775). Going up, 7.44 runs into X0's Metal2 (7.22 to 7.42 from 1.92)
    # and 7.92 into qn's Metal2 at 3.235. The widest run is thus y 0.965 to 1.71 on 7.44, where the
    # corner of qn's landing at (7.63, 0.775) is 0.21 um away, and 0.985 to 3.025 on 7.92.
    path = CASES / "rh_latp_x1_q_pockets.lef"
    macro = access.read_lef(path, "rh_latp_x1")
    q = next(pin for pin in macro.pins if pin.name == "Q")
    assert [x for x, _ in access.access_points(macro, q, via, RULES, exits=False)] == [7440, 7920]
    assert access.access_points(macro, q, via, RULES) == []
    metal2 = access._layer(macro, q, "Metal2", via.spacing)
    for x, low, high in ((7440, 965, 1710), (7920, 985, 3025)):
        assert metal2.clear_run((x - 100, low, x + 100, high), via.table)
        assert not metal2.clear_run((x - 100, low - 5, x + 100, high), via.table)
        assert not metal2.clear_run((x - 100, low, x + 100, high + 5), via.table)
    results = access.check(path, "rh_latp_x1", via, RULES)
    assert dict((line.split(":")[0], ok) for ok, line in results) == {
        "rh_latp_x1 D": True, "rh_latp_x1 CLK": True, "rh_latp_x1 Q": False}
    assert results[2][1].endswith("no exit from x = 7.44, 7.92")


def test_latch_as_built_gives_q_two_columns_with_an_exit(via):
    macro = access.read_lef(ROOT / "build" / "lef" / "rh_latp_x1.lef", "rh_latp_x1")
    q = next(pin for pin in macro.pins if pin.name == "Q")
    spots = access.access_points(macro, q, via, RULES)
    assert [x for x, _ in spots] == [8880, 9360]
    metal2 = access._layer(macro, q, "Metal2", via.spacing)
    assert [access.exit_ways(metal2, x, y, macro.height, via) for x, y in spots] == [["down"], ["down"]]


@pytest.mark.parametrize("name", built_cells())
def test_every_built_cell_gives_each_signal_pin_two_columns(name, via):
    results = access.check(ROOT / "build" / "lef" / f"{name}.lef", name, via, RULES)
    assert all(ok for ok, _ in results), [line for ok, line in results if not ok]


# limits

def test_track_over_two_columns_passes(tmp_path, via):
    path = lef(tmp_path / "case.lef", {"A": ("SIGNAL", [TRACK])})
    assert points(path, via) == [720, 1200]
    assert passes(path, via)


@pytest.mark.parametrize("edge, expected", [(1.51, [720, 1200]), (1.505, [720])])
def test_metal2_spacing_limit(tmp_path, via, edge, expected):
    # the narrow Metal2 landing at 1.20 ends at 1.30, so an edge at 1.51 is exactly 0.21 um away
    path = lef(tmp_path / "case.lef", {"A": ("SIGNAL", [TRACK])}, [("Metal2", (edge, 0.5, edge + 0.2, 3.0))])
    assert points(path, via) == expected
    assert passes(path, via) is (len(expected) == 2)


@pytest.mark.parametrize("order", [0, 1])
def test_nearest_obstruction_decides_in_either_order(tmp_path, via, order):
    near = ("Metal2", (1.505, 0.5, 1.705, 3.0))
    far = ("Metal2", (0.20, 0.5, 0.40, 3.0))
    obstructions = [near, far] if order == 0 else [far, near]
    path = lef(tmp_path / "case.lef", {"A": ("SIGNAL", [TRACK])}, obstructions)
    assert points(path, via) == [720]


@pytest.mark.parametrize("edge, expected", [(1.485, [1200]), (1.48, [])])
def test_metal1_spacing_limit_where_the_landing_widens_a_stripe(tmp_path, via, edge, expected):
    # the narrow Metal1 landing on the 0.16 um stripe spans 1.095 to 1.305, 0.18 um short of 1.485
    stripe = ("Metal1", (1.12, 1.0, 1.28, 3.0))
    path = lef(tmp_path / "case.lef", {"A": ("SIGNAL", [stripe])}, [("Metal1", (edge, 0.5, edge + 0.16, 3.5))])
    assert points(path, via) == expected


@pytest.mark.parametrize("edge, clear", [(875, True), (880, False)])
def test_notch_limit_on_the_pins_own_metal(edge, clear):
    layer = access.Layer([(1120, 1000, 1280, 3000), (700, 1000, edge, 3000)], [], 180)
    assert layer.clear((1055, 1855, 1345, 2145)) is clear


@pytest.mark.parametrize("edge, expected", [(1.51, [720, 1200]), (1.505, [720])])
def test_other_pins_metal2_blocks(tmp_path, via, edge, expected):
    pins = {"A": ("SIGNAL", [TRACK]), "B": ("SIGNAL", [("Metal2", (edge, 0.5, edge + 0.2, 3.0))])}
    path = lef(tmp_path / "case.lef", pins)
    assert points(path, via) == expected


# Metal2 exits

# columns 0.72 and 1.20 over TRACK; below 1.20 a bar closes the way down, so 1.20 counts only upwards
BAR = ("Metal2", (1.05, 0.30, 1.35, 0.50))


def test_open_column_passes(tmp_path, via):
    path = lef(tmp_path / "case.lef", {"A": ("SIGNAL", [TRACK])}, [BAR])
    assert points(path, via) == [720, 1200]
    assert passes(path, via)


def test_pocketed_column_fails(tmp_path, via):
    # a second bar above 1.20, far enough from the landing that a Via1 still fits between them
    path = lef(tmp_path / "case.lef", {"A": ("SIGNAL", [TRACK])}, [BAR, ("Metal2", (1.05, 2.20, 1.35, 2.40))])
    macro = access.read_lef(path, "case")
    assert [x for x, _ in access.access_points(macro, macro.pins[0], via, RULES, exits=False)] == [720, 1200]
    assert points(path, via) == [720]
    assert not passes(path, via)


@pytest.mark.parametrize("edge, expected", [(1.51, [720, 1200]), (1.505, [720])])
def test_exit_spacing_limit(tmp_path, via, edge, expected):
    # the wire up from 1.20 ends at 1.30; the Metal2 beside it starts 0.5 um above the highest landing
    side = ("Metal2", (edge, 2.0, edge + 0.2, 5.0))
    path = lef(tmp_path / "case.lef", {"A": ("SIGNAL", [TRACK])}, [BAR, side])
    assert points(path, via) == expected


@pytest.mark.parametrize("edge, length, width, expected", [
    (1.54, 3.0, 0.40, [720, 1200]), (1.535, 3.0, 0.40, [720]),
    (1.51, 1.0, 0.40, [720, 1200]), (1.51, 1.005, 0.40, [720]),
    (1.51, 3.0, 0.39, [720, 1200]), (1.51, 3.0, 0.395, [720])])
def test_exit_spacing_to_wide_metal2(tmp_path, via, edge, length, width, expected):
    # M2.e: 0.24 um beside Metal2 wider than 0.39 um over a run longer than 1.0 um, else 0.21 um
    side = ("Metal2", (edge, 2.0, edge + width, 2.0 + length))
    path = lef(tmp_path / "case.lef", {"A": ("SIGNAL", [TRACK])}, [BAR, side])
    assert points(path, via) == expected


@pytest.mark.parametrize("order", [0, 1])
def test_either_edge_is_an_exit(tmp_path, via, order):
    # 0.72 is closed above and 1.20 below, in either order of the obstructions
    above = ("Metal2", (0.57, 2.20, 0.87, 2.40))
    obstructions = [above, BAR] if order == 0 else [BAR, above]
    path = lef(tmp_path / "case.lef", {"A": ("SIGNAL", [TRACK])}, obstructions)
    macro = access.read_lef(path, "case")
    metal2 = access._layer(macro, macro.pins[0], "Metal2", via.spacing)
    assert [access.exit_ways(metal2, x, y, macro.height, via) for x, y in access.access_points(
        macro, macro.pins[0], via, RULES)] == [["down"], ["up"]]


@pytest.mark.parametrize("gap, expected", [(0.21, [720, 1200]), (0.205, [720])])
def test_exit_keeps_the_spacing_to_the_pins_own_metal2(tmp_path, via, gap, expected):
    # same-net Metal2 beside the column still needs M2.b, as a notch of the merged shape
    own = ("Metal2", (1.30 + gap, 2.0, 1.50 + gap, 5.0))
    path = lef(tmp_path / "case.lef", {"A": ("SIGNAL", [TRACK, own])}, [BAR])
    assert points(path, via) == expected


@pytest.mark.parametrize("width, run, spacing", [(200, 5000, 210), (390, 5000, 210), (395, 5000, 240),
                                                 (400, 1000, 210), (400, 1005, 240), (400, -50, 210),
                                                 (10000, 10000, 240), (10005, 10005, 600)])
def test_spacing_table_lookup(via, width, run, spacing):
    assert via.table.lookup(width, run) == spacing


def test_diagonal_gap_is_euclidean():
    assert access.gap((0, 0, 100, 100), (250, 260, 300, 300)) == 150 ** 2 + 160 ** 2
    assert access.gap((0, 0, 100, 100), (50, 50, 300, 300)) == 0


@pytest.mark.parametrize("order", [0, 1])
def test_one_short_pin_fails_the_cell_in_either_order(tmp_path, via, order):
    good = ("A", ("SIGNAL", [TRACK]))
    short = ("B", ("SIGNAL", [("Metal1", (1.62, 3.0, 1.74, 4.0))]))
    pins = dict([good, short] if order == 0 else [short, good])
    path = lef(tmp_path / "case.lef", pins)
    results = access.check(path, "case", via, RULES)
    assert [ok for ok, line in results if line.startswith("case B")] == [False]
    assert not all(ok for ok, _ in results)


def test_supply_pins_are_not_counted(tmp_path, via):
    rail = ("Metal1", (0.0, -0.22, 2.40, 0.22))
    path = lef(tmp_path / "case.lef", {"A": ("SIGNAL", [TRACK]), "VSS": ("GROUND", [rail])})
    assert [line.split(":")[0] for _, line in access.check(path, "case", via, RULES)] == ["case A"]


# bad input

def test_missing_lef_fails(tmp_path, via):
    with pytest.raises(access.AccessError):
        access.check(tmp_path / "none.lef", "case", via, RULES)


def test_garbled_lef_fails(tmp_path, via):
    path = tmp_path / "case.lef"
    path.write_bytes(b"\x00\x06\x00\x02garbage that is no LEF")
    with pytest.raises(access.AccessError):
        access.check(path, "case", via, RULES)


def test_cut_short_lef_fails(tmp_path, via):
    text = (CASES / "rh_latp_x1_q_off_grid.lef").read_text()
    path = tmp_path / "rh_latp_x1.lef"
    path.write_text(text[:len(text) // 2])
    with pytest.raises(access.AccessError):
        access.check(path, "rh_latp_x1", via, RULES)


@pytest.mark.parametrize("old, new", [("RECT 1.070 3.650", "RECT 1.070 3.6x0"), ("USE SIGNAL ;", "FOO BAR ;"),
                                      ("END A", "END B")])
def test_unreadable_statement_fails(tmp_path, via, old, new):
    path = lef(tmp_path / "case.lef", {"A": ("SIGNAL", [("Metal1", (1.07, 3.65, 1.33, 3.91))])})
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(access.AccessError):
        access.check(path, "case", via, RULES)


def test_command_fails_on_a_missing_lef(tmp_path, capsys):
    assert access.main(["--lef-dir", str(tmp_path), "rh_latp_x1"]) == 1
    assert capsys.readouterr().out.startswith("FAIL ")


def test_command_fails_without_cells():
    assert access.main([]) == 1
