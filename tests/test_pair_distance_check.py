"""Second measurement of the storage pair distances of rh_latp_x1.

The own rule deck's RH.pair figures are compared with distances taken from the
built GDS by a tracing of its own: source and drain Activ, GatPoly, Cont, Metal1,
Via1 and Metal2 are joined shape by shape, nets are named by their labels, and
the distance between two sets of drains is the least Euclidean gap between
their rectangles. The pairs follow the cell file as the library specification
(section Hardened storage) describes them. Both figures come from the same
build/gds file.
"""

import math
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from surhlatch import rules

ROOT = Path(__file__).resolve().parents[1]
CELL = "rh_latp_x1"
GDS = ROOT / "build" / "gds" / f"{CELL}.gds"
CELL_FILE = ROOT / "cells" / CELL / f"{CELL}.toml"
GRID_UM = 0.005

LAYERS = {
    "Activ": (1, 0), "Activ.text": (1, 1), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal1.text": (8, 25), "Via1": (19, 0), "Metal2": (10, 0), "Metal2.text": (10, 25),
    "pSD": (14, 0), "NWell": (31, 0),
}
DIFFUSION = ("p", "n", "tie")
TEXTS = {"Metal1.text": ("metal1",), "Metal2.text": ("metal2",), "Activ.text": DIFFUSION}


class TraceError(ValueError):
    pass


class Drawing:
    """Nets of a flat or hierarchical cell, traced from its shapes."""

    def __init__(self, gds, name):
        gds = Path(gds)
        if not gds.is_file():
            raise TraceError(f"{gds}: layout not found")
        layout = db.Layout()
        try:
            layout.read(str(gds))
        except RuntimeError as error:
            raise TraceError(f"{gds}: unreadable layout ({error})") from error
        if not layout.has_cell(name):
            raise TraceError(f"{gds}: no cell {name}")
        self.dbu = layout.dbu
        top = layout.cell(name)

        def region(key):
            return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[key]))).merged()

        # source and drain regions by implant and well
        diffusion = region("Activ") - region("GatPoly")
        psd, nwell = region("pSD"), region("NWell")
        pdiff = diffusion & psd & nwell
        ndiff = diffusion - psd - nwell
        groups = {"p": pdiff, "n": ndiff, "tie": diffusion - pdiff - ndiff, "poly": region("GatPoly"),
                  "metal1": region("Metal1"), "metal2": region("Metal2")}
        self.pieces = [(group, polygon) for group, shapes in groups.items() for polygon in shapes.each()]
        self.parent = list(range(len(self.pieces)))

        # joins through contacts and vias
        for cut in region("Cont").each():
            self.join(self.touching(cut, DIFFUSION + ("poly",)) + self.touching(cut, ("metal1",)))
        for cut in region("Via1").each():
            self.join(self.touching(cut, ("metal1",)) + self.touching(cut, ("metal2",)))

        # names from labels
        self.names = {}
        for key, kinds in TEXTS.items():
            for shape in top.begin_shapes_rec(layout.layer(*LAYERS[key])):
                if not shape.shape().is_text():
                    continue
                text = shape.shape().text.transformed(shape.trans())
                point = db.Point(text.x, text.y)
                held = [index for index, (group, polygon) in enumerate(self.pieces)
                        if group in kinds and polygon.inside(point)]
                if not held:
                    raise TraceError(f"label {text.string} at {point} lies on no {key.split('.')[0]} shape")
                self.names.setdefault(self.root(held[0]), set()).add(text.string)
        for names in self.names.values():
            if len(names) > 1:
                raise TraceError(f"one net carries the labels {sorted(names)}")

    def root(self, index):
        while self.parent[index] != index:
            self.parent[index] = self.parent[self.parent[index]]
            index = self.parent[index]
        return index

    def join(self, indices):
        for other in indices[1:]:
            self.parent[self.root(other)] = self.root(indices[0])

    def touching(self, cut, kinds):
        box = cut.bbox()
        cut_region = db.Region(cut)
        return [index for index, (group, polygon) in enumerate(self.pieces)
                if group in kinds and polygon.bbox().overlaps(box)
                and not (db.Region(polygon) & cut_region).is_empty()]

    def drains(self, net, kinds):
        """Rectangles in um of the drain Activ of a net, PMOS (p), NMOS (n) or both (pn)."""
        roots = {root for root, names in self.names.items() if net in names}
        if not roots:
            raise TraceError(f"no label names the net {net}")
        found = []
        for index, (group, polygon) in enumerate(self.pieces):
            if group in kinds and self.root(index) in roots:
                found += rectangles(polygon, self.dbu)
        if not found:
            raise TraceError(f"net {net} has no drain of kind {kinds}")
        return found


