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


def test_bank_netlists_match_their_generator(tmp_path):
    # Type the bank and its DAC path out again and compare with the committed ones
    bank = tmp_path / "enkor_bank.spice"
    path = tmp_path / "bank_dac_path.spice"
    harness = tmp_path / "bank_cal_logic.spice"
    print("regenerating the bank netlist, the bank's DAC path and the sequencer's harness")
    command = [sys.executable, str(ROOT / "tools" / "gen_bank.py"), "--output", str(bank), "--dac-path-output", str(path),
               "--logic-output", str(harness)]
    subprocess.run(command, check=True)
    assert bank.read_text() == (ROOT / "ip" / "enkor_bank.spice").read_text()
    assert path.read_text() == (ROOT / "bench" / "bank_dac_path.spice").read_text()
    assert harness.read_text() == (ROOT / "bench" / "bank_cal_logic.spice").read_text()


def test_bank_dac_path_matches_the_bank():
    # The benches' DAC path holds the same bias, taps and column cells as the bank
    path = (ROOT / "bench" / "bank_dac_path.spice").read_text().replace("\n+", "")
    cells = [line.split()[-1] for line in path.splitlines() if line.startswith("X")]
    assert cells.count("bias") == 1 and cells.count("bias_tap") == 8
    for cell in ("reference", "dac_switch", "dac_array", "integrator", "buffer"):
        assert cells.count(cell) == 8


def test_bank_dac_path_bias_pins_feed_their_cells():
    # Each tap's OTA and buffer sink loads its own integrator and buffer, with no ideal source
    path = (ROOT / "bench" / "bank_dac_path.spice").read_text().replace("\n+", "")
    elements = [line.split() for line in path.splitlines() if line and line[0] not in "*.+"]
    assert not [fields for fields in elements if fields[0][0].upper() in "VIEBGFH"]
    for k in range(8):
        integrator = [fields for fields in elements if fields[0] == f"Xintegrator{k}"]
        buffer = [fields for fields in elements if fields[0] == f"Xbuffer{k}"]
        assert integrator and integrator[0][1:8] == [f"sum{k}", f"sum{k}", "VREF", f"int{k}", "VDDA", "VSSA", f"ibota{k}"]
        assert buffer and buffer[0][1:4] == ["VREF", f"out{k}", f"ibbuf{k}"]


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
