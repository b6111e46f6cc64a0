import json
import re
from dataclasses import dataclass
from pathlib import Path

from surhlatch.characterise import CharacteriseError
from surhlatch.characterise.combinational import (LEAKAGE_NS, QUIET_NS, SETTLE_NS, SETTLE_NS_PER_PF, SETTLED,
                                                   STEP_MIN_NS, TAIL_NS, supplies, timeline)
from surhlatch.characterise.leakage import when
from surhlatch.characterise.logic import NON_UNATE, POSITIVE, Arc, SideState, evaluate, parse, vectors
from surhlatch.characterise.search import bisect
from surhlatch.characterise.spice import Deck, Point, load_name, number, run, source_name

ENABLE = re.compile(r"^\s*(!?)\s*([A-Za-z_]\w*)\s*$")
STATE = "IQ"
PIN_SETTLE_NS = 1.5
# the storage node edges are slow beside the output's, so the step is longer than for a gate
ENABLE_STEP_NS = 0.005
CAPTURE_SHARE = 0.1
GATE_RAMP_NS = 0.02
GATE_SETTLE_NS = 4.0
GATE_STEP_NS = 0.01
CONSTRAINT_SETTLE_NS = 2.0
CONSTRAINT_STAY_NS = 1.0
# setup and hold allow the output a tenth more delay, and a tenth more time to come near its rail, than
# early data gives; early data has finished its ramp this long before the clock edge starts, or starts
# this long after it ends
PUSH_OUT = 0.1
EARLY_NS = 1.0
# every trial must also end with the storage within a tenth of VDD of a rail, so that a state still
# resolving at the end of the run is not taken for a kept one. An output that keeps its level does so up
# to the point where the storage flips, and that point moved by less than 1 ps between time steps of 1,
# 3.1 and 7.75 ps, so such a figure stands this far beyond the least value that kept the level
KEEP_GUARD_NS = 0.002
# the trial step is a quarter of the faster ramp, at most 20 ps; a step four times finer moved the
# boundaries of rh_latp_x1 by 1 ps at most and took three times longer
CONSTRAINT_STEP_NS = 0.02
CONSTRAINT_STEPS_PER_RAMP = 4
PULSE_GAP_NS = 0.3

# search brackets in ns. A point seeded from its neighbour starts from a narrow bracket around the seed,
# moved by a tenth of the ramp change when the constrained slew changed, as it was in rh_latp_x1, and
# the bracket widens when the boundary is not inside
START_BRACKET = {"setup": (-0.256, 0.256), "hold": (-0.256, 0.256), "pulse": (0.0, 0.256),
                 "pulse_out": (0.0, 0.256)}
SEED_HALF_NS = 0.064
TREND = {"setup": 0.1, "hold": -0.1, "pulse": 0.1, "pulse_out": 0.1}
WIDENINGS = 5


@dataclass(frozen=True)
class Latch:
    cell: str
    enable: str
    active: int
    data: str
    output: str
    expression: str
    function: str = STATE
    gate: str = ""
    # nets of the cell whose levels hold its state
    storage: tuple = ()

    def level(self, active):
        return self.active if active else 1 - self.active

    def edge(self, opening):
        return "rise" if self.level(opening) else "fall"

    @property
    def opening_type(self):
        return "rising_edge" if self.active else "falling_edge"

    @property
    def closing(self):
        return "falling" if self.active else "rising"

    def output_level(self, enable_level, stored):
        parsed = parse(self.cell, self.function, [self.enable, self.data, STATE])
        return int(evaluate(parsed, {self.enable: enable_level, STATE: stored}))


# a latch drives its state; a clock gate that is transparent while CLK is low drives CLK and the state,
# which Liberty calls latch_posedge
def latch_output(cellfile, enable, active, data):
    text = cellfile.function.strip()
    if not text:
        return STATE, ""
    parsed = parse(cellfile.name, text, [enable, data, STATE])
    problem = CharacteriseError(f"{cellfile.name}: function {text!r} is neither the latch state {STATE} nor "
                                f"{enable} AND {STATE} of a clock gate transparent while {enable} is low")
    if {str(symbol) for symbol in parsed.free_symbols} - {enable, STATE}:
        raise problem
    table = {(level, stored): evaluate(parsed, {enable: level, STATE: stored}) for level in (0, 1)
             for stored in (0, 1)}
    if all(value == bool(stored) for (_, stored), value in table.items()):
        return text, ""
    if not active and all(value == bool(level and stored) for (level, stored), value in table.items()):
        return text, "latch_posedge"
    raise problem


def read_latch(cellfile):
    table = cellfile.latch
    if not table:
        raise CharacteriseError(f"{cellfile.name}: the cell file has no [latch] table")
    inputs = cellfile.inputs()
    expression = str(table.get("enable", ""))
    match = ENABLE.match(expression)
    if not match or match.group(2) not in inputs:
        raise CharacteriseError(f"{cellfile.name}: latch enable {expression!r} is no input pin, "
                                f"plain or inverted with !")
    enable = match.group(2)
    data = str(table.get("data_in", "")).strip()
    if data not in inputs or data == enable:
        raise CharacteriseError(f"{cellfile.name}: latch data_in {data!r} is no input pin other than the enable")
    others = sorted(set(inputs) - {enable, data})
    if others:
        raise CharacteriseError(f"{cellfile.name}: inputs {others} are neither enable nor data_in, "
                                f"and a latch with them is not characterised yet")
    outputs = cellfile.outputs()
    if len(outputs) != 1:
        raise CharacteriseError(f"{cellfile.name}: a latch needs exactly one output, not {outputs}")
    active = 0 if match.group(1) else 1
    function, gate = latch_output(cellfile, enable, active, data)
    return Latch(cell=cellfile.name, enable=enable, active=active, data=data, output=outputs[0],
                 expression=expression.strip(), function=function, gate=gate, storage=tuple(cellfile.storage))


