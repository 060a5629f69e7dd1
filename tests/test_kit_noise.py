import os
import re
import subprocess
from pathlib import Path

import pytest

from support import CASES

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def test_rppd_makes_thermal_noise(tmp_path):
    # the kit's rppd is an OSDI model, so check it is not silent in .noise before trusting a noise figure
    assert KIT.is_dir(), f"{KIT} is missing"
    (tmp_path / ".spiceinit").write_text(
        f"setcs sourcepath = ( $sourcepath {KIT / 'models'} )\nosdi '{KIT / 'osdi' / 'r3_cmc.osdi'}'\n"
    )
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
