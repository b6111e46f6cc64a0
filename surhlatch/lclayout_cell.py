import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
from lclayout.layout import layers as lc

from surhlatch import ROOT, template

TECH = ROOT / "tech" / "lclayout_sg13g2_rh.py"
BUILD = ROOT / "build"

KIT_LAYERS = {
    lc.l_ndiffusion: (1, 0),
    lc.l_pdiffusion: (1, 0),
    lc.l_poly: (5, 0),
    lc.l_ndiff_contact: (6, 0),
    lc.l_pdiff_contact: (6, 0),
    lc.l_poly_contact: (6, 0),
    lc.l_metal1: (8, 0),
    lc.l_metal1_pin: (8, 2),
    lc.l_metal1_label: (8, 25),
    lc.l_via1: (19, 0),
    lc.l_metal2: (10, 0),
    lc.l_metal2_pin: (10, 2),
    lc.l_metal2_label: (10, 25),
}
PR_BOUNDARY = (189, 4)

# drawn by the post-pass or only used inside lclayout
DROPPED = {lc.l_nwell, lc.l_pwell, lc.l_poly_label, lc.l_abutment_box,
           lc.l_border_horizontal, lc.l_border_vertical}
TAPS = {lc.l_nplus, lc.l_pplus}

# lclayout picks the channel type from the first letter of the model name
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


class LclayoutError(RuntimeError):
    pass


def lclayout_netlist(source: Path, target: Path):
    lines = []
    for line in source.read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Mm":
            if len(fields) < 6:
                raise LclayoutError(f"{source}: cannot read device line '{line}'")
            model = fields[5].lower()
            if model not in MODELS:
                raise LclayoutError(f"{source}: model {fields[5]} is not a 1.2 V core device")
            line = re.sub(rf"(?<=\s){re.escape(fields[5])}(?=\s|$)", MODELS[model], line, count=1)
        lines.append(line)
    target.write_text("\n".join(lines) + "\n")


def placement_file(cell: str, placement: dict, target: Path):
    locations = {device: spot["location"] for device, spot in placement.items()}
    nets = {device: spot["nets"] for device, spot in placement.items()}
    target.write_text(json.dumps({
        "cell_name": cell, "description": f"placement of {cell} from its cell file",
        "placement_file_version": "0.0", "transistor_locations": locations,
        "transistor_nets": nets}, sort_keys=True))


def run(cell: str, netlist: Path, tech: Path, work: Path, placement=None):
    netlist, tech, work = (Path(path).resolve() for path in (netlist, tech, work))
    for path in (netlist, tech):
        if not path.is_file():
            raise FileNotFoundError(f"{path}: not found")
    work.mkdir(parents=True, exist_ok=True)
    renamed = work / f"{cell}.cdl"
    lclayout_netlist(netlist, renamed)

    log = work / "lclayout.log"
    log.unlink(missing_ok=True)
    command = [
        sys.executable, "-m", "surhlatch.lclayout_run", "--cell", cell, "--netlist", str(renamed), "--tech", str(tech),
        "--output-dir", str(work), "--debug-output-dir", str(work),
        "--placement-file", str(work / "placement.json"), "--verbose", "--log", str(log),
    ]
    # lclayout orders its devices by object identity, so only a given placement makes
    # two runs draw the same cell
    (work / "placement.json").unlink(missing_ok=True)
    if placement:
        placement_file(cell, placement, work / "placement.json")
    start = time.monotonic()
    # fixed string hashes, and this tree's package ahead of any installed copy
    environment = dict(os.environ, PYTHONHASHSEED="0", PYTHONPATH=str(ROOT))
    result = subprocess.run(command, cwd=work, capture_output=True, text=True, env=environment)
    seconds = time.monotonic() - start
    (work / "lclayout.out").write_text(result.stdout + result.stderr)

    text = log.read_text() if log.is_file() else ""
    lvs = re.search(r"LVS result: (\w+)", text)
    report = {"returncode": result.returncode, "seconds": seconds,
              "lvs": lvs.group(1) if lvs else None, "log": log}
    if result.returncode != 0:
        errors = [line for line in text.splitlines() if " ERROR: " in line]
        tail = (result.stderr.strip().splitlines() or ["no output"])[-1]
        raise LclayoutError(f"lclayout failed on {cell} after {seconds:.1f} s: "
                            f"{'; '.join(errors) or tail} (see {log})")
    gds = work / f"{cell}.gds"
    if not gds.is_file():
        raise LclayoutError(f"lclayout wrote no {gds}")
    return gds, report


def _regions(layout, cell):
    regions = {}
    texts = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name = lc.layermap_reverse.get((info.layer, info.datatype))
        if name is None:
            raise LclayoutError(f"lclayout drew on unknown layer {info.layer}/{info.datatype}")
        shapes = cell.shapes(index)
        regions[name] = db.Region(shapes)
        texts[name] = [shape.text for shape in shapes.each() if shape.is_text()]
    return regions, texts


