import json
import math
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from surhlatch.characterise.conditions import corner
from surhlatch.characterise.spice import Netlist, Session
from surhlatch.upset import UpsetError, bench, report, study, subject as subjects
from surhlatch.upset.search import HIGHEST_FC, LOWEST_FC, SHARE, STEPS, Charge, higher, log_search, lowest

TYP = "typ_1p20V_25C"


def threshold_search(threshold):
    tried = []

    def upsets(charge):
        tried.append(charge)
        return charge >= threshold

    return log_search(upsets, "test"), tried


# bisection

@pytest.mark.parametrize("threshold", [1.0031, 37.2, 999.0, 0.1003])
def test_bisection_closes_to_half_a_percent_and_reports_the_upper_end(threshold):
    found, tried = threshold_search(threshold)
    assert not found.bound
    assert threshold <= found.value <= threshold / (1 - SHARE)
    assert found.steps <= STEPS
    below = max(charge for charge in tried if charge < threshold)
    assert found.value - below <= SHARE * found.value * (1 + 1e-9)


def test_node_near_one_femtocoulomb():
    found, _ = threshold_search(1.0)
    assert found.text().endswith("fC") and 1.0 <= found.value <= 1.0 / (1 - SHARE)


@pytest.mark.parametrize("threshold, bound", [(HIGHEST_FC * 1.0001, "above"), (math.inf, "above"),
                                              (LOWEST_FC * 0.9999, "below"), (0.0, "below")])
def test_bounds_are_reported_as_bounds(threshold, bound):
    found, _ = threshold_search(threshold)
    assert found.bound == bound
    assert found.text() == ("above 1000 fC" if bound == "above" else "below 0.1 fC")
    assert math.isnan(found.value)


def test_bisection_that_cannot_close_fails():
    with pytest.raises(UpsetError, match="did not close"):
        log_search(lambda charge: charge >= 5.0, "test", steps=5)


# picking the least

@pytest.mark.parametrize("order", [0, 1])
def test_lower_of_the_two_data_levels_is_picked(order):
    candidates = [{"data": 0, "charge": Charge(value=12.5)}, {"data": 1, "charge": Charge(value=8.25)}]
    if order:
        candidates.reverse()
    assert lowest(candidates)["data"] == 1


@pytest.mark.parametrize("order", [0, 1])
def test_bounds_order_against_charges(order):
    candidates = [{"data": 0, "charge": Charge(bound="above")}, {"data": 1, "charge": Charge(value=999.0)},
                  {"data": 2, "charge": Charge(bound="below")}]
    if order:
        candidates.reverse()
    assert lowest(candidates)["data"] == 2
    assert lowest([item for item in candidates if item["data"] != 2])["data"] == 1


def test_comparison_of_bounds():
    assert higher(Charge(bound="above"), Charge(value=999.0)) is True
    assert higher(Charge(value=999.0), Charge(bound="above")) is False
    assert higher(Charge(bound="above"), Charge(bound="above")) is None
    assert higher(Charge(bound="below"), Charge(bound="below")) is None
    assert higher(Charge(value=10.0), Charge(value=10.0)) is False


# strike direction (a node read at each level, in both orders)

def fake_bench():
    netlist = Netlist(path=Path("/nonexistent.spice"), cell="fake", ports=["A", "Y", "VDD", "VSS"], devices=0,
                      digest="")
    fake = subjects.Subject(name="fake", reference=False, kind="mux", pins={"A0": "input", "A1": "input",
                            "S": "input", "Y": "output", "VDD": "power", "VSS": "ground"}, output="Y",
                            clock=["a", "b"])
    state = bench.states(fake)[0]
    spelled = {"a": "a", "b": "b", "Y": "Y"}
    return bench.Bench(fake, netlist, ["A0", "A1", "S", "Y", "VDD", "VSS"], spelled, corner(TYP), state, "test")


class RecordingSession:
    def __init__(self):
        self.commands = []

    def ask(self, point):
        self.commands.append(point.commands)
        return {name: 0.0 for name in point.figures}


def first_amplitudes(item, strike):
    """Signed amplitude of each strike source in the first run of a search."""
    session = RecordingSession()
    item.search(session, strike)
    found = {}
    for net in strike.nets:
        line = next(command for command in session.commands[0]
                    if command.startswith(f"alter @i_strike{item.sources[net]}["))
        found[net] = float(line.split("[ ")[1].split()[1])
    return found


BOTH = frozenset("np")


@pytest.mark.parametrize("levels", [{"a": 1.2, "b": 0.0}, {"a": 0.0, "b": 1.2}, {"a": 1.29, "b": -0.22},
                                    {"a": -0.22, "b": 1.29}])
