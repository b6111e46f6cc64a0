import json
from pathlib import Path

from surhlatch import ROOT
from surhlatch.upset import UpsetError
from surhlatch.upset.bench import FIRST_CHECK_NS, LONGEST_NS, SETTLE_HOLD_NS, SETTLE_MARGIN
from surhlatch.upset.search import from_record, higher, lowest
from surhlatch.upset.subject import BESIDE, FIXTURES, REFERENCES

KIT_FIXTURE = FIXTURES / "kit_upset.json"
KIT_COMMAND = "python -m surhlatch.upset --kit"
KIND_TEXT = {"value": "same-value", "drains": "any-drain"}
KIT_KEYS = ("netlist_sha256", "nodes", "pairs", "excluded", "runs", "latest_settling_ns", "overshoot_mV")
DRAIN_TEXT = {"n": "NMOS", "p": "PMOS", "np": "both", "": "none"}


def charge(item):
    return from_record(item["charge"]) if item else None


def holding(data, net):
    drains = set(data["drains"].get(net, [net]))
    return {label: pair for label, pair in data["pairs"].items() if drains & set(pair["nets"])}


def spacing(data, net):
    """Least drain distance over the pairs that hold one of the node's drains, None in no pair."""
    found = [pair["distance_um"] for pair in holding(data, net).values() if pair["distance_um"] is not None]
    return min(found) if found else None


def node_figure(data, net):
    """Least of the node's own critical charge and of every pair holding one of its drains.

    None for a node without drains, which is never struck.
    """
    candidates = []
    own = data["nodes"][net]["least"]
    if own:
        candidates.append(dict(own, charge=charge(own), source=net))
    for label, pair in holding(data, net).items():
        if pair["least"]:
            candidates.append(dict(pair["least"], charge=charge(pair["least"]), source=label))
    if not candidates:
        if data["nodes"][net].get("idle"):
            return None, spacing(data, net)
        raise UpsetError(f"{data['cell']} at {data['corner']}: node {net} has no critical charge")
    return lowest(candidates), spacing(data, net)


def weakest(data):
    candidates = [dict(item["least"], charge=charge(item["least"]), source=net)
                  for net, item in data["nodes"].items() if item["group"] == "storage" and item["least"]]
    if not candidates:
        raise UpsetError(f"{data['cell']} at {data['corner']}: no storage node with a critical charge")
    return lowest(candidates)


def compare(hardened, references, corners):
    """Comparison rows and miss lines of one hardened cell; references maps name to {corner: data}."""
    rows, misses = [], []
    name = next(iter(hardened.values()))["cell"]
    for corner in corners:
        data = hardened.get(corner)
        if data is None:
            misses.append(f"miss: {name} at {corner}: no upset figures")
            continue
        for reference in REFERENCES.get(name, ()):
            other = references.get(reference, {}).get(corner)
            if other is None:
                misses.append(f"miss: {name} against {reference} at {corner}: the reference has no upset figures")
                continue
            base = weakest(other)
            for net in data["compared"]:
                figure, _ = node_figure(data, net)
                if figure is None:
                    rows.append({"corner": corner, "reference": reference, "node": net, "figure": None,
                                 "base": base, "verdict": None})
                    misses.append(f"miss: {name} {net} at {corner}: no drain lies on the node, so it is never "
                                  f"struck and has no figure against {reference} {base['charge'].text()} "
                                  f"({base['source']})")
                    continue
                verdict = higher(figure["charge"], base["charge"])
                rows.append({"corner": corner, "reference": reference, "node": net, "figure": figure,
                             "base": base, "verdict": verdict})
                if verdict is not True:
                    why = "undecided" if verdict is None else "not higher"
                    misses.append(f"miss: {name} {net} at {corner}: {figure['charge'].text()} "
                                  f"({label_text(figure['source'])}) "
                                  f"against {reference} {base['charge'].text()} ({base['source']}), {why}")
    return rows, misses