def rectangles(polygon, dbu):
    found = []
    for part in polygon.decompose_trapezoids():
        box = part.bbox()
        if part.area() != box.area():
            raise TraceError(f"shape {polygon} is not Manhattan")
        found.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return found


def gap(first, second):
    dx = max(0.0, second[0] - first[2], first[0] - second[2])
    dy = max(0.0, second[1] - first[3], first[1] - second[3])
    return math.hypot(dx, dy)


def least_gap(firsts, seconds):
    return min(gap(first, second) for first in firsts for second in seconds)


def pair_sides(path):
    """Per storage pair of the cell file, its kind and the (net, drain kinds) on each side."""
    with open(path, "rb") as handle:
        nodes = tomllib.load(handle).get("nodes", {})
    writes = nodes.get("writes", {})
    writers = {}
    for clock, node in writes.items():
        writers.setdefault(node, []).append(clock)

    def side(node, kinds):
        # a clock net that writes a node stands for it with all of its drains
        return [(node, "pn" if node in writes else kinds)] + [(clock, "pn") for clock in writers.get(node, [])]

    sides = []
    for first, second in nodes.get("pairs", []):
        sides += [("value", side(first, kind), side(second, kind)) for kind in "pn"]
    for first, second in nodes.get("adjacent", []):
        sides.append(("adjacent", side(first, "p"), side(second, "n")))
    for first, second in nodes.get("drains", []):
        sides.append(("drains", side(first, "pn"), side(second, "pn")))
    if not sides:
        raise TraceError(f"{path}: no storage pairs")
    return sides


def traced_distances(drawing, sides):
    distances = {}
    for kind, firsts, seconds in sides:
        for first, first_kinds in firsts:
            for second, second_kinds in seconds:
                key = f"{kind},{first}:{first_kinds},{second}:{second_kinds}"
                distances[key] = least_gap(drawing.drains(first, first_kinds), drawing.drains(second, second_kinds))
    return distances


def least_of(distances):
    key = min(distances, key=lambda name: (distances[name], name))
    return key, distances[key]


def mismatches(deck, traced):
    found = [f"{key}: only the {'deck' if key in deck else 'tracing'} has it"
             for key in sorted(set(deck) ^ set(traced))]
    for key in sorted(set(deck) & set(traced)):
        if abs(deck[key] - traced[key]) > GRID_UM:
            found.append(f"{key}: deck {deck[key]:.4f} um, traced {traced[key]:.4f} um")
    return found


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    out = tmp_path_factory.mktemp("pair_distance_check")
    lines = rules.check_cells([rules.subject(CELL)], out=out, abut=False)
    pair_lines = [line for line in lines if line.rule == "RH.pair" and line.target == CELL]
    if len(pair_lines) != 1 or " um on " not in pair_lines[0].text:
        pytest.fail(f"the own rule deck gave no least pair distance for {CELL}: {[str(line) for line in lines]}")
    least = float(pair_lines[0].text.split("least ", 1)[1].split(" um", 1)[0])
    figures = {}
    for category, target, texts in rules.read_report(out / "cells.lyrdb"):
        if category == "RH.pair.figure" and target == CELL:
            fields = dict(text.split("=", 1) for text in texts)
            if fields.get("distance", "none") == "none":
                pytest.fail(f"the own rule deck measured no distance for {fields.get('pair')}")
            figures[fields["pair"]] = float(fields["distance"])
    return least, figures


