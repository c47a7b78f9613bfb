import json
import math
import shutil
from pathlib import Path

import pytest

from tia import plots, tables
from tia.runs import CONFIGS, CORNERS, Run, RunError, band_span, extremes, read_model, read_specs, read_values, span

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "tests" / "cases" / "model_made_up.json"
RANGE2_ROWS = "tests/cases/range2_rows.toml"
CODES = {"tt": 13, "ss_cold": 1, "ff_hot": 29}

# row, bench, value at tt, ss_cold, ff_hot
POINTS = [
    ("transimpedance", "trim", (1.99, 2.002, 2.001)),
    ("bandwidth", "ac", (118.1, 101.7, 126.9)),
    ("phase_margin", "loop", (68.7, 64.8, 71.7)),
    ("stability", "loop", (62.9, 63.6, 60.9)),
    ("noise", "noise", (130.0, 128.9, 131.3)),
    ("startup", "startup", (11.0, 23.1, 4.9)),
    ("bias_current", "startup", (0.99, 0.55, 1.66)),
    ("inl", "inl", (0.015, 0.039, 0.033)),
    ("trim_glitch", "glitch", (1.99, 2.002, 2.001)),
    ("comparator_offset", "comp", (0.03, -0.10, 0.10)),
    ("comparator_offset_short", "comp_short", (0.0, -0.05, 0.04)),
    ("comparator_offset_070", "comp_short", (0.01, -0.06, 0.02)),
    ("range1_hold", "hold", (1.99, 2.002, 2.001)),
    ("range2_test_mode", "hold", (0.1995, 0.2003, 0.2001)),
    ("range2_transimpedance", "trim", (0.1995, 0.2003, 0.2001)),
    ("range2_bandwidth", "ac", (95.0, 80.2, 104.4)),
    ("range2_phase_margin", "loop2", (61.0, 58.3, 64.2)),
    ("range2_stability", "loop2", (55.1, 52.0, 50.9)),
    ("range2_noise", "noise", (1.003, 0.998, 1.010)),
    ("range2_inl", "inl2", (0.02, 0.05, 0.04)),
    ("range_change", "range_change", (12.5, 20.1, 8.7)),
    ("trimmed_offset", "trim", (-0.15, -0.16, 0.21)),
    ("offset_settling", "trim", (0.083, 0.066, 0.04)),
    ("offset_vref_current", "offset_step", (73.3, 53.7, 98.6)),
    ("offset_monotonic", "offset_step", (0.39, 0.39, 0.40)),
    ("offset_model_3sigma", "model", (-2.40, -1.93, 2.77)),
]
# rows at one corner: row, bench, corner, value
SINGLE = [
    ("offset_near_settling", "near", "ss_cold", 0.0002),
    ("offset_near_error", "near", "ss_cold", 0.084),
    ("offset_noise", "noise", "tt", 123.6),
    ("offset_drift_cold", "drift", "tt", 0.18),
    ("offset_drift_hot", "drift", "tt", -0.46),
    ("offset_model_drift_m40", "model", "tt", 0.46),
    ("offset_model_drift_85", "model", "tt", -0.29),
    ("offset_yield", "model", "tt", 99.9),
]
CODE_BENCHES = ("trim", "glitch", "hold", "ac", "loop", "loop2", "noise", "inl", "inl2", "range_change")
BENCHES = ("ac", "loop", "loop2", "noise", "inl", "inl2", "range_change", "power", "startup", "comp", "trim", "glitch",
           "hold", "comp_short", "offset_step", "near", "drift", "model")
# low and high ends of the comparator's 3 sigma rows at tt, ss_cold and ff_hot
THRESHOLDS = {"comparator_threshold_3sigma": ((-1.8, 1.9), (-1.7, 1.85), (-1.75, 2.0)),
              "comparator_threshold_3sigma_070": ((-2.1, 1.95), (-2.0, 1.9), (-2.2, 2.05)),
              "comparator_threshold_070_trim": ((-1.6, 1.5), (-1.5, 1.4), (-1.7, 1.6)),
              "offset_step": ((0.38, 0.47), (0.37, 0.48), (0.38, 0.48)),
              "offset_range": ((11.2, 12.9), (11.0, 12.8), (11.4, 13.1))}
