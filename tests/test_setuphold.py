"""The setup and hold bench: the Liberty it reads, the figures it gives, and one delay simulated beside the Liberty."""

from dataclasses import replace
from pathlib import Path

import pytest
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin

from surhlatch import setuphold
from surhlatch.characterise.conditions import MODELS, pdk_root
from surhlatch.setuphold import (CELLS, NEVER_PCT, Measure, Result, Run, WindowError, figures, judge, measure,
                                 plan, read_liberty, worst)

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "setuphold_gate.lib"
GATE, LATCH = CELLS["rh_icg_x1"], CELLS["rh_latp_x1"]
VDD = 1.2
FAST = 0.0186


def run(check="setup", edge="rise", reference=False, name="rh_icg_x1", load=0.001):
    return Run(name, check, edge, FAST, FAST, load, -0.2 if check == "setup" else 0.2, reference)


def case_copy(tmp_path, old="", new=""):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "case.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def wave(tmp_path, columns, name="wave.txt"):
    """A wrdata file from {column: [(time_ns, volts), ...]}, each column a piecewise linear trace."""
    times = sorted({time for points in columns.values() for time, _ in points})
    grid = []
    for first, second in zip(times, times[1:]):
        grid += [first + (second - first) * step / 50 for step in range(50)]
    grid.append(times[-1])

    def at(points, time):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        return points[0][1] if time < points[0][0] else points[-1][1]

    lines = ["time " + " ".join(columns)]
    lines += [f"{time * 1e-9:.15e} " + " ".join(f"{at(points, time):.15e}" for points in columns.values())
              for time in grid]
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def gate_wave(tmp_path, gclk, clk=((0, 0), (1.99, 0), (2.01, VDD), (6, VDD)), name="wave.txt"):
    return wave(tmp_path, {"v(clk)": list(clk), "v(e)": [(0, 0), (6, 0)], "v(gclk)": list(gclk)}, name)


def pulse(cross_ns, top=VDD, end=VDD):
    # GCLK rises through half swing at cross_ns and ends at end volts
    return [(0, 0), (cross_ns - 0.01, 0), (cross_ns + 0.01, top), (5, top), (6, end)]


# the Liberty

def test_every_table_point_is_read_with_the_data_slew_first():
    tables = read_liberty(CASE, "rh_icg_x1", GATE)
    assert tables.share == pytest.approx(0.6)
    assert tables.values[("setup", "rise")][(2.5074, 0.0186)] == pytest.approx(0.23)
    assert tables.values[("setup", "rise")][(0.0186, 2.5074)] == pytest.approx(0.22)
    assert tables.values[("hold", "fall")][(2.5074, 2.5074)] == pytest.approx(-0.04)


def test_the_slew_thresholds_set_the_ramp(tmp_path):
    text = CASE.read_text()
    for edge in ("rise", "fall"):
        text = text.replace(f"slew_lower_threshold_pct_{edge} : 20", f"slew_lower_threshold_pct_{edge} : 10")
        text = text.replace(f"slew_upper_threshold_pct_{edge} : 80", f"slew_upper_threshold_pct_{edge} : 90")
    path = tmp_path / "wide.lib"
    path.write_text(text)
    assert read_liberty(path, "rh_icg_x1", GATE).share == pytest.approx(0.8)


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(WindowError, match="not found"):
        read_liberty(tmp_path / "none.lib", "rh_icg_x1", GATE)


def test_a_garbled_figure_fails(tmp_path):
    path = case_copy(tmp_path, '"0.21, 0.22"', '"0.21, 0.2x2"')
    with pytest.raises(WindowError, match="not a number"):
        read_liberty(path, "rh_icg_x1", GATE)


def test_a_missing_hold_arc_fails(tmp_path):
    path = case_copy(tmp_path, "timing_type : hold_rising", "timing_type : removal_rising")
    with pytest.raises(WindowError, match="0 hold_rising arcs"):
        read_liberty(path, "rh_icg_x1", GATE)