def load_kit(path=KIT_FIXTURE):
    path = Path(path)
    if not path.is_file():
        raise UpsetError(f"{path}: kit figures not found; run {KIT_COMMAND}")
    text = path.read_text()
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise UpsetError(f"{path}: garbled kit figures ({error})") from error
    if not text.startswith(f'{{"generator": "{KIT_COMMAND}"') or not isinstance(data.get("cells"), dict):
        raise UpsetError(f"{path}: not written by {KIT_COMMAND}")
    for name, by_corner in data["cells"].items():
        for corner, figures in by_corner.items():
            missing = [key for key in KIT_KEYS if key not in figures]
            if missing:
                raise UpsetError(f"{path}: {name} at {corner} lacks {', '.join(missing)}; rerun {KIT_COMMAND}")
            struck = [strike for table in ("nodes", "pairs") for item in figures[table].values()
                      for strike in item.get("strikes", [])]
            if any("pulls" not in strike for strike in struck):
                raise UpsetError(f"{path}: {name} at {corner} has strikes without a direction; rerun {KIT_COMMAND}")
    return data["cells"]


def write_kit(cells, path=KIT_FIXTURE):
    body = json.dumps({"cells": cells}, indent=1)
    Path(path).write_text(f'{{"generator": "{KIT_COMMAND}",\n' + body[1:].lstrip("\n") + "\n")


def pull_text(item):
    pulls = item.get("pulls") or {}
    if len(pulls) == 1:
        return f"pulled {next(iter(pulls.values()))}"
    return ", ".join(f"{net} {way}" for net, way in pulls.items())


def state_text(item):
    if item["charge"].get("bound") == "above":
        return "every state struck"
    if item.get("stored") is None:
        text = item["state"]
    else:
        text = f"stored {item['stored']}, {item['phase']}, D = {item['data']}"
    pulls = pull_text(item)
    return f"{text}, {pulls}" if pulls else text


def label_text(label):
    if "," not in label:
        return label
    kind, first, second = label.split(",")
    return f"{first} + {second}, {KIND_TEXT.get(kind, kind)} pair"


def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def verdict_text(row):
    if row["figure"] is None:
        return "no drain, miss"
    return {True: "higher", False: "miss", None: "undecided, miss"}[row["verdict"]]


def figure_text(row):
    if row["figure"] is None:
        return "none", ""
    return row["figure"]["charge"].text(), label_text(row["figure"]["source"])


def spacing_text(value):
    return "" if value is None else f"{value:.3f}"


def cell_section(name, by_corner, level="-"):
    lines = [name, level * len(name), ""]
    for corner, data in by_corner.items():
        lines += [f"Critical charge at {corner}:", ""]
        rows = []
        for net, item in data["nodes"].items():
            least = item["least"]
            drains = DRAIN_TEXT.get(item.get("drain_types", ""), item.get("drain_types"))
            if least is None:
                text = "no drain" if item.get("idle") else "not struck"
                rows.append([net, item["group"], drains, text, "", ""])
                continue
            rows.append([net, item["group"], drains, charge(least).text(), state_text(least),
                         spacing_text(spacing(data, net))])
        lines += table(["node", "group", "drains", "critical charge", "state", "spacing (um)"], rows,
                       [12, 10, 8, 16, 40, 14])
        if data["pairs"]:
            rows = []
            for label, pair in data["pairs"].items():
                least = pair["least"]
                rows.append([label_text(label), spacing_text(pair["distance_um"]),
                             charge(least).text() if least else "no state in which both drains act",
                             state_text(least) if least else ""])
            lines += [f"Pair strikes at {corner} (charge on each drain):", ""]
            lines += table(["pair", "spacing (um)", "critical charge", "state"], rows, [34, 14, 18, 34])
        quiet = [net for net, item in data["nodes"].items() if item.get("idle")]
        if quiet:
            lines += [f"Nodes never struck at {corner} because no drain lies on them: {', '.join(quiet)}.", ""]
        if data["excluded"]:
            lines += [f"States excluded at {corner} because they do not hold with zero charge: "
                      + ", ".join(data["excluded"]) + ".", ""]
    rows = [[corner, f"{data['overshoot_mV']['rise']:.1f}", f"{data['overshoot_mV']['fall']:.1f}"]
            for corner, data in by_corner.items() if data.get("overshoot_mV")]
    if rows:
        lines += ["Output overshoot above VDD (mV):", ""]
        lines += table(["corner", "rising clock edge", "falling clock edge"], rows)
    return lines


