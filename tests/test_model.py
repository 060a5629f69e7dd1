import math

import numpy as np
import pytest

from noar import model
from noar.raw import RawError
from support import CASES, uneven_time, write_raw

OMEGA = 2 * math.pi * model.CENTRE


@pytest.fixture
def core():
    return model.subcircuits((CASES / "model_core.spice").read_text())["noar_core"]


@pytest.mark.parametrize(
    "text, value",
    [("5u", 5e-6), ("1.63855e-15", 1.63855e-15), ("2.8n", 2.8e-9), ("117f", 117e-15), ("1meg", 1e6), ("10k", 1e4), ("3pF", 3e-12)],
)
def test_spice_numbers(text, value):
    assert model.spice_number(text) == pytest.approx(value, rel=1e-12)


def test_garbled_number_fails():
    with pytest.raises(model.ModelError):
        model.spice_number("u5")


def test_core_nets_and_parts(core):
    parts = model.core_parts(core)
    assert parts["nets"]["xinput_g1"] == "g1" and parts["nets"]["xgain_g2"] == "g2"
    assert sorted(name for name, _ in parts["capacitors"]) == ["c1", "c2", "c3", "c4", "c5", "cblock", "cg1", "cg1"]
    assert sorted(name for name, _, _, _ in parts["resistors"]) == ["rbleed", "rdamp", "rg1", "rg2", "rshunt"]

    # a continuation line carries c2's size
    assert dict(parts["capacitors"])["c2"] == {"l": "18.4u", "w": "18.4u"}

    # wiring to a bias net counts as wiring to ground, and both orders of a pair add up
    wiring = parts["wiring"]
    assert wiring[("rfin", "l1a")] == pytest.approx(117e-15)
    assert wiring[("rfin", None)] == pytest.approx(20e-15)
    assert wiring[("l1a", None)] == pytest.approx(19.6e-15 + 9e-15 + 0.4e-15)
    assert wiring[("ld", None)] == pytest.approx(0.4e-15)
    assert parts["lumped"] == [(("l1a", "ld"), pytest.approx(0.4e-15))]


def test_gain_step_taken_apart(core):
    parts = model.core_parts(core)
    assert parts["nets"]["xstep_plate"] == "plate" and parts["nets"]["xstep_switch"] == "switch"
    assert parts["switch_gate"] == "xstep_lowgain"

    # the shunt joins plate and switch, the bleed holds the switch net, each with the model name the kit gives it
    resistors = {name: (kind, nets) for name, kind, _, nets in parts["resistors"]}
    assert resistors["rshunt"] == ("rppd", ("plate", "switch"))
    assert resistors["rbleed"] == ("rhigh", ("switch", None))

    # the block's coupling is a wiring pair of the model, and g2 keeps its own wiring
    assert parts["wiring"][("g2", "plate")] == pytest.approx(0.5e-15)
    assert parts["wiring"][("plate", None)] == pytest.approx(14e-15)
    assert parts["wiring"][("g2", None)] == pytest.approx(3e-15)


def test_shunt_to_a_pin_fails():
    text = (CASES / "model_core.spice").read_text().replace("X16 xstep_plate xstep_switch VSS rppd", "X16 xstep_plate VSS VSS rppd")
    with pytest.raises(model.ModelError, match="switch net"):
        model.core_parts(model.subcircuits(text)["noar_core"])


def test_missing_bleed_fails():
    text = (CASES / "model_core.spice").read_text().replace("X18 xstep_switch VSS VSS rhigh l=20u w=0.5u b=0\n", "")
    with pytest.raises(model.ModelError, match="rbleed"):
        model.core_parts(model.subcircuits(text)["noar_core"])


def test_second_block_on_g2_fails():
    text = (CASES / "model_core.spice").read_text().replace("X10 LD VSS cap_cmim", "X10 xgain_g2 xstep_other cap_cmim")
    with pytest.raises(model.ModelError, match="block"):
        model.core_parts(model.subcircuits(text)["noar_core"])


