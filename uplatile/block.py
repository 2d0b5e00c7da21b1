"""Routed block report"""

import argparse
import json
import os
import re
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from uplatile import cells, leakage
from uplatile.characterise import corners as corner_list
from uplatile.characterise import reader
from uplatile.revision import header, relative, revision

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "python -m uplatile.block page"
PAGE = ROOT / "doc" / "block.md"
REPORT_TCL = ROOT / "flow" / "wrapper" / "report.tcl"
SETTINGS = ROOT / "flow" / "wrapper" / "common.mk"

# Settings of common.mk that the page states
SHARED = ("CORE_UTILIZATION", "CORE_ASPECT_RATIO", "CORE_MARGIN", "PLACE_DENSITY", "OR_SEED")

# Blocks compared, by folder under build/
BLOCKS = {"uplatile": ROOT / "build" / "block", "kit": ROOT / "build" / "block_kit"}

# Corners of the report
CORNERS = ("tt", "ss")

# Master types that may lack a Liberty entry, since their cells hold no device
DEVICELESS = ("CORE_SPACER", "CORE_WELLTAP")

# Master types of logic and tie cells
LOGIC = ("CORE", "CORE_TIEHIGH", "CORE_TIELOW")

# Master type of the cells that fill gaps, which the utilisation leaves out
FILLER = "CORE_SPACER"

# Figures that report.tcl prints once per run
FIGURES = ("setup_slack_ns", "hold_slack_ns", "leakage_w", "die_area_um2", "core_area_um2")
MASTER = re.compile(r"master=(\S+) type=(\S+) count=(\d+) area_um2=(\S+)")

# Component statement of a DEF, "- name master + ..."
STATEMENT = re.compile(r"-\s+(\S+)\s+([^\s+]\S*)(?:\s+\+.*)?", re.S)


class BlockError(RuntimeError):
    """A routed block, report or Liberty file that can't be read, or a row cell missing from the block."""


@dataclass
class Placement:
    """The parts of a routed DEF that the report needs."""
    design: str
    units: int
    die: tuple
    components: list = field(default_factory=list)

    def counts(self):
        """Instances of each master."""
        return Counter(master for _, master in self.components)


# DEF reader

def read_def(path):
    """The design name, units, die and components of a DEF file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BlockError(f"{path}: {error.strerror}") from None

    # Header statements
    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    die = re.search(r"^\s*DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*;", text, re.M)
    for found, name in ((design, "DESIGN"), (units, "UNITS DISTANCE MICRONS"), (die, "DIEAREA with two corners")):
        if found is None:
            raise BlockError(f"{path}: no {name} statement")
    scale = int(units[1])
    if scale <= 0:
        raise BlockError(f"{path}: {scale} database units per micron")
    placement = Placement(design[1], scale, tuple(int(value) / scale for value in die.groups()))

    # Components section
    section = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS\b", text, re.M | re.S)
    if section is None:
        raise BlockError(f"{path}: no COMPONENTS section closed by END COMPONENTS")
    statements = [statement.strip() for statement in section[2].split(";")]
    if statements and statements[-1] == "":
        statements.pop()
    for index, statement in enumerate(statements, 1):
        match = STATEMENT.fullmatch(statement)
        if match is None:
            raise BlockError(f"{path}: component {index} can't be read: '{statement[:80]}'")
        placement.components.append((match[1], match[2]))
    if len(placement.components) != int(section[1]):
        raise BlockError(f"{path}: COMPONENTS gives {section[1]}, the section holds {len(placement.components)}")
    return placement


# Cell-count check

def row_cell_counts(placement):
    """Instances of each row cell, in the library's order."""
    counts = placement.counts()
    return {name: counts.get(name, 0) for name in cells.GENERATORS}


def check_counts(path):
    """Print each row cell's instance count in a routed DEF, and raise when any is zero."""
    placement = read_def(path)
    found = row_cell_counts(placement)
    print(f"row cells in {path} ({placement.design}, {len(placement.components)} components):")
    for name, count in found.items():
        print(f"  {name:24} {count:5}")
    missing = [name for name, count in found.items() if count == 0]
    if missing:
        raise BlockError(f"{path}: no instance of {', '.join(missing)}")
    print(f"block: all {len(found)} row cells are placed")
    return found


# OpenROAD report

def number(text, where):
    """A finite number from its text, read as the Liberty reader reads one."""
    try:
        return reader.finite(text, where)
    except reader.LibertyError as error:
        raise BlockError(str(error)) from None