def statetable(latch):
    letters = {0: "L", 1: "H"}
    open_level, closed_level = letters[latch.active], letters[1 - latch.active]
    rows = [f"{open_level} L : - : L", f"{open_level} H : - : H", f"{closed_level} - : - : N"]
    return {"inputs": f"{latch.enable} {latch.data}", "state": STATE, "rows": rows}


def latch_arcs(latch):
    if latch.gate:
        latched = SideState(levels=((latch.data, 1),), sense=POSITIVE)
        return [Arc(related=latch.enable, pin=latch.output, kind="combinational", sense=POSITIVE,
                    side_states=[latched])]
    transparent = SideState(levels=((latch.enable, latch.active),), sense=POSITIVE)
    return [Arc(related=latch.data, pin=latch.output, kind="combinational", sense=POSITIVE,
                side_states=[transparent]),
            Arc(related=latch.enable, pin=latch.output, kind=latch.opening_type, sense=NON_UNATE,
                side_states=[SideState(levels=(), sense=NON_UNATE)])]


def pwl(points, ns):
    return "pwl(" + " ".join(f"{number(time * ns)} {number(level)}" for time, level in points) + ")"


def vector(points, ns):
    return "[ " + " ".join(f"{number(time * ns)} {number(level)}" for time, level in points) + " ]"


class Wave:
    def __init__(self, level):
        self.points = [(0.0, level)]
        self.level = level

    def ramp(self, start, ramp, level):
        self.points += [(start, self.level), (start + ramp, level)]
        self.level = level


# enable to output, with the pin energies of edges that leave the output alone

@dataclass
class Event:
    pin: str
    edge: str
    before: int
    after: int
    start: float
    stop: float
    role: str


def enable_events(latch, vdd, ramp, load, pin_energy):
    short = ramp + PIN_SETTLE_NS
    long = ramp + SETTLE_NS + SETTLE_NS_PER_PF * load

    # the output starts at 0 with the latch transparent; the last two edges, which leave the output
    # alone, are simulated at the first load only, where the pin energies are taken
    sequence = [("enable", False, 0, short, "enable"), ("data", 1, 0, short, "data"),
                ("enable", True, 1, long, "arc"), ("enable", False, 1, short, ""),
                ("data", 0, 1, short, "data"), ("enable", True, 0, long, "arc")]
    if pin_energy:
        sequence += [("enable", False, 0, short, ""), ("enable", True, 0, short, "enable")]
    enable = Wave(vdd * latch.level(True))
    data = Wave(0.0)
    events = []
    time, stored = QUIET_NS, 0
    for kind, target, after, length, role in sequence:
        if kind == "enable":
            pin, wave, level = latch.enable, enable, latch.level(target)
        else:
            pin, wave, level = latch.data, data, target
        wave.ramp(time, ramp, vdd * level)
        events.append(Event(pin=pin, edge="rise" if level else "fall", before=stored, after=after, start=time,
                            stop=time + length, role=role if pin_energy or role == "arc" else ""))
        time, stored = time + length, after
    return events, enable.points, data.points