def test_capacitor_with_no_place_fails():
    text = (CASES / "model_core.spice").read_text().replace("X10 LD VSS cap_cmim", "X10 LD L1B cap_cmim")
    with pytest.raises(model.ModelError, match="no place"):
        model.core_parts(model.subcircuits(text)["noar_core"])


def test_missing_capacitor_fails():
    text = (CASES / "model_core.spice").read_text().replace("X8 L1A xgain_g2 cap_cmim", "X8 VSS xbias_core cap_cmim")
    with pytest.raises(model.ModelError, match="c4"):
        model.core_parts(model.subcircuits(text)["noar_core"])


def test_esd_diodes_at_rfin_are_taken(core):
    # the diode on EN touches no net of the model and is left out, as the bias devices are
    parts = model.core_parts(core)
    assert parts["diodes"] == [("vdd", "diodevdd_2kv", {}), ("vss", "diodevss_2kv", {"m": "2"})]


def test_core_without_diodes_has_none():
    text = (CASES / "model_core.spice").read_text()
    text = text.replace("X20 VDD RFIN VSS diodevdd_2kv\n", "").replace("X21 VDD RFIN VSS diodevss_2kv m=2\n", "")
    assert model.core_parts(model.subcircuits(text)["noar_core"])["diodes"] == []


@pytest.mark.parametrize(
    "line",
    ["X20 VDD L1A VSS diodevdd_2kv", "X20 RFIN VDD VSS diodevdd_2kv", "X20 VDD RFIN EN diodevdd_2kv", "X20 RFIN VSS dantenna w=1u l=1u"],
)
def test_device_on_rfin_with_no_place_fails(line):
    text = (CASES / "model_core.spice").read_text().replace("X20 VDD RFIN VSS diodevdd_2kv", line)
    with pytest.raises(model.ModelError, match="no place"):
        model.core_parts(model.subcircuits(text)["noar_core"])


def test_diode_parameters_from_admittance():
    resistance, capacitance = 8.27, 21.7e-15
    admittance = 1 / (resistance + 1 / (1j * OMEGA * capacitance))
    found = model.diode_parameters("vdd", admittance, OMEGA)
    assert found == {"c_esd_vdd": pytest.approx(capacitance, rel=1e-9), "r_esd_vdd": pytest.approx(resistance, rel=1e-9)}
    assert model.diode_parameters("vss", 0j, OMEGA) == {"c_esd_vss": 0.0}


@pytest.mark.parametrize("impedance", [8.27 + 1j * OMEGA * 1e-9, -8.27 - 1j / (OMEGA * 21.7e-15)])
def test_diode_that_is_no_series_pair_fails(impedance):
    with pytest.raises(model.ModelError, match="vdd diode"):
        model.diode_parameters("vdd", 1 / impedance, OMEGA)


def test_pad_from_the_deck():
    assert model.pad_capacitance("Rload rfout 0 50\nCpad rfin 0 80f\n") == pytest.approx(80e-15, rel=1e-12)
    assert model.pad_capacitance("CPAD RFIN 0 0.12p\n") == pytest.approx(0.12e-12, rel=1e-12)
    assert model.pad_capacitance("Rload rfout 0 50\n") == 0.0


@pytest.mark.parametrize("text", ["Cpad rfin 0 eighty", "Cpad rfin port1 80f", "Cpad rfin 0 80f m=2", "Cpad rfin 0 80f\nCPAD rfin 0 80f"])
def test_garbled_pad_fails(text):
    with pytest.raises(model.ModelError):
        model.pad_capacitance(text + "\n")


def test_schematic_device_split_into_fingers():
    cell = model.subcircuits((CASES / "model_core.spice").read_text())["noar_input_stage"]
    nodes, parameters = model.find_device(cell, "l1a", "rfin")
    instance = model.split_device(nodes, parameters)
    assert instance.startswith("sg13_lv_nmos w=5e-06 as=9.59375e-13 ad=9.5e-13")
    assert "ng=1 m=160 pre_layout=0" in instance