def parse_report(text, where):
    """({figure: value}, {master: {"type", "count", "area_um2"}}) from the output of report.tcl."""
    figures, masters = {}, {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("[ERROR"):
            raise BlockError(f"{where}: OpenROAD reported {line}")
        if line.startswith("master="):
            match = MASTER.fullmatch(line)
            if match is None:
                raise BlockError(f"{where}: can't read '{line}'")
            if match[1] in masters:
                raise BlockError(f"{where}: master {match[1]} listed twice")
            masters[match[1]] = {"type": match[2], "count": int(match[3]),
                                 "area_um2": number(match[4], f"{where}, {match[1]}")}
            continue
        key, separator, value = line.partition("=")
        if separator and key in FIGURES:
            if key in figures:
                raise BlockError(f"{where}: {key} given twice")
            figures[key] = number(value, f"{where}, {key}")
    missing = [key for key in FIGURES if key not in figures]
    if missing:
        raise BlockError(f"{where}: no {', '.join(missing)}")
    if not masters:
        raise BlockError(f"{where}: no master listed")
    return figures, masters


def run_report(block, liberty):
    """The figures and masters of a routed block at one corner's Liberty file."""
    block, liberty = Path(block), Path(liberty)
    for path in [block / f"6_final.{kind}" for kind in ("odb", "sdc", "spef")] + [liberty]:
        if not path.is_file():
            raise BlockError(f"{path}: no such file; run make block")
    environment = {**os.environ, "BLOCK": str(block), "LIBERTY": str(liberty)}
    try:
        run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(REPORT_TCL)],
                             env=environment, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BlockError(f"openroad could not report {block}: {error}") from None
    where = f"report of {relative(block)} with {liberty.name}"
    if run.returncode != 0:
        lines = (run.stdout + run.stderr).strip().splitlines()[-5:]
        raise BlockError(f"{where}: openroad exited with {run.returncode}: {' / '.join(lines)}")
    return parse_report(run.stdout, where)


# Liberty figures

def liberty_paths(library):
    """{corner name: Liberty file} of the project's library or the kit's."""
    paths = {}
    for name in CORNERS:
        corner = corner_list.corner(name)
        if library == "uplatile":
            paths[name] = ROOT / "build" / "views" / "lib" / f"{corner.library}.lib"
        elif library == "kit":
            paths[name] = leakage.liberty_path(corner)
        else:
            raise BlockError(f"no library {library}; give uplatile or kit")
        if not paths[name].is_file():
            raise BlockError(f"{paths[name]}: no such file")
    return paths


def liberty_leakage(path, masters):
    """The sum over the instances of each cell's cell_leakage_power, in W.

    A master without a Liberty entry counts nothing only when its type is that of a cell with no device."""
    try:
        unit = leakage.power_unit_w(path)
        library = leakage.library(path)
        total = 0.0
        for master, entry in masters.items():
            found = library.find("cell", master)
            if not found:
                if entry["type"] in DEVICELESS:
                    continue
                raise BlockError(f"{path}: no cell {master}, which the block holds {entry['count']} times")
            if len(found) > 1:
                raise BlockError(f"{path}: cell {master} given {len(found)} times")
            total += found[0].number("cell_leakage_power") * unit * entry["count"]
    except leakage.LibertyError as error:
        raise BlockError(str(error)) from None
    return total


# Block summary

def summary(library, block):
    """Areas, counts, slacks and leakage of one routed block."""
    block = Path(block)
    placement = read_def(block / "6_final.def")
    counts = placement.counts()
    result = {"library": library, "block": relative(block), "corners": {}}
    for name, path in liberty_paths(library).items():
        print(f"block: reporting {relative(block)} with {path.name}")
        figures, masters = run_report(block, path)

        # Compare the database with the DEF
        found = {master: entry["count"] for master, entry in masters.items()}
        if found != dict(counts):
            raise BlockError(f"{block}: 6_final.odb and 6_final.def hold different instances")
        result["corners"][name] = {"liberty": path.name, "setup_slack_ns": figures["setup_slack_ns"],
                                   "hold_slack_ns": figures["hold_slack_ns"],
                                   "liberty_leakage_w": liberty_leakage(path, masters),
                                   "sta_leakage_w": figures["leakage_w"]}

    # Areas
    result["die_area_um2"] = figures["die_area_um2"]
    result["core_area_um2"] = figures["core_area_um2"]
    result["masters"] = masters
    placed = {master: entry for master, entry in masters.items() if entry["type"] != FILLER}
    result["cell_area_um2"] = sum(entry["area_um2"] * entry["count"] for entry in placed.values())
    result["instances"] = sum(entry["count"] for entry in placed.values())
    result["utilisation"] = result["cell_area_um2"] / result["core_area_um2"]
    seconds = block / "flow_seconds"
    result["flow_seconds"] = int(number(seconds.read_text().strip(), str(seconds))) if seconds.is_file() else None
    return result


