import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from surhlatch import ROOT, cellfile, rules
from surhlatch.upset import UpsetError

FIXTURES = ROOT / "tests" / "fixtures"
KIT_CELLS = ("sg13g2_dlhq_1", "sg13g2_lgcp_1", "sg13g2_mux2_1")
MUX_INPUTS = ("A0", "A1", "S")
ENABLE = re.compile(r"^\s*(!?)\s*([A-Za-z_]\w*)\s*$")
LATCH_FUNCTION = "IQ"
DEVICE_TYPES = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}

# hardened cell: references whose weakest storage node each compared node must beat
REFERENCES = {
    "rh_latp_x1": ("so2001_lat_x1", "so1989_lat_x1", "sg13g2_dlhq_1"),
    "rh_latn_x1": ("sg13g2_dllrq_1",),
    "rh_latrn_x1": ("sg13g2_dlhrq_1",),
    "rh_icg_x1": ("sg13g2_lgcp_1",),
}
# cells without a pass rule, printed beside a kit cell
BESIDE = {"rh_ckmux2_x1": "sg13g2_mux2_1"}


@dataclass
class Subject:
    name: str
    reference: bool
    kind: str
    pins: dict
    output: str
    enable: str = ""
    active: int = 1
    data: str = ""
    storage: list = field(default_factory=list)
    clock: list = field(default_factory=list)
    internal: list = field(default_factory=list)
    writes: dict = field(default_factory=dict)
    entries: list = field(default_factory=list)
    source: str = ""

    def inputs(self):
        return [pin for pin, kind in self.pins.items() if kind == "input"]

    def struck(self):
        """(net, group) for every single-node strike."""
        nets = [(net, "storage") for net in self.storage] + [(net, "clock") for net in self.clock]
        nets += [(net, "internal") for net in self.internal]
        return nets + [(self.output, "output")]

    def compared(self):
        if self.reference:
            return []
        return list(self.storage) + [net for net in self.clock if net in self.writes or self.kind == "gate"]

    def drains(self, net):
        """A storage node's drains include those of the clock nodes that write it."""
        return [net] + [clock for clock, node in self.writes.items() if node == net]


def _latch(name, table, function, pins, where):
    match = ENABLE.match(str(table.get("enable", "")))
    if not match or pins.get(match.group(2)) != "input":
        raise UpsetError(f"{where}: latch enable {table.get('enable')!r} is no input pin")
    data = str(table.get("data_in", ""))
    if pins.get(data) != "input" or data == match.group(2):
        raise UpsetError(f"{where}: latch data_in {data!r} is no input pin other than the enable")
    outputs = [pin for pin, kind in pins.items() if kind == "output"]
    if len(outputs) != 1:
        raise UpsetError(f"{where}: a latch needs one output, not {outputs}")
    active = 0 if match.group(1) else 1
    text = re.sub(r"[\s()]", "", function or LATCH_FUNCTION)
    if text == LATCH_FUNCTION:
        kind = "latch"
    elif active == 0 and text in (f"{match.group(2)}*{LATCH_FUNCTION}", f"{LATCH_FUNCTION}*{match.group(2)}"):
        kind = "gate"
    else:
        raise UpsetError(f"{where}: function {function!r} is neither a latch nor a clock gate open while "
                         f"{match.group(2)} is low")
    return dict(kind=kind, enable=match.group(2), active=active, data=data, output=outputs[0])


def _mux(pins, where):
    inputs = sorted(pin for pin, kind in pins.items() if kind == "input")
    outputs = [pin for pin, kind in pins.items() if kind == "output"]
    if tuple(inputs) != MUX_INPUTS or len(outputs) != 1:
        raise UpsetError(f"{where}: only latches, clock gates and two-input muxes (A0, A1, S) have an upset bench")
    return dict(kind="mux", output=outputs[0])


def project(name, cells=cellfile.CELLS):
    try:
        cell = cellfile.read(name, cells)
    except cellfile.CellFileError as error:
        raise UpsetError(str(error)) from error
    where = f"{name}: cell file"
    if cell.latch:
        shape = _latch(name, cell.latch, cell.function, cell.pins, where)
        internal = []
    else:
        shape = _mux(cell.pins, where)
        internal = list(cell.storage) + list(cell.unstruck)
    if shape["kind"] != "mux" and not cell.storage:
        raise UpsetError(f"{where}: a latch with no storage nodes")
    return Subject(name=name, reference=False, pins=dict(cell.pins),
                   storage=list(cell.storage) if shape["kind"] != "mux" else [], clock=list(cell.clock),
                   internal=internal, writes=dict(cell.writes), entries=rules.pair_entries(cell),
                   source=str(cell.folder / f"{name}.toml"), **shape)