def test_node_with_both_drain_types_is_pulled_towards_the_other_rail(levels):
    item = fake_bench()
    signs = bench.pulls(levels, {"a": BOTH, "b": BOTH}, ("a", "b"), 1.2)
    found = first_amplitudes(item, bench.Strike(label="a+b", nets=("a", "b"), group="pair", signs=signs))
    for net, level in levels.items():
        assert (found[net] < 0) == (level > 0.6)
        assert abs(abs(found[net]) * (bench.FALL_S - bench.RISE_S) - HIGHEST_FC * 1e-15) < 1e-18


def test_level_must_be_read_before_a_strike():
    with pytest.raises(UpsetError, match="no level read"):
        bench.pulls({"a": 1.2}, {"a": BOTH, "b": BOTH}, ("a", "b"), 1.2)


def test_strike_without_a_direction_fails():
    item = fake_bench()
    with pytest.raises(UpsetError, match="no strike direction"):
        item.search(RecordingSession(), bench.Strike(label="a", nets=("a",), group="clock"))
    with pytest.raises(UpsetError, match="no strike direction"):
        item.search(RecordingSession(), bench.Strike(label="a+b", nets=("a", "b"), group="pair",
                                                     signs={"a": -1.0}))


def test_unknown_drain_type_fails():
    with pytest.raises(UpsetError, match="unknown drain types"):
        bench.acting(frozenset("nq"), 0.0, 1.2)


def both_types(cell):
    return {net: frozenset("np") for net, _ in cell.struck()}


def test_pair_is_struck_only_where_both_drains_act():
    cell = subjects.project("rh_latp_x1")
    state = next(item for item in bench.states(cell) if item.label == "stored 0 opaque D=1")
    low, high = 0.0, 1.2
    levels = {"X0": low, "X1": high, "X2": low, "X3": high, "ck_a": low, "ckb_a": high, "ck_b": low,
              "ckb_b": high, "Q": low}
    found, _ = bench.strikes(cell, state, levels, 1.2, both_types(cell))
    labels = sum((strike.entries for strike in found), [])
    assert "value,X0:p,X2:p" in labels and "value,X0:n,X2:n" not in labels
    assert "adjacent,X0:p,X1:n" in labels and "adjacent,X1:p,X2:n" not in labels
    assert "value,ck_a:pn,ck_b:pn" in labels
    flipped = {net: high - level for net, level in levels.items()}
    found, _ = bench.strikes(cell, state, flipped, 1.2, both_types(cell))
    labels = sum((strike.entries for strike in found), [])
    assert "value,X0:n,X2:n" in labels and "value,X0:p,X2:p" not in labels


@pytest.mark.parametrize("stored", [0, 1])
def test_drains_pair_of_nodes_with_both_drain_types_is_struck_in_every_state(stored):
    cell = subjects.project("rh_icg_x1")
    high = 1.2
    levels = {net: high * ((stored + index) % 2) for index, (net, _) in enumerate(cell.struck())}
    drains = sorted(bench.entry_label(entry) for entry in cell.entries if entry[0] == "drains")
    assert "drains,gn_a:pn,cn:pn" in drains and "drains,gm_a:pn,gm_b:pn" in drains
    for state in bench.states(cell):
        found, idle = bench.strikes(cell, state, levels, high, both_types(cell))
        assert not idle
        labels = sum((strike.entries for strike in found), [])
        assert sorted(label for label in labels if label.startswith("drains,")) == drains, state.label
        assert any(label.startswith("value,") for label in labels) is state.pairs, state.label
        struck = {strike.label: strike for strike in found}
        assert struck["gm_b+gn_a"].nets == ("gm_b", "gn_a") and struck["gm_b+gn_a"].group == "pair"
        assert ("cn" in struck) is ("clock" in state.groups)


def test_drains_pair_is_struck_only_in_a_state_that_holds():
    cell = subjects.project("rh_icg_x1")
    states = bench.states(cell)
    items = {("c", cell.name, index): SimpleNamespace(subject=cell, state=state, context="")
             for index, state in enumerate(states)}
    probed = {key: ({}, key[2] != 2, {}) for key in items}
    with pytest.raises(UpsetError, match="does not hold"):
        study.sort_probes(items, probed)


def test_drains_pair_is_labelled_as_such():
    assert report.label_text("drains,gn_a:pn,cn:pn") == "gn_a:pn + cn:pn, any-drain pair"
    assert report.label_text("value,X0:p,X2:p") == "X0:p + X2:p, same-value pair"


