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


@pytest.mark.parametrize("gm3", [0.13, -0.08])
def test_cubic_term_from_two_tones(gm3):
    time = uneven_time(model.CUBIC_WINDOW[1])
    amplitude = model.CUBIC_TONE
    voltage = sum(amplitude * np.sin(2 * np.pi * freq * time) for freq in model.transient.TONES)
    current = 15e-3 * voltage + gm3 * voltage**3 + 1e-3
    assert model.cubic_term(time, current) == pytest.approx(gm3, rel=1e-3)


def test_cubic_term_of_a_short_record_fails():
    time = uneven_time(0.6 * model.CUBIC_WINDOW[1])
    with pytest.raises(RawError, match="short"):
        model.cubic_term(time, np.zeros_like(time))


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
