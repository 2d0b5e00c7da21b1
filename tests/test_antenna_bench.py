"""Antenna diode testbench against the diode model"""

import math
import re
import tomllib
from pathlib import Path

import pytest

import bench_rows
from bench_rows import just_past, row_misses
from uplatile import printed

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/uplatile.toml"
LIMITS = "signoff/uplatile.limits.toml"
BENCH = "antenna"
CELL = "uplatile__antdiode_2"
FIGURES = ("leakage_pa", "capacitance_zero_bias_ff")
ROWS = ("antenna_leakage", "antenna_capacitance")

# Model card ndiode of sky130_fd_pr__diode_pw2nd_05v5
# ($PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice).
# The card's area = 1e12 puts its densities per um2 and per um, the units of Magic's area and perim.
# The kit's extracted diode_2 gives area=0.4347 perim=2.64, which is 0.69 um by 0.63 um.
# Per m2, js is 2.75e-3 A, the jss of the kit's nfet_01v8 cards.
SATURATION_A_PER_UM2 = 2.75e-15
SIDEWALL_SATURATION_A_PER_UM = 6e-16
EMISSION = 1.2928
BAND_GAP_EV = 1.05
SATURATION_EXPONENT = 2
REFERENCE_C = 30

# The card sets no ns, so ngspice gives the sidewall current an emission coefficient of 1.
SIDEWALL_EMISSION = 1.0

# Junction capacitance at the tt corner
# cj is sw_nsd_pw_cj * 1e-12 F per um2, and sw_nsd_pw_cj is 0.00135 in parameters_fet_tt.spice.
# cjsw is 3.6001e-11 * 1e-6 * sw_func_nsd_pw_cj F per um, and sw_func_nsd_pw_cj is 1 at tt.
CAPACITANCE_FF_PER_UM2 = 1.35
SIDEWALL_CAPACITANCE_FF_PER_UM = 0.036001

BOLTZMANN_EV_PER_K = 8.617333e-5
KELVIN = 273.15

# Band around the hand calculation, which a halved or doubled diode leaves
# The capacitance figure also holds the wiring from DIODE to VNB, 7% of it at tt.
BAND = (0.9, 1.2)

# Margin of decap_4's capacitance row, 18 fF against 19.49 fF by hand, which the antenna rows reuse
MARGIN = 18 / 19.49


def drawn_diode(cell=CELL, folder=ROOT / "cells"):
    """(area_um2, perimeter_um) of the diode in the cell's schematic."""
    text = (folder / f"{cell}.spice").read_text()
    area = re.search(r"sky130_fd_pr__diode_pw2nd_05v5\b.*\barea=([0-9.]+)", text)
    perimeter = re.search(r"sky130_fd_pr__diode_pw2nd_05v5\b.*\bperim=([0-9.]+)", text)
    if not area or not perimeter:
        raise ValueError(f"cells/{cell}.spice holds no sky130_fd_pr__diode_pw2nd_05v5 with area and perim")
    return float(area[1]), float(perimeter[1])


def corner(name, path=ROOT / LIMITS):
    """The corner's row of the locked specification."""
    corners = [row for row in tomllib.loads(path.read_text()).get("corner", []) if row.get("name") == name]
    if len(corners) != 1:
        raise ValueError(f"{LIMITS} has {len(corners)} corners named {name}, not one")
    return corners[0]


def gmin_siemens(path=ROOT / LIMITS):
    """The gmin that the locked specification's [spice] options set."""
    options = tomllib.loads(path.read_text()).get("spice", {}).get("options", "")
    match = re.search(r"\bgmin\s*=\s*([0-9.eE+-]+)", options)
    if not match:
        raise ValueError(f"{LIMITS} sets no gmin in [spice] options")
    return float(match[1])


def saturation_factor(temp_c, emission):
    """ngspice's saturation-current law from tref to temp_c: exp((T/Tref - 1) eg / (n vt) + xti / n ln(T/Tref))."""
    temp_k, reference_k = temp_c + KELVIN, REFERENCE_C + KELVIN
    thermal_voltage = BOLTZMANN_EV_PER_K * temp_k
    return math.exp((temp_k / reference_k - 1) * BAND_GAP_EV / (emission * thermal_voltage)
                    + SATURATION_EXPONENT / emission * math.log(temp_k / reference_k))


