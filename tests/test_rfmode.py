import csv

import pytest

from noar import rfmode
from support import CASES, run_module

CORE = (CASES / "rfmode_core.spice").read_text()
NAMES = [combination[0] for combination in rfmode.COMBINATIONS]
# lines of the case that carry a finger of m1 (the second one on its continuation line) and of m2
M1_LINES, M2_LINES = {2, 5}, {6}


@pytest.mark.parametrize("gates, counts, marked", [
    (("xinput_g1",), {"xinput_g1": 2}, M1_LINES),
    (("g2",), {"g2": 1}, M2_LINES),
    (("xinput_g1", "g2"), {"xinput_g1": 2, "g2": 1}, M1_LINES | M2_LINES),
])
def test_rewrite_marks_only_the_chosen_fingers(gates, counts, marked):
    text, found = rfmode.rewrite(CORE, gates)
    assert found == counts
    lines, original = text.splitlines(), CORE.splitlines()
    assert len(lines) == len(original)
    for number, (line, before) in enumerate(zip(lines, original)):
        if number in marked:
            assert line == before + " rfmode=1"
        else:
            assert line == before
    assert lines[5] == "+ w=5u l=0.13u pre_layout=0" + (" rfmode=1" if 5 in marked else "")
    assert text.count("rfmode=1") == sum(counts.values())


def test_rewrite_defaults_to_both_devices():
    assert rfmode.rewrite(CORE) == rfmode.rewrite(CORE, ("xinput_g1", "g2"))


def test_rewrite_fails_without_fingers():
    with pytest.raises(ValueError, match="xgain_g2"):
        rfmode.rewrite(CORE, ("xgain_g2",))
    with pytest.raises(ValueError, match="g2"):
        rfmode.rewrite(CORE.replace("g2", "xgain_gate"), ("g2",))
    with pytest.raises(ValueError, match="g2"):
        rfmode.rewrite(CORE.replace("g2", "xgain_gate"), ("xinput_g1", "g2"))

    # a gate net that only a pmos or a capacitor sees has no finger either
    with pytest.raises(ValueError, match="xbias_pbias"):
        rfmode.rewrite(CORE, ("xbias_pbias",))
    with pytest.raises(ValueError, match="no gate"):
        rfmode.rewrite(CORE, ())
    with pytest.raises(ValueError, match="already"):
        rfmode.rewrite(CORE.replace("X0 L1A xinput_g1 RFIN VSS sg13_lv_nmos",
                                    "X0 L1A xinput_g1 RFIN VSS sg13_lv_nmos rfmode=0"), ("xinput_g1",))


def test_rewrite_command(tmp_path):
    source = CASES / "rfmode_core.spice"
    for gates, count in (([], 3), (["--gate", "xinput_g1"], 2), (["--gate", "g2"], 1),
                         (["--gate", "xinput_g1", "--gate", "g2"], 3)):
        out = tmp_path / f"core_{count}_{len(gates)}.spice"
        result = run_module("noar.rfmode", "rewrite", source, *gates, "--out", out)
        assert result.returncode == 0, result.stderr
        assert out.read_text().count("rfmode=1") == count

    result = run_module("noar.rfmode", "rewrite", source, "--gate", "xgain_g2", "--out", tmp_path / "none.spice")
    assert result.returncode != 0 and "xgain_g2" in result.stderr
    assert not (tmp_path / "none.spice").exists()
    result = run_module("noar.rfmode", "rewrite", tmp_path / "absent.spice", "--out", tmp_path / "other.spice")
    assert result.returncode != 0


def write_run(spec, corners, scale):
    logs = {
        "sp": {"s21_min_db": 14 * scale, "s11_max_db": -11.0, "k_min": 1.5 * scale, "delta_max": 0.85,
               "mu_min": 1.1 * scale, "s21_peak_ghz": 2.4, "s21_below_peak_db": scale, "s21_peak_db": 15.0},
        "noise": {"nf_db": 3 * scale},
        "lowgain": {"s11_max_db": -18.0, "k_min": 20.0, "step_db": 10 * scale, "step_min_db": 9.5},
        "lowgain_noise": {"nf_db": 8 * scale},
    }
    for corner in corners:
        for bench, figures in logs.items():
            folder = spec / bench / corner
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(
                "".join(f"{name} = {value}\n" for name, value in figures.items()))


def write_runs(root, corners=rfmode.CORNERS):
    runs = []
    for number, name in enumerate(NAMES):
        write_run(root / name, corners, 1.0 + number / 10)
        runs += ["--run", f"{name}={root / name}"]
    return runs


def write_samples(spec, values, corner="ss_cold"):
    for number, value in enumerate(values, 1):
        folder = spec / "sp" / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"s21_min_db = {value}\nk_min = {20 - value}\n")


def read_record(path):
    first, *rest = path.read_text().splitlines()
    return first, list(csv.DictReader(rest))


