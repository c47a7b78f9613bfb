import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_post(folder):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "PYTHONPATH": str(ROOT)}
    return subprocess.run([sys.executable, str(ROOT / "bench" / "inl_post.py")], env=environment,
                          capture_output=True, text=True)


def test_bowed_sweep(tmp_path):
    (tmp_path / "inl.dat").write_text((CASES / "inl_bow.dat").read_text())
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    value = float(done.stdout.split("=")[1])
    # the case is a line with 1 mV of parabola over a 1 V span: 2/3 of 1 mV over 1 V
    assert abs(value - 0.0667) < 0.002


def test_missing_sweep_fails(tmp_path):
    assert run_post(tmp_path).returncode != 0


def test_cut_sweep_fails(tmp_path):
    lines = (CASES / "inl_bow.dat").read_text().splitlines()
    (tmp_path / "inl.dat").write_text("\n".join(lines[:20]) + "\n")
    assert run_post(tmp_path).returncode != 0


def test_garbled_sweep_fails(tmp_path):
    (tmp_path / "inl.dat").write_text("-2.5e-07 0.2 -2.5e-07 0.7\nnot a number\n")
    assert run_post(tmp_path).returncode != 0


def test_false_operating_point_fails(tmp_path):
    (tmp_path / "inl.dat").write_text((CASES / "inl_false_point.dat").read_text())
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "1 sweep points" in done.stderr


def test_two_column_sweep_fails(tmp_path):
    table = np.loadtxt(CASES / "inl_bow.dat")
    np.savetxt(tmp_path / "inl.dat", table[:, :2])
    assert run_post(tmp_path).returncode != 0


def test_case_file_is_the_documented_bow():
    table = np.loadtxt(CASES / "inl_bow.dat")
    current = table[:, 0]
    assert np.allclose(table[:, 1], 0.7 - 2e6 * current + 1e-3 * (current / 250e-9) ** 2)
    assert np.allclose(table[:, 3], 0.7, atol=2e-6)
