from pathlib import Path

import klayout.db as db
import pytest

from surhlatch import ROOT, cellfile
from surhlatch.characterise import (CharacteriseError, conditions, latch, leakage, liberty, logic, run, search,
                                    spice, tables)
from surhlatch.characterise.combinational import arc_deck
from surhlatch.characterise.conditions import Corner, Kit

SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
TYPICAL = Corner(name="typ_1p20V_25C", process="tt", vdd=1.2, temp=25.0)
INVERTER = ROOT / "build" / "extracted" / "rh_inv_x1.spice"


@pytest.fixture
def kit():
    thresholds = {f"{kind}_threshold_pct_{edge}": value for kind, value in
                  (("input", 50), ("output", 50), ("slew_lower", 20), ("slew_upper", 80))
                  for edge in ("rise", "fall")}
    thresholds["slew_derate_from_library"] = 1.0
    units = {"time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1uA", "leakage_power_unit": "1pW",
             "pulling_resistance_unit": "1kohm", "capacitive_load_unit": (1.0, "pf")}
    scale = {"time": 1e-9, "voltage": 1.0, "capacitance": 1e-12, "leakage": 1e-12, "energy": 1e-12}
    return Kit(path=Path("made-up"), slews=SLEWS, loads=LOADS, thresholds=thresholds, units=units,
               scale=scale, nom_process=1.0)


# table range

@pytest.mark.parametrize("slew, load", [
    (SLEWS[0] * 0.999, LOADS[0]), (SLEWS[-1] * 1.001, LOADS[0]),
    (SLEWS[0], LOADS[0] * 0.999), (SLEWS[0], LOADS[-1] * 1.001),
])
def test_point_outside_the_table_is_refused(slew, load):
    with pytest.raises(CharacteriseError, match="outside the table"):
        tables.check_point(SLEWS, LOADS, slew, load)


def test_table_ends_are_inside():
    tables.check_point(SLEWS, LOADS, SLEWS[0], LOADS[0])
    tables.check_point(SLEWS, LOADS, SLEWS[-1], LOADS[-1])


def test_arc_deck_refuses_a_load_outside_the_table(kit):
    cell = cellfile.read("rh_inv_x1")
    netlist = spice.Netlist(path=INVERTER, cell="rh_inv_x1", ports=["A", "Y", "VDD", "VSS"], devices=2,
                            digest="")
    arc = logic.combinational_arcs(cell)[0]
    with pytest.raises(CharacteriseError, match="load 0.31 pF lies outside"):
        arc_deck(cell, netlist, TYPICAL, kit, arc, arc.side_states[0], SLEWS[0], [0.31], "case")


# picks

@pytest.mark.parametrize("order", [1, -1])
def test_slowest_side_state_is_kept_with_its_slew(order):
    fast = {"delay": 0.10, "transition": 0.30, "energy": 2.0, "state": "fast"}
    slow = {"delay": 0.12, "transition": 0.20, "energy": 1.0, "state": "slow"}
    picked = tables.slowest([fast, slow][::order])
    assert picked["state"] == "slow"
    assert picked["transition"] == 0.20


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_leakage_is_kept(order):
    low, high = {"when": "A", "leakage": 40.0}, {"when": "A", "leakage": 41.0}
    assert tables.greatest([low, high][::order]) is high


@pytest.mark.parametrize("order", [1, -1])
def test_arc_tables_pick_per_point(kit, order):
    cell = cellfile.CellFile(name="mux", generator="lclayout", function="(A0&!S)|(A1&S)",
                             pins={"A0": "input", "A1": "input", "S": "input", "Y": "output"})
    arc = next(arc for arc in logic.combinational_arcs(cell) if arc.related == "S")
    first, second = arc.side_states[::order]

    def entries(base):
        return [{edge: {"delay": base + column, "transition": base, "energy": base}
                 for edge in ("rise", "fall")} for column in range(7)]

    reduced = {}
    for slew in SLEWS:
        reduced[(first.label(), slew)] = entries(1.0)
        reduced[(second.label(), slew)] = entries(2.0)
    reduced[(first.label(), SLEWS[3])][3]["rise"] = {"delay": 9.0, "transition": 7.0, "energy": 5.0}
    found = run.arc_tables(arc, reduced, kit)
    assert found["cell_rise"][3][3] == 9.0
    assert found["rise_transition"][3][3] == 7.0
    assert found["rise_power"][3][3] == 5.0
    assert found["cell_rise"][3][4] == 6.0
    assert found["fall_transition"][3][3] == 2.0


@pytest.mark.parametrize("order", [1, -1])
def test_leakage_keeps_the_greatest_state_of_each_when(kit, order):
    values = [-10e-12, -12e-12][::order]
    deck = spice.Deck(title="case", context="case", netlist=None, corner=TYPICAL, sources={})
    deck.plan = {"kind": "leakage", "states": [{"when": "D", "voltages": {"VDD": 1.0}}, {"when": "D", "voltages": {"VDD": 1.0}}]}
    results = [{"currentVDD_0": values[0]}, {"currentVDD_1": values[1]}]
    picked = leakage.reduce(deck, results, kit)
    assert [state["when"] for state in picked] == ["D"]
    assert picked[0]["leakage"] == pytest.approx(12.0)