SAMPLE_BENCHES = {"comparator_threshold_3sigma": "comp_short", "comparator_threshold_3sigma_070": "comp_short",
                  "comparator_threshold_070_trim": "comp_short", "offset_step": "offset_step",
                  "offset_range": "offset_step"}


def write_log(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    commands = ("trim", "glitch", "hold", "near", "drift", "logic", "flow", "model")
    name = "command.log" if folder.parent.name in commands else "run.log"
    (folder / name).write_text("".join(f"{key} = {value}\n" for key, value in lines.items()))


def start_run(folder, netlist):
    (folder / "netlists").mkdir(parents=True)
    if netlist == "extracted":
        (folder / "netlists/tia_core.spice").write_text("* tia_core, extracted by Magic\n")
    return folder / "spec"


def write_values(spec, rows):
    spec.mkdir(exist_ok=True)
    lines = [f'{row},"{where}",{value},,schematic\n' for row, where, value in rows]
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(lines))


def make_run(folder, netlist, samples=True):
    """A run folder with every row and log that the tables read, in signoff's layout."""
    spec = start_run(folder, netlist)
    rows = [("function_tt", "tt", 1.99), ("power", "tt", 19.76)]
    for row, bench, values in POINTS:
        rows += [(row, corner, value) for corner, value in zip(CORNERS, values)]
    rows += [(row, corner, value) for row, _, corner, value in SINGLE]
    for corner in CORNERS:
        for bench in BENCHES:
            figures = {"code": CODES[corner]} if bench in CODE_BENCHES else {}
            if bench == "noise":
                figures["in_sim_fa"] = 93.0
            write_log(spec / bench / corner, figures)
        write_log(spec / "sheet" / corner, {"rs_set": 1990.1})
    write_log(spec / "logic/tt", {"failures": 0})
    rows.append(("logic_bench", "tt", 0.0))
    write_log(spec / "flow/tt", {"setup_slack_ns": 2498.4, "hold_slack_ns": 0.288, "violations": 0})
    rows += [("flow_setup_slack", "tt", 2498.4), ("flow_hold_slack", "tt", 0.288), ("flow_violations", "tt", 0.0)]
    if samples:
        rows += [("offset", "tt, 3sigma of 30 samples", -3.57), ("offset", "tt, 3sigma of 30 samples", 2.15)]
        rows += [("trim_mismatch", f"tt sample {index}", 1.99 - index / 1000) for index in (1, 2)]
        rows += [("range2_trim_mismatch", f"tt sample {index}", 0.2 - index / 1000) for index in (1, 2)]
        rows += [("trimmed_offset_mismatch", "tt, 3sigma of 30 samples", value) for value in (-1.9, 1.7)]
        for index in (1, 2):
            write_log(spec / "offset" / f"tt_sample_{index}", {})
            write_log(spec / "trim" / f"tt_sample_{index}", {"code": 13})
        for row, ends in THRESHOLDS.items():
            for corner, (low, high) in zip(CORNERS, ends):
                rows += [(row, f"{corner}, 3sigma of 30 samples", value) for value in (low, high)]
        for corner in CORNERS:
            for bench in set(SAMPLE_BENCHES.values()):
                write_log(spec / bench / f"{corner}_sample_1", {})
    write_values(spec, rows)
    specs, _ = tables.read_specs()
    items = [{"name": name, "status": "pass", "text": ""} for name, spec in specs.items() if not spec.get("stretch")]
    notes = [f"stretch row {name}, met on the schematic: 1" for name, spec in specs.items() if spec.get("stretch")]
    (folder / "report.json").write_text(json.dumps({"checks": {"spec": {"items": items, "notes": notes}}}))
    return folder


def make_offset_run(folder):
    """The schematic offset run of make schematic: the offset's samples alone."""
    spec = start_run(folder, "schematic")
    for index in (1, 2):
        write_log(spec / "offset" / f"tt_sample_{index}", {})
    write_values(spec, [("offset", "tt, 3sigma of 30 samples", value) for value in (-3.1, 1.95)])
    return folder


