"""Setup and hold of the latches and clock gates, simulated at the Liberty's own figures.

At every point of the setup and hold tables, at two loads, the data edge is placed at the Liberty's value
and, for an output that changes, once more far from the clock edge (early data). Setup holds where the new
value passes half swing no more than 10% later than with early data, and stays within 10% of VDD of its rail
from a tenth later than early data brings it there; hold holds where the old value stays within 10% of VDD of
its rail, or, where the old value is a GCLK pulse, where the pulse is held as a setup is. Each figure
printed is the worst run of its kind.

    python3 -m surhlatch.setuphold rh_icg_x1

The corner, supply, model header, netlist and run folder come from the SIGNOFF_ variables that a sign-off
command bench is given, or from the options.
"""
import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin

from surhlatch import ROOT, cellfile, cores
from surhlatch.cellfile import CellFileError
from surhlatch.characterise import CharacteriseError
from surhlatch.characterise.spice import error_lines, ngspice_path, number, read_netlist, spiceinit
from surhlatch.glitch import WaveformError, read_waveform

CLOCK = "CLK"
LOADS_PF = (0.001, 0.0648)
QUIET_NS = 1.0
# early data ends its ramp this long before the clock ramp starts, or starts this long after it ends
APART_NS = 1.0
TAIL_NS = 3.0
STEP_NS = 0.005
STEPS_PER_RAMP = 10
LEVEL_SHARE = 0.1
# an output that changes is held to its rail from a tenth later than early data brings it there
PUSH_OUT = 0.1
# the figure of a run whose output never takes its value
NEVER_PCT = 1000.0
# delays and the middles of the ramps are taken at half swing
HALF = {f"{kind}_threshold_pct_{edge}": 50.0 for kind in ("input", "output") for edge in ("rise", "fall")}


class WindowError(RuntimeError):
    pass


@dataclass(frozen=True)
class Cell:
    data: str
    output: str
    closing: str
    # a clock gate's delay is taken from its clock edge, a latch's from its data edge
    gate: bool

    def delayed(self, check, edge):
        # a latch's output changes after a setup edge and keeps its value after a hold edge; a clock gate
        # owes a GCLK pulse wherever E is high at the clock edge, and keeps GCLK low elsewhere
        return target(check, edge) == 1 if self.gate else check == "setup"


CELLS = {
    "rh_latp_x1": Cell(data="D", output="Q", closing="falling", gate=False),
    "rh_icg_x1": Cell(data="E", output="GCLK", closing="rising", gate=True),
}
CHECKS = [(check, edge) for check in ("setup", "hold") for edge in ("rise", "fall")]


def target(check, edge):
    """The output level owed after a setup edge (the new data) or a hold edge (the old data)."""
    return int((edge == "rise") == (check == "setup"))


# the Liberty

def _text(value):
    return str(value).strip().strip('"')


def _figure(path, group, key):
    try:
        return float(_text(group[key]))
    except (TypeError, ValueError) as error:
        raise WindowError(f"{path}: {key} is missing or not a number") from error


@dataclass
class Tables:
    # a slew divided by this is the full ramp
    share: float
    # {(check, edge): {(data_slew, clock_slew): value}} in ns
    values: dict