def test_senses_come_from_the_function():
    cell = cellfile.CellFile(name="mux", generator="lclayout", function="(A0&!S)|(A1&S)",
                             pins={"A0": "input", "A1": "input", "S": "input", "Y": "output"})
    senses = {arc.related: arc.sense for arc in logic.combinational_arcs(cell)}
    assert senses == {"A0": logic.POSITIVE, "A1": logic.POSITIVE, "S": logic.NON_UNATE}
    assert logic.combinational_arcs(cellfile.read("rh_inv_x1"))[0].sense == logic.NEGATIVE


# netlists and ngspice

def test_missing_netlist_stops_the_run(tmp_path):
    with pytest.raises(CharacteriseError, match=r"rh_inv_x1: extracted netlist .* not found"):
        run.characterise("rh_inv_x1", TYPICAL, jobs=1, build=tmp_path)


@pytest.mark.parametrize("text, message", [
    ("", "0 .subckt lines"),
    (".subckt rh_inv_x1 A Y VDD VSS\nX0 VDD A Y VDD sg13_lv_pmos w=1.12u l=0.13u\n", "no .ends"),
    (".subckt rh_inv_x1 A Y VDD\n.ends rh_inv_x1\n", "has ports"),
    (".subckt rh_inv_x1 A Y VDD VSS\n&&& 0.5u\n.ends rh_inv_x1\n", "garbled at"),
])
def test_garbled_netlist_stops_the_run(tmp_path, text, message):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "rh_inv_x1.spice").write_text(text)
    with pytest.raises(CharacteriseError, match=message):
        run.characterise("rh_inv_x1", TYPICAL, jobs=1, build=tmp_path)


def point_deck(netlist, corner, figure, measure):
    deck = spice.Deck(title="case", context="case at typ, slew 0.0186 ns", netlist=netlist, corner=corner,
                      sources={"A": "pwl(0 0 1n 0 1.1n 1.2)", "VDD": "dc 1.2", "VSS": "dc 0"},
                      loads={"Y": 1e-15})
    deck.points.append(spice.Point(label="load 0.001 pF",
                                   commands=["tran 10p 2n", f"meas tran {figure} {measure}"], figures=[figure]))
    return deck


def test_failed_measurement_names_the_point(tmp_path):
    cell = cellfile.read("rh_inv_x1")
    netlist = spice.read_netlist(INVERTER, cell)
    deck = point_deck(netlist, TYPICAL, "late", "when v(Y)=0.6 td=1.5n rise=1")
    with pytest.raises(CharacteriseError, match="case at typ, slew 0.0186 ns, load 0.001 pF: measurement late failed"):
        spice.run(deck, tmp_path / "deck")


def test_measurement_that_works_is_read(tmp_path):
    cell = cellfile.read("rh_inv_x1")
    netlist = spice.read_netlist(INVERTER, cell)
    deck = point_deck(netlist, TYPICAL, "fall", "when v(Y)=0.6 fall=1")
    [values] = spice.run(deck, tmp_path / "deck")
    assert 1.0e-9 < values["fall"] < 1.3e-9


def test_ngspice_error_stops_the_run(tmp_path):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "rh_inv_x1.spice").write_text(
        ".subckt rh_inv_x1 A Y VDD VSS\nX0 Y A VSS VSS nokit_nmos w=0.74u l=0.13u\n.ends rh_inv_x1\n")
    with pytest.raises(CharacteriseError, match="rh_inv_x1 at typ_1p20V_25C"):
        run.characterise("rh_inv_x1", TYPICAL, jobs=2, build=tmp_path)


@pytest.mark.parametrize("stdout, stderr, code", [
    ("", "", 0),
    ("late = \n", "Error: measure late : out of interval\n", 0),
    ("late = nan\n", "", 0),
    ("late = 1e-9\n", "Error on line 3\n", 0),
    ("late = 1e-9\n", "", 1),
])
def test_output_of_a_failed_run_is_refused(tmp_path, stdout, stderr, code):
    deck = spice.Deck(title="case", context="case", netlist=None, corner=TYPICAL, sources={})
    deck.points.append(spice.Point(label="point 0", commands=[], figures=["late"]))
    with pytest.raises(CharacteriseError):
        spice.figures(deck, code, stdout, stderr, tmp_path)


# liberty writer

def result(table):
    return {"cell": "case", "corner": {"name": TYPICAL.name}, "slews": list(SLEWS), "loads": list(LOADS),
            "cell_leakage_power": 1.0, "leakage_power": [{"when": "!A", "value": 1.0}],
            "pins": {"A": {"direction": "input", "capacitance": 0.003, "rise_capacitance": 0.003,
                           "fall_capacitance": 0.003, "rise_capacitance_range": [0.003, 0.003],
                           "fall_capacitance_range": [0.003, 0.003]},
                     "Y": {"direction": "output", "function": "!A"}},
            "arcs": [{"related": "A", "pin": "Y", "kind": "combinational", "sense": "negative_unate",
                      **{name: table for name in liberty.TABLE_NAMES + liberty.POWER_NAMES}}]}


def test_writer_takes_a_full_table(kit):
    text = liberty.library(TYPICAL, kit, [result([[0.1] * 7 for _ in range(7)])], {"case": 14.112})
    assert text.startswith(liberty.HEADER + "\n")
    assert "area : 14.112;" in text


