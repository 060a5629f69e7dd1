import argparse
import itertools
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import noise, transient
from .raw import RawError, find_plot, read_raw, require_stop

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "model.sp"
OSDI = ROOT / "build" / "model" / "noar_lna.osdi"
COILS = ROOT / "circuits" / "noar_lna.sp"

CENTRE = 2.44e9
SWEEP_STOP = 2.6e9
TRAN_STOP = 120e-9

# every coil of the specification: Q = 10 at 2.4 GHz
Q_COIL = 10.0
F_Q = 2.4e9

# the polynomial terms of m1, m2 and the switch come from dc sweeps about their operating points, over +-40 mV in
# 5 mV steps; the fit runs to the fifth order so that the terms above the third do not leak into the third
GRID_SPAN = 40e-3
GRID_STEP = 5e-3
GRID_ORDER = 5
SWEEP_RELTOL = 1e-7
SWEEP_VNTOL = 1e-10

# the voltages of each device's polynomial: vgs, vds and vbs for m1 and m2, and vds alone for the switch, whose
# gate is held high and whose source and bulk are ground; a term is named by its voltages, m2_gdb for vgs vds vbs
VARIABLES = {"m1": "gdb", "m2": "gdb", "switch": "d"}

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?[a-z]*")

# model node of each core pin; every other net of the core is taken as ground at rf
PINS = {"rfin": "rfin", "l1a": "l1a", "l1b": "x", "ld": "ld", "rfout": "rfout"}
CAPACITORS = {
    ("g2", "plate"): "cblock",
    ("rfin", None): "c1",
    ("g1", None): "cg1",
    ("x", None): "c3",
    ("l1a", "g2"): "c4",
    ("ld", "rfout"): "c2",
    ("ld", None): "c5",
}
RESISTORS = {("g1", None): "rg1", ("g2", None): "rg2", ("plate", "switch"): "rshunt", ("switch", None): "rbleed",
             ("ld", None): "rdamp"}
RESISTOR_MODELS = ("rppd", "rhigh")

# the kit's esd diodes, pins vdd, pad and vss, and the rail each one goes to in the model
DIODES = {"diodevdd_2kv": "vdd", "diodevss_2kv": "vss"}
DIODE_PINS = ["vdd", "rfin", "vss"]

WIRING = {
    ("rfin", None): "w_rfin",
    ("g1", None): "w_g1",
    ("l1a", None): "w_l1a",
    ("x", None): "w_x",
    ("g2", None): "w_g2",
    ("ld", None): "w_ld",
    ("rfout", None): "w_rfout",
    ("rfin", "g1"): "w_rfin_g1",
    ("rfin", "l1a"): "w_rfin_l1a",
    ("g1", "l1a"): "w_g1_l1a",
    ("l1a", "g2"): "w_l1a_g2",
    ("x", "g2"): "w_x_g2",
    ("x", "ld"): "w_x_ld",
    ("g2", "ld"): "w_g2_ld",
    ("ld", "rfout"): "w_ld_rfout",
    ("plate", None): "w_plate",
    ("switch", None): "w_switch",
    ("g2", "plate"): "w_g2_plate",
    ("plate", "switch"): "w_plate_switch",
}
ORDER = ["rfin", "g1", "l1a", "x", "g2", "plate", "switch", "ld", "rfout"]

# gain pin of the bench in each mode, and the model's gain parameter
MODES = {"full": 1, "low": 0}

# low-gain tones are 10 dB above full gain's, to lift their IM3 off the transient's floor
LOWGAIN_TONE_DB = 10.0

# the tones' spacing, where the second order terms of m1 and m2 mix back into the band through vg2's feed
SPACING = transient.TONES[1] - transient.TONES[0]

# records of each run, read by noar.records and noar.plots
BAND_COLUMNS = [
    "frequency_hz",
    "s21_transistors_db",
    "s21_model_db",
    "s11_transistors_db",
    "s11_model_db",
    "nf_transistors_db",
    "nf_model_db",
]
TONE_COLUMNS = ["pin_dbm", "pfund_dbm", "pim3_dbm", "iip3_dbm"]


class ModelError(ValueError):
    pass


def spice_number(text):
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise ModelError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def pair(a, b):
    if a is None or (b is not None and ORDER.index(b) < ORDER.index(a)):
        a, b = b, a
    return (a, b)


