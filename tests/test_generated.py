"""Generated netlists match their generators"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_dac_array_matches_its_generator(tmp_path):
    # Type the array out again and compare with the committed netlist
    output = tmp_path / "dac_array.spice"
    print("regenerating the DAC array netlist")
    subprocess.run([sys.executable, str(ROOT / "tools" / "gen_dac_array.py"), "--output", str(output)], check=True)
    assert output.read_text() == (ROOT / "ip" / "dac_array.spice").read_text()


def test_dac_array_has_no_multiplier():
    # Mismatch is drawn per instance, so no device may carry m
    text = (ROOT / "ip" / "dac_array.spice").read_text()
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) > 127 * 5
    assert not [line for line in devices if " m=" in line.lower()]