def test_coil_values():
    values = model.coil_values(".param noar_ls=2.8n noar_l1=5.6n noar_ld=6.5n\n")
    assert values == {"ls": pytest.approx(2.8e-9), "l1": pytest.approx(5.6e-9), "ldrain": pytest.approx(6.5e-9)}
    with pytest.raises(model.ModelError):
        model.coil_values(".param noar_ls=2.8n noar_l1=5.6n\n")


def device_y(gm, gmb, gds, capacitance):
    conductance = {("d", "g"): gm, ("d", "d"): gds, ("d", "s"): -(gm + gmb + gds)}
    conductance.update({("s", "g"): -gm, ("s", "d"): -gds, ("s", "s"): gm + gmb + gds})
    return {key: conductance.get(key, 0.0) + 1j * OMEGA * value for key, value in capacitance.items()}


def test_device_parameters_from_y():
    # unequal transcapacitances, so a swapped index shows
    capacitance = {
        ("g", "g"): 0.87e-12, ("g", "d"): -0.39e-12, ("g", "s"): -0.45e-12,
        ("d", "g"): -0.41e-12, ("d", "d"): 0.55e-12, ("d", "s"): 0.023e-12,
        ("s", "g"): -0.43e-12, ("s", "d"): -0.001e-12, ("s", "s"): 0.61e-12,
    }
    found = model.device_parameters(device_y(26e-3, 3e-3, 2.2e-3, capacitance), OMEGA)
    assert found["gm"] == pytest.approx(26e-3)
    assert found["gmb"] == pytest.approx(3e-3)
    assert found["gds"] == pytest.approx(2.2e-3)
    for (terminal, drive), value in capacitance.items():
        assert found[f"c{terminal}{drive}"] == pytest.approx(value, abs=1e-18)


# a drain current with terms of every order to the fifth, so a fit that stopped at the third would show
def known_current(terms, voltages, linear=(0.025, 0.002, 0.003), higher=0.8):
    current = 1e-3 + sum(gain * voltages[variable] for gain, variable in zip(linear, voltages))
    for name, value in terms.items():
        current = current + value * np.prod([voltages[variable] for variable in name], axis=0)
    for variable in voltages:
        current = current + higher * voltages[variable] ** 4 - 3 * higher * voltages[variable] ** 5
    return current


M1_TERMS = {
    "gg": 0.2, "gd": 0.034, "gb": 0.046, "dd": 9e-5, "db": 0.003, "bb": 0.0032, "ggg": 0.78, "ggd": 0.19, "ggb": 0.27,
    "gdd": -0.0021, "gdb": 0.03, "gbb": 0.045, "ddd": -8e-4, "ddb": -7.7e-4, "dbb": 2.5e-4, "bbb": 0.0044,
}


def test_term_names():
    names = model.term_names("gdb")
    assert len(names) == 16
    assert names[(1, 1, 1)] == "gdb" and names[(0, 3, 0)] == "ddd" and names[(2, 0, 1)] == "ggb"
    assert model.term_names("d") == {(2,): "dd", (3,): "ddd"}


def test_polynomial_terms_of_three_voltages():
    axis = np.arange(-8, 9) * model.GRID_STEP
    vgs, vds, vbs = (values.ravel() for values in np.meshgrid(axis, axis, axis, indexing="ij"))
    voltages = {"g": vgs, "d": vds, "b": vbs}
    found = model.polynomial_terms(voltages, known_current(M1_TERMS, voltages))
    assert set(found) == set(M1_TERMS)
    for name, value in M1_TERMS.items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=1e-9), name


def test_polynomial_terms_of_the_drain_alone():
    vds = np.arange(-8, 9) * model.GRID_STEP
    terms = {"dd": -0.0215, "ddd": -0.105}
    found = model.polynomial_terms({"d": vds}, known_current(terms, {"d": vds}, linear=(0.032,)))
    assert found == {"dd": pytest.approx(-0.0215, rel=1e-6), "ddd": pytest.approx(-0.105, rel=1e-6)}


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda v, i: ({"d": v / 4}, i), "short of"),
        (lambda v, i: ({"d": v}, np.where(v > 0.03, np.nan, i)), "not finite"),
        (lambda v, i: ({"d": v}, i[:-1]), "differ in length"),
        (lambda v, i: ({"d": v[::4]}, i[::4]), "sweep points"),
    ],
)
def test_garbled_sweep_fails(change, message):
    vds = np.arange(-8, 9) * model.GRID_STEP
    voltages, current = change(vds, 0.03 * vds)
    with pytest.raises(model.ModelError, match=message):
        model.polynomial_terms(voltages, current)