def read_liberty(path, name, cell):
    path = Path(path)
    if not path.is_file():
        raise WindowError(f"{path}: Liberty not found")
    try:
        library = parse_liberty(path.read_text())
        group = select_cell(library, name)
        pin = select_pin(group, cell.data)
    except Exception as error:
        raise WindowError(f"{path}: no {name} pin {cell.data} ({error})") from error
    if library["time_unit"] is None or _text(library["time_unit"]) != "1ns":
        raise WindowError(f"{path}: time_unit {library['time_unit']} is not 1ns")
    for key, value in HALF.items():
        if _figure(path, library, key) != value:
            raise WindowError(f"{path}: {key} is {_text(library[key])}, not {value:g}")
    lower = {_figure(path, library, f"slew_lower_threshold_pct_{edge}") for edge in ("rise", "fall")}
    upper = {_figure(path, library, f"slew_upper_threshold_pct_{edge}") for edge in ("rise", "fall")}
    if len(lower) != 1 or len(upper) != 1 or not 0 <= min(lower) < min(upper) <= 100:
        raise WindowError(f"{path}: slew thresholds {sorted(lower)} and {sorted(upper)} are not one pair")
    derate = _figure(path, library, "slew_derate_from_library")
    if derate <= 0:
        raise WindowError(f"{path}: slew_derate_from_library {derate:g} is not positive")
    templates = {_text(each.args[0]): each for each in library.get_groups("lu_table_template")}

    values = {}
    for check in ("setup", "hold"):
        kind = f"{check}_{cell.closing}"
        timings = [timing for timing in pin.get_groups("timing")
                   if _text(timing["timing_type"]) == kind and _text(timing["related_pin"]) == CLOCK]
        if len(timings) != 1:
            raise WindowError(f"{path}: {name} has {len(timings)} {kind} arcs of {cell.data} to {CLOCK}, not one")
        for edge in ("rise", "fall"):
            tables = timings[0].get_groups(f"{edge}_constraint")
            if len(tables) != 1:
                raise WindowError(f"{path}: {name} {kind} of {cell.data} has no single {edge}_constraint table")
            values[(check, edge)] = _table(path, f"{name} {kind} {edge}_constraint", tables[0], templates)
    return Tables(share=(min(upper) - min(lower)) / 100 / derate, values=values)


def _table(path, where, table, templates):
    template = templates.get(_text(table.args[0]) if table.args else "")
    if template is None:
        raise WindowError(f"{path}: {where} has no lu_table_template")
    variables = [_text(template[f"variable_{index}"]) for index in (1, 2)]
    if sorted(variables) != ["constrained_pin_transition", "related_pin_transition"]:
        raise WindowError(f"{path}: {where} is indexed by {variables}, not by the data and clock slews")
    try:
        axes = []
        for index in (1, 2):
            source = table if table[f"index_{index}"] is not None else template
            if source[f"index_{index}"] is None:
                raise WindowError(f"{path}: {where} has no index_{index}")
            axes.append([float(value) for value in source.get_array(f"index_{index}").flatten()])
        values = table.get_array("values")
    except (TypeError, ValueError) as error:
        raise WindowError(f"{path}: {where} holds a figure that is not a number ({error})") from error
    if values.shape != (len(axes[0]), len(axes[1])):
        raise WindowError(f"{path}: {where} holds {values.shape} values for axes of {len(axes[0])} and {len(axes[1])}")
    found = {}
    for row, first in enumerate(axes[0]):
        for column, second in enumerate(axes[1]):
            slews = (first, second) if variables[0] == "constrained_pin_transition" else (second, first)
            found[slews] = float(values[row, column])
    return found


# runs

@dataclass(frozen=True)
class Run:
    cell: str
    check: str
    edge: str
    data_slew: float
    clock_slew: float
    load: float
    # the data edge's middle after the clock edge's middle, in ns
    offset: float
    reference: bool

    @property
    def label(self):
        kind = "reference" if self.reference else "liberty"
        return (f"{self.check}_{self.edge}_{kind}_d{self.data_slew:g}_c{self.clock_slew:g}_"
                f"{self.load * 1000:g}ff")

    @property
    def key(self):
        return self.check, self.edge, self.data_slew, self.clock_slew, self.load


def apart(data_ramp, clock_ramp):
    return APART_NS + (data_ramp + clock_ramp) / 2


