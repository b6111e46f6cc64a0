import json
import shutil
import time
from dataclasses import dataclass
from functools import partial
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

from surhlatch import ROOT, cellfile as cellfiles, cores
from surhlatch.characterise import CharacteriseError, combinational, conditions, latch, leakage, logic
from surhlatch.characterise.conditions import significant
from surhlatch.characterise.search import worst
from surhlatch.characterise.spice import Session, read_netlist, run
from surhlatch.characterise.tables import check_shape, slowest

BUILD = ROOT / "build"
GENERATOR = "python -m surhlatch.characterise"
TABLES = {"rise": ("cell_rise", "rise_transition", "rise_power"),
          "fall": ("cell_fall", "fall_transition", "fall_power")}


def netlist_path(build, cell):
    return Path(build) / "extracted" / f"{cell}.spice"


def result_path(build, corner_name, cell):
    return Path(build) / "char" / corner_name / f"{cell}.json"


def arcs(cell):
    if cell.role != "logic":
        return []
    if cell.latch:
        return latch.latch_arcs(latch.read_latch(cell))
    return logic.combinational_arcs(cell)


def constraint_slews(kit):
    return (kit.slews[0], kit.slews[-1])


@dataclass
class Search:
    constraint: object
    point: tuple
    parent: tuple
    context: str
    folder: Path

    @property
    def key(self):
        return (self.constraint.name, self.point)


def searches(owner, folder, context):
    found = []
    for constraint in latch.constraints(owner):
        for point, parent in latch.constraint_grid(constraint):
            label = ".".join(str(index) for index in point)
            found.append(Search(constraint=constraint, point=point, parent=parent, context=context,
                                folder=folder / f"{constraint.name}.{label}"))
    return found


def search_plan(item, cell, corner, kit, owner, seed):
    slews = constraint_slews(kit)
    share = kit.edge("slew_upper_threshold_pct_rise") - kit.edge("slew_lower_threshold_pct_rise")
    ramp_change = (slews[1] - slews[0]) / kit.thresholds["slew_derate_from_library"] / share
    moved = item.parent is not None and item.parent[0] != item.point[0]
    low, high = latch.bracket(item.constraint, seed, ramp_change if moved else 0.0)
    if item.constraint.check == "pulse_out":
        related = constrained = slews[item.point[0]]
        where = f"{owner.enable} slew {related:g} ns"
        timing = f"min_pulse_width of the {'low' if owner.active else 'high'} level, passed to {owner.output}"
    elif item.constraint.check == "pulse":
        related = constrained = slews[item.point[0]]
        where = f"{owner.enable} slew {related:g} ns"
        timing = f"min_pulse_width of the {'high' if owner.active else 'low'} level, writing {item.constraint.value}"
    else:
        constrained, related = slews[item.point[0]], slews[item.point[1]]
        where = f"{owner.data} slew {constrained:g} ns, {owner.enable} slew {related:g} ns"
        table = "rise_constraint" if item.constraint.value else "fall_constraint"
        timing = f"{item.constraint.check}_{owner.closing} {table}"
    context = f"{item.context}, {timing}, point {where}"
    return context, {"constraint": item.constraint, "related_slew": related, "constrained_slew": constrained,
                     "low": low, "high": high}


def run_search(cell, netlist, corner, kit, owner, item, seed):
    context, plan = search_plan(item, cell, corner, kit, owner, seed)
    deck = latch.constraint_deck(cell, netlist, corner, kit, owner, item.constraint, context)
    with Session(deck, item.folder) as session:
        return latch.search(session, owner, kit, corner.vdd, plan, context)


# a search seeds the next point of its grid, so ready searches go ahead of the decks, and no more
# tasks are handed to the pool than it has workers
def execute(decks, items, jobs, start_search):
    results = [None] * len(decks)
    found = {}
    waiting = list(items)
    queue = [("deck", index) for index in range(len(decks))]
    running = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        def fill():
            for item in list(waiting):
                parent = None if item.parent is None else (item.constraint.name, item.parent)
                if parent is None or parent in found:
                    queue.insert(0, ("search", (item, None if parent is None else found[parent].value)))
                    waiting.remove(item)
            while queue and len(running) < jobs:
                kind, task = queue.pop(0)
                if kind == "deck":
                    deck, folder = decks[task]
                    job = deck.run if isinstance(deck, latch.LeakageTask) else partial(run, deck)
                    running[pool.submit(job, folder)] = (kind, task)
                else:
                    running[pool.submit(start_search, *task)] = (kind, task[0])

        fill()
        while running:
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                kind, task = running.pop(future)
                if future.exception() is not None:
                    queue.clear()
                    wait(running)
                    raise future.exception()
                if kind == "deck":
                    results[task] = future.result()
                else:
                    found[task.key] = future.result()
            fill()
    if waiting:
        raise CharacteriseError(f"searches {[item.key for item in waiting]} were never seeded")
    return results, found


