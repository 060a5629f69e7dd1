import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "extracted.py"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"

spec = importlib.util.spec_from_file_location("extracted", SCRIPT)
extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extracted)

CORE = """* core
.subckt noar_core RFIN VDD VSS
Xesd RFIN VDD VSS noar_esd
Xinput RFIN VSS
+ VSS noar_input_stage
.ends noar_core
"""

# the block's ports in another order than the core's nets, with an inner net
BLOCK = """.subckt noar_esd SUPPLY PAD GROUND
Xup SUPPLY PAD GROUND diodevdd_2kv m=1
Xdown SUPPLY PAD middle diodevss_2kv
.ends noar_esd
"""

MAGIC = """* noar_core, extracted by Magic
.subckt noar_core RFIN VDD VSS
X0 RFIN VDD VSS VSS sg13_lv_nmos w=5u l=0.13u
Cw0 RFIN VSS 1e-15
.ends noar_core
"""


def test_block_devices_land_on_the_core_nets():
    core_body = extracted.subckt(CORE, "noar_core")[1]
    devices = extracted.flattened(core_body, *extracted.subckt(BLOCK, "noar_esd"))
    assert [device.name for device in devices] == ["Xesd_up", "Xesd_down"]
    assert devices[0].nets == ["RFIN", "VDD", "VSS"]
    assert devices[0].parameters == ["m=1"]
    assert devices[1].nets == ["RFIN", "VDD", "Xesd_middle"]
    assert devices[1].model == "diodevss_2kv"


def test_project_circuits_give_both_diodes_between_rfin_and_the_rails():
    core = (ROOT / "circuits/noar_core.sp").read_text()
    block = (ROOT / "circuits/noar_esd.sp").read_text()
    devices = extracted.flattened(extracted.subckt(core, "noar_core")[1], *extracted.subckt(block, "noar_esd"))
    assert sorted(device.model for device in devices) == ["diodevdd_2kv", "diodevss_2kv"]
    assert all(device.nets == ["VDD", "RFIN", "VSS"] for device in devices)


def test_a_core_without_the_block_fails():
    body = extracted.subckt(CORE.replace("Xesd RFIN VDD VSS noar_esd\n", ""), "noar_core")[1]
    with pytest.raises(extracted.ViewError, match="no instance"):
        extracted.flattened(body, *extracted.subckt(BLOCK, "noar_esd"))


def test_an_instance_with_too_few_nets_fails():
    body = extracted.subckt(CORE.replace("Xesd RFIN VDD VSS", "Xesd RFIN VDD"), "noar_core")[1]
    with pytest.raises(extracted.ViewError, match="2 nets"):
        extracted.flattened(body, *extracted.subckt(BLOCK, "noar_esd"))


def test_an_undrawn_diode_is_left_out_and_an_unknown_one_fails():
    devices = extracted.flattened(extracted.subckt(CORE, "noar_core")[1], *extracted.subckt(BLOCK, "noar_esd"))
    kept, missing = extracted.drawn_only(devices, ["diodevdd_2kv"])
    assert [device.name for device in kept] == ["Xesd_up"]
    assert [device.name for device in missing] == ["Xesd_down"]
    with pytest.raises(extracted.ViewError, match="diodevdd_4kv"):
        extracted.drawn_only(devices, ["diodevdd_2kv", "diodevdd_4kv"])


def test_the_block_instance_and_its_continuation_are_dropped():
    text = CORE.replace("Xesd RFIN VDD VSS noar_esd\n", "Xesd RFIN VDD\n+ VSS noar_esd\n")
    plain = extracted.without_instances(text, "noar_esd")
    assert "noar_esd" not in plain
    assert "+ VSS noar_input_stage" in plain
    assert plain.count("\n") == text.count("\n") - 2


def test_devices_go_inside_the_extracted_subcircuit():
    device = extracted.Device("Xesd_up", ["VDD", "RFIN", "VSS"], "diodevdd_2kv", [])
    lines = extracted.with_devices(MAGIC, [device]).splitlines()
    assert lines[-2] == "Xesd_up VDD RFIN VSS diodevdd_2kv"
    assert lines[-1] == ".ends noar_core"
    assert lines[:4] == MAGIC.splitlines()[:4]


def test_a_netlist_without_its_end_or_with_another_net_fails():
    device = extracted.Device("Xesd_up", ["VDD", "RFIN", "VSS"], "diodevdd_2kv", [])
    with pytest.raises(extracted.ViewError, match=".subckt noar_core"):
        extracted.with_devices(MAGIC.replace(".ends noar_core\n", ""), [device])
    stray = extracted.Device("Xesd_up", ["VDD", "PAD", "VSS"], "diodevdd_2kv", [])
    with pytest.raises(extracted.ViewError, match="PAD"):
        extracted.with_devices(MAGIC, [stray])


def test_a_leading_continuation_fails():
    with pytest.raises(extracted.ViewError):
        extracted.statements("+ VSS noar_esd\n")


STRIP = """
import sys
from pathlib import Path
import klayout.db as db
sys.path.insert(0, {folder!r})
import extracted
extracted.load_kit()
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("noar_core")
diode = layout.create_cell("esd", "SG13_dev", {{"model": "diodevss_2kv"}})
top.insert(db.CellInstArray(diode.cell_index(), db.Trans(db.Trans.R90, 50000, 0)))
top.shapes(layout.layer(30, 0)).insert(db.Box(0, 0, 1000, 1000))
layout.write({source!r})
print(extracted.strip_esd(Path({source!r}), Path({out!r})))
"""


@pytest.mark.skipif(not KIT.is_dir(), reason="the kit's klayout library is missing")
def test_a_diode_becomes_its_metal(tmp_path):
    source, out = tmp_path / "drawn.gds", tmp_path / "plain.gds"
    script = STRIP.format(folder=str(SCRIPT.parent), source=str(source), out=str(out))
    run = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip().splitlines()[-1] == "['diodevss_2kv']"

    layout = db.Layout()
    layout.read(str(out))
    top = layout.cell("noar_core")
    assert list(top.each_inst()) == []

    def area(layer):
        index = layout.find_layer(*layer)
        return 0 if index is None else db.Region(top.begin_shapes_rec(index)).merged().area() * 1e-6

    # the diode's body is 9.72 um by 37.05 um and its metal1 covers most of it
    assert 200 < area((8, 0)) < 9.72 * 37.05
    assert area((10, 0)) > 100
    assert area((1, 0)) == 0 and area((99, 30)) == 0
    assert area((30, 0)) == pytest.approx(1.0)
