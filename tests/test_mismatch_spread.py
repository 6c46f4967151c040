import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import mismatch_spread  # noqa: E402

SCRIPT = Path(mismatch_spread.__file__)


def logs(folder, values, name="input_estimate"):
    paths = []
    for index, value in enumerate(values):
        path = folder / f"sample_{index}.log"
        path.write_text(f"density = 0\n{name} = {value}\nestimate_error = 0.5\n")
        paths.append(path)
    return paths


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_mean_and_sigma_of_known_values(tmp_path):
    mean, sigma, _ = mismatch_spread.spread(logs(tmp_path, [0.001, 0.003, -0.004, 0.004]), "input_estimate", 4)
    assert mean == pytest.approx(0.001, abs=1e-12)
    assert sigma == pytest.approx((38e-6 / 3) ** 0.5, rel=1e-9)  # sample sigma, n - 1


def test_order_does_not_matter(tmp_path):
    paths = logs(tmp_path, [0.002, -0.001, 0.0005])
    forward = mismatch_spread.spread(paths, "input_estimate", 3)
    backward = mismatch_spread.spread(paths[::-1], "input_estimate", 3)
    assert forward[:2] == pytest.approx(backward[:2], abs=1e-15)


def test_printed_in_millivolts(tmp_path):
    done = run("input_estimate", *logs(tmp_path, [0.001, 0.003]), "--count", 2, "--scale", 800, "--unit", "mV")
    assert done.returncode == 0, done.stderr
    assert "mean 1.6 mV, sigma 1.131 mV" in done.stdout


def test_other_figures_are_not_read(tmp_path):
    paths = logs(tmp_path, [0.001, 0.003])
    mean, _, _ = mismatch_spread.spread(paths, "estimate_error", 2)
    assert mean == 0.5


@pytest.mark.parametrize("damage", ["missing_file", "missing_figure", "twice", "garbled", "nan", "count"])
def test_bad_input_fails(tmp_path, damage):
    paths = logs(tmp_path, [0.001, 0.003, 0.002])
    if damage == "missing_file":
        paths[1].unlink()
    elif damage == "missing_figure":
        paths[1].write_text("density = 0\n")
    elif damage == "twice":
        paths[1].write_text("input_estimate = 0.001\ninput_estimate = 0.002\n")
    elif damage == "garbled":
        paths[1].write_text("input_estimate = 0.0o1\n")
    elif damage == "nan":
        paths[1].write_text("input_estimate = nan\n")
    count = 4 if damage == "count" else 3
    done = run("input_estimate", *paths, "--count", count)
    assert done.returncode != 0
    assert "mismatch_spread:" in done.stderr
    assert "mean" not in done.stdout
