import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "bench" / "crossings_report.py"

LOG = """\
loop ff_cold_high_passives: code=1, pm_deg=65.902, pm_min_deg=64.816
loop ss_hot_low_passives: code=29, pm_deg=70.1, pm_min_deg=60.2
offset ss_cold_high_supply mismatch: ios_na=-2.6327..1.0216(sigma 1)
power tt: p_uw=19.756
row stability, met on the schematic: 60.2 deg (at least 45) at ss_hot_low_passives
"""


NAME = "make crossings at commit abc1234"


def run(folder, text):
    log = folder / "run.log"
    log.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), "--name", NAME, str(log)], capture_output=True, text=True)


def test_figures_land_under_their_corner(tmp_path):
    done = run(tmp_path, LOG)
    assert done.returncode == 0, done.stderr
    page = done.stdout
    loop = page[page.index("\nloop\n"):page.index("\noffset\n")]
    # the ff column comes before the ss column, whatever order the log had
    assert loop.index("ff_cold_high_passives") < loop.index("ss_hot_low_passives")
    assert loop.index("65.902") < loop.index("70.1")
    assert "pm_min_deg" in loop and "64.816" in loop
    assert "-2.6327..1.0216(sigma 1)" in page
    assert "19.756" in page
    assert "- stability: met on the schematic: 60.2 deg" in page


def test_log_without_figures_fails(tmp_path):
    assert run(tmp_path, "ngspice crashed\n").returncode != 0


def test_missing_log_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "--name", NAME, str(tmp_path / "none.log")],
                          capture_output=True)
    assert done.returncode != 0


def test_page_names_its_runs(tmp_path):
    page = run(tmp_path, LOG).stdout
    assert "come from make crossings at commit abc1234." in " ".join(page.split())


def test_missing_or_empty_name_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    for name in ([], ["--name", " "]):
        done = subprocess.run([sys.executable, str(SCRIPT), *name, str(log)], capture_output=True)
        assert done.returncode != 0


def test_message_with_an_equals_sign_is_no_figure(tmp_path):
    message = ("ngspice had not finished after 30 minutes (patience = 3 triples every time-out); "
               "see build/run.log")
    done = run(tmp_path, LOG + f"loop2 ff_hot_low_supply: {message}\n")
    assert done.returncode == 0, done.stderr
    page = done.stdout
    assert "\nloop2\n" not in page
    assert f"- loop2 ff_hot_low_supply: {message}\n" in page
    assert "patience " not in page.replace(message, "")
