import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tia import measure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# answers of the cases, from tests/cases/make_range_change.py
FAST = 2e-6 * math.log(0.45 / 0.5e-3)
SLOW = 3e-6 * math.log(0.45 / 0.5e-3)
ENVELOPE = 4e-6 * math.log(0.579 / 0.5e-3)
CLIMB = 2e-6 * math.log(0.198 / 0.5e-3)


def load(name):
    time, vout, pin, _ = np.loadtxt(CASES / f"range_change_{name}.dat", skiprows=1).T
    return time, vout, pin


def settling(name, rising):
    time, vout, pin = load(name)
    edge = measure.edge_time(time, pin, rising, 1.0)
    return measure.settling_time(time, vout, edge, 0.5e-3, 20e-6, 50e-6)


def run_post(folder):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "PYTHONPATH": str(ROOT)}
    return subprocess.run([sys.executable, str(ROOT / "bench" / "range_change_post.py")], env=environment,
                          capture_output=True, text=True)


def place(folder, up, down, recovery, pushed="climbs"):
    for case, name in (("up", up), ("down", down), ("recovery", recovery), ("pushed", pushed)):
        shutil.copy(CASES / f"range_change_{name}.dat", folder / f"range_change_{case}.dat")


def figures(done):
    assert done.returncode == 0, done.stderr
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in done.stdout.splitlines()}


# edge

def test_edge_found_in_both_directions():
    time, _, pin = load("falls")
    assert measure.edge_time(time, pin, True, 1.0) == pytest.approx(150e-6, abs=1e-9)
    time, _, pin = load("rises")
    assert measure.edge_time(time, pin, False, 1.0) == pytest.approx(150e-6, abs=1e-9)


def test_edge_in_the_wrong_direction_fails():
    time, _, pin = load("falls")
    with pytest.raises(ValueError, match="rises where it should fall"):
        measure.edge_time(time, pin, False, 1.0)


def test_edge_needs_one_crossing_and_a_swing():
    time = np.arange(6.0)
    with pytest.raises(ValueError, match="2 times"):
        measure.edge_time(time, [0, 1.8, 1.8, 0, 0, 0], True, 1.0)
    with pytest.raises(ValueError, match="under"):
        measure.edge_time(time, [0, 0, 0.5, 0.5, 0.5, 0.5], True, 1.0)


# settling

def test_step_settles_at_its_known_time_both_ways():
    assert settling("falls", True) == pytest.approx(FAST, abs=0.02e-6)
    assert settling("rises", False) == pytest.approx(FAST, abs=0.02e-6)
    assert settling("rises_slowly", False) == pytest.approx(SLOW, abs=0.02e-6)


def test_ringing_is_timed_at_its_last_exit():
    found = settling("rings", True)
    assert ENVELOPE - 2.5e-6 < found < ENVELOPE


def test_creeping_record_never_settles():
    with pytest.raises(ValueError, match="moves by"):
        settling("creeps", True)


def test_record_inside_the_band_settles_at_once():
    time = np.linspace(0, 100e-6, 101)
    assert measure.settling_time(time, 0.75 + 1e-4 * (time > 50e-6), 50e-6, 0.5e-3, 20e-6, 50e-6) == 0


def test_settling_refuses_bad_records():
    time, vout, _ = load("falls")
    with pytest.raises(ValueError):
        measure.settling_time(time, vout, 290e-6, 0.5e-3, 20e-6, 50e-6)
    with pytest.raises(ValueError):
        measure.settling_time(time, vout, 150e-6, 0.5e-3, 20e-6, 0.5e-3)
    broken = vout.copy()
    broken[500] = np.nan
    with pytest.raises(ValueError):
        measure.settling_time(time, broken, 150e-6, 0.5e-3, 20e-6, 50e-6)
    with pytest.raises(ValueError):
        measure.settling_time(time[::-1], vout, 150e-6, 0.5e-3, 20e-6, 50e-6)