def sweep_raw(path, name, bias, terms, copies):
    """A dc sweep as grid_lines asks ngspice for it, with the drain current of the given polynomial terms."""
    prefix = f"{name}_p"
    steps = np.arange(-8, 9) * model.GRID_STEP
    if copies > 1:
        gate, drain = (values.ravel() for values in np.meshgrid(bias["g"] + steps, bias["d"] + steps, indexing="ij"))
    else:
        drain = bias["d"] + steps
        gate = np.full_like(drain, bias["g"])
    sources = bias.get("s", 0.0) + (steps if copies > 1 else np.zeros(1))
    vectors = {f"v({prefix}_g)": gate, f"v({prefix}_d)": drain}
    for index, source in enumerate(sources):
        voltages = {"g": gate - source - (bias["g"] - bias.get("s", 0.0)), "d": drain - source - (bias["d"] - bias.get("s", 0.0)),
                    "b": np.full_like(gate, bias.get("s", 0.0) - source)}
        voltages = {variable: voltages[variable] for variable in model.VARIABLES[name]}
        vectors[f"i(v{prefix}{index}_i)"] = known_current(terms, voltages)
        vectors[f"v({prefix}{index}_s)"] = np.full_like(gate, source)
    write_raw(path, [("DC transfer characteristic", "real", vectors)])
    return path


def test_sweep_terms_of_m1(tmp_path):
    bias = {"d": 0.32, "g": 0.42, "s": 0.0044}
    raw = model.read_raw(sweep_raw(tmp_path / "m1.raw", "m1", bias, M1_TERMS, 17))
    found = model.sweep_terms(raw, "m1", bias, 17)
    assert len(found) == 16
    for name, value in M1_TERMS.items():
        assert found[f"m1_{name}"] == pytest.approx(value, rel=1e-6, abs=1e-9), name


def test_sweep_terms_of_the_switch(tmp_path):
    bias = {"d": 1e-8, "g": 1.2}
    raw = model.read_raw(sweep_raw(tmp_path / "switch.raw", "switch", bias, {"dd": -0.02, "ddd": -0.1}, 1))
    assert model.sweep_terms(raw, "switch", bias, 1) == {"switch_dd": pytest.approx(-0.02, rel=1e-6),
                                                         "switch_ddd": pytest.approx(-0.1, rel=1e-6)}


def test_grid_lines_step_the_source_for_vbs():
    lines, commands, copies = model.grid_lines("m2", "sg13_lv_nmos w=5e-06 l=0.13u m=24", {"d": 1.19, "g": 0.85, "s": 0.33}, "gdb")
    assert copies == 17
    assert "Xm2_p0 m2_p0_d m2_p_g m2_p0_s 0 sg13_lv_nmos w=5e-06 l=0.13u m=24" in lines
    assert "Vm2_p0_s m2_p0_s 0 dc 0.29" in lines and "Vm2_p16_s m2_p16_s 0 dc 0.37" in lines
    assert commands[0] == "dc Vm2_p_g 0.81 0.8925 0.005 Vm2_p_d 1.15 1.2325 0.005"
    assert commands[1].split()[:4] == ["write", "devices_m2_dc.raw", "v(m2_p_g)", "v(m2_p_d)"]

    lines, commands, copies = model.grid_lines("switch", "sg13_lv_nmos w=5e-06 l=0.13u m=4", {"d": 0.0, "g": 1.2}, "d")
    assert copies == 1 and commands[0] == "dc Vswitch_p_d -0.04 0.0425 0.005"
    assert "Vswitch_p_g switch_p_g 0 dc 1.2" in lines


