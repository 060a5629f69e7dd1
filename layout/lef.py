import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CELL = "noar_core"

# gds layer number of each metal, under the name that the kit's technology LEF gives it
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
DRAWING = 0

# ports not listed are INOUT and SIGNAL (the coil pins among them)
DIRECTIONS = {"RFIN": "INPUT", "RFOUT": "OUTPUT", "EN": "INPUT", "GAIN": "INPUT", "VG1": "INPUT", "VG1D": "OUTPUT"}
USES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


def read_ports(netlist, cell=CELL):
    text = Path(netlist).read_text()
    # continuation lines
    lines = re.sub(r"\n\s*\+", " ", text).splitlines()
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = [word for word in words[2:] if "=" not in word]
            if not ports:
                raise LefError(f"{netlist}: .subckt {cell} has no ports")
            return ports
    raise LefError(f"{netlist}: no .subckt {cell}")


def load(gds, cell):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None or not top.is_top():
        raise LefError(f"{gds} has no top cell {cell}")
    if top.bbox().empty():
        raise LefError(f"{cell} in {gds} is empty")
    return layout, top


def metal_regions(layout, top):
    # every coordinate is taken to nm, the LEF's database unit
    scale = db.ICplxTrans(layout.dbu / 0.001)
    regions = {}
    for name, number in METALS.items():
        index = layout.find_layer(number, DRAWING)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.transformed(scale).merged()
    return regions, scale


def labels(layout, top, scale):
    found = []
    numbers = {number: name for name, number in METALS.items()}
    for index in layout.layer_indexes():
        metal = numbers.get(layout.get_info(index).layer)
        if metal is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            found.append((shape.text_string, metal, shape.text.transformed(scale)))
    return found


def pin_shapes(ports, found, regions):
    pins = {port: {} for port in ports}
    keys = {port.upper(): port for port in ports}
    for text, metal, label in found:
        port = keys.get(text.upper())
        if port is None:
            continue
        piece = regions[metal].interacting(db.Texts([label]))
        if piece.is_empty():
            raise LefError(f"the label {text} at ({microns(label.x)}, {microns(label.y)}) is on no {metal}")
        pins[port][metal] = pins[port].get(metal, db.Region()) + piece

    unlabelled = [port for port, shapes in pins.items() if not shapes]
    if unlabelled:
        raise LefError(f"no label on metal for the port {', '.join(unlabelled)}")

    taken = {metal: db.Region() for metal in METALS}
    for port, shapes in pins.items():
        for metal, region in shapes.items():
            if not (taken[metal] & region).is_empty():
                raise LefError(f"{port} is labelled on a piece of {metal} that another port holds")
            taken[metal] += region
    return pins, taken


def microns(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def geometry(region, indent):
    lines = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if piece.is_box():
                box = piece.bbox()
                corners = [box.left, box.bottom, box.right, box.top]
                lines.append(f"{indent}RECT {' '.join(map(microns, corners))} ;")
            else:
                points = [f"{microns(point.x)} {microns(point.y)}" for point in piece.each_point_hull()]
                lines.append(f"{indent}POLYGON {' '.join(points)} ;")
    return lines


def abstract(gds, ports, cell=CELL):
    layout, top = load(gds, cell)
    regions, scale = metal_regions(layout, top)
    pins, taken = pin_shapes(ports, labels(layout, top, scale), regions)
    box = top.bbox().transformed(scale)

    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {microns(-box.left)} {microns(-box.bottom)} ;",
        f"  FOREIGN {cell} ;",
        f"  SIZE {microns(box.width())} BY {microns(box.height())} ;",
    ]

    for port in ports:
        lines += [
            f"  PIN {port}",
            f"    DIRECTION {DIRECTIONS.get(port.upper(), 'INOUT')} ;",
            f"    USE {USES.get(port.upper(), 'SIGNAL')} ;",
            "    PORT",
        ]
        for metal in METALS:
            if metal in pins[port]:
                lines.append(f"      LAYER {metal} ;")
                lines += geometry(pins[port][metal], "        ")
        lines += ["    END", f"  END {port}"]

    # pins stay open to the router, so the obstruction is the metal that no pin holds
    lines.append("  OBS")
    for metal, region in regions.items():
        rest = region - taken[metal]
        if not rest.is_empty():
            lines.append(f"    LAYER {metal} ;")
            lines += geometry(rest, "      ")
    lines += ["  END", f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write the LEF abstract of noar_core from its GDS.")
    parser.add_argument("gds", nargs="?", type=Path, default=ROOT / "build/gds/noar_core.gds")
    parser.add_argument("lef", nargs="?", type=Path, default=ROOT / "build/lef/noar_core.lef")
    parser.add_argument("--netlist", type=Path, default=ROOT / "circuits/noar_core.sp",
                        help="SPICE file whose .subckt line gives the ports and their order")
    parser.add_argument("--cell", default=CELL)
    arguments = parser.parse_args()

    try:
        text = abstract(arguments.gds, read_ports(arguments.netlist, arguments.cell), arguments.cell)
    except (LefError, OSError, RuntimeError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    arguments.lef.parent.mkdir(parents=True, exist_ok=True)
    arguments.lef.write_text(text)
    print(f"{arguments.lef}: {len(text.splitlines())} lines")
    return 0


if __name__ == "__main__":
    sys.exit(main())