def test_compare_four_combinations(tmp_path):
    runs = write_runs(tmp_path)
    write_samples(tmp_path / "default_mismatch", [12.5, 11.9, 12.2])
    write_samples(tmp_path / "both_mismatch", [12.0, 12.4])
    out, samples_out = tmp_path / "rfmode.csv", tmp_path / "rfmode_mismatch.csv"
    result = run_module("noar.rfmode", "compare", *runs,
                        "--samples", f"default={tmp_path / 'default_mismatch'}",
                        "--samples", f"both_rf={tmp_path / 'both_mismatch'}",
                        "--out", out, "--samples-out", samples_out)
    assert result.returncode == 0, result.stderr
    assert "judges nothing" in result.stdout and "m1_rf: M1 rf, M2 default" in result.stdout

    first, rows = read_record(out)
    assert first.startswith("# written by make rfmode. Design run on copies of the extracted netlist")
    assert first.endswith("judges nothing.")
    assert list(rows[0]) == ["corner", "figure", "default", "m1_rf", "m2_rf", "both_rf"]
    assert len(rows) == 4 * len(rfmode.FIGURES)
    assert all(value not in ("", None) for row in rows for value in row.values())

    # each combination in its own column, at each corner
    k = {row["corner"]: row for row in rows if row["figure"] == "k_min"}
    assert set(k) == set(rfmode.CORNERS)
    assert [float(k["ff_cold"][name]) for name in NAMES] == pytest.approx([1.5, 1.65, 1.8, 1.95])
    mu = [row for row in rows if row["corner"] == "ss_hot" and row["figure"] == "mu_min"][0]
    assert float(mu["m2_rf"]) == pytest.approx(1.32)
    nf = [row for row in rows if row["corner"] == "ss_hot" and row["figure"] == "nf_db"][0]
    assert float(nf["default"]) == 3.0 and float(nf["both_rf"]) == pytest.approx(3.9)

    # the low-gain figures keep their own columns where the two posts print the same names
    tt = {row["figure"]: row for row in rows if row["corner"] == "tt"}
    assert float(tt["lowgain_nf_db"]["m1_rf"]) == pytest.approx(8.8)
    assert float(tt["lowgain_s11_max_db"]["default"]) == -18.0 and float(tt["s11_max_db"]["default"]) == -11.0
    assert float(tt["lowgain_k_min"]["default"]) == 20.0 and float(tt["k_min"]["default"]) == 1.5
    assert float(tt["lowgain_step_db"]["both_rf"]) == pytest.approx(13.0)

    first, rows = read_record(samples_out)
    assert "judges nothing" in first
    assert rows == [
        {"combination": "default", "corner": "ss_cold", "samples": "3", "s21_min_db": "11.9"},
        {"combination": "both_rf", "corner": "ss_cold", "samples": "2", "s21_min_db": "12"},
    ]


def test_compare_needs_every_combination(tmp_path):
    runs = write_runs(tmp_path)
    out = tmp_path / "out.csv"
    result = run_module("noar.rfmode", "compare", *runs[:-2], "--out", out)
    assert result.returncode != 0 and "both_rf" in result.stderr and not out.exists()
    result = run_module("noar.rfmode", "compare", *runs, "--run", f"m1_rf={tmp_path / 'm1_rf'}", "--out", out)
    assert result.returncode != 0 and "twice" in result.stderr
    result = run_module("noar.rfmode", "compare", *runs, "--run", f"nokit={tmp_path}", "--out", out)
    assert result.returncode != 0 and "nokit" in result.stderr
    result = run_module("noar.rfmode", "compare", *runs, "--samples", f"default={tmp_path}", "--out", out)
    assert result.returncode != 0 and not out.exists()


@pytest.mark.parametrize("bench, name", [(bench, name) for bench, name, _, _ in rfmode.FIGURES])
def test_compare_fails_on_each_missing_figure(tmp_path, bench, name):
    runs = write_runs(tmp_path)
    log = tmp_path / "m2_rf" / bench / "ss_hot" / "post.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines()
                           if not line.startswith(f"{name} = ")))
    out = tmp_path / "out.csv"
    result = run_module("noar.rfmode", "compare", *runs, "--out", out)
    assert result.returncode != 0
    assert f"m2_rf/{bench}/ss_hot: no figure {name}" in result.stderr
    assert not out.exists()


def test_compare_fails_on_a_missing_corner_or_garbled_log(tmp_path):
    runs = write_runs(tmp_path)
    out = tmp_path / "out.csv"
    for bench in ("sp", "noise", "lowgain", "lowgain_noise"):
        folder = tmp_path / "m1_rf" / bench / "ff_cold"
        (folder / "post.log").unlink()
        folder.rmdir()
    result = run_module("noar.rfmode", "compare", *runs, "--out", out)
    assert result.returncode != 0 and "ff_cold" in result.stderr

    runs = write_runs(tmp_path / "second")
    log = tmp_path / "second" / "both_rf" / "noise" / "tt" / "post.log"
    for text, says in (("nf_db = 3.3\nwarning: something\n", "unparsed"), ("\n", "no figure nf_db"),
                       ("nf_db = nan\n", "nan"), ("nf_db = 3.3\nnf_db = 3.4\n", "twice"),
                       ("nf_db = 3.3dB\n", "unparsed")):
        log.write_text(text)
        result = run_module("noar.rfmode", "compare", *runs, "--out", out)
        assert result.returncode != 0 and says in result.stderr, text
        assert not out.exists()


@pytest.mark.parametrize("values", [[12.5, 11.9], [11.9, 12.5], [12.1, 11.0, 12.8], [12.8, 12.1, 11.0]])
def test_worst_sample_is_the_lowest_in_either_order(tmp_path, values):
    write_samples(tmp_path, values)
    assert rfmode.worst_samples(tmp_path) == (min(values), len(values))


def test_worst_sample_fails_on_a_missing_figure_or_no_samples(tmp_path):
    write_samples(tmp_path / "run", [12.5, 11.9])
    (tmp_path / "run" / "sp" / "ss_cold_sample_2" / "post.log").write_text("k_min = 1.4\n")
    with pytest.raises(ValueError, match="sample_2: no figure s21_min_db"):
        rfmode.worst_samples(tmp_path / "run")
    write_samples(tmp_path / "tt", [12.5], corner="tt")
    with pytest.raises(ValueError, match="no samples at ss_cold"):
        rfmode.worst_samples(tmp_path / "tt")