@pytest.mark.parametrize("table", [
    [[0.1] * 7 for _ in range(6)],
    [[0.1] * 7 for _ in range(8)],
    [[0.1] * 7 for _ in range(6)] + [[0.1] * 6],
])
def test_writer_refuses_a_table_that_is_not_7_by_7(kit, table):
    with pytest.raises(CharacteriseError, match="not 7 by 7"):
        liberty.library(TYPICAL, kit, [result(table)], {"case": 14.112})


@pytest.mark.parametrize("areas", [{}, {"case": 0.0}, {"case": None}])
def test_writer_refuses_a_cell_with_no_area(kit, areas):
    with pytest.raises(CharacteriseError, match="case: no area"):
        liberty.library(TYPICAL, kit, [result([[0.1] * 7 for _ in range(7)])], areas)


def test_area_needs_a_boundary(tmp_path):
    (tmp_path / "gds").mkdir()
    with pytest.raises(CharacteriseError, match="not found"):
        liberty.area("case", tmp_path)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 2400, 5880))
    layout.write(str(tmp_path / "gds" / "case.gds"))
    with pytest.raises(CharacteriseError, match="no prBoundary"):
        liberty.area("case", tmp_path)
    cell.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, 2400, 5880))
    layout.write(str(tmp_path / "gds" / "case.gds"))
    assert liberty.area("case", tmp_path) == pytest.approx(2.4 * 5.88)


def test_corners_come_from_the_limits_file(tmp_path):
    names = [corner.name for corner in conditions.corners()]
    assert names == ["typ_1p20V_25C", "slow_1p08V_125C"]
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "case"\nvdd = 1.2\n')
    with pytest.raises(CharacteriseError, match="lacks process, temp"):
        conditions.corners(tmp_path / "limits.toml")


# latches

LATCH_PINS = {"D": "input", "CLK": "input", "Q": "output", "VDD": "power", "VSS": "ground"}


def latch_cell(enable="CLK", data="D", pins=None):
    return cellfile.CellFile(name="case_lat", generator="klayout.db", pins=dict(pins or LATCH_PINS),
                             latch={"enable": enable, "data_in": data})


def test_boundary_is_found_to_a_picosecond():
    found = search.bisect(lambda value: value >= 0.1234, -1.024, 1.024, "case")
    assert 0.1234 <= found.value <= 0.1244
    assert found.failing < 0.1234
    assert found.steps <= search.STEPS


@pytest.mark.parametrize("oracle, end", [(lambda value: True, "lower end"), (lambda value: False, "upper end")])
def test_bracket_without_a_boundary_stops_the_search(oracle, end):
    with pytest.raises(CharacteriseError, match=f"case setup_falling at D slew 0.0186 ns: .*no pass/fail boundary "
                                                f".*{end}"):
        search.bisect(oracle, -1.0, 1.0, "case setup_falling at D slew 0.0186 ns")


def test_search_that_does_not_converge_in_12_steps_stops():
    search.bisect(lambda value: value >= 0.3, 0.0, 4.096, "case")
    with pytest.raises(CharacteriseError, match="case: the search did not converge to 1 ps in 12 steps"):
        search.bisect(lambda value: value >= 0.3, 0.0, 4.097, "case")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pulse_width_is_the_greatest(order):
    write1, write0 = {"value": 0.078, "writes": 1}, {"value": 0.059, "writes": 0}
    assert search.worst([write1, write0][::order]) is write1


@pytest.mark.parametrize("order", [1, -1])
def test_constraint_table_keeps_the_worse_pulse_width(kit, order):
    owner = latch.read_latch(latch_cell())
    found = {}
    for constraint in latch.CONSTRAINTS:
        for point, _ in latch.constraint_grid(constraint):
            found[(constraint.name, point)] = search.Boundary(value=0.01, failing=0.0, steps=1)
    high, low = [(0.2, 0.1), (0.1, 0.2)][::order][0]
    found[("pulse_write1", (0,))] = search.Boundary(value=high, failing=0.0, steps=1)
    found[("pulse_write0", (0,))] = search.Boundary(value=low, failing=0.0, steps=1)
    found[("pulse_write1", (1,))] = search.Boundary(value=3.0, failing=0.0, steps=1)
    found[("pulse_write0", (1,))] = search.Boundary(value=3.5, failing=0.0, steps=1)
    tables = run.constraint_tables(owner, found, kit)
    pulse = next(table for table in tables if table["kind"] == "min_pulse_width")
    assert pulse["rise_constraint"] == [0.2, 3.5]
    assert [table["kind"] for table in tables[:2]] == ["setup_falling", "hold_falling"]


def test_leakage_states_leave_out_what_cannot_be_held():
    states = [leakage.when(state) for state in latch.leakage_states(latch_cell(), latch.read_latch(latch_cell()))]
    assert states == ["!D&!CLK&!Q", "!D&!CLK&Q", "!D&CLK&!Q", "D&!CLK&!Q", "D&!CLK&Q", "D&CLK&Q"]
    cell = latch_cell(enable="!CLKN", pins={"D": "input", "CLKN": "input", "Q": "output"})
    states = [leakage.when(state) for state in latch.leakage_states(cell, latch.read_latch(cell))]
    assert "!D&!CLKN&Q" not in states and "D&!CLKN&!Q" not in states
    assert len(states) == 6