def constraint_tables(owner, found, kit):
    slews = constraint_slews(kit)
    tables = []
    for check in ("setup", "hold"):
        record = {"pin": owner.data, "related": owner.enable, "kind": f"{check}_{owner.closing}"}
        for value, table in ((1, "rise_constraint"), (0, "fall_constraint")):
            name = latch.Constraint(check, value).name
            record[table] = [[significant(found[(name, (row, column))].value) for column in range(len(slews))]
                             for row in range(len(slews))]
        tables.append(record)
    pulse = []
    for index in range(len(slews)):
        candidates = [{"value": found[(latch.Constraint("pulse", value).name, (index,))].value, "writes": value}
                      for value in (1, 0)]
        pulse.append(significant(worst(candidates)["value"]))
    table, other = ("rise_constraint", "fall_constraint") if owner.active else ("fall_constraint", "rise_constraint")
    record = {"pin": owner.enable, "related": owner.enable, "kind": "min_pulse_width", table: pulse}
    if owner.gate:
        record[other] = [significant(found[(latch.GATE_PULSE.name, (index,))].value) for index in range(len(slews))]
        record = {key: record[key] for key in ("pin", "related", "kind", "rise_constraint", "fall_constraint")}
    tables.append(record)
    return tables


def rounded(table):
    return [[significant(value) for value in row] for row in table]


def arc_tables(arc, reduced, kit):
    tables = {name: [[None] * len(kit.loads) for _ in kit.slews] for names in TABLES.values() for name in names}
    for row, slew in enumerate(kit.slews):
        for column in range(len(kit.loads)):
            for edge, (delay, transition, energy) in TABLES.items():
                candidates = [dict(reduced[(state.label(), slew)][column][edge], state=state.label())
                              for state in arc.side_states]
                picked = slowest(candidates)
                tables[delay][row][column] = picked["delay"]
                tables[transition][row][column] = picked["transition"]
                tables[energy][row][column] = picked["energy"]
    for name, table in tables.items():
        check_shape(table, len(kit.slews), len(kit.loads), f"{arc.name} {name}")
    return {name: rounded(table) for name, table in tables.items()}


def capacitances(cell, arc_list, reduced, context, extra=None):
    pins = {}
    for pin in cell.inputs():
        found = {edge: list(values) for edge, values in (extra or {}).get(pin, {"rise": [], "fall": []}).items()}
        for arc in arc_list:
            if arc.related != pin:
                continue
            for entries in reduced[arc.name].values():
                for entry in entries:
                    for edge in found:
                        found[edge].append(entry[f"capacitance_{edge}"])
        if not found["rise"] or not found["fall"]:
            raise CharacteriseError(f"{context}: input {pin} switches in no arc, so its capacitance is unmeasured")
        for edge, values in found.items():
            if min(values) <= 0:
                raise CharacteriseError(f"{context}: input {pin} drew a {edge} charge of {min(values):.4g} pF")
        rise = sum(found["rise"]) / len(found["rise"])
        fall = sum(found["fall"]) / len(found["fall"])
        pins[pin] = {"direction": "input", "capacitance": significant((rise + fall) / 2),
                     "rise_capacitance": significant(rise), "fall_capacitance": significant(fall),
                     "rise_capacitance_range": [significant(min(found["rise"])), significant(max(found["rise"]))],
                     "fall_capacitance_range": [significant(min(found["fall"])), significant(max(found["fall"]))]}
    return pins