def enable_deck(cellfile, netlist, corner, kit, latch, slew, loads, context):
    vdd = corner.vdd
    ns, pf = kit.scale["time"], kit.scale["capacitance"]
    ramp = timeline(kit, slew, loads).ramp
    sources = {pin: f"dc {number(level)}" for pin, level in supplies(cellfile, vdd).items()}
    _, enable, data = enable_events(latch, vdd, ramp, loads[0], True)
    sources[latch.enable] = pwl(enable, ns)
    sources[latch.data] = pwl(data, ns)
    deck = Deck(title=f"{cellfile.name} {latch.enable} to {latch.output} slew {slew:g} ns at {corner.name}",
                context=context, netlist=netlist, corner=corner, sources=sources,
                loads={latch.output: loads[0] * pf})
    powers = [pin for pin, kind in cellfile.pins.items() if kind == "power"]
    out = f"v({latch.output})"
    timelines = []

    # each load gets a timeline of its own length, so the small loads are not simulated through the
    # settling time of the largest
    for index, load in enumerate(loads):
        events, enable, data = enable_events(latch, vdd, ramp, load, index == 0)
        bounds = [event.start for event in events] + [events[-1].stop]
        timelines.append((events, bounds))
        commands = [f"alter {load_name(latch.output)} {number(load * pf)}",
                    f"alter @{source_name(latch.enable)}[pwl] = {vector(enable, ns)}",
                    f"alter @{source_name(latch.data)}[pwl] = {vector(data, ns)}",
                    f"tran {number(max(min(ramp / 10, ENABLE_STEP_NS + 0.03 * load), STEP_MIN_NS) * ns)} "
                    f"{number((bounds[-1] + TAIL_NS) * ns)}"]
        figures = []

        def measure(name, text):
            commands.append(f"meas tran {name}_{index} {text}")
            figures.append(f"{name}_{index}")

        for count, event in enumerate(events):
            t0, t1 = number(event.start * ns), number(event.stop * ns)
            for pin in powers:
                measure(f"supply{count}{pin}", f"integ i({source_name(pin)}) from={t0} to={t1}")
            measure(f"charge{count}", f"integ i({source_name(event.pin)}) from={t0} to={t1}")
            if event.role != "arc":
                continue
            output_edge = "rise" if event.after else "fall"
            vin = vdd * kit.edge(f"input_threshold_pct_{event.edge}")
            vout = vdd * kit.edge(f"output_threshold_pct_{output_edge}")
            lower = vdd * kit.edge(f"slew_lower_threshold_pct_{output_edge}")
            upper = vdd * kit.edge(f"slew_upper_threshold_pct_{output_edge}")
            first, last = (lower, upper) if output_edge == "rise" else (upper, lower)
            measure(f"delay{count}", f"trig v({event.pin}) val={number(vin)} td={t0} {event.edge}=1 "
                                     f"targ {out} val={number(vout)} td={t0} {output_edge}=1")
            measure(f"slew{count}", f"trig {out} val={number(first)} td={t0} {output_edge}=1 "
                                    f"targ {out} val={number(last)} td={t0} {output_edge}=1")
            measure(f"cross{count}", f"when {out}={number(vout)} td={t0} {output_edge}=1")
        for moment, time in enumerate(bounds):
            measure(f"level{moment}", f"find {out} at={number(time * ns)}")
            for pin in powers:
                measure(f"quiet{moment}{pin}", f"avg i({source_name(pin)}) from={number((time - LEAKAGE_NS) * ns)} "
                                               f"to={number(time * ns)}")
        deck.points.append(Point(label=f"load {load:g} pF", commands=commands, figures=figures))

    deck.plan = dict(kind="enable", slew=slew, loads=list(loads), timelines=timelines, powers=powers, latch=latch)
    return deck


def reduce_enable(deck, results, corner, kit):
    plan = deck.plan
    latch = plan["latch"]
    vdd = corner.vdd
    ns, pf, pj = kit.scale["time"], kit.scale["capacitance"], kit.scale["energy"]
    derate = kit.thresholds["slew_derate_from_library"]
    reduced = []
    for index, (load, values, point) in enumerate(zip(plan["loads"], results, deck.points)):
        events, bounds = plan["timelines"][index]
        expected = [events[0].before] + [event.after for event in events]

        def get(name):
            return values[f"{name}_{index}"]

        for moment, level in enumerate(expected):
            found = get(f"level{moment}")
            if abs(found - vdd * level) > SETTLED * vdd:
                raise CharacteriseError(f"{deck.context}, {point.label}: {latch.output} is {found:.4g} V at "
                                        f"{bounds[moment]:.4g} ns, expected {level}; unsettled or no latch")
        quiet = [-vdd * sum(get(f"quiet{moment}{pin}") for pin in plan["powers"]) for moment in range(len(bounds))]

        entry = {"load": load, "pins": {latch.enable: {}, latch.data: {}}}
        charges = {"rise": [], "fall": []}
        for count, event in enumerate(events):
            supplied = -vdd * sum(get(f"supply{count}{pin}") for pin in plan["powers"])
            charge = get(f"charge{count}") * (-1 if event.edge == "rise" else 1)
            if event.pin == latch.enable:
                charges[event.edge].append(charge / vdd / pf)
            if event.role != "arc":
                leaked = (quiet[count] + quiet[count + 1]) / 2 * (event.stop - event.start) * ns
                if event.role:
                    entry["pins"][event.pin][event.edge] = (supplied - leaked) / pj
                continue
            cross = get(f"cross{count}") / ns
            if not event.start < cross < event.stop:
                raise CharacteriseError(f"{deck.context}, {point.label}: output crossing at {cross:.4g} ns lies "
                                        f"outside its window")
            leaked = (quiet[count] * (cross - event.start) + quiet[count + 1] * (event.stop - cross)) * ns
            energy = supplied - leaked
            output_edge = "rise" if event.after else "fall"
            if output_edge == "rise":
                energy -= load * pf * vdd ** 2
            entry[output_edge] = {"delay": get(f"delay{count}") / ns,
                                  "transition": get(f"slew{count}") * derate / ns,
                                  "energy": energy / pj, "input_edge": event.edge}
        for edge, found in charges.items():
            entry[f"capacitance_{edge}"] = sum(found) / len(found)
        reduced.append(entry)
    return reduced


# pin energies of a clock gate, on edges that leave GCLK low: the enable while CLK is low, then CLK
# with the enable at 0. One point per input slew, at the first load

def gate_events(latch, vdd, ramp):
    clock = Wave(vdd * latch.level(True))
    enable = Wave(0.0)
    events = []
    time = QUIET_NS
    for pin, wave, level in ((latch.data, enable, 1), (latch.data, enable, 0),
                             (latch.enable, clock, latch.level(False)), (latch.enable, clock, latch.level(True))):
        wave.ramp(time, ramp, vdd * level)
        events.append(Event(pin=pin, edge="rise" if level else "fall", before=0, after=0, start=time,
                            stop=time + ramp + PIN_SETTLE_NS, role="pin"))
        time += ramp + PIN_SETTLE_NS
    return events, clock.points, enable.points