def make_power_run(folder):
    """The power run of make crossings at the three corners."""
    spec = start_run(folder, "extracted")
    for corner, (power, power2) in zip(CORNERS, ((19.76, 22.4), (9.9, 11.3), (36.3, 40.15))):
        write_log(spec / "power" / corner, {"p_uw": power, "p2_uw": power2})
    write_values(spec, [("power", "tt", 19.76)])
    return folder


def add_models(folder):
    base = json.loads(MODEL.read_text())
    for corner in CORNERS:
        model = base | {"corner": corner}
        if corner != "tt":
            model |= {"sheet_sigma_pct": 0.0}
        path = folder / "spec/model" / corner / "model.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(model))


@pytest.fixture(autouse=True)
def range2_rows(monkeypatch):
    """The range-2 rows that signoff/tia.toml may not hold yet, under the configuration's own."""
    monkeypatch.setattr(tables, "read_specs", lambda: read_specs((RANGE2_ROWS, *CONFIGS)))


@pytest.fixture
def runs(tmp_path):
    extracted = make_run(tmp_path / "extracted", "extracted")
    schematic = make_run(tmp_path / "schematic", "schematic", samples=False)
    make_offset_run(schematic / "offset")
    make_power_run(tmp_path / "power")
    readme = tmp_path / "README.md"
    readme.write_text("# head\n\n<!-- begin results: generated by make tables -->\n<!-- end results -->\n\ntail\n")
    datasheet = tmp_path / "datasheet.rst"
    datasheet.write_text("Datasheet\n=========\n\n" + "".join(
        f".. begin {name}: generated by make tables\n.. end {name}\n\n" for name in
        ("characteristics", "block figures", "offset trim", "gain before trim", "gain after trim",
         "gain over temperature", "trim yield", "model parameters")))
    arguments = ["--extracted", str(extracted), "--extracted-name", "run E", "--schematic", str(schematic),
                 "--schematic-name", "run S", "--readme", str(readme), "--datasheet", str(datasheet),
                 "--schematic-offset", str(schematic / "offset"), "--power", str(tmp_path / "power"),
                 "--power-name", "run P"]
    return extracted, schematic, readme, datasheet, arguments


def test_span_in_either_order():
    assert span({"tt": 2.0, "ss_cold": 1.0, "ff_hot": 3.0}) == (1.0, 2.0, 3.0)
    assert span({"tt": 2.0, "ss_cold": 3.0, "ff_hot": 1.0}) == (1.0, 2.0, 3.0)
    assert span({"tt": -1.0, "ss_cold": -4.0, "ff_hot": 5.0}) == (-4.0, -1.0, 5.0)
    assert extremes([0.5, -0.25]) == extremes([-0.25, 0.5]) == (-0.25, 0.5)


def test_span_fails_on_missing_or_garbled():
    with pytest.raises(RunError):
        span({"tt": 2.0, "ss_cold": 1.0})
    for garbled in (None, "abc", math.nan, True, (1.0, 2.0)):
        with pytest.raises(RunError):
            span({"tt": 2.0, "ss_cold": garbled, "ff_hot": 3.0})
    with pytest.raises(RunError):
        extremes([])


def test_band_span():
    assert band_span(-3.5, 2.5) == (-3.5, -0.5, 2.5)
    with pytest.raises(RunError):
        band_span(2.5, -3.5)


def test_values_fail_on_missing_file_absent_row_and_garbled_number(tmp_path, runs):
    extracted = runs[0]
    with pytest.raises(RunError):
        read_values(tmp_path / "none.csv")
    run = Run(extracted, "run E", "extracted")
    assert run.point("bandwidth", "ss_cold") == 101.7
    with pytest.raises(RunError):
        run.point("bandwidth", "ss_hot")
    values = extracted / "spec/values.csv"
    values.write_text(values.read_text().replace("101.7", "1O1.7"))
    with pytest.raises(RunError):
        read_values(values)


