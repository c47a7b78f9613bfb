import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NAMES = ("source", "pad", "source070", "pad070")


def run_post(folder):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "PYTHONPATH": str(ROOT)}
    return subprocess.run([sys.executable, str(ROOT / "bench" / "ac_post.py")], env=environment,
                          capture_output=True, text=True)


def lay_out(folder, text):
    for name in NAMES:
        (folder / f"zout_{name}.dat").write_text(text)


def figures(stdout):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines())}


def test_known_network(tmp_path):
    lay_out(tmp_path, (CASES / "zout_known.dat").read_text())
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    # the case is [100 ohm + (3 mH || 10 kohm)] || 3.3 pF
    for name in NAMES:
        assert found[f"zout_r0_ohm_{name}"] == pytest.approx(100, rel=1e-3)
        assert found[f"zout_l_mh_{name}"] == pytest.approx(3, rel=1e-3)
        assert found[f"zout_rhf_kohm_{name}"] == pytest.approx(10, rel=1e-3)
        assert found[f"zout_c_pf_{name}"] == pytest.approx(3.3, rel=1e-3)
        assert found[f"zout_misfit_pct_{name}"] == pytest.approx(0, abs=0.1)
    assert len(found) == 5 * len(NAMES)


def test_missing_case_fails(tmp_path):
    lay_out(tmp_path, (CASES / "zout_known.dat").read_text())
    (tmp_path / "zout_pad070.dat").unlink()
    assert run_post(tmp_path).returncode != 0


def test_sweep_without_its_header_fails(tmp_path):
    lines = (CASES / "zout_known.dat").read_text().splitlines()
    lay_out(tmp_path, "\n".join(lines[1:]) + "\n")
    assert run_post(tmp_path).returncode != 0


def test_magnitude_alone_fails(tmp_path):
    lines = (CASES / "zout_known.dat").read_text().splitlines()
    lay_out(tmp_path, "\n".join([" frequency         zout              zout"] +
                                [" ".join(line.split()[:2]) for line in lines[1:]]) + "\n")
    assert run_post(tmp_path).returncode != 0