def test_a_threshold_off_half_swing_fails(tmp_path):
    path = case_copy(tmp_path, "output_threshold_pct_fall : 50", "output_threshold_pct_fall : 40")
    with pytest.raises(WindowError, match="output_threshold_pct_fall"):
        read_liberty(path, "rh_icg_x1", GATE)


def test_a_cell_missing_from_the_liberty_fails():
    with pytest.raises(WindowError, match="no rh_latp_x1 pin D"):
        read_liberty(CASE, "rh_latp_x1", LATCH)


# the runs

def test_a_gate_owes_a_pulse_only_where_e_is_high_at_the_clock_edge():
    owed = {(check, edge): GATE.delayed(check, edge) for check, edge in setuphold.CHECKS}
    assert owed == {("setup", "rise"): True, ("setup", "fall"): False, ("hold", "rise"): False,
                    ("hold", "fall"): True}
    assert figures(GATE) == {"setup_delay_pct", "setup_excursion_pct", "hold_delay_pct", "hold_excursion_pct"}


def test_a_latch_changes_after_setup_and_keeps_its_value_after_hold():
    owed = {(check, edge): LATCH.delayed(check, edge) for check, edge in setuphold.CHECKS}
    assert owed == {("setup", "rise"): True, ("setup", "fall"): True, ("hold", "rise"): False,
                    ("hold", "fall"): False}
    assert figures(LATCH) == {"setup_delay_pct", "setup_excursion_pct", "hold_excursion_pct"}


def test_setup_edges_come_before_the_clock_and_hold_edges_after_it():
    runs = plan("rh_icg_x1", GATE, read_liberty(CASE, "rh_icg_x1", GATE))
    # four points, four tables and two loads, and early data for the two tables that owe a pulse
    assert len(runs) == 4 * (4 + 2) * 2
    offsets = {(each.check, each.edge, each.reference): each.offset for each in runs
               if (each.data_slew, each.clock_slew, each.load) == (FAST, FAST, 0.001)}
    assert offsets[("setup", "rise", False)] == pytest.approx(-0.21)
    assert offsets[("hold", "fall", False)] == pytest.approx(-0.01)
    # early data: 1 ns plus half of each full ramp, 0.0186 ns / 0.6 each
    assert offsets[("setup", "rise", True)] == pytest.approx(-(1.0 + 0.031))
    assert offsets[("hold", "fall", True)] == pytest.approx(1.0 + 0.031)
    assert ("setup", "fall", True) not in offsets


def test_the_clock_edge_leaves_room_for_the_earliest_data_edge():
    times = setuphold.timing(0.031, 4.179, [-0.5, -3.0, 0.2])
    early = 1.0 + (0.031 + 4.179) / 2
    assert times.clock == pytest.approx(1.0 + 0.031 / 2 + early)
    assert times.stop == pytest.approx(times.clock + early + 0.031 / 2 + 3.0)


# the figures

def test_a_delay_runs_from_clk_at_half_swing_to_gclk_at_half_swing(tmp_path):
    found = measure(gate_wave(tmp_path, pulse(2.22)), run(), GATE, VDD, since=0.3)
    assert found.delay == pytest.approx(0.22, abs=1e-6)
    assert found.excursion == pytest.approx(0.0, abs=1e-9)
    # GCLK comes within 0.12 V of VDD 0.9 of the way up its 20 ps edge, sampled every 0.4 ps
    assert found.entry == pytest.approx(0.228, abs=0.001)


def test_a_latch_delay_runs_from_d(tmp_path):
    path = wave(tmp_path, {"v(clk)": [(0, VDD), (3, VDD), (3.02, 0), (6, 0)],
                           "v(d)": [(0, 0), (1.49, 0), (1.51, VDD), (6, VDD)],
                           "v(q)": [(0, 0), (1.79, 0), (1.81, VDD), (6, VDD)]})
    assert measure(path, run(name="rh_latp_x1"), LATCH, VDD).delay == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("delay_ns, percent", [(0.2199, 9.95), (0.2201, 10.05)])
