"""PLA tile schematics"""

import concurrent.futures
import re
from pathlib import Path

import pytest

from uplatile.characterise import corners, spice
from uplatile.pla import tiles

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "pla_tests" / "keeper_geometry"

# Models that a tile may use, spelled out here so that a changed constant in the module shows
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
NARROWEST_UM = 0.42

# A keeper is weak: the least width, and a length away from the band where a 0.42 um pfet_01v8_hvt is anomalously
# strong at ss (0.4 to 0.55 um) and from 0.6 um, which stops ngspice at ss (findings R2-4 and DR-16)
KEEPER_WIDTH_UM = 0.42
KEEPER_BAND_UM = (0.4, 0.6)

# Each keeper, the tile that holds it, and the crosspoint and foot of the pull-down that it fights
KEEPERS = {
    "product": (("interplane_buffer", "XPK", "PROD"), ("and_present", "XN0"), ("precharge_column", "XN0")),
    "OR": (("or_keeper", "XPK", "SUM"), ("or_present", "XN0"), ("precharge_row", "XN0")),
}

# Keeper geometry decks: every process section of the combined models, hot and at low supply
SECTIONS = ("tt", "ss", "ff", "sf", "fs")
TEMP_C, VDD = 100.0, 1.6
RATIO_SECTIONS = ("ss", "fs")
RATIO_LIMIT = 0.25

# A keeper length in the strong band, which stops ngspice at ss, for the proof that the deck fails on an error
STRONG_KEEPER_UM = 0.5

# Every tile, the sized ones at a drive of 3 fingers
SIZED_FINGERS = 3
ALL = [tiles.name(tile) for tile in tiles.FIXED] + [tiles.name(tile, SIZED_FINGERS) for tile in tiles.SIZED]


# Helpers

def devices(text):
    """Device rows of a schematic: dicts of name, drain, gate, source, body, model, w and l."""
    rows = []
    for line in text.splitlines():
        if not line.strip() or line.startswith(("*", ".")):
            continue
        words = line.split()
        values = dict(word.split("=") for word in words[6:])
        rows.append({"name": words[0], "drain": words[1], "gate": words[2], "source": words[3], "body": words[4],
                     "model": words[5], "w": float(values["w"]), "l": float(values["l"])})
    return rows


def tile_devices(tile, fingers=None):
    return devices(tiles.schematic(tiles.name(tile, fingers)))


def device_named(tile, name):
    found = [row for row in tile_devices(tile) if row["name"] == name]
    assert len(found) == 1, f"{tile} has {len(found)} devices named {name}"
    return found[0]


# Names

@pytest.mark.parametrize("full", ALL)
def test_name_round_trips(full):
    tile, fingers = tiles.parse(full)
    print(f"{full} parses as {tile!r} with drive {fingers!r}")
    assert tiles.name(tile, fingers) == full
    assert (fingers is None) == (tile in tiles.FIXED)


@pytest.mark.parametrize("full", [
    "uplatile_pla__flip_flop",
    "uplatile_pla__output_inverter",
    "uplatile_pla__output_inverter_0",
    "uplatile_pla__output_inverter_x",
    "uplatile_pla__and_present_2",
    "uplatile__inv_2",
])
def test_parse_refuses(full):
    print(f"parsing {full}, which must be refused")
    with pytest.raises(tiles.TileError):
        tiles.parse(full)
    with pytest.raises(tiles.TileError):
        tiles.schematic(full)


@pytest.mark.parametrize("tile, fingers", [
    ("flip_flop", None),
    ("output_inverter", 0),
    ("clock_driver", -1),
    ("output_inverter", None),
    ("and_present", 2),
    ("tap", 1),
])
def test_name_refuses(tile, fingers):
    print(f"naming {tile!r} with drive {fingers!r}, which must be refused")
    with pytest.raises(tiles.TileError):
        tiles.name(tile, fingers)


# Devices

def test_narrow_device_is_refused():
    print(f"making devices of 0.41 um and {NARROWEST_UM} um")
    assert "w=0.42" in tiles.device("XN0", "Y", "A", "VGND", "nfet", NARROWEST_UM)
    with pytest.raises(tiles.TileError, match="0.41"):
        tiles.device("XN0", "Y", "A", "VGND", "nfet", 0.41)
    with pytest.raises(tiles.TileError):
        tiles.inverter("0", "A", "Y", pfet=0.41)


def test_repeated_device_names_are_refused(monkeypatch):
    # Build an output inverter that holds a second copy of its first finger
    def doubled(fingers):
        lines = tiles.inverter("0", "A", "Y", fingers) + tiles.inverter("0", "A", "Y")
        return "A Y VPWR VGND", lines, "Two fingers named alike."

    monkeypatch.setattr(tiles, "output_inverter", doubled)
    print("writing an output inverter whose first finger appears twice, which must be refused")
    with pytest.raises(tiles.TileError, match="XN00, XP00 are used twice"):
        tiles.schematic(tiles.name("output_inverter", 2))


