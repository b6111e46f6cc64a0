import copy
import itertools
from dataclasses import dataclass, field

from surhlatch.characterise import CharacteriseError
from surhlatch.characterise.spice import Deck, Point, Session, number, run
from surhlatch.upset import UpsetError
from surhlatch.upset.search import log_search

RISE_S = 5e-12
FALL_S = 50e-12
RAMP_NS = 0.03
CLOSE_NS = 0.2
DATA_NS = 0.4
STRIKE_NS = 1.0
FINE_NS = 0.2
FINE_STEP_NS = 0.001
COARSE_STEP_NS = 0.02
STRIKES_PER_TASK = 4

# settling, as a share of VDD and in ns after the strike; near the threshold the slow corner takes
# up to about 8 ns, so the run may go on to LONGEST_NS but stops at the first settled check
SETTLE_MARGIN = 0.1
SETTLE_HOLD_NS = 0.5
FIRST_CHECK_NS = 1.0
LONGEST_NS = 20.0

OVERSHOOT_RAMP_NS = 0.05
LOAD_CELL = "rh_inv_x1"
LOAD_COUNT = 4


@dataclass
class State:
    label: str
    levels: dict
    events: list
    expected: int
    stored: int = None
    phase: str = ""
    data: int = None
    groups: tuple = ()
    pairs: bool = False


@dataclass
class Strike:
    label: str
    nets: tuple
    group: str
    entries: list = field(default_factory=list)
    signs: dict = field(default_factory=dict)


def states(subject):
    if subject.kind == "mux":
        found = []
        for select, low, high in itertools.product((0, 1), repeat=3):
            levels = {"S": select, "A0": low, "A1": high}
            found.append(State(label=f"S={select} A0={low} A1={high}", levels=levels, events=[],
                               expected=high if select else low, phase="held",
                               groups=("clock", "internal", "output")))
        return found
    found = []
    open_level = subject.active
    for stored in (0, 1):
        for phase, data, groups in (("opaque", stored, ("storage", "output")),
                                    ("opaque", 1 - stored, ("storage", "clock", "output")),
                                    ("transparent", stored, ("storage",))):
            levels = {subject.enable: open_level, subject.data: stored}
            events = []
            if phase == "opaque":
                events.append((subject.enable, CLOSE_NS, 1 - open_level))
            if data != stored:
                events.append((subject.data, DATA_NS, data))
            if subject.kind == "gate":
                expected = stored if phase == "opaque" else 0
            else:
                expected = stored
            found.append(State(label=f"stored {stored} {phase} {subject.data}={data}", levels=levels,
                               events=events, expected=expected, stored=stored, phase=phase, data=data,
                               groups=groups, pairs=phase == "opaque"))
    return found


def level_source(start, events, vdd, ramp=RAMP_NS):
    if not events:
        return f"dc {number(start * vdd)}"
    points = [(0.0, start)]
    level = start
    for time, target in sorted(events):
        points += [(time, level), (time + ramp, target)]
        level = target
    return "pwl(" + " ".join(f"{number(time * 1e-9)} {number(value * vdd)}" for time, value in points) + ")"


def supplies(subject, vdd):
    return {pin: f"dc {number(vdd if kind == 'power' else 0.0)}" for pin, kind in subject.pins.items()
            if kind in ("power", "ground")}


def strike_name(index):
    return f"i_strike{index}"


def exp_vector(amplitude):
    start = number(STRIKE_NS * 1e-9)
    return f"[ 0 {number(amplitude)} {start} {number(RISE_S)} {start} {number(FALL_S)} ]"


def strike_source(index, node, amplitude=0.0):
    """Positive amplitude pushes current into the node; the pulse holds Q = amplitude * (tf - tr)."""
    start = number(STRIKE_NS * 1e-9)
    return (f"{strike_name(index)} 0 {node} exp(0 {number(amplitude)} {start} {number(RISE_S)} "
            f"{start} {number(FALL_S)})")


def amplitude(charge_fc):
    return charge_fc * 1e-15 / (FALL_S - RISE_S)


# breakpoints every picosecond hold the step at 1 ps through the strike, while the rest of the run
# takes the coarse step
def fine_steps(start_ns, length_ns):
    count = int(round(length_ns / FINE_STEP_NS))
    points = " ".join(f"{number((start_ns + index * FINE_STEP_NS) * 1e-9)} {number((index % 2) * 1e-3)}"
                      for index in range(count + 1))
    return [f"v_fine fine 0 pwl(0 0 {points})", "r_fine fine 0 1k"]


def tran_command(stop_ns):
    return f"tran {number(FINE_STEP_NS * 1e-9)} {number(stop_ns * 1e-9)} 0 {number(COARSE_STEP_NS * 1e-9)}"


