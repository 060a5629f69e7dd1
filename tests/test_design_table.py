from support import run_module


def write_current(spec, corner, text):
    folder = spec / "current" / corner
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def test_table(tmp_path):
    spec = tmp_path / "spec"
    write_current(spec, "tt", "stack_ma = 1.0123\nsupply_ma = 1.1\n")
    write_current(spec, "ss_cold", "stack_ma = 0.7\nsupply_ma = 0.78\n")
    out = tmp_path / "design_current.csv"
    result = run_module("noar.design_table", spec, "--corners", "tt,ss_cold", "--out", out, "--command", "make design-current")
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# written by make design-current")
    assert lines[1:] == ["corner,stack_ma", "tt,1.012", "ss_cold,0.700"]


def test_table_fails_on_a_missing_corner_or_figure(tmp_path):
    spec = tmp_path / "spec"
    write_current(spec, "tt", "stack_ma = 1.0\n")
    write_current(spec, "ss_hot", "supply_ma = 1.0\n")
    out = tmp_path / "design_current.csv"
    for corners in ("tt,ss_cold", "tt,ss_hot"):
        result = run_module("noar.design_table", spec, "--corners", corners, "--out", out, "--command", "make design-current")
        assert result.returncode != 0
    assert not out.exists()
