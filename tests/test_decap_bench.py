"""Decap testbench against a hand calculation"""

import math
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/uplatile.toml"
BENCH = "decap"
FIGURES = ("leakage_pa", "capacitance_zero_bias_ff", "capacitance_vdd_ff")

# Gate oxide of the kit's model cards nshort_model and phighvt_model
# ($PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice), every bin
VACUUM_PERMITTIVITY_FF_PER_UM = 8.854e-3
OXIDE_PERMITTIVITY = 3.9
DEVICES = {
    "nfet_01v8": {"width_um": 0.9, "length_um": 1.03, "oxide_um": 4.148e-3},
    "pfet_01v8_hvt": {"width_um": 1.4, "length_um": 1.03, "oxide_um": 4.23e-3},
}

# Band around the hand calculation, which a lost or doubled device leaves
BAND = (0.7, 1.4)

# Depletion at zero bias leaves well under the inverted capacitance.
ZERO_BIAS_SHARE = 0.6


def hand_capacitance_ff():
    """C_ox W L of both devices, in fF, with both channels inverted and no overlap or wiring."""
    total = 0.0
    for device in DEVICES.values():
        oxide_capacitance = OXIDE_PERMITTIVITY * VACUUM_PERMITTIVITY_FF_PER_UM / device["oxide_um"]
        total += oxide_capacitance * device["width_um"] * device["length_um"]
    return total


def leakage_ceiling_pa(path=ROOT / CONFIG):
    """The bound of the specification row on the bench's leakage figure."""
    config = tomllib.loads(path.read_text())
    bounds = [row["max"] for row in config.get("spec", []) if row.get("figure") == f"{BENCH}.leakage_pa"]
    if len(bounds) != 1:
        raise ValueError(f"{CONFIG} has {len(bounds)} rows with a max on {BENCH}.leakage_pa, not one")
    return float(bounds[0])


def read_figures(output, corner):
    """The bench's figures at one corner from what signoff sim printed."""
    heading = f"{BENCH} {corner}:"
    lines = [line for line in output.splitlines() if line.startswith(heading)]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} lines start with '{heading}', not one")

    # Split the pairs after the heading
    figures = {}
    for pair in lines[0][len(heading):].split(","):
        name, equals, value = (part.strip() for part in pair.partition("="))
        if not equals or not name.isidentifier():
            raise ValueError(f"'{pair.strip()}' is not name=number")
        number = float(value)
        if not math.isfinite(number):
            raise ValueError(f"{name} is {value}, not a finite number")
        figures[name] = number

    # Require every figure that the checks judge
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"no figure {', '.join(missing)} at corner {corner}")
    return figures


def misses(figures, hand_ff, ceiling_pa):
    """What the figures miss against the hand calculation and the leakage ceiling, as sentences."""
    found = []
    at_vdd = figures["capacitance_vdd_ff"]
    low, high = BAND[0] * hand_ff, BAND[1] * hand_ff
    if not low <= at_vdd <= high:
        found.append(f"capacitance at vdd is {at_vdd:.4g} fF, outside {low:.4g} to {high:.4g} fF")
    zero_bias = figures["capacitance_zero_bias_ff"]
    if not 0 < zero_bias <= ZERO_BIAS_SHARE * at_vdd:
        found.append(f"capacitance at zero bias is {zero_bias:.4g} fF, not above 0 and at most {ZERO_BIAS_SHARE} of {at_vdd:.4g} fF")
    leakage = figures["leakage_pa"]
    if not 0 < leakage < ceiling_pa:
        found.append(f"leakage is {leakage:.4g} pA, not above 0 and below {ceiling_pa:g} pA")
    return found


def test_bench_at_typical_corner(tmp_path):
    # Run the bench on the extracted cell
    print(f"running signoff sim {CONFIG} {BENCH} --corner tt")
    run = subprocess.run(
        ["signoff", "sim", CONFIG, BENCH, "--corner", "tt", "--out", str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )
    print(run.stdout)
    assert run.returncode == 0, f"signoff sim exited {run.returncode}: {run.stderr.strip()}"

    # Compare with the hand calculation
    figures = read_figures(run.stdout, "tt")
    hand = hand_capacitance_ff()
    print(f"hand calculation {hand:.4g} fF, bench {figures['capacitance_vdd_ff']:.4g} fF at vdd")
    assert misses(figures, hand, leakage_ceiling_pa()) == []


# Parser

GOOD = "decap tt: leakage_pa=5.7e-05, frequency_mhz=1, capacitance_zero_bias_ff=8.96, capacitance_vdd_ff=20.5"


def test_parser_reads_good_line():
    print("reading a well-formed line")
    figures = read_figures("Not a sign-off.\n" + GOOD + "\n", "tt")
    assert figures["capacitance_vdd_ff"] == 20.5
    assert figures["leakage_pa"] == 5.7e-05


@pytest.mark.parametrize("output", [
    "",
    GOOD.replace("decap tt:", "decap ss:"),
    GOOD + "\n" + GOOD,
    GOOD.replace(", capacitance_vdd_ff=20.5", ""),
    GOOD.replace("capacitance_vdd_ff=20.5", "capacitance_vdd_ff=20.5x"),
    GOOD.replace("capacitance_vdd_ff=20.5", "capacitance_vdd_ff="),
    GOOD.replace("capacitance_vdd_ff=20.5", "capacitance_vdd_ff 20.5"),
    GOOD.replace("leakage_pa=5.7e-05", "leakage_pa=nan"),
], ids=["empty", "other_corner", "twice", "missing_figure", "garbled_number", "no_number", "no_equals", "nan"])
def test_parser_refuses(output):
    print("reading a garbled or missing figure line")
    with pytest.raises(ValueError):
        read_figures(output, "tt")


# Limits of the comparison

HAND = 20.0
CEILING = 1.0


def figures_with(**changes):
    """Figures inside every limit, with some changed."""
    figures = {"leakage_pa": 1e-4, "capacitance_zero_bias_ff": 9.0, "capacitance_vdd_ff": 20.0}
    figures.update(changes)
    return figures


def test_limits_pass_inside():
    print("judging figures inside every limit")
    assert misses(figures_with(), HAND, CEILING) == []


@pytest.mark.parametrize("changes", [
    {"capacitance_vdd_ff": BAND[0] * HAND * 0.99},
    {"capacitance_vdd_ff": BAND[1] * HAND * 1.01},
    {"capacitance_zero_bias_ff": ZERO_BIAS_SHARE * figures_with()["capacitance_vdd_ff"] * 1.01},
    {"capacitance_zero_bias_ff": 0.0},
    {"leakage_pa": CEILING * 1.01},
    {"leakage_pa": 0.0},
    {"leakage_pa": -1e-4},
], ids=["below_band", "above_band", "zero_bias_too_large", "zero_bias_none", "leakage_over", "leakage_zero", "leakage_negative"])
def test_limits_fail_just_past(changes):
    print(f"judging figures just past a limit: {changes}")
    assert misses(figures_with(**changes), HAND, CEILING) != []


def test_leakage_ceiling_without_row(tmp_path):
    print("reading the leakage ceiling from a configuration without the row")
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "other"\nfigure = "other.value"\nmax = 1\n')
    with pytest.raises(ValueError):
        leakage_ceiling_pa(config)