def test_band_from_sigma_and_samples(runs):
    run = Run(runs[0], "run E", "extracted")
    assert run.band("offset", "tt") == (-3.57, 2.15)
    assert run.band("trim_mismatch", "tt") == (1.988, 1.989)
    assert run.sample_codes("trim", "tt") == [13]
    with pytest.raises(RunError):
        run.band("offset", "ss_cold")


def test_run_must_be_of_its_kind(runs):
    with pytest.raises(RunError):
        Run(runs[1], "run S", "extracted")
    with pytest.raises(RunError):
        Run(runs[0], "run E", "schematic")
    with pytest.raises(RunError):
        Run(runs[0], " ", "extracted")


def test_made_up_model(tmp_path):
    model = read_model(MODEL, "tt")
    assert model["code_model"] == 12 and model["drift"][2] == (85.0, 2.5)
    assert read_model(tmp_path / "none.json", "tt") is None
    with pytest.raises(RunError):
        read_model(MODEL, "ss_cold")
    for change in ({"bw_khz": "fast"}, {"code": 32}, {"drift": [[27, 0.0, 1.0]]}, {"noise_fa": None},
                   {"draws": 0}, {"yield_pct": None}):
        path = tmp_path / "model.json"
        path.write_text(json.dumps(json.loads(MODEL.read_text()) | change))
        with pytest.raises(RunError):
            read_model(path, "tt")
    model = json.loads(MODEL.read_text())
    del model["z_err_pct"]
    path.write_text(json.dumps(model))
    with pytest.raises(RunError):
        read_model(path, "tt")


def test_tables_without_model(runs):
    extracted, _, readme, datasheet, arguments = runs
    assert tables.main(arguments) == 0
    text = readme.read_text()
    assert text.startswith("# head\n") and text.endswith("tail\n")
    assert "| Post-trim transimpedance (MΩ) | 1.94 to 2.06 | tt | 13 | 1.990 | 1.990 | not run | met |" in text
    assert "| -3.57 to 2.15 | -3.10 to 1.95 | not run |" in text
    sheet = datasheet.read_text()
    # bandwidth least at ss_cold and greatest at ff_hot
    assert "     - 101.7\n     - 118.1\n     - 126.9\n" in sheet
    assert "which has not run there" in sheet and "gain_drift.png" not in sheet
    assert "comes from the model bench of run E, which has not run at tt." in " ".join(text.split())


def test_tables_with_model_and_disagreeing_codes(runs):
    extracted, _, readme, datasheet, arguments = runs
    add_models(extracted)
    write_log(extracted / "spec/ac/tt", {"code": 14})
    assert tables.main(arguments) == 0
    text = readme.read_text()
    assert "| tt | extracted ac 14, trim 13; schematic 13; model 12 | 118.1 | 118.1 | 111.0 |" in text
    assert "| extracted and schematic 13; model 12 | 1.990 | 1.990 | 2.010 |" in text
    sheet = datasheet.read_text()
    assert "plots/gain_drift.png" in sheet
    assert "   * - Least to greatest\n     - -1.50 to 2.50\n" in sheet


def test_tables_fail_and_leave_files(runs):
    extracted, _, readme, datasheet, arguments = runs
    before = readme.read_text(), datasheet.read_text()
    values = extracted / "spec/values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith("noise,")))
    assert tables.main(arguments) == 1
    assert (readme.read_text(), datasheet.read_text()) == before
    shutil.rmtree(extracted / "spec/noise/tt")
    assert tables.main(arguments) == 1


def test_markers_must_be_there_once():
    text = "a\n<!-- begin results: generated by make tables -->\nold\n<!-- end results -->\nb\n"
    assert tables.replace_parts(text, {"results": "new"}, "markdown") == (
        "a\n<!-- begin results: generated by make tables -->\n\nnew\n\n<!-- end results -->\nb\n")
    with pytest.raises(RunError):
        tables.replace_parts("a\n", {"results": "new"}, "markdown")
    with pytest.raises(RunError):
        tables.replace_parts(text + text, {"results": "new"}, "markdown")


