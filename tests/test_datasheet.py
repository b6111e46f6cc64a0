import re
from pathlib import Path

import klayout.db as db
import pytest

from surhlatch import datasheet

CASE = Path(__file__).parent / "cases" / "datasheet_case.lib"

INVERTER = """[cell]
name = "{name}"
generator = "klayout.db"
function = "!A"
nearest_kit_cell = "{kit}"

[pins]
A = "input"
Y = "output"
VDD = "power"
VSS = "ground"
"""

TAP = """[cell]
name = "case_tap"
generator = "klayout.db"
role = "tap"

[pins]
VDD = "power"
VSS = "ground"
"""


def cell_file(folder, name, text):
    pins = "A Y VDD VSS" if "A = " in text else "VDD VSS"
    (folder / "cells" / name).mkdir(parents=True, exist_ok=True)
    (folder / "cells" / name / f"{name}.toml").write_text(text)
    (folder / "cells" / name / f"{name}.cdl").write_text(f".SUBCKT {name} {pins}\n.ENDS\n")


def layout(folder, name, outline=True):
    target = db.Layout()
    top = target.create_cell(name)
    layer = (189, 4) if outline else (8, 0)
    top.shapes(target.layer(*layer)).insert(db.DBox(0, 0, 2.4, 5.88))
    target.write(str(folder / f"{name}.gds"))


def sources(folder, own=CASE, kit=CASE):
    return datasheet.Sources(cells=folder / "cells", own=str(own), kit=str(kit),
                             gds=str(folder / "{cell}.gds"))


@pytest.fixture
def case(tmp_path):
    cell_file(tmp_path, "case_inv", INVERTER.format(name="case_inv", kit="case_kit_inv"))
    layout(tmp_path, "case_inv")
    return tmp_path


def row(page, figure):
    lines = page.splitlines()
    start = lines.index(f"     - {figure}")
    return [line.removeprefix("     -").strip() for line in lines[start + 1:start + 5]]


def test_figures_at_the_middle_point(case):
    page = datasheet.Generator(sources(case)).page("case_inv")
    assert page.splitlines()[0] == datasheet.HEADER
    assert row(page, "cell_rise (ps)")[0::2] == ["133.0", "133.0"]
    assert row(page, "cell_fall (ps)")[0::2] == ["233.0", "233.0"]
    assert row(page, "rise_transition (ps)")[0::2] == ["333.0", "333.0"]
    assert row(page, "fall_transition (ps)")[0::2] == ["433.0", "433.0"]
    assert row(page, "rise_power (fJ)")[0::2] == ["5.33", "5.33"]
    assert row(page, "fall_power (fJ)")[0::2] == ["6.33", "6.33"]
    assert "     - 2.34" in page and "     - 12.3" in page
    assert "     - 14.11" in page


def test_kit_without_matching_pins_says_so(case):
    page = datasheet.Generator(sources(case)).page("case_inv")
    assert row(page, "cell_rise (ps)")[1::2] == ["no matching arc", "no matching arc"]


def test_kit_pins_map_and_interpolate(case):
    text = INVERTER.format(name="case_inv", kit="case_kit_inv") + '\n[datasheet]\nkit_pins = {A = "IN", Y = "OUT"}\n'
    cell_file(case, "case_inv", text)
    page = datasheet.Generator(sources(case)).page("case_inv")
    # the kit cell's load axis has 0.06 and 0.108 around 0.0648, a tenth of the way
    assert row(page, "cell_rise (ps)")[1::2] == ["533.1", "533.1"]
    assert row(page, "fall_power (fJ)")[1::2] == ["8.33", "8.33"]
    assert "interpolated" in page
    assert "     - 56.8" in page


def test_kit_pins_of_unknown_pin_fail(case):
    text = INVERTER.format(name="case_inv", kit="case_kit_inv") + '\n[datasheet]\nkit_pins = {B = "IN"}\n'
    cell_file(case, "case_inv", text)
    with pytest.raises(datasheet.DatasheetError, match="does not have"):
        datasheet.Generator(sources(case)).page("case_inv")


def test_usage_paragraphs_are_printed(case):
    text = INVERTER.format(name="case_inv", kit="case_kit_inv") + '\n[datasheet]\nusage = ["Keep A away from Y."]\n'
    cell_file(case, "case_inv", text)
    page = datasheet.Generator(sources(case)).page("case_inv")
    assert "Use\n---\n\nKeep A away from Y.\n" in page


def test_garbled_usage_fails(case):
    text = INVERTER.format(name="case_inv", kit="case_kit_inv") + '\n[datasheet]\nusage = "not a list"\n'
    cell_file(case, "case_inv", text)
    with pytest.raises(datasheet.DatasheetError, match="usage"):
        datasheet.Generator(sources(case)).page("case_inv")


def test_table_without_the_middle_point_fails(case, tmp_path):
    shifted = tmp_path / "shifted.lib"
    shifted.write_text(CASE.read_text().replace("0.3294", "0.3300"))
    with pytest.raises(datasheet.DatasheetError, match="fourth index"):
        datasheet.Generator(sources(case, own=shifted)).page("case_inv")


