import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from surhlatch import ROOT

CELLS = ROOT / "cells"
GENERATORS = ("lclayout", "klayout.db")
DIRECTIONS = ("input", "output", "power", "ground")
ROLES = ("logic", "tap", "fill", "tie")
PAIR_KINDS = ("pairs", "adjacent", "drains")


class CellFileError(ValueError):
    pass


@dataclass
class CellFile:
    """A cell's pins, function and node lists.

    A clock node that opens the write into a storage node (nodes.writes) counts as a
    drain of that node in every storage pair. A drains pair takes every drain of both
    nodes, whatever their type, for nodes that carry drains of one type only.
    """
    name: str
    generator: str
    pins: dict
    function: str = ""
    role: str = "logic"
    row: bool = True
    nearest_kit_cell: str = ""
    placement: dict = field(default_factory=dict)
    latch: dict = field(default_factory=dict)
    storage: list = field(default_factory=list)
    pairs: list = field(default_factory=list)
    adjacent: list = field(default_factory=list)
    drains: list = field(default_factory=list)
    clock: list = field(default_factory=list)
    writes: dict = field(default_factory=dict)
    unstruck: dict = field(default_factory=dict)
    folder: Path = field(default=None)

    def drain_pairs(self, kind):
        """Storage pairs of one kind ("pairs", "adjacent" or "drains"), with the clock nodes that write them."""
        stand_ins = {}
        for clock, node in self.writes.items():
            stand_ins.setdefault(node, []).append(clock)
        expanded = []
        for first, second in getattr(self, kind):
            for one in [first] + stand_ins.get(first, []):
                for other in [second] + stand_ins.get(second, []):
                    expanded.append((one, other))
        return expanded

    def inputs(self):
        return [pin for pin, kind in self.pins.items() if kind == "input"]

    def outputs(self):
        return [pin for pin, kind in self.pins.items() if kind == "output"]


def schematic_nets(path, name):
    """Ports and internal nets of one subcircuit of a CDL or SPICE file."""
    if not Path(path).is_file():
        raise CellFileError(f"{path}: schematic not found")
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    ports, nets, inside = None, set(), False
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == name:
            ports, inside = fields[2:], True
        elif keyword == ".ends" and inside:
            break
        elif inside:
            plain = [field for field in fields[1:] if "=" not in field]
            if keyword[0] == "m" and len(plain) >= 5:
                nets.update(plain[:4])
            elif keyword[0] in "crd" and len(plain) >= 2:
                nets.update(plain[:2])
            elif keyword[0] == "x" and len(plain) >= 2:
                nets.update(plain[:-1])
            else:
                raise CellFileError(f"{path}: cannot read the line '{line}' of {name}")
    if ports is None:
        raise CellFileError(f"{path}: no subcircuit {name}")
    return ports, sorted(nets - set(ports))


