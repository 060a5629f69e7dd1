import math
import re
import subprocess

import pytest

from noar import model
from support import ROOT, kit_spiceinit

VERILOG_A = ROOT / "model" / "noar_lna.va"
CIRCUITS = ROOT / "circuits"
BENCHES = ROOT / "benches"

# model parameter, block file and the instances that make it up
PASSIVES = {
    "c1": ("noar_input_stage", ["XC1"]),
    "cg1": ("noar_input_stage", ["XCG1A", "XCG1B"]),
    "rg1": ("noar_input_stage", ["XRG1"]),
    "c4": ("noar_gain_stage", ["XC4"]),
    "c3": ("noar_gain_stage", ["XC3A", "XC3B"]),
    "rg2": ("noar_gain_stage", ["XRG2"]),
    "c5": ("noar_output_match", ["XC5"]),
    "c2": ("noar_output_match", ["XC2"]),
    "rdamp": ("noar_output_match", ["XRDAMP"]),
    "cblock": ("noar_gain_step", ["xcblock"]),
    "rshunt": ("noar_gain_step", ["xrshunt"]),
    "rbleed": ("noar_gain_step", ["xrbleed"]),
}
CAPACITORS = ("cap_cmim",)
RESISTORS = ("rppd", "rhigh")

# the defaults are written to three figures
TOLERANCE = 0.01

# the diodes at the typical supply, with rfin at ground, which LS holds within a few millivolts
TYPICAL_SUPPLY = 1.2


def defaults(text):
    found = {}
    for declaration in re.findall(r"^\s*parameter\s+(?:real|integer)\s+([^;]+);", text, re.M):
        declaration = re.sub(r"\bfrom\s*[\[(][^\])]*[\])]", "", declaration)
        for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", declaration):
            found[name] = float(value)
    return found


def stale(given, expected, rel=TOLERANCE):
    return sorted(name for name, value in expected.items() if given.get(name) != pytest.approx(value, rel=rel, abs=0))


def coil_loss_per_henry(text):
    match = re.search(r"^Rloss\s+\S+\s+\S+\s+\{([0-9.eE+-]+)\*l\}", text, re.M)
    assert match, "no series loss in noar_coil"
    return float(match[1])


def kit_deck(cells):
    """Each passive of the circuits on its own at tt and 27 C: resistance at dc, capacitance at 2.44 GHz."""
    lines = ["passives of the circuits at the typical corner", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
             ".temp 27"]
    measures = []
    for parameter, (cell, instances) in PASSIVES.items():
        for index, instance in enumerate(instances):
            words = next((words for words in cells[cell]["lines"] if words[0] == instance), None)
            assert words, f"no {instance} in {cell}"
            nodes, sizes = model.element(words)
            kind = nodes[-1]
            node = f"{parameter}_{index}"
            sizes = " ".join(f"{key}={value}" for key, value in sizes.items())
            if kind in CAPACITORS:
                lines += [f"X{node} {node} 0 {kind} {sizes}", f"V{node} {node} 0 dc 0 ac 1"]
            elif kind in RESISTORS:
                lines += [f"X{node} {node} 0 0 {kind} {sizes}", f"V{node} {node} 0 dc 1"]
            else:
                raise AssertionError(f"{instance} is a {kind}, not a kit capacitor or resistor")
            measures.append((parameter, node, kind))

    omega = 2 * math.pi * model.CENTRE
    control = [".control", "set num_threads=1", "op"]
    control += [f"let {node} = -1/i(v{node})" for _, node, kind in measures if kind in RESISTORS]
    control += [f"print {node}" for _, node, kind in measures if kind in RESISTORS]
    control += [f"ac lin 1 {model.CENTRE:g} {model.CENTRE:g}"]
    control += [f"let {node} = imag(-i(v{node}))/{omega:.9g}" for _, node, kind in measures if kind in CAPACITORS]
    control += [f"print {node}" for _, node, kind in measures if kind in CAPACITORS]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n", measures


def run_kit_deck(folder, name, deck):
    """Run DECK with the kit's models in FOLDER, and return what it printed as name = value."""
    kit_spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return dict(re.findall(r"^(\w+) = (\S+)", result.stdout, re.M)), result.stdout


@pytest.fixture(scope="module")
def circuit_values(tmp_path_factory):
    text = "\n".join((CIRCUITS / f"{cell}.sp").read_text() for cell in {cell for cell, _ in PASSIVES.values()})
    deck, measures = kit_deck(model.subcircuits(text))
    printed, output = run_kit_deck(tmp_path_factory.mktemp("passives"), "passives", deck)

    values = {}
    for parameter, node, _ in measures:
        assert node in printed, f"{node} was not printed:\n{output}"
        values[parameter] = values.get(parameter, 0.0) + float(printed[node])
    return values


