"""Generated netlists match their generators"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_dac_netlists_match_their_generator(tmp_path):
    # Type both netlists out again and compare with the committed ones
    array = tmp_path / "dac_array.spice"
    switch = tmp_path / "dac_switch.spice"
    print("regenerating the DAC array and switch netlists")
    command = [sys.executable, str(ROOT / "tools" / "gen_dac_array.py"), "--output", str(array), "--switch-output", str(switch)]
    subprocess.run(command, check=True)
    assert array.read_text() == (ROOT / "ip" / "dac_array.spice").read_text()
    assert switch.read_text() == (ROOT / "ip" / "dac_switch.spice").read_text()


def test_dac_array_has_no_multiplier():
    # Mismatch is drawn per instance, so no device may carry m
    text = (ROOT / "ip" / "dac_array.spice").read_text()
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 129 * 5
    assert not [line for line in devices if " m=" in line.lower()]
