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
class ViaRules:
    """Via1 and Metal2 rules of the kit, in nm."""
    cut: int
    metal1: tuple
    metal2: tuple
    spacing: int
    metal1_spacing: int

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


def _spacing(body, reach, where, layer):
    """Spacing for a parallel run no longer than reach, for the widest row of the table."""
    words = [word for _, line in body for word in line]
    if "SPACINGTABLE" not in words:
        raise AccessError(f"{where}: no SPACINGTABLE for {layer}")
    table = words[words.index("SPACINGTABLE") + 1:]
    table = table[:table.index(";")] if ";" in table else None
    if not table or table[0] != "PARALLELRUNLENGTH" or "WIDTH" not in table:
        raise AccessError(f"{where}: unreadable {layer} SPACINGTABLE")
    runs = [_nm(value, where) for value in table[1:table.index("WIDTH")]]
    rows = " ".join(table[table.index("WIDTH"):]).split("WIDTH")[1:]
    column = max(index for index, run in enumerate(runs) if run <= reach) if runs and runs[0] <= reach else None
    values = []
    for row in rows:
        cells = row.split()
        if len(cells) != len(runs) + 1 or column is None:
            raise AccessError(f"{where}: unreadable {layer} SPACINGTABLE row {row.strip()!r}")
        values.append(_nm(cells[1 + column], where))
    if not values:
        raise AccessError(f"{where}: empty {layer} SPACINGTABLE")
    return max(values)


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
    return ViaRules(cut, metal1, metal2, spacing, metal1_spacing)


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


class Layer:
    """A pin's own shapes on one metal and everyone else's, with the kit's spacing."""

    def __init__(self, own, others, spacing):
        self.own = own
        self.others = others
        self.spacing = spacing
        self.region = _region(own)

    def clear(self, landing):
        if any(gap(landing, rect) < self.spacing ** 2 for rect in self.others):
            return False
        # where the landing sticks out of the pin, the merged shape must keep the spacing as a notch
        box = db.Box(*landing)
        if (db.Region(box) - self.region).is_empty():
            return True
        return (self.region + db.Region(box)).merged().space_check(self.spacing).is_empty()


def columns(width, rules):
    offset, pitch = int(round(rules.metal2_offset * NM)), int(round(rules.metal2_pitch * NM))
    return list(range(offset, width, pitch))


def _layer(macro, pin, name, spacing):
    others = list(macro.obstructions.get(name, []))
    others += [rect for other in macro.pins if other is not pin for rect in other.shapes.get(name, [])]
    return Layer(pin.shapes.get(name, []), others, spacing)


def points(metal1, metal2, width, via, rules, only=None):
    """For each Metal2 column, the first Via1 centre on metal1.own whose landings keep the kit's spacings."""
    step = int(round(rules.grid * NM))
    found = []
    for x in only or columns(width, rules):
        spot = None
        for rect in metal1.own:
            if not rect[0] <= x <= rect[2]:
                continue
            start = rect[1] + -rect[1] % step
            for y in range(start, rect[3] + 1, step):
                if any(metal1.clear(_box(x, y, below)) and metal2.clear(_box(x, y, above))
                       for below, above in via.landings()):
                    spot = (x, y)
                    break
            if spot:
                break
        if spot:
            found.append(spot)
    return found


def access_points(macro, pin, via, rules):
    metal1 = _layer(macro, pin, "Metal1", via.metal1_spacing)
    metal2 = _layer(macro, pin, "Metal2", via.spacing)
    return points(metal1, metal2, macro.width, via, rules)


def check_macro(macro, via, rules):
    """(ok, line) for each signal pin, which needs LEAST on-grid access points."""
    signals = [pin for pin in macro.pins if pin.use not in SUPPLY]
    if not signals:
        return [(True, f"{macro.name}: no signal pins")]
    results = []
    for pin in signals:
        points = access_points(macro, pin, via, rules)
        where = ", ".join(f"{x / NM:.2f}" for x, _ in points) or "none"
        good = len(points) >= LEAST
        results.append((good, f"{macro.name} {pin.name}: {len(points)} on-grid Via1 access points "
                              f"(x = {where}), {'meets' if good else 'below'} {LEAST}"))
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