def test_plots(runs, tmp_path):
    extracted, schematic, _, _, arguments = runs
    for corner in CORNERS:
        (extracted / "spec/ac" / corner / "ac.dat").write_text(
            " frequency z\n 1e2 2e6\n 1e5 1.4e6\n 1e7 1e3\n")
        (extracted / "spec/ac" / corner / "ac2.dat").write_text(
            " frequency z2\n 1e2 2e5\n 1e5 1.5e5\n 1e7 1e3\n")
        (extracted / "spec/noise" / corner / "noise.dat").write_text(
            " frequency in_total in_sim\n 1e1 600 590\n 1e3 130 93\n 1e6 4000 3990\n")
    folder = tmp_path / "plots"
    folder.mkdir()
    options = arguments[:8] + [str(folder)]
    assert plots.main(options) == 0
    assert sorted(path.name for path in folder.iterdir()) == ["noise.png", "transimpedance.png", "trim.png"]
    add_models(extracted)
    assert plots.main(options) == 0
    assert (folder / "gain_drift.png").stat().st_size < 100_000
    (extracted / "spec/ac/ss_cold/ac2.dat").unlink()
    assert plots.main(options) == 1
    (extracted / "spec/ac/ss_cold/ac2.dat").write_text(" frequency z\n 1e2 2e5\n 1e5 1.5e5\n")
    assert plots.main(options) == 1


def test_range2_rows_and_drift(runs):
    extracted, _, readme, datasheet, arguments = runs
    add_models(extracted)
    assert tables.main(arguments) == 0
    text = readme.read_text()
    assert ("| Transimpedance on range 1's kept code (MΩ) | 0.194 to 0.206 | tt | extracted and schematic 13; model 12 "
            "| 0.1995 | 0.1995 | 0.2010 | met |") in text
    assert "| 0.1980 to 0.1990 | not run |  | met |" in text
    # the model's range-2 noise is in fA/rtHz, the row's in pA/rtHz
    assert "| ≤ 2 | tt | extracted and schematic 13; model 12 | 1.003 | 1.003 | 1.005 | met |" in text
    assert "| Settling to 0.5 mV after RANGE is toggled, worst of three changes (µs) | ≤ 50 | tt | 13 | 12.5 |" in text
    assert "worst of -250, 0 and +250 nA (deg) | ≥ 45 | tt | 0 to 31 | 62.9 |" in text
    drift = "is 1.5% below\n2.00 MΩ at -40 °C and 2.5% above it at 85 °C in the model at tt, from the model bench of run E."
    assert drift in text and text.index(drift) < text.index("The project's own rows")
    assert "No code corrected for temperature is provided yet." in " ".join(text.split())
    sheet = datasheet.read_text()
    characteristics = sheet[sheet.index(".. begin characteristics"):]
    assert characteristics.index("1.5% below") < characteristics.index(".. list-table::")
    # range 2's gain error against 200 kOhm, least at tt and greatest at ss_cold
    assert "   * - Gain error on range 1's kept code\n     - extracted\n     - 13 / 1 / 29\n     - -0.25\n" in sheet
    assert ("   * - Power in range 2, comparator idle\n     - extracted\n     - none\n     - 11.30\n     - 22.40\n"
            "     - 40.15\n") in sheet
    assert "Its power is from run P" in sheet


def test_drift_needs_both_ends(runs):
    extracted, _, _, _, arguments = runs
    add_models(extracted)
    path = extracted / "spec/model/tt/model.json"
    model = json.loads(path.read_text())
    model["drift"] = [pair for pair in model["drift"] if pair[0] != 85]
    path.write_text(json.dumps(model))
    assert tables.main(arguments) == 1


