import math
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "noise_share.py"
sys.path.insert(0, str(SCRIPT.parent))
import noise_share  # noqa: E402

BAND = ["20", "20000"]


def contributions(ota=(3e-6, 4e-6), others=(12e-6,), total=None, extra=""):
    """A print all listing as ngspice writes it, with sub-entries under each device."""
    lines = []
    devices = [f"m.xota.xm{index}.msky130_fd_pr__pfet_01v8_lvt" for index in range(len(ota))]
    for name, value in zip(devices, ota):
        lines.append(f"inoise_total.{name} = {value:.10e}")
        lines.append(f"inoise_total.{name}.1overf = {0.9 * value:.10e}")
        lines.append(f"inoise_total.{name}.id = {0.4 * value:.10e}")
    for index, value in enumerate(others):
        lines.append(f"inoise_total_r.xnet.xr{index}.rbody = {value:.10e}")
        lines.append(f"inoise_total_r.xnet.xr{index}.rbody_thermal = {value:.10e}")
        lines.append(f"inoise_total.m.xi2.xota.xm{index}.msky130_fd_pr__nfet_01v8 = 0")
    if total is None:
        total = math.sqrt(sum(value ** 2 for value in ota + others))
    lines.append(f"inoise_total = {total:.10e}")
    lines.append(f"onoise_total.m.xota.xm0.msky130_fd_pr__pfet_01v8_lvt = {1e-3:.10e}")
    return "\n".join(lines) + "\n" + extra


def run(path, *args):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), "--instance", "xota", "--gain", "3",
                           "--band", *BAND, "--name", "ota1_nv", *args], capture_output=True, text=True)


def figure(output):
    values = [line.split("=")[1] for line in output.splitlines() if line.startswith("ota1_nv =")]
    assert len(values) == 1
    return float(values[0])


def test_share_of_known_devices(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(contributions())
    result = run(path)
    assert result.returncode == 0, result.stderr

    # 3 and 4 uV add to 5 uV, a third of it at the OTA input, over 19980 Hz
    assert figure(result.stdout) == pytest.approx(5e-6 / 3 / math.sqrt(19980) * 1e9, rel=1e-4)


def test_other_instances_left_out(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(contributions(ota=(6e-6,), others=(2e-6, 9e-6)))
    total, share = noise_share.block_share(path, "xota")
    assert share == pytest.approx(6e-6, rel=1e-6)
    total, share = noise_share.block_share(path, "xnet")
    assert share == pytest.approx(math.hypot(2e-6, 9e-6), rel=1e-6)


def test_sub_entries_not_counted_twice():
    entries = {"m.xota.xm1.mp": 4.0, "m.xota.xm1.mp.1overf": 3.0, "r.xnet.xr1.rbody": 2.0,
               "r.xnet.xr1.rbody_thermal": 2.0}
    assert noise_share.device_totals(entries) == {"m.xota.xm1.mp": 4.0, "r.xnet.xr1.rbody": 2.0}


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "ota1_nv" not in result.stdout


@pytest.mark.parametrize("text", [
    contributions(extra="inoise_total.m.xota.xm9.mp = nan\n"),
    contributions(extra="garbage line\n"),
    contributions(total=20e-6),
    contributions().replace("inoise_total = ", "inoise_sum = "),
    "",
])
def test_garbled_input_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    result = run(path)
    assert result.returncode != 0
    assert "ota1_nv" not in result.stdout


def test_nan_sub_entry_named_and_left_out(tmp_path):
    lines = contributions().splitlines()
    first = next(index for index, line in enumerate(lines) if ".id = " in line)
    lines[first] = lines[first].split("=")[0] + "= nan"
    path = tmp_path / "noise.txt"
    path.write_text("\n".join(lines) + "\n")
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == pytest.approx(5e-6 / 3 / math.sqrt(19980) * 1e9, rel=1e-4)
    assert ".id is nan" in result.stderr


def test_absent_instance_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(contributions())
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "--instance", "xnone", "--gain", "3",
                             "--band", *BAND, "--name", "ota1_nv"], capture_output=True, text=True)
    assert result.returncode != 0