def feed_voltages(resistance, capacitance, rg2, ratio, omega):
    """Feed and gate voltages for 1 A into a feed of the given bias side, with g2 at ratio times the feed."""
    admittance = 1 / resistance + 1j * omega * capacitance + (1 - ratio) / rg2
    feed = 1 / admittance
    return feed, ratio * feed


def test_feed_parameters():
    omega = 2 * math.pi * model.SPACING
    feed, gate = feed_voltages(3330, 3.9e-12, 2125, 0.55 - 0.1j, omega)
    found = model.feed_parameters(feed, gate, 2125, omega)
    assert found == {"r_vg2": pytest.approx(3330, rel=1e-9), "c_vg2": pytest.approx(3.9e-12, rel=1e-9)}
    assert model.SPACING == pytest.approx(20e6)


@pytest.mark.parametrize("resistance, capacitance", [(-3330, 3.9e-12), (3330, -3.9e-12)])
def test_feed_that_is_no_resistance_and_capacitance_fails(resistance, capacitance):
    omega = 2 * math.pi * model.SPACING
    feed, gate = feed_voltages(resistance, capacitance, 2125, 0.5, omega)
    with pytest.raises(model.ModelError, match="feed's admittance"):
        model.feed_parameters(feed, gate, 2125, omega)


def test_feed_net_is_behind_rg2(core):
    assert model.core_parts(core)["feed"] == "vg2"


# a second resistor from g2 to another bias net, or rg2 returned to ground
@pytest.mark.parametrize(
    "old, new", [("X14 xbias_core VSS VSS rppd", "X14 xbias_core xgain_g2 VSS rppd"), ("X13 vg2 xgain_g2", "X13 VSS xgain_g2")]
)
def test_feed_that_is_not_one_net_fails(core, old, new):
    nets = model.core_parts(core)["nets"]
    text = (CASES / "model_core.spice").read_text().replace(old, new)
    with pytest.raises(model.ModelError, match="bias nets"):
        model.feed_net(model.subcircuits(text)["noar_core"], nets)


def test_feed_netlist_drives_the_core():
    text = (CASES / "model_core.spice").read_text()
    lines = model.feed_netlist(text, "vg2").splitlines()
    index = lines.index(".subckt noar_core RFIN RFOUT EN GAIN L1A L1B LD VG1D VG1 VDD VSS")
    assert lines[index + 1] == "Ifeed 0 vg2 dc 0 ac 1"
    assert sum(line.startswith("Ifeed") for line in lines) == 1
    with pytest.raises(model.ModelError, match="subcircuits"):
        model.feed_netlist(text.replace(".subckt noar_core", ".subckt other_core"), "vg2")


def test_feed_text_silences_the_tones():
    lines = model.feed_text("header.spice", ["feed_netlist.spice"], "vg2", "g2").splitlines()
    assert "alter Vtone1 acmag=0" in lines
    assert not any(line.startswith("alter") and "Vtone2" in line for line in lines)
    assert "ac lin 1 2e+07 2e+07" in lines
    assert "write feed_ac.raw v(xdut.xcore.vg2) v(xdut.xcore.g2)" in lines
    assert not any(line.startswith("tran") or line.startswith("noise") for line in lines)


def test_log_with_error_line_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: bench\nError: no such vector rfout\n")
    with pytest.raises(model.ModelError, match="no such vector"):
        model.check_log(log)
    log.write_text("Circuit: bench\nNote: Simulation executed from .control section\n")
    model.check_log(log)
    with pytest.raises(model.ModelError):
        model.check_log(tmp_path / "missing.log")


