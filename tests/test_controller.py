import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "tia_search.sv"
BENCH = ROOT / "tb" / "tia_search_tb.sv"


def run_bench(folder, sources):
    image = folder / "tia_search_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    if build.returncode:
        return build.returncode, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    return run.returncode, run.stdout + run.stderr


def failures(log):
    counts = re.findall(r"(?m)^failures = (\d+)$", log)
    return int(counts[-1]) if counts else None


def test_bench_passes(tmp_path):
    code, log = run_bench(tmp_path, [DESIGN, BENCH])
    assert code == 0, log
    assert failures(log) == 0, log


def test_missing_source_fails(tmp_path):
    code, log = run_bench(tmp_path, [tmp_path / "tia_search.sv", BENCH])
    assert code != 0
    assert failures(log) is None


def test_inverted_comparator_is_caught(tmp_path):
    broken = tmp_path / "tia_search.sv"
    text = DESIGN.read_text()
    assert "comp ? code & ~probe : code" in text
    broken.write_text(text.replace("comp ? code & ~probe : code", "!comp ? code & ~probe : code"))
    code, log = run_bench(tmp_path, [broken, BENCH])
    assert code != 0
    assert failures(log) > 0
