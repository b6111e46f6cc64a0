"""Second simulation of the typical setup and hold of D to the falling edge of CLK in rh_latp_x1."""

from pathlib import Path

import pytest
import benchrun
from benchrun import run_deck
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "rh_latp_x1_constraint_check.sp"
NETLIST = ROOT / "build" / "extracted" / "rh_latp_x1.spice"
LIBERTY = ROOT / "lib" / "typ_1p20V_25C" / "surhlatch_typ_1p20V_25C.lib"

FIGURES = ("setup_rise_ps", "setup_fall_ps", "hold_rise_ps", "hold_fall_ps")
TABLES = {"setup_rise_ps": ("setup_falling", "rise_constraint"), "setup_fall_ps": ("setup_falling", "fall_constraint"),
          "hold_rise_ps": ("hold_falling", "rise_constraint"), "hold_fall_ps": ("hold_falling", "fall_constraint")}
SLEW_NS = 0.0186

RELATIVE = 0.05
ABSOLUTE_PS = 3.0

def read_liberty():
    if not LIBERTY.is_file():
        pytest.fail(f"{LIBERTY} is missing")
    library = parse_liberty(LIBERTY.read_text())
    assert library["time_unit"] == "1ns"

    cell = select_cell(library, "rh_latp_x1")
    pin_d = select_pin(cell, "D")
    figures = {}
    for name, (kind, table) in TABLES.items():
        arcs = [timing for timing in pin_d.get_groups("timing")
                if timing["timing_type"] == kind and timing["related_pin"] == "CLK"]
        assert len(arcs) == 1, f"expected one {kind} arc from CLK on D, found {len(arcs)}"
        groups = arcs[0].get_groups(table)
        assert len(groups) == 1, f"expected one {table} table, found {len(groups)}"
        assert groups[0].get_array("index_1")[0][0] == pytest.approx(SLEW_NS)
        assert groups[0].get_array("index_2")[0][0] == pytest.approx(SLEW_NS)
        figures[name] = groups[0].get_array("values")[0][0] * 1e3
    return figures


def tolerance(value):
    return max(RELATIVE * abs(value), ABSOLUTE_PS)


def mismatches(bench, liberty):
    return benchrun.mismatches(bench, liberty, FIGURES, lambda name, value: tolerance(value))


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return run_deck(DECK, NETLIST, tmp_path_factory.mktemp("rh_latp_x1_constraint_check"), FIGURES)


@pytest.fixture(scope="module")
def liberty():
    return read_liberty()


def test_bench_matches_liberty(bench, liberty):
    assert mismatches(bench, liberty) == []


@pytest.mark.parametrize("first, second", [("setup_rise_ps", "setup_fall_ps"), ("hold_rise_ps", "hold_fall_ps"),
                                           ("setup_rise_ps", "hold_rise_ps")])
def test_comparison_rejects_swapped_edges_and_checks(bench, liberty, first, second):
    # a swap can only be caught where the two figures differ by more than the tolerance
    assert abs(liberty[first] - liberty[second]) > max(tolerance(liberty[name]) for name in (first, second))
    swapped = dict(bench, **{first: bench[second], second: bench[first]})
    assert len(mismatches(swapped, liberty)) == 2


def test_comparison_rejects_scaled_figures(bench, liberty):
    for name in FIGURES:
        for factor in (2.0, 0.5):
            scaled = dict(bench, **{name: factor * bench[name]})
            assert [line.split(":")[0] for line in mismatches(scaled, liberty)] == [name]