def convert(cell: str, source: Path, out_gds: Path, rows=None):
    rows = rows or template.load()
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell(cell)
    if top is None:
        raise LclayoutError(f"{source}: no cell {cell}")
    dbu = layout.dbu
    regions, texts = _regions(layout, top)

    for name in TAPS:
        if not regions.get(name, db.Region()).is_empty():
            raise LclayoutError(f"{source}: lclayout drew well taps on {name} despite the tech file")
    unknown = set(regions) - set(KIT_LAYERS) - DROPPED - TAPS
    if unknown:
        raise LclayoutError(f"{source}: no kit layer for {sorted(unknown)}")

    def units(value):
        return int(round(value / dbu))

    outline = regions[lc.l_abutment_box].bbox()
    height = units(rows.height)
    if outline.bottom != 0 or outline.top != height:
        raise LclayoutError(f"{source}: outline {outline} does not match the {rows.height} um row")

    # Site-grid placement: shift half a site so the lclayout grid lands on site
    # centres, then more whole sites until the Activ clears the left edge.
    site = units(rows.site_width)
    clearance = units(rows.side_clearance)
    active = regions.get(lc.l_ndiffusion, db.Region()) + regions.get(lc.l_pdiffusion, db.Region())
    shift = site // 2
    if not active.is_empty():
        shift += site * max(0, math.ceil((clearance - active.bbox().left - shift) / site))
    right = outline.right + shift
    if not active.is_empty():
        right = max(right, active.bbox().right + shift + clearance)
    width = math.ceil(right / site) * site

    # rails are drawn again by the post-pass
    half = units(rows.rail_width) // 2
    rails = db.Region()
    for y in (0, height):
        rails.insert(db.Box(outline.left - site, y - half, outline.right + site, y + half))
    for name in (lc.l_metal1, lc.l_metal1_pin):
        regions[name] = regions.get(name, db.Region()) - rails

    out = db.Layout()
    out.dbu = dbu
    target = out.create_cell(cell)
    move = db.Trans(shift, 0)
    for name, pair in KIT_LAYERS.items():
        index = out.layer(*pair)
        region = regions.get(name)
        if region is not None and not region.is_empty():
            target.shapes(index).insert(region.merged().transformed(move))
        for text in texts.get(name, []):
            if not rails.interacting(db.Region(db.Box(text.position(), text.position()).enlarged(1, 1))).is_empty():
                continue
            target.shapes(index).insert(text.transformed(move))
    target.shapes(out.layer(*PR_BOUNDARY)).insert(db.Box(0, 0, width, height))

    out_gds.parent.mkdir(parents=True, exist_ok=True)
    out.write(str(out_gds))
    return width * dbu, shift * dbu


def draw(cell: str, netlist: Path, tech: Path, out_gds: Path, work: Path, placement=None):
    source, report = run(cell, Path(netlist), Path(tech), Path(work), placement)
    width, shift = convert(cell, source, Path(out_gds))
    report.update(width=width, shift=shift, gds=Path(out_gds))
    return report


def place(canvas, cell, rows, build):
    """Draws a cell with lclayout into the canvas; returns its width and ring contacts."""
    from surhlatch import drawing

    gds = build / "gds" / "lclayout" / f"{cell.name}.gds"
    draw(cell.name, cell.folder / f"{cell.name}.cdl", build / "tech" / TECH.name, gds,
         build / "lclayout" / cell.name, cell.placement)
    layout = db.Layout()
    layout.read(str(gds))
    source = layout.cell(cell.name)
    width = source.bbox_per_layer(layout.find_layer(*PR_BOUNDARY)).width() * layout.dbu
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == PR_BOUNDARY:
            continue
        canvas.cell.shapes(canvas.layout.layer(info.layer, info.datatype)).insert(source.shapes(index))

    # lclayout draws no implant, so every PMOS gets its pSD here
    activ = canvas.region("Activ")
    for polygon in activ.each():
        box = polygon.bbox()
        if box.bottom * layout.dbu >= rows.nwell_bottom:
            x1, y1, x2, y2 = (value * layout.dbu for value in (box.left, box.bottom, box.right, box.top))
            canvas.box("pSD", x1 - drawing.PSD_C, y1 - drawing.PSD_I, x2 + drawing.PSD_C, y2 + drawing.PSD_I)
    return width, drawing.free_ring_contacts(canvas, rows, width)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m surhlatch.lclayout_cell")
    parser.add_argument("cell")
    parser.add_argument("--netlist", type=Path)
    parser.add_argument("--tech", type=Path, default=TECH)
    parser.add_argument("--out", type=Path)
    parser.add_argument("--work", type=Path)
    args = parser.parse_args(argv)

    cell = args.cell
    netlist = args.netlist or ROOT / "cells" / cell / f"{cell}.cdl"
    out = args.out or BUILD / "gds" / "lclayout" / f"{cell}.gds"
    work = args.work or BUILD / "lclayout" / cell
    try:
        report = draw(cell, netlist, args.tech, out, work)
    except (LclayoutError, FileNotFoundError, template.RuleError) as error:
        print(f"lclayout_cell: {error}", file=sys.stderr)
        return 1
    print(f"lclayout_cell: {cell} LVS {report['lvs']}, {report['seconds']:.1f} s, "
          f"width {report['width']:.2f} um, shift {report['shift']:.2f} um, wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
