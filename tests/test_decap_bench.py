"""Decap testbenches against a hand calculation"""

import re
import tomllib
from pathlib import Path

import pytest

import bench_rows
from bench_rows import just_past, row_misses
from uplatile import printed

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/uplatile.toml"
FIGURES = ("leakage_pa", "capacitance_zero_bias_ff", "capacitance_vdd_ff")

# Bench of each decap, with the rows that judge it
BENCHES = {
    "decap": {"cell": "uplatile__decap_4",
              "rows": ("decap_capacitance", "decap_capacitance_zero_bias", "decap_leakage")},
    "decap_8": {"cell": "uplatile__decap_8",
                "rows": ("decap_8_capacitance", "decap_8_capacitance_zero_bias", "decap_8_leakage")},
}

# Gate oxide of the kit's model cards nshort_model and phighvt_model
# ($PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice), every bin
VACUUM_PERMITTIVITY_FF_PER_UM = 8.854e-3
OXIDE_PERMITTIVITY = 3.9
OXIDE_UM = {"nfet_01v8": 4.148e-3, "pfet_01v8_hvt": 4.23e-3}

# Band around the hand calculation, which a lost or doubled device leaves
BAND = (0.7, 1.4)

# Depletion at zero bias leaves well under the inverted capacitance.
ZERO_BIAS_SHARE = 0.6


def drawn_devices(cell, folder=ROOT / "cells"):
    """[(device, width_um, length_um)] from the cell's schematic."""
    text = (folder / f"{cell}.spice").read_text()
    devices = re.findall(r"sky130_fd_pr__(\w+)\s+w=([0-9.]+)\s+l=([0-9.]+)", text)
    if not devices:
        raise ValueError(f"cells/{cell}.spice holds no sky130_fd_pr device with w and l")
    return [(device, float(width), float(length)) for device, width, length in devices]


def hand_capacitance_ff(devices):
    """C_ox W L of the devices, in fF, with every channel inverted and no overlap or wiring."""
    total = 0.0
    for device, width_um, length_um in devices:
        if device not in OXIDE_UM:
            raise ValueError(f"no oxide thickness for {device}")
        oxide_capacitance = OXIDE_PERMITTIVITY * VACUUM_PERMITTIVITY_FF_PER_UM / OXIDE_UM[device]
        total += oxide_capacitance * width_um * length_um
    return total


def spec_rows(bench, path=ROOT / CONFIG):
    """{row name: row} of the specification rows on the bench's figures."""
    return bench_rows.spec_rows(bench, BENCHES[bench]["rows"], path)


def leakage_ceiling_pa(bench, path=ROOT / CONFIG):
    """The bound of the specification row on the bench's leakage figure."""
    config = tomllib.loads(path.read_text())
    bounds = [row["max"] for row in config.get("spec", []) if row.get("figure") == f"{bench}.leakage_pa" and "max" in row]
    if len(bounds) != 1:
        raise ValueError(f"{CONFIG} has {len(bounds)} rows with a max on {bench}.leakage_pa, not one")
    return float(bounds[0])


def read_figures(output, bench, corner):
    """The bench's figures at one corner from what signoff sim printed."""
    return printed.read_figures(output, bench, corner, FIGURES)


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


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_at_typical_corner(bench, tmp_path):
    # Run the bench on the extracted cell
    output = bench_rows.run_bench(bench, "tt", tmp_path)

    # Compare with the hand calculation
    figures = read_figures(output, bench, "tt")
    hand = hand_capacitance_ff(drawn_devices(BENCHES[bench]["cell"]))
    print(f"hand calculation {hand:.4g} fF, bench {figures['capacitance_vdd_ff']:.4g} fF at vdd")
    assert misses(figures, hand, leakage_ceiling_pa(bench)) == []

    # Hold the figures to the rows, then to each row moved just past its figure
    bench_rows.judge_rows(figures, spec_rows(bench))


# Hand calculation

def test_hand_calculation_of_decap_4():
    print("computing C_ox W L of uplatile__decap_4")
    assert hand_capacitance_ff(drawn_devices("uplatile__decap_4")) == pytest.approx(19.49, abs=0.01)


def test_hand_calculation_of_decap_8():
    print("computing C_ox W L of uplatile__decap_8")
    assert hand_capacitance_ff(drawn_devices("uplatile__decap_8")) == pytest.approx(54.30, abs=0.01)


def test_schematic_without_devices(tmp_path):
    print("reading the devices of a schematic that holds none")
    (tmp_path / "empty.spice").write_text(".subckt empty VGND VPWR\n.ends empty\n")
    with pytest.raises(ValueError):
        drawn_devices("empty", tmp_path)