def gate_pin_deck(cellfile, netlist, corner, kit, latch, slews, context):
    vdd = corner.vdd
    ns, pf = kit.scale["time"], kit.scale["capacitance"]
    sources = {pin: f"dc {number(level)}" for pin, level in supplies(cellfile, vdd).items()}
    sources[latch.enable] = f"dc {number(vdd * latch.level(True))}"
    sources[latch.data] = "dc 0"
    deck = Deck(title=f"{cellfile.name} pin energies at {corner.name}", context=context, netlist=netlist,
                corner=corner, sources=sources, loads={latch.output: kit.loads[0] * pf})
    powers = [pin for pin, kind in cellfile.pins.items() if kind == "power"]
    out = f"v({latch.output})"
    timelines = []
    for index, slew in enumerate(slews):
        ramp = timeline(kit, slew, kit.loads).ramp
        events, clock, enable = gate_events(latch, vdd, ramp)
        bounds = [event.start for event in events] + [events[-1].stop]
        timelines.append((events, bounds))
        commands = [f"alter @{source_name(latch.enable)}[pwl] = {vector(clock, ns)}",
                    f"alter @{source_name(latch.data)}[pwl] = {vector(enable, ns)}",
                    f"tran {number(max(min(ramp / 10, ENABLE_STEP_NS), STEP_MIN_NS) * ns)} "
                    f"{number((bounds[-1] + TAIL_NS) * ns)}"]
        figures = []

        def measure(name, text):
            commands.append(f"meas tran {name}_{index} {text}")
            figures.append(f"{name}_{index}")

        for count, event in enumerate(events):
            t0, t1 = number(event.start * ns), number(event.stop * ns)
            for pin in powers:
                measure(f"supply{count}{pin}", f"integ i({source_name(pin)}) from={t0} to={t1}")
            measure(f"charge{count}", f"integ i({source_name(event.pin)}) from={t0} to={t1}")
        for moment, time in enumerate(bounds):
            measure(f"top{moment}", f"max {out} from={number(max(time - PIN_SETTLE_NS, 0.0) * ns)} "
                                    f"to={number(time * ns)}")
            for pin in powers:
                measure(f"quiet{moment}{pin}", f"avg i({source_name(pin)}) from={number((time - LEAKAGE_NS) * ns)} "
                                               f"to={number(time * ns)}")
        deck.points.append(Point(label=f"slew {slew:g} ns", commands=commands, figures=figures))
    deck.plan = dict(kind="gate_pins", slews=list(slews), timelines=timelines, powers=powers, latch=latch)
    return deck


def reduce_gate_pins(deck, results, corner, kit):
    plan = deck.plan
    latch = plan["latch"]
    vdd = corner.vdd
    ns, pf, pj = kit.scale["time"], kit.scale["capacitance"], kit.scale["energy"]
    reduced = {}
    for index, (slew, values, point) in enumerate(zip(plan["slews"], results, deck.points)):
        events, bounds = plan["timelines"][index]

        def get(name):
            return values[f"{name}_{index}"]

        for moment, time in enumerate(bounds):
            if get(f"top{moment}") > CAPTURE_SHARE * vdd:
                raise CharacteriseError(f"{deck.context}, {point.label}: {latch.output} rose to "
                                        f"{get(f'top{moment}'):.4g} V before {time:.4g} ns, expected it to stay low")
        quiet = [-vdd * sum(get(f"quiet{moment}{pin}") for pin in plan["powers"]) for moment in range(len(bounds))]
        entry = {latch.enable: {}, latch.data: {}}
        for count, event in enumerate(events):
            supplied = -vdd * sum(get(f"supply{count}{pin}") for pin in plan["powers"])
            leaked = (quiet[count] + quiet[count + 1]) / 2 * (event.stop - event.start) * ns
            charge = get(f"charge{count}") * (-1 if event.edge == "rise" else 1)
            entry[event.pin][event.edge] = (supplied - leaked) / pj
            entry[event.pin][f"capacitance_{event.edge}"] = charge / vdd / pf
        reduced[slew] = entry
    return reduced


# leakage in every state the latch can hold

def held_states(cellfile, latch):
    states = []
    for levels in vectors(cellfile.inputs()):
        for stored in (0, 1):
            if levels[latch.enable] == latch.active and stored != levels[latch.data]:
                continue
            states.append(({**levels, latch.output: latch.output_level(levels[latch.enable], stored)}, stored))
    return states


def leakage_states(cellfile, latch):
    return [state for state, _ in held_states(cellfile, latch)]