class Bench:
    """One state of one cell at one corner: the deck and the node names it probes."""

    def __init__(self, subject, netlist, ports, spelled, corner, state, context):
        self.subject = subject
        self.corner = corner
        self.state = state
        self.context = f"{context}, {state.label}"
        self.nodes = {net: (spelled[net] if spelled[net] in ports else f"xcell.{spelled[net]}")
                      for net in spelled}
        self.sources = {net: index for index, net in enumerate(spelled)}
        self.judged = list(dict.fromkeys(list(subject.storage) + [subject.output]))
        vdd = corner.vdd
        pins = supplies(subject, vdd)
        for pin in subject.inputs():
            events = [(time, level) for name, time, level in state.events if name == pin]
            pins[pin] = level_source(state.levels[pin], events, vdd)
        lines = [strike_source(index, self.nodes[net]) for net, index in self.sources.items()]
        lines += fine_steps(STRIKE_NS, FINE_NS)
        lines.append(".save " + " ".join(f"v({node})" for node in dict.fromkeys(self.nodes.values())))
        self.deck = Deck(title=f"{subject.name} upset bench, {state.label}, {corner.name}", context=self.context,
                         netlist=netlist, corner=corner, sources=pins, lines=lines)
        self.count = 0
        self.live = set()
        self.latest = 0.0

    def start(self, charges):
        """Commands that set the strike currents and start the run, paused at every check but the last."""
        commands = ["delete all"]
        for net in sorted(set(charges) | self.live):
            commands.append(f"alter @{strike_name(self.sources[net])}[exp] = "
                            f"{exp_vector(amplitude(charges.get(net, 0.0)))}")
        self.live = {net for net, charge in charges.items() if charge}
        times = check_times()
        commands += [f"stop when time = {number(time * 1e-9)}" for time in times[:-1]]
        commands.append(tran_command(times[-1]))
        return commands

    def check(self, time):
        """Measurements at one check: the output then and since the strike, and each judged node over the hold."""
        out = f"v({self.nodes[self.subject.output]})"
        start, stop = number(STRIKE_NS * 1e-9), number(time * 1e-9)
        hold = number((time - SETTLE_HOLD_NS) * 1e-9)
        figures = {"end": f"find {out} at={stop}", "low": f"min {out} from={start} to={stop}",
                   "high": f"max {out} from={start} to={stop}"}
        for index, net in enumerate(self.judged):
            node = f"v({self.nodes[net]})"
            figures[f"floor{index}"] = f"min {node} from={hold} to={stop}"
            figures[f"ceiling{index}"] = f"max {node} from={hold} to={stop}"
        return figures

    def ask(self, session, commands, figures, label):
        names = []
        for name, text in figures.items():
            commands.append(f"meas tran {name}_{label} {text}")
            names.append(f"{name}_{label}")
        try:
            values = session.ask(Point(label=f"run {label}", commands=commands, figures=names))
        except CharacteriseError as error:
            raise UpsetError(str(error)) from error
        return {name[:-len(f"_{label}")]: value for name, value in values.items()}

    def run(self, session, charges):
        """charges maps struck nets to signed charge in fC (positive pulls up).

        Returns the figures of the first check at which the run has settled, with the level of the output
        (and of every node, in a run without charge) just before the strike.
        """
        self.count += 1
        commands = self.start(charges)
        before = {"pre": f"find v({self.nodes[self.subject.output]}) at={number(STRIKE_NS * 1e-9)}"}
        if not charges:
            for net, node in self.nodes.items():
                before[f"node{self.sources[net]}"] = f"find v({node}) at={number(STRIKE_NS * 1e-9)}"
        kept = {}
        for index, time in enumerate(check_times()):
            figures = dict(before, **self.check(time)) if index == 0 else self.check(time)
            values = self.ask(session, commands, figures, f"{self.count}_{index}")
            if index == 0:
                kept = {name: values[name] for name in before}
            windows = {net: (values[f"floor{position}"], values[f"ceiling{position}"])
                       for position, net in enumerate(self.judged)}
            loose = unsettled(windows, self.corner.vdd)
            if not loose:
                self.latest = max(self.latest, time - STRIKE_NS)
                return dict(kept, end=values["end"], low=values["low"], high=values["high"],
                            settled_ns=round(time - STRIKE_NS, 3))
            commands = ["resume"]
        strike = ", ".join(f"{net} {charge:+.4g} fC" for net, charge in sorted(charges.items())) or "no charge"
        raise UpsetError(f"{self.context}, {strike}: undecided, {', '.join(loose)} not within "
                         f"{SETTLE_MARGIN:.0%} of VDD of a rail for {SETTLE_HOLD_NS:g} ns by {LONGEST_NS:g} ns "
                         f"after the strike")

    def upset(self, figures):
        return upset(self.subject.kind, self.state.expected, figures, self.corner.vdd)

    def probe(self, session):
        """The zero-charge run: node levels just before the strike, and whether the state holds."""
        figures = self.run(session, {})
        levels = {net: figures[f"node{index}"] for net, index in self.sources.items()}
        holds = side(figures["pre"], self.corner.vdd) == self.state.expected and not crossed(
            self.state.expected, figures, self.corner.vdd) and not self.upset(figures)
        return levels, holds, figures

    def search(self, session, strike):
        missing = [net for net in strike.nets if strike.signs.get(net) not in SIGNS.values()]
        if missing:
            raise UpsetError(f"{self.context}, strike on {strike.label}: no strike direction for {missing}")

        def upsets(charge):
            return self.upset(self.run(session, {net: strike.signs[net] * charge for net in strike.nets}))

        return log_search(upsets, f"{self.context}, strike on {strike.label}")


