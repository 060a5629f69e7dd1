import re
import subprocess

import pytest

from support import CASES, kit_spiceinit


def test_rppd_makes_thermal_noise(tmp_path):
    # the kit's rppd is an OSDI model, so check it is not silent in .noise before trusting a noise figure
    kit_spiceinit(tmp_path)
    result = subprocess.run(
        ["ngspice", "-b", str(CASES / "rppd_noise.sp")], cwd=tmp_path, capture_output=True, text=True, timeout=60
    )
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(re.findall(r"^(onoise_\S+) = (\S+)", result.stdout, re.M))
    assert set(values) == {"onoise_n.xkit.nr1", "onoise_rideal"}, result.stdout

    # two equal resistors in a divider put equal noise on the middle node
    kit, ideal = float(values["onoise_n.xkit.nr1"]), float(values["onoise_rideal"])
    assert ideal > 0
    assert kit == pytest.approx(ideal, rel=0.02)