def test_device_without_oxide():
    print("computing C_ox W L of a device with no known oxide")
    with pytest.raises(ValueError):
        hand_capacitance_ff([("nfet_g5v0d10v5", 1.0, 1.0)])


# Parser

GOOD = "decap tt: leakage_pa=5.7e-05, frequency_mhz=1, capacitance_zero_bias_ff=8.96, capacitance_vdd_ff=20.5"
GOOD_8 = "decap_8 tt: leakage_pa=5.6e-05, frequency_mhz=1, capacitance_zero_bias_ff=22.4, capacitance_vdd_ff=54.3"


def test_parser_reads_good_line():
    print("reading a well-formed line")
    figures = read_figures("Not a sign-off.\n" + GOOD + "\n", "decap", "tt")
    assert figures["capacitance_vdd_ff"] == 20.5
    assert figures["leakage_pa"] == 5.7e-05


def test_parser_keeps_benches_apart():
    print("reading each bench's line from output that holds both")
    output = GOOD + "\n" + GOOD_8 + "\n"
    assert read_figures(output, "decap", "tt")["capacitance_vdd_ff"] == 20.5
    assert read_figures(output, "decap_8", "tt")["capacitance_vdd_ff"] == 54.3


@pytest.mark.parametrize("bench, output", [
    ("decap", ""),
    ("decap", GOOD.replace("decap tt:", "decap ss:")),
    ("decap", GOOD + "\n" + GOOD),
    ("decap", GOOD.replace(", capacitance_vdd_ff=20.5", "")),
    ("decap", GOOD.replace("capacitance_vdd_ff=20.5", "capacitance_vdd_ff=20.5x")),
    ("decap", GOOD.replace("capacitance_vdd_ff=20.5", "capacitance_vdd_ff=")),
    ("decap", GOOD.replace("capacitance_vdd_ff=20.5", "capacitance_vdd_ff 20.5")),
    ("decap", GOOD.replace("leakage_pa=5.7e-05", "leakage_pa=nan")),
    ("decap_8", GOOD),
    ("decap_8", GOOD_8.replace("capacitance_zero_bias_ff=22.4", "capacitance_zero_bias_ff=22,4")),
    ("decap_8", GOOD_8.replace("leakage_pa=5.6e-05, ", "")),
], ids=["empty", "other_corner", "twice", "missing_figure", "garbled_number", "no_number", "no_equals", "nan",
        "decap_8_missing", "decap_8_garbled", "decap_8_missing_figure"])
def test_parser_refuses(bench, output):
    print(f"reading a garbled or missing figure line of bench {bench}")
    with pytest.raises(ValueError):
        read_figures(output, bench, "tt")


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
    {"capacitance_vdd_ff": HAND / 2, "capacitance_zero_bias_ff": 4.0},
    {"capacitance_vdd_ff": HAND * 2},
    {"capacitance_zero_bias_ff": ZERO_BIAS_SHARE * figures_with()["capacitance_vdd_ff"] * 1.01},
    {"capacitance_zero_bias_ff": 0.0},
    {"leakage_pa": CEILING * 1.01},
    {"leakage_pa": 0.0},
    {"leakage_pa": -1e-4},
], ids=["below_band", "above_band", "half", "double", "zero_bias_too_large", "zero_bias_none",
        "leakage_over", "leakage_zero", "leakage_negative"])
def test_limits_fail_just_past(changes):
    print(f"judging figures just past a limit: {changes}")
    assert misses(figures_with(**changes), HAND, CEILING) != []


def test_leakage_ceiling_without_row(tmp_path):
    print("reading the leakage ceiling from a configuration without the row")
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "other"\nfigure = "other.value"\nmax = 1\n')
    with pytest.raises(ValueError):
        leakage_ceiling_pa("decap_8", config)


def test_rows_missing(tmp_path):
    print("reading the decap_8 rows from a configuration without them")
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "decap_8_leakage"\nfigure = "decap_8.leakage_pa"\nmax = 1\n')
    with pytest.raises(ValueError):
        spec_rows("decap_8", config)


@pytest.mark.parametrize("row, value", [
    ({"figure": "decap_8.capacitance_vdd_ff", "min": 50.2}, 54.27),
    ({"figure": "decap_8.leakage_pa", "max": 1}, 5.6e-05),
])
def test_row_moved_just_past_fails(row, value):
    print(f"moving the bound of {row['figure']} just past {value:g}")
    figure = row["figure"].split(".", 1)[1]
    assert row_misses({figure: value}, {"row": row}) == []
    assert row_misses({figure: value}, {"row": just_past(row, value)}) != []


def test_row_without_figure_fails():
    print("judging a row whose figure the bench did not print")
    row = {"figure": "decap_8.capacitance_vdd_ff", "min": 50.2}
    assert row_misses({"leakage_pa": 5.6e-05}, {"row": row}) != []
