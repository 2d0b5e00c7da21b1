"""Layer map tests against the kit"""

import os
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from uplatile.layers import LAYER

ROOT = Path(__file__).resolve().parent.parent
VENV_PYTHON = ROOT / ".venv" / "bin" / "python"

# Kit layer name of each project layer
KIT_NAMES = {
    "NWELL": "nwell.drawing",
    "NWELL_PIN": "nwell.pin",
    "NWELL_LABEL": "nwell.label",
    "PWELL_PIN": "pwell.pin",
    "PWELL_LABEL": "pwell.label",
    "DIFF": "diff.drawing",
    "TAP": "tap.drawing",
    "POLY": "poly.drawing",
    "LICON1": "licon1.drawing",
    "NPC": "npc.drawing",
    "NSDM": "nsdm.drawing",
    "PSDM": "psdm.drawing",
    "HVTP": "hvtp.drawing",
    "LI1": "li1.drawing",
    "LI1_PIN": "li1.pin",
    "LI1_LABEL": "li1.label",
    "MCON": "mcon.drawing",
    "MET1": "met1.drawing",
    "MET1_PIN": "met1.pin",
    "MET1_LABEL": "met1.label",
    "VIA": "via.drawing",
    "MET2": "met2.drawing",
    "MET2_PIN": "met2.pin",
    "MET2_LABEL": "met2.label",
    "VIA2": "via2.drawing",
    "MET3": "met3.drawing",
    "MET3_PIN": "met3.pin",
    "MET3_LABEL": "met3.label",
    "AREAID_STANDARDC": "areaid.standardc",
    "AREAID_DIODE": "areaid.diode",
    "PR_BOUNDARY": "prBoundary.boundary",
}


def kit_layers(path):
    """Return the GDS layers and datatypes given to each layer name in a KLayout layer properties file.

    The kit repeats a few names, such as 'boundary' on 235/0 and 236/0, so each name maps to a set.
    """
    found = {}
    for properties in ElementTree.parse(path).getroot().iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source or " - " not in name:
            continue

        # Read 'nwell.drawing - 64/20' and '64/20@1'
        kit_name = name.split(" - ")[0].strip()
        layer, datatype = source.split("@")[0].strip().split("/")
        found.setdefault(kit_name, set()).add((int(layer), int(datatype)))
    return found


def project_layers():
    """Return every project layer by name, aliases included."""
    return {name: (member.layer, member.datatype) for name, member in LAYER.__members__.items()}


@pytest.fixture(scope="module")
def kit():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the kit's layer list can't be read"
    path = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    assert path.is_file(), f"no kit layer properties file at {path}"
    layers = kit_layers(path)
    print(f"  read {len(layers)} layers from $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")
    return layers


# Kit layer list

def test_kit_file_read(kit):
    print("checking that the kit's layer list reads")
    assert len(kit) > len(KIT_NAMES)
    assert kit["nwell.drawing"] == {(64, 20)}


def test_missing_kit_file_fails(tmp_path):
    print("reading a kit layer file that does not exist")
    with pytest.raises(OSError):
        kit_layers(tmp_path / "nokit.lyp")


def test_garbled_kit_file_fails(tmp_path):
    print("reading a kit layer file that is not XML")
    path = tmp_path / "garbled.lyp"
    path.write_text("<layer-properties><properties><name>nwell.drawing - 64/20</name>")
    with pytest.raises(ElementTree.ParseError):
        kit_layers(path)


def test_kit_names_exist(kit):
    print("checking that each mapped kit name is in the kit's layer list")
    absent = sorted(name for name in KIT_NAMES.values() if name not in kit)
    assert not absent, f"not in the kit's layer list: {absent}"


# Project layers

def test_architecture_layers_present():
    print("checking that every layer of the architecture's table is in LAYER")
    absent = sorted(set(KIT_NAMES) - set(project_layers()))
    assert not absent, f"not in uplatile.layers.LAYER: {absent}"


def test_every_project_layer_mapped():
    print("checking that every layer of LAYER has a kit name in this test")
    unmapped = sorted(set(project_layers()) - set(KIT_NAMES))
    assert not unmapped, f"no kit name for: {unmapped}"


@pytest.mark.parametrize("name", sorted(KIT_NAMES))
def test_layer_matches_kit(kit, name):
    print(f"comparing {name} with the kit's {KIT_NAMES[name]}")
    layers = project_layers()
    assert name in layers, f"{name} is not in uplatile.layers.LAYER"
    assert KIT_NAMES[name] in kit, f"{KIT_NAMES[name]} is not in the kit's layer list"
    assert kit[KIT_NAMES[name]] == {layers[name]}, f"{name} is {layers[name]}, the kit's {KIT_NAMES[name]} {kit[KIT_NAMES[name]]}"


def test_project_layers_distinct():
    print("checking that no two project layers share GDS numbers")
    seen = {}
    for name, numbers in project_layers().items():
        assert numbers not in seen, f"{name} and {seen.get(numbers)} are both {numbers}"
        seen[numbers] = name


# Activation with the machine's PDK variable

def test_activate_with_pdk_variable():
    print("activating the project's PDK in a fresh Python with PDK=sky130A")
    program = "\n".join([
        "import os",
        "assert os.environ['PDK'] == 'sky130A'",
        "from uplatile import layers",
        "import gdsfactory as gf",
        "pdk = layers.activate()",
        "assert gf.get_active_pdk() is pdk",
        "layer = gf.get_layer('NWELL')",
        "print(pdk.name, layer.layer, layer.datatype, gf.get_cross_section('met1_rail').width)",
    ])
    environment = dict(os.environ, PDK="sky130A")
    result = subprocess.run([str(VENV_PYTHON), "-c", program], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=300)
    print(f"  {result.stdout.strip()}")
    assert result.returncode == 0, result.stderr[-2000:]
    assert result.stdout.split() == ["uplatile", "64", "20", "0.48"]
