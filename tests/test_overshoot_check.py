"""Second simulation of the output overshoot of rh_latp_x1 at typ_1p20V_25C.

benches/rh_latp_x1_overshoot_check.sp drives the clock and data waveforms of the study's overshoot run
and measures the peak of Q over each window by its own .meas. The point compared is the window of the
rising CLK edge at 4.5 ns, in which D = 0 is written and Q falls.
"""

import hashlib
import json
from pathlib import Path

import pytest
from benchrun import parse_figures, run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "rh_latp_x1_overshoot_check.sp"
NETLIST = ROOT / "build" / "extracted" / "rh_latp_x1.spice"
LOAD = ROOT / "build" / "extracted" / "rh_inv_x1.spice"
STUDY = ROOT / "build" / "upset" / "typ_1p20V_25C" / "rh_latp_x1.json"

CELL = "rh_latp_x1"
CORNER = "typ_1p20V_25C"
EDGE = {"pin": "CLK", "time_ns": 4.5, "rising": True}
OTHER = {"pin": "CLK", "time_ns": 5.5, "rising": False}
SUPPLY = 1.2

FIGURES = ("peak_rise_down_mv", "peak_rise_up_mv", "peak_rise_hold_mv", "peak_fall_down_mv")
PROBES = ("q_start", "q_up", "q_down")

LIMIT_MV = 2.0


def read_study(path, netlist):
    if not path.is_file():
        pytest.fail(f"{path} is missing, run `make upset` from {ROOT}")
    try:
        study = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        pytest.fail(f"{path} is not JSON: {error}")
    if study.get("cell") != CELL or study.get("corner") != CORNER:
        pytest.fail(f"{path} holds {study.get('cell')} at {study.get('corner')}, not {CELL} at {CORNER}")
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing")
    if study.get("netlist_sha256") != hashlib.sha256(netlist.read_bytes()).hexdigest():
        pytest.fail(f"{path} was computed on another netlist than {netlist}, run `make upset` from {ROOT}")
    edges = (study.get("overshoot_mV") or {}).get("edges")
    if not isinstance(edges, list):
        pytest.fail(f"{path} has no overshoot figure for each clock edge")
    return {(edge.get("pin"), edge.get("time_ns"), edge.get("rising")): edge.get("peak_mV") for edge in edges}


def peak(edges, edge):
    key = (edge["pin"], edge["time_ns"], edge["rising"])
    if not isinstance(edges.get(key), (int, float)):
        pytest.fail(f"the study has no overshoot figure for the edge {key}")
    return edges[key]


def agrees(bench_mv, study_mv):
    return abs(bench_mv - study_mv) <= LIMIT_MV


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    if not LOAD.is_file():
        pytest.fail(f"{LOAD} is missing, run `signoff extract signoff/surhlatch.toml` from {ROOT}")
    return run_deck(DECK, NETLIST, tmp_path_factory.mktemp("overshoot_check"), FIGURES + PROBES)


@pytest.fixture(scope="module")
def study():
    return read_study(STUDY, NETLIST)


def test_bench_runs_the_three_cycles(bench):
    assert bench["q_start"] < 0.1 * SUPPLY
    assert bench["q_up"] > 0.9 * SUPPLY
    assert bench["q_down"] < 0.1 * SUPPLY


def test_bench_matches_study(bench, study):
    study_mv = peak(study, EDGE)
    assert agrees(bench["peak_rise_down_mv"], study_mv), (
        f"bench {bench['peak_rise_down_mv']:.2f} mV, study {study_mv:.2f} mV, limit {LIMIT_MV} mV")


def test_comparison_rejects_another_edge_and_a_doubled_or_negated_figure(bench, study):
    value = bench["peak_rise_down_mv"]
    assert abs(value) > LIMIT_MV
    for wrong in (2 * value, 0.5 * value, -value):
        assert not agrees(wrong, value)
    assert abs(peak(study, OTHER) - value) > LIMIT_MV
    assert not agrees(bench["peak_fall_down_mv"], peak(study, EDGE))


def test_comparison_limit():
    assert agrees(25.0, 23.0) and agrees(21.0, 23.0)
    assert not agrees(25.01, 23.0) and not agrees(20.99, 23.0)


def test_parser_rejects_missing_and_garbled_lines(tmp_path):
    text = "peak_rise_down_mv = 2.310000e+01\n"
    assert parse_figures(text, ("peak_rise_down_mv",), tmp_path)["peak_rise_down_mv"] == pytest.approx(23.1)
    with pytest.raises(pytest.fail.Exception, match="found 0"):
        parse_figures("", ("peak_rise_down_mv",), tmp_path)
    with pytest.raises(pytest.fail.Exception, match="not a number"):
        parse_figures("peak_rise_down_mv = nan-ish\n", ("peak_rise_down_mv",), tmp_path)


def test_study_reader_rejects_missing_and_foreign_files(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* netlist\n")
    path = tmp_path / "study.json"
    with pytest.raises(pytest.fail.Exception, match="missing"):
        read_study(path, netlist)
    path.write_text("{")
    with pytest.raises(pytest.fail.Exception, match="not JSON"):
        read_study(path, netlist)

    digest = hashlib.sha256(b"* netlist\n").hexdigest()
    edges = [dict(EDGE, peak_mV=23.1), dict(OTHER, peak_mV=4.6)]
    good = {"cell": CELL, "corner": CORNER, "netlist_sha256": digest, "overshoot_mV": {"edges": edges}}
    path.write_text(json.dumps(good))
    assert peak(read_study(path, netlist), EDGE) == pytest.approx(23.1)

    path.write_text(json.dumps(dict(good, netlist_sha256="0" * 64)))
    with pytest.raises(pytest.fail.Exception, match="another netlist"):
        read_study(path, netlist)
    path.write_text(json.dumps(dict(good, overshoot_mV={"rise": 23.1, "fall": 4.6})))
    with pytest.raises(pytest.fail.Exception, match="each clock edge"):
        read_study(path, netlist)
    path.write_text(json.dumps(dict(good, overshoot_mV={"edges": edges[1:]})))
    with pytest.raises(pytest.fail.Exception, match="no overshoot figure for the edge"):
        peak(read_study(path, netlist), EDGE)