def test_missing_liberty_fails(case, tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="Liberty not found"):
        datasheet.Generator(sources(case, own=tmp_path / "none.lib")).page("case_inv")


def test_garbled_liberty_fails(case, tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(CASE.read_text()[:900])
    with pytest.raises(datasheet.DatasheetError, match="unreadable Liberty"):
        datasheet.Generator(sources(case, own=garbled)).page("case_inv")


def test_cell_missing_from_liberty_fails(case):
    cell_file(case, "case_nand", INVERTER.format(name="case_nand", kit="case_kit_inv"))
    layout(case, "case_nand")
    with pytest.raises(datasheet.DatasheetError, match="case_nand not in the Liberty"):
        datasheet.Generator(sources(case)).page("case_nand")


def test_missing_layout_fails(case):
    (case / "case_inv.gds").unlink()
    with pytest.raises(datasheet.DatasheetError, match="layout not found"):
        datasheet.Generator(sources(case)).page("case_inv")


def test_layout_without_outline_fails(case):
    layout(case, "case_inv", outline=False)
    with pytest.raises(datasheet.DatasheetError, match="prBoundary"):
        datasheet.Generator(sources(case)).page("case_inv")


def test_unknown_kit_cell_fails(case):
    cell_file(case, "case_inv", INVERTER.format(name="case_inv", kit="nokit_inv_1"))
    with pytest.raises(datasheet.DatasheetError, match="nokit_inv_1 not in the Liberty"):
        datasheet.Generator(sources(case)).page("case_inv")


def test_cell_without_arcs_has_no_timing(case):
    cell_file(case, "case_tap", TAP)
    layout(case, "case_tap")
    page = datasheet.Generator(sources(case)).page("case_tap")
    assert "Size" in page and "Timing" not in page and "Leakage" not in page


def test_rounding_keeps_runs_equal(case, tmp_path):
    def nudge(match):
        return repr(float(match.group()) * (1 + 1e-7))

    figures = ('"', "capacitance", "cell_leakage_power")
    lines = [re.sub(r"\d+\.\d+", nudge, line) if line.lstrip().startswith(figures) else line
             for line in CASE.read_text().splitlines()]
    nudged = tmp_path / "nudged" / CASE.name
    nudged.parent.mkdir()
    nudged.write_text("\n".join(lines) + "\n")
    first = datasheet.Generator(sources(case)).page("case_inv")
    assert datasheet.Generator(sources(case)).page("case_inv") == first
    assert datasheet.Generator(sources(case, own=nudged, kit=nudged)).page("case_inv") == first
    assert nudged.read_text() != CASE.read_text()


def test_picture_is_written(case, tmp_path):
    out = tmp_path / "doc"
    datasheet.Generator(sources(case)).write("case_inv", out)
    assert (out / "case_inv.rst").is_file()
    assert (out / "case_inv.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


LATCH = """[cell]
name = "{name}"
generator = "klayout.db"
function = "{function}"

[pins]
{pins}
VDD = "power"
VSS = "ground"

[latch]
{latch}
"""


def latch_case(folder, name, inputs, output, latch, function="IQ"):
    pins = "\n".join(f'{pin} = "input"' for pin in inputs) + f'\n{output} = "output"'
    text = LATCH.format(name=name, function=function, pins=pins, latch=latch)
    (folder / "cells" / name).mkdir(parents=True, exist_ok=True)
    (folder / "cells" / name / f"{name}.toml").write_text(text)
    ports = " ".join(inputs + [output, "VDD", "VSS"])
    (folder / "cells" / name / f"{name}.cdl").write_text(f".SUBCKT {name} {ports}\n.ENDS\n")
    layout(folder, name)


def function_rows(page):
    lines = page.splitlines()
    start = lines.index("   :header-rows: 1", lines.index("Function")) + 2
    rows = []
    for line in lines[start:lines.index("", start)]:
        if line.startswith("   * -"):
            rows.append([])
        rows[-1].append(line.removeprefix("   * -").removeprefix("     -").strip())
    return rows


def test_positive_latch(tmp_path):
    latch_case(tmp_path, "case_latp", ["D", "CLK"], "Q", 'enable = "CLK"\ndata_in = "D"')
    page = datasheet.Generator(sources(tmp_path)).page("case_latp")
    assert ("case_latp is a positive latch with the data input D, the enable CLK and the output Q. "
            "It is transparent while CLK = 1 and opaque while CLK = 0.") in page
    assert "function" not in page.split("Pins")[0]
    assert function_rows(page) == [["CLK", "Latch", "Q"], ["1", "transparent", "follows D"],
                                   ["0", "opaque", "holds the value of D at the falling edge of CLK"]]


def test_negative_latch(tmp_path):
    latch_case(tmp_path, "case_latn", ["D", "CLKN"], "Q", 'enable = "!CLKN"\ndata_in = "D"')
    page = datasheet.Generator(sources(tmp_path)).page("case_latn")
    assert "case_latn is a negative latch" in page
    assert "It is transparent while CLKN = 0 and opaque while CLKN = 1." in page
    assert function_rows(page) == [["CLKN", "Latch", "Q"], ["0", "transparent", "follows D"],
                                   ["1", "opaque", "holds the value of D at the rising edge of CLKN"]]


def test_latch_with_active_low_reset(tmp_path):
    latch_case(tmp_path, "case_latrn", ["D", "CLK", "RN"], "Q", 'enable = "CLK"\ndata_in = "D"')
    page = datasheet.Generator(sources(tmp_path)).page("case_latrn")
    assert "case_latrn is a positive latch" in page and "RN is an active-low reset input." in page
    assert function_rows(page) == [["RN", "CLK", "Latch", "Q"], ["0", "any", "cleared", "0"],
                                   ["1", "1", "transparent", "follows D"],
                                   ["1", "0", "opaque", "holds the value of D at the falling edge of CLK"]]


def test_clock_gate(tmp_path):
    latch_case(tmp_path, "case_icg", ["CLK", "E"], "GCLK", 'enable = "!CLK"\ndata_in = "E"', "(CLK * IQ)")
    page = datasheet.Generator(sources(tmp_path)).page("case_icg")
    assert ("case_icg is an integrated clock gate (latch_posedge in Liberty) with the clock CLK, the enable E "
            "and the gated clock GCLK. GCLK = CLK AND E, with E latched while CLK = 0. The latch is "
            "transparent while CLK = 0 and opaque while CLK = 1.") in page
    assert function_rows(page) == [["CLK", "Latch", "GCLK"], ["0", "transparent", "0"],
                                   ["1", "opaque", "the value of E at the rising edge of CLK"]]


@pytest.mark.parametrize("latch", [
    'data_in = "D"',
    'enable = ""\ndata_in = "D"',
    'enable = 5\ndata_in = "D"',
    'enable = "!!CLK"\ndata_in = "D"',
    'enable = "CLK &"\ndata_in = "D"',
    'enable = "CLKX"\ndata_in = "D"',
    'enable = "Q"\ndata_in = "D"',
    'enable = "CLK"\ndata_in = "!D"',
])
def test_missing_or_garbled_enable_fails(tmp_path, latch):
    latch_case(tmp_path, "case_latp", ["D", "CLK"], "Q", latch)
    with pytest.raises(datasheet.DatasheetError, match="latch"):
        datasheet.Generator(sources(tmp_path)).page("case_latp")


@pytest.mark.parametrize("name, inputs, output, latch, function", [
    ("case_latp", ["D", "CLK"], "Q", 'enable = "!CLK"\ndata_in = "D"', "IQ"),
    ("case_latn", ["D", "CLKN"], "Q", 'enable = "CLKN"\ndata_in = "D"', "IQ"),
    ("case_icg", ["CLK", "E"], "GCLK", 'enable = "CLK"\ndata_in = "E"', "(CLK * IQ)"),
    ("case_latp", ["D", "CLK"], "Q", 'enable = "CLK"\ndata_in = "D"', "!IQ"),
    ("case_latp", ["D", "CLK", "SE"], "Q", 'enable = "CLK"\ndata_in = "D"', "IQ"),
])
def test_cell_file_disagreeing_with_the_liberty_fails(tmp_path, name, inputs, output, latch, function):
    latch_case(tmp_path, name, inputs, output, latch, function)
    with pytest.raises(datasheet.DatasheetError, match=name):
        datasheet.Generator(sources(tmp_path)).page(name)


@pytest.mark.parametrize("old, new, match", [
    ('enable : "CLK";\n      data_in : "D";\n    }\n  }\n  cell (case_latn)',
     'data_in : "D";\n    }\n  }\n  cell (case_latn)', "latch group with enable"),
    ('"L L : - : L, L H : - : H, H - : - : N"', '"L L : - : L, L H : - : H, H - : N"', "not understood"),
    ('"L L : - : L, L H : - : H, H - : - : N"', '"H L : - : L, H H : - : H, L - : - : N"', "latch_posedge"),
    ('state_function : "(CLK * IQ)"', 'state_function : "(CLK * IQ * E)"', "besides"),
])
def test_garbled_liberty_latch_fails(tmp_path, old, new, match):
    text = CASE.read_text()
    assert text.count(old) == 1
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text.replace(old, new))
    latch_case(tmp_path, "case_latp", ["D", "CLK"], "Q", 'enable = "CLK"\ndata_in = "D"')
    latch_case(tmp_path, "case_icg", ["CLK", "E"], "GCLK", 'enable = "!CLK"\ndata_in = "E"', "(CLK * IQ)")
    name = "case_icg" if "case_latn" not in old else "case_latp"
    with pytest.raises(datasheet.DatasheetError, match=match):
        datasheet.Generator(sources(tmp_path, own=garbled)).page(name)