def _node_lists(path, data, schematic, name):
    nodes = data.get("nodes", {})
    if not isinstance(nodes, dict):
        raise CellFileError(f"{path}: [nodes] must be a table")
    storage = nodes.get("storage", [])
    clock = nodes.get("clock", [])
    unstruck = nodes.get("unstruck", {})
    if not isinstance(storage, list) or not isinstance(clock, list) or not isinstance(unstruck, dict):
        raise CellFileError(f"{path}: nodes.storage and nodes.clock must be lists, nodes.unstruck a table")
    for net, reason in unstruck.items():
        if not isinstance(reason, str) or not reason.strip():
            raise CellFileError(f"{path}: unstruck net {net} needs the reason it is not struck")

    listed = storage + clock + list(unstruck)
    repeated = sorted({net for net in listed if listed.count(net) > 1})
    if repeated:
        raise CellFileError(f"{path}: nets listed more than once: {repeated}")
    _, internal = schematic_nets(schematic, name)
    missing = sorted(set(internal) - set(listed))
    if missing:
        raise CellFileError(f"{path}: internal nets of the schematic in no node list: {missing}")
    unknown = sorted(set(listed) - set(internal))
    if unknown:
        raise CellFileError(f"{path}: node lists name nets that are no internal net of the schematic: {unknown}")

    groups = {}
    for key in PAIR_KINDS:
        groups[key] = nodes.get(key, [])
        if not isinstance(groups[key], list):
            raise CellFileError(f"{path}: nodes.{key} must be a list of node pairs")
        for pair in groups[key]:
            if (not isinstance(pair, list) or len(pair) != 2 or pair[0] == pair[1]
                    or not all(net in storage or net in clock for net in pair)):
                raise CellFileError(f"{path}: nodes.{key} entry {pair} must name two storage or clock nodes")
    writes = nodes.get("writes", {})
    if not isinstance(writes, dict) or any(
            net not in clock or node not in storage for net, node in writes.items()):
        raise CellFileError(f"{path}: nodes.writes must map clock nodes to the storage node each one writes")
    for key, group in groups.items():
        for first, second in group:
            if writes.get(first) == second or writes.get(second) == first:
                raise CellFileError(f"{path}: nodes.{key} entry {[first, second]} pairs a node with a clock node "
                                    "that writes it")
    return storage, groups, clock, writes, unstruck


def read(name, cells=CELLS):
    path = Path(cells) / name / f"{name}.toml"
    if not path.is_file():
        raise CellFileError(f"{path}: cell file not found")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CellFileError(f"{path}: garbled cell file ({error})") from error

    head = data.get("cell")
    pins = data.get("pins")
    if not isinstance(head, dict) or not isinstance(pins, dict) or not pins:
        raise CellFileError(f"{path}: needs a [cell] table and a [pins] table")
    if head.get("name") != name:
        raise CellFileError(f"{path}: cell.name {head.get('name')!r} differs from the folder {name!r}")
    generator = head.get("generator")
    if generator not in GENERATORS:
        raise CellFileError(f"{path}: cell.generator {generator!r} is not one of {GENERATORS}")
    role = head.get("role", "logic")
    if role not in ROLES:
        raise CellFileError(f"{path}: cell.role {role!r} is not one of {ROLES}")
    for pin, kind in pins.items():
        if kind not in DIRECTIONS:
            raise CellFileError(f"{path}: pin {pin} has direction {kind!r}")
    function = head.get("function", "")
    latch = data.get("latch", {})
    if latch and (set(latch) != {"enable", "data_in"} or not all(isinstance(value, str) for value in latch.values())
                  or latch["enable"].lstrip("!") not in pins or latch["data_in"] not in pins):
        raise CellFileError(f"{path}: [latch] needs enable and data_in, each a pin of the cell")
    if role == "logic" and not function and not latch:
        raise CellFileError(f"{path}: a logic cell needs cell.function or a [latch] table")
    unknown = set(head) - {"name", "generator", "function", "role", "row", "nearest_kit_cell"}
    if unknown:
        raise CellFileError(f"{path}: unknown keys {sorted(unknown)} in [cell]")
    placement = data.get("lclayout", {}).get("placement", {})
    for device, spot in placement.items():
        if (not isinstance(spot, dict) or not isinstance(spot.get("location"), list)
                or len(spot["location"]) != 2 or not isinstance(spot.get("nets"), list)
                or len(spot["nets"]) != 3):
            raise CellFileError(f"{path}: lclayout placement of {device} needs a location [x, row] and three nets")
    if generator == "lclayout" and not placement:
        raise CellFileError(f"{path}: an lclayout cell needs [lclayout.placement], so that every build draws the same cell")
    storage, groups, clock, writes, unstruck = _node_lists(
        path, data, path.parent / f"{name}.cdl", name)
    return CellFile(name=name, generator=generator, pins=dict(pins), function=function,
                    role=role, row=bool(head.get("row", True)),
                    nearest_kit_cell=head.get("nearest_kit_cell", ""), placement=placement,
                    latch=dict(latch), storage=storage, clock=clock, writes=writes, unstruck=unstruck,
                    folder=path.parent, **groups)
