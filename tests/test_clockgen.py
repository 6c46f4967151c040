import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "tests/cases/clk_5m12_20ps.inc"
PERIOD = 1 / 5.12e6


def generate(*args):
    done = subprocess.run([sys.executable, str(ROOT / "scripts/clockgen.py"), *args], capture_output=True, text=True)
    return done


def edge_points(text):
    """Start and end time of each edge, and the level each edge ends at."""
    points = [line[2:].split() for line in text.splitlines() if re.match(r"\+ [0-9]", line)][1:]
    times = np.array([float(time) for time, _ in points]).reshape(-1, 2)
    return times, [level for _, level in points[1::2]]


def edges(text):
    """Middle of each edge, and the level each edge ends at."""
    times, levels = edge_points(text)
    return times.mean(axis=1), levels


def test_committed_file_is_the_generators_output():
    assert generate().stdout == COMMITTED.read_text()


def test_edges_alternate_and_start_rising():
    _, levels = edges(COMMITTED.read_text())
    assert levels[:4] == ["{vdd}", "0", "{vdd}", "0"]


def test_jitter_is_twenty_ps_rms_about_the_nominal_edges():
    middles, _ = edges(COMMITTED.read_text())
    nominal = 20e-9 + np.arange(len(middles)) * PERIOD / 2
    error = middles - nominal
    assert abs(error.mean()) < 3e-12
    assert np.sqrt(np.mean(error ** 2)) == pytest.approx(20e-12, rel=0.15)


def test_duty_cycle_is_half():
    middles, _ = edges(COMMITTED.read_text())
    high = middles[1::2] - middles[0::2]
    assert high.mean() == pytest.approx(PERIOD / 2, abs=3e-12)


def test_seed_changes_the_draw_and_is_repeatable():
    assert generate("--seed", "7").stdout == generate("--seed", "7").stdout
    assert generate("--seed", "7").stdout != generate().stdout


def test_jitter_too_large_for_the_edge_fails():
    done = generate("--jitter", "50e-12", "--edge", "0.2e-9")
    assert done.returncode != 0 and "clockgen:" in done.stderr


def test_edges_keep_their_rise_time_and_jitter_at_the_end_of_a_long_record():
    times, _ = edge_points(generate("--periods", "8300").stdout)
    late = times[-2000:]
    assert np.allclose(late[:, 1] - late[:, 0], 0.2e-9, atol=1e-15)
    nominal = 20e-9 + np.arange(len(times)) * PERIOD / 2
    error = times.mean(axis=1)[-2000:] - nominal[-2000:]
    assert np.sqrt(np.mean(error ** 2)) == pytest.approx(20e-12, rel=0.15)