# Page

# Where each row cell of the block comes from
ORIGINS = {
    "uplatile__tap_1": "tapcell, as tap and end cap",
    "uplatile__fill_1": "filler",
    "uplatile__fill_2": "filler",
    "uplatile__decap_4": "filler",
    "uplatile__decap_8": "filler",
    "uplatile__antdiode_2": "named instance on each request input",
    "uplatile__conb_1": "hilomap after abc, and the flow's tie repair",
    "uplatile__inv_2": "abc",
    "uplatile__buf_4": "the flow's port buffers and repairs",
    "uplatile__nand2b_1": "abc, and two named spare gates",
}

PORTS = (
    ("request", "in", 16, "Sensor requests"),
    ("polarity", "in", 16, "Active level of each request, 1 for a request that pulls low"),
    ("mask", "in", 16, "Mask of each request, 1 to ignore it"),
    ("enable", "in", 1, "Combiner enable, asserted high"),
    ("pending", "out", 16, "Requests that are active, unmasked and enabled"),
    ("wake", "out", 1, "Asserted when any request is pending"),
    ("wake_n", "out", 1, "Complement of wake"),
    ("source", "out", 4, "Index of the lowest pending request, 0 when none is pending"),
    ("settings", "out", 4, "Constant settings of the PLA macro, 1010"),
)


def flow_settings(path=SETTINGS):
    """The floorplan, placement and router settings that both blocks share, from common.mk."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BlockError(f"{path}: {error.strerror}") from None
    found = dict(re.findall(r"^export\s+(\w+)\s*=\s*(\S+)\s*$", text, re.M))
    missing = [name for name in SHARED if name not in found]
    if missing:
        raise BlockError(f"{path}: no {', '.join(missing)}")
    return {name: found[name] for name in SHARED}


def ratio(ours, kit):
    """Ours over the kit's, as text."""
    return "none" if kit == 0 else f"{ours / kit:.3g}"


def picowatts(power):
    return f"{power * 1e12:.4g}"


def results_table(results):
    """Rows of the comparison table."""
    ours, kit = results["uplatile"], results["kit"]
    rows = [("Die area (um^2)", ours["die_area_um2"], kit["die_area_um2"], "{:.1f}"),
            ("Core area (um^2)", ours["core_area_um2"], kit["core_area_um2"], "{:.1f}"),
            ("Cell area without fill and decap cells (um^2)", ours["cell_area_um2"], kit["cell_area_um2"], "{:.1f}"),
            ("Instances without fill and decap cells", ours["instances"], kit["instances"], "{}"),
            ("Utilisation (%)", 100 * ours["utilisation"], 100 * kit["utilisation"], "{:.1f}")]
    for name in CORNERS:
        rows += [(f"Worst setup slack at {name} (ns)", ours["corners"][name]["setup_slack_ns"],
                  kit["corners"][name]["setup_slack_ns"], "{:.3f}"),
                 (f"Worst hold slack at {name} (ns)", ours["corners"][name]["hold_slack_ns"],
                  kit["corners"][name]["hold_slack_ns"], "{:.3f}")]
    for name in CORNERS:
        rows += [(f"Leakage at {name}, Liberty cell figures (pW)", ours["corners"][name]["liberty_leakage_w"] * 1e12,
                  kit["corners"][name]["liberty_leakage_w"] * 1e12, "{:.4g}"),
                 (f"Leakage at {name}, OpenSTA (pW)", ours["corners"][name]["sta_leakage_w"] * 1e12,
                  kit["corners"][name]["sta_leakage_w"] * 1e12, "{:.4g}")]
    lines = ["| Figure | uplatile | sky130_fd_sc_hd | Ratio |", "|---|---:|---:|---:|"]
    for label, our_value, kit_value, style in rows:
        shown = "none" if "slack" in label else ratio(our_value, kit_value)
        lines.append(f"| {label} | {style.format(our_value)} | {style.format(kit_value)} | {shown} |")
    return lines


def logic_text(ours, kit):
    """A sentence that gives each block's logic instances and kinds of logic cell."""
    def logic(result):
        found = {master: entry["count"] for master, entry in result["masters"].items() if entry["type"] in LOGIC}
        return sum(found.values()), len(found)
    our_count, our_kinds = logic(ours)
    kit_count, kit_kinds = logic(kit)
    return (f"The block holds {our_count} instances of logic and tie cells of {our_kinds} kinds, port buffers included, "
            f"and the kit's block {kit_count} of {kit_kinds} kinds.")