def diode_deck(cell):
    """Each esd diode of the circuit on its own at tt and 27 C, its admittance at rfin at 2.44 GHz."""
    lines = ["esd diodes of the circuit at the typical corner", ".lib cornerDIO.lib dio_tt", ".temp 27"]
    measures = []
    for words in cell["lines"]:
        nodes, sizes = model.element(words)
        kind = nodes[-1]
        assert kind in model.DIODES, f"{words[0]} is a {kind}, not a kit esd diode"
        assert nodes[:-1] == model.DIODE_PINS, f"{words[0]} is not between the rails and rfin"
        node = words[0].lower()
        sizes = " ".join(f"{key}={value}" for key, value in sizes.items())
        lines += [f"X{node} {node}_vdd {node} 0 {kind} {sizes}", f"V{node}_vdd {node}_vdd 0 dc {TYPICAL_SUPPLY}",
                  f"V{node} {node} 0 dc 0 ac 1"]
        measures.append((model.DIODES[kind], node))

    control = [".control", "set num_threads=1", f"ac lin 1 {model.CENTRE:g} {model.CENTRE:g}"]
    for _, node in measures:
        control += [f"let {node}_real = real(-i(v{node}))", f"let {node}_imag = imag(-i(v{node}))"]
        control += [f"print {node}_real", f"print {node}_imag"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n", measures


@pytest.fixture(scope="module")
def diode_values(tmp_path_factory):
    deck, measures = diode_deck(model.subcircuits((CIRCUITS / "noar_esd.sp").read_text())["noar_esd"])
    printed, output = run_kit_deck(tmp_path_factory.mktemp("diodes"), "diodes", deck)

    admittances = {rail: 0j for rail in model.DIODES.values()}
    for rail, node in measures:
        assert f"{node}_imag" in printed, f"{node} was not printed:\n{output}"
        admittances[rail] += complex(float(printed[f"{node}_real"]), float(printed[f"{node}_imag"]))
    assert all(admittances.values()), f"a rail has no diode: {admittances}"
    values = {}
    for rail, admittance in admittances.items():
        values.update(model.diode_parameters(rail, admittance, 2 * math.pi * model.CENTRE))
    return values


def bench_pads():
    """The pad of every deck that holds the block."""
    pads = {}
    for deck in sorted(BENCHES.glob("*.sp")):
        text = deck.read_text()
        if re.search(r"^X\S+ .* noar_(lna|core)\s*$", text, re.M | re.I):
            pads[deck.name] = model.pad_capacitance(text)
    return pads


def test_coil_defaults_are_the_netlist_coils():
    coils = model.coil_values((CIRCUITS / "noar_lna.sp").read_text())
    assert stale(defaults(VERILOG_A.read_text()), coils, rel=1e-6) == []


def test_coil_loss_default_is_the_coil_model():
    given = defaults(VERILOG_A.read_text())
    per_henry = 2 * math.pi * given["f_q"] / given["q_coil"]
    assert per_henry == pytest.approx(coil_loss_per_henry((CIRCUITS / "noar_coil.sp").read_text()), rel=1e-5)


def test_passive_defaults_are_the_circuits_at_tt(circuit_values):
    assert set(circuit_values) == set(PASSIVES)
    assert stale(defaults(VERILOG_A.read_text()), circuit_values) == []


def test_diode_defaults_are_the_circuit_at_tt(diode_values):
    assert set(diode_values) == {"c_esd_vdd", "r_esd_vdd", "c_esd_vss", "r_esd_vss"}
    assert stale(defaults(VERILOG_A.read_text()), diode_values) == []


def test_pad_default_is_the_decks_pad():
    pads = bench_pads()
    assert "model.sp" in pads and len(pads) > 10
    given = defaults(VERILOG_A.read_text())
    assert {deck: value for deck, value in pads.items() if value != pytest.approx(given["cpad"], rel=1e-6)} == {}


def test_a_diode_without_its_bias_is_found(diode_values):
    # both diodes at 0 V, as if vdd were not applied
    unbiased = defaults(
        "parameter real c_esd_vdd = 30.5e-15 from [0:inf);\n"
        "parameter real c_esd_vss = 33.0e-15 from [0:inf);\n"
    )
    assert stale(unbiased, {name: diode_values[name] for name in ("c_esd_vdd", "c_esd_vss")}) == ["c_esd_vdd"]


def test_the_previous_tune_is_found(circuit_values):
    previous = defaults(
        "parameter real ls = 2.8e-9 from (0:inf);\n"
        "parameter real l1 = 5.6e-9 from (0:inf);\n"
        "parameter real ldrain = 5.6e-9 from (0:inf);\n"
        "parameter real c4 = 2.85e-12 from [0:inf);\n"
        "parameter real rg2 = 1.7e3 from (0:inf);\n"
    )
    coils = model.coil_values((CIRCUITS / "noar_lna.sp").read_text())
    assert stale(previous, coils, rel=1e-6) == ["l1", "ldrain", "ls"]
    assert stale(previous, {name: circuit_values[name] for name in ("c4", "rg2")}) == ["c4", "rg2"]


def test_defaults_are_read_from_lists_and_ranges():
    given = defaults("parameter real cgg1 = 0, cgd1 = -1e-15, cgs1 = 0;\nparameter integer gain = 1 from [0:1];\n")
    assert given == {"cgg1": 0.0, "cgd1": -1e-15, "cgs1": 0.0, "gain": 1.0}