def test_enable_level_and_edges_come_from_the_cell_file():
    high = latch.read_latch(latch_cell())
    assert (high.enable, high.active, high.opening_type, high.closing) == ("CLK", 1, "rising_edge", "falling")
    low = latch.read_latch(latch_cell(enable="!CLKN", pins={"D": "input", "CLKN": "input", "Q": "output"}))
    assert (low.enable, low.active, low.opening_type, low.closing) == ("CLKN", 0, "falling_edge", "rising")
    senses = {arc.related: (arc.kind, arc.sense) for arc in latch.latch_arcs(low)}
    assert senses == {"D": ("combinational", logic.POSITIVE), "CLKN": ("falling_edge", logic.NON_UNATE)}


@pytest.mark.parametrize("enable, data, message", [
    ("GATE", "D", "latch enable 'GATE' is no input pin"),
    ("!GATE", "D", "latch enable '!GATE' is no input pin"),
    ("CLK&D", "D", "latch enable 'CLK&D' is no input pin"),
    ("Q", "D", "latch enable 'Q' is no input pin"),
    ("CLK", "CLK", "latch data_in 'CLK' is no input pin other than the enable"),
    ("CLK", "E", "latch data_in 'E' is no input pin"),
])
def test_enable_or_data_that_is_no_pin_fails(enable, data, message):
    with pytest.raises(CharacteriseError, match=message):
        latch.read_latch(latch_cell(enable=enable, data=data))


def test_latch_with_an_input_of_no_role_fails():
    cell = latch_cell(pins={**LATCH_PINS, "RN": "input"})
    with pytest.raises(CharacteriseError, match=r"inputs \['RN'\] are neither enable nor data_in"):
        latch.read_latch(cell)


def test_capture_is_judged_within_a_tenth_of_vdd():
    assert latch.passes({"low": 1.081, "high": 1.2}, 1, 1.2)
    assert not latch.passes({"low": 1.079, "high": 1.2}, 1, 1.2)
    assert latch.passes({"low": 0.0, "high": 0.119}, 0, 1.2)
    assert not latch.passes({"low": 0.0, "high": 0.121}, 0, 1.2)


# setup and hold

def shape(before, after, edge=1.0, stop=4.0):
    return latch.Layout(enable=[], data=[], stop=stop, judge=3.0, initial=before, target=after, step=0.01,
                        edge=edge, before=before, after=after)


def rising(middle, reached, dip=None, start=0.0, stop=4.0):
    trace = [(start, 0.0), (middle, 0.6), (reached, 1.08), (reached + 0.1, 1.2)]
    if dip is not None:
        trace += [(reached + 0.5, dip), (reached + 0.6, 1.2)]
    return trace + [(stop, 1.2)]


def test_crossing_is_interpolated_and_starts_where_told():
    trace = [(0.0, 0.0), (1.0, 1.0), (2.0, 0.0), (3.0, 1.0)]
    assert latch.crossing(trace, 0.25, True, 0.0) == pytest.approx(0.25)
    assert latch.crossing(trace, 0.25, False, 1.0) == pytest.approx(1.75)
    assert latch.crossing(trace, 0.25, True, 1.5) == pytest.approx(2.25)
    assert latch.crossing(trace, 2.0, True, 0.0) is None


@pytest.mark.parametrize("delay, passed", [(0.2199, True), (0.2201, False)])
def test_output_that_changes_may_come_a_tenth_late(delay, passed):
    found = latch.judge(rising(1.0 + delay, 1.3), 1.2, shape(0, 1), 0.0, limit=latch.Late(1.1 * 0.2, 0.5))
    assert found[0] is passed
    assert found[1]["delay_ns"] == pytest.approx(delay)
    assert found[1]["reach_ns"] == pytest.approx(0.3)


@pytest.mark.parametrize("dip, passed", [(1.081, True), (1.079, False)])
def test_output_that_changes_must_stay_near_its_new_rail(dip, passed):
    assert latch.judge(rising(1.1, 1.3, dip=dip), 1.2, shape(0, 1), 0.0, limit=latch.Late(0.5, 0.35))[0] is passed


@pytest.mark.parametrize("reach, passed", [(0.285, False), (0.295, True)])
def test_output_that_changes_must_be_near_its_rail_a_tenth_after_early_data(reach, passed):
    # within a tenth of VDD from 1.3 ns, 0.3 ns after the edge; the sample at 1.29 ns is 0.13 V off
    trace = [(0.0, 0.0), (1.1, 0.6), (1.29, 1.07), (1.3, 1.08), (1.4, 1.2), (4.0, 1.2)]
    assert latch.judge(trace, 1.2, shape(0, 1), 0.0, limit=latch.Late(0.5, reach))[0] is passed


def test_early_data_is_held_from_where_the_output_first_comes_near():
    trace = [(0.0, 0.0), (1.1, 0.6), (1.29, 1.07), (1.3, 1.08), (1.4, 1.2), (4.0, 1.2)]
    passed, found = latch.judge(trace, 1.2, shape(0, 1), 0.0)
    assert passed and found["excursion_v"] == pytest.approx(0.12)


def test_output_is_timed_at_its_last_pass_through_half_swing():
    trace = [(0.0, 0.0), (1.1, 0.7), (1.2, 0.5), (1.3, 0.7), (1.4, 1.2), (4.0, 1.2)]
    passed, found = latch.judge(trace, 1.2, shape(0, 1), 0.0, limit=latch.Late(0.5, 0.5))
    assert passed and found["delay_ns"] == pytest.approx(1.25 - 1.0)


