"""Swing measurement tests"""

import numpy as np
import pytest

from measure import swing

REFERENCE = 1.5
OFFSET = 0.79


def write_ramp(path, time, out, integrator_out):
    reference = np.full_like(time, REFERENCE)
    columns = [time, out, time, integrator_out, time, reference]
    np.savetxt(path, np.column_stack(columns))
    return str(path)


def falling_ramp(low, high, count=600):
    """A downward INT ramp through a follower that clips OUT at low and high."""
    time = np.linspace(0.0, 40e-6, count)
    integrator_out = 3.2 - 0.08e6 * time
    out = np.clip(integrator_out + OFFSET, low, high)
    return time, out, integrator_out


def test_clipped_line(tmp_path):
    print("clipped line, window 1.1 V to 2.7 V")
    time, out, integrator_out = falling_ramp(1.1, 2.7)
    path = write_ramp(tmp_path / "swing.txt", time, out, integrator_out)
    width, below, level = swing.measure(path)
    assert level == pytest.approx(REFERENCE + OFFSET, abs=1e-3)
    assert width == pytest.approx(1.6, abs=0.005)
    assert below == pytest.approx(REFERENCE + OFFSET - 1.1, abs=0.005)


def test_below_vref_is_not_the_part_above(tmp_path):
    print("window mostly above the VREF level")
    time, out, integrator_out = falling_ramp(2.0, 2.9)
    path = write_ramp(tmp_path / "swing.txt", time, out, integrator_out)
    width, below, _ = swing.measure(path)
    assert width == pytest.approx(0.9, abs=0.005)
    assert below == pytest.approx(0.29, abs=0.005)


def test_bent_ends_are_excluded():
    print("line with quadratic compression at both ends")
    time = np.linspace(0.0, 1.0, 500)
    line = 3.0 - 2.0 * time
    out = line.copy()
    top = line > 2.5
    bottom = line < 1.0
    out[top] -= 2.0 * (line[top] - 2.5) ** 2
    out[bottom] += 2.0 * (1.0 - line[bottom]) ** 2
    low, high = swing.widest_linear_window(time, out)
    assert high - low > 1.5
    assert high - low < 1.8
    assert low > 0.9
    assert high < 2.6


@pytest.mark.parametrize("long_first", [True, False])
def test_longer_segment_wins_in_either_order(long_first):
    print(f"two linear segments split by a plateau, longer first: {long_first}")
    time = np.linspace(0.0, 1.0, 900)
    long_segment = np.linspace(0.0, 1.2, 400)
    short_segment = np.linspace(0.0, 0.6, 200)
    plateau = np.zeros(300)
    if long_first:
        out = np.concatenate((long_segment, plateau + 1.2, 1.2 + short_segment))
    else:
        out = np.concatenate((short_segment, plateau + 0.6, 0.6 + long_segment))
    low, high = swing.widest_linear_window(time, out)
    assert high - low == pytest.approx(1.2, abs=0.01)


def test_missing_file_fails(tmp_path):
    print("missing data file")
    with pytest.raises(swing.SwingDataError):
        swing.measure(str(tmp_path / "absent.txt"))
    assert swing.main([str(tmp_path / "absent.txt")]) != 0


@pytest.mark.parametrize("content", [
    "time out\nnot numbers here\n",
    "1.0 2.0 3.0\n" * 50,
    "",
    "1.0 nan 1.0 1.0 1.0 1.5\n" * 50,
])
def test_garbled_file_fails(tmp_path, content):
    print("garbled data file")
    path = tmp_path / "swing.txt"
    path.write_text(content)
    with pytest.raises(swing.SwingDataError):
        swing.measure(str(path))
    assert swing.main([str(path)]) != 0


def test_main_prints_figures(tmp_path, capsys):
    print("figures printed by the post script")
    time, out, integrator_out = falling_ramp(1.1, 2.7)
    path = write_ramp(tmp_path / "swing.txt", time, out, integrator_out)
    assert swing.main([path]) == 0
    printed = capsys.readouterr().out
    assert "swing_v = 1.6" in printed
    assert "swing_below_vref_v = 1.19" in printed


def test_matches_exhaustive_search():
    print("fast search against an exhaustive polyfit search")
    time = np.linspace(0.0, 1.0, 70)
    out = np.tanh(2.5 * (time - 0.45)) + 0.003 * np.sin(40.0 * time)
    best = 0.0
    for start in range(len(time)):
        for end in range(start + 1, len(time)):
            window = out[start:end + 1]
            coefficients = np.polyfit(time[start:end + 1], window, 1)
            error = np.max(np.abs(window - np.polyval(coefficients, time[start:end + 1])))
            span = window.max() - window.min()
            if error <= swing.LINEAR_TOLERANCE * span:
                best = max(best, span)
    low, high = swing.widest_linear_window(time, out)
    assert best > 0.2
    assert high - low == pytest.approx(best, rel=1e-9)


def test_main_reads_both_gains(tmp_path, capsys, monkeypatch):
    print("post script reads the high-gain and the low-gain ramp")
    time, out, integrator_out = falling_ramp(1.1, 2.7)
    write_ramp(tmp_path / "swing.txt", time, out, integrator_out)
    time, out, integrator_out = falling_ramp(1.2, 2.6)
    write_ramp(tmp_path / "swing_low_gain.txt", time, out, integrator_out)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert swing.main([]) == 0
    printed = capsys.readouterr().out
    assert "swing_v = 1.6" in printed
    assert "low_gain_swing_v = 1.39" in printed
    assert "low_gain_swing_above_vref_v" in printed


def test_missing_low_gain_ramp_fails(tmp_path, monkeypatch):
    print("a run without the low-gain ramp fails")
    time, out, integrator_out = falling_ramp(1.1, 2.7)
    write_ramp(tmp_path / "swing.txt", time, out, integrator_out)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert swing.main([]) != 0
