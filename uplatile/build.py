"""Library build"""

import argparse
import sys
from pathlib import Path

from uplatile import cells, layers, tiles

ROOT = Path(__file__).resolve().parent.parent

# Row cells, then the PLA logic tiles
GENERATORS = {**cells.GENERATORS, **tiles.GENERATORS}


def write_gds(name, folder, generators=GENERATORS):
    """Draw one cell and write its GDS. Returns the drawn cell."""
    drawn = generators[name]()
    drawn.component.flatten()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.gds"
    drawn.component.write_gds(path, with_metadata=False)
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return drawn


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uplatile.build", description="Draw the row cells and the PLA logic tiles and write their views.")
    parser.add_argument("what", choices=["gds", "views", "names"], help="gds: layouts only; views: layouts, LEF, CDL and Verilog; names: print the cell names")
    parser.add_argument("cells", nargs="*", help="cells to draw (default: every cell)")
    parser.add_argument("--to", default="build/views", help="folder for the views (default build/views; views/ holds the committed ones)")
    args = parser.parse_args(argv)
    layers.activate()

    # Choose the cells
    unknown = [name for name in args.cells if name not in GENERATORS]
    if unknown:
        parser.error(f"no generator for {', '.join(unknown)}; the cells are {', '.join(GENERATORS)}")
    names = args.cells or list(GENERATORS)
    if args.what == "names":
        print(" ".join(names))
        return 0

    # Draw and write
    drawn = {name: write_gds(name, ROOT / "build" / "gds") for name in names}
    if args.what == "views":
        from uplatile import views
        views.write_all(drawn, ROOT / args.to)

        # Plane tiles: a LEF and, where they have devices, a CDL
        if not args.cells:
            plane = {name: write_gds(name, ROOT / "build" / "gds", tiles.PLANE) for name in tiles.PLANE}
            views.write_plane(plane, ROOT / args.to)
    return 0


if __name__ == "__main__":
    sys.exit(main())
