"""Second simulation of the pair-strike critical charge of rh_latp_x1, nets X0 and X2, at typ_1p20V_25C.

The study reports the least charge over the stored values and D levels in which the pair can act.
For X0 with X2 that is stored 1, opaque, D = 1, where both nets sit at VDD and are pulled down, and
benches/upset_check.sp simulates exactly that state.
"""

import hashlib
import json
import re
from pathlib import Path

import pytest
from benchrun import parse_figures, run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "upset_check.sp"
NETLIST = ROOT / "build" / "extracted" / "rh_latp_x1.spice"
STUDY = ROOT / "build" / "upset" / "typ_1p20V_25C" / "rh_latp_x1.json"

CELL = "rh_latp_x1"
CORNER = "typ_1p20V_25C"
NETS = ["X0", "X2"]
STATE = {"stored": 1, "phase": "opaque", "data": 1}
SUPPLY = 1.2

FIGURES = ("pair_x0_x2_fc", "pair_x0_x2_pass_fc")
PROBES = ("level_x0", "level_x2", "stored", "shape_area")

RELATIVE = 0.02
INTERVAL = 0.005
JUDGE = re.compile(r"^\.param\s+judge\s*=\s*(\S+?)n\s*$", re.MULTILINE)

def read_study(path, netlist):
    if not path.is_file():
        pytest.fail(f"{path} is missing, run `make upset` from {ROOT}")
    try:
        study = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        pytest.fail(f"{path} is not JSON: {error}")
    if study.get("cell") != CELL or study.get("corner") != CORNER:
        pytest.fail(f"{path} holds {study.get('cell')} at {study.get('corner')}, not {CELL} at {CORNER}")

    # a study of another netlist is no reference for this bench
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing")
    digest = hashlib.sha256(netlist.read_bytes()).hexdigest()
    if study.get("netlist_sha256") != digest:
        pytest.fail(f"{path} was computed on another netlist than {netlist}, run `make upset` from {ROOT}")

    strikes = [strike for pair in study.get("pairs", {}).values() if sorted(pair.get("nets", [])) == NETS
               for strike in pair.get("strikes", [])]
    if not strikes:
        pytest.fail(f"{path} has no pair strike on the nets {NETS}")
    figured = [strike for strike in strikes if "fC" in strike.get("charge", {})]
    bounds = {strike.get("charge", {}).get("bound") for strike in strikes if strike not in figured}
    if bounds - {"above"}:
        pytest.fail(f"{path} has pair strikes on {NETS} with charge bounds {sorted(map(str, bounds))}")
    if not figured:
        pytest.fail(f"{path} has no critical charge for the pair {NETS}, every state is above 1000 fC")
    return min(figured, key=lambda strike: strike["charge"]["fC"])


def tolerance(bench, study_fc):
    return (RELATIVE + INTERVAL) * study_fc + bench["pair_x0_x2_fc"] - bench["pair_x0_x2_pass_fc"]


def agrees(bench, study_fc):
    return abs(bench["pair_x0_x2_fc"] - study_fc) <= tolerance(bench, study_fc)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return run_deck(DECK, NETLIST, tmp_path_factory.mktemp("upset_check"), FIGURES + PROBES)


@pytest.fixture(scope="module")
def study():
    return read_study(STUDY, NETLIST)


def test_bench_strikes_the_study_state(bench, study):
    assert {key: study[key] for key in STATE} == STATE
    assert bench["stored"] == STATE["stored"]
    assert bench["level_x0"] > 0.9 * SUPPLY
    assert bench["level_x2"] > 0.9 * SUPPLY
    assert bench["shape_area"] == pytest.approx(1.0, abs=0.01)


def test_bench_interval(bench):
    upper = bench["pair_x0_x2_fc"]
    lower = bench["pair_x0_x2_pass_fc"]
    assert 0.1 < lower < upper < 1000
    assert upper - lower <= INTERVAL * upper


def test_bench_matches_study(bench, study):
    study_fc = study["charge"]["fC"]
    assert agrees(bench, study_fc), (
        f"bench {bench['pair_x0_x2_fc']:.4g} fC, study {study_fc:.4g} fC, "
        f"tolerance {tolerance(bench, study_fc):.3g} fC")


def test_comparison_rejects_doubled_and_halved_study(bench):
    for factor in (2.0, 0.5):
        assert not agrees(bench, factor * bench["pair_x0_x2_fc"])


def test_comparison_limit():
    bench = {"pair_x0_x2_fc": 100.0, "pair_x0_x2_pass_fc": 99.6}
    assert agrees(bench, 102.9)
    assert not agrees(bench, 103.0)
    assert agrees(bench, 97.2)
    assert not agrees(bench, 97.1)