class LeakageTask:
    # op alone cannot choose the stored value, and a dc sweep that writes it stops on the storage's
    # balanced point. The node levels of each value are read with the latch open, then given as
    # .nodeset to the ops of the closed states, so each op starts inside the basin of its value
    def __init__(self, cellfile, netlist, corner, latch, context):
        self.cellfile, self.netlist, self.corner, self.latch, self.context = cellfile, netlist, corner, latch, context
        vdd = corner.vdd
        self.levels = supplies(cellfile, vdd)
        self.inputs = cellfile.inputs()
        self.nodes = [latch.output] + [f"xcell.{node}" for node in cellfile.storage]
        held = held_states(cellfile, latch)
        self.states = [state for state, _ in held]
        self.stored = [stored for _, stored in held]
        states = []
        for state, stored in held:
            voltages = {pin: level for pin, level in self.levels.items() if level}
            voltages.update({pin: vdd if state[pin] else 0.0 for pin in self.inputs})
            states.append({"when": when(state), "voltages": voltages, "stored": stored})
        self.plan = {"kind": "leakage", "states": states}

    def deck(self, title, nodeset=None):
        vdd = self.corner.vdd
        sources = {pin: f"dc {number(level)}" for pin, level in self.levels.items()}
        sources.update({pin: "dc 0" for pin in self.inputs})
        lines = []
        if nodeset:
            lines.append(".nodeset " + " ".join(f"v({node})={number(level)}" for node, level in nodeset.items()))
        return Deck(title=f"{self.cellfile.name} {title} at {self.corner.name}", context=self.context,
                    netlist=self.netlist, corner=self.corner, sources=sources, lines=lines)

    def point(self, index, state, currents):
        vdd = self.corner.vdd
        commands = [f"alter {source_name(pin)} dc={number(vdd if state[pin] else 0.0)}" for pin in self.inputs]
        commands.append("op")
        figures = []
        if currents:
            for pin in [pin for pin in self.levels if self.levels[pin]] + self.inputs:
                commands.append(f"let current{pin}_{index} = i({source_name(pin)})")
                figures.append(f"current{pin}_{index}")
        for count, node in enumerate(self.nodes):
            commands.append(f"let node{count}_{index} = v({node})")
            figures.append(f"node{count}_{index}")
        return Point(label=f"state {when(state)}", commands=commands, figures=figures)

    # a closed clock gate loses its state in the gmin stepping of op, even with its storage preset. Each
    # state is reached as in use (written while open, closed, then the inputs set), and every internal
    # node of the cell file is read from that transient and preset for the op of that state
    def settled_point(self, index, state, stored, nodes):
        vdd, ns = self.corner.vdd, 1e-9
        enable, data = Wave(vdd * self.latch.level(True)), Wave(vdd * stored)
        enable.ramp(QUIET_NS, GATE_RAMP_NS, vdd * state[self.latch.enable])
        data.ramp(2 * QUIET_NS, GATE_RAMP_NS, vdd * state[self.latch.data])
        end = 2 * QUIET_NS + GATE_SETTLE_NS
        commands = [f"alter @{source_name(self.latch.enable)}[pwl] = {vector(enable.points, ns)}",
                    f"alter @{source_name(self.latch.data)}[pwl] = {vector(data.points, ns)}",
                    f"tran {number(GATE_STEP_NS * ns)} {number(end * ns)}"]
        figures = []
        for count, node in enumerate(nodes):
            commands.append(f"meas tran level{count}_{index} find v({node}) at={number(end * ns)}")
            figures.append(f"level{count}_{index}")
        return Point(label=f"state {when(state)} reached", commands=commands, figures=figures)

    def settled(self, folder):
        vdd = self.corner.vdd
        internal = [f"xcell.{node}" for node in self.cellfile.storage + self.cellfile.clock
                    + list(self.cellfile.unstruck)]
        nodes = [self.latch.output] + [node for node in internal if node not in self.nodes]
        deck = self.deck("states reached")
        deck.sources[self.latch.enable] = pwl([(0.0, vdd * self.latch.level(True))], 1e-9)
        deck.sources[self.latch.data] = pwl([(0.0, 0.0)], 1e-9)
        deck.points = [self.settled_point(index, state, stored, self.nodes + nodes[1:])
                       for index, (state, stored) in enumerate(zip(self.states, self.stored))]
        reached = run(deck, Path(folder) / "reached")
        results = []
        for index, (state, stored) in enumerate(zip(self.states, self.stored)):
            levels = {node: reached[index][f"level{count}_{index}"]
                      for count, node in enumerate(self.nodes + nodes[1:])}
            deck = self.deck(f"leakage, state {when(state)}", levels)
            deck.points = [self.point(index, state, True)]
            [found] = run(deck, Path(folder) / f"state{index}")
            self.check(self.node_levels(found, index), state, stored, deck.points[0].label,
                       {node: levels[node] for node in self.nodes})
            results.append(found)
        return results

    def node_levels(self, values, index):
        return {node: values[f"node{count}_{index}"] for count, node in enumerate(self.nodes)}

    def check(self, levels, state, stored, label, expected=None):
        vdd = self.corner.vdd
        output = levels[self.latch.output]
        target = self.latch.output_level(state[self.latch.enable], stored)
        if abs(output - vdd * target) > SETTLED * vdd:
            raise CharacteriseError(f"{self.context}, {label}: {self.latch.output} is {output:.4g} V, expected "
                                    f"{target}; the state was not held")
        for node, level in levels.items():
            if node == self.latch.output:
                continue
            if min(level, vdd - level) > CAPTURE_SHARE * vdd:
                raise CharacteriseError(f"{self.context}, {label}: storage node {node} is {level:.4g} V, "
                                        f"between the rails")
            if expected and abs(level - expected[node]) > CAPTURE_SHARE * vdd:
                raise CharacteriseError(f"{self.context}, {label}: storage node {node} is {level:.4g} V, "
                                        f"not the level it has with the latch open")

    def run(self, folder):
        if self.latch.gate:
            return self.settled(folder)
        open_deck = self.deck("storage levels with the latch open")
        open_states = [{self.latch.enable: self.latch.active, self.latch.data: stored} for stored in (0, 1)]
        open_deck.points = [self.point(stored, state, False) for stored, state in enumerate(open_states)]
        values = run(open_deck, Path(folder) / "open")
        stored_levels = {}
        for stored in (0, 1):
            stored_levels[stored] = self.node_levels(values[stored], stored)
            self.check(stored_levels[stored], open_states[stored], stored, f"open with {self.latch.data} = {stored}")

        # a clock gate's output follows CLK with the state held, so its states are run in one deck for each
        # output level, with the output preset to that level beside the storage levels of the open latch
        results = [None] * len(self.states)
        groups = sorted({(stored, state[self.latch.output]) for state, stored in zip(self.states, self.stored)})
        for stored, output in groups:
            indexes = [index for index, (state, value) in enumerate(zip(self.states, self.stored))
                       if value == stored and state[self.latch.output] == output]
            nodeset, name = stored_levels[stored], f"stored{stored}"
            if self.latch.gate:
                nodeset = {**nodeset, self.latch.output: self.corner.vdd * output}
                name += f".{self.latch.output}{output}"
            deck = self.deck(f"leakage, stored {stored}", nodeset)
            deck.points = [self.point(index, self.states[index], True) for index in indexes]
            for index, found, point in zip(indexes, run(deck, Path(folder) / name), deck.points):
                self.check(self.node_levels(found, index), self.states[index], stored, point.label,
                           stored_levels[stored])
                results[index] = found
        return results