@pytest.fixture(scope="module")
def traced():
    return traced_distances(Drawing(GDS, CELL), pair_sides(CELL_FILE))


def test_least_pair_distance_matches_the_deck(deck, traced):
    least, _ = deck
    _, distance = least_of(traced)
    assert abs(least - distance) <= GRID_UM, f"deck {least:.3f} um, traced {distance:.4f} um"


def test_every_pair_figure_matches_the_deck(deck, traced):
    _, figures = deck
    assert mismatches(figures, traced) == []


def test_comparison_rejects_one_grid_step_and_more():
    traced = {"value,X0:p,X2:p": 2.5}
    assert mismatches({"value,X0:p,X2:p": 2.5 + 0.99 * GRID_UM}, traced) == []
    assert mismatches({"value,X0:p,X2:p": 2.5 - 0.99 * GRID_UM}, traced) == []
    assert len(mismatches({"value,X0:p,X2:p": 2.5 + 1.01 * GRID_UM}, traced)) == 1
    assert len(mismatches({"value,X0:p,X2:p": 2.5 - 1.01 * GRID_UM}, traced)) == 1
    assert len(mismatches({"value,X0:p,X2:p": 5.0}, traced)) == 1
    assert len(mismatches({"value,X0:n,X2:n": 2.5}, traced)) == 2


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_gap_and_least_pair_in_either_order(order):
    near = [(0.0, 0.0, 1.0, 1.0), (10.0, 0.0, 11.0, 1.0)]
    far = [(3.0, 0.0, 4.0, 1.0), (4.0, 4.0, 5.0, 5.0)]
    sets = [near, far]
    assert least_gap(sets[order[0]], sets[order[1]]) == pytest.approx(2.0)
    distances = dict([("value,X0:p,X2:p", 2.6), ("adjacent,X0:p,X1:n", 2.5)][index] for index in order)
    assert least_of(distances) == ("adjacent,X0:p,X1:n", 2.5)


def test_gap_is_euclidean_across_a_corner_and_zero_on_overlap():
    assert gap((0.0, 0.0, 1.0, 1.0), (4.0, 5.0, 6.0, 6.0)) == pytest.approx(5.0)
    assert gap((0.0, 0.0, 2.0, 2.0), (1.0, 1.0, 3.0, 3.0)) == 0.0


def test_missing_layout_fails(tmp_path):
    with pytest.raises(TraceError, match="not found"):
        Drawing(tmp_path / "none.gds", CELL)


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / f"{CELL}.gds"
    garbled.write_bytes(GDS.read_bytes()[:700])
    with pytest.raises(TraceError, match="unreadable"):
        Drawing(garbled, CELL)


def test_missing_node_label_fails(tmp_path):
    layout = db.Layout()
    layout.read(str(GDS))
    labels = layout.cell(CELL).shapes(layout.layer(*LAYERS["Metal1.text"]))
    doomed = [shape for shape in labels.each() if shape.is_text() and shape.text_string == "X0"]
    assert len(doomed) == 1
    labels.erase(doomed[0])
    copy = tmp_path / f"{CELL}.gds"
    layout.write(str(copy))
    with pytest.raises(TraceError, match="X0"):
        traced_distances(Drawing(copy, CELL), pair_sides(CELL_FILE))


def test_cell_file_without_pairs_fails(tmp_path):
    path = tmp_path / "case.toml"
    path.write_text('[nodes]\nstorage = ["X0"]\n')
    with pytest.raises(TraceError, match="no storage pairs"):
        pair_sides(path)

