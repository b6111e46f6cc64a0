"""Second simulation of one typical Liberty point of rh_inv_x1.

The input capacitance of A to first order, from the extracted netlist and the
oxide thickness of the tt models (epsilon_ox = 3.9 * 8.854e-12 F/m):

    pmos  W 1.12 um, L 0.13 um, tox 1.97 nm, Cox 17.5 fF/um2   2.55 fF
    nmos  W 0.74 um, L 0.13 um, tox 2.24 nm, Cox 15.4 fF/um2   1.48 fF
    wiring on A (Cw0 + Cw1 + Cw2)                              0.76 fF
    total                                                      4.8 fF

The testbench gives about 3.7 fF. The estimate is higher because each channel
presents the full Cox W L only while it is inverted, which is part of the swing.
"""

from pathlib import Path

import pytest
import benchrun
from benchrun import run_deck
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "rh_inv_x1_check.sp"
NETLIST = ROOT / "build" / "extracted" / "rh_inv_x1.spice"
LIBERTY = ROOT / "lib" / "typ_1p20V_25C" / "surhlatch_typ_1p20V_25C.lib"

FIGURES = ("delay_rise_ps", "delay_fall_ps", "cap_a_ff")
SLEW_NS = 0.3294
LOAD_PF = 0.0648
POINT = 3

DELAY_RELATIVE = 0.03
DELAY_ABSOLUTE_PS = 2.0
CAP_RELATIVE = 0.05

def read_liberty():
    if not LIBERTY.is_file():
        pytest.fail(f"{LIBERTY} is missing")
    library = parse_liberty(LIBERTY.read_text())
    assert library["time_unit"] == "1ns"
    assert [str(part).lower() for part in library["capacitive_load_unit"]] == ["1", "pf"]

    cell = select_cell(library, "rh_inv_x1")
    pin_a = select_pin(cell, "A")
    pin_y = select_pin(cell, "Y")
    arcs = [timing for timing in pin_y.get_groups("timing") if timing["related_pin"] == "A"]
    assert len(arcs) == 1, f"expected one A to Y arc, found {len(arcs)}"

    figures = {"cap_a_ff": float(pin_a["capacitance"]) * 1e3}
    for table, name in (("cell_rise", "delay_rise_ps"), ("cell_fall", "delay_fall_ps")):
        groups = arcs[0].get_groups(table)
        assert len(groups) == 1, f"expected one {table} table, found {len(groups)}"
        assert groups[0].get_array("index_1")[0][POINT] == pytest.approx(SLEW_NS)
        assert groups[0].get_array("index_2")[0][POINT] == pytest.approx(LOAD_PF)
        figures[name] = groups[0].get_array("values")[POINT][POINT] * 1e3
    return figures


def tolerance(name, value):
    if name == "cap_a_ff":
        return CAP_RELATIVE * abs(value)
    return max(DELAY_RELATIVE * abs(value), DELAY_ABSOLUTE_PS)


def mismatches(bench, liberty):
    return benchrun.mismatches(bench, liberty, FIGURES, tolerance)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return run_deck(DECK, NETLIST, tmp_path_factory.mktemp("rh_inv_x1_check"), FIGURES)


@pytest.fixture(scope="module")
def liberty():
    return read_liberty()


def test_bench_matches_liberty(bench, liberty):
    assert mismatches(bench, liberty) == []


def test_comparison_rejects_swapped_and_doubled_delays(bench, liberty):
    swapped = dict(liberty, delay_rise_ps=liberty["delay_fall_ps"], delay_fall_ps=liberty["delay_rise_ps"])
    assert len(mismatches(bench, swapped)) == 2

    for name in FIGURES:
        doubled = dict(liberty, **{name: 2 * liberty[name]})
        assert [line.split(":")[0] for line in mismatches(bench, doubled)] == [name]