SIGNS = {"n": -1.0, "p": 1.0}


def acting(types, level, vdd):
    """Type of the drains that a strike on the node stands for, None on a node without drains.

    A struck drain pulls its node towards its own rail even where the node already sits there, so a
    node with drains of one type is always struck in their direction. Only a node with both types is
    pulled towards the rail opposite the level read before the strike.
    """
    types = set(types)
    if types - set(SIGNS):
        raise UpsetError(f"unknown drain types {sorted(types - set(SIGNS))}")
    if not types:
        return None
    if len(types) == 1:
        return types.pop()
    return "n" if level > vdd / 2 else "p"


def pulls(levels, types, nets, vdd):
    """Sign of the strike current on each net, positive pulling up."""
    missing = [net for net in nets if net not in levels]
    if missing:
        raise UpsetError(f"no level read before the strike for {missing}")
    signs = {}
    for net in nets:
        drain = acting(types[net], levels[net], vdd)
        if drain is None:
            raise UpsetError(f"{net} has no drain to strike")
        signs[net] = SIGNS[drain]
    return signs


def check_times():
    """Times in ns of the checks for settling, the last of which ends the run."""
    count = int(round((LONGEST_NS - FIRST_CHECK_NS) / SETTLE_HOLD_NS))
    return [round(STRIKE_NS + FIRST_CHECK_NS + index * SETTLE_HOLD_NS, 6) for index in range(count + 1)]


def unsettled(windows, vdd, margin=SETTLE_MARGIN):
    """Nets whose (lowest, highest) level over the hold time does not lie within margin * vdd of one rail."""
    band = margin * vdd
    return [net for net, (lowest, highest) in windows.items() if not (highest <= band or lowest >= vdd - band)]


def side(value, vdd):
    return int(value > vdd / 2)


def crossed(expected, figures, vdd):
    return figures["low"] < vdd / 2 if expected else figures["high"] > vdd / 2


def upset(kind, expected, figures, vdd):
    if kind == "latch":
        return side(figures["end"], vdd) != expected
    return crossed(expected, figures, vdd) or side(figures["end"], vdd) != expected


ROLE_TYPES = {"pn": {"p", "n"}, "p": {"p"}, "n": {"n"}}


def acts(role, types, level, vdd):
    """True where the drain type that a strike on the node stands for is one its role allows."""
    if role not in ROLE_TYPES:
        raise UpsetError(f"unknown drain role {role!r}")
    return acting(types, level, vdd) in ROLE_TYPES[role]


def entry_label(entry):
    kind, first, first_role, second, second_role = entry
    return f"{kind},{first}:{first_role},{second}:{second_role}"


def paired(kind, state):
    """Storage pairs are struck in the opaque phase only, drains pairs in every state that holds."""
    return kind == "drains" or state.pairs


def strikes(subject, state, levels, vdd, types):
    """The strikes of one state, and the nets of its groups that carry no drain and so are never struck."""
    found, idle = [], []
    for net, group in subject.struck():
        if group not in state.groups:
            continue
        if acts("pn", types[net], levels[net], vdd):
            found.append(Strike(label=net, nets=(net,), group=group, signs=pulls(levels, types, (net,), vdd)))
        else:
            idle.append(net)
    together = {}
    for entry in subject.entries:
        kind, first, first_role, second, second_role = entry
        if not paired(kind, state):
            continue
        if (acts(first_role, types[first], levels[first], vdd)
                and acts(second_role, types[second], levels[second], vdd)):
            nets = tuple(sorted((first, second)))
            together.setdefault(nets, []).append(entry_label(entry))
    for nets, labels in together.items():
        found.append(Strike(label="+".join(nets), nets=nets, group="pair", entries=labels,
                            signs=pulls(levels, types, nets, vdd)))
    return found, idle


