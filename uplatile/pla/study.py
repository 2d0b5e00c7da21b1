"""PLA macro proven on its schematic"""

import json
import os
import re
import subprocess
import time
import tomllib
from multiprocessing.pool import ThreadPool
from pathlib import Path

from uplatile import printed
from uplatile.characterise import corners as corner_list
from uplatile.pla import effort, netlist, tiles
from uplatile.revision import header, relative

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "uplatile.toml"
LIMITS = ROOT / "signoff" / "uplatile.limits.toml"
FOLDER = ROOT / "build" / "pla"

# Benches of the macro and the figures each prints
BENCHES = {"vectors": ("mismatches", "vectors_run"),
           "race": ("rise_margin_ps", "rise_margin_pct", "fall_margin_ps", "evaluate_ps", "precharge_ps")}

# Stage counts tried for the delay chain
STAGE_COUNTS = range(0, 5)


class StudyError(RuntimeError):
    """A run of the study that failed or printed no figure."""


# Working configuration

def working_config(personality, schematic, path):
    """Write a copy of signoff/uplatile.toml that lists the macro with no layout, and its vectors and race benches.

    The committed configuration lists the macro with its layout, so the copy drops that entry and lists the macro
    on its schematic instead. `signoff sim --schematic` runs a bench on this copy."""
    name = netlist.macro_name(personality)
    case = relative(personality.path)
    committed = re.sub(rf'\[\[cell\]\]\nname = "{re.escape(name)}"\n(?:[^\[#\n][^\n]*\n)*', "", CONFIG.read_text())
    lines = [committed.rstrip(), "",
             "# Macro on its schematic, for signoff sim --schematic only",
             "[[cell]]", f'name = "{name}"', 'layout = ""', f'schematic = "{relative(schematic)}"',
             'lef = ""', 'verilog = ""', "row = false", ""]
    for bench in BENCHES:
        lines += ["[[bench]]", f'name = "{bench}"', f'command = "python3 benches/pla.py {bench} {case}"',
                  f'cell = "{name}"', ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def simulate(config, bench, corner, folder):
    """The figures of one bench at one corner from signoff sim --schematic.

    signoff sim exits 1 when a figure misses its row, which the sweep expects of short chains, so exit 1 is taken
    only with every figure printed and a row named as missed. Any other exit is a failed run."""
    command = ["signoff", "sim", relative(config), bench, "--schematic", "--corner", corner, "--out", relative(folder)]
    print(f"running {' '.join(command)}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "sim.out").write_text(done.stdout + done.stderr)
    missed = any(line.startswith("row ") and ", missed " in line for line in done.stdout.splitlines())
    if done.returncode != 0 and not (done.returncode == 1 and missed):
        raise StudyError(f"signoff sim {bench} at {corner} exited {done.returncode}; see {relative(folder)}/sim.out")
    try:
        return printed.read_figures(done.stdout, bench, corner, BENCHES[bench])
    except ValueError as error:
        raise StudyError(f"signoff sim {bench} at {corner}: {error}; see {relative(folder)}/sim.out") from None


# Bounds of the locked rows

def bounds(path=LIMITS):
    """{figure: (min, max)} of the locked specification rows on the macro's benches."""
    found = {}
    for row in tomllib.loads(Path(path).read_text()).get("spec", []):
        bench, _, figure = row["figure"].partition(".")
        if bench in BENCHES:
            found[figure] = (row.get("min"), row.get("max"))
    missing = [figure for bench, figures in BENCHES.items() for figure in figures
               if figure not in found and figure not in ("evaluate_ps", "precharge_ps")]
    if missing:
        raise StudyError(f"{relative(path)} bounds no {', '.join(missing)}")
    return found


def misses(figures, limits):
    """The figures that miss their rows, as words."""
    found = []
    for figure, (least, most) in limits.items():
        if figure not in figures:
            continue
        value = figures[figure]
        if least is not None and not value >= least:
            found.append(f"{figure} {value:.4g} under {least:g}")
        if most is not None and not value <= most:
            found.append(f"{figure} {value:.4g} over {most:g}")
    return found


def least_stages(results, limits, corners):
    """The fewest stages whose race figures meet every row at every corner, or None."""
    for stages in sorted(results):
        if all(not misses(results[stages][corner], limits) for corner in corners):
            return stages
    return None


# Runs

def run(personality, workers=None):
    """Sizes, fits, driver delays and the chain sweep on the schematic, at every corner. Returns the record."""
    started = time.time()
    corners = corner_list.load()
    names = [corner.name for corner in corners]
    workers = workers or os.cpu_count() or 2
    limits = bounds()

    # Sizes by logical effort at the typical corner
    caps, wires, found = effort.size_case(personality, FOLDER / "effort")
    sizes = found["sizes"]

    # Fits and driver delays at each corner
    fits, predicted, measured = {}, {}, {}
    for corner in corners:
        print(f"fitting the unit tile inverter at {corner.name}", flush=True)
        fits[corner.name] = effort.fit(corner, FOLDER / "effort" / "fit")["fits"]
        predicted[corner.name] = effort.predict(fits[corner.name], sizes, found)
        measured[corner.name] = effort.measure_delays(corner, sizes, found, FOLDER / "effort" / "drivers")

    # Chain sweep: race at each stage count and corner, bare and with the planned wiring
    jobs = []
    for stages in STAGE_COUNTS:
        for wired in (False, True):
            tag = f"stages_{stages}{'_wired' if wired else ''}"
            folder = FOLDER / tag
            swept = netlist.Sizes(sizes.clock_fingers, sizes.output_fingers, stages)
            wiring = effort.wiring(personality, caps, wires) if wired else None
            schematic = netlist.write(personality, swept, folder, wiring=wiring)
            config = working_config(personality, schematic, folder / "schematic.toml")
            jobs += [(tag, stages, wired, config, "race", corner, folder / f"race_{corner}") for corner in names]
    with ThreadPool(workers) as pool:
        outcomes = pool.map(lambda job: simulate(job[3], job[4], job[5], job[6]), jobs)
    sweep = {"bare": {}, "wired": {}}
    for (tag, stages, wired, _, _, corner, _), figures in zip(jobs, outcomes):
        sweep["wired" if wired else "bare"].setdefault(stages, {})[corner] = figures
    chosen = least_stages(sweep["bare"], limits, names)
    if chosen is None:
        raise StudyError(f"no chain of {STAGE_COUNTS.start} to {STAGE_COUNTS.stop - 1} stages meets the race rows at {', '.join(names)}")

    # Vectors at the chosen count and one fewer
    vectors = {}
    jobs = [(stages, corner) for stages in sorted({chosen, max(chosen - 1, 0)}) for corner in names]
    with ThreadPool(workers) as pool:
        outcomes = pool.map(lambda job: simulate(FOLDER / f"stages_{job[0]}" / "schematic.toml", "vectors", job[1],
                                                 FOLDER / f"stages_{job[0]}" / f"vectors_{job[1]}"), jobs)
    for (stages, corner), figures in zip(jobs, outcomes):
        vectors.setdefault(stages, {})[corner] = figures

    record = {"case": relative(personality.path), "macro": netlist.macro_name(personality),
              "corners": names, "caps_ff": caps, "wires_ff_per_um": wires,
              "loads_ff": found["loads"], "clock": found["clock"], "output": found["output"],
              "sizes": {"clock_fingers": sizes.clock_fingers, "output_fingers": sizes.output_fingers},
              "fits": fits, "predicted_ps": predicted, "measured_ps": measured,
              "limits": {figure: list(bound) for figure, bound in limits.items()},
              "sweep": {kind: {str(stages): figures for stages, figures in table.items()} for kind, table in sweep.items()},
              "vectors": {str(stages): figures for stages, figures in vectors.items()},
              "chosen_stages": chosen, "committed_stages": netlist.DELAY_STAGES,
              "seconds": round(time.time() - started)}
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "study.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


# Page

PAGE = ROOT / "doc" / "pla_schematic.md"
GENERATOR = "python -m uplatile.pla study"


def number(value, digits=1):
    return f"{value:.{digits}f}"


def page(record, commit, dirty):
    """The text of doc/pla_schematic.md."""
    names = record["corners"]
    lines = header(f"{GENERATOR} {record['case']}", commit, dirty)
    lines += [f"# {record['macro']} on its schematic", "",
              f"This page proves the macro's circuit on its schematic before any tile is drawn. "
              f"The netlist comes from `{record['case']}` and the tile schematics, written by `uplatile.pla.netlist`. "
              "The schematic holds no wiring and no junction capacitance, so every figure here is a starting point "
              "that the extracted macro replaces. The whole study took "
              f"{record['seconds']} s.", "",
              "## Capacitances", "",
              "Each port capacitance is the charge that the port takes over its swing, the mean of the rising and the "
              f"falling ramp, measured by ngspice on the tile schematics at {names[0]}. The crosspoint drain is a "
              f"{tiles.CROSSPOINT_NFET} um nfet with the planned drain of {effort.DRAIN_LENGTH_UM} um. "
              "Wire capacitance per um is the kit platform's correlated figure in `$FLOW_HOME/platforms/sky130hd/setRC.tcl`.", "",
              "| Port | Capacitance (fF) |", "|---|---:|"]
    lines += [f"| {name} | {value:.3f} |" for name, value in record["caps_ff"].items()]
    lines += ["", "| Layer | Capacitance (fF/um) |", "|---|---:|"]
    lines += [f"| {layer} | {value:.4f} |" for layer, value in record["wires_ff_per_um"].items()]
    loads = record["loads_ff"]
    lines += ["", "## Line loads", "",
              f"These are the thesis's equations 3.5 to 3.9 at the planned pitches: a product column of "
              f"{effort.COLUMN_UM} um, a literal row of {effort.LITERAL_ROW_UM} um and an OR row of {effort.OR_ROW_UM} um.", "",
              "| Line | Equation | Load (fF) |", "|---|---|---:|",
              f"| clk_and | 3.5 | {loads['clk']:.2f} |", f"| clk_or | 3.6 | {loads['clk_delay']:.2f} |"]
    lines += [f"| prod{index} | 3.7 | {value:.2f} |" for index, value in enumerate(loads["and"])]
    lines += [f"| prod_buf{index} | 3.8 | {value:.2f} |" for index, value in enumerate(loads["intr"])]
    lines += [f"| sum{index} | 3.9 | {value:.2f} |" for index, value in enumerate(loads["or"])]
    lines += [f"| {line} | | {value:.2f} |" for line, value in loads["literal"].items()]
    lines += ["", "## Sizes by logical effort", "",
              "Each path is sized from its load back with one stage effort, the first stage's input fixed. "
              f"Where that effort is under {effort.LEAST_STAGE_EFFORT:g}, the stage ahead of the last is held at a fan-out of "
              f"{effort.HELD_FAN_OUT:g}. Each size is rounded to whole fingers of the unit tile inverter.", "",
              "| Path | Load (fF) | Stage effort | Modified method | Input of each stage (fF) | Fingers |", "|---|---:|---:|---|---|---:|"]
    for label in ("clock", "output"):
        path = record[label]
        inputs = ", ".join(f"{stage} {value:.2f}" for stage, value in zip(path["stages"], path["inputs_ff"]))
        lines.append(f"| {label} | {path['load_ff']:.2f} | {path['stage_effort']:.2f} | {'yes' if path['modified'] else 'no'} | {inputs} | {path['fingers']} |")
    lines += ["", "## Delay model of the unit tile inverter", "",
              "tau_int and R_eff are fitted by least squares at five loads per corner on the schematic of "
              f"`{effort.UNIT}`, by the bench of `uplatile.effort`. The predicted delay of each sized driver "
              "sums tau_int + (R_eff / s) C over its stages. The measured delay is ngspice on the sized tile's "
              "schematic into the same load as a capacitor.", "",
              "| Corner | Edge | tau_int (ps) | R_eff (kOhm) |", "|---|---|---:|---:|"]
    for corner in names:
        for edge in ("rise", "fall"):
            fit = record["fits"][corner][edge]
            lines.append(f"| {corner} | {edge} | {fit['tau_int_ps']:.2f} | {fit['r_eff_kohm']:.3f} |")
    lines += ["", "| Corner | Driver | Predicted (ps) | Measured (ps) | Predicted over measured |", "|---|---|---:|---:|---:|"]
    for corner in names:
        for driver in ("clock", "output"):
            predicted, measured = record["predicted_ps"][corner][f"{driver}_ps"], record["measured_ps"][corner][f"{driver}_ps"]
            lines.append(f"| {corner} | {driver} | {predicted:.1f} | {measured:.1f} | {predicted / measured:.2f} |")
    limits = record["limits"]
    lines += ["", "## Delay chain", "",
              "The race bench runs the 16 vectors on the netlist with each stage count, through "
              "`signoff sim --schematic` on a working copy of the configuration that lists the macro with no layout. "
              "Bare is the schematic alone. Wired adds a capacitor to VGND on every line for the wire and crosspoint "
              "junctions that the schematic lacks, from the same equations at the planned pitches. "
              f"The locked rows ask for a rising margin of at least {limits['rise_margin_ps'][0]:g} ps and "
              f"{limits['rise_margin_pct'][0]:g}% of t_e, and a falling margin of at least {limits['fall_margin_ps'][0]:g} ps.", "",
              "| Stages | Netlist | Corner | Rising margin (ps) | Share of t_e (%) | Falling margin (ps) | t_e (ps) | t_p (ps) | Rows missed |",
              "|---:|---|---|---:|---:|---:|---:|---:|---|"]
    for stages in sorted(record["sweep"]["bare"], key=int):
        for kind in ("bare", "wired"):
            for corner in names:
                figures = record["sweep"][kind][stages][corner]
                missed = misses(figures, {name: tuple(bound) for name, bound in limits.items()})
                lines.append(f"| {stages} | {kind} | {corner} | {number(figures['rise_margin_ps'])} | "
                             f"{number(figures['rise_margin_pct'])} | {number(figures['fall_margin_ps'])} | "
                             f"{number(figures['evaluate_ps'])} | {number(figures['precharge_ps'])} | {', '.join(missed) or 'none'} |")
    chosen = record["chosen_stages"]
    lines += ["", f"The fewest stages that meet every race row at {' and '.join(names)} on the bare schematic is {chosen}. "
              f"`uplatile.pla.netlist.DELAY_STAGES` is {record['committed_stages']}.", "",
              "| Stages | Corner | Mismatches | Vectors run |", "|---:|---|---:|---:|"]
    for stages in sorted(record["vectors"], key=int):
        for corner in names:
            figures = record["vectors"][stages][corner]
            lines.append(f"| {stages} | {corner} | {figures['mismatches']:g} | {figures['vectors_run']:g} |")
    lines.append("")
    return "\n".join(lines)
