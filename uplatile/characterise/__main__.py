"""Characterisation command"""

import argparse
import functools
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from uplatile import build, views
from uplatile.characterise import corners, job, liberty, macro, sequential
from uplatile.characterise.spice import CharacterisationError

ROOT = Path(__file__).resolve().parents[2]

def area(name, folder):
    """Area in um2 from the SIZE of the cell's LEF."""
    path = folder / "lef" / f"{name}.lef"
    if not path.is_file():
        raise CharacterisationError(f"{name}: no LEF {path} for its area")
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise CharacterisationError(f"{name}: {path} has no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def specify(result):
    """Specify lines of one cell from its tables at its specify point, in ns."""
    row, column = result["specify_point"]
    lines = []
    for arc in result["arcs"]:
        rise = arc["cell_rise"][row][column] / liberty.TIME_NS
        fall = arc["cell_fall"][row][column] / liberty.TIME_NS
        lines.append(f"({arc['related_pin']} => {arc['pin']}) = ({rise:.3f}, {fall:.3f});")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uplatile.characterise", description="Characterise the extracted row cells, PLA logic tiles and PLA macro and write Liberty and timed Verilog.")
    parser.add_argument("cells", nargs="*", help=f"cells to characterise (default: every cell, logic tile and the macro {macro.CELL})")
    parser.add_argument("--to", default="build/views", help="views folder that holds the LEF and takes lib/ and verilog/ (default build/views)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="ngspice sessions at once (default: the core count)")
    parser.add_argument("--macro-netlist", default=str(macro.EXTRACTED), help="netlist of the macro (default: the extracted one)")
    args = parser.parse_args(argv)
    names = args.cells or list(build.GENERATORS) + [macro.CELL]
    folder = ROOT / args.to
    started = time.monotonic()

    # Parts of every cell and corner whose stored result is out of date
    # The input driver is a latch, whose parts and merge come from uplatile.characterise.sequential, and the macro's
    # from uplatile.characterise.macro.
    cell_list = [job.Cell.extracted(name) for name in names if name not in (sequential.CELL, macro.CELL)]
    corner_list = corners.load()
    latch = sequential.CELL in names
    pla = macro.CELL in names
    jobs, results, tasks = [], {}, []
    for corner in corner_list:
        if pla:
            where = ROOT / "build" / "char" / corner.name / macro.CELL
            planned = macro.parts(args.macro_netlist, corner)
            key = macro.inputs_key(planned, args.macro_netlist)
            merge = functools.partial(macro.merge, args.macro_netlist, corner)
            simulate = functools.partial(macro.simulate, corner, folder=where)
            jobs.append((macro.CELL, corner, where, planned, key, merge, simulate))
        if latch:
            where = ROOT / "build" / "char" / corner.name / sequential.CELL
            planned = sequential.parts(sequential.EXTRACTED, corner)
            key = sequential.inputs_key(planned, sequential.EXTRACTED)
            merge = functools.partial(sequential.merge, sequential.EXTRACTED, corner)
            simulate = functools.partial(sequential.simulate, corner, folder=where)
            jobs.append((sequential.CELL, corner, where, planned, key, merge, simulate))
        for cell in cell_list:
            where = ROOT / "build" / "char" / corner.name / cell.name
            planned = job.parts(cell, corner)
            key = job.inputs_key(planned, cell)
            merge = functools.partial(job.merge, cell, corner)
            simulate = functools.partial(job.simulate, cell, corner, folder=where)
            jobs.append((cell.name, corner, where, planned, key, merge, simulate))
    for name, corner, where, planned, key, _, simulate in jobs:
        results[(name, corner.name)] = job.stored(where, key)
        if results[(name, corner.name)] is None:
            tasks += [(name, corner, part, simulate) for part in planned]
    print(f"characterising {len(cell_list) + int(latch) + int(pla)} cells at {len(corner_list)} corners with {args.jobs} workers: "
          f"{len(tasks)} ngspice sessions, {len(jobs) - len({(task[0], task[1].name) for task in tasks})} results stored")

    # Start the longest parts first, so that none is left to run alone at the end.
    tasks.sort(key=lambda task: -task[2].steps)

    def work(task):
        name, corner, part, simulate = task
        begun = time.monotonic()
        values = simulate(part=part)
        seconds = time.monotonic() - begun
        share = f", part {part.number + 1} of {part.count}" if part.count > 1 else ""
        print(f"  {name} at {corner.name}{share}: {part.steps} steps, {seconds:.0f} s", flush=True)
        return (name, corner.name, part.number), (values, seconds)

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        done = dict(pool.map(work, tasks))

    # Merge the parts of each job
    for name, corner, where, planned, key, merge, _ in jobs:
        if results[(name, corner.name)] is None:
            found = {part.number: done[(name, corner.name, part.number)][0] for part in planned
                     if (name, corner.name, part.number) in done}
            result = merge(planned, found, key)
            if name in (sequential.CELL, macro.CELL):
                result["seconds"] = round(sum(done[(name, corner.name, part.number)][1] for part in planned), 1)
            job.store(where, result)
            results[(name, corner.name)] = result
        result = results[(name, corner.name)]
        constraints = f"{len(result['constraints'])} constraints, " if name in (sequential.CELL, macro.CELL) else ""
        print(f"  {name} at {corner.name}: {len(result['arcs'])} arcs, {constraints}{len(result['leakage'])} leakage states")
    if pla:
        seconds = [results[(macro.CELL, corner.name)].get("seconds", 0) for corner in corner_list]
        print(f"  {macro.CELL}: {sum(seconds):.0f} s of ngspice at {len(corner_list)} corners "
              f"({', '.join(f'{corner.name} {value:.0f} s' for corner, value in zip(corner_list, seconds))}), "
              f"run on {args.jobs} workers")

    # Liberty per corner, in the order of the names, and the macro's own file per corner
    areas = {name: area(name, folder) for name in names}
    (folder / "lib").mkdir(parents=True, exist_ok=True)
    for corner in corner_list:
        ordered = [results[(name, corner.name)] for name in names if name != macro.CELL]
        if ordered:
            path = folder / "lib" / f"{corner.library}.lib"
            written = {sequential.CELL: (sequential.templates(result), sequential.cell_lines(result, areas[sequential.CELL]))
                       for result in ordered if result["cell"] == sequential.CELL}
            path.write_text(liberty.library(corner, ordered, areas, written))
            print(f"wrote {views.shown(path)}")
        if pla:
            path = folder / "lib" / f"{macro.library_name(corner)}.lib"
            path.write_text(macro.library(results[(macro.CELL, corner.name)], corner, areas[macro.CELL]))
            print(f"wrote {views.shown(path)}")

    # Timed Verilog from the first corner
    (folder / "verilog").mkdir(parents=True, exist_ok=True)
    if latch:
        path = folder / "verilog" / f"{sequential.CELL}.v"
        path.write_text(sequential.verilog(results[(sequential.CELL, corner_list[0].name)]))
        print(f"wrote {views.shown(path)}")
    if pla:
        path = folder / "verilog" / f"{macro.CELL}.v"
        path.write_text(macro.verilog(results[(macro.CELL, corner_list[0].name)]))
        print(f"wrote {views.shown(path)}")
    for cell in cell_list:
        result = results[(cell.name, corner_list[0].name)]
        if result["arcs"]:
            path = folder / "verilog" / f"{result['cell']}.v"
            row, column = result["specify_point"]
            timing = (f"{corner_list[0].library}.lib at input slew {result['slews_ns'][row]:g} ns and load {result['loads_pf'][column]:g} pF"
                      " (rise, fall in ns)")
            path.write_text(views.verilog(result["cell"], specify(result), timing, liberty.GENERATOR))
            print(f"wrote {views.shown(path)}")
    print(f"characterisation took {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CharacterisationError as error:
        sys.exit(f"characterisation stopped: {error}")