def plan(name, cell, tables):
    """Every run of one corner: each table point at its Liberty value at each load, and with early data
    where the output changes."""
    runs = []
    points = sorted(tables.values[CHECKS[0]])
    for check, edge in CHECKS:
        if sorted(tables.values[(check, edge)]) != points:
            raise WindowError(f"{name}: the {check} {edge} table has other points than the "
                              f"{' '.join(CHECKS[0])} table")
    for data_slew, clock_slew in points:
        early = apart(data_slew / tables.share, clock_slew / tables.share)
        for check, edge in CHECKS:
            value = tables.values[(check, edge)][(data_slew, clock_slew)]
            for load in LOADS_PF:
                runs.append(Run(name, check, edge, data_slew, clock_slew, load,
                                -value if check == "setup" else value, False))
                if cell.delayed(check, edge):
                    runs.append(Run(name, check, edge, data_slew, clock_slew, load,
                                    -early if check == "setup" else early, True))
    return runs


@dataclass(frozen=True)
class Timing:
    clock: float
    stop: float


def timing(data_ramp, clock_ramp, offsets):
    """The clock edge's middle and the run's end, the same for every run of a table point."""
    early = apart(data_ramp, clock_ramp)
    clock = QUIET_NS + data_ramp / 2 + max([early] + [-offset for offset in offsets])
    stop = clock + max([early] + list(offsets)) + data_ramp / 2 + TAIL_NS
    return Timing(clock=clock, stop=stop)


def ports(netlist, name):
    """The ports of the netlist's one subcircuit, which must be the cell's, in its own order."""
    try:
        return read_netlist(netlist, cellfile.read(name)).ports
    except (CharacteriseError, CellFileError) as error:
        raise WindowError(str(error)) from error


def pwl(points):
    return "pwl(" + " ".join(f"{number(time * 1e-9)} {number(level)}" for time, level in points) + ")"


def deck(run, cell, vdd, share, header, netlist, pins, offsets):
    data_ramp, clock_ramp = run.data_slew / share, run.clock_slew / share
    times = timing(data_ramp, clock_ramp, offsets)
    before = vdd * (run.edge == "fall")
    data_start = times.clock + run.offset - data_ramp / 2
    clock_start = times.clock - clock_ramp / 2
    opened = vdd * (cell.closing == "falling")
    step = min(STEP_NS, min(data_ramp, clock_ramp) / STEPS_PER_RAMP)
    sources = {
        "VDD": f"dc {number(vdd)}",
        "VSS": "dc 0",
        cell.data: pwl([(0, before), (data_start, before), (data_start + data_ramp, vdd - before)]),
        CLOCK: pwl([(0, opened), (clock_start, opened), (clock_start + clock_ramp, vdd - opened)]),
    }
    nodes = [CLOCK, cell.data, cell.output]
    lines = [
        f"* {run.cell} {run.check} {run.edge} of {cell.data}, data {run.offset:.4f} ns after the clock, slews "
        f"{run.data_slew:g} ns and {run.clock_slew:g} ns, load {run.load:g} pF",
        f".include {header}",
        f".include {netlist}",
        "",
        f"xcell {' '.join(pins)} {run.cell}",
    ]
    lines += [f"v_{pin.lower()} {pin} 0 {text}" for pin, text in sources.items()]
    lines += [f"c_load {cell.output} 0 {number(run.load * 1e-12)}", "",
              ".control", "set wr_vecnames", "set wr_singlescale",
              # ngspice steps down to femtoseconds at a ramp's corner, finer than its default digits show
              "set numdgt=15",
              f"tran {number(step * 1e-9)} {number(times.stop * 1e-9)} 0 {number(step * 1e-9)}",
              f"wrdata wave.txt {' '.join(f'v({node.lower()})' for node in nodes)}",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(run, cell, vdd, share, header, netlist, pins, offsets, folder):
    folder = Path(folder) / run.cell / run.label
    folder.mkdir(parents=True, exist_ok=True)
    try:
        (folder / ".spiceinit").write_text(spiceinit())
        ngspice = ngspice_path(run.label)
    except CharacteriseError as error:
        raise WindowError(str(error)) from error
    (folder / "deck.sp").write_text(deck(run, cell, vdd, share, header, netlist, pins, offsets))
    (folder / "wave.txt").unlink(missing_ok=True)
    done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / "deck.out").write_text(done.stdout + done.stderr)
    problems = error_lines(done.stdout + done.stderr)
    if done.returncode != 0 or problems:
        hint = f" ({problems[0]})" if problems else ""
        raise WindowError(f"{run.label}: ngspice failed with code {done.returncode}{hint}; see {folder}")
    return folder / "wave.txt"