def junction_current_pa(area_um2, perimeter_um, temp_c):
    """js area + jsw perim of the model at temp_c, in pA."""
    bottom = SATURATION_A_PER_UM2 * area_um2 * saturation_factor(temp_c, EMISSION)
    sidewall = SIDEWALL_SATURATION_A_PER_UM * perimeter_um * saturation_factor(temp_c, SIDEWALL_EMISSION)
    return (bottom + sidewall) * 1e12


def hand_leakage_pa(area_um2, perimeter_um, temp_c, vdd, gmin):
    """Reverse current at vdd, in pA: the junction's saturation current and the gmin that ngspice places across it."""
    return junction_current_pa(area_um2, perimeter_um, temp_c) + gmin * vdd * 1e12


def hand_capacitance_ff(area_um2, perimeter_um):
    """cj area + cjsw perim of the model at the tt corner, in fF."""
    return CAPACITANCE_FF_PER_UM2 * area_um2 + SIDEWALL_CAPACITANCE_FF_PER_UM * perimeter_um


def spec_rows(path=ROOT / CONFIG):
    """{row name: row} of the specification rows on the bench's figures."""
    return bench_rows.spec_rows(BENCH, ROWS, path)


def read_figures(output, corner_name):
    """The bench's figures at one corner from what signoff sim printed."""
    return printed.read_figures(output, BENCH, corner_name, FIGURES)


def misses(figures, leakage_pa, capacitance_ff):
    """What the figures miss against the hand calculations, as sentences."""
    found = []
    for name, hand, unit in (("leakage_pa", leakage_pa, "pA"), ("capacitance_zero_bias_ff", capacitance_ff, "fF")):
        value = figures[name]
        low, high = BAND[0] * hand, BAND[1] * hand
        if not low <= value <= high:
            found.append(f"{name} is {value:.4g} {unit}, outside {low:.4g} to {high:.4g} {unit}")
    return found


def test_bench_at_typical_corner(tmp_path):
    # Run the bench on the extracted cell
    output = bench_rows.run_bench(BENCH, "tt", tmp_path)

    # Compare with the hand calculations
    figures = read_figures(output, "tt")
    area, perimeter = drawn_diode()
    typical = corner("tt")
    leakage = hand_leakage_pa(area, perimeter, typical["temp"], typical["vdd"], gmin_siemens())
    capacitance = hand_capacitance_ff(area, perimeter)
    print(f"hand calculation {leakage:.4g} pA and {capacitance:.4g} fF, "
          f"bench {figures['leakage_pa']:.4g} pA and {figures['capacitance_zero_bias_ff']:.4g} fF")
    assert misses(figures, leakage, capacitance) == []

    # Hold the figures to the rows, then to each row moved just past its figure
    bench_rows.judge_rows(figures, spec_rows())


# Hand calculations and the rows' limits

def test_limits_follow_the_hand_calculations():
    print("deriving the antenna rows' limits from the diode model")
    area, perimeter = drawn_diode()
    rows = spec_rows()
    hot = junction_current_pa(area, perimeter, corner("ss")["temp"])
    print(f"js area + jsw perim at ss is {hot:.4g} pA, cj area + cjsw perim at tt is {hand_capacitance_ff(area, perimeter):.4g} fF")
    assert rows["antenna_leakage"]["max"] == pytest.approx(hot / MARGIN, abs=0.05)
    assert rows["antenna_capacitance"]["min"] == pytest.approx(MARGIN * hand_capacitance_ff(area, perimeter), abs=0.005)


def test_saturation_factor_at_reference():
    print("scaling the saturation current from tref to tref")
    assert saturation_factor(REFERENCE_C, EMISSION) == pytest.approx(1.0)


def test_kit_diode_2_units():
    print("computing the kit's diode_2 in um units")
    assert hand_capacitance_ff(0.4347, 2.64) == pytest.approx(0.682, abs=0.001)


