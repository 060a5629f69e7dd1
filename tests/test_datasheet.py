import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "circuits" / "noar_lna.sp"
DATASHEET = ROOT / "doc" / "datasheet.rst"

SCALE = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
COILS = {"LS": "noar_ls", "L1": "noar_l1", "Ld": "noar_ld"}


def netlist_coils(text):
    values = {}
    for name, value, unit in re.findall(r"\b(noar_l[s1d])\s*=\s*([0-9.]+)([pnu])", text, re.IGNORECASE):
        values[name.lower()] = float(value) * SCALE[unit.lower()]
    return values


def datasheet_coils(text):
    rows = [line for line in text.splitlines() if re.search(r"\bLS [0-9.]+ nH", line)]
    if len(rows) != 1:
        raise AssertionError(f"{len(rows)} coil rows in the datasheet, expected one")
    found = dict(re.findall(r"\b(LS|L1|Ld) ([0-9.]+) nH", rows[0]))
    return {COILS[name]: float(value) * 1e-9 for name, value in found.items()}


def test_datasheet_coils_are_the_netlist_coils():
    netlist = netlist_coils(NETLIST.read_text())
    datasheet = datasheet_coils(DATASHEET.read_text())
    assert set(netlist) == set(COILS.values())
    assert set(datasheet) == set(COILS.values())
    for name in COILS.values():
        assert datasheet[name] == pytest.approx(netlist[name], rel=1e-6), name


def test_a_stale_coil_is_found():
    netlist = netlist_coils(".param noar_ls=2.9n noar_l1=5.5n noar_ld=6.5n")
    stale = datasheet_coils("   * - Coils\n     - LS 2.8 nH, L1 5.6 nH, Ld 5.6 nH, each with its series loss")
    assert netlist == pytest.approx({"noar_ls": 2.9e-9, "noar_l1": 5.5e-9, "noar_ld": 6.5e-9})
    assert stale != pytest.approx(netlist)
