"""PLA macro commands"""

import argparse
import sys

from uplatile import pla
from uplatile.characterise import corners
from uplatile.characterise.spice import CharacterisationError
from uplatile.pla import effort, layout, netlist, study, tiles
from uplatile.pla.personality import PersonalityError
from uplatile.revision import relative, revision


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uplatile.pla", description="Build and prove a clock-delayed PLA macro.")
    parser.add_argument("what", choices=["tiles", "netlist", "gds", "views", "name", "study"],
                        help="tiles: every tile's schematic, sized for the case; netlist: the macro's CDL; "
                             "gds: the macro's layout in build/gds; views: its layout, LEF and CDL; "
                             "name: print the macro's name; study: the proof on the schematic, which writes "
                             "doc/pla_schematic.md")
    parser.add_argument("case", help="personality file, as tests/cases/wake_4x6x3.pla")
    parser.add_argument("--to", default=None,
                        help="folder (default cells for tiles, build/pla for netlist, build/views for views)")
    args = parser.parse_args(argv)

    try:
        personality = pla.read(args.case)
        netlist.check(personality)
        if args.what == "name":
            print(netlist.macro_name(personality))
            return 0
        if args.what in ("gds", "views"):
            return macro(personality, args.what, study.ROOT / (args.to or "build/views"))
        if args.what == "study":
            record = study.run(personality)
            commit, dirty = revision()
            study.PAGE.write_text(study.page(record, commit, dirty))
            print(f"wrote {study.PAGE.relative_to(study.ROOT)} on commit {commit}{' with uncommitted changes' if dirty else ''}")
            if record["chosen_stages"] != record["committed_stages"]:
                print(f"uplatile.pla: the study chose {record['chosen_stages']} chain stages, but "
                      f"netlist.DELAY_STAGES is {record['committed_stages']}", file=sys.stderr)
                return 1
            return 0
        # Size in the netlist's folder, or in build/pla for the tiles, so that runs side by side keep apart
        folder = study.ROOT / (args.to or ("cells" if args.what == "tiles" else "build/pla"))
        sizes = effort.size_case(personality, (study.FOLDER if args.what == "tiles" else folder) / "effort")[2]["sizes"]
        if args.what == "tiles":
            names = [tiles.name(tile) for tile in tiles.FIXED]
            names += [tiles.name("clock_driver", sizes.clock_fingers), tiles.name("output_inverter", sizes.output_fingers)]
            tiles.write(names, folder)
        else:
            netlist.write(personality, sizes, folder)
    except (PersonalityError, netlist.NetlistError, effort.EffortError, tiles.TileError, study.StudyError,
            CharacterisationError, corners.CornerError, layout.LayoutError) as error:
        print(f"uplatile.pla: {error}", file=sys.stderr)
        return 1
    return 0


def macro(personality, what, folder):
    """Draw the macro into build/gds and, for views, write its LEF and CDL into FOLDER."""
    build = study.ROOT / "build"
    sizes = effort.size_case(personality, build / "pla" / "effort")[2]["sizes"]
    drawn = layout.write(personality, sizes, build / "gds", build / "pla" / "tiles")
    if what == "views":
        name = drawn.name
        gds = build / "gds" / f"{name}.gds"
        source = f"{relative(personality.path)}, the tile generators and build/gds/{name}.gds"
        for sub in ("lef", "cdl"):
            (folder / sub).mkdir(parents=True, exist_ok=True)
        (folder / "lef" / f"{name}.lef").write_text(layout.lef(drawn, gds, source))
        print(f"wrote {relative(folder / 'lef' / f'{name}.lef')}")
        netlist.write(personality, sizes, folder / "cdl")
    return 0


if __name__ == "__main__":
    sys.exit(main())