def test_push_out_just_inside_and_past_a_tenth(delay_ns, percent):
    results = judge([run(reference=True), run()], [Measure(delay=0.2), Measure(delay=delay_ns, excursion=0.0)],
                    GATE)
    assert {result.figure: result.value for result in results}["setup_delay_pct"] == pytest.approx(percent)


@pytest.mark.parametrize("end_volts, settled", [(VDD - 0.119, True), (VDD - 0.121, False)])
def test_a_pulse_that_ends_outside_a_tenth_of_vdd_never_takes_its_value(tmp_path, end_volts, settled):
    found = measure(gate_wave(tmp_path, pulse(2.22, end=end_volts)), run(), GATE, VDD, since=0.3)
    assert (found.delay is not None) == settled
    assert found.excursion == pytest.approx(100 * (VDD - end_volts) / VDD, rel=1e-6)
    results = judge([run(reference=True), run()], [Measure(delay=0.2), found], GATE)
    delay = {result.figure: result.value for result in results}["setup_delay_pct"]
    assert (delay == NEVER_PCT) != settled


def test_a_pulse_that_never_comes_near_vdd_is_as_far_off_as_it_ends(tmp_path):
    found = measure(gate_wave(tmp_path, pulse(2.22, top=0.8, end=0.8)), run(), GATE, VDD, since=0.3)
    assert found.delay is None and found.entry is None
    assert found.excursion == pytest.approx(100 * 0.4 / VDD, rel=1e-6)


def test_a_dip_after_the_pulse_arrives_is_an_excursion(tmp_path):
    gclk = [(0, 0), (2.21, 0), (2.23, VDD), (3, VDD), (3.1, VDD - 0.13), (3.2, VDD), (6, VDD)]
    found = measure(gate_wave(tmp_path, gclk), run(), GATE, VDD, since=0.3)
    assert found.delay == pytest.approx(0.22, abs=1e-6)
    assert found.excursion == pytest.approx(100 * 0.13 / VDD, rel=1e-6)


@pytest.mark.parametrize("since, percent", [(0.22, 50.0), (0.25, 0.0)])
def test_a_pulse_is_held_to_its_rail_only_from_the_time_given(tmp_path, since, percent):
    # GCLK is at half swing 0.22 ns after CLK, and at VDD from 0.23 ns; samples are 0.4 ps apart
    found = measure(gate_wave(tmp_path, pulse(2.22)), run(), GATE, VDD, since=since)
    assert found.excursion == pytest.approx(percent, abs=2.5)


def test_a_run_that_ends_before_the_time_given_fails(tmp_path):
    with pytest.raises(WindowError, match="ends before"):
        measure(gate_wave(tmp_path, pulse(2.22)), run(), GATE, VDD, since=5.0)


def test_the_pulse_is_held_from_a_tenth_after_early_data_brings_it_near(tmp_path):
    early, late = gate_wave(tmp_path, pulse(2.20), name="early.txt"), gate_wave(tmp_path, pulse(2.22), name="late.txt")
    # early data brings GCLK within 0.12 V of VDD 0.208 ns after CLK, so the late run, whose edge runs
    # from 0.21 to 0.23 ns, is held from 0.2288 ns on, where it is 0.072 V short of VDD
    measures = setuphold.measure_all([run(reference=True), run()], [early, late], GATE, VDD)
    assert measures[0].entry == pytest.approx(0.208, abs=0.001)
    assert measures[1].excursion == pytest.approx(100 * 0.072 / VDD, abs=0.1)
    # without early data nothing holds the run
    with pytest.raises(WindowError, match="never comes near"):
        setuphold.measure_all([run()], [late], GATE, VDD)


@pytest.mark.parametrize("peak, percent", [(0.119, 9.9167), (0.121, 10.0833)])
def test_a_glitch_on_a_kept_low_is_an_excursion(tmp_path, peak, percent):
    gclk = [(0, 0), (2.2, 0), (2.3, peak), (2.4, 0), (6, 0)]
    found = measure(gate_wave(tmp_path, gclk), run(check="hold"), GATE, VDD)
    assert found.delay is None
    assert found.excursion == pytest.approx(percent, rel=1e-4)