def document(command, project, kit, corners):
    """project and kit map cell names to {corner: data}."""
    lines = [f".. generated by {command}; figures from build/upset and {KIT_FIXTURE.relative_to(ROOT)}", "",
             "Upset study", "===========", "",
             "The study injects a double-exponential current with tr = 5 ps and tf = 50 ps into each struck node "
             "of the extracted netlist, at both corners, as the specification (section Upset study) sets out. "
             "Each critical charge is the upper end of a logarithmic bisection that closes to 0.5%, and a bound "
             "is printed where the node does not upset at 1000 fC or already upsets at 0.1 fC. The state column "
             "names the stored value, the clock phase, the level of D and the direction of the strike that gave "
             "the least charge. Spacing is the least drain distance that the own rule deck measures over the "
             "storage pairs that hold the node's drains.", "",
             f"A run is judged at the first check at which every storage node and the output have stayed "
             f"within {SETTLE_MARGIN:.0%} of VDD of one rail, or beyond that rail, for {SETTLE_HOLD_NS:g} ns. "
             f"Settling is checked every {SETTLE_HOLD_NS:g} ns from {FIRST_CHECK_NS:g} ns after the strike, and "
             f"a run that has not settled {LONGEST_NS:g} ns after the strike stops the study. The runs table "
             "gives the latest settling time of each cell and corner, counted from the strike.", "",
             "The drains column gives the types of the drains on each node. A node with drains of one type is "
             "pulled in their direction in every state (NMOS down, PMOS up), and a node with both types towards "
             "the rail opposite its level before the strike.", "",
             "The overshoot is the peak of the output above VDD from the start of each clock ramp to the next "
             "clock edge, with the output loaded by the inputs of four rh_inv_x1 and 50 ps input ramps. It is "
             "taken over three clock cycles in which the output rises, holds and falls, and the greater figure "
             "over the cycles is printed for each edge. A negative figure means that the output stayed below "
             "VDD for the whole window.", "",
             "The kit cells' figures are computed by ``" + KIT_COMMAND + "`` and kept in "
             f"{KIT_FIXTURE.relative_to(ROOT)}. Their node names come from the kit's schematics, as listed in "
             "tests/fixtures.", ""]

    lines += ["Runs", "----", ""]
    rows = []
    for source, cells in (("project", project), ("kit", kit)):
        for name, by_corner in cells.items():
            for corner, data in by_corner.items():
                rows.append([name, corner, data["netlist_sha256"][:12], str(data["runs"]),
                             f"{data['latest_settling_ns']:g}"])
    lines += table(["cell", "corner", "netlist sha256", "transient runs", "latest settling (ns)"], rows)

    misses = []
    lines += ["Comparison", "----------", ""]
    for name, by_corner in project.items():
        references = {**kit, **project}
        if name in REFERENCES:
            rows, found = compare(by_corner, references, corners)
            misses += found
            lines += [f"Every compared node of {name} must have a higher figure than the weakest storage node of "
                      f"{', '.join(REFERENCES[name])}.", ""]
            lines += table(["corner", "node", "figure", "from", "reference", "reference figure", "result"],
                           [[row["corner"], row["node"], *figure_text(row),
                             f"{row['reference']} {row['base']['source']}", row["base"]["charge"].text(),
                             verdict_text(row)]
                            for row in rows])
            missing = [reference for reference in REFERENCES[name] if reference not in references]
            if missing:
                lines += [f"No upset figures exist yet for {', '.join(missing)}, so those comparisons are misses.", ""]
        elif name in BESIDE:
            other = BESIDE[name]
            lines += [f"{name} holds no state and has no pass rule. Its least figures stand beside those of "
                      f"{other}.", ""]
            rows = []
            for corner in corners:
                for cell in (name, other):
                    data = references.get(cell, {}).get(corner)
                    if data is None:
                        rows.append([corner, cell, "no figures", ""])
                        continue
                    items = [dict(item["least"], charge=charge(item["least"]), source=net)
                             for net, item in data["nodes"].items() if item["least"] and item["group"] != "output"]
                    least = lowest(items)
                    output = data["nodes"][next(net for net, item in data["nodes"].items()
                                                if item["group"] == "output")]["least"]
                    rows.append([corner, cell, f"{least['charge'].text()} ({least['source']})",
                                 charge(output).text()])
            lines += table(["corner", "cell", "least internal node", "output node"], rows)
    if misses:
        lines += ["Misses", "------", "", "The comparisons below are not met.", ""]
        lines += [f"- {line[len('miss: '):]}" for line in misses] + [""]

    lines += ["Project cells", "-------------", ""]
    for name, by_corner in project.items():
        lines += cell_section(name, by_corner, "~")
    lines += ["Kit cells", "---------", ""]
    for name, by_corner in kit.items():
        lines += cell_section(name, by_corner, "~")
    return "\n".join(lines).rstrip() + "\n", misses