def test_output_that_never_reaches_its_rail_fails():
    trace = [(0.0, 0.0), (1.1, 0.6), (1.3, 1.0), (4.0, 1.0)]
    assert latch.judge(trace, 1.2, shape(0, 1), 0.0, limit=latch.Late(0.5, 0.5)) == (False, {"delay_ns": None})
    assert latch.judge([(0.0, 0.0), (4.0, 0.0)], 1.2, shape(0, 1), 0.0)[0] is False


def test_output_that_ends_off_its_rail_fails():
    trace = [(0.0, 0.0), (1.1, 0.6), (1.3, 1.2), (3.0, 1.2), (3.5, 0.9), (4.0, 0.9)]
    assert latch.judge(trace, 1.2, shape(0, 1), 0.0) == (False, {"delay_ns": None})


def test_falling_output_is_timed_at_half_swing():
    trace = [(0.0, 1.2), (1.15, 0.6), (1.2, 0.12), (4.0, 0.0)]
    passed, found = latch.judge(trace, 1.2, shape(1, 0), 0.0, limit=latch.Late(0.16, 0.5))
    assert passed and found["delay_ns"] == pytest.approx(0.15)
    assert latch.judge(trace, 1.2, shape(1, 0), 0.0, limit=latch.Late(0.14, 0.5))[0] is False


@pytest.mark.parametrize("level, peak, passed", [(0, 0.119, True), (0, 0.121, False),
                                                 (1, 1.081, True), (1, 1.079, False)])
def test_output_that_keeps_its_level_may_move_a_tenth_of_vdd(level, peak, passed):
    trace = [(0.0, 1.2 * level), (2.0, peak), (4.0, 1.2 * level)]
    assert latch.judge(trace, 1.2, shape(level, level), 0.0)[0] is passed


@pytest.mark.parametrize("first, second", [(0.05, 0.13), (0.13, 0.05)])
def test_largest_excursion_is_the_one_judged(first, second):
    trace = [(0.0, 0.0), (1.0, first), (2.0, 0.0), (3.0, second), (3.5, 0.0)]
    passed, found = latch.judge(trace, 1.2, shape(0, 0), 0.0)
    assert not passed and found["excursion_v"] == pytest.approx(0.13)


def test_excursion_before_the_start_or_after_the_stop_is_not_judged():
    trace = [(0.0, 0.5), (0.5, 0.0), (4.0, 0.0), (4.5, 0.5)]
    assert latch.judge(trace, 1.2, shape(0, 0), 0.5)[0] is True
    with pytest.raises(CharacteriseError, match="no output samples"):
        latch.judge(trace, 1.2, shape(0, 0, stop=0.2), 0.3)


@pytest.mark.parametrize("text, message", [(None, "no output trace"), ("", "is empty"),
                                           ("1e-9 0.5\n2e-9 nan-ish\n", "unreadable line"),
                                           ("1e-9\n", "unreadable line")])
def test_missing_or_garbled_trace_stops_the_run(tmp_path, text, message):
    path = tmp_path / "trace.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CharacteriseError, match=message):
        latch.read_trace(path, "case")