def test_schematic_offset_and_comparator_rows(runs, capsys):
    extracted, schematic, readme, datasheet, arguments = runs
    assert tables.main(arguments) == 0
    text = readme.read_text()
    assert "| Untrimmed offset current, mean ± 3σ of 30 samples (nA) | -5 to 5 | tt | 16 | -3.57 to 2.15 | -3.10 to 1.95 |" in text
    assert ("| Comparator threshold at 1.2 V on comp_short, mean ± 3σ of 30 samples (mV) | -3 to 3 | tt |  "
            "| -1.80 to 1.90 |  |") in text
    assert "|  |  | ff_hot |  | -1.75 to 2.00 |  |" in text
    assert ("| Comparator threshold at 0.70 V on comp_short, mean ± 3σ of 30 samples (mV) | -3 to 3 | tt |  "
            "| -2.10 to 1.95 |  |") in text
    assert "|  |  | ff_hot |  | -2.20 to 2.05 |  |" in text
    assert "| Comparator threshold at 1.2 V on the whole channel, with kickback (mV) | -2 to 2 | tt |  | 0.03 | 0.03 |" in text
    assert "| Comparator threshold at 0.70 V on comp_short, with kickback (mV) | -2 to 2 | tt |  | 0.01 |  |" in text
    assert "|  |  | ss_cold |  | -0.05 |  |" in text
    assert "| Range 2 read in test mode after DONE, RANGE high throughout (MΩ) | 0.194 to 0.206 | tt | 13 | 0.1995 | 0.1995 |" in text
    assert "     - schematic, 30 samples at tt\n     - 16\n     - -3.10\n     - -0.58\n     - 1.95\n" in datasheet.read_text()
    before = readme.read_text()
    shutil.rmtree(schematic / "offset/spec/offset")
    assert tables.main(arguments) == 1
    assert "offset bench did not run" in capsys.readouterr().err
    shutil.rmtree(schematic / "offset")
    assert tables.main(arguments) == 1
    assert readme.read_text() == before


def test_comparator_rows_missing_or_short(runs, capsys):
    extracted, arguments = runs[0], runs[4]
    values = extracted / "spec/values.csv"
    kept = values.read_text()
    values.write_text("".join(line for line in kept.splitlines(True)
                              if not line.startswith("comparator_threshold_3sigma_070,\"ss_cold")))
    assert tables.main(arguments) == 1
    assert "no samples of comparator_threshold_3sigma_070 at ss_cold" in capsys.readouterr().err
    values.write_text(kept)
    shutil.rmtree(extracted / "spec/comp_short/ff_hot_sample_1")
    assert tables.main(arguments) == 1
    assert "comp_short bench did not run at ff_hot" in capsys.readouterr().err


def test_power_run_needs_range2_at_every_corner(runs, tmp_path, capsys):
    arguments = runs[4]
    write_log(tmp_path / "power/spec/power/ff_hot", {"p_uw": 36.3})
    assert tables.main(arguments) == 1
    assert "no line 'p2_uw = number'" in capsys.readouterr().err
    shutil.rmtree(tmp_path / "power/spec/power/ff_hot")
    assert tables.main(arguments) == 1
    assert "power bench did not run at ff_hot" in capsys.readouterr().err


def test_row_missing_from_run_or_configuration(runs, monkeypatch, capsys):
    extracted, schematic, _, _, arguments = runs
    values = schematic / "spec/values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True)
                              if not line.startswith("range_change,")))
    assert tables.main(arguments) == 1
    assert "no row range_change at tt" in capsys.readouterr().err
    shutil.rmtree(schematic / "spec/loop2/ss_cold")
    assert tables.main(arguments) == 1
    assert "loop2 bench did not run at ss_cold" in capsys.readouterr().err

    specs, benches = read_specs((RANGE2_ROWS, *CONFIGS))
    del specs["range2_bandwidth"]
    monkeypatch.setattr(tables, "read_specs", lambda: (specs, benches))
    assert tables.main(arguments) == 1
    assert "no row range2_bandwidth in signoff/tia.toml" in capsys.readouterr().err


def test_model_needs_range2_keys(tmp_path):
    model = json.loads(MODEL.read_text())
    del model["z2_model_mohm"]
    path = tmp_path / "model.json"
    path.write_text(json.dumps(model))
    with pytest.raises(RunError, match="z2_model_mohm"):
        read_model(path, "tt")


def test_schematic_benches_match_the_makefile():
    recipe = (ROOT / "Makefile").read_text().split("\nschematic:", 1)[1].split("\n\n", 1)[0].replace("\\\n", " ")
    first, second = [" ".join(line.split()) for line in recipe.splitlines()[1:]]
    assert first.startswith(tables.SCHEMATIC_COMMAND + " ")
    assert second.startswith(tables.SCHEMATIC_OFFSET_COMMAND + " ")