def kit(name, fixtures=FIXTURES):
    path = Path(fixtures) / f"{name}.toml"
    if not path.is_file():
        raise UpsetError(f"{path}: node list of the kit cell not found")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise UpsetError(f"{path}: garbled node list ({error})") from error
    head, pins, nodes = data.get("cell"), data.get("pins"), data.get("nodes")
    if not all(isinstance(part, dict) for part in (head, pins, nodes)) or head.get("name") != name:
        raise UpsetError(f"{path}: needs [cell] naming {name}, [pins] and [nodes]")
    if any(kind not in cellfile.DIRECTIONS for kind in pins.values()):
        raise UpsetError(f"{path}: a pin direction is not one of {cellfile.DIRECTIONS}")
    lists = {key: nodes.get(key, []) for key in ("storage", "clock", "internal")}
    if (set(nodes) - set(lists)) or not all(isinstance(value, list) and all(isinstance(net, str) for net in value)
                                           for value in lists.values()):
        raise UpsetError(f"{path}: [nodes] holds only the lists storage, clock and internal, of net names")
    every = sum(lists.values(), [])
    if not every or len(set(every)) != len(every):
        raise UpsetError(f"{path}: node lists empty or repeating a net")
    if "latch" in data:
        table = data["latch"]
        if not isinstance(table, dict):
            raise UpsetError(f"{path}: [latch] must be a table")
        shape = _latch(name, table, table.get("function", ""), pins, str(path))
        if not lists["storage"]:
            raise UpsetError(f"{path}: a latch with no storage nodes")
    else:
        shape = _mux(pins, str(path))
    return Subject(name=name, reference=True, pins=dict(pins), source=str(path), **lists, **shape)


def load(name, cells=cellfile.CELLS, fixtures=FIXTURES):
    if (Path(cells) / name / f"{name}.toml").is_file():
        return project(name, cells)
    if (Path(fixtures) / f"{name}.toml").is_file():
        return kit(name, fixtures)
    raise UpsetError(f"{name}: neither a cell file in {cells} nor a node list in {fixtures}")


def netlist_nets(path, subject):
    """Spelling in the netlist of every struck net, matched without case as signoff extract lowers it."""
    path = Path(path)
    if not path.is_file():
        raise UpsetError(f"{subject.name}: extracted netlist {path} not found; run signoff extract")
    try:
        ports, internal = cellfile.schematic_nets(path, subject.name)
    except cellfile.CellFileError as error:
        raise UpsetError(f"{subject.name}: {error}") from error
    if sorted(ports) != sorted(subject.pins):
        raise UpsetError(f"{path}: ports {ports} differ from the pins {sorted(subject.pins)}")
    known = {net.lower(): net for net in list(ports) + list(internal)}
    spelled, missing = {}, []
    for net, _ in subject.struck():
        found = known.get(net.replace("/", "_").lower())
        if found is None:
            missing.append(net)
        spelled[net] = found
    if missing:
        raise UpsetError(f"{path}: nets {missing} of {subject.source} are not in the netlist")
    return ports, spelled


def drain_types(path, subject, spelled):
    """Types ("n", "p") of the transistors whose drain or source lies on each struck net of the netlist."""
    path = Path(path)
    if not path.is_file():
        raise UpsetError(f"{subject.name}: extracted netlist {path} not found; run signoff extract")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    found, inside, seen = {}, False, False
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == subject.name
            seen = seen or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] not in "mx":
            continue
        plain = [field for field in fields[1:] if "=" not in field]
        if len(plain) != 5 or plain[4] not in DEVICE_TYPES:
            raise UpsetError(f"{path}: cannot read the device line '{line}' of {subject.name}")
        for net in (plain[0], plain[2]):
            found.setdefault(net, set()).add(DEVICE_TYPES[plain[4]])
    if not seen:
        raise UpsetError(f"{path}: no subcircuit {subject.name}")
    return {net: frozenset(found.get(spelled[net], ())) for net in spelled}
