import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from surhlatch import ROOT
from surhlatch.lclayout_run import OrderedSet, order_sets

CASES = ROOT / "tests" / "cases"


class Address:
    """Hashes by a number it is given, so that a set's own order is known."""

    def __init__(self, value):
        self.value = value

    def __hash__(self):
        return self.value

    def __repr__(self):
        return f"Address({self.value})"


def test_ordered_set_keeps_insertion_order_against_hash_order():
    for values in ([3, 1, 2], [1, 2, 3], [2, 3, 1]):
        items = [Address(value) for value in values]
        assert list(OrderedSet(items)) == items


def test_ordered_set_algebra():
    left = OrderedSet(["c", "a", "b"])
    assert list(left - {"a"}) == ["c", "b"]
    assert list(left.difference({"b"}, {"c"})) == ["a"]
    assert list(left.intersection(["b", "c", "x"])) == ["c", "b"]
    assert list(left.union(["d", "a"])) == ["c", "a", "b", "d"]
    assert left == {"a", "b", "c"} and left.issubset("abcd") and left.issuperset("ab")
    left.update(["e"], ["f"])
    left.discard("x")
    with pytest.raises(KeyError):
        left.remove("x")
    assert len(left) == 5 and "e" in left


def test_every_lclayout_module_gets_the_ordered_set():
    patched = order_sets()
    for name in ("lclayout.data_types", "lclayout.graphrouter.hv_router", "lclayout.graphrouter.pathfinder",
                 "lclayout.graphrouter.signal_router", "lclayout.router", "lclayout.routing_graph"):
        assert name in patched
        assert sys.modules[name].set is OrderedSet


def geometry(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    return {layout.get_info(index).to_s(): sorted(str(polygon) for polygon in
                                                  db.Region(top.begin_shapes_rec(index)).merged().each())
            for index in layout.layer_indexes()}


def draw_in_fresh_process(cell, tmp_path, tag):
    # each draw is a process of its own with address randomisation left on
    out = tmp_path / f"{tag}.gds"
    program = ("import sys; from pathlib import Path; from surhlatch import ROOT, cellfile, lclayout_cell; "
               f"lclayout_cell.draw('{cell}', ROOT / 'cells/{cell}/{cell}.cdl', Path(sys.argv[1]), "
               f"Path(sys.argv[2]), Path(sys.argv[3]), cellfile.read('{cell}').placement)")
    subprocess.run([sys.executable, "-c", program, str(ROOT / "tech" / "lclayout_sg13g2_rh.py"), str(out),
                    str(tmp_path / tag)], cwd=ROOT, check=True, capture_output=True)
    return geometry(out)


def test_lclayout_draws_alike_in_fresh_processes(tmp_path):
    # Before the ordered sets, three of four runs of rh_buf_x4 under Python 3.11 routed
    # differently from each other. Under 3.12 and later hash(None) is fixed and this test
    # cannot fail for that reason, so the comparison with 3.13 is named in doc/library.rst.
    first = draw_in_fresh_process("rh_buf_x4", tmp_path, "first")
    assert first == draw_in_fresh_process("rh_buf_x4", tmp_path, "second")
    assert first == draw_in_fresh_process("rh_buf_x4", tmp_path, "third")


def project_copy(tmp_path):
    copy = tmp_path / "project"
    for folder in ("surhlatch", "template", "cells/rh_buf_x4", "tech", "verilog"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "surhlatch.limits.toml", copy / "signoff")
    return copy


def build(copy, *step):
    done = subprocess.run([sys.executable, "-m", *step], cwd=copy, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(copy)))
    assert done.returncode == 0, done.stderr


def test_abstract_of_another_routing_passes_the_lef_check(tmp_path):
    copy = project_copy(tmp_path)
    cell_file = copy / "cells" / "rh_buf_x4" / "rh_buf_x4.toml"
    cell_file.write_text(cell_file.read_text().split("# device order")[0]
                         + (CASES / "rh_buf_x4_input_right.toml").read_text())
    shutil.copy(CASES / "lef_only.toml", copy / "lef_only.toml")
    build(copy, "surhlatch.template", "template/rules.toml", "build")
    build(copy, "surhlatch.build", "gds", "rh_buf_x4")
    build(copy, "surhlatch.build", "lef", "rh_buf_x4")

    built = (copy / "build" / "lef" / "rh_buf_x4.lef").read_text()
    committed = (ROOT / "lef" / "rh_buf_x4.lef").read_text()
    assert built.split("PIN A")[1] != committed.split("PIN A")[1], "the second placement routed like the first"

    done = subprocess.run(["signoff", "run", "lef_only.toml", "--only", "lef"], cwd=copy,
                          capture_output=True, text=True)
    last = done.stdout.strip().splitlines()[-1]
    assert "PASS  lef" in done.stdout and last.startswith("SIGNOFF PARTIAL"), done.stdout