# post

def test_post_reads_every_case_and_keeps_the_worst_last(tmp_path):
    place(tmp_path, "falls", "rises", "rings")
    found = figures(run_post(tmp_path))
    assert found["t_up_us"] == pytest.approx(1e6 * FAST, abs=0.02)
    assert found["t_down_us"] == pytest.approx(1e6 * FAST, abs=0.02)
    assert found["t_us"] == pytest.approx(found["t_recovery_us"])
    assert 1e6 * ENVELOPE - 2.5 < found["t_us"] < 1e6 * ENVELOPE
    assert found["vout_before_up"] == pytest.approx(1.2, abs=1e-6)
    assert found["vout_after_up"] == pytest.approx(0.75, abs=1e-6)
    assert found["in_before_up"] == pytest.approx(0.7)
    assert found["t_pushed_us"] == pytest.approx(1e6 * CLIMB, abs=0.02)
    assert found["vout_before_pushed"] == pytest.approx(0.002, abs=1e-6)
    assert found["vout_after_pushed"] == pytest.approx(0.2, abs=1e-6)


def test_post_keeps_the_pushed_case_where_it_is_the_worst(tmp_path):
    place(tmp_path, "falls", "rises", "falls", "rings")
    found = figures(run_post(tmp_path))
    assert found["t_us"] == pytest.approx(found["t_pushed_us"])
    assert found["t_us"] > 1e6 * FAST + 5


def test_post_keeps_the_worst_first(tmp_path):
    place(tmp_path, "rings", "rises", "falls")
    found = figures(run_post(tmp_path))
    assert found["t_us"] == pytest.approx(found["t_up_us"])
    assert found["t_us"] > 1e6 * FAST + 5


def test_post_keeps_the_worst_between(tmp_path):
    place(tmp_path, "falls", "rises_slowly", "falls")
    found = figures(run_post(tmp_path))
    assert found["t_us"] == pytest.approx(1e6 * SLOW, abs=0.02)


def test_post_fails_on_a_swapped_edge(tmp_path):
    place(tmp_path, "rises", "rises", "falls")
    assert run_post(tmp_path).returncode != 0


def test_post_fails_on_a_record_that_never_settles(tmp_path):
    place(tmp_path, "falls", "rises", "creeps")
    assert run_post(tmp_path).returncode != 0


def test_post_fails_on_a_missing_case(tmp_path):
    place(tmp_path, "falls", "rises", "falls")
    (tmp_path / "range_change_down.dat").unlink()
    assert run_post(tmp_path).returncode != 0


def test_post_fails_without_the_pushed_case(tmp_path):
    place(tmp_path, "falls", "rises", "falls")
    (tmp_path / "range_change_pushed.dat").unlink()
    assert run_post(tmp_path).returncode != 0


def test_post_fails_on_a_garbled_file(tmp_path):
    place(tmp_path, "falls", "rises", "falls")
    path = tmp_path / "range_change_recovery.dat"
    lines = path.read_text().splitlines()
    lines[400] = " 1.9000000e-04 1.2O00000e+00 1.80 0.7"
    path.write_text("\n".join(lines) + "\n")
    assert run_post(tmp_path).returncode != 0


def test_post_fails_on_a_cut_file(tmp_path):
    place(tmp_path, "falls", "rises", "falls")
    path = tmp_path / "range_change_up.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:300]) + "\n")
    assert run_post(tmp_path).returncode != 0


def test_post_fails_where_vout_does_not_move(tmp_path):
    place(tmp_path, "falls", "rises", "falls")
    path = tmp_path / "range_change_up.dat"
    lines = path.read_text().splitlines()
    flat = [lines[0]] + [" ".join([row.split()[0], "1.2000000e+00", *row.split()[2:]]) for row in lines[1:]]
    path.write_text("\n".join(flat) + "\n")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "did not switch" in done.stderr
