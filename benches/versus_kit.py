"""Logic cell beside its kit counterpart"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from uplatile import logic
from uplatile.characterise import spice

# Kit cell beside each logic cell
KIT = {
    "uplatile__inv_2": "sky130_fd_sc_hd__inv_2",
    "uplatile__buf_4": "sky130_fd_sc_hd__buf_4",
    "uplatile__nand2b_1": "sky130_fd_sc_hd__nand2b_1",
}

# Input edge of the first stage, 20% to 80%, and the time each edge is given to settle
SLEW_NS = 0.05
WINDOW_NS = 10.0

SUPPLIES = {"VGND": "0", "VNB": "0", "VPWR": "vpwr", "VPB": "vpwr"}


class BenchError(RuntimeError):
    """A simulation or measurement that failed."""


def ports(netlist, name):
    """The port names of a subcircuit in a netlist file."""
    try:
        return spice.subcircuit_ports(netlist, name)
    except spice.CharacterisationError as error:
        raise BenchError(str(error)) from None


def instance(name, cell_ports, nets, label):
    return f"X{label} " + " ".join(SUPPLIES.get(port, nets.get(port, f"{label}_{port.lower()}")) for port in cell_ports) + f" {name}"


def arc(cell):
    """(input, output, side state) of the first input that switches the output, as the FO4 chain drives it."""
    for output, function in logic.FUNCTIONS[cell].items():
        inputs = logic.inputs(cell)
        for pin in reversed(inputs):
            others = [other for other in inputs if other != pin]
            for side in logic.states(others):
                if logic.evaluate(function, {**side, pin: 0}) != logic.evaluate(function, {**side, pin: 1}):
                    return pin, output, side
    raise BenchError(f"{cell}: no input switches an output")


def lines_for(cell, cell_ports, prefix, vdd):
    """Leakage instances in every input state and an FO4 chain, with their measurements."""
    netlist, control, names = [], [], []

    # Leakage in each state, from every source
    inputs = logic.inputs(cell)
    for number, state in enumerate(logic.states(inputs)):
        label = f"{prefix}l{number}"
        netlist.append(f"V{label} {label}_pwr 0 {vdd}")
        nets = {}
        for pin, value in state.items():
            nets[pin] = f"{label}_{pin.lower()}"
            netlist.append(f"V{label}_{pin.lower()} {nets[pin]} 0 {vdd if value else 0}")
        netlist.append(instance(cell, cell_ports, nets, label).replace(" vpwr", f" {label}_pwr"))
        terms = [f"-i(v{label})*{vdd}"] + [f"-i(v{label}_{pin.lower()})*{vdd}" for pin, value in state.items() if value]
        control += [f"let {label} = {' + '.join(terms)}", f"print {label}"]
        names.append(label)

    # Fan-out-of-4 chain: a ramp drives the first stage, which drives the stage under test, which drives four copies
    pin, output, side = arc(cell)
    ramp = SLEW_NS * 1e-9 / 0.6
    first, second = 1e-9, 1e-9 + WINDOW_NS * 1e-9
    netlist.append(f"V{prefix}ramp {prefix}_a0 0 pwl(0 0 {first:g} 0 {first + ramp:g} {vdd} {second:g} {vdd} {second + ramp:g} 0)")
    for other, value in side.items():
        netlist.append(f"V{prefix}side_{other.lower()} {prefix}_side_{other.lower()} 0 {vdd if value else 0}")
    sides = {other: f"{prefix}_side_{other.lower()}" for other in side}
    netlist.append(instance(cell, cell_ports, {pin: f"{prefix}_a0", output: f"{prefix}_a1", **sides}, f"{prefix}s0"))
    netlist.append(instance(cell, cell_ports, {pin: f"{prefix}_a1", output: f"{prefix}_a2", **sides}, f"{prefix}s1"))
    for copy in range(4):
        netlist.append(instance(cell, cell_ports, {pin: f"{prefix}_a2", **sides}, f"{prefix}f{copy}"))
    half = vdd / 2
    # Take one delay after each input edge, which together give the rising and the falling output.
    for edge, start in (("a", first), ("b", second)):
        control.append(f"meas tran {prefix}d{edge} trig v({prefix}_a1) val={half} td={start:g} cross=1 targ v({prefix}_a2) val={half} td={start:g} cross=1")
    return netlist, control, names


def measure(line_name, text):
    match = re.search(rf"^{line_name}\s*=\s*(\S+)", text, re.M)
    if not match:
        raise BenchError(f"no measurement {line_name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise BenchError(f"measurement {line_name} is '{match.group(1)}'") from None


def main(cell):
    if cell not in KIT:
        raise BenchError(f"no kit counterpart for {cell}")
    kit = KIT[cell]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    kit_netlist = ROOT / "build" / "extracted" / f"{kit}.spice"
    if not kit_netlist.is_file():
        raise BenchError(f"{kit_netlist}: no such file; run make extract")

    # Deck of both cells
    deck = [f"* {cell} beside {kit}", f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
            f".include {kit_netlist}", f"Vvpwr vpwr 0 {vdd}"]
    control = [".control", "set num_threads=1", "op"]
    measured = {}
    for prefix, name, netlist in (("o", cell, os.environ["SIGNOFF_NETLIST"]), ("k", kit, kit_netlist)):
        lines, measures, names = lines_for(name, ports(netlist, name), prefix, vdd)
        deck += lines
        measured[prefix] = (names, measures)
    control += [line for _, (names, measures) in measured.items() for line in measures if not line.startswith("meas")]
    control.append(f"tran 1p {2e-9 + 2 * WINDOW_NS * 1e-9:g} 0 2p")
    control += [line for _, (names, measures) in measured.items() for line in measures if line.startswith("meas")]
    deck += control + [".endc", ".end"]
    (folder / "versus.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "versus.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "versus.out").write_text(output)
    if done.returncode != 0 or re.search(r"^\s*error", output, re.M | re.I):
        raise BenchError(f"ngspice failed; see {folder / 'versus.out'}")

    # Figures of each cell
    figures = {}
    for prefix, (names, _) in measured.items():
        leakage = sum(measure(name, output) for name in names) / len(names)
        delays = [measure(f"{prefix}d{edge}", output) for edge in "ab"]
        if any(delay <= 0 for delay in delays):
            raise BenchError(f"{prefix}: a delay of the chain is not positive: {delays}")
        figures[prefix] = (leakage, sum(delays) / len(delays))

    # Report
    print(f"leakage_pw = {figures['o'][0] * 1e12:.6g}")
    print(f"kit_leakage_pw = {figures['k'][0] * 1e12:.6g}")
    print(f"leakage_ratio = {figures['o'][0] / figures['k'][0]:.6g}")
    print(f"fo4_ps = {figures['o'][1] * 1e12:.6g}")
    print(f"kit_fo4_ps = {figures['k'][1] * 1e12:.6g}")
    print(f"fo4_ratio = {figures['o'][1] / figures['k'][1]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else ""))
    except (BenchError, KeyError) as error:
        print(f"versus_kit failed: {error}", file=sys.stderr)
        sys.exit(1)
