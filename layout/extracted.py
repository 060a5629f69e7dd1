import atexit
import json
import os
import shutil
import subprocess
import sys
import tempfile
import tomllib
from collections import namedtuple
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CELL = "noar_core"
ESD_BLOCK = "noar_esd"
CONFIG = Path("signoff/noar_core.toml")
GDS = Path("build/gds/noar_core.gds")
OUTPUT = Path("build/extracted/noar_core.spice")
WORK = Path("build/extracted/no_esd")

# metal1, via1 and metal2
DIODE_WIRING = [(8, 0), (19, 0), (10, 0)]

Device = namedtuple("Device", "name nets model parameters")


class ViewError(Exception):
    pass


def statements(text):
    found = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise ViewError("a continuation line opens the netlist")
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    return found


def instance(line):
    words = line.split()
    positional = [word for word in words[1:] if "=" not in word]
    if not words[0].lower().startswith("x") or len(positional) < 2:
        raise ViewError(f"not a subcircuit instance: {line}")
    return Device(words[0], positional[:-1], positional[-1], [word for word in words[1:] if "=" in word])


def subckt(text, name):
    body, ports = None, None
    for line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports, body = [word for word in words[2:] if "=" not in word], []
        elif keyword == ".ends" and body is not None:
            return ports, body
        elif body is not None:
            body.append(line)
    raise ViewError(f"no complete .subckt {name}")


def without_instances(text, block):
    groups = []
    for raw in text.splitlines(keepends=True):
        if raw.strip().startswith("+") and groups:
            groups[-1].append(raw)
        else:
            groups.append([raw])
    kept = []
    for group in groups:
        words = [word for line in group for word in line.strip().lstrip("+").split() if "=" not in word]
        if not (len(words) > 1 and words[0].lower().startswith("x") and words[-1].lower() == block.lower()):
            kept += group
    return "".join(kept)


# each device of the block's definition, once for every instance of it in the core, on the core's nets
def flattened(core_body, block_ports, block_body):
    devices = []
    for line in core_body:
        if line.split()[0].lower().startswith("x") and instance(line).model.lower() == ESD_BLOCK:
            outer = instance(line)
            if len(outer.nets) != len(block_ports):
                raise ViewError(f"{outer.name} has {len(outer.nets)} nets, and {ESD_BLOCK} has {len(block_ports)} ports")
            nets = {port.lower(): net for port, net in zip(block_ports, outer.nets)}
            for inner in map(instance, block_body):
                mapped = [nets.get(net.lower(), f"{outer.name}_{net}") for net in inner.nets]
                devices.append(Device(f"{outer.name}_{inner.name[1:]}", mapped, inner.model, inner.parameters))
    if not devices:
        raise ViewError(f"{CELL} holds no instance of {ESD_BLOCK}")
    return devices


# the netlist follows the drawing, so a schematic diode that is not drawn is left out for LVS to report
def drawn_only(devices, models):
    left = [model.lower() for model in models]
    kept, missing = [], []
    for device in devices:
        if device.model.lower() in left:
            left.remove(device.model.lower())
            kept.append(device)
        else:
            missing.append(device)
    if left:
        raise ViewError(f"the layout holds {', '.join(left)}, which {ESD_BLOCK} lacks")
    return kept, missing


def with_devices(netlist, devices):
    lines = netlist.splitlines()
    ports, body = subckt(netlist, CELL)
    nets = {word.lower() for line in body for word in line.split()[1:] if "=" not in word} | {port.lower() for port in ports}
    for device in devices:
        unknown = [net for net in device.nets if net.lower() not in nets]
        if unknown:
            raise ViewError(f"{device.name} sits on {', '.join(unknown)}, which the extracted {CELL} lacks")
    ends = [index for index, line in enumerate(lines) if line.split()[:2] == [".ends", CELL]]
    if len(ends) != 1:
        raise ViewError(f"the extracted netlist has {len(ends)} lines '.ends {CELL}'")
    added = ["* ESD diodes, which Magic cannot extract, on the nets of their schematic instance"]
    added += [" ".join([device.name, *device.nets, device.model, *device.parameters]) for device in devices]
    return "\n".join(lines[:ends[0]] + added + lines[ends[0]:]) + "\n"