# constraints

@dataclass(frozen=True)
class Constraint:
    check: str
    value: int

    @property
    def name(self):
        edge = "rise" if self.value else "fall"
        if self.check == "pulse":
            return f"pulse_write{self.value}"
        if self.check == "pulse_out":
            return "pulse_out"
        return f"{self.check}_{edge}"

    @property
    def pulse(self):
        return self.check.startswith("pulse")


CONSTRAINTS = [Constraint("setup", 1), Constraint("setup", 0), Constraint("hold", 1), Constraint("hold", 0),
               Constraint("pulse", 1), Constraint("pulse", 0)]
# the opaque level of a clock gate's CLK must pass a full GCLK pulse with the enable latched 1
GATE_PULSE = Constraint("pulse_out", 1)


def constraints(latch):
    return CONSTRAINTS + [GATE_PULSE] if latch.gate else list(CONSTRAINTS)


# each point with the grid point that seeds it
def constraint_grid(constraint):
    if constraint.pulse:
        return [((0,), None), ((1,), (0,))]
    return [((0, 0), None), ((1, 0), (0, 0)), ((0, 1), (0, 0)), ((1, 1), (1, 0))]


def bracket(constraint, seed, ramp_change):
    if seed is None:
        return START_BRACKET[constraint.check]
    centre = seed + TREND[constraint.check] * ramp_change
    low, high = centre - SEED_HALF_NS, centre + SEED_HALF_NS
    if constraint.pulse:
        low = max(low, 0.0)
    return low, high


@dataclass
class Layout:
    enable: list
    data: list
    stop: float
    judge: float
    initial: int
    target: int
    step: float
    edge: float = 0.0
    before: int = 0
    after: int = 0


# a pulse from base to top whose first edge is centred on start, of the given width at half swing;
# one narrower than its ramps is a triangle
def pulse_points(start, width, ramp, base, top):
    if width > ramp:
        return [(start - ramp / 2, base), (start + ramp / 2, top), (start + width - ramp / 2, top),
                (start + width + ramp / 2, base)]
    apex = base + (top - base) * (width + ramp) / (2 * ramp)
    return [(start - ramp / 2, base), (start + width / 2, apex), (start + width + ramp / 2, base)]


def trial_step(*ramps):
    return max(min(min(ramps) / CONSTRAINT_STEPS_PER_RAMP, CONSTRAINT_STEP_NS), STEP_MIN_NS)


def full_ramp(kit, slew):
    """The linear ramp over the full swing whose 20% to 80% time, derated, is the slew."""
    share = kit.edge("slew_upper_threshold_pct_rise") - kit.edge("slew_lower_threshold_pct_rise")
    return slew / kit.thresholds["slew_derate_from_library"] / share


