import argparse
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

from surhlatch import ROOT
from surhlatch.characterise import CharacteriseError
from surhlatch.characterise.conditions import corner as named_corner, corners as all_corners
from surhlatch.upset import UpsetError, report, study
from surhlatch.upset.search import SHARE
from surhlatch.upset.subject import KIT_CELLS

KIT_LAYOUT = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_SCHEMATIC = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"


def extract_kit(names, build=study.BUILD):
    """signoff extract on a scratch configuration that lists the kit cells, straight from the kit's files."""
    signoff = shutil.which("signoff")
    if signoff is None:
        raise UpsetError("signoff is not installed")
    config = Path(build) / "upset" / "kit" / "signoff.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    cells = ", ".join(f'"{name}"' for name in names)
    config.write_text('include = "signoff/surhlatch.limits.toml"\n\n[library]\n'
                      f'cells = [{cells}]\nlayout = "{KIT_LAYOUT}"\nschematic = "{KIT_SCHEMATIC}"\n'
                      'lef = []\nverilog = ""\n')
    done = subprocess.run([signoff, "extract", str(config.relative_to(ROOT))], cwd=ROOT, capture_output=True,
                          text=True)
    if done.returncode != 0:
        message = (done.stderr.strip() or done.stdout.strip()).splitlines()
        raise UpsetError(f"signoff extract of the kit cells failed: {message[-1] if message else 'no message'}")
    for name in names:
        if not study.netlist_path(build, name).is_file():
            raise UpsetError(f"signoff extract wrote no netlist for {name}")


def summary(data):
    lines = [f"{data['cell']} at {data['corner']}: {data['runs']} ngspice runs, {data['task_time_s']:.0f} s in "
             f"ngspice processes, {data['wall_time_s']:.0f} s wall time on {data['jobs']} workers, latest "
             f"settling {data['latest_settling_ns']:g} ns after the strike"]
    for net, item in data["nodes"].items():
        least = item["least"]
        text = report.charge(least).text() if least else ("no drain" if item.get("idle") else "not struck")
        state = f" ({report.state_text(least)})" if least else ""
        lines.append(f"  {item['group']} {net}: {text}{state}")
    for label, pair in data["pairs"].items():
        least = pair["least"]
        text = report.charge(least).text() if least else "both drains never act together"
        distance = "" if pair["distance_um"] is None else f", {pair['distance_um']:.3f} um"
        lines.append(f"  pair {label}: {text}{distance}")
    for state in data["excluded"]:
        lines.append(f"  excluded: {state} does not hold with zero charge")
    if data["overshoot_mV"]:
        lines.append(f"  overshoot: {data['overshoot_mV']['rise']:.1f} mV after a rising clock edge, "
                     f"{data['overshoot_mV']['fall']:.1f} mV after a falling one")
    return lines


def same(first, second):
    if first is None or second is None:
        return first is second
    one, other = report.charge(first), report.charge(second)
    if one.bound or other.bound:
        return one.bound == other.bound
    return abs(one.value - other.value) <= SHARE * max(one.value, other.value)


def differences(fresh, kept):
    found = []
    if sorted(fresh["excluded"]) != sorted(kept["excluded"]):
        found.append(f"excluded states {fresh['excluded']} against {kept['excluded']}")
    if set(fresh["nodes"]) != set(kept["nodes"]):
        found.append(f"nodes {sorted(fresh['nodes'])} against {sorted(kept['nodes'])}")
        return found
    for net, item in fresh["nodes"].items():
        if not same(item["least"], kept["nodes"][net]["least"]):
            found.append(f"{net}: {item['least']} against {kept['nodes'][net]['least']}")
        if sorted(item.get("idle", [])) != sorted(kept["nodes"][net].get("idle", [])):
            found.append(f"{net}: unstruck in {item.get('idle', [])} against {kept['nodes'][net].get('idle', [])}")
    return found


def results_by_cell(results):
    cells = {}
    for (corner_name, name), data in results.items():
        cells.setdefault(name, {})[corner_name] = data
    return cells


def read_results(names, corners, build=study.BUILD):
    import json
    cells = {}
    for name in names:
        for corner in corners:
            path = study.result_path(build, corner.name, name)
            if not path.is_file():
                raise UpsetError(f"{path}: no upset figures; run python -m surhlatch.upset {name}")
            cells.setdefault(name, {})[corner.name] = json.loads(path.read_text())
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m surhlatch.upset")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--corner", help="one corner of signoff/surhlatch.limits.toml (default: every corner)")
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--kit", action="store_true", help="recompute the kit cells into tests/fixtures")
    parser.add_argument("--kit-check", metavar="CELL", help="recompute one kit cell and compare it with the fixture")
    parser.add_argument("--report", type=Path, help="write the upset report here")
    parser.add_argument("--read", action="store_true", help="report the figures already in build/upset")
    args = parser.parse_args(argv)
    if sum(bool(choice) for choice in (args.cells, args.kit, args.kit_check)) != 1:
        parser.error("name cells, or give --kit or --kit-check CELL")
    # the report path stays out of the header, so the committed and the rebuilt report compare equal
    words = list(args.cells) + (["--corner", args.corner] if args.corner else [])
    command = "python -m surhlatch.upset " + " ".join(shlex.quote(word) for word in words)

    try:
        corners = [named_corner(args.corner)] if args.corner else all_corners()
        if args.kit:
            extract_kit(KIT_CELLS)
            results = study.run(list(KIT_CELLS), all_corners(), args.jobs)
            for data in results.values():
                print("\n".join(summary(data)))
            report.write_kit(results_by_cell(results))
            print(f"upset: wrote {report.KIT_FIXTURE.relative_to(ROOT)}")
            return 0

        if args.kit_check:
            kept = report.load_kit()
            if args.kit_check not in kept:
                raise UpsetError(f"{args.kit_check} is not in {report.KIT_FIXTURE.relative_to(ROOT)}")
            extract_kit([args.kit_check])
            results = study.run([args.kit_check], corners, args.jobs, write=False)
            failed = False
            for (corner_name, name), data in results.items():
                found = differences(data, kept[name][corner_name])
                for line in found:
                    print(f"FAIL kit-check {name} at {corner_name}: {line}")
                if not found:
                    print(f"pass kit-check {name} at {corner_name}: every figure within {SHARE:.1%} of the fixture")
                failed = failed or bool(found)
            return 1 if failed else 0

        if args.read:
            cells = read_results(args.cells, corners)
        else:
            results = study.run(args.cells, corners, args.jobs)
            for data in results.values():
                print("\n".join(summary(data)))
            cells = results_by_cell(results)
        project = {name: by_corner for name, by_corner in cells.items() if not next(iter(by_corner.values()))["reference"]}
        text, misses = report.document(command, project, report.load_kit(), [corner.name for corner in corners])
        for line in misses:
            print(line)
        if args.report:
            args.report.write_text(text)
            print(f"upset: wrote {args.report}")
    except (UpsetError, CharacteriseError) as error:
        print(f"upset: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
