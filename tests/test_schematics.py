import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ["bias", "dac", "ring", "band_bank", "pulse_gen", "prescaler", "mixer"]


@pytest.mark.parametrize("leaf", LEAVES)
def test_committed_schematic_matches_its_script(leaf, tmp_path):
    output = tmp_path / f"{leaf}.sch"
    subprocess.run([sys.executable, f"{leaf}.py", str(output)], cwd=ROOT / "tools" / "schematic", check=True)
    assert output.read_text() == (ROOT / "schematic" / f"{leaf}.sch").read_text()