def layout(constraint, latch, kit, vdd, related_slew, constrained_slew, low, high, value):
    enable_ramp = full_ramp(kit, related_slew)
    active, inactive = vdd * latch.level(True), vdd * latch.level(False)
    old, new = 1 - constraint.value, constraint.value

    if constraint.check == "pulse_out":
        edge = QUIET_NS + enable_ramp / 2
        enable = [(0.0, active)] + pulse_points(edge, value, enable_ramp, active, inactive)
        data = [(0.0, vdd * new)]
        judge = edge - enable_ramp / 2
        stop = edge + max(high, enable_ramp) + enable_ramp / 2 + CONSTRAINT_SETTLE_NS
        return Layout(enable=enable, data=data, stop=stop, judge=judge, initial=new, target=new,
                      step=trial_step(enable_ramp))
    if constraint.check == "pulse":
        data_ramp = full_ramp(kit, kit.slews[0])
        close = QUIET_NS + enable_ramp / 2
        change = close + enable_ramp / 2 + PULSE_GAP_NS + data_ramp / 2
        opening = change + data_ramp / 2 + PULSE_GAP_NS + enable_ramp / 2
        enable = [(0.0, active), (close - enable_ramp / 2, active), (close + enable_ramp / 2, inactive)]
        enable += pulse_points(opening, value, enable_ramp, inactive, active)
        data = [(0.0, vdd * old), (change - data_ramp / 2, vdd * old), (change + data_ramp / 2, vdd * new)]
        judge = opening + max(high, enable_ramp) + enable_ramp / 2 + CONSTRAINT_SETTLE_NS
        return Layout(enable=enable, data=data, stop=judge + CONSTRAINT_STAY_NS, judge=judge, initial=old,
                      target=new, step=trial_step(enable_ramp, data_ramp))

    data_ramp = full_ramp(kit, constrained_slew)
    if constraint.check == "setup":
        close = QUIET_NS + max(enable_ramp / 2, data_ramp / 2 + max(high, 0.0))
        change = close - value
        latest = close - low
        target = new
    else:
        close = QUIET_NS + max(enable_ramp / 2, data_ramp / 2 - min(low, 0.0))
        change = close + value
        latest = close + high
        target = old
    enable = [(0.0, active), (close - enable_ramp / 2, active), (close + enable_ramp / 2, inactive)]
    data = [(0.0, vdd * old), (change - data_ramp / 2, vdd * old), (change + data_ramp / 2, vdd * new)]
    judge = max(close + enable_ramp / 2, latest + data_ramp / 2) + CONSTRAINT_SETTLE_NS

    # a latch's delay runs from D, a clock gate's from its clock edge
    return Layout(enable=enable, data=data, stop=judge + CONSTRAINT_STAY_NS, judge=judge, initial=old,
                  target=target, step=trial_step(enable_ramp, data_ramp), edge=close if latch.gate else change,
                  before=latch.output_level(latch.level(True), old),
                  after=latch.output_level(latch.level(False), target))


def early(kit, related_slew, constrained_slew):
    return full_ramp(kit, related_slew + constrained_slew) / 2 + EARLY_NS


def constraint_deck(cellfile, netlist, corner, kit, latch, constraint, context):
    vdd = corner.vdd
    sources = {pin: f"dc {number(level)}" for pin, level in supplies(cellfile, vdd).items()}
    sources[latch.enable] = f"pwl(0 {number(vdd * latch.level(True))} 1 {number(vdd * latch.level(True))})"
    old = vdd * (1 - constraint.value)
    sources[latch.data] = f"pwl(0 {number(old)} 1 {number(old)})"
    return Deck(title=f"{cellfile.name} {constraint.name} at {corner.name}", context=context, netlist=netlist,
                corner=corner, sources=sources, loads={latch.output: kit.loads[0] * kit.scale["capacitance"]})


def passes(levels, target, vdd):
    if target:
        return levels["low"] >= (1 - CAPTURE_SHARE) * vdd
    return levels["high"] <= CAPTURE_SHARE * vdd


def reaches(levels, vdd):
    return levels["high"] >= (1 - CAPTURE_SHARE) * vdd


# first time from start on that the trace passes level in the given direction, by linear interpolation
def crossing(trace, level, rising, start):
    previous = None
    for time, value in trace:
        if time >= start:
            beyond = value >= level if rising else value <= level
            if beyond:
                if previous is None:
                    return time
                (time_before, value_before) = previous
                return time_before + (time - time_before) * (level - value_before) / (value - value_before)
            previous = (time, value)
    return None


def last_crossing(trace, level):
    found = None
    for (time_before, value_before), (time, value) in zip(trace, trace[1:]):
        if (value_before < level) != (value < level):
            found = time_before + (time - time_before) * (level - value_before) / (value - value_before)
    return found


# how late an output that changes may be, in ns after the reference edge: its last pass through half
# swing, and the time from which it stays within a tenth of VDD of its new rail
@dataclass(frozen=True)
class Late:
    delay: float
    reach: float


# an output that keeps its level may not leave it by more than a tenth of VDD. One that changes must end
# within a tenth of VDD of its new rail, pass half swing for the last time no later than limit.delay after
# the reference edge, and stay within a tenth of VDD of the rail from limit.reach on; with no limit
# (early data), from where it first comes that near
def judge(trace, vdd, shape, start, limit=None):
    margin = CAPTURE_SHARE * vdd
    window = [(time, value) for time, value in trace if start <= time <= shape.stop]
    if not window:
        raise CharacteriseError(f"no output samples between {start:.4g} and {shape.stop:.4g} ns")
    rail = vdd * shape.after
    if shape.before == shape.after:
        excursion = max(abs(value - rail) for _, value in window)
        return excursion <= margin, {"excursion_v": excursion}

    rising = bool(shape.after)
    middle = last_crossing(window, vdd / 2)
    reached = crossing(window, rail - margin if rising else rail + margin, rising, start)
    if middle is None or reached is None or abs(window[-1][1] - rail) > margin:
        return False, {"delay_ns": None}
    held = reached if limit is None else shape.edge + limit.reach
    later = [abs(value - rail) for time, value in window if time >= held]
    if not later:
        raise CharacteriseError(f"no output samples after {held:.4g} ns")
    excursion = max(later)
    passed = excursion <= margin * (1 + 1e-9) and (limit is None or middle - shape.edge <= limit.delay)
    return passed, {"delay_ns": middle - shape.edge, "reach_ns": reached - shape.edge, "excursion_v": excursion}


