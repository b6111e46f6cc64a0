"""Second simulation of the GCLK glitch peak of the clock switch bench.

The deck's own measure (gclk_low_meas_pct, from .meas max over the simulator's
time points) and the figure that surhlatch.glitch prints from the linearised
waveform of the same ngspice run must agree within 1% or 1 mV.
"""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
from benchrun import parse_figures, run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "clock_switch.sp"
POST = ROOT / "benches" / "clock_switch_post.sh"
EXTRACTED = ROOT / "build" / "extracted"
LIMITS = ROOT / "signoff" / "surhlatch.limits.toml"
CORNER = "typ_1p20V_25C"

MEASURE = "gclk_low_meas_pct"
PEAK = "gclk_low_peak_pct"
RELATIVE = 0.01
ABSOLUTE_V = 0.001

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class DeckError(ValueError):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise DeckError(f"'{text}' is no SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def measure_window(deck_text):
    """Window of the .meas max that gclk_low_meas_pct is computed from."""
    source = re.search(rf"^\.meas\s+tran\s+{MEASURE}\s+param\s*=\s*'100\s*\*\s*(\w+)\s*/\s*vdd'\s*$",
                       deck_text, re.MULTILINE | re.IGNORECASE)
    if not source:
        raise DeckError(f"no .meas {MEASURE} = 100 * MAX / vdd in the deck")
    found = re.findall(rf"^\.meas\s+tran\s+{source.group(1)}\s+max\s+v\(gclk_low\)\s+from=(\S+)\s+to=(\S+)\s*$",
                       deck_text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise DeckError(f"expected one .meas {source.group(1)} max v(gclk_low) from= to=, found {len(found)}")
    return tuple(spice_number(value) for value in found[0])


def post_window(script_text):
    """Window that the post script hands to surhlatch.glitch for the peak."""
    lines = [line for line in script_text.splitlines() if re.search(rf"\s{PEAK}(\s|$)", line)]
    if len(lines) != 1:
        raise DeckError(f"expected one line of the post script for {PEAK}, found {len(lines)}")
    start = re.search(r"--start\s+(\S+)", lines[0])
    stop = re.search(r"--stop\s+(\S+)", lines[0])
    if not start or not stop:
        raise DeckError(f"the post script gives {PEAK} no --start and --stop")
    return spice_number(start.group(1)), spice_number(stop.group(1))


def corner(name=CORNER):
    with open(LIMITS, "rb") as handle:
        corners = [item for item in tomllib.load(handle).get("corner", []) if item.get("name") == name]
    if len(corners) != 1:
        pytest.fail(f"{LIMITS}: expected one corner {name}, found {len(corners)}")
    return corners[0]


def subcircuits(deck_text):
    names = []
    for line in deck_text.splitlines()[1:]:
        fields = line.split()
        if fields and fields[0][0].lower() == "x" and fields[-1] not in names:
            names.append(fields[-1])
    return names


def compose(deck_text, netlists, point):
    # the models, temperature, supply and cells that signoff supplies for a bench deck
    title, _, body = deck_text.partition("\n")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    models = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    header = [title, f".lib {models} mos_{point['process']}", f".temp {point['temp']}",
              f".param vdd={point['vdd']}"]
    header += [f".include {netlist}" for netlist in netlists]
    return "\n".join(header) + "\n" + body


def run_post(folder, vdd):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd),
                       PATH=str(Path(sys.executable).parent) + os.pathsep + os.environ.get("PATH", ""))
    return subprocess.run(["sh", str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True)


def tolerance_pct(measure_pct, vdd):
    return max(RELATIVE * abs(measure_pct), 100 * ABSOLUTE_V / vdd)


def disagreement(measure_pct, peak_pct, vdd):
    limit = tolerance_pct(measure_pct, vdd)
    if abs(peak_pct - measure_pct) > limit:
        return (f"{PEAK} {peak_pct:.4f}% against {MEASURE} {measure_pct:.4f}% of VDD, "
                f"tolerance {limit:.4f}%")
    return ""


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clock_switch_check")
    point = corner()
    text = DECK.read_text()
    netlists = [EXTRACTED / f"{name}.spice" for name in subcircuits(text)]
    deck = folder / "clock_switch.sp"
    deck.write_text(compose(text, netlists, point))
    figures = run_deck(deck, netlists, folder, ("gclk_low_max", MEASURE))
    post = run_post(folder, point["vdd"])
    if post.returncode != 0:
        pytest.fail(f"{POST.name} exited with {post.returncode}: {post.stderr.strip()}")
    figures.update(parse_figures(post.stdout, (PEAK,), "the post script's output"))
    return figures, point["vdd"], folder


def test_deck_and_glitch_use_one_window():
    assert measure_window(DECK.read_text()) == pytest.approx(post_window(POST.read_text()), abs=1e-15)


def test_glitch_peak_matches_the_deck_measure(bench):
    figures, vdd, _ = bench
    assert figures[MEASURE] == pytest.approx(100 * figures["gclk_low_max"] / vdd, rel=1e-4)
    assert disagreement(figures[MEASURE], figures[PEAK], vdd) == ""


def test_comparison_rejects_a_peak_just_past_the_tolerance(bench):
    figures, vdd, _ = bench
    measure = figures[MEASURE]
    limit = tolerance_pct(measure, vdd)
    for sign in (1, -1):
        assert disagreement(measure, measure + sign * 0.99 * limit, vdd) == ""
        assert disagreement(measure, measure + sign * 1.01 * limit, vdd) != ""
    for factor in (2.0, 0.5):
        assert disagreement(measure, factor * measure, vdd) != ""
        assert disagreement(factor * measure, measure, vdd) != ""


def test_tolerance_is_the_wider_of_one_percent_and_one_millivolt():
    assert tolerance_pct(1.0, 1.2) == pytest.approx(100 * 0.001 / 1.2)
    assert tolerance_pct(50.0, 1.2) == pytest.approx(0.5)


@pytest.mark.parametrize("text", [
    "",
    "gclk_low_max = 0.0137\ngclk_low_meas_pct = failed\n",
    "gclk_low_max = 0.0137\ngclk_low_meas_pct = 1.14\ngclk_low_meas_pct = 1.14\n",
])
def test_missing_or_failed_measure_fails(text):
    with pytest.raises(pytest.fail.Exception):
        parse_figures(text, ("gclk_low_max", MEASURE))


def test_post_script_fails_without_or_with_a_garbled_waveform(bench, tmp_path):
    _, vdd, folder = bench
    assert run_post(tmp_path, vdd).returncode != 0
    garbled = (folder / "gclk_low.txt").read_text().splitlines()
    garbled[len(garbled) // 2] = garbled[len(garbled) // 2].split()[0] + " x"
    (tmp_path / "gclk_low.txt").write_text("\n".join(garbled) + "\n")
    (tmp_path / "gclk_high.txt").write_text((folder / "gclk_high.txt").read_text())
    assert run_post(tmp_path, vdd).returncode != 0


@pytest.mark.parametrize("deck_text", [
    ".meas tran gclk_low_max max v(gclk_low) from=15n to=35n\n",
    ".meas tran gclk_low_max max v(gclk_low) from=15q to=35n\n"
    ".meas tran gclk_low_meas_pct param='100 * gclk_low_max / vdd'\n",
    ".meas tran gclk_low_max max v(gclk_low) from=15n\n"
    ".meas tran gclk_low_meas_pct param='100 * gclk_low_max / vdd'\n",
])
def test_missing_or_garbled_measure_window_fails(deck_text):
    with pytest.raises(DeckError):
        measure_window(deck_text)


@pytest.mark.parametrize("script_text", [
    "python3 -m surhlatch.glitch w.txt v(gclk_low) gclk_low_peak_pct --start 15e-9\n",
    "python3 -m surhlatch.glitch w.txt v(gclk_low) gclk_low_peak_pct --start 15e-9 --stop 3x5e-9\n",
    "python3 -m surhlatch.glitch w.txt v(gclk_low) other --start 15e-9 --stop 35e-9\n",
])
def test_missing_or_garbled_post_window_fails(script_text):
    with pytest.raises(DeckError):
        post_window(script_text)