def test_a_clock_that_crosses_twice_fails(tmp_path):
    clk = [(0, 0), (1.99, 0), (2.01, VDD), (3, VDD), (3.02, 0), (6, 0)]
    with pytest.raises(WindowError, match="crosses VDD/2 2 times"):
        measure(gate_wave(tmp_path, pulse(2.22), clk=clk), run(), GATE, VDD)


def test_a_missing_column_fails(tmp_path):
    path = wave(tmp_path, {"v(clk)": [(0, 0), (6, VDD)], "v(e)": [(0, 0), (6, 0)]})
    with pytest.raises(WindowError, match="no column v\\(gclk\\)"):
        measure(path, run(), GATE, VDD)


def test_a_garbled_or_missing_waveform_fails(tmp_path):
    path = gate_wave(tmp_path, pulse(2.22))
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WindowError, match="not numeric"):
        measure(path, run(), GATE, VDD)
    with pytest.raises(WindowError, match="not found"):
        measure(tmp_path / "none.txt", run(), GATE, VDD)


def test_a_run_without_early_data_fails():
    with pytest.raises(WindowError, match="with early data"):
        judge([run()], [Measure(delay=0.3, excursion=0.0)], GATE)
    with pytest.raises(WindowError, match="with early data"):
        judge([run(reference=True), run()], [Measure(), Measure(delay=0.3, excursion=0.0)], GATE)


def results(values):
    return [Result(replace(run(), offset=index), "setup_delay_pct", value, "") for index, value in enumerate(values)]


@pytest.mark.parametrize("values", [(3.0, 12.0), (12.0, 3.0), (-5.0, 12.0, 0.5)])
def test_the_worst_run_is_the_greatest_in_either_order(values):
    assert worst(results(values))["setup_delay_pct"].value == 12.0


def test_a_missing_netlist_or_one_of_another_cell_fails(tmp_path):
    with pytest.raises(WindowError, match="not found"):
        setuphold.ports(tmp_path / "none.spice", "rh_icg_x1")
    other = tmp_path / "other.spice"
    other.write_text(".subckt rh_inv_x1 A Y VDD VSS\n.ends\n")
    with pytest.raises(WindowError, match="is not rh_icg_x1"):
        setuphold.ports(other, "rh_icg_x1")


def test_the_command_fails_without_a_corner(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert setuphold.main(["rh_icg_x1", "--folder", str(tmp_path)]) == 1
    assert "no corner" in capsys.readouterr().err


# the delay with early data beside the Liberty's own delay table at its first point, 1 fF

def liberty_delay(name, related, output):
    library = parse_liberty((ROOT / "lib" / "typ_1p20V_25C" / "surhlatch_typ_1p20V_25C.lib").read_text())
    pin = select_pin(select_cell(library, name), output)
    arcs = [timing for timing in pin.get_groups("timing") if str(timing["related_pin"]).strip('"') == related]
    assert len(arcs) == 1
    table = arcs[0].get_groups("cell_rise")[0]
    assert table.get_array("index_1")[0][0] == pytest.approx(FAST)
    assert table.get_array("index_2")[0][0] == pytest.approx(0.001)
    return float(table.get_array("values")[0][0])


@pytest.mark.parametrize("name, related", [("rh_icg_x1", "CLK"), ("rh_latp_x1", "D")])
def test_the_delay_with_early_data_matches_the_liberty(tmp_path, name, related):
    netlist = ROOT / "build" / "extracted" / f"{name}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing, run `signoff extract signoff/surhlatch.toml` from {ROOT}")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {pdk_root() / MODELS} mos_tt\n.temp 25\n")
    cell = CELLS[name]
    early = Run(name, "setup", "rise", FAST, FAST, 0.001, -(1.0 + FAST / 0.6), True)
    path = setuphold.simulate(early, cell, VDD, 0.6, header, netlist, setuphold.ports(netlist, name),
                              [early.offset], tmp_path)
    found = measure(path, early, cell, VDD)
    expected = liberty_delay(name, related, cell.output)
    assert found.delay == pytest.approx(expected, rel=0.05, abs=0.003)