def load_kit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
    os.environ.setdefault("KLAYOUT_PATH", str(kit))
    sys.path += [str(kit / "python"), str(kit / "python/pycell4klayout-api/source/python")]
    # the kit's PCell library writes fixed file names in the temporary folder while it loads, as in noar_core.py
    tempfile.tempdir = tempfile.mkdtemp(prefix="noar_pycell_")
    atexit.register(shutil.rmtree, tempfile.tempdir, True)
    import sg13g2_pycell_lib  # noqa: F401


# the core's GDS with each ESD PCell replaced by its own metal, so Magic sees the combs and rings as wiring, and the
# models of the diodes removed
def strip_esd(gds, out):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(CELL)
    if top is None:
        raise ViewError(f"{gds} has no cell {CELL}")
    models = []
    for placed in list(top.each_inst()):
        cell = placed.cell
        if cell.is_pcell_variant() and cell.pcell_declaration().name() == "esd":
            models.append(cell.pcell_parameters_by_name()["model"])
            for layer in DIODE_WIRING:
                index = layout.layer(*layer)
                top.shapes(index).insert(db.Region(cell.begin_shapes_rec(index)).transformed(placed.trans))
            placed.delete()
    layout.cleanup()
    below = (layout.cell(index) for index in top.called_cells())
    nested = [cell.name for cell in below if cell.is_pcell_variant() and cell.pcell_declaration().name() == "esd"]
    if nested:
        raise ViewError(f"ESD PCells below the top cell of {gds}: {', '.join(nested)}")
    out.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(out), options)
    return models


def main():
    os.chdir(ROOT)
    OUTPUT.unlink(missing_ok=True)

    try:
        schematic = [Path(name) for name in tomllib.loads(CONFIG.read_text())["library"]["schematic"]]
        texts = {path: path.read_text() for path in schematic}
        core = next((path for path, text in texts.items() if f".subckt {CELL} " in text.lower()), None)
        block = next((path for path, text in texts.items() if f".subckt {ESD_BLOCK} " in text.lower()), None)
        if core is None or block is None:
            raise ViewError(f"the schematic of {CONFIG} lacks .subckt {CELL} or .subckt {ESD_BLOCK}")
        devices = flattened(subckt(texts[core], CELL)[1], *subckt(texts[block], ESD_BLOCK))

        # magic's part: the core with the diodes reduced to their metal, named after its schematic without them
        load_kit()
        models = strip_esd(GDS, WORK / f"{CELL}.gds")
        devices, missing = drawn_only(devices, models)
        plain = WORK / core.name
        plain.write_text(without_instances(texts[core], ESD_BLOCK))
        files = [str(plain if path == core else path) for path in schematic if path != block]
        config = WORK / f"{CELL}.toml"
        config.write_text(f'kind = "analog"\nkit = "ihp-sg13g2"\n\n[library]\ncells = ["{CELL}"]\n'
                          f'layout = {json.dumps(str(WORK / f"{CELL}.gds"))}\n'
                          f'schematic = [{", ".join(map(json.dumps, files))}]\n')
        # signoff's pex step writes the netlist as drawn even where it differs from the schematic (a layout fault),
        # which signoff extract refuses; the lvs check of the core's configuration judges the match
        netlist = WORK / "run/netlists" / f"{CELL}.spice"
        command = ["signoff", "run", str(config), "--only", "pex", "--out", str(WORK / "run")]
        run = subprocess.run(command, capture_output=True, text=True)
        sys.stdout.write(run.stdout)
        sys.stderr.write(run.stderr)
        if run.returncode or not netlist.is_file():
            raise ViewError(f"{' '.join(command)} exited {run.returncode} and wrote no {netlist}")
        text = with_devices(netlist.read_text(), devices)
    except (ViewError, OSError, KeyError, tomllib.TOMLDecodeError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    OUTPUT.write_text(text)
    for device in missing:
        print(f"note: {device.name} ({device.model}) is not drawn and is left out of {OUTPUT}")
    print(f"{OUTPUT}: Magic's {CELL} with its ESD diodes ({', '.join(device.model for device in devices)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
