import json
import shutil
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

from surhlatch import ROOT, cellfile, cores, rules, template
from surhlatch.characterise import CharacteriseError
from surhlatch.characterise.spice import read_netlist
from surhlatch.upset import UpsetError, bench, subject as subjects
from surhlatch.upset.search import from_record, lowest

BUILD = ROOT / "build"
GENERATOR = "python -m surhlatch.upset"


def netlist_path(build, name):
    return Path(build) / "extracted" / f"{name}.spice"


def result_path(build, corner_name, name):
    return Path(build) / "upset" / corner_name / f"{name}.json"


def timed(job):
    started = time.monotonic()
    return job(), time.monotonic() - started


def pool(tasks, jobs):
    """Runs (key, callable) pairs, at most jobs at a time; the first failure stops the rest.

    Each result comes with the seconds its task took.
    """
    results = {}
    waiting = list(tasks)
    running = {}
    with ThreadPoolExecutor(max_workers=jobs) as executor:
        while waiting or running:
            while waiting and len(running) < jobs:
                key, job = waiting.pop(0)
                running[executor.submit(timed, job)] = key
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                key = running.pop(future)
                if future.exception() is not None:
                    waiting.clear()
                    wait(running)
                    raise future.exception()
                results[key] = future.result()
    return results


def pair_distances(name, out, gds=rules.GDS):
    """Drain distance in um of every storage pair, keyed like the pair entries, as RH.pair measures it."""
    item = rules.subject(name, gds=gds)
    if item.error:
        raise UpsetError(item.error)
    if not item.pairs:
        return {}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    table = template.load()
    try:
        layout, targets, errors = rules.assemble([item], abut=False)
        if errors:
            raise UpsetError(errors[name])
        layout.write(str(out / "cells.gds"))
        rules.write_targets(out / "cells.targets", targets, table)
        items = rules.run_deck(out / "cells.gds", out / "cells.targets", out / "cells.lyrdb", rules.TOP)
    except rules.RulesError as error:
        raise UpsetError(f"{name}: own rule deck: {error}") from error
    found = {}
    for category, target, texts in items:
        if category != "RH.pair.figure" or target != name:
            continue
        fields = dict(text.split("=", 1) for text in texts if "=" in text)
        if "pair" not in fields or "distance" not in fields:
            raise UpsetError(f"{name}: own rule deck: pair figure without pair or distance: {texts}")
        if fields["distance"] == "none":
            continue
        distance = float(fields["distance"])
        found[fields["pair"]] = min(distance, found.get(fields["pair"], distance))
    missing = [bench.entry_label(entry) for entry in item.pairs if bench.entry_label(entry) not in found]
    if missing:
        raise UpsetError(f"{name}: own rule deck measured no distance for {missing}")
    return found


class Cell:
    def __init__(self, name, build, cells, fixtures):
        self.subject = subjects.load(name, cells, fixtures)
        path = netlist_path(build, name)
        self.ports, self.spelled = subjects.netlist_nets(path, self.subject)
        self.types = subjects.drain_types(path, self.subject, self.spelled)
        try:
            self.netlist = read_netlist(path, self.subject)
        except CharacteriseError as error:
            raise UpsetError(str(error)) from error