def test_parser_rejects_missing_and_garbled_lines(tmp_path):
    lines = {"pair_x0_x2_fc": "1.640000e+01", "pair_x0_x2_pass_fc": "1.632641e+01",
             "level_x0": "1.199999e+00", "level_x2": "1.200000e+00",
             "stored": "1.000000e+00", "shape_area": "1.000495e+00"}
    text = "".join(f"{name} = {value}\n" for name, value in lines.items())
    assert parse_figures(text, FIGURES + PROBES, tmp_path)["pair_x0_x2_fc"] == pytest.approx(16.4)

    with pytest.raises(pytest.fail.Exception, match="found 0"):
        parse_figures(text.replace("pair_x0_x2_fc = 1.640000e+01\n", ""), FIGURES + PROBES, tmp_path)
    with pytest.raises(pytest.fail.Exception, match="not a number"):
        parse_figures(text.replace("1.640000e+01", "above 1000"), FIGURES + PROBES, tmp_path)
    with pytest.raises(pytest.fail.Exception, match="found 2"):
        parse_figures(text + "pair_x0_x2_pass_fc = 1.6e+01\n", FIGURES + PROBES, tmp_path)


def test_study_reader_rejects_missing_and_foreign_files(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* netlist\n")
    path = tmp_path / "study.json"

    with pytest.raises(pytest.fail.Exception, match="missing"):
        read_study(path, netlist)

    path.write_text("{")
    with pytest.raises(pytest.fail.Exception, match="not JSON"):
        read_study(path, netlist)

    study = {"cell": CELL, "corner": CORNER, "netlist_sha256": hashlib.sha256(b"* netlist\n").hexdigest(),
             "pairs": {"value,X0:n,X2:n": {"nets": ["X0", "X2"], "strikes": [
                 {"stored": 1, "phase": "opaque", "data": 1, "charge": {"fC": 16.4}},
                 {"stored": 1, "phase": "opaque", "data": 0, "charge": {"fC": 16.9}}]}}}
    path.write_text(json.dumps(study))
    assert read_study(path, netlist)["charge"]["fC"] == 16.4
    strikes = study["pairs"]["value,X0:n,X2:n"]["strikes"]
    reversed_pairs = {"value,X0:n,X2:n": {"nets": ["X2", "X0"], "strikes": strikes[::-1]}}
    path.write_text(json.dumps(dict(study, pairs=reversed_pairs)))
    assert read_study(path, netlist)["charge"]["fC"] == 16.4

    below = {"value,X0:n,X2:n": {"nets": ["X0", "X2"], "strikes": strikes + [
        {"stored": 0, "phase": "opaque", "data": 0, "charge": {"bound": "below"}}]}}
    path.write_text(json.dumps(dict(study, pairs=below)))
    with pytest.raises(pytest.fail.Exception, match="bounds"):
        read_study(path, netlist)

    path.write_text(json.dumps(dict(study, netlist_sha256="0" * 64)))
    with pytest.raises(pytest.fail.Exception, match="another netlist"):
        read_study(path, netlist)

    path.write_text(json.dumps(dict(study, pairs={})))
    with pytest.raises(pytest.fail.Exception, match="no pair strike"):
        read_study(path, netlist)



def judging_ns(text):
    found = JUDGE.findall(text)
    if len(found) != 1:
        pytest.fail(f"expected one .param judge in ns in the deck, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        pytest.fail(f".param judge = {found[0]}n is not a number")


def test_bench_judges_q_after_the_study_has_settled():
    if not STUDY.is_file():
        pytest.fail(f"{STUDY} is missing, run `make upset` from {ROOT}")
    latest = json.loads(STUDY.read_text()).get("latest_settling_ns")
    if not isinstance(latest, (int, float)) or latest <= 0:
        pytest.fail(f"{STUDY} holds no latest settling time")
    assert judging_ns(DECK.read_text()) > latest


def test_judging_time_reader_rejects_missing_and_garbled_lines():
    assert judging_ns(".param strike=1.5n\n.param judge=10n\n") == 10.0
    with pytest.raises(pytest.fail.Exception, match="found 0"):
        judging_ns(".param strike=1.5n\n")
    with pytest.raises(pytest.fail.Exception, match="found 2"):
        judging_ns(".param judge=10n\n.param judge=2n\n")
    with pytest.raises(pytest.fail.Exception, match="not a number"):
        judging_ns(".param judge=1.0.0n\n")


def test_bench_gives_no_figure_where_q_has_not_settled(tmp_path):
    text = DECK.read_text()
    lines = text.splitlines()
    body = "\n".join(lines[1:])
    for old, new in ((".include ../build/extracted/rh_latp_x1.spice", f".include {NETLIST}"),
                     ("cload q 0 4f", "cload q 0 400f"), (".param judge=10n", ".param judge=1n")):
        assert body.count(old) == 1, old
        body = body.replace(old, new)
    deck = tmp_path / "upset_check_bug.sp"
    deck.write_text("deliberate test bug: Q loaded with 400 fF and judged 1 ns after the strike, inside its fall\n"
                    + body + "\n")
    with pytest.raises(pytest.fail.Exception, match="pair_x0_x2_fc in the ngspice output, found 0"):
        run_deck(deck, NETLIST, tmp_path, FIGURES + PROBES)
    log = (tmp_path / "ngspice.log").read_text()
    assert "error: Q is not within 10% of a rail at the judging time after 1000 fC" in log