def write_bench(folder, prefix, stop=model.TRAN_STOP):
    frequency = np.linspace(2.3e9, model.SWEEP_STOP, 31)
    ones = np.ones_like(frequency, dtype=complex)
    write_raw(folder / f"{prefix}_op.raw", [("Operating Point", "real", {"v(rfout)": np.zeros(1)})])
    ac = {"frequency": frequency + 0j, "v(source)": ones, "v(port1)": 0.55 * ones, "v(rfout)": (3 - 1j) * ones}
    write_raw(folder / f"{prefix}_ac.raw", [("AC Analysis", "complex", ac)])
    spectrum = {"frequency": frequency, "inoise_spectrum": np.full_like(frequency, 1.0e-9)}
    write_raw(folder / f"{prefix}_noise.raw", [("Noise Spectral Density Curves", "real", spectrum)])
    time = uneven_time(stop)
    tones = sum(np.cos(2 * np.pi * freq * time) for freq in model.transient.TONES)
    write_raw(folder / f"{prefix}_tran.raw", [("Transient Analysis", "real", {"time": time, "vsrc": 1e-3 * tones, "vout": 5e-3 * tones + 1e-6 * tones**3})])


def test_bench_results_from_ac_and_noise(tmp_path):
    write_bench(tmp_path, "model")
    results = model.bench_results(tmp_path, "model")
    assert model.db20(model.at_centre(results["s21"], results["frequency"])) == pytest.approx(20 * math.log10(2 * abs(3 - 1j)))
    assert model.db20(model.at_centre(results["s11"], results["frequency"])) == pytest.approx(20 * math.log10(0.1))
    factor = 1 + 1e-18 / (4 * 1.380649e-23 * 290 * 50)
    assert results["nf_db"][0] == pytest.approx(10 * math.log10(factor))
    assert "iip3_dbm" not in results


def test_bench_results_with_two_tones(tmp_path):
    write_bench(tmp_path, "model")
    results = model.bench_results(tmp_path, "model", two_tone=True)
    assert math.isfinite(results["iip3_dbm"])
    assert results["tones"]["iip3_dbm"] == results["iip3_dbm"]

    # without the transient record the two-tone run fails, and the plain run does not need it
    (tmp_path / "model_tran.raw").unlink()
    with pytest.raises(RawError):
        model.bench_results(tmp_path, "model", two_tone=True)
    assert "tones" not in model.bench_results(tmp_path, "model")


def test_short_transient_record_fails(tmp_path):
    # the raw file is closed cleanly but ends at 40% of the requested stop
    write_bench(tmp_path, "model", stop=0.4 * model.TRAN_STOP)
    with pytest.raises(RawError, match="short of the requested stop"):
        model.bench_results(tmp_path, "model", two_tone=True)


def test_bench_text_for_low_gain_with_probe():
    text = model.bench_text("header.spice", [], prefix="transistors_low", tone="11.247m", gain=0, probe=True)
    lines = text.splitlines()
    assert ".param gain_high = 0" in lines and ".param tone = 11.247m" in lines
    assert "save v(source) v(rfout) v(xdut.l1a)" in lines
    assert "Cpad rfin 0 80f" in lines
    assert lines[lines.index("write transistors_low_tran.raw time vsrc vout vl1a") - 1] == "let vl1a = v(xdut.l1a)"


def test_bench_text_keeps_the_deck_for_the_model():
    text = model.bench_text("header.spice", [], prefix="model_full", dut=["Ndut rfin rfout vdd noar_model"])
    lines = text.splitlines()
    assert ".param gain_high = 1" in lines and "Ndut rfin rfout vdd noar_model" in lines
    assert not any(line.startswith("Xdut") for line in lines)
    # the model carries the pad as cpad, so the deck's own pad goes
    assert not any(line.lower().startswith("cpad") for line in lines)
    assert "write model_full_tran.raw time vsrc vout" in lines
    assert "set two_tone" not in lines


def test_bench_text_sets_two_tone_inside_control():
    lines = model.bench_text("header.spice", [], prefix="model_full", two_tone=True).splitlines()
    assert lines[lines.index("set two_tone") - 1] == ".control"
    assert "if $?two_tone" in lines


def test_low_gain_tone_is_10_db_up():
    tones = model.bench_tone(None)
    assert model.spice_number(tones["full"]) == pytest.approx(3.5566e-3)
    assert model.spice_number(tones["low"]) == pytest.approx(11.247e-3, rel=1e-4)
    assert model.spice_number(model.bench_tone("2m")["low"]) == pytest.approx(6.3246e-3, rel=1e-4)
