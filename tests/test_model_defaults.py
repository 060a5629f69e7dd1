import math
import re
import subprocess

import pytest

from noar import model
from support import ROOT, kit_spiceinit

VERILOG_A = ROOT / "model" / "noar_lna.va"
CIRCUITS = ROOT / "circuits"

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
    "cblock": ("noar_gain_step", ["xcblock"]),
    "rshunt": ("noar_gain_step", ["xrshunt"]),
    "rbleed": ("noar_gain_step", ["xrbleed"]),
}
CAPACITORS = ("cap_cmim",)
RESISTORS = ("rppd", "rhigh")

# the defaults are written to three figures
TOLERANCE = 0.01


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


@pytest.fixture(scope="module")
def circuit_values(tmp_path_factory):
    folder = tmp_path_factory.mktemp("passives")
    kit_spiceinit(folder)
    text = "\n".join((CIRCUITS / f"{cell}.sp").read_text() for cell in {cell for cell, _ in PASSIVES.values()})
    deck, measures = kit_deck(model.subcircuits(text))
    (folder / "passives.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "passives.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    printed = dict(re.findall(r"^(\w+) = (\S+)", result.stdout, re.M))

    values = {}
    for parameter, node, _ in measures:
        assert node in printed, f"{node} was not printed:\n{result.stdout}"
        values[parameter] = values.get(parameter, 0.0) + float(printed[node])
    return values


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