def chunks(items, size=STRIKES_PER_TASK):
    return [items[start:start + size] for start in range(0, len(items), size)]


# every session gets a copy of the bench, because the run count and the live strike sources belong
# to one ngspice process
def fresh(bench):
    own = copy.copy(bench)
    own.count = 0
    own.live = set()
    own.latest = 0.0
    return own


def run_probe(bench, folder):
    own = fresh(bench)
    with Session(own.deck, folder) as session:
        return own.probe(session), own.count, own.latest


def run_strikes(bench, items, folder):
    own = fresh(bench)
    results = []
    with Session(own.deck, folder) as session:
        for item in items:
            results.append((item, own.search(session, item)))
    return results, own.count, own.latest


# output overshoot

def overshoot_plan(subject):
    """Input levels and events, the clock edges (pin, time, rising) and the end of the run in ns."""
    if subject.kind == "mux":
        levels = {"S": 0, "A0": 0, "A1": 0}
        events = [("S", 2.7, 1)]
        for base in (0.0, 3.0):
            events += [("A0", base + 0.5, 1), ("A0", base + 1.5, 0), ("A1", base + 1.0, 1), ("A1", base + 2.0, 0)]
        edges = [(pin, time, level == 1) for pin, time, level in events if pin != "S"]
        return levels, events, edges, 6.0
    enable, data = subject.enable, subject.data
    open_level = subject.active
    levels = {enable: 1 - open_level, data: 0}
    events = []
    for base in (0.5, 2.5, 4.5):
        events += [(enable, base, open_level), (enable, base + 1.0, 1 - open_level)]
    events += [(data, 2.0, 1), (data, 4.0, 0)]
    edges = [(pin, time, level == 1) for pin, time, level in events if pin == enable]
    return levels, events, edges, 6.5


def overshoot_deck(subject, netlist, load_netlist, corner, context):
    vdd = corner.vdd
    levels, events, edges, stop = overshoot_plan(subject)
    pins = supplies(subject, vdd)
    for pin in subject.inputs():
        pins[pin] = level_source(levels[pin], [(time, level) for name, time, level in events if name == pin], vdd,
                                 OVERSHOOT_RAMP_NS)
    power = [pin for pin, kind in subject.pins.items() if kind == "power"][0]
    ground = [pin for pin, kind in subject.pins.items() if kind == "ground"][0]
    lines = [f".include {load_netlist}"]
    lines += [f"xload{index} {subject.output} load{index} {power} {ground} {LOAD_CELL}" for index in range(LOAD_COUNT)]
    deck = Deck(title=f"{subject.name} output overshoot, {corner.name}", context=context, netlist=netlist,
                corner=corner, sources=pins, lines=lines)
    out = f"v({subject.output})"
    commands = [f"tran {number(FINE_STEP_NS * 1e-9)} {number(stop * 1e-9)} 0 {number(FINE_STEP_NS * 1e-9)}"]
    figures = []
    for index, (start, end) in enumerate(overshoot_windows(edges, stop)):
        commands.append(f"meas tran edge{index} max {out} from={number(start * 1e-9)} to={number(end * 1e-9)}")
        figures.append(f"edge{index}")
    deck.points.append(Point(label="overshoot", commands=commands, figures=figures))
    return deck, edges


def overshoot_windows(edges, stop):
    """(start, end) in ns of each edge's window, from the start of its ramp to the next clock edge.

    The last window closes at the end of the run, which falls where the latch's clock would next switch.
    """
    times = sorted(time for _, time, _ in edges)
    windows = []
    for _, time, _ in edges:
        later = [other for other in times if other > time]
        windows.append((time, later[0] if later else stop))
    return windows


def run_overshoot(deck, edges, vdd, folder):
    try:
        values = run(deck, folder)[0]
    except CharacteriseError as error:
        raise UpsetError(str(error)) from error
    return overshoot_figures(edges, [values[f"edge{index}"] for index in range(len(edges))], vdd)


def overshoot_figures(edges, peaks, vdd):
    """Greatest peak above VDD in mV after rising and after falling clock edges, and the peak of each edge."""
    result, each = {}, []
    for (pin, time, rising), peak in zip(edges, peaks):
        key = "rise" if rising else "fall"
        value = round((peak - vdd) * 1000, 2)
        result[key] = max(result.get(key, value), value)
        each.append({"pin": pin, "time_ns": time, "rising": rising, "peak_mV": value})
    return dict(result, edges=each)