def test_trace_is_read_in_columns(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(" 0.00000000e+00  1.20000000e+00 \n 1.00000000e-10  1.10000000e+00 \n")
    assert latch.read_trace(path, "case") == [(0.0, 1.2), (1e-10, 1.1)]


@pytest.mark.parametrize("levels, unsettled", [({"X0": 0.119, "X1": 1.2}, []), ({"X0": 0.121, "X1": 1.2}, ["X0"]),
                                               ({"X0": 0.0, "X1": 1.081}, []), ({"X0": 0.0, "X1": 1.079}, ["X1"]),
                                               ({"X0": 0.6, "X1": 0.6}, ["X0", "X1"])])
def test_storage_must_end_within_a_tenth_of_vdd_of_a_rail(levels, unsettled):
    owner = latch.Latch(cell="case", enable="CLK", active=1, data="D", output="Q", expression="CLK",
                        storage=("X0", "X1"))
    assert latch.unsettled_nodes(owner, levels, 1.2) == unsettled


def test_the_latch_reads_its_storage_from_the_cell_file():
    cell = latch_cell()
    cell.storage = ["X0", "X1", "X2", "X3"]
    assert latch.read_latch(cell).storage == ("X0", "X1", "X2", "X3")


@pytest.mark.parametrize("keeps, value", [(True, 0.102), (False, 0.1)])
def test_a_kept_level_stands_two_picoseconds_beyond_its_least_passing_value(keeps, value):
    found = latch.guarded(search.Boundary(value=0.1, failing=0.099, steps=9), keeps)
    assert found.value == pytest.approx(value)
    assert found.failing == pytest.approx(0.099)


def test_early_data_ends_a_nanosecond_before_the_clock_edge(kit):
    # ramps of 0.0186 / 0.6 and 2.5074 / 0.6 ns, half of each between the two centres
    assert latch.early(kit, SLEWS[0], SLEWS[-1]) == pytest.approx((0.031 + 4.179) / 2 + 1.0)


@pytest.mark.parametrize("check, value, before, after", [("setup", 1, 0, 1), ("setup", 0, 1, 0),
                                                         ("hold", 1, 0, 0), ("hold", 0, 1, 1)])
def test_latch_delay_runs_from_d(kit, check, value, before, after):
    owner = latch.read_latch(latch_cell())
    found = latch.layout(latch.Constraint(check, value), owner, kit, 1.2, SLEWS[0], SLEWS[0], -0.2, 0.2, 0.1)
    assert (found.before, found.after) == (before, after)
    change = found.data[1][0] + SLEWS[0] / 0.6 / 2
    assert found.edge == pytest.approx(change)
    assert found.enable[1][0] + SLEWS[0] / 0.6 / 2 - change == pytest.approx(0.1 if check == "setup" else -0.1)


@pytest.mark.parametrize("check, value, after", [("setup", 1, 1), ("setup", 0, 0), ("hold", 1, 0), ("hold", 0, 1)])
def test_gate_delay_runs_from_the_clock_edge(kit, check, value, after):
    owner = latch.read_latch(gate_cell())
    found = latch.layout(latch.Constraint(check, value), owner, kit, 1.2, SLEWS[0], SLEWS[0], -0.2, 0.2, 0.1)
    assert (found.before, found.after) == (0, after)
    assert found.edge == pytest.approx(found.enable[1][0] + SLEWS[0] / 0.6 / 2)
    assert [level for _, level in found.enable] == [0.0, 0.0, 1.2]


def test_pulse_narrower_than_its_ramps_is_a_triangle(kit):
    owner = latch.read_latch(latch_cell())
    shape = latch.layout(latch.Constraint("pulse", 1), owner, kit, 1.2, SLEWS[-1], SLEWS[-1], 0.0, 5.0, 1.0)
    ramp = SLEWS[-1] / 0.6
    times = [time for time, _ in shape.enable]
    assert times == sorted(times)
    apex = max(level for _, level in shape.enable[3:])
    assert apex == pytest.approx(1.2 * (1.0 + ramp) / (2 * ramp))


def latch_result(table):
    data = result(table)
    data["pins"]["D"] = dict(data["pins"].pop("A"))
    data["pins"]["CLK"] = dict(data["pins"]["D"], clock=True,
                               internal_power={"rise_power": [0.01] * 7, "fall_power": [0.02] * 7})
    data["pins"]["Y"]["function"] = "IQ"
    data["arcs"][0]["related"] = "D"
    data["latch"] = {"enable": "CLK", "data_in": "D"}
    data["constraint_slews"] = [SLEWS[0], SLEWS[-1]]
    data["constraints"] = [
        {"pin": "D", "related": "CLK", "kind": "setup_falling", "rise_constraint": [[0.1, 0.2], [0.3, 0.4]],
         "fall_constraint": [[0.1, 0.2], [0.3, 0.4]]},
        {"pin": "CLK", "related": "CLK", "kind": "min_pulse_width", "rise_constraint": [0.08, 2.0]}]
    return data


def test_writer_gives_the_latch_group_and_constraints(kit):
    text = liberty.library(TYPICAL, kit, [latch_result([[0.1] * 7 for _ in range(7)])], {"case": 14.112})
    assert 'latch ("IQ", "IQN") {\n      enable : "CLK";\n      data_in : "D";' in text
    assert "timing_type : setup_falling;" in text and "timing_type : min_pulse_width;" in text
    assert 'values ("0.1, 0.2", "0.3, 0.4");' in text
    assert "clock : true;" in text
    assert liberty.NOTE in text


@pytest.mark.parametrize("table", [[[0.1, 0.2]], [[0.1, 0.2], [0.3]], [[0.1, 0.2, 0.3], [0.1, 0.2, 0.3]]])
def test_writer_refuses_a_constraint_that_is_not_2_by_2(kit, table):
    data = latch_result([[0.1] * 7 for _ in range(7)])
    data["constraints"][0]["fall_constraint"] = table
    with pytest.raises(CharacteriseError, match="fall_constraint does not fit its index"):
        liberty.library(TYPICAL, kit, [data], {"case": 14.112})


def test_session_answers_each_point_and_names_a_failed_one(tmp_path):
    cell = cellfile.read("rh_inv_x1")
    netlist = spice.read_netlist(INVERTER, cell)
    deck = point_deck(netlist, TYPICAL, "fall", "")
    early = ["alter @v_a[pwl] = [ 0 0 0.5n 0 0.51n 1.2 ]", "tran 10p 2n", "meas tran fall when v(Y)=0.6 fall=1"]
    late = ["alter @v_a[pwl] = [ 0 0 1.5n 0 1.51n 1.2 ]", "tran 10p 1.2n", "meas tran late when v(Y)=0.6 fall=1"]
    with spice.Session(deck, tmp_path / "session") as session:
        first = session.ask(spice.Point(label="trial 0", commands=early, figures=["fall"]))
        assert 0.5e-9 < first["fall"] < 0.6e-9
        with pytest.raises(CharacteriseError, match="case at typ, slew 0.0186 ns, trial 1: measurement late failed"):
            session.ask(spice.Point(label="trial 1", commands=late, figures=["late"]))


# clock gates

GATE_PINS = {"CLK": "input", "E": "input", "GCLK": "output", "VDD": "power", "VSS": "ground"}


def gate_cell(enable="!CLK", data="E", function="(CLK * IQ)", pins=None):
    return cellfile.CellFile(name="case_icg", generator="klayout.db", pins=dict(pins or GATE_PINS),
                             function=function, latch={"enable": enable, "data_in": data})


def test_clock_gate_is_read_from_its_function():
    owner = latch.read_latch(gate_cell())
    assert (owner.enable, owner.active, owner.data, owner.gate) == ("CLK", 0, "E", "latch_posedge")
    assert owner.closing == "rising"
    assert [owner.output_level(clock, stored) for clock in (0, 1) for stored in (0, 1)] == [0, 0, 0, 1]
    [arc] = latch.latch_arcs(owner)
    assert (arc.related, arc.pin, arc.kind, arc.sense) == ("CLK", "GCLK", "combinational", logic.POSITIVE)
    assert arc.side_states[0].levels == (("E", 1),)
    assert latch.GATE_PULSE in latch.constraints(owner)
    assert latch.GATE_PULSE not in latch.constraints(latch.read_latch(latch_cell()))


@pytest.mark.parametrize("enable, function", [("CLK", "(CLK * IQ)"), ("!CLK", "(CLK + IQ)"), ("!CLK", "(E * IQ)")])
def test_function_that_is_no_latch_or_clock_gate_fails(enable, function):
    with pytest.raises(CharacteriseError, match="is neither the latch state IQ"):
        latch.read_latch(gate_cell(enable=enable, function=function))


@pytest.mark.parametrize("pins, data, message", [
    ({"E": "input", "GCLK": "output"}, "E", "latch enable '!CLK' is no input pin"),
    ({"CLK": "input", "GCLK": "output"}, "E", "latch data_in 'E' is no input pin"),
])
def test_clock_gate_with_a_missing_pin_fails(pins, data, message):
    with pytest.raises(CharacteriseError, match=message):
        latch.read_latch(gate_cell(data=data, pins=pins))


def test_cell_file_without_its_enable_pin_fails(tmp_path):
    folder = tmp_path / "case_icg"
    folder.mkdir()
    (folder / "case_icg.toml").write_text(
        '[cell]\nname = "case_icg"\ngenerator = "klayout.db"\nfunction = "(CLK * IQ)"\n'
        '[pins]\nE = "input"\nGCLK = "output"\nVDD = "power"\nVSS = "ground"\n'
        '[latch]\nenable = "!CLK"\ndata_in = "E"\n')
    (folder / "case_icg.cdl").write_text(".SUBCKT case_icg E GCLK VDD VSS\n.ENDS\n")
    with pytest.raises(cellfile.CellFileError, match="enable and data_in, each a pin of the cell"):
        cellfile.read("case_icg", tmp_path)


def test_gate_leakage_states_give_the_output_from_clk_and_the_state():
    cell = gate_cell()
    states = [leakage.when(state) for state in latch.leakage_states(cell, latch.read_latch(cell))]
    assert states == ["!CLK&!E&!GCLK", "!CLK&E&!GCLK", "CLK&!E&!GCLK", "CLK&!E&GCLK", "CLK&E&!GCLK", "CLK&E&GCLK"]


# a captured 1 must give the GCLK pulse, a captured 0 suppress it, both as a level held while CLK is high
@pytest.mark.parametrize("target, levels, passed", [
    (1, {"low": 1.081, "high": 1.2}, True), (1, {"low": 1.079, "high": 1.2}, False),
    (0, {"low": 0.0, "high": 0.119}, True), (0, {"low": 0.0, "high": 0.121}, False),
])
def test_gate_capture_is_judged_on_gclk(target, levels, passed):
    assert latch.passes(levels, target, 1.2) is passed


def test_gate_pulse_must_reach_the_rail():
    assert latch.reaches({"low": 0.0, "high": 1.081}, 1.2)
    assert not latch.reaches({"low": 0.0, "high": 1.079}, 1.2)


def test_gate_pulse_is_high_and_judged_from_its_start(kit):
    owner = latch.read_latch(gate_cell())
    shape = latch.layout(latch.GATE_PULSE, owner, kit, 1.2, SLEWS[0], SLEWS[0], 0.0, 1.0, 0.2)
    levels = [level for _, level in shape.enable]
    assert levels == [0.0, 0.0, 1.2, 1.2, 0.0]
    assert shape.judge == pytest.approx(shape.enable[1][0])
    assert shape.data == [(0.0, 1.2)] and shape.initial == 1


def test_gate_statetable_holds_while_clk_is_high():
    table = latch.statetable(latch.read_latch(gate_cell()))
    assert table == {"inputs": "CLK E", "state": "IQ", "rows": ["L L : - : L", "L H : - : H", "H - : - : N"]}


@pytest.mark.parametrize("order", [1, -1])
def test_gate_constraint_table_has_both_pulse_levels(kit, order):
    owner = latch.read_latch(gate_cell())
    found = {}
    for constraint in latch.constraints(owner):
        for point, _ in latch.constraint_grid(constraint):
            found[(constraint.name, point)] = search.Boundary(value=0.01, failing=0.0, steps=1)
    high, low = [(0.2, 0.1), (0.1, 0.2)][::order][0]
    found[("pulse_write1", (0,))] = search.Boundary(value=high, failing=0.0, steps=1)
    found[("pulse_write0", (0,))] = search.Boundary(value=low, failing=0.0, steps=1)
    found[("pulse_out", (0,))] = search.Boundary(value=0.05, failing=0.0, steps=1)
    tables = run.constraint_tables(owner, found, kit)
    assert [table["kind"] for table in tables] == ["setup_rising", "hold_rising", "min_pulse_width"]
    assert tables[-1]["fall_constraint"] == [0.2, 0.01]
    assert tables[-1]["rise_constraint"] == [0.05, 0.01]


def gate_result(table):
    data = result(table)
    data["pins"] = {
        "CLK": dict(data["pins"]["A"], clock=True, clock_gate_clock_pin=True,
                    internal_power={"rise_power": [0.01] * 7, "fall_power": [0.02] * 7}),
        "E": dict(data["pins"]["A"], clock_gate_enable_pin=True,
                  internal_power={"rise_power": [0.01] * 7, "fall_power": [0.02] * 7, "when": "!CLK"}),
        "GCLK": {"direction": "output", "state_function": "(CLK * IQ)", "clock_gate_out_pin": True}}
    data["arcs"][0].update(related="CLK", pin="GCLK", sense="positive_unate")
    data["clock_gate"] = {"kind": "latch_posedge", "clock": "CLK", "enable": "E", "state": "IQ",
                          "statetable": latch.statetable(latch.read_latch(gate_cell()))}
    data["constraint_slews"] = [SLEWS[0], SLEWS[-1]]
    data["constraints"] = [
        {"pin": "E", "related": "CLK", "kind": "setup_rising", "rise_constraint": [[0.1, 0.2], [0.3, 0.4]],
         "fall_constraint": [[0.1, 0.2], [0.3, 0.4]]},
        {"pin": "CLK", "related": "CLK", "kind": "min_pulse_width", "rise_constraint": [0.05, 2.0],
         "fall_constraint": [0.08, 2.0]}]
    return data


def test_writer_gives_the_clock_gate_attributes(kit):
    from liberty.parser import parse_liberty
    from liberty.types import select_cell, select_pin

    text = liberty.library(TYPICAL, kit, [gate_result([[0.1] * 7 for _ in range(7)])], {"case": 14.112})
    cell = select_cell(parse_liberty(text), "case")
    assert str(cell["clock_gating_integrated_cell"]).strip('"') == "latch_posedge"
    assert "latch" not in [group.group_name for group in cell.groups]
    [table] = cell.get_groups("statetable")
    assert [str(arg).strip('"') for arg in table.args] == ["CLK E", "IQ"]
    clock, enable, out = (select_pin(cell, pin) for pin in ("CLK", "E", "GCLK"))
    assert clock["clock_gate_clock_pin"] and clock["clock"]
    assert enable["clock_gate_enable_pin"] and not enable["clock_gate_clock_pin"]
    assert out["clock_gate_out_pin"] and str(out["state_function"]).strip('"') == "(CLK * IQ)"
    assert out["function"] is None
    assert str(enable.get_groups("internal_power")[0]["when"]).strip('"') == "!CLK"
    pulse = next(timing for timing in clock.get_groups("timing")
                 if str(timing["timing_type"]) == "min_pulse_width")
    assert pulse.get_groups("rise_constraint") and pulse.get_groups("fall_constraint")


# bracket widening

@pytest.mark.parametrize("boundary, widened", [(0.35, 1), (0.95, 2), (1.0, 2), (2.999, 3)])
def test_bracket_widens_upwards_in_counted_steps(boundary, widened):
    found = search.bisect(lambda value: value >= boundary, 0.0, 0.2, "case", widenings=3)
    assert found.widenings == widened
    assert boundary <= found.value <= boundary + 0.001
    assert found.steps <= search.STEPS


@pytest.mark.parametrize("boundary, widened", [(-0.35, 1), (-0.95, 2), (-2.799, 3)])
def test_bracket_widens_downwards_in_counted_steps(boundary, widened):
    found = search.bisect(lambda value: value >= boundary, 0.0, 0.2, "case", widenings=3)
    assert found.widenings == widened
    assert boundary <= found.value <= boundary + 0.001


@pytest.mark.parametrize("boundary, end", [(3.001, "upper end"), (-2.801, "lower end")])
def test_bracket_past_its_last_widening_stops_the_search(boundary, end):
    with pytest.raises(CharacteriseError, match=f"no pass/fail boundary .*{end}.* after 3 widenings"):
        search.bisect(lambda value: value >= boundary, 0.0, 0.2, "case", widenings=3)


def test_widening_stops_at_its_floor():
    found = search.bisect(lambda value: value >= 0.01, 0.3, 0.5, "case", widenings=3, floor=0.0)
    assert found.trials[2][0] == 0.0 and 0.01 <= found.value <= 0.011
    with pytest.raises(CharacteriseError, match="lower end 0 ns passes"):
        search.bisect(lambda value: True, 0.3, 0.5, "case", widenings=5, floor=0.0)


def test_widened_bracket_still_converges_in_12_steps():
    found = search.bisect(lambda value: value >= 9.0, 0.0, 2.0, "case", widenings=2)
    assert found.widenings == 2 and found.steps <= search.STEPS
    assert [value for value, _ in found.trials[:3]] == [2.0, 6.0, 10.096]


def test_seeded_bracket_follows_the_constrained_slew(kit):
    assert latch.bracket(latch.Constraint("setup", 1), None, 0.0) == latch.START_BRACKET["setup"]
    low, high = latch.bracket(latch.Constraint("setup", 1), 0.1, 4.0)
    assert (low + high) / 2 == pytest.approx(0.1 + 0.4)
    low, high = latch.bracket(latch.Constraint("hold", 1), 0.1, 4.0)
    assert (low + high) / 2 == pytest.approx(0.1 - 0.4)
    assert latch.bracket(latch.Constraint("pulse", 1), 0.03, 0.0)[0] == 0.0
