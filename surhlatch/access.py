import argparse
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from surhlatch import ROOT, template

KIT_TECH_LEF = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
LEAST = 2
NM = 1000
SUPPLY = ("POWER", "GROUND")


class AccessError(ValueError):
    pass


def _nm(text, where):
    try:
        value = float(text)
    except ValueError:
        raise AccessError(f"{where}: {text!r} is no number") from None
    return int(round(value * NM))


def _statements(text):
    """Lines of a LEF file as word lists, without comments and blank lines, with their line numbers."""
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if words:
            yield number, words


def _blocks(text, kind):
    """The statements between `kind NAME` and `END NAME`, by name."""
    found, name, body = {}, None, []
    for number, words in _statements(text):
        if name is None:
            # a header has no semicolon, unlike the LAYER statements inside vias and property definitions
            if words[0].upper() == kind and len(words) in (2, 3) and words[-1] != ";":
                name, body = words[1], []
            continue
        if words == ["END", name]:
            found[name] = body
            name = None
        else:
            body.append((number, words))
    return found


# kit rules

@dataclass(frozen=True)
class SpacingTable:
    """A PARALLELRUNLENGTH spacing table in nm; a row or column applies above its own value."""
    runs: tuple
    widths: tuple
    values: tuple

    def lookup(self, width, run):
        row = max([0] + [index for index, value in enumerate(self.widths) if width > value])
        column = max([0] + [index for index, value in enumerate(self.runs) if run > value])
        return self.values[row][column]

    def widest(self, run):
        """The largest spacing of any width for a parallel run up to run."""
        column = max(index for index, value in enumerate(self.runs) if value <= run)
        return max(row[column] for row in self.values)