def test_schematic_without_diode(tmp_path):
    print("reading the diode of a schematic that holds none")
    (tmp_path / "empty.spice").write_text(".subckt empty DIODE VNB\n.ends empty\n")
    with pytest.raises(ValueError):
        drawn_diode("empty", tmp_path)


def test_limits_without_gmin(tmp_path):
    print("reading gmin from a specification without it")
    limits = tmp_path / "limits.toml"
    limits.write_text('[spice]\noptions = "reltol=1e-4"\n')
    with pytest.raises(ValueError):
        gmin_siemens(limits)


def test_unknown_corner():
    print("reading a corner that the specification does not name")
    with pytest.raises(ValueError):
        corner("ff")


# Parser

GOOD = "antenna tt: leakage_pa=0.0019873, frequency_mhz=1, capacitance_zero_bias_ff=0.93666"


def test_parser_reads_good_line():
    print("reading a well-formed line")
    figures = read_figures("Not a sign-off.\n" + GOOD + "\n", "tt")
    assert figures["leakage_pa"] == 0.0019873
    assert figures["capacitance_zero_bias_ff"] == 0.93666


@pytest.mark.parametrize("output", [
    "",
    GOOD.replace("antenna tt:", "antenna ss:"),
    GOOD + "\n" + GOOD,
    GOOD.replace("leakage_pa=0.0019873, ", ""),
    GOOD.replace(", capacitance_zero_bias_ff=0.93666", ""),
    GOOD.replace("capacitance_zero_bias_ff=0.93666", "capacitance_zero_bias_ff=0.93666x"),
    GOOD.replace("leakage_pa=0.0019873", "leakage_pa="),
    GOOD.replace("leakage_pa=0.0019873", "leakage_pa 0.0019873"),
    GOOD.replace("capacitance_zero_bias_ff=0.93666", "capacitance_zero_bias_ff=inf"),
], ids=["empty", "other_corner", "twice", "missing_leakage", "missing_capacitance", "garbled_number",
        "no_number", "no_equals", "infinite"])
def test_parser_refuses(output):
    print("reading a garbled or missing figure line")
    with pytest.raises(ValueError):
        read_figures(output, "tt")


# Limits of the comparison

HAND_LEAKAGE = 0.002
HAND_CAPACITANCE = 0.9


def figures_with(**changes):
    """Figures inside every limit, with some changed."""
    figures = {"leakage_pa": HAND_LEAKAGE, "capacitance_zero_bias_ff": HAND_CAPACITANCE}
    figures.update(changes)
    return figures


def test_limits_pass_inside():
    print("judging figures inside every limit")
    assert misses(figures_with(), HAND_LEAKAGE, HAND_CAPACITANCE) == []


@pytest.mark.parametrize("changes", [
    {"leakage_pa": BAND[0] * HAND_LEAKAGE * 0.99},
    {"leakage_pa": BAND[1] * HAND_LEAKAGE * 1.01},
    {"leakage_pa": HAND_LEAKAGE / 2},
    {"leakage_pa": HAND_LEAKAGE * 2},
    {"leakage_pa": 0.0},
    {"leakage_pa": -HAND_LEAKAGE},
    {"capacitance_zero_bias_ff": BAND[0] * HAND_CAPACITANCE * 0.99},
    {"capacitance_zero_bias_ff": BAND[1] * HAND_CAPACITANCE * 1.01},
    {"capacitance_zero_bias_ff": HAND_CAPACITANCE / 2},
    {"capacitance_zero_bias_ff": HAND_CAPACITANCE * 2},
], ids=["leakage_below_band", "leakage_above_band", "leakage_half", "leakage_double", "leakage_zero",
        "leakage_negative", "capacitance_below_band", "capacitance_above_band", "capacitance_half",
        "capacitance_double"])
def test_limits_fail_just_past(changes):
    print(f"judging figures just past a limit: {changes}")
    assert misses(figures_with(**changes), HAND_LEAKAGE, HAND_CAPACITANCE) != []


