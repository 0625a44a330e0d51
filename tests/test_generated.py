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


def test_bank_netlist_matches_its_generator(tmp_path):
    # Type the bank out again and compare with the committed one
    bank = tmp_path / "enkor_bank.spice"
    print("regenerating the bank netlist")
    subprocess.run([sys.executable, str(ROOT / "tools" / "gen_bank.py"), "--output", str(bank)], check=True)
    assert bank.read_text() == (ROOT / "ip" / "enkor_bank.spice").read_text()


def test_bank_has_eight_columns_on_their_own_rails():
    # Each column takes its own VSSA, VDDA and VREF tap and its own feed
    text = (ROOT / "ip" / "enkor_bank.spice").read_text().replace("\n+", "")
    columns = [line.split() for line in text.splitlines() if line.startswith("Xcolumn")]
    assert len(columns) == 8
    for k, fields in enumerate(columns):
        assert fields[3:7] == [f"vref{k}", f"feed{k}", f"ibota{k}", f"ibbuf{k}"]
        assert fields[-4:] == [f"vdda{k}", "VDDD", f"vssa{k}", "enkor_column"]
    taps = [line.split() for line in text.splitlines() if line.startswith("Xtap")]
    assert [fields[3] for fields in taps] == [f"feed{k}" for k in range(8)]