@dataclass(frozen=True)
class ViaRules:
    """Via1 and Metal2 rules of the kit, in nm; wire is the Metal2 routing width."""
    cut: int
    metal1: tuple
    metal2: tuple
    spacing: int
    metal1_spacing: int
    wire: int
    table: SpacingTable

    def landings(self):
        """(Metal1 half sizes, Metal2 half sizes) of the four ways a Via1 can be enclosed."""
        def halves(overhangs):
            narrow, wide = overhangs
            return [(self.cut // 2 + wide, self.cut // 2 + narrow), (self.cut // 2 + narrow, self.cut // 2 + wide)]
        return [(below, above) for below in halves(self.metal1) for above in halves(self.metal2)]


def _enclosure(body, side, where):
    found = [words for _, words in body if words[:2] == ["ENCLOSURE", side]]
    if len(found) != 1 or len(found[0]) != 5 or found[0][4] != ";":
        raise AccessError(f"{where}: expected one plain ENCLOSURE {side} for Via1")
    first, second = (_nm(value, where) for value in found[0][2:4])
    return min(first, second), max(first, second)


def _cut(text, where):
    sizes = set()
    for name, body in _blocks(text, "VIA").items():
        layer = None
        for _, words in body:
            if words[0] == "LAYER":
                layer = words[1]
            elif words[0] == "RECT" and layer == "Via1":
                x1, y1, x2, y2 = (_nm(value, where) for value in words[1:5])
                sizes.add((x2 - x1, y2 - y1))
    if len(sizes) != 1:
        raise AccessError(f"{where}: Via1 cuts of the kit's vias are not of one size ({sorted(sizes)})")
    width, height = sizes.pop()
    if width != height or width <= 0 or width % 2:
        raise AccessError(f"{where}: Via1 cut {width} by {height} nm is not an even square")
    return width


def _table(body, where, layer):
    words = [word for _, line in body for word in line]
    if "SPACINGTABLE" not in words:
        raise AccessError(f"{where}: no SPACINGTABLE for {layer}")
    table = words[words.index("SPACINGTABLE") + 1:]
    table = table[:table.index(";")] if ";" in table else None
    if not table or table[0] != "PARALLELRUNLENGTH" or "WIDTH" not in table:
        raise AccessError(f"{where}: unreadable {layer} SPACINGTABLE")
    runs = [_nm(value, where) for value in table[1:table.index("WIDTH")]]
    if not runs or runs != sorted(runs):
        raise AccessError(f"{where}: unreadable {layer} SPACINGTABLE runs {runs}")
    widths, values = [], []
    for row in " ".join(table[table.index("WIDTH"):]).split("WIDTH")[1:]:
        cells = row.split()
        if len(cells) != len(runs) + 1:
            raise AccessError(f"{where}: unreadable {layer} SPACINGTABLE row {row.strip()!r}")
        widths.append(_nm(cells[0], where))
        values.append(tuple(_nm(cell, where) for cell in cells[1:]))
    if not widths or widths != sorted(widths):
        raise AccessError(f"{where}: unreadable {layer} SPACINGTABLE widths {widths}")
    return SpacingTable(tuple(runs), tuple(widths), tuple(values))


def _spacing(body, reach, where, layer):
    """Spacing for a parallel run no longer than reach, for the widest row of the table."""
    table = _table(body, where, layer)
    if table.runs[0] > reach:
        raise AccessError(f"{where}: {layer} SPACINGTABLE starts above {reach} nm")
    return table.widest(reach)


def _width(body, where, layer):
    found = [words for _, words in body if words[0] == "WIDTH" and len(words) == 3 and words[2] == ";"]
    if len(found) != 1:
        raise AccessError(f"{where}: expected one WIDTH for {layer}")
    width = _nm(found[0][1], where)
    if width <= 0:
        raise AccessError(f"{where}: {layer} WIDTH {width} nm")
    return width


def kit_rules(path=None):
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise AccessError("PDK_ROOT is not set, so the kit's technology LEF cannot be found")
        path = Path(root) / KIT_TECH_LEF
    path = Path(path)
    if not path.is_file():
        raise AccessError(f"{path}: kit technology LEF not found")
    text = path.read_text(errors="replace")
    layers = _blocks(text, "LAYER")
    for name in ("Metal1", "Via1", "Metal2"):
        if name not in layers:
            raise AccessError(f"{path}: no LAYER {name}")
    cut = _cut(text, path)
    metal1 = _enclosure(layers["Via1"], "BELOW", path)
    metal2 = _enclosure(layers["Via1"], "ABOVE", path)
    # no side of a landing is longer than the cut with its endcaps
    spacing = _spacing(layers["Metal2"], cut + 2 * metal2[1], path, "Metal2")
    metal1_spacing = _spacing(layers["Metal1"], cut + 2 * metal1[1], path, "Metal1")
    wire = _width(layers["Metal2"], path, "Metal2")
    table = _table(layers["Metal2"], path, "Metal2")
    return ViaRules(cut, metal1, metal2, spacing, metal1_spacing, wire, table)


# cell LEF

@dataclass
class Pin:
    name: str
    use: str = "SIGNAL"
    shapes: dict = field(default_factory=dict)


@dataclass
class Macro:
    name: str
    width: int
    height: int
    pins: list
    obstructions: dict


KNOWN = {"CLASS", "ORIGIN", "FOREIGN", "SYMMETRY", "SITE", "DIRECTION", "SHAPE", "PROPERTY"}


def read_lef(path, name):
    path = Path(path)
    if not path.is_file():
        raise AccessError(f"{path}: LEF not found")
    text = path.read_text(errors="replace")
    macros = _blocks(text, "MACRO")
    if name not in macros:
        raise AccessError(f"{path}: no complete MACRO {name}")
    if not any(words == ["END", "LIBRARY"] for _, words in _statements(text)):
        raise AccessError(f"{path}: no END LIBRARY, the file is cut short")

    size, pins, obstructions = None, [], {}
    pin, shapes, layer, inside = None, None, None, None
    for number, words in macros[name]:
        where = f"{path}:{number}"
        head = words[0]
        if head == "SIZE":
            if len(words) != 5 or words[2] != "BY":
                raise AccessError(f"{where}: unreadable SIZE")
            size = (_nm(words[1], where), _nm(words[3], where))
        elif head == "PIN" and len(words) == 2 and inside is None:
            pin, inside = Pin(words[1]), "pin"
        elif head == "OBS" and inside is None:
            shapes, inside, layer = obstructions, "obs", None
        elif head == "USE" and inside == "pin":
            pin.use = words[1]
        elif head == "PORT" and inside == "pin":
            shapes, inside, layer = pin.shapes, "port", None
        elif head == "LAYER" and inside in ("port", "obs"):
            layer = words[1]
        elif head == "RECT" and inside in ("port", "obs") and layer is not None:
            if len(words) != 6 or words[5] != ";":
                raise AccessError(f"{where}: unreadable RECT")
            x1, y1, x2, y2 = (_nm(value, where) for value in words[1:5])
            if x2 <= x1 or y2 <= y1:
                raise AccessError(f"{where}: empty or reversed RECT")
            shapes.setdefault(layer, []).append((x1, y1, x2, y2))
        elif head == "END" and inside == "port" and len(words) == 1:
            inside = "pin"
        elif head == "END" and inside == "obs" and len(words) == 1:
            inside = None
        elif head == "END" and inside == "pin" and words[1:] == [pin.name]:
            pins.append(pin)
            inside = None
        elif head in KNOWN and inside in (None, "pin"):
            continue
        else:
            raise AccessError(f"{where}: unexpected {' '.join(words)!r}")
    if inside is not None:
        raise AccessError(f"{path}: MACRO {name} ends inside a {inside}")
    if size is None:
        raise AccessError(f"{path}: MACRO {name} has no SIZE")
    return Macro(name, size[0], size[1], pins, obstructions)


# access points

def gap(box, rect):
    """Euclidean distance between two boxes, squared, in nm squared."""
    dx = max(0, rect[0] - box[2], box[0] - rect[2])
    dy = max(0, rect[1] - box[3], box[1] - rect[3])
    return dx * dx + dy * dy


def _box(x, y, half):
    return x - half[0], y - half[1], x + half[0], y + half[1]


def _region(rects):
    region = db.Region()
    for rect in rects:
        region.insert(db.Box(*rect))
    return region.merged()


def _run(box, rect):
    """Parallel run length of two boxes that lie apart, negative where they only face at a corner."""
    if box[2] <= rect[0] or rect[2] <= box[0]:
        return min(box[3], rect[3]) - max(box[1], rect[1])
    return min(box[2], rect[2]) - max(box[0], rect[0])


class Layer:
    """A pin's own shapes on one metal and everyone else's, with the kit's spacing."""

    def __init__(self, own, others, spacing):
        self.own = own
        self.others = others
        self.spacing = spacing
        self.region = _region(own)

    def _notch_free(self, box):
        # where the box sticks out of the pin, the merged shape must keep the spacing as a notch
        box = db.Box(*box)
        if (db.Region(box) - self.region).is_empty():
            return True
        return (self.region + db.Region(box)).merged().space_check(self.spacing).is_empty()

    def clear(self, landing):
        if any(gap(landing, rect) < self.spacing ** 2 for rect in self.others):
            return False
        return self._notch_free(landing)

    def clear_run(self, wire, table):
        """Like clear, for a wire of any length, with the spacing the table gives each neighbour."""
        width = min(wire[2] - wire[0], wire[3] - wire[1])
        for rect in self.others:
            wider = max(width, min(rect[2] - rect[0], rect[3] - rect[1]))
            if gap(wire, rect) < table.lookup(wider, _run(wire, rect)) ** 2:
                return False
        return self._notch_free(wire)


def exit_ways(metal2, x, y, height, via):
    """The edges (up, down) that a Metal2 wire of the kit's width reaches from (x, y) along the column."""
    half = via.wire // 2
    ways = {"up": (x - half, y, x + half, height), "down": (x - half, 0, x + half, y)}
    return [way for way, wire in ways.items() if metal2.clear_run(wire, via.table)]


def columns(width, rules):
    offset, pitch = int(round(rules.metal2_offset * NM)), int(round(rules.metal2_pitch * NM))
    return list(range(offset, width, pitch))


def _layer(macro, pin, name, spacing):
    others = list(macro.obstructions.get(name, []))
    others += [rect for other in macro.pins if other is not pin for rect in other.shapes.get(name, [])]
    return Layer(pin.shapes.get(name, []), others, spacing)


def points(metal1, metal2, width, via, rules, only=None, height=None):
    """For each Metal2 column, the first Via1 centre on metal1.own whose landings keep the kit's spacings.

    With height given, the centre must also let a Metal2 wire leave along the column to an edge.
    """
    step = int(round(rules.grid * NM))
    found = []
    for x in only or columns(width, rules):
        spot = None
        for rect in metal1.own:
            if not rect[0] <= x <= rect[2]:
                continue
            start = rect[1] + -rect[1] % step
            for y in range(start, rect[3] + 1, step):
                if not any(metal1.clear(_box(x, y, below)) and metal2.clear(_box(x, y, above))
                           for below, above in via.landings()):
                    continue
                if height is None or exit_ways(metal2, x, y, height, via):
                    spot = (x, y)
                    break
            if spot:
                break
        if spot:
            found.append(spot)
    return found


def access_points(macro, pin, via, rules, exits=True):
    metal1 = _layer(macro, pin, "Metal1", via.metal1_spacing)
    metal2 = _layer(macro, pin, "Metal2", via.spacing)
    return points(metal1, metal2, macro.width, via, rules, height=macro.height if exits else None)


def _listed(spots):
    return ", ".join(f"{x / NM:.2f}" for x, _ in spots) or "none"


def check_macro(macro, via, rules):
    """(ok, line) for each signal pin, which needs LEAST on-grid access points with a Metal2 exit."""
    signals = [pin for pin in macro.pins if pin.use not in SUPPLY]
    if not signals:
        return [(True, f"{macro.name}: no signal pins")]
    results = []
    for pin in signals:
        spots = access_points(macro, pin, via, rules)
        reached = {x for x, _ in spots}
        pockets = [spot for spot in access_points(macro, pin, via, rules, exits=False) if spot[0] not in reached]
        good = len(spots) >= LEAST
        line = (f"{macro.name} {pin.name}: {len(spots)} on-grid Via1 access points with a Metal2 exit "
                f"(x = {_listed(spots)}), {'meets' if good else 'below'} {LEAST}")
        if pockets:
            line += f"; no exit from x = {_listed(pockets)}"
        results.append((good, line))
    return results


def check(lef_path, cell_name, via, rules=None):
    rules = rules or template.load()
    return check_macro(read_lef(lef_path, cell_name), via, rules)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m surhlatch.access")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--tech-lef", help="the kit's technology LEF (default under PDK_ROOT)")
    parser.add_argument("--lef-dir", default=str(ROOT / "build" / "lef"))
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    if not args.cells:
        print("FAIL access: no cells given")
        return 1
    try:
        via = kit_rules(args.tech_lef)
        rules = template.load()
    except (AccessError, template.RuleError) as error:
        print(f"FAIL access: {error}")
        return 1
    failed = 0
    for name in args.cells:
        try:
            results = check(Path(args.lef_dir) / f"{name}.lef", name, via, rules)
        except AccessError as error:
            results = [(False, str(error))]
        for ok, line in results:
            print(("pass " if ok else "FAIL ") + line)
        failed += not all(ok for ok, _ in results)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