def leakage_shares(result, name):
    """A sentence naming the cell that carries the largest share of a block's Liberty leakage at tt."""
    path = liberty_paths(result["library"])["tt"]
    powers = {master: liberty_leakage(path, {master: entry}) for master, entry in result["masters"].items()}
    total = sum(powers.values())
    if total <= 0:
        raise BlockError(f"{result['block']}: no leakage in its tt Liberty")
    largest = max(powers, key=lambda master: (powers[master], master))
    count = result["masters"][largest]["count"]
    return (f"In {name}, the {count} instances of `{largest}` carry {100 * powers[largest] / total:.0f}% "
            "of the Liberty leakage at tt.")


def master_table(result, corner):
    """Instances, area and Liberty leakage of each master of a block."""
    path = liberty_paths(result["library"])[corner]
    lines = ["| Cell | Type | Instances | Area (um^2) | Leakage at tt (pW) |", "|---|---|---:|---:|---:|"]
    for master, entry in sorted(result["masters"].items()):
        power = liberty_leakage(path, {master: entry})
        lines.append(f"| `{master}` | {entry['type']} | {entry['count']} | {entry['area_um2'] * entry['count']:.1f} "
                     f"| {picowatts(power)} |")
    return lines


def page(results, commit, dirty):
    """The text of doc/block.md."""
    ours, kit = results["uplatile"], results["kit"]
    kit_name = "the kit's block"
    settings = flow_settings()
    tt, ss = (corner_list.corner(name) for name in CORNERS)
    seconds = [result["flow_seconds"] for result in (ours, kit)]
    timing = ("In the run that made this page, OpenROAD-flow-scripts took "
              f"{seconds[0]} s to place and route the block and {seconds[1]} s for the kit's block, side by side."
              if None not in seconds else "The run that made this page did not record the flow's time.")
    lines = header(GENERATOR, commit, dirty) + [
        "# Routed block", "",
        "This page describes the block that the project places and routes to show the row cells working in a real flow, "
        "and sets it beside the same design built from sky130_fd_sc_hd by the same flow. "
        "Every figure on this page comes from one run of `python -m uplatile.block page`, which reads the two blocks "
        "that one run of `make block` wrote to `build/block` and `build/block_kit`. "
        f"{timing}", "",
        "## Design", "",
        "The block is a wake-request combiner, the logic that an always-on sensor controller holds beside the PLA macro. "
        "It takes sixteen sensor requests, inverts those whose polarity bit is set, masks them, gates them with an enable, "
        "asserts wake when any request is pending, and gives the index of the lowest pending request. "
        "Its constant settings go to the PLA macro that a later block places beside it. "
        "The block holds no register, so its ports are timed against a virtual clock of 10 ns with 1 ns of input "
        "and output delay (`flow/wrapper/wrapper.sdc`).", "",
        "| Port | Direction | Width | Function |", "|---|---|---:|---|"]
    lines += [f"| `{name}` | {direction} | {width} | {function} |" for name, direction, width, function in PORTS]
    lines += [
        "", "## How the blocks are built", "",
        "`flow/block.sh` builds both blocks at once. Yosys synthesises `flow/wrapper/wrapper.v` with "
        "`flow/wrapper/synth.tcl`, which maps the logic with `abc -liberty` to the tt Liberty of the library, "
        "with the inputs driven by the library's inv_2 and the outputs loaded as the block's constraints load them. "
        "hilomap then gives every constant a conb_1. "
        "OpenROAD-flow-scripts places and routes the netlist, on the project's platform `flow/platform` for the block "
        "and on the flow's sky130hd platform for the kit's block. "
        f"Both take their settings from `flow/wrapper/common.mk`, which gives a core of aspect ratio "
        f"{settings['CORE_ASPECT_RATIO']} sized for {settings['CORE_UTILIZATION']}% utilisation by the synthesised "
        f"netlist, {settings['CORE_MARGIN']} um from the core to the die edge, a placement density of "
        f"{settings['PLACE_DENSITY']} and the detailed router's seed {settings['OR_SEED']}. "
        "The flow then buffers every port, which raises the utilisation to the figures below.", "",
        "The uplatile platform places `uplatile__tap_1` as tap and as end cap, at the tap distance that the row "
        "template derives from the latch-up rule, and fills the rows with decap_8, decap_4, fill_2 and fill_1. "
        "The flow's antenna repair would insert antdiode_2, but on both blocks it found no violation. "
        "The kit's platform uses its own tap, fill and diode cells.", "",
        "Two kinds of cell are instantiated by name in the RTL, since neither abc nor the flow would place them.", "",
        "- An antdiode_2 sits on each request input, because the flow's antenna repair adds no diode to wires this short.",
        "- Two spare nand2b_1 gates with their inputs tied low stay for later changes. The floorplan step removes "
        "logic that drives nothing, so `flow/wrapper/keep_spares.tcl` marks the spares do-not-touch before it, "
        "and `flow/wrapper/release_spares.tcl` clears the mark after it, because the power grid connects no marked gate.", "",
        "The kit's block renames these instances to sky130_fd_sc_hd__diode_2 and sky130_fd_sc_hd__nand2b_1, "
        "which have the same pins.", "",
        "## Results", "",
        f"The slacks come from OpenSTA in OpenROAD (`flow/wrapper/report.tcl`), reading each block's "
        "`6_final.odb`, `6_final.sdc` and the parasitics `6_final.spef` that the flow extracted with the kit's rules, "
        f"with the library's own Liberty at tt ({tt.temp:g} C, {tt.vdd:g} V) or at ss ({ss.temp:g} C, {ss.vdd:g} V). "
        "The kit's block is timed with the kit's Liberty files of the same corners. "
        "Both corners use the same parasitics. "
        "The Liberty leakage is the sum over the instances of each cell's `cell_leakage_power`. "
        "The OpenSTA leakage weighs each leakage state of the Liberty by its likelihood under the default input "
        "activity, so the two differ where a cell's states differ. "
        "The utilisation is the area of every cell other than fillers and decaps over the core area. "
        "Each ratio is ours over the kit's.", ""]
    lines += results_table(results)
    lines += [
        "", "Compare the two blocks' leakage at tt. The kit's ss Liberty gives its logic cells far more leakage than "
        "the bench of `doc/leakage.md` measures on the kit's own extracted cells at ss and 100 C, while the library's "
        "ss Liberty comes from the same kind of simulation as that bench. The ss ratio therefore sets a measurement "
        "beside a Liberty figure of another origin.", "",
        f"{logic_text(ours, kit)} {leakage_shares(ours, 'the block')} {leakage_shares(kit, kit_name)}", "",
        "## Row cells in the block", "",
        "`python -m uplatile.block count build/block/6_final.def` lists each row cell with its instances in the "
        "routed DEF, and fails when any is missing. `make block` runs it after the flow.", "",
        "| Cell | Instances | Placed by |", "|---|---:|---|"]
    counts = {master: entry["count"] for master, entry in ours["masters"].items()}
    lines += [f"| `{name}` | {counts.get(name, 0)} | {ORIGINS[name]} |" for name in cells.GENERATORS]
    lines += ["", "## Cells of each block", "",
              "These tables give each block's cells with their area and their Liberty leakage at tt, so that you "
              "can see where the area and leakage of each block lie.", "",
              "### uplatile block", ""] + master_table(ours, "tt") + ["", "### sky130_fd_sc_hd block", ""]
    lines += master_table(kit, "tt")
    lines += ["", "## Pictures", "",
              "KLayout draws the routed block and one row of it up close from `build/block/6_final.gds` "
              "(`python -m uplatile.pictures --block build/block/6_final.gds`).", "",
              "![Routed block](images/block.png)", "", "![One row of the block](images/block_row.png)", ""]
    return "\n".join(lines)


def write_page(target):
    """Report both blocks, and write the page and build/block/report.json."""
    results = {library: summary(library, folder) for library, folder in BLOCKS.items()}
    report = BLOCKS["uplatile"] / "report.json"
    report.write_text(json.dumps(results, indent=1))
    print(f"wrote {relative(report)}")
    commit, dirty = revision()
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(page(results, commit, dirty))
    print(f"wrote {relative(target)}")


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uplatile.block", description="Check and report the routed block.")
    commands = parser.add_subparsers(dest="command", required=True)
    count = commands.add_parser("count", help="list each row cell's instances in a routed DEF, and fail when any is missing")
    count.add_argument("def_file", type=Path, help="routed DEF, for example build/block/6_final.def")
    page = commands.add_parser("page", help="write doc/block.md from build/block and build/block_kit")
    page.add_argument("--to", type=Path, default=PAGE, help="page to write (default doc/block.md)")
    arguments = parser.parse_args(argv)

    # Run the command
    if arguments.command == "count":
        check_counts(arguments.def_file)
    else:
        write_page(arguments.to)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BlockError as error:
        sys.exit(f"block stopped: {error}")