def subcircuits(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = cells[words[1].lower()] = {"ports": [w.lower() for w in words[2:] if "=" not in w], "lines": []}
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(words)
    return cells


def element(words):
    nodes, parameters = [], {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
        else:
            nodes.append(word.lower())
    return nodes, parameters


def find_device(cell, drain, source):
    found = []
    for words in cell["lines"]:
        nodes, parameters = element(words)
        if words[0][0] in "xX" and nodes[-1] == "sg13_lv_nmos" and {nodes[0], nodes[2]} == {drain, source}:
            found.append((nodes, parameters))
    if len(found) != 1:
        raise ModelError(f"{len(found)} devices between {drain} and {source}, expected one")
    return found[0]


def gate_net(core, drain, source):
    gates = {nodes[1] for nodes, _ in fingers(core, drain, source)}
    if len(gates) != 1:
        raise ModelError(f"devices between {drain} and {source} have gates {sorted(gates)}")
    return gates.pop()


def fingers(core, drain, source):
    found = []
    for words in core["lines"]:
        nodes, parameters = element(words)
        if words[0][0] in "xX" and nodes[-1].startswith("sg13_") and {nodes[0], nodes[2]} == {drain, source}:
            found.append((nodes, parameters))
    if not found:
        raise ModelError(f"no device between {drain} and {source} in the core")
    return found


def terminals(words):
    kind = words[0][0].lower()
    nodes, _ = element(words)
    return nodes[:-1] if kind == "x" else nodes[:2]


def step_nets(core, nets):
    """The gain step's plate (behind the block capacitor from g2), its switch net and the switch's gate."""
    g2 = next(net for net, name in nets.items() if name == "g2")
    plates = []
    for words in core["lines"]:
        nodes, _ = element(words)
        ends = terminals(words)
        if words[0][0] in "xX" and nodes[-1] == "cap_cmim" and g2 in ends[:2]:
            far = ends[1] if ends[0] == g2 else ends[0]
            if far not in nets and far not in core["ports"]:
                plates.append(far)
    if len(plates) != 1:
        raise ModelError(f"{len(plates)} capacitors from g2 to nets outside the model, expected the step's block")
    plate = plates[0]

    switches = set()
    for words in core["lines"]:
        nodes, _ = element(words)
        if words[0][0] in "xX" and nodes[-1] == "rppd" and plate in nodes[:2]:
            switches.add(nodes[1] if nodes[0] == plate else nodes[0])
    if len(switches) != 1 or switches & (set(nets) | set(core["ports"])):
        raise ModelError(f"the step's shunt from {plate} reaches {sorted(switches)}, expected one switch net")
    switch = switches.pop()

    gates = {nodes[1] for nodes, _ in fingers(core, switch, "vss")}
    if len(gates) != 1:
        raise ModelError(f"the step's switch has gates {sorted(gates)}")
    return {"plate": plate, "switch": switch, "gate": gates.pop()}


def feed_net(core, nets):
    """The bias net behind rg2, the far end of the one resistor from g2 to a net outside the model."""
    g2 = next(net for net, name in nets.items() if name == "g2")
    found = set()
    for words in core["lines"]:
        nodes, _ = element(words)
        if words[0][0] in "xX" and nodes[-1] in RESISTOR_MODELS and g2 in nodes[:2]:
            far = nodes[1] if nodes[0] == g2 else nodes[0]
            if far not in nets and far not in ("vss", "vdd"):
                found.add(far)
    if len(found) != 1:
        raise ModelError(f"resistors from g2 reach bias nets {sorted(found)}, expected one")
    return found.pop()


def core_parts(core):
    missing = set(PINS) - set(core["ports"])
    if missing:
        raise ModelError(f"core has no pin {', '.join(sorted(missing))}")
    nets = dict(PINS)
    nets[gate_net(core, "l1a", "rfin")] = "g1"
    nets[gate_net(core, "ld", "l1b")] = "g2"
    step = step_nets(core, nets)
    nets[step["plate"]] = "plate"
    nets[step["switch"]] = "switch"
    devices = {"m1": ("l1a", "rfin"), "m2": ("ld", "l1b"), "switch": (step["switch"], "vss")}

    capacitors, resistors, diodes, wiring, lumped = [], [], [], {}, []
    for words in core["lines"]:
        kind = words[0][0].lower()
        nodes, parameters = element(words)
        if kind == "c":
            a, b = nets.get(nodes[0]), nets.get(nodes[1])
            if a is None and b is None:
                continue
            key = pair(a, b)
            value = spice_number(nodes[2])
            if key not in WIRING:
                # a coupling the model does not carry goes to ground at both ends
                lumped.append((key, value))
                for end in key:
                    wiring[(end, None)] = wiring.get((end, None), 0.0) + value
                continue
            wiring[key] = wiring.get(key, 0.0) + value
            continue

        model = nodes[-1] if kind == "x" else ""
        ends = nodes[:-1] if kind == "x" else nodes[:2]
        touched = [nets.get(node) for node in ends]
        if not any(touched):
            continue
        key = pair(touched[0], touched[1]) if len(touched) >= 2 else None
        if model == "cap_cmim" and key in CAPACITORS:
            capacitors.append((CAPACITORS[key], parameters))
        elif model in RESISTOR_MODELS and key in RESISTORS:
            resistors.append((RESISTORS[key], model, parameters, tuple(touched[:2])))
        elif model in DIODES and ends == DIODE_PINS:
            diodes.append((DIODES[model], model, parameters))
        elif not (model.startswith("sg13_") and {nodes[0], nodes[2]} in [set(terminals) for terminals in devices.values()]):
            raise ModelError(f"{words[0]} on {' '.join(ends)} has no place in the model")

    for name in ("c1", "cg1", "c3", "c4", "c2", "c5", "cblock"):
        if name not in [capacitor for capacitor, _ in capacitors]:
            raise ModelError(f"the core holds no capacitor for {name}")
    found = [resistor for resistor, _, _, _ in resistors]
    for name in ("rg1", "rg2", "rshunt", "rbleed", "rdamp"):
        if found.count(name) != 1:
            raise ModelError(f"the core holds {found.count(name)} resistors for {name}, expected one")
    return {"nets": nets, "capacitors": capacitors, "resistors": resistors, "diodes": diodes, "wiring": wiring,
            "lumped": lumped, "switch_gate": step["gate"], "feed": feed_net(core, nets)}


def pad_capacitance(text):
    """The bench's pad at rfin (its Cpad line), or 0 where the deck has none."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == "cpad":
            if len(words) != 4 or [word.lower() for word in words[1:3]] != ["rfin", "0"]:
                raise ModelError(f"'{line.strip()}' is not a pad from rfin to ground")
            found.append(spice_number(words[3]))
    if len(found) > 1:
        raise ModelError(f"{len(found)} pad lines in the deck, expected one")
    return found[0] if found else 0.0


def diode_parameters(rail, admittance, omega):
    """A diode's admittance at rfin as its junction capacitance in series with its resistance."""
    if admittance == 0:
        return {f"c_esd_{rail}": 0.0}
    impedance = 1 / admittance
    if impedance.real <= 0 or impedance.imag >= 0:
        raise ModelError(f"the {rail} diode's impedance {impedance:.4g} ohm is no resistance in series with a capacitance")
    return {f"c_esd_{rail}": -1 / (omega * impedance.imag), f"r_esd_{rail}": impedance.real}


def coil_values(text):
    values = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".param":
            for word in words[1:]:
                key, _, value = word.partition("=")
                values[key.lower()] = value
    try:
        return {name: spice_number(values[f"noar_{key}"]) for name, key in (("ls", "ls"), ("l1", "l1"), ("ldrain", "ld"))}
    except KeyError as error:
        raise ModelError(f"no coil value {error} in the netlist") from error


# the layout draws one device a finger, as the extraction counts it, and the kit's fringe capacitance is
# a device's own, so the schematic's device is simulated as its fingers; pre_layout=0 because the wiring
# comes from the extracted netlist
def split_device(nodes, parameters):
    count = int(round(spice_number(parameters.get("ng", "1"))))
    per = {key: spice_number(parameters[key]) / count for key in ("w", "as", "ad", "ps", "pd") if key in parameters}
    sizes = " ".join(f"{key}={value:.6g}" for key, value in per.items())
    return f"{nodes[-1]} {sizes} l={parameters['l']} ng=1 m={count} pre_layout=0"


# block deck: each device driven at one terminal at a time, and once more for its drain noise
def device_lines(name, instance, bias):
    lines = []
    for drive in ("g", "d", "s"):
        prefix = f"{name}_{drive}"
        lines.append(f"X{prefix} {prefix}_d {prefix}_g {prefix}_s 0 {instance}")
        for terminal in ("d", "g", "s"):
            ac = " ac 1" if terminal == drive else ""
            lines.append(f"V{prefix}_{terminal} {prefix}_{terminal} 0 dc {bias[terminal]:.9g}{ac}")

    # drain noise current through a zero-impedance sense
    prefix = f"{name}_n"
    lines.append(f"X{prefix} {prefix}_d {prefix}_g {prefix}_s 0 {instance}")
    for terminal in ("d", "g", "s"):
        ac = " ac 1" if terminal == "g" else ""
        lines.append(f"V{prefix}_{terminal} {prefix}_{terminal} 0 dc {bias[terminal]:.9g}{ac}")
    lines.append(f"H{prefix} {prefix}_sense 0 V{prefix}_d 1")
    return lines


def term_names(variables):
    """The second and third order terms in the given voltages, as exponent tuples and names."""
    terms = {}
    for order in (2, 3):
        for combination in itertools.combinations_with_replacement(variables, order):
            terms[tuple(combination.count(variable) for variable in variables)] = "".join(combination)
    return terms


def grid_lines(name, instance, bias, variables, span=GRID_SPAN, step=GRID_STEP):
    """The device about its bias, and the dc sweep that moves it over the grid of its polynomial.

    The gate and drain are swept, and for vbs each copy of the device holds its source at its own step."""
    prefix = f"{name}_p"
    points = int(round(span / step))
    offsets = [step * index for index in range(-points, points + 1)] if "b" in variables else [0.0]
    swept = ("g", "d") if "g" in variables else ("d",)
    lines = [f"V{prefix}_{terminal} {prefix}_{terminal} 0 dc {bias.get(terminal, 0.0):.9g}" for terminal in "gd"]
    for index, offset in enumerate(offsets):
        copy = f"{prefix}{index}"
        lines.append(f"X{copy} {copy}_d {prefix}_g {copy}_s 0 {instance}")
        lines.append(f"V{copy}_i {prefix}_d {copy}_d dc 0")
        lines.append(f"V{copy}_s {copy}_s 0 dc {bias.get('s', 0.0) + offset:.9g}")
    sweep = " ".join(
        f"V{prefix}_{terminal} {bias.get(terminal, 0.0) - span:.9g} {bias.get(terminal, 0.0) + span + step / 2:.9g} {step:.9g}"
        for terminal in swept
    )
    vectors = sweep_vectors(prefix, len(offsets))
    return lines, [f"dc {sweep}", f"write devices_{name}_dc.raw " + " ".join(vectors)], len(offsets)


def sweep_vectors(prefix, copies):
    """The vectors of one device's sweep: its gate and drain, and each copy's current and source."""
    vectors = [f"v({prefix}_g)", f"v({prefix}_d)"]
    for index in range(copies):
        vectors += [f"i(v{prefix}{index}_i)", f"v({prefix}{index}_s)"]
    return vectors


def polynomial_terms(voltages, current, order=GRID_ORDER, span=GRID_SPAN):
    """Coefficients of the second and third order terms of a drain current in the given voltages.

    voltages maps g, d and b to the departures of vgs, vds and vbs from the operating point; the fit runs to the
    given order by least squares, so that the higher terms do not bias the lower ones."""
    variables = "".join(voltages)
    current = np.real(np.asarray(current, dtype=complex)).ravel()
    if not np.all(np.isfinite(current)):
        raise ModelError("the sweep's current is not finite")
    columns = []
    for variable in variables:
        values = np.real(np.asarray(voltages[variable], dtype=complex)).ravel()
        if values.shape != current.shape:
            raise ModelError("the sweep's voltages and current differ in length")
        if values.min() > -span / 2 or values.max() < span / 2:
            raise ModelError(f"v{variable}s covers {values.min():.3g} to {values.max():.3g} V, short of +-{span / 2:.3g} V")
        columns.append(values)

    exponents = [powers for powers in itertools.product(range(order + 1), repeat=len(variables)) if sum(powers) <= order]
    if current.size < 2 * len(exponents):
        raise ModelError(f"{current.size} sweep points for {len(exponents)} polynomial terms")
    matrix = np.column_stack([np.prod([values**power for values, power in zip(columns, powers)], axis=0)
                              for powers in exponents])
    coefficients, *_ = np.linalg.lstsq(matrix, current, rcond=None)
    found = dict(zip(exponents, coefficients))
    return {name: float(found[powers]) for powers, name in term_names(variables).items()}


def sweep_terms(raw, name, bias, copies):
    """The polynomial terms of one device's dc sweep, named as the model's parameters."""
    prefix = f"{name}_p"
    plot = find_plot(raw, *sweep_vectors(prefix, copies))

    def vector(key):
        return np.real(plot.vector(key))

    gate, drain = vector(f"v({prefix}_g)"), vector(f"v({prefix}_d)")
    source = np.concatenate([vector(f"v({prefix}{index}_s)") for index in range(copies)])
    gate, drain = np.tile(gate, copies), np.tile(drain, copies)
    current = np.concatenate([vector(f"i(v{prefix}{index}_i)") for index in range(copies)])
    departures = {
        "g": gate - source - (bias.get("g", 0.0) - bias.get("s", 0.0)),
        "d": drain - source - (bias.get("d", 0.0) - bias.get("s", 0.0)),
        "b": bias.get("s", 0.0) - source,
    }
    terms = polynomial_terms({variable: departures[variable] for variable in VARIABLES[name]}, current)
    return {f"{name}_{term}": value for term, value in terms.items()}


def device_parameters(y, omega):
    # y[(i, j)]: current into terminal i for one volt at terminal j, the others held
    gm = y[("d", "g")].real
    gds = y[("d", "d")].real
    parameters = {"gm": gm, "gmb": -y[("d", "s")].real - gm - gds, "gds": gds}
    for terminal in "gds":
        for drive in "gds":
            parameters[f"c{terminal}{drive}"] = y[(terminal, drive)].imag / omega
    return parameters


def check_log(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no ngspice log")
    for line in path.read_text(errors="replace").splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise ModelError(f"{path.name}: {line.strip()}")


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"ngspice exited {result.returncode} on {deck.name}")
    check_log(log)
    if result.stderr.strip() and re.search(r"\berror\b", result.stderr, re.IGNORECASE):
        raise ModelError(f"{deck.name}: {result.stderr.strip().splitlines()[0]}")


def bench_text(header, includes, prefix="model", dut=None, control=(), tone=None, gain=1, probe=False, two_tone=False):
    """The bench deck with the model, where dut is given, in place of Xdut and of the pad, which it carries as cpad."""
    lines = BENCH.read_text().replace("write model_", f"write {prefix}_").splitlines()
    settings = {".param tone": tone, ".param gain_high": gain}
    body = [f".include {path}" for path in [header] + list(includes)]
    out = [lines[0]] + body
    probed = 0
    for line in lines[1:]:
        first = line.split()[0].lower() if line.split() else ""
        if dut is not None and first == "xdut":
            out.extend(dut)
            continue
        if dut is not None and first == "cpad":
            continue
        setting = next((key for key in settings if line.startswith(key + " ")), None)
        if setting and settings[setting] is not None:
            line = f"{setting} = {settings[setting]}"

        # the transistor runs also record m1's drain, whose im3 is m1's share of the distortion
        if probe and line == "save v(source) v(rfout)":
            line, probed = line + " v(xdut.l1a)", probed + 1
        elif probe and line == f"write {prefix}_tran.raw time vsrc vout":
            out.append("let vl1a = v(xdut.l1a)")
            line, probed = line + " vl1a", probed + 1
        out.append(line)
        if line.strip().lower() == ".control":
            out.extend(control)
            if two_tone:
                out.append("set two_tone")
    if probe and probed != 2:
        raise ModelError(f"{BENCH.name}: no save and write lines for the probe at l1a")
    return "\n".join(out) + "\n"


def bench_tone(tone):
    """The full-gain tone of a run, and the low-gain tone 10 dB above it."""
    if tone is None:
        for line in BENCH.read_text().splitlines():
            words = line.replace("=", " = ").split()
            if words[:2] == [".param", "tone"]:
                tone = words[3]
                break
        else:
            raise ModelError(f"{BENCH.name}: no tone parameter")
    return {"full": tone, "low": f"{spice_number(tone) * 10 ** (LOWGAIN_TONE_DB / 20):.6g}"}


def feed_netlist(text, net, cell="noar_core"):
    """The netlist with a 1 A ac current into one of the cell's nets."""
    out, placed = [], 0
    for line in text.splitlines():
        out.append(line)
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            out.append(f"Ifeed 0 {net} dc 0 ac 1")
            placed += 1
    if placed != 1:
        raise ModelError(f"{placed} subcircuits {cell} in the netlist, expected one")
    return "\n".join(out) + "\n"


def feed_text(header, includes, feed, gate):
    """The bench with the transistors in full gain, driven only by the current into the feed net at the spacing."""
    lines = BENCH.read_text().splitlines()
    end = next((index for index, line in enumerate(lines) if line.strip().lower() == ".control"), None)
    if end is None:
        raise ModelError(f"{BENCH.name}: no control section")
    sources = [line.split()[0] for line in lines[1:end]
               if line[:1].lower() in ("v", "i") and " ac " in f" {line.lower()} "]
    body = [f".include {path}" for path in [header] + list(includes)]
    control = [".control", "set num_threads=1", "op"]
    control += [f"alter {source} acmag=0" for source in sources]
    control += [f"ac lin 1 {SPACING:g} {SPACING:g}", f"write feed_ac.raw v(xdut.xcore.{feed}) v(xdut.xcore.{gate})",
                ".endc", ".end"]
    return "\n".join([lines[0]] + body + lines[1:end] + control) + "\n"


def feed_parameters(feed, gate, rg2, omega):
    """The bias side of the feed net as a resistance and a capacitance, from its voltage and g2's for 1 A into it.

    rg2 carries (feed - gate) / rg2 of the ampere to g2, and the bias side the rest."""
    if feed == 0:
        raise ModelError("no voltage at the feed net")
    admittance = (1 - (feed - gate) / rg2) / feed
    if admittance.real <= 0 or admittance.imag < 0:
        raise ModelError(f"the feed's admittance {admittance:.4g} S is no resistance beside a capacitance")
    return {"r_vg2": 1 / admittance.real, "c_vg2": admittance.imag / omega}


def bench_results(folder, prefix, two_tone=False):
    op = find_plot(read_raw(folder / f"{prefix}_op.raw"), "rfout")
    ac = find_plot(read_raw(folder / f"{prefix}_ac.raw"), "source", "port1", "rfout", scale="frequency")
    frequency = np.real(ac.scale_vector)
    require_stop(frequency, SWEEP_STOP)
    s21 = 2 * ac.vector("rfout") / ac.vector("source")
    s11 = 2 * ac.vector("port1") / ac.vector("source") - 1

    spectrum_frequency, inoise = noise.noise_spectrum(read_raw(folder / f"{prefix}_noise.raw"))
    require_stop(spectrum_frequency, SWEEP_STOP)
    if not np.allclose(spectrum_frequency, frequency):
        raise RawError("noise and ac sweeps differ")

    results = {
        "op": op,
        "frequency": frequency,
        "s21": s21,
        "s11": s11,
        "nf_db": 10 * np.log10(noise.noise_factor(inoise)),
    }
    if not two_tone:
        return results

    tran = find_plot(read_raw(folder / f"{prefix}_tran.raw"), "vsrc", "vout", scale="time")
    time = tran.scale_vector
    require_stop(time, TRAN_STOP)
    levels = transient.two_tone_levels(time, tran.vector("vsrc"), tran.vector("vout"))
    results.update(iip3_dbm=levels["iip3_dbm"], tones=levels)
    if tran.has("vl1a"):
        results["iip3_l1a_dbm"] = transient.two_tone_levels(time, tran.vector("vsrc"), tran.vector("vl1a"))["iip3_dbm"]
    return results


def at_centre(values, frequency):
    index = int(np.argmin(np.abs(frequency - CENTRE)))
    if abs(frequency[index] - CENTRE) > 1e6:
        raise RawError(f"no point at {CENTRE:g} Hz")
    return values[index]


def db20(value):
    return 20 * math.log10(abs(value))


# the switch in each mode: drain driven at its bias, gate where the transistor run of that mode holds it
def switch_lines(instance, bias):
    lines = []
    for mode, terminals in bias.items():
        prefix = f"switch_{mode}"
        lines.append(f"X{prefix} {prefix}_d {prefix}_g 0 0 {instance}")
        lines.append(f"V{prefix}_d {prefix}_d 0 dc {terminals['d']:.9g} ac 1")
        lines.append(f"V{prefix}_g {prefix}_g 0 dc {terminals['g']:.9g}")
    return lines


def block_parameters(folder, header, cells, core, bias):
    omega = 2 * math.pi * CENTRE
    schematic = {
        "m1": find_device(cells["noar_input_stage"], "l1a", "rfin"),
        "m2": find_device(cells["noar_gain_stage"], "ld", "l1b"),
        "switch": find_device(cells["noar_gain_step"], "switch", "vss"),
    }
    instances = {name: split_device(*device) for name, device in schematic.items()}
    devices = ("m1", "m2")

    lines = [f".include {header}"]
    for name in devices:
        lines += device_lines(name, instances[name], bias[name])
    lines += switch_lines(instances["switch"], bias["switch"])

    # each device's sweep about its operating point, the switch's with its gate high as in low gain
    grid_bias = {"m1": bias["m1"], "m2": bias["m2"], "switch": bias["switch"]["low"]}
    sweeps, copies = [], {}
    for name, variables in VARIABLES.items():
        instance_lines, commands, copies[name] = grid_lines(name, instances[name], grid_bias[name], variables)
        lines += instance_lines
        sweeps += commands

    # each esd diode with its pad at rfin's operating voltage and its vdd pin at the supply's
    for index, (_, kind, parameters) in enumerate(core["diodes"]):
        sizes = " ".join(f"{key}={value}" for key, value in parameters.items())
        lines.append(f"Xesd{index} esd{index}_vdd esd{index}_pad 0 {kind} {sizes}".rstrip())
        lines.append(f"Vesd{index}_vdd esd{index}_vdd 0 dc {bias['esd']['vdd']:.9g}")
        lines.append(f"Vesd{index}_pad esd{index}_pad 0 dc {bias['esd']['pad']:.9g} ac 1")

    # the core's kit capacitors and resistors, each on its own at the corner
    for index, (_, parameters) in enumerate(core["capacitors"]):
        lines.append(f"Xcap{index} cap{index} 0 cap_cmim w={parameters['w']} l={parameters['l']}")
        lines.append(f"Vcap{index} cap{index} 0 dc 0 ac 1")
    # each resistor driven from either end, the other grounded, for its value and its own capacitance at that end
    for index, (_, kind, parameters, _) in enumerate(core["resistors"]):
        sizes = " ".join(f"{key}={value}" for key, value in parameters.items())
        lines.append(f"Xres{index}a res{index}a 0 0 {kind} {sizes}")
        lines.append(f"Vres{index}a res{index}a 0 dc 1 ac 1")
        lines.append(f"Xres{index}b 0 res{index}b 0 {kind} {sizes}")
        lines.append(f"Vres{index}b res{index}b 0 dc 0 ac 1")

    currents = [f"i(v{name}_{drive}_{terminal})" for name in devices for drive in "gds" for terminal in "dgs"]
    currents += [f"i(vswitch_{mode}_d)" for mode in bias["switch"]]
    currents += [f"i(vesd{index}_pad)" for index in range(len(core["diodes"]))]
    capacitors = [f"i(vcap{index})" for index in range(len(core["capacitors"]))]
    resistors = [f"i(vres{index}{end})" for index in range(len(core["resistors"])) for end in "ab"]
    control = [
        ".control",
        "set num_threads=1",
        "op",
        "write devices_op.raw " + " ".join(resistors),
        f"ac lin 1 {CENTRE:g} {CENTRE:g}",
        "write devices_ac.raw " + " ".join(currents + capacitors + resistors),
        f"noise v(m1_n_sense) vm1_n_g lin 1 {CENTRE:g} {CENTRE:g}",
        "write devices_noise_m1.raw",
        f"noise v(m2_n_sense) vm2_n_g lin 1 {CENTRE:g} {CENTRE:g}",
        "write devices_noise_m2.raw",
        # at ngspice's default tolerances some sweep points left the switch's current out by 1e-3 of itself, which
        # swamps its cubic term, so the sweeps run at far tighter ones
        f"option reltol={SWEEP_RELTOL:g} vntol={SWEEP_VNTOL:g}",
        *sweeps,
        ".endc",
    ]
    run_ngspice(folder, "devices", "NOAR model bench, device blocks at the corner's operating point\n"
                + "\n".join(lines + control + [".end"]) + "\n")

    ac = read_raw(folder / "devices_ac.raw")
    ac_plot = find_plot(ac, *currents, scale="frequency")
    parameters = {}
    for name in devices:
        y = {}
        for drive in "gds":
            for terminal in "dgs":
                y[(terminal, drive)] = -complex(ac_plot.vector(f"i(v{name}_{drive}_{terminal})")[0])
        for key, value in device_parameters(y, omega).items():
            parameters[key + name[-1]] = value
        spectrum = find_plot(read_raw(folder / f"devices_noise_{name}.raw"), "onoise_spectrum", scale="frequency")
        parameters["sid" + name[-1]] = float(np.real(spectrum.vector("onoise_spectrum"))[0]) ** 2

    # the switch as a resistance when on and a capacitance when off
    switch = {mode: -complex(ac_plot.vector(f"i(vswitch_{mode}_d)")[0]) for mode in bias["switch"]}
    parameters["r_on"] = 1 / switch["low"].real
    parameters["c_off"] = switch["full"].imag / omega

    # diodes of one rail in parallel, as one series pair at the centre frequency
    admittances = {rail: 0j for rail in DIODES.values()}
    for index, (rail, _, _) in enumerate(core["diodes"]):
        admittances[rail] += -complex(ac_plot.vector(f"i(vesd{index}_pad)")[0])
    for rail, admittance in admittances.items():
        parameters.update(diode_parameters(rail, admittance, omega))

    for index, (name, _) in enumerate(core["capacitors"]):
        value = (-complex(ac_plot.vector(f"i(vcap{index})")[0])).imag / omega
        parameters[name] = parameters.get(name, 0.0) + value
    op = find_plot(read_raw(folder / "devices_op.raw"), *resistors)
    ends = {}
    for index, (name, _, _, nets) in enumerate(core["resistors"]):
        parameters[name] = -1 / float(np.real(op.vector(f"i(vres{index}a)"))[0])
        for end, net in zip("ab", nets):
            if net is not None:
                capacitance = (-complex(ac_plot.vector(f"i(vres{index}{end})")[0])).imag / omega
                ends[net] = ends.get(net, 0.0) + capacitance

    for name in VARIABLES:
        parameters.update(sweep_terms(read_raw(folder / f"devices_{name}_dc.raw"), name, grid_bias[name], copies[name]))
    return parameters, ends


def model_card(parameters):
    return ".model noar_model noar_lna\n" + "\n".join(
        f"+ {name}={value:.9g}" for name, value in sorted(parameters.items())
    )


def run(folder, header, netlist, tone=None, two_tone=False):
    cells = subcircuits(Path(netlist).read_text())
    for name in ("noar_core", "noar_input_stage", "noar_gain_stage", "noar_gain_step"):
        if name not in cells:
            raise ModelError(f"{netlist}: no subcircuit {name}")
    core = core_parts(cells["noar_core"])
    tones = bench_tone(tone)

    # transistors: the extracted core with its coils, in each mode
    includes = [netlist, ROOT / "circuits" / "noar_coil.sp", ROOT / "circuits" / "noar_lna.sp"]
    transistors = {}
    for mode, gain in MODES.items():
        prefix = f"transistors_{mode}"
        run_ngspice(folder, prefix, bench_text(header, includes, prefix=prefix, tone=tones[mode], gain=gain, probe=True,
                                               two_tone=two_tone))
        transistors[mode] = bench_results(folder, prefix, two_tone)

    # operating points of m1, m2 and the switch from the transistor runs
    nets = {model: net for net, model in core["nets"].items()}

    def voltage(node, mode="full"):
        op = transistors[mode]["op"]
        if node in ("rfin", "vdd"):
            return float(np.real(op.vector(node))[0])
        if node in PINS:
            return float(np.real(op.vector(f"xdut.{node}"))[0])
        return float(np.real(op.vector(f"xdut.xcore.{node}"))[0])

    bias = {
        "m1": {"d": voltage("l1a"), "g": voltage(nets["g1"]), "s": voltage("rfin")},
        "m2": {"d": voltage("ld"), "g": voltage(nets["g2"]), "s": voltage("l1b")},
        "switch": {mode: {"d": voltage(nets["switch"], mode), "g": voltage(core["switch_gate"], mode)} for mode in MODES},
        "esd": {"vdd": voltage("vdd"), "pad": voltage("rfin")},
    }
    parameters, ends = block_parameters(folder, header, cells, core, bias)

    # vg2's bias side at the tones' spacing, from a current into it on the transistors
    netlist_copy = folder / "feed_netlist.spice"
    netlist_copy.write_text(feed_netlist(Path(netlist).read_text(), core["feed"]))
    run_ngspice(folder, "feed", feed_text(header, [netlist_copy] + includes[1:], core["feed"], nets["g2"]))
    feed = find_plot(read_raw(folder / "feed_ac.raw"), f"v(xdut.xcore.{core['feed']})", scale="frequency")
    parameters.update(feed_parameters(complex(feed.vector(f"v(xdut.xcore.{core['feed']})")[0]),
                                      complex(feed.vector(f"v(xdut.xcore.{nets['g2']})")[0]),
                                      parameters["rg2"], 2 * math.pi * SPACING))
    for key, value in core["wiring"].items():
        parameters[WIRING[key]] = value

    # a resistor's own capacitance to the substrate goes with its nets' wiring
    for net, value in ends.items():
        parameters[WIRING[(net, None)]] = parameters.get(WIRING[(net, None)], 0.0) + value
    parameters.update(coil_values(COILS.read_text()))
    parameters.update(q_coil=Q_COIL, f_q=F_Q, cpad=pad_capacitance(BENCH.read_text()))
    (folder / "model_parameters.txt").write_text(model_card(parameters) + "\n")

    if not OSDI.is_file():
        raise ModelError(f"{OSDI}: not built (make model)")
    models = {}
    for mode, gain in MODES.items():
        prefix = f"model_{mode}"
        dut = ["Ndut rfin rfout vdd noar_model", model_card(dict(parameters, gain=gain))]
        run_ngspice(folder, prefix, bench_text(header, [], prefix=prefix, dut=dut, control=[f"pre_osdi {OSDI}"],
                                               tone=tones[mode], gain=gain, two_tone=two_tone))
        models[mode] = bench_results(folder, prefix, two_tone)

    write_band(folder / "model_band.csv", transistors, models)
    if two_tone:
        write_tones(folder / "model_tones.csv", transistors, models)
    figures = {}
    for mode in MODES:
        name = "" if mode == "full" else "lowgain_"
        views = {"transistors": transistors[mode], "model": models[mode]}
        s21 = {view: db20(at_centre(results["s21"], results["frequency"])) for view, results in views.items()}
        figures[f"s21_{name}error_db"] = abs(s21["model"] - s21["transistors"])
        for view, results in views.items():
            figures[f"s21_{name}{view}_db"] = s21[view]
            figures[f"s11_{name}{view}_db"] = db20(at_centre(results["s11"], results["frequency"]))
            figures[f"nf_{name}{view}_db"] = float(at_centre(results["nf_db"], results["frequency"]))
            if two_tone:
                figures[f"iip3_{name}{view}_dbm"] = results["iip3_dbm"]
        if two_tone:
            figures[f"iip3_{name}m1_dbm"] = transistors[mode]["iip3_l1a_dbm"]
    figures["step_transistors_db"] = figures["s21_transistors_db"] - figures["s21_lowgain_transistors_db"]
    figures["step_model_db"] = figures["s21_model_db"] - figures["s21_lowgain_model_db"]
    return figures


def write_band(path, transistors, models):
    rows = [",".join(["mode"] + BAND_COLUMNS)]
    for mode in MODES:
        measured, model = transistors[mode], models[mode]
        if not np.allclose(measured["frequency"], model["frequency"]):
            raise RawError("the transistor and model sweeps differ")
        for index, frequency in enumerate(measured["frequency"]):
            values = [
                db20(measured["s21"][index]),
                db20(model["s21"][index]),
                db20(measured["s11"][index]),
                db20(model["s11"][index]),
                measured["nf_db"][index],
                model["nf_db"][index],
            ]
            rows.append(f"{mode},{frequency:.6g}," + ",".join(f"{value:.4f}" for value in values))
    Path(path).write_text("\n".join(rows) + "\n")


def write_tones(path, transistors, models):
    rows = ["mode,view," + ",".join(TONE_COLUMNS)]
    for mode in MODES:
        for view, results in (("transistors", transistors[mode]), ("model", models[mode])):
            rows.append(f"{mode},{view}," + ",".join(f"{results['tones'][column]:.4f}" for column in TONE_COLUMNS))
    Path(path).write_text("\n".join(rows) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m noar.model")
    parser.add_argument("--two-tone", action="store_true", help="also run two tones on both views (make records)")
    options = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"error: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        figures = run(folder, header, netlist, tone=os.environ.get("SIGNOFF_TONE"), two_tone=options.two_tone)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise RawError(f"{name} is not a number")
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