def characterise(name, corner, jobs=None, build=BUILD, cells=cellfiles.CELLS):
    started = time.monotonic()
    jobs = jobs or cores()
    cell = cellfiles.read(name, cells)
    context = f"{name} at {corner.name}"
    netlist = read_netlist(netlist_path(build, name), cell)
    kit = conditions.kit()
    folder = Path(build) / "char" / corner.name / name
    if folder.exists():
        shutil.rmtree(folder)

    owner = latch.read_latch(cell) if cell.latch else None
    decks = []
    if owner:
        decks.append((latch.LeakageTask(cell, netlist, corner, owner, f"{context}, leakage"), folder / "leakage"))
    elif cell.inputs() or netlist.devices:
        decks.append((leakage.leakage_deck(cell, netlist, corner, f"{context}, leakage"), folder / "leakage"))
    if owner and owner.gate:
        decks.append((latch.gate_pin_deck(cell, netlist, corner, kit, owner, kit.slews, f"{context}, pin energies"),
                      folder / "pins"))
    arc_list = arcs(cell)
    for arc in arc_list:
        for state in arc.side_states:
            for index, slew in enumerate(kit.slews):
                where = f"{context}, arc {arc.name}, side state {state.label()}, slew {slew:g} ns"
                if owner and not owner.gate and arc.related == owner.enable:
                    deck = latch.enable_deck(cell, netlist, corner, kit, owner, slew, kit.loads, where)
                else:
                    deck = combinational.arc_deck(cell, netlist, corner, kit, arc, state, slew, kit.loads, where,
                                                  levels=(0, 1) if owner else None)
                decks.append((deck, folder / f"{arc.name}.{state.label()}.slew{index}"))
    items = searches(owner, folder, context) if owner else []
    results, found = execute(decks, items, jobs,
                             lambda item, seed: run_search(cell, netlist, corner, kit, owner, item, seed))

    leakages = []
    reduced = {arc.name: {} for arc in arc_list}
    pin_energy = {}
    pin_charges = {}
    for (deck, _), values in zip(decks, results):
        plan = deck.plan
        if plan["kind"] == "leakage":
            leakages = leakage.reduce(deck, values, kit)
        elif plan["kind"] == "gate_pins":
            pin_energy = latch.reduce_gate_pins(deck, values, corner, kit)
            for entry in pin_energy.values():
                for pin, figures in entry.items():
                    for edge in ("rise", "fall"):
                        pin_charges.setdefault(pin, {"rise": [], "fall": []})[edge].append(
                            figures[f"capacitance_{edge}"])
        elif plan["kind"] == "enable":
            entries = latch.reduce_enable(deck, values, corner, kit)
            reduced[f"{owner.enable}_{owner.output}"][("alone", plan["slew"])] = entries
            pin_energy[plan["slew"]] = entries[0]["pins"]
        else:
            key = (plan["state"].label(), plan["slew"])
            reduced[plan["arc"].name][key] = combinational.reduce(deck, values, corner, kit)

    pins = capacitances(cell, arc_list, reduced, context, pin_charges)
    if owner and owner.gate:
        pins[owner.output] = {"direction": "output", "state_function": owner.function, "clock_gate_out_pin": True}
        pins[owner.enable]["clock_gate_clock_pin"] = True
        pins[owner.data]["clock_gate_enable_pin"] = True
    else:
        functions = {} if owner else logic.output_functions(cell)
        for pin in cell.outputs():
            pins[pin] = {"direction": "output", "function": "IQ" if owner else functions.get(pin, "")}
    if owner:
        pins[owner.enable]["clock"] = True
        for pin in (owner.enable, owner.data):
            pins[pin]["internal_power"] = {f"{edge}_power": [significant(pin_energy[slew][pin][edge])
                                                            for slew in kit.slews] for edge in ("rise", "fall")}
        if owner.gate:
            pins[owner.data]["internal_power"]["when"] = f"!{owner.enable}" if owner.active == 0 else owner.enable
    arc_records = []
    for arc in arc_list:
        record = {"related": arc.related, "pin": arc.pin, "kind": arc.kind, "sense": arc.sense,
                  "side_states": [state.label() for state in arc.side_states]}
        record.update(arc_tables(arc, reduced[arc.name], kit))
        arc_records.append(record)

    leakage_states = [{"when": item["when"], "value": significant(item["leakage"])} for item in leakages]
    total = sum(item["value"] for item in leakage_states) / len(leakage_states) if leakage_states else 0.0
    data = {
        "generator": GENERATOR,
        "cell": name,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "netlist": str(netlist.path.relative_to(ROOT) if netlist.path.is_relative_to(ROOT) else netlist.path),
        "netlist_sha256": netlist.digest,
        "devices": netlist.devices,
        "slews": list(kit.slews),
        "loads": list(kit.loads),
        "decks": len(decks),
        "cell_leakage_power": significant(total),
        "leakage_power": [state for state in leakage_states if state["when"]],
        "pins": pins,
        "arcs": arc_records,
    }
    if owner and owner.gate:
        data["clock_gate"] = {"kind": owner.gate, "clock": owner.enable, "enable": owner.data,
                              "state": latch.STATE, "statetable": latch.statetable(owner)}
    elif owner:
        data["latch"] = {"enable": owner.expression, "data_in": owner.data}
    if owner:
        data["constraint_slews"] = list(constraint_slews(kit))
        data["constraints"] = constraint_tables(owner, found, kit)
        data["searches"] = {f"{name}.{'.'.join(map(str, point))}": {"value": boundary.value, "steps": boundary.steps,
                                                                    "widenings": boundary.widenings,
                                                                    "trials": len(boundary.trials)}
                            for (name, point), boundary in sorted(found.items())}
    data["wall_time_s"] = round(time.monotonic() - started, 2)
    path = result_path(build, corner.name, name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return data