def test_rows_missing(tmp_path):
    print("reading the antenna rows from a configuration without them")
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "antenna_leakage"\nfigure = "antenna.leakage_pa"\nmax = 6.5\n')
    with pytest.raises(ValueError):
        spec_rows(config)


@pytest.mark.parametrize("row, value", [
    ({"figure": "antenna.leakage_pa", "max": 6.5}, 5.9687),
    ({"figure": "antenna.capacitance_zero_bias_ff", "min": 0.81}, 0.93666),
])
def test_row_moved_just_past_fails(row, value):
    print(f"moving the bound of {row['figure']} just past {value:g}")
    figure = row["figure"].split(".", 1)[1]
    assert row_misses({figure: value}, {"row": row}) == []
    assert row_misses({figure: value}, {"row": just_past(row, value)}) != []


def test_row_without_figure_fails():
    print("judging a row whose figure the bench did not print")
    row = {"figure": "antenna.leakage_pa", "max": 6.5}
    assert row_misses({"capacitance_zero_bias_ff": 0.93666}, {"row": row}) != []


# Liberty of the diode against the model

# Grading of the junction from the model card: mj and pb of the bottom, mjsw and php of the sidewall
GRADING = ((0.44, 0.729), (0.0009, 0.2))


def charge_over_swing_ff(area_um2, perimeter_um, vdd):
    """The mean of cj area (1 + v/pb)^-mj + cjsw perim (1 + v/php)^-mjsw over 0 to vdd of reverse bias, in fF."""
    total = 0.0
    for zero_bias, (grading, potential) in zip(hand_capacitance_parts(area_um2, perimeter_um), GRADING):
        integral = potential / (1 - grading) * ((1 + vdd / potential) ** (1 - grading) - 1)
        total += zero_bias * integral / vdd
    return total


def hand_capacitance_parts(area_um2, perimeter_um):
    return CAPACITANCE_FF_PER_UM2 * area_um2, SIDEWALL_CAPACITANCE_FF_PER_UM * perimeter_um


def liberty_diode(corner_name="tt"):
    """(capacitance in fF, leakage with DIODE high in pW) of antdiode_2 in the committed Liberty."""
    from uplatile.characterise import corners as corner_list, reader

    library = corner_list.corner(corner_name).library
    cell = reader.parse((ROOT / "views" / "lib" / f"{library}.lib").read_text()).one("cell", CELL)
    capacitance = cell.one("pin", "DIODE").number("capacitance") * 1000
    high = [group for group in cell.find("leakage_power") if group.attributes.get("when") == "DIODE"]
    if len(high) != 1:
        raise ValueError(f"{library}.lib gives {CELL} {len(high)} leakage states with DIODE high, not one")
    return capacitance, high[0].number("value") * 1000


def test_liberty_leakage_against_the_model():
    """The tt Liberty's leakage with DIODE high is vdd times the model's reverse current, within the band."""
    print("comparing the tt Liberty leakage of antdiode_2 with js area + jsw perim")
    area, perimeter = drawn_diode()
    tt = corner("tt")
    by_hand_pw = hand_leakage_pa(area, perimeter, tt["temp"], tt["vdd"], gmin_siemens()) * tt["vdd"]
    _, liberty_pw = liberty_diode()
    print(f"  Liberty {liberty_pw:.5g} pW, by hand {by_hand_pw:.5g} pW")
    assert BAND[0] <= liberty_pw / by_hand_pw <= BAND[1]


def test_liberty_capacitance_against_the_model():
    """The tt Liberty's DIODE capacitance is the junction's charge over a full swing, with the pin's wiring on top.

    The wiring of the DIODE pin to all four rails adds about a fifth, so the band is wider than the bench's.
    A halved or doubled diode still falls outside it."""
    print("comparing the tt Liberty capacitance of antdiode_2 with the model's charge over a swing")
    area, perimeter = drawn_diode()
    by_hand = charge_over_swing_ff(area, perimeter, corner("tt")["vdd"])
    liberty, _ = liberty_diode()
    print(f"  Liberty {liberty:.4g} fF, by hand {by_hand:.4g} fF")
    assert 1.0 <= liberty / by_hand <= 1.35
