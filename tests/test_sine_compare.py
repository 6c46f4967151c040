import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import sine_compare  # noqa: E402


def test_cpu_seconds_adds_user_and_system_after_an_exit_line(tmp_path):
    path = tmp_path / "cpu.txt"
    path.write_text("Command exited with non-zero status 1\n3944.36 s user, 5.76 s system\n")
    assert sine_compare.cpu_seconds(path) == pytest.approx(3950.12)


@pytest.mark.parametrize("text", ["", "3944.36 5.76 3946.59\n", "abc s user, 5 s system\n"])
def test_cpu_seconds_fails_on_a_garbled_file(tmp_path, text):
    path = tmp_path / "cpu.txt"
    path.write_text(text)
    with pytest.raises(SystemExit):
        sine_compare.cpu_seconds(path)


def test_cpu_seconds_fails_on_a_missing_file(tmp_path):
    with pytest.raises(SystemExit):
        sine_compare.cpu_seconds(tmp_path / "none.txt")


def test_late_decisions_are_counted_beside_the_figures():
    text = ("late decision: q at 0.9 V at the falling edge at 12.3 us\n"
            "late decision: q at 1.1 V at the falling edge at 45.6 us\n"
            "sndr_db = 34.610\nsignal_dbfs = -6.000\n")
    found = sine_compare.parse_figures(text)
    assert found == {"late_decisions": 2, "sndr_db": 34.61, "signal_dbfs": -6.0}


def test_a_garbled_figure_fails():
    with pytest.raises(SystemExit):
        sine_compare.parse_figures("sndr_db = nan dB\n")


def test_a_first_order_record_reads_its_tone_at_minus_six_dbfs(tmp_path):
    clocks, sine_bin = 8192, 7
    tone = 0.5 * np.sin(2 * np.pi * sine_bin * np.arange(clocks) / clocks)
    state, bits = 0.0, []
    for sample in tone:
        bit = 1 if state >= 0 else 0
        state += sample - (2 * bit - 1)
        bits.append(str(bit))
    path = tmp_path / "tone.bits"
    path.write_text("\n".join(bits) + "\n")
    found = sine_compare.figures(["bits", str(path), "--bin", str(sine_bin), "--clocks", str(clocks)])
    assert found["signal_dbfs"] == pytest.approx(-6.02, abs=0.1)
    assert found["late_decisions"] == 0
