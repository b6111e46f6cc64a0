import argparse
import sys

from surhlatch import cores
from surhlatch.cellfile import CELLS, CellFileError
from surhlatch.characterise import CharacteriseError, conditions
from surhlatch.characterise.liberty import assemble
from surhlatch.characterise.run import BUILD, characterise


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m surhlatch.characterise")
    parser.add_argument("cells", nargs="*", metavar="CELL")
    parser.add_argument("--corner", action="append", metavar="NAME", help="default: every corner")
    parser.add_argument("--jobs", type=int, default=cores(), metavar="N")
    parser.add_argument("--build", default=BUILD, metavar="DIR",
                        help="folder that holds extracted/ and receives char/ (default: build)")
    parser.add_argument("--cell-files", default=CELLS, metavar="DIR", help="folder of the cell files (default: cells)")
    parser.add_argument("--assemble", action="store_true",
                        help="write the libraries from the results of every cell in signoff/surhlatch.toml")
    options = parser.parse_args(argv)
    if not options.cells and not options.assemble:
        parser.error("name at least one cell, or --assemble")
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        corners = conditions.corners()
        if options.corner:
            corners = [conditions.corner(name) for name in options.corner]
        for name in options.cells:
            for corner in corners:
                data = characterise(name, corner, jobs=options.jobs, build=options.build, cells=options.cell_files)
                print(f"{name} at {corner.name}: {data['decks']} decks in {data['wall_time_s']:.1f} s")
        if options.assemble:
            for path in assemble(corners, conditions.kit()):
                print(f"wrote {path}")
    except (CharacteriseError, CellFileError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