# judging

def crossings(time, values, level):
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (before < level) != (after < level):
            found.append(time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1]))
    return found


@dataclass
class Measure:
    # delay in ns, None where the output never takes its value
    delay: float = None
    # greatest distance from the owed rail in percent of VDD: over the whole run where the output keeps
    # its value, and from a given time after the edge where it changes
    excursion: float = None
    # time in ns from the edge until the output first comes within 10% of VDD of its rail
    entry: float = None


def measure(path, run, cell, vdd, since=None):
    """Figures of one run; since, in ns after the edge, starts the excursion of an output that changes."""
    try:
        columns = read_waveform(path)
    except WaveformError as error:
        raise WindowError(f"{run.label}: {error}") from error
    names = {pin: f"v({pin.lower()})" for pin in (CLOCK, cell.data, cell.output)}
    missing = [name for name in names.values() if name not in columns]
    if missing:
        raise WindowError(f"{run.label}: {path} has no column {', '.join(missing)}")
    time = next(iter(columns.values()))
    output = columns[names[cell.output]]
    rail = vdd * target(run.check, run.edge)

    if not cell.delayed(run.check, run.edge):
        return Measure(excursion=100 * max(abs(value - rail) for value in output) / vdd)

    start = CLOCK if cell.gate else cell.data
    edges = crossings(time, columns[names[start]], vdd / 2)
    if len(edges) != 1:
        raise WindowError(f"{run.label}: {start} crosses VDD/2 {len(edges)} times, not once")
    near = [index for index, value in enumerate(output) if abs(value - rail) <= LEVEL_SHARE * vdd]
    entry = (time[near[0]] - edges[0]) * 1e9 if near else None
    excursion = None
    if since is not None:
        late = [abs(value - rail) for moment, value in zip(time, output) if moment >= edges[0] + since * 1e-9]
        if not late:
            raise WindowError(f"{run.label}: the run ends before {since:.4g} ns after the edge")
        excursion = 100 * max(late) / vdd
    passes = crossings(time, output, vdd / 2)
    if not passes or abs(output[-1] - rail) > LEVEL_SHARE * vdd:
        return Measure(excursion=excursion, entry=entry)
    return Measure(delay=(passes[-1] - edges[0]) * 1e9, excursion=excursion, entry=entry)


@dataclass
class Result:
    run: Run
    figure: str
    value: float
    detail: str


def judge(runs, measures, cell):
    """Figures of every run at its Liberty value, the delays against early data at the same point and load."""
    references = {run.key: found.delay for run, found in zip(runs, measures) if run.reference}
    results = []
    for run, found in zip(runs, measures):
        if run.reference:
            continue
        if cell.delayed(run.check, run.edge):
            reference = references.get(run.key)
            if reference is None or reference <= 0:
                raise WindowError(f"{run.label}: with early data {cell.output} does not take its value with a "
                                  f"positive delay")
            if found.delay is None:
                value, said = NEVER_PCT, "never takes its value"
            else:
                value, said = 100 * (found.delay - reference) / reference, f"delay {found.delay * 1e3:.1f} ps"
            results.append(Result(run, f"{run.check}_delay_pct", value,
                                  f"{said} against {reference * 1e3:.1f} ps with early data"))
        if found.excursion is not None:
            results.append(Result(run, f"{run.check}_excursion_pct", found.excursion,
                                  f"{found.excursion:.2f}% of VDD off its rail"))
    return results


