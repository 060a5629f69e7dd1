import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "lef.py"

ACTIV = (1, 0)
METAL1, METAL2, METAL3, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (67, 0), (134, 0)
PORTS = "RFIN RFOUT VDD VSS"

# two pieces of metal1 make the RFIN pin, and a piece of metal2 sits in a subcell
SHAPES = [
    (ACTIV, (-1.0, -2.0, 12.0, 14.0)),
    (METAL1, (0.0, 0.0, 2.0, 1.0)),
    (METAL1, (1.5, 0.0, 2.0, 3.0)),
    (METAL1, (4.0, 0.0, 6.0, 1.0)),
    (METAL3, (5.0, 5.0, 6.0, 10.0)),
    (METAL5, (0.0, 11.0, 10.0, 12.0)),
    (TOPMETAL2, (0.0, 12.5, 10.0, 13.5)),
]
CHILD = [(METAL2, (0.0, 0.0, 1.0, 1.0))]
LABELS = [
    ((8, 25), "RFIN", 0.5, 0.5),
    ((30, 25), "RFOUT", 5.5, 9.0),
    ((67, 25), "VDD", 5.0, 11.5),
    ((134, 25), "VSS", 5.0, 13.0),
]


def write_gds(path, shapes=SHAPES, labels=LABELS, name="noar_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for layer, text, x, y in labels:
        top.shapes(layout.layer(*layer)).insert(db.DText(text, x, y))
    child = layout.create_cell("via_stub")
    for layer, box in CHILD:
        child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(3.0, 3.0)))
    layout.write(str(path))
    return path


def write_netlist(path, ports=PORTS):
    first, *rest = ports.split()
    # the second line of the header is a continuation
    path.write_text(f"* test core\n.subckt noar_core {first}\n+ {' '.join(rest)}\nR1 RFIN RFOUT 50\n.ends noar_core\n")
    return path


def run(gds, lef, netlist):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(gds), str(lef), "--netlist", str(netlist)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=120,
    )


def region(*boxes):
    found = db.Region()
    for box in boxes:
        found.insert(db.Box(*(round(value * 1000) for value in box)))
    return found.merged()


def read_lef(path):
    header, pins, obstructions = {}, {}, defaultdict(db.Region)
    pin = shapes = layer = None
    for line in path.read_text().splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        key, rest = words[0], words[1:]
        if key in ("RECT", "POLYGON"):
            nm = [round(float(value) * 1000) for value in rest]
        if key == "PIN":
            pin = pins[rest[0]] = {"shapes": defaultdict(db.Region)}
        elif key in ("DIRECTION", "USE") and pin is not None:
            pin[key] = rest[0]
        elif key == "PORT":
            shapes = pin["shapes"]
        elif key == "OBS":
            shapes = obstructions
        elif key == "LAYER":
            layer = rest[0]
        elif key == "RECT":
            shapes[layer].insert(db.Box(*nm))
        elif key == "POLYGON":
            shapes[layer].insert(db.Polygon([db.Point(x, y) for x, y in zip(nm[::2], nm[1::2])]))
        elif key == "END" and rest and pin is not None:
            pin = None
        elif key == "END":
            shapes = None
        elif key in ("SIZE", "ORIGIN", "CLASS", "MACRO"):
            header[key] = " ".join(rest)
    return header, pins, obstructions


def same(found, expected):
    return (found.merged() ^ expected).is_empty()


@pytest.fixture
def written(tmp_path):
    lef = tmp_path / "lef" / "noar_core.lef"
    result = run(write_gds(tmp_path / "core.gds"), lef, write_netlist(tmp_path / "core.sp"))
    assert result.returncode == 0, result.stdout + result.stderr
    return read_lef(lef)


def test_macro(written):
    header, _, _ = written
    assert header == {"MACRO": "noar_core", "CLASS": "BLOCK", "ORIGIN": "1 2", "SIZE": "13 BY 16"}


def test_pins(written):
    _, pins, _ = written
    assert list(pins) == PORTS.split()
    expected = {
        "RFIN": ("INPUT", "SIGNAL", "Metal1", region((0, 0, 2, 1), (1.5, 0, 2, 3))),
        "RFOUT": ("OUTPUT", "SIGNAL", "Metal3", region((5, 5, 6, 10))),
        "VDD": ("INOUT", "POWER", "Metal5", region((0, 11, 10, 12))),
        "VSS": ("INOUT", "GROUND", "TopMetal2", region((0, 12.5, 10, 13.5))),
    }
    for name, (direction, use, layer, shapes) in expected.items():
        assert (pins[name]["DIRECTION"], pins[name]["USE"]) == (direction, use)
        assert list(pins[name]["shapes"]) == [layer]
        assert same(pins[name]["shapes"][layer], shapes), name


def test_obstructions(written):
    _, _, obstructions = written
    assert set(obstructions) == {"Metal1", "Metal2"}
    assert same(obstructions["Metal1"], region((4, 0, 6, 1)))
    assert same(obstructions["Metal2"], region((3, 3, 4, 4)))


def failed(result, lef, text):
    assert result.returncode != 0
    assert not lef.exists()
    assert result.stdout == ""
    assert text in result.stderr


def test_no_top_cell(tmp_path):
    lef = tmp_path / "noar_core.lef"
    result = run(write_gds(tmp_path / "core.gds", name="nokit_core"), lef, write_netlist(tmp_path / "core.sp"))
    failed(result, lef, "no top cell noar_core")


def test_port_without_label(tmp_path):
    lef = tmp_path / "noar_core.lef"
    result = run(write_gds(tmp_path / "core.gds"), lef, write_netlist(tmp_path / "core.sp", PORTS + " GAIN"))
    failed(result, lef, "GAIN")


def test_label_off_metal(tmp_path):
    lef = tmp_path / "noar_core.lef"
    labels = LABELS + [((10, 25), "VDD", 8.0, 8.0)]
    result = run(write_gds(tmp_path / "core.gds", labels=labels), lef, write_netlist(tmp_path / "core.sp"))
    failed(result, lef, "is on no Metal2")


def test_ports_share_metal(tmp_path):
    lef = tmp_path / "noar_core.lef"
    labels = LABELS + [((30, 25), "VSS", 5.5, 6.0)]
    result = run(write_gds(tmp_path / "core.gds", labels=labels), lef, write_netlist(tmp_path / "core.sp"))
    failed(result, lef, "another port")


def test_no_subcircuit(tmp_path):
    lef = tmp_path / "noar_core.lef"
    netlist = tmp_path / "other.sp"
    netlist.write_text(".subckt noar_bias VDD VSS\n.ends\n")
    failed(run(write_gds(tmp_path / "core.gds"), lef, netlist), lef, "no .subckt noar_core")


def test_missing_gds(tmp_path):
    lef = tmp_path / "noar_core.lef"
    failed(run(tmp_path / "absent.gds", lef, write_netlist(tmp_path / "core.sp")), lef, "absent.gds")