def read_trace(path, context):
    trace = []
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise CharacteriseError(f"{context}: no output trace ({error})") from None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        try:
            time, value = float(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise CharacteriseError(f"{context}: unreadable line {line!r} in {path}") from None
        trace.append((time, value))
    if not trace:
        raise CharacteriseError(f"{context}: the output trace {path} is empty")
    return trace


def trial(session, latch, kit, vdd, plan, value, count, limit=None):
    ns = kit.scale["time"]
    shape = layout(plan["constraint"], latch, kit, vdd, plan["related_slew"], plan["constrained_slew"],
                   plan["low"], plan["high"], value)
    out = f"v({latch.output})"
    label = f"trial {count} at {value:.6g} ns"
    pulse = plan["constraint"].pulse
    commands = [f"alter @{source_name(latch.enable)}[pwl] = {vector(shape.enable, ns)}",
                f"alter @{source_name(latch.data)}[pwl] = {vector(shape.data, ns)}",
                f"tran {number(shape.step * ns)} {number(shape.stop * ns)}"]
    if pulse:
        commands += [f"meas tran low_{count} min {out} from={number(shape.judge * ns)} to={number(shape.stop * ns)}",
                     f"meas tran high_{count} max {out} from={number(shape.judge * ns)} to={number(shape.stop * ns)}"]
        names = [f"low_{count}", f"high_{count}"]
    else:
        # the storage is read at the end of the run, where an unresolved state is still off its rails
        commands.append(f"wrdata trace.txt {out}")
        names = [f"storage_{index}_{count}" for index in range(len(latch.storage))]
        commands += [f"meas tran {name} find v(xcell.{node}) at={number((shape.stop - shape.step) * ns)}"
                     for name, node in zip(names, latch.storage)]
    commands.append(f"meas tran first_{count} find {out} at={number(QUIET_NS / 2 * ns)}")
    values = session.ask(Point(label=label, commands=commands, figures=names + [f"first_{count}"]))
    first = values[f"first_{count}"]
    initial = latch.output_level(latch.level(True), shape.initial)
    if abs(first - vdd * initial) > CAPTURE_SHARE * vdd:
        raise CharacteriseError(f"{session.deck.context}: {latch.output} starts at {first:.4g} V, expected "
                                f"{initial}; the latch did not follow {latch.data} while transparent")
    if pulse:
        levels = {"low": values[f"low_{count}"], "high": values[f"high_{count}"]}
        if plan["constraint"].check == "pulse_out":
            return reaches(levels, vdd), levels
        return passes(levels, shape.target, vdd), levels

    trace = [(time / ns, level) for time, level in read_trace(Path(session.folder) / "trace.txt",
                                                               f"{session.deck.context}, {label}")]
    passed, found = judge(trace, vdd, shape, QUIET_NS / 2, limit)
    unsettled = unsettled_nodes(latch, {node: values[name] for name, node in zip(names, latch.storage)}, vdd)
    if unsettled:
        found["unsettled"] = unsettled
    return passed and not unsettled, found


def unsettled_nodes(latch, levels, vdd):
    """The storage nodes that end the run more than a tenth of VDD from both rails."""
    return [node for node in latch.storage if min(abs(levels[node]), abs(levels[node] - vdd)) > CAPTURE_SHARE * vdd]


def guarded(boundary, keeps):
    if keeps:
        boundary.value += KEEP_GUARD_NS
    return boundary


def search(session, latch, kit, vdd, plan, context):
    log = []
    current = dict(plan)
    limit = None

    # an output that changes is timed against early data at the same slews, with the bracket
    # stretched so that the early edge lies inside the run
    if not plan["constraint"].pulse:
        value = early(kit, plan["related_slew"], plan["constrained_slew"])
        reference = dict(plan, low=min(plan["low"], value), high=max(plan["high"], value))
        passed, found = trial(session, latch, kit, vdd, reference, value, 0)
        log.append({"value_ns": value, "reference": True, "passed": passed, **found})
        if not passed or found.get("delay_ns", 1.0) <= 0:
            Path(session.folder, "trials.json").write_text(json.dumps(log, indent=1) + "\n")
            raise CharacteriseError(f"{context}: with early data {latch.output} does not settle at its level, "
                                    f"or the storage does not, or the delay is not positive ({found})")
        if "delay_ns" in found:
            limit = Late(delay=(1 + PUSH_OUT) * found["delay_ns"], reach=(1 + PUSH_OUT) * found["reach_ns"])

    # the edges are placed from the bracket, so they move only while it widens
    def moved(low, high):
        current.update(low=low, high=high)

    def oracle(value):
        passed, found = trial(session, latch, kit, vdd, current, value, len(log), limit)
        log.append({"value_ns": value, "passed": passed, "low_ns": current["low"], "high_ns": current["high"],
                    **found})
        return passed

    try:
        found = bisect(oracle, plan["low"], plan["high"], context, widenings=WIDENINGS,
                       floor=0.0 if plan["constraint"].pulse else None, moved=moved)
    finally:
        Path(session.folder, "trials.json").write_text(json.dumps(log, indent=1) + "\n")
    return guarded(found, keeps=limit is None and not plan["constraint"].pulse)