# zero-charge runs

def probe_case(reference):
    fake = SimpleNamespace(subject=SimpleNamespace(reference=reference), state=SimpleNamespace(label="stored 1"),
                           context="cell at corner, stored 1")
    good = SimpleNamespace(subject=fake.subject, state=SimpleNamespace(label="stored 0"), context="")
    benches = {("c", "cell", 0): good, ("c", "cell", 1): fake}
    probed = {("c", "cell", 0): ({}, True, {}), ("c", "cell", 1): ({}, False, {})}
    return benches, probed


def test_state_that_does_not_hold_is_an_error_in_a_project_cell():
    with pytest.raises(UpsetError, match="does not hold with zero charge"):
        study.sort_probes(*probe_case(reference=False))


def test_state_that_does_not_hold_is_excluded_in_a_reference():
    holding, excluded = study.sort_probes(*probe_case(reference=True))
    assert list(holding) == [("c", "cell", 0)]
    assert excluded == {("c", "cell"): ["stored 1"]}


# inputs

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(UpsetError, match="not found"):
        subjects.netlist_nets(tmp_path / "rh_latp_x1.spice", subjects.project("rh_latp_x1"))


def test_node_missing_from_the_netlist_fails(tmp_path):
    cell = subjects.project("rh_latp_x1")
    path = tmp_path / "rh_latp_x1.spice"
    path.write_text(".subckt rh_latp_x1 D CLK Q VDD VSS\nX0 x0 CLK VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(UpsetError, match="not in the netlist"):
        subjects.netlist_nets(path, cell)


@pytest.mark.parametrize("text", ["[cell\nname = ", "[cell]\nname = 'sg13g2_dlhq_1'\n[pins]\nD = 'input'\n",
                                  "[cell]\nname = 'sg13g2_dlhq_1'\n[pins]\nD = 'input'\nQ = 'output'\n"
                                  "[nodes]\nstorage = 'qint'\n"])
def test_garbled_node_list_fails(tmp_path, text):
    (tmp_path / "sg13g2_dlhq_1.toml").write_text(text)
    with pytest.raises(UpsetError):
        subjects.kit("sg13g2_dlhq_1", tmp_path)


def test_kit_node_lists_name_nets_of_the_kit_schematic():
    from surhlatch.cellfile import schematic_nets
    from surhlatch.characterise.conditions import pdk_root
    schematic = pdk_root() / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
    for name in subjects.KIT_CELLS:
        cell = subjects.kit(name)
        _, internal = schematic_nets(schematic, name)
        assert {net for net, group in cell.struck() if group != "output"} <= set(internal)


def test_garbled_kit_figures_fail(tmp_path):
    path = tmp_path / "kit_upset.json"
    with pytest.raises(UpsetError, match="not found"):
        report.load_kit(path)
    path.write_text('{"generator": "python -m surhlatch.upset --kit", "cells": ')
    with pytest.raises(UpsetError, match="garbled"):
        report.load_kit(path)
    path.write_text(json.dumps({"cells": {}}))
    with pytest.raises(UpsetError, match="not written by"):
        report.load_kit(path)


def test_kit_figures_name_their_command_in_the_first_line():
    first = report.KIT_FIXTURE.read_text().splitlines()[0]
    assert report.KIT_COMMAND in first
    assert set(report.load_kit()) == set(subjects.KIT_CELLS)


# comparison

def figures(cell, corner_name, storage, pair=None, reference=False):
    nodes = {net: {"group": "storage", "least": {"state": "s", "charge": value}} for net, value in storage.items()}
    pairs = {}
    if pair:
        pairs["value,X0:p,X2:p"] = {"nets": ["X0", "X2"], "distance_um": 5.7,
                                    "least": {"state": "s", "charge": pair}}
    return {"cell": cell, "corner": corner_name, "compared": [] if reference else list(storage),
            "drains": {net: [net] for net in storage}, "nodes": nodes, "pairs": pairs}


@pytest.mark.parametrize("order", [0, 1])
def test_node_figure_takes_the_least_of_node_and_pair(order):
    values = [{"fC": 40.0}, {"fC": 25.0}]
    if order:
        values.reverse()
    data = figures("rh_latp_x1", TYP, {"X0": values[0], "X2": {"bound": "above"}}, pair=values[1])
    figure, spacing = report.node_figure(data, "X0")
    assert figure["charge"].value == 25.0 and spacing == 5.7


def test_miss_is_listed_where_a_node_does_not_beat_the_reference():
    hardened = {TYP: figures("rh_icg_x1", TYP, {"X0": {"bound": "above"}, "X1": {"fC": 20.0}})}
    kit = {"sg13g2_lgcp_1": {TYP: figures("sg13g2_lgcp_1", TYP, {"net1": {"fC": 30.0},
                                                                  "int_GATE": {"fC": 25.0}}, reference=True)}}
    rows, misses = report.compare(hardened, kit, [TYP])
    assert [row["verdict"] for row in rows] == [True, False]
    assert len(misses) == 1 and misses[0].startswith("miss: rh_icg_x1 X1 at typ_1p20V_25C: 20 fC")
    _, misses = report.compare(hardened, {}, [TYP])
    assert misses == ["miss: rh_icg_x1 against sg13g2_lgcp_1 at typ_1p20V_25C: the reference has no upset figures"]


# simulation

def test_injected_pulse_integrates_to_its_charge(tmp_path):
    charge_fc = 7.5
    deck = ["* strike pulse integral",
            "v_sense node 0 0",
            bench.strike_source(0, "node", bench.amplitude(charge_fc)),
            *bench.fine_steps(bench.STRIKE_NS, bench.FINE_NS),
            ".control",
            bench.tran_command(bench.check_times()[-1]),
            f"meas tran total integ i(v_sense) from=0 to={bench.check_times()[-1] * 1e-9}",
            f"meas tran early integ i(v_sense) from=0 to={bench.STRIKE_NS * 1e-9}",
            "wrdata times.txt i(v_sense)",
            'echo "total = $&total"',
            "quit", ".endc", ".end"]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run([shutil.which("ngspice"), "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    total = [line for line in done.stdout.splitlines() if line.startswith("total = ")]
    assert total, done.stdout
    assert abs(abs(float(total[-1].split("=")[1])) - charge_fc * 1e-15) <= 0.01 * charge_fc * 1e-15
    times = [float(line.split()[0]) for line in (tmp_path / "times.txt").read_text().splitlines()]
    start, stop = bench.STRIKE_NS * 1e-9, (bench.STRIKE_NS + bench.FINE_NS) * 1e-9
    steps = [later - earlier for earlier, later in zip(times, times[1:]) if start <= earlier < stop]
    assert steps and max(steps) <= 1.0001e-12


def test_one_real_pair_strike_on_the_latch(tmp_path):
    cell = subjects.project("rh_latp_x1")
    path = study.netlist_path(study.BUILD, "rh_latp_x1")
    ports, spelled = subjects.netlist_nets(path, cell)
    netlist = Netlist(path=path.resolve(), cell=cell.name, ports=ports, devices=0, digest="")
    state = next(item for item in bench.states(cell) if item.label == "stored 1 opaque D=0")
    item = bench.Bench(cell, netlist, ports, spelled, corner(TYP), state, "test")
    with Session(item.deck, tmp_path) as session:
        levels, holds, _ = item.probe(session)
        assert holds and levels["X0"] > 1.1 and levels["X1"] < 0.1
        types = both_types(cell)
        single = item.search(session, bench.Strike(label="X0", nets=("X0",), group="storage",
                                                   signs=bench.pulls(levels, types, ("X0",), VDD)))
        assert single.trials >= 1
        bench_pair = item.search(session, bench.Strike(label="X0+X2", nets=("X0", "X2"), group="pair",
                                                       signs=bench.pulls(levels, types, ("X0", "X2"), VDD)))
    assert not bench_pair.bound and LOWEST_FC < bench_pair.value < HIGHEST_FC
    assert bench_pair.key() <= single.key()


def test_clock_gate_pair_with_its_nmos_stack_node_upsets_in_the_drains_direction(tmp_path):
    cell = subjects.project("rh_icg_x1")
    path = study.netlist_path(study.BUILD, cell.name)
    ports, spelled = subjects.netlist_nets(path, cell)
    types = subjects.drain_types(path, cell, spelled)
    netlist = Netlist(path=path.resolve(), cell=cell.name, ports=ports, devices=0, digest="")
    state = next(item for item in bench.states(cell) if item.label == "stored 1 opaque E=1")
    item = bench.Bench(cell, netlist, ports, spelled, corner(TYP), state, "test")
    with Session(item.deck, tmp_path) as session:
        levels, holds, _ = item.probe(session)
        assert holds and levels["cn"] < 0.1 and levels["cp"] > VDD - 0.1 and levels["gn_a"] < 0.1
        found, idle = bench.strikes(cell, state, levels, VDD, types)
        pair = next(strike for strike in found if strike.label == "cn+gn_a")
        assert not idle and pair.signs == {"cn": -1.0, "gn_a": 1.0}
        assert item.upset(item.run(session, {net: sign * HIGHEST_FC for net, sign in pair.signs.items()}))


@pytest.mark.parametrize("kept, fresh, agree", [({"fC": 10.0}, {"fC": 10.04}, True),
                                                 ({"fC": 10.0}, {"fC": 10.06}, False),
                                                 ({"fC": 10.06}, {"fC": 10.0}, False),
                                                 ({"bound": "above"}, {"fC": 999.0}, False),
                                                 ({"bound": "above"}, {"bound": "above"}, True)])
def test_kit_check_allows_one_search_interval(kept, fresh, agree):
    from surhlatch.upset.__main__ import same
    assert same({"charge": fresh}, {"charge": kept}) is agree


# settling

VDD = 1.2
BAND = bench.SETTLE_MARGIN * VDD
STEP = 1e-3


@pytest.mark.parametrize("window, loose", [((VDD - BAND + STEP, VDD), False), ((VDD - BAND - STEP, VDD), True),
                                           ((0.0, BAND - STEP), False), ((0.0, BAND + STEP), True),
                                           ((0.0, VDD), True), ((VDD / 2, VDD / 2), True)])
def test_node_is_settled_only_within_the_margin_of_one_rail(window, loose):
    assert bench.unsettled({"a": window}, VDD) == (["a"] if loose else [])


def settling_bench(storage=("a",)):
    netlist = Netlist(path=Path("/nonexistent.spice"), cell="fake", ports=["A0", "A1", "S", "Y", "VDD", "VSS"],
                      devices=0, digest="")
    fake = subjects.Subject(name="fake", reference=False, kind="mux", pins={"A0": "input", "A1": "input",
                            "S": "input", "Y": "output", "VDD": "power", "VSS": "ground"}, output="Y",
                            storage=list(storage))
    spelled = {net: net for net, _ in fake.struck()}
    return bench.Bench(fake, netlist, netlist.ports, spelled, corner(TYP), bench.states(fake)[0], "test")


class SettlingSession:
    """Answers each check with the window of node a given for that check; the output sits at 0."""

    def __init__(self, windows):
        self.windows = windows
        self.commands = []

    def ask(self, point):
        self.commands.append(point.commands)
        check = int(point.label.rsplit("_", 1)[1])
        values = {}
        for name in point.figures:
            base = name.split("_")[0]
            if base == "floor0":
                values[name] = self.windows[check][0]
            elif base == "ceiling0":
                values[name] = self.windows[check][1]
            else:
                values[name] = 0.0
        return values


@pytest.mark.parametrize("last, settles", [(VDD - BAND + STEP, True), (VDD - BAND - STEP, False),
                                           (BAND - STEP, True), (BAND + STEP, False)])
def test_run_is_judged_at_the_end_only_within_the_margin(last, settles):
    times = bench.check_times()
    windows = [(0.3, 0.9)] * (len(times) - 1) + [(last, last)]
    item = settling_bench()
    session = SettlingSession(windows)
    if settles:
        figures = item.run(session, {"a": -5.0})
        assert figures["settled_ns"] == pytest.approx(bench.LONGEST_NS)
    else:
        with pytest.raises(UpsetError, match="undecided, a not within"):
            item.run(session, {"a": -5.0})
    assert len(session.commands) == len(times)
    assert all(commands[0] == "resume" for commands in session.commands[1:])


def test_run_that_settles_early_is_not_resumed():
    item = settling_bench()
    session = SettlingSession([(1.19, 1.2), (0.3, 0.9)])
    figures = item.run(session, {"a": -5.0})
    assert figures["settled_ns"] == pytest.approx(bench.FIRST_CHECK_NS)
    assert len(session.commands) == 1 and session.commands[0][0] == "delete all"
    stops = [command for command in session.commands[0] if command.startswith("stop when time = ")]
    assert len(stops) == len(bench.check_times()) - 1


def test_every_storage_node_and_the_output_are_judged():
    assert settling_bench(("a", "b")).judged == ["a", "b", "Y"]


def settling_netlist(path, final):
    """A fake cell whose node a falls to mid-rail after the strike and reaches final before the last hold."""
    times = bench.check_times()
    strike, last = bench.STRIKE_NS, times[-1] - bench.SETTLE_HOLD_NS - 0.1
    points = [(0.0, VDD), (strike, VDD), (strike + 0.1, VDD / 2), (last, final)]
    wave = " ".join(f"{time}n {level:.6f}" for time, level in points)
    path.write_text(".subckt fake A0 A1 S Y VDD VSS\n"
                    f"v_a a VSS pwl({wave})\n"
                    "r_y Y VSS 1k\n"
                    ".ends\n")
    return Netlist(path=path, cell="fake", ports=["A0", "A1", "S", "Y", "VDD", "VSS"], devices=0, digest="")


@pytest.mark.parametrize("final, settles", [(VDD - BAND + STEP, True), (VDD - BAND - STEP, False)])
def test_simulated_run_is_judged_only_once_settled(tmp_path, final, settles):
    item = settling_bench()
    item.deck.netlist = settling_netlist(tmp_path / "fake.spice", final)
    item.nodes = {"a": "xcell.a", "Y": "Y"}
    with Session(item.deck, tmp_path / "run") as session:
        if settles:
            figures = item.run(session, {})
            assert figures["settled_ns"] == pytest.approx(bench.LONGEST_NS)
            assert figures["node0"] == pytest.approx(VDD, abs=1e-6)
        else:
            with pytest.raises(UpsetError, match="undecided"):
                item.run(session, {})


# drain types and strike direction

def test_drain_types_are_read_from_the_extracted_netlist():
    cell = subjects.project("rh_icg_x1")
    path = study.netlist_path(study.BUILD, cell.name)
    _, spelled = subjects.netlist_nets(path, cell)
    types = subjects.drain_types(path, cell, spelled)
    assert types["cn"] == {"n"} and types["gm_a"] == {"n"} and types["cp"] == {"p"}
    assert types["gn_a"] == {"n", "p"} and types["X0"] == {"n", "p"}


@pytest.mark.parametrize("line, message", [("X0 x0 CLK VSS VSS sg13_hv_nmos w=1u l=0.45u", "cannot read"),
                                           ("X0 x0 CLK VSS sg13_lv_nmos w=1u l=0.13u", "cannot read")])
def test_unread_device_line_fails(tmp_path, line, message):
    cell = subjects.project("rh_latp_x1")
    path = tmp_path / "rh_latp_x1.spice"
    path.write_text(f".subckt rh_latp_x1 D CLK Q VDD VSS\n{line}\n.ends\n")
    with pytest.raises(UpsetError, match=message):
        subjects.drain_types(path, cell, {"X0": "x0"})


def test_missing_subcircuit_fails_the_drain_types(tmp_path):
    cell = subjects.project("rh_latp_x1")
    path = tmp_path / "rh_latp_x1.spice"
    path.write_text(".subckt nokit_cell A Y VDD VSS\n.ends\n")
    with pytest.raises(UpsetError, match="no subcircuit"):
        subjects.drain_types(path, cell, {"X0": "x0"})
    with pytest.raises(UpsetError, match="not found"):
        subjects.drain_types(tmp_path / "none.spice", cell, {"X0": "x0"})


ONE_TYPE = {"cn": frozenset("n"), "cp": frozenset("p")}
ICG_STATE = "stored 1 opaque E=0"


def icg_case(levels):
    cell = subjects.project("rh_icg_x1")
    types = dict(both_types(cell), **ONE_TYPE)
    state = next(item for item in bench.states(cell) if item.label == ICG_STATE)
    found, idle = bench.strikes(cell, state, levels, VDD, types)
    return cell, {strike.label: strike for strike in found}, idle


@pytest.mark.parametrize("net, level", [("cn", 0.0), ("cn", VDD), ("cn", -0.22), ("cp", 0.0), ("cp", VDD),
                                        ("cp", 1.29)])
def test_node_with_drains_of_one_type_is_struck_in_their_direction_at_either_level(net, level):
    cell = subjects.project("rh_icg_x1")
    levels = {name: VDD for name, _ in cell.struck()}
    levels[net] = level
    _, struck, idle = icg_case(levels)
    sign = -1.0 if net == "cn" else 1.0
    assert net in struck and net not in idle
    assert struck[net].signs == {net: sign}
    pair = struck[f"{net}+gn_a"]
    assert pair.signs[net] == sign and pair.signs["gn_a"] == -1.0
    assert f"drains,gn_a:pn,{net}:pn" in pair.entries
    found = first_amplitudes(fake_bench(), bench.Strike(label="a", nets=("a",), group="clock",
                                                         signs={"a": sign}))
    assert (found["a"] > 0) is (net == "cp")


@pytest.mark.parametrize("level", [0.0, VDD, -0.22, 1.29])
def test_node_with_both_drain_types_keeps_the_opposite_rail_rule(level):
    cell = subjects.project("rh_icg_x1")
    levels = {name: VDD for name, _ in cell.struck()}
    levels["gn_a"] = level
    _, struck, _ = icg_case(levels)
    assert struck["gn_a"].signs == {"gn_a": -1.0 if level > VDD / 2 else 1.0}


@pytest.mark.parametrize("gn_a, cn", [(0.0, 0.0), (0.0, VDD), (VDD, 0.0), (VDD, VDD)])
def test_pair_of_a_node_with_both_types_and_one_with_one_type(gn_a, cn):
    cell = subjects.project("rh_icg_x1")
    levels = {name: 0.0 for name, _ in cell.struck()}
    levels.update(gn_a=gn_a, cn=cn, cp=VDD - cn)
    _, struck, _ = icg_case(levels)
    pair = struck["cn+gn_a"]
    assert pair.entries == ["drains,gn_a:pn,cn:pn"]
    assert pair.signs == {"gn_a": -1.0 if gn_a > VDD / 2 else 1.0, "cn": -1.0}
    assert struck["cp+gn_a"].signs == {"gn_a": -1.0 if gn_a > VDD / 2 else 1.0, "cp": 1.0}


@pytest.mark.parametrize("x0", [0.0, VDD])
def test_listed_drain_of_a_node_with_one_type_acts_at_either_level(x0):
    cell = subjects.project("rh_latp_x1")
    types = dict(both_types(cell), X0=frozenset("n"))
    state = next(item for item in bench.states(cell) if item.label == "stored 1 opaque D=1")
    levels = {net: VDD for net, _ in cell.struck()}
    levels["X0"] = x0
    found, _ = bench.strikes(cell, state, levels, VDD, types)
    labels = {label: strike for strike in found for label in strike.entries}
    assert labels["value,X0:n,X2:n"].signs == {"X0": -1.0, "X2": -1.0}
    assert "value,X0:p,X2:p" not in labels and "adjacent,X0:p,X1:n" not in labels


def test_node_without_drains_is_never_struck():
    assert not bench.acts("pn", frozenset(), 0.0, VDD) and not bench.acts("pn", frozenset(), VDD, VDD)
    with pytest.raises(UpsetError, match="unknown drain role"):
        bench.acts("q", frozenset("n"), VDD, VDD)
    with pytest.raises(UpsetError, match="no drain"):
        bench.pulls({"cn": 0.0}, {"cn": frozenset()}, ("cn",), VDD)
    cell = subjects.project("rh_icg_x1")
    types = dict(both_types(cell), cn=frozenset())
    for level in (0.0, VDD):
        levels = {name: level for name, _ in cell.struck()}
        for state in bench.states(cell):
            found, idle = bench.strikes(cell, state, levels, VDD, types)
            assert not any("cn" in strike.nets for strike in found), state.label
            assert idle == (["cn"] if "clock" in state.groups else []), state.label


def idle_figures():
    data = figures("rh_icg_x1", TYP, {"X0": {"bound": "above"}})
    data["nodes"]["cn"] = {"group": "clock", "drain_types": "", "least": None,
                           "idle": ["stored 1 opaque E=1", "stored 0 opaque E=1"]}
    data["compared"].append("cn")
    data["drains"]["cn"] = ["cn"]
    return data


def test_node_without_drains_is_a_miss_not_a_pass():
    hardened = {TYP: idle_figures()}
    kit = {"sg13g2_lgcp_1": {TYP: figures("sg13g2_lgcp_1", TYP, {"net1": {"fC": 30.0}}, reference=True)}}
    rows, misses = report.compare(hardened, kit, [TYP])
    row = next(row for row in rows if row["node"] == "cn")
    assert row["figure"] is None and report.verdict_text(row) == "no drain, miss"
    assert any(line.startswith("miss: rh_icg_x1 cn at typ_1p20V_25C: no drain lies on the node") for line in misses)
    text = "\n".join(report.cell_section("rh_icg_x1", {TYP: dict(hardened[TYP], excluded=[])}))
    assert "because no drain lies on them: cn." in text


def test_node_never_struck_without_a_reason_fails():
    data = idle_figures()
    data["nodes"]["cn"]["idle"] = []
    with pytest.raises(UpsetError, match="no critical charge"):
        report.node_figure(data, "cn")


@pytest.mark.parametrize("pulls, text", [({"cn": "down"}, "stored 1, opaque, D = 0, pulled down"),
                                         ({"gn_a": "up", "cn": "down"}, "stored 1, opaque, D = 0, gn_a up, cn down")])
def test_state_text_names_the_strike_direction(pulls, text):
    item = {"stored": 1, "phase": "opaque", "data": 0, "pulls": pulls, "charge": {"fC": 24.25}}
    assert report.state_text(item) == text


# a level beyond its rail

@pytest.mark.parametrize("window", [(-0.22, -0.05), (-0.22, BAND - STEP), (1.25, 1.29), (VDD - BAND + STEP, 1.29)])
def test_node_beyond_its_rail_is_settled(window):
    assert bench.unsettled({"a": window}, VDD) == []


def test_zero_charge_run_reads_nodes_beyond_their_rails(tmp_path):
    item = settling_bench(("a", "b"))
    path = tmp_path / "fake.spice"
    path.write_text(".subckt fake A0 A1 S Y VDD VSS\n"
                    "v_a a VSS dc 1.29\n"
                    "v_b b VSS dc -0.22\n"
                    "v_y Y VSS dc -0.1\n"
                    ".ends\n")
    item.deck.netlist = Netlist(path=path, cell="fake", ports=["A0", "A1", "S", "Y", "VDD", "VSS"], devices=0,
                                digest="")
    item.nodes = {"a": "xcell.a", "b": "xcell.b", "Y": "Y"}
    with Session(item.deck, tmp_path / "run") as session:
        levels, holds, figures = item.probe(session)
    assert holds and figures["settled_ns"] == pytest.approx(bench.FIRST_CHECK_NS)
    assert levels["a"] == pytest.approx(1.29, abs=1e-6) and levels["b"] == pytest.approx(-0.22, abs=1e-6)
    types = {"a": BOTH, "b": BOTH, "Y": BOTH}
    assert bench.pulls(levels, types, ("a", "b"), VDD) == {"a": -1.0, "b": 1.0}


# overshoot

def test_overshoot_window_runs_to_the_next_clock_edge():
    cell = subjects.project("rh_latp_x1")
    _, _, edges, stop = bench.overshoot_plan(cell)
    windows = bench.overshoot_windows(edges, stop)
    assert windows[0] == (0.5, 1.5) and windows[1] == (1.5, 2.5) and windows[-1] == (5.5, stop)
    assert [time for _, time, _ in edges] == [start for start, _ in windows]


def test_overshoot_windows_of_the_mux_follow_both_clocks():
    cell = subjects.project("rh_ckmux2_x1")
    _, _, edges, stop = bench.overshoot_plan(cell)
    windows = dict(zip([time for _, time, _ in edges], bench.overshoot_windows(edges, stop)))
    assert windows[0.5] == (0.5, 1.0) and windows[2.0] == (2.0, 3.5) and windows[5.0] == (5.0, stop)


@pytest.mark.parametrize("order", [0, 1])
def test_overshoot_takes_the_greatest_peak_of_each_edge(order):
    edges = [("CLK", 0.5, True), ("CLK", 2.5, True), ("CLK", 1.5, False)]
    peaks = [1.21, 1.25, 1.19]
    if order:
        edges, peaks = edges[::-1], peaks[::-1]
    found = bench.overshoot_figures(edges, peaks, VDD)
    assert found["rise"] == pytest.approx(50.0) and found["fall"] == pytest.approx(-10.0)
    assert {(item["time_ns"], item["peak_mV"]) for item in found["edges"]} == {(0.5, 10.0), (2.5, 50.0),
                                                                                (1.5, -10.0)}


def test_kit_figures_of_an_older_study_fail(tmp_path):
    path = tmp_path / "kit_upset.json"
    kept = json.loads(report.KIT_FIXTURE.read_text())
    for by_corner in kept["cells"].values():
        for figures in by_corner.values():
            del figures["latest_settling_ns"]
    report.write_kit(kept["cells"], path)
    with pytest.raises(UpsetError, match="lacks latest_settling_ns"):
        report.load_kit(path)


def test_kit_figures_without_strike_directions_fail(tmp_path):
    path = tmp_path / "kit_upset.json"
    kept = json.loads(report.KIT_FIXTURE.read_text())
    figures = kept["cells"]["sg13g2_mux2_1"][TYP]
    del next(item for item in figures["nodes"].values() if item["strikes"])["strikes"][0]["pulls"]
    report.write_kit(kept["cells"], path)
    with pytest.raises(UpsetError, match="strikes without a direction"):
        report.load_kit(path)


@pytest.mark.parametrize("fresh, kept", [(["stored 1 opaque E=0"], []), ([], ["stored 1 opaque E=0"])])
def test_kit_check_fails_where_the_unstruck_states_differ(fresh, kept):
    from surhlatch.upset.__main__ import differences
    item = {"group": "clock", "least": None}
    one = {"excluded": [], "nodes": {"net3": dict(item, idle=fresh)}}
    other = {"excluded": [], "nodes": {"net3": dict(item, idle=kept)}}
    assert differences(one, other) and not differences(one, one)