@pytest.mark.parametrize("full", ALL)
def test_device_models_and_widths(full):
    rows = devices(tiles.schematic(full))
    print(f"{full}: {len(rows)} devices, "
          + ", ".join(sorted({f'{row["model"].split("__")[1]} {row["w"]}/{row["l"]}' for row in rows})))
    for row in rows:
        assert row["model"] in (NFET, PFET), f"{full} {row['name']}: model {row['model']}"
        assert "special_" not in row["model"]
        assert row["w"] >= NARROWEST_UM, f"{full} {row['name']}: W {row['w']} um"
        body = "VGND" if row["model"] == NFET else "VPWR"
        assert row["body"] == body, f"{full} {row['name']}: body on {row['body']}"
    names = [row["name"] for row in rows]
    assert len(names) == len(set(names))


def test_pull_ups_are_hvt():
    # Take every device whose source is VPWR, and every device named as a pfet
    print("checking that every pull-up, precharge and keeper is a pfet_01v8_hvt")
    count = 0
    for full in ALL:
        for row in devices(tiles.schematic(full)):
            if row["source"] == "VPWR" or row["drain"] == "VPWR" or row["name"].startswith("XP"):
                assert row["model"] == PFET, f"{full} {row['name']}: {row['model']}"
                count += 1
    print(f"{count} pull-up devices, all {PFET}")
    assert count > 0


@pytest.mark.parametrize("line", sorted(KEEPERS))
def test_keepers_are_weak(line):
    (tile, name, port), _, _ = KEEPERS[line]
    keeper = device_named(tile, name)
    print(f"{line} keeper {tile} {name}: {keeper['model']} W {keeper['w']} um L {keeper['l']} um")
    assert keeper["model"] == PFET
    assert (keeper["drain"], keeper["source"]) == (port, "VPWR")
    assert keeper["w"] == KEEPER_WIDTH_UM
    assert not KEEPER_BAND_UM[0] <= keeper["l"] <= KEEPER_BAND_UM[1]
    assert keeper["l"] > tiles.LENGTH


def test_only_keepers_are_long():
    # Take every device longer than the least channel: each must be a keeper
    keepers = {(tile, name) for (tile, name, _), _, _ in KEEPERS.values()}
    found = {(tiles.parse(full)[0], row["name"]) for full in ALL for row in devices(tiles.schematic(full))
             if row["l"] != tiles.LENGTH}
    print(f"devices with a long channel: {sorted(found)}")
    assert found == keepers


# Keeper geometry at every process section

def geometries():
    """Every distinct (model, W, L) of the tiles, in a fixed order."""
    found = {(row["model"], row["w"], row["l"]) for full in ALL for row in devices(tiles.schematic(full))}
    return sorted(found)


def geometry_deck(section):
    """An operating point of every tile geometry, each on, and of each keeper beside the pull-down it fights.

    Every device's drain sits at vdd/2 through a 0 V source that reads its current."""
    corner = corners.Corner(section, section, VDD, TEMP_C)
    lines = spice.header(f"Tile geometries and keeper ratios at {section}, {TEMP_C:g} C, {VDD:g} V", corner)
    lines += [f"Vpwr vpwr 0 {VDD:g}", f"Vhalf half 0 {VDD / 2:g}"]
    names = []

    # Each geometry on: an nfet with its gate at vdd, a pfet with its gate at 0 and its source at vdd
    for index, (model, width, length) in enumerate(geometries()):
        label = f"geometry{index}"
        lines.append(f"V{label} half {label}_d 0")
        if model == NFET:
            lines.append(f"X{label} {label}_d vpwr 0 0 {model} w={width:g} l={length:g}")
        else:
            lines.append(f"X{label} {label}_d 0 vpwr vpwr {model} w={width:g} l={length:g}")
        names.append(label)

    # Each keeper on, and its crosspoint in series with its foot, gates at vdd
    for line, ((tile, name, _), (cross_tile, cross_name), (foot_tile, foot_name)) in KEEPERS.items():
        keeper, cross, foot = device_named(tile, name), device_named(cross_tile, cross_name), device_named(foot_tile, foot_name)
        label = line.lower()
        lines += [f"V{label}_keeper half {label}_keeper_d 0",
                  f"X{label}_keeper {label}_keeper_d 0 vpwr vpwr {keeper['model']} w={keeper['w']:g} l={keeper['l']:g}",
                  f"V{label}_pull half {label}_pull_d 0",
                  f"X{label}_cross {label}_pull_d vpwr {label}_foot 0 {cross['model']} w={cross['w']:g} l={cross['l']:g}",
                  f"X{label}_foot {label}_foot vpwr 0 0 {foot['model']} w={foot['w']:g} l={foot['l']:g}"]
        names += [f"{label}_keeper", f"{label}_pull"]

    # Currents into each drain from the vdd/2 node
    control = [".control", "set num_threads=1", "op"]
    for label in names:
        control += [f"let {label}_current = i(v{label})", f"print {label}_current"]
    return lines + control + [".endc", ".end"], [f"{label}_current" for label in names]


