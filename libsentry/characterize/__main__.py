import argparse
import os
import sys

from libsentry.cells import CELLS, library_cells
from libsentry.characterize import run
from libsentry.characterize.liberty import library_name, write_liberty
from libsentry.characterize.model import Library
from libsentry.characterize.spice import CharError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m libsentry.characterize")
    parser.add_argument("--cell", action="append", help="cell to characterise (default: every library cell)")
    parser.add_argument("--kit", action="store_true", help="the kit cells of libsentry.cells instead")
    parser.add_argument("--corner", action="append", help="corner of the locked limits (default: all)")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)), help="ngspice runs at once")
    parser.add_argument("--out", default="build", help="build folder")
    arguments = parser.parse_args(argv)

    if arguments.cell:
        names = arguments.cell
    elif arguments.kit:
        names = [name for name, spec in CELLS.items() if spec.kit]
    else:
        names = [spec.name for spec in library_cells()]
    try:
        corners = run.corners(names=arguments.corner)
        results = run.characterise(names, corners, arguments.out, max(1, arguments.workers))
        if not arguments.kit:
            for corner in corners:
                cells = [results[(name, corner.name)] for name in names if not CELLS[name].kit]
                if cells:
                    library = Library(library_name(corner), corner, cells)
                    path = write_liberty(library, f"{arguments.out}/lib/{library.name}.lib")
                    print(f"wrote {path}", file=sys.stderr)
    except (CharError, ValueError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