def run(names, corners, jobs=None, build=BUILD, cells=cellfile.CELLS, fixtures=subjects.FIXTURES,
        overshoot=True, write=True):
    started = time.monotonic()
    jobs = jobs or cores()
    build = Path(build)
    loaded = {name: Cell(name, build, cells, fixtures) for name in dict.fromkeys(names)}
    load = netlist_path(build, bench.LOAD_CELL)
    if overshoot and not load.is_file():
        raise UpsetError(f"{load}: netlist of the load cell not found; run signoff extract")
    distances = {}
    for name, cell in loaded.items():
        if cell.subject.entries:
            distances[name] = pair_distances(name, build / "upset" / "rules" / name)

    benches, probes = {}, []
    for corner in corners:
        for name, cell in loaded.items():
            folder = build / "upset" / corner.name / name
            if folder.exists():
                shutil.rmtree(folder)
            context = f"{name} at {corner.name}"
            for index, state in enumerate(bench.states(cell.subject)):
                item = bench.Bench(cell.subject, cell.netlist, cell.ports, cell.spelled, corner, state, context)
                benches[(corner.name, name, index)] = item
                probes.append(((corner.name, name, index),
                               lambda item=item, where=folder / f"probe{index}": bench.run_probe(item, where)))
            if overshoot:
                deck, edges = bench.overshoot_deck(cell.subject, cell.netlist, load.resolve(), corner,
                                                   f"{context}, overshoot")
                probes.append(((corner.name, name, "overshoot"),
                               lambda deck=deck, edges=edges, vdd=corner.vdd, where=folder / "overshoot":
                               bench.run_overshoot(deck, edges, vdd, where)))
    probed = pool(probes, jobs)
    seconds, runs, latest = {}, {}, {}
    for key, (_, spent) in probed.items():
        seconds[key[:2]] = seconds.get(key[:2], 0.0) + spent
    probed = {key: value for key, (value, _) in probed.items()}
    for key in benches:
        probed[key], count, settled = probed[key]
        runs[key[:2]] = runs.get(key[:2], 0) + count
        latest[key[:2]] = max(latest.get(key[:2], 0.0), settled)

    tasks, idle = [], {}
    holding, excluded = sort_probes(benches, probed)
    for key, item in holding.items():
        levels, _, _ = probed[key]
        corner_name, name, index = key
        found, quiet = bench.strikes(item.subject, item.state, levels, item.corner.vdd, loaded[name].types)
        for net in quiet:
            idle.setdefault(key[:2], {}).setdefault(net, []).append(item.state.label)
        for part, chunk in enumerate(bench.chunks(found)):
            where = build / "upset" / corner_name / name / f"strike{index}.{part}"
            tasks.append(((key, part), lambda item=item, chunk=chunk, where=where:
                          bench.run_strikes(item, chunk, where)))
    struck = pool(tasks, jobs)
    for (key, _), (_, spent) in struck.items():
        seconds[key[:2]] = seconds.get(key[:2], 0.0) + spent
    struck = {key: value for key, (value, _) in struck.items()}
    for (key, _), (_, count, settled) in struck.items():
        runs[key[:2]] = runs.get(key[:2], 0) + count
        latest[key[:2]] = max(latest.get(key[:2], 0.0), settled)

    results = {}
    for corner in corners:
        for name, cell in loaded.items():
            outcome = []
            for key, item in benches.items():
                if key[:2] != (corner.name, name):
                    continue
                for (task_key, _), (pairs, _, _) in struck.items():
                    if task_key == key:
                        outcome += [(item.state, strike, charge) for strike, charge in pairs]
            data = record(cell, corner, outcome, excluded.get((corner.name, name), []),
                          distances.get(name, {}), probed.get((corner.name, name, "overshoot")),
                          runs.get((corner.name, name), 0), idle.get((corner.name, name), {}))
            data["latest_settling_ns"] = round(latest.get((corner.name, name), 0.0), 3)
            data["task_time_s"] = round(seconds.get((corner.name, name), 0.0), 1)
            data["wall_time_s"] = round(time.monotonic() - started, 1)
            data["jobs"] = jobs
            results[(corner.name, name)] = data
            if write:
                path = result_path(build, corner.name, name)
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(json.dumps(data, indent=1) + "\n")
    return results


def sort_probes(benches, probed):
    """States that hold with zero charge, and the excluded ones of reference cells by (corner, cell)."""
    holding, excluded = {}, {}
    for key, item in benches.items():
        _, holds, _ = probed[key]
        if holds:
            holding[key] = item
        elif item.subject.reference:
            excluded.setdefault(key[:2], []).append(item.state.label)
        else:
            raise UpsetError(f"{item.context}: the state does not hold with zero charge")
    return holding, excluded


def record(cell, corner, outcome, excluded, distances, overshoot, runs, idle):
    subject = cell.subject
    nodes, pairs = {}, {}
    groups = dict((net, group) for net, group in subject.struck())
    for net, group in subject.struck():
        nodes[net] = {"group": group, "drain_types": "".join(sorted(cell.types[net])), "strikes": [],
                      "idle": idle.get(net, [])}
    for entry in subject.entries:
        label = bench.entry_label(entry)
        pairs[label] = {"nets": [entry[1], entry[3]], "distance_um": distances.get(label), "strikes": []}
    for state, strike, charge in outcome:
        entry = {"state": state.label, "stored": state.stored, "phase": state.phase, "data": state.data,
                 "pulls": {net: "up" if strike.signs[net] > 0 else "down" for net in strike.nets},
                 "charge": charge.record(), "trials": charge.trials}
        if strike.group == "pair":
            for label in strike.entries:
                pairs[label]["strikes"].append(entry)
        else:
            nodes[strike.label]["strikes"].append(entry)
    for table in (nodes, pairs):
        for name, item in table.items():
            if not item["strikes"]:
                if table is nodes and groups[name] in ("storage", "clock") and not excluded and not item["idle"]:
                    raise UpsetError(f"{subject.name} at {corner.name}: {name} was never struck")
                item["least"] = None
                continue
            item["least"] = least_of(item["strikes"])
    return {
        "generator": GENERATOR,
        "cell": subject.name,
        "corner": corner.name,
        "reference": subject.reference,
        "kind": subject.kind,
        "netlist_sha256": cell.netlist.digest,
        "compared": subject.compared(),
        "drains": {net: subject.drains(net) for net in subject.compared()},
        "excluded": excluded,
        "nodes": nodes,
        "pairs": pairs,
        "overshoot_mV": overshoot,
        "runs": runs,
    }


def least_of(strikes):
    candidates = [dict(item, charge=from_record(item["charge"]), index=index) for index, item in enumerate(strikes)]
    return strikes[lowest(candidates)["index"]]