def figures(cell):
    """The names of the figures that a cell's runs give."""
    names = set()
    for check, edge in CHECKS:
        names.add(f"{check}_excursion_pct")
        if cell.delayed(check, edge):
            names.add(f"{check}_delay_pct")
    return names


def worst(results):
    found = {}
    for result in results:
        if result.figure not in found or result.value > found[result.figure].value:
            found[result.figure] = result
    return found


def describe(result):
    run = result.run
    return (f"{result.figure} = {result.value:.4f}: {run.check} {run.edge}, data {run.offset * 1e3:+.1f} ps from "
            f"the clock edge, data slew {run.data_slew:g} ns, clock slew {run.clock_slew:g} ns, load "
            f"{run.load * 1e3:g} fF, {result.detail}")


def check(name, vdd, liberty, header, netlist, folder, workers=None):
    cell = CELLS[name]
    tables = read_liberty(liberty, name, cell)
    runs = plan(name, cell, tables)
    pins = ports(netlist, name)
    offsets = {}
    for run in runs:
        offsets.setdefault((run.data_slew, run.clock_slew), []).append(run.offset)

    def one(run):
        return simulate(run, cell, vdd, tables.share, header, netlist, pins,
                        offsets[(run.data_slew, run.clock_slew)], folder)

    with ThreadPoolExecutor(max_workers=workers or cores()) as pool:
        paths = list(pool.map(one, runs))
    return worst(judge(runs, measure_all(runs, paths, cell, vdd), cell))


def measure_all(runs, paths, cell, vdd):
    """Early data first, for the time from which each output that changes is held to its rail."""
    early = {index: measure(path, run, cell, vdd) for index, (run, path) in enumerate(zip(runs, paths))
             if run.reference}
    entries = {runs[index].key: found.entry for index, found in early.items()}
    measures = []
    for index, (run, path) in enumerate(zip(runs, paths)):
        if index in early:
            measures.append(early[index])
            continue
        since = None
        if cell.delayed(run.check, run.edge):
            if entries.get(run.key) is None:
                raise WindowError(f"{run.label}: with early data {cell.output} never comes near its rail")
            since = (1 + PUSH_OUT) * entries[run.key]
        measures.append(measure(path, run, cell, vdd, since))
    return measures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m surhlatch.setuphold")
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--liberty", type=Path, help="default: the committed Liberty of the corner")
    parser.add_argument("--header", type=Path, default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--jobs", type=int, default=None, metavar="N")
    args = parser.parse_args(argv)
    missing = [key for key in ("corner", "vdd", "header", "netlist", "folder") if getattr(args, key) is None]
    if missing:
        print(f"setuphold: no {', '.join(missing)} given (options or SIGNOFF_ variables)", file=sys.stderr)
        return 1
    liberty = args.liberty or ROOT / "lib" / args.corner / f"surhlatch_{args.corner}.lib"

    try:
        found = check(args.cell, float(args.vdd), liberty, args.header.resolve(), args.netlist.resolve(),
                      args.folder.resolve(), args.jobs)
    except WindowError as error:
        print(f"setuphold: {error}", file=sys.stderr)
        return 1
    expected = figures(CELLS[args.cell])
    if set(found) != expected:
        print(f"setuphold: no figure {', '.join(sorted(expected - set(found)))}", file=sys.stderr)
        return 1
    lines = [describe(found[figure]) for figure in sorted(found)]
    args.folder.mkdir(parents=True, exist_ok=True)
    (args.folder / f"setuphold_{args.cell}.txt").write_text(
        f"{args.cell} at {args.corner}, the worst run of each figure\n" + "\n".join(lines) + "\n")
    for figure in sorted(found):
        print(f"{figure} = {found[figure].value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