def solve(section, lines, folder):
    """Run one deck and return its output, refusing any line where ngspice reports an error."""
    output = spice.run(lines, folder, f"tile geometries at {section}")
    bad = [line.strip() for line in output.splitlines() if re.search(r"error|fatal|abort", line, re.I)]
    if bad:
        raise spice.CharacterisationError(f"ngspice at {section}: {bad}")
    return output


@pytest.fixture(scope="module")
def runs():
    """({section: {name: current}} of the five sections, the error of a deck with a keeper in the strong band at ss).

    The decks run side by side, one ngspice thread each, since each spends most of its time loading the models."""
    decks = {section: geometry_deck(section) for section in SECTIONS}
    gmin = re.search(r"gmin=\S+", corners.options()).group(0)
    for lines, _ in decks.values():
        assert any(line.startswith(".option") and gmin in line for line in lines)

    # Make the same deck at ss with a keeper of L 0.5 um, which must stop ngspice
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(tiles, "KEEPER_LENGTH", STRONG_KEEPER_UM)
        strong, _ = geometry_deck("ss")

    print(f"solving {len(geometries())} tile geometries and {len(KEEPERS)} keeper fights at {', '.join(SECTIONS)}, "
          f"{TEMP_C:g} C, {VDD:g} V in {RUNS.relative_to(ROOT)}")
    with concurrent.futures.ThreadPoolExecutor(len(SECTIONS) + 1) as pool:
        jobs = {section: pool.submit(solve, section, lines, RUNS / section) for section, (lines, _) in decks.items()}
        refused = pool.submit(solve, "ss", strong, RUNS / "ss_strong_keeper")
        outputs = {section: job.result() for section, job in jobs.items()}
        error = refused.exception()
    return {section: spice.parse(outputs[section], decks[section][1], f"tile geometries at {section}")
            for section in SECTIONS}, error


def test_strong_keeper_length_is_caught(runs):
    _, error = runs
    print(f"a keeper of L {STRONG_KEEPER_UM} um at ss: {error}")
    assert isinstance(error, spice.CharacterisationError)
    assert "parameter checking" in (RUNS / "ss_strong_keeper" / "run.out").read_text()


@pytest.mark.parametrize("section", SECTIONS)
def test_every_geometry_solves(runs, section):
    values = runs[0][section]
    for index, geometry in enumerate(geometries()):
        current = values[f"geometry{index}_current"]
        print(f"{section}: {geometry[0].split('__')[1]} W {geometry[1]} L {geometry[2]}: {current * 1e6:+.3f} uA")
        # Current flows from the vdd/2 node into an nfet's drain and out of a pfet's drain
        assert current > 0 if geometry[0] == NFET else current < 0


@pytest.mark.parametrize("section", SECTIONS)
@pytest.mark.parametrize("line", sorted(KEEPERS))
def test_keeper_ratio(runs, section, line):
    values = runs[0][section]
    label = line.lower()
    keeper, pull = -values[f"{label}_keeper_current"], values[f"{label}_pull_current"]
    ratio = keeper / pull
    checked = section in RATIO_SECTIONS
    print(f"{section}: {line} keeper {keeper * 1e6:.3f} uA against pull-down {pull * 1e6:.3f} uA, ratio {ratio:.3f}"
          + (f" (must be under {RATIO_LIMIT})" if checked else " (reported)"))
    assert keeper > 0 and pull > 0
    if checked:
        assert ratio < RATIO_LIMIT


# Committed schematics

def test_committed_tiles_equal_their_generator():
    found = sorted((ROOT / "cells").glob(f"{tiles.PREFIX}*.spice"))
    print(f"comparing {len(found)} tile schematics in cells/ with uplatile.pla.tiles")
    assert found
    for path in found:
        assert path.read_text() == tiles.schematic(path.stem), f"{path.name} differs from its generator"

    # Require every fixed tile
    missing = [tile for tile in tiles.FIXED if not (ROOT / "cells" / f"{tiles.name(tile)}.spice").is_file()]
    assert missing == []
