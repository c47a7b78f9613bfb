"""The README's table of results and the datasheet's tables, written from signoff's run folders."""

import argparse
import json
import re
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

from tia.runs import (CONFIGS, CORNERS, NOMINAL2_MOHM, NOMINAL_MOHM, Run, RunError, band_span, extremes, read_specs,
                      span)

SOURCES = ("extracted", "schematic", "model")
NOT_RUN = "not run"
RESET_CODE = "10000"
EVERY_CODE = "0 to 31"
TRIM_TEMP = 27
DRIFT_ENDS = (-40, 85)
CONDITIONS = {
    "tt": "tt, 1.80 V, 27 C",
    "ss_cold": "ss, 1.62 V, -40 C, res and cap high",
    "ff_hot": "ff, 1.98 V, 85 C, res and cap low",
}
MARKDOWN_UNITS = {"MOhm": "MΩ", "uW": "µW", "us": "µs", "uA": "µA", "fA/rtHz": "fA/√Hz", "pA/rtHz": "pA/√Hz"}
MODEL_CODE_NAMES = {"code": "transistors", "code_model": "model"}

# the benches of make schematic; any other reads "not run" in the schematic run
SCHEMATIC_BENCHES = ("trim", "glitch", "hold", "near", "drift", "ac", "loop", "loop2", "noise", "power", "startup",
                     "inl", "inl2", "comp", "range_change", "offset_step")
SCHEMATIC_COMMAND = f"signoff sim signoff/tia.toml {' '.join(SCHEMATIC_BENCHES)} --schematic --samples 0"
SCHEMATIC_OFFSET_COMMAND = "signoff sim signoff/tia.toml offset --schematic"
POWER_COMMAND = "signoff sim signoff/tia.toml power --corner tt,ss_cold,ff_hot"


@dataclass
class Cell:
    text: str
    codes: dict = field(default_factory=dict)
    value: object = None


@dataclass(frozen=True)
class Line:
    row: str | None
    label: str
    digits: int
    code: object = None
    model: str | None = None
    model_code: str | None = None
    model_scale: float = 1.0
    sources: tuple = SOURCES
    bench: str | None = None
    log: str | None = None
    unit: str | None = None
    error: bool = False
    nominal: float = NOMINAL_MOHM
    # run folders other than the source's own, as (source, run) pairs
    runs: tuple = ()


RESULTS = [
    Line("function_tt", "Whole channel at tt, post-trim transimpedance", 3, code="bench",
         sources=("extracted", "schematic")),
    Line("transimpedance", "Post-trim transimpedance", 3, code="bench", model="z_model_mohm", model_code="code_model"),
    Line("bandwidth", "-3 dB bandwidth, 10 pF source, 2 pF load", 1, code="bench", model="bw_khz", model_code="code_model"),
    Line("phase_margin", "Phase margin at the kept code, worst of -250, 0 and +250 nA", 1, code="bench",
         sources=("extracted", "schematic")),
    Line("noise", "Input current noise at 1 kHz, 4kT/R of the feedback resistor added", 1, code="bench",
         model="noise_fa", model_code="code_model"),
    Line("offset", "Untrimmed offset current, mean ± 3σ of 30 samples", 2, code=16, model="offset_na",
         runs=(("schematic", "schematic offset"),)),
    Line("power", "Power at 1.8 V, 27 °C, comparator idle", 2, sources=("extracted", "schematic")),
    Line("stability", "Phase margin at every code, normal and test mode, worst of -250, 0 and +250 nA", 1,
         code=EVERY_CODE, sources=("extracted", "schematic")),
    Line("startup", "Bias start-up and recovery after ramps, dips, a knock-off and a push", 1,
         sources=("extracted", "schematic")),
    Line("model_agreement", "Model against the extracted transistors, post-trim transimpedance", 2,
         model="z_err_pct", model_code=("code", "code_model"), sources=("model",)),
    Line("logic_bench", "Controller testbench and reset test in Icarus, failed checks", 0, sources=("extracted",)),
    Line("flow_setup_slack", "Controller setup slack after the flow", 3, sources=("extracted",)),
    Line("flow_hold_slack", "Controller hold slack after the flow", 3, sources=("extracted",)),
    Line("flow_violations", "Controller violations after the flow", 0, sources=("extracted",)),
    Line("inl", "Integral nonlinearity over ±250 nA, stretch", 3, code="bench", sources=("extracted", "schematic")),
    Line("trim_yield", "Post-trim gain within ±3% of 1,000 model draws, stretch", 1, model="yield_pct",
         sources=("model",)),
]

PROJECT_ROWS = [
    Line("trim_mismatch", "Post-trim transimpedance, 30 mismatch samples", 3, code="bench",
         sources=("extracted", "schematic")),
    Line("trim_glitch", "Post-trim transimpedance after three TEST glitches", 3, code="bench",
         sources=("extracted", "schematic")),
    Line("range1_hold", "Post-trim transimpedance, RANGE high from power-up to DONE, 3 nA dark current", 3,
         code="bench", sources=("extracted", "schematic")),
    Line("range2_test_mode", "Range 2 read in test mode after DONE, RANGE high throughout", 4, code="bench",
         sources=("extracted", "schematic")),
    Line("comparator_offset", "Comparator threshold at 1.2 V on the whole channel, with kickback", 2,
         sources=("extracted", "schematic")),
    Line("comparator_offset_short", "Comparator threshold at 1.2 V on comp_short, with kickback", 2,
         sources=("extracted",)),
    Line("comparator_offset_070", "Comparator threshold at 0.70 V on comp_short, with kickback", 2,
         sources=("extracted",)),
    Line("comparator_threshold_3sigma", "Comparator threshold at 1.2 V on comp_short, mean ± 3σ of 30 samples", 2,
         sources=("extracted",)),
    Line("comparator_threshold_3sigma_070", "Comparator threshold at 0.70 V on comp_short, mean ± 3σ of 30 samples",
         2, sources=("extracted",)),
]

RANGE2_ROWS = [
    Line("range2_transimpedance", "Transimpedance on range 1's kept code", 4, code="bench", model="z2_model_mohm",
         model_code="code_model"),
    Line("range2_trim_mismatch", "Transimpedance on range 1's kept code, 30 mismatch samples", 4, code="bench",
         sources=("extracted", "schematic")),
    Line("range2_bandwidth", "-3 dB bandwidth, 10 pF source, 2 pF load", 1, code="bench", model="bw2_khz",
         model_code="code_model"),
    Line("range2_phase_margin", "Phase margin at the kept code, worst of -2.5, 0 and +2.5 µA", 1, code="bench",
         sources=("extracted", "schematic")),
    Line("range2_stability", "Phase margin at every code, normal and test mode, worst of -2.5, 0 and +2.5 µA", 1,
         code=EVERY_CODE, sources=("extracted", "schematic")),
    Line("range2_noise", "Input current noise at 1 kHz, 4kT/R of the measured transimpedance added", 3,
         code="bench", model="noise2_fa", model_code="code_model", model_scale=1e-3),
    Line("range2_inl", "Integral nonlinearity over ±2.5 µA", 3, code="bench", sources=("extracted", "schematic")),
    Line("range_change", "Settling to 0.5 mV after RANGE is toggled, worst of three changes", 1, code="bench",
         sources=("extracted", "schematic")),
    Line("range2_model_agreement", "Model against the extracted transistors, transimpedance", 2,
         model="z2_err_pct", model_code=("code", "code_model"), sources=("model",)),
    Line("range2_trim_yield", "Gain within ±3% of 1,000 model draws, stretch", 1, model="yield2_pct",
         sources=("model",)),
]

OFFSET_ROWS = [
    Line("trimmed_offset", "Trimmed offset, VOUT minus VREF at zero input after both searches", 3, code="bench",
         sources=("extracted", "schematic")),
    Line("trimmed_offset_mismatch", "Trimmed offset, mean ± 3σ of 30 samples", 3, code="bench",
         sources=("extracted", "schematic")),
    Line("offset_settling", "Largest VOUT error at a decision of either search", 3, code="bench",
         sources=("extracted", "schematic")),
    Line("offset_near_settling", "Largest VOUT error at an offset decision, one decision 0.1 mV from PAD_TGT", 3,
         sources=("extracted", "schematic")),
    Line("offset_near_error", "VOUT minus PAD_TGT after that offset search", 3, sources=("extracted", "schematic")),
    Line("offset_step", "Largest offset step at VOUT, mean ± 3σ of 30 samples", 3, sources=("extracted", "schematic")),
    Line("offset_monotonic", "Smallest offset step at VOUT", 3,
         sources=("extracted", "schematic")),
    Line("offset_range", "Offset range either side of mid-scale at VOUT, mean ± 3σ of 30 samples", 2,
         sources=("extracted", "schematic")),
    Line("offset_vref_current", "Current from the VREF pin, mid-scale offset code", 1,
         sources=("extracted", "schematic")),
    Line("offset_noise", "Input current noise at 1 kHz, worst of offset codes 0, 31, 32 and 63", 1, code="bench",
         sources=("extracted", "schematic")),
    Line("offset_drift_cold", "Offset of a -7 mV part trimmed at 27 °C, read at -40 °C", 3,
         sources=("extracted", "schematic")),
    Line("offset_drift_hot", "Offset of a -7 mV part trimmed at 27 °C, read at 85 °C", 3,
         sources=("extracted", "schematic")),
    Line("offset_model_3sigma", "Model bench: trimmed offset, the larger end of mean ± 3σ of 1,000 draws", 2,
         sources=("extracted",)),
    Line("offset_model_drift_m40", "Model bench: a 3σ part trimmed at 27 °C, read at -40 °C", 2,
         sources=("extracted",)),
    Line("offset_model_drift_85", "Model bench: a 3σ part trimmed at 27 °C, read at 85 °C", 2,
         sources=("extracted",)),
    Line("offset_yield", "Model bench: trimmed offset within ±2.5 mV, share of 1,000 draws, stretch", 1,
         sources=("extracted",)),
    Line("comparator_threshold_070_trim", "Comparator threshold at 0.70 V on comp_short, mean ± 3σ of 30 samples",
         2, sources=("extracted",)),
]

CHARACTERISTICS = [
    Line("transimpedance", "Post-trim transimpedance", 3, code="bench", model="z_model_mohm", model_code="code_model"),
    Line("transimpedance", "Post-trim gain error", 2, code="bench", model="posttrim_error_pct",
         model_code="code_model", unit="%", error=True),
    Line("bandwidth", "-3 dB bandwidth, 10 pF source, 2 pF load", 1, code="bench", model="bw_khz", model_code="code_model"),
    Line("phase_margin", "Phase margin at the kept code, worst of -250, 0 and +250 nA", 1, code="bench",
         sources=("extracted", "schematic")),
    Line("stability", "Phase margin at every code, normal and test mode, 10 pF source or pad alone, worst of -250, "
         "0 and +250 nA", 1, code=EVERY_CODE, sources=("extracted", "schematic")),
    Line("noise", "Input current noise at 1 kHz", 1, code="bench", model="noise_fa", model_code="code_model"),
    Line("offset", "Untrimmed offset current, output offset over 2.00 MOhm", 2, code=16, model="offset_na",
         runs=(("schematic", "schematic offset"),)),
    Line("power", "Power at 1.8 V, 27 C, comparator idle", 2, sources=("extracted", "schematic")),
    Line("startup", "Bias start-up time after the supply ramps, dip, knock-off and push", 1,
         sources=("extracted", "schematic")),
    Line("inl", "Integral nonlinearity over +-250 nA", 3, code="bench", sources=("extracted", "schematic")),
]

CHARACTERISTICS2 = [
    Line("range2_transimpedance", "Transimpedance on range 1's kept code", 4, code="bench", model="z2_model_mohm",
         model_code="code_model"),
    Line("range2_transimpedance", "Gain error on range 1's kept code", 2, code="bench", model="posttrim2_error_pct",
         model_code="code_model", unit="%", error=True, nominal=NOMINAL2_MOHM),
    Line("range2_bandwidth", "-3 dB bandwidth, 10 pF source, 2 pF load", 1, code="bench", model="bw2_khz",
         model_code="code_model"),
    Line("range2_phase_margin", "Phase margin at the kept code, worst of -2.5, 0 and +2.5 uA", 1, code="bench",
         sources=("extracted", "schematic")),
    Line("range2_stability", "Phase margin at every code, normal and test mode, 10 pF source or pad alone, worst of "
         "-2.5, 0 and +2.5 uA", 1, code=EVERY_CODE, sources=("extracted", "schematic")),
    Line("range2_noise", "Input current noise at 1 kHz", 3, code="bench", model="noise2_fa", model_code="code_model",
         model_scale=1e-3),
    Line("range2_inl", "Integral nonlinearity over +-2.5 uA", 3, code="bench", sources=("extracted", "schematic")),
    Line("range_change", "Settling to 0.5 mV after a RANGE toggle, worst of 1 to 2, 2 to 1 and out of overload", 1,
         code="bench", sources=("extracted", "schematic")),
    Line(None, "Power in range 2, comparator idle", 2, sources=("extracted",), bench="power", log="p2_uw", unit="uW",
         runs=(("extracted", "power"),)),
]

BLOCK_FIGURES = [
    Line("bias_current", "Bias current, one unit", 2, sources=("extracted", "schematic")),
    Line("comparator_offset", "Comparator threshold at 1.2 V on the whole channel, with kickback", 2,
         sources=("extracted", "schematic")),
    Line("comparator_offset_short", "Comparator threshold at 1.2 V on comp_short, with kickback", 2,
         sources=("extracted",)),
    Line("comparator_offset_070", "Comparator threshold at 0.70 V on comp_short, with kickback", 2,
         sources=("extracted",)),
    Line("comparator_threshold_3sigma", "Comparator threshold at 1.2 V on comp_short, mean and 3 sigma of 30 samples",
         2, sources=("extracted",)),
    Line("comparator_threshold_3sigma_070", "Comparator threshold at 0.70 V on comp_short, mean and 3 sigma of 30 "
         "samples", 2, sources=("extracted",)),
    Line(None, "Op-amp noise alone at 1 kHz, before 4kT/R of the feedback resistor", 0, code="bench",
         sources=("extracted", "schematic"), bench="noise", log="in_sim_fa", unit="fA/rtHz"),
    Line(None, "res_xhigh_po sheet at the corner", 1, sources=("extracted", "schematic"), bench="sheet",
         log="rs_set", unit="ohm/sq"),
]


def fixed(value, digits):
    text = f"{value:.{digits}f}"
    return text[1:] if re.fullmatch(r"-0\.?0*", text) else text


def value_text(value, digits):
    if isinstance(value, tuple):
        return f"{fixed(value[0], digits)} to {fixed(value[1], digits)}"
    return fixed(value, digits)


def one_code(value):
    return " or ".join(str(code) for code in value) if isinstance(value, list) else str(value)


def code_text(codes):
    """A cell's codes, one figure where every bench agrees, else each bench with its own."""
    values = list(codes.values())
    if not values:
        return ""
    if all(value == values[0] for value in values):
        return one_code(values[0])
    return ", ".join(f"{bench} {one_code(value)}" for bench, value in codes.items())


def merged_codes(cells):
    """The codes of a line's cells by source, one figure where every source agrees."""
    texts = {source: code_text(cell.codes) for source, cell in cells.items() if cell.codes}
    if len(set(texts.values())) < 2:
        return next(iter(texts.values()), "")
    groups = {}
    for source, text in texts.items():
        groups.setdefault(text, []).append(source)
    return "; ".join(f"{' and '.join(sources)} {text}" for text, sources in groups.items())


def corner_codes(cells):
    """The codes of one source at each corner, or a single word where they are all alike."""
    texts = [code_text(cell.codes) or (NOT_RUN if cell.text == NOT_RUN else "none") for cell in cells]
    return texts[0] if len(set(texts)) == 1 and not texts[0][0].isdigit() else " / ".join(texts)


def limit_text(spec, markdown):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if markdown:
        return f"≥ {low:g}" if low is not None else f"≤ {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def read_report(path):
    """Items and notes of the spec check in a signoff run's report.json."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    try:
        spec = json.loads(path.read_text())["checks"]["spec"]
        items = {item["name"]: (item["status"], item["text"]) for item in spec["items"]}
        notes = list(spec["notes"])
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RunError(f"{path}: no spec check ({error})") from None
    return items, notes


class Tables:
    def __init__(self, extracted, schematic, schematic_offset, power):
        self.runs = {"extracted": extracted, "schematic": schematic, "schematic offset": schematic_offset,
                     "power": power}
        self.specs, self.benches = read_specs()
        self.check_rows()
        self.models = {corner: extracted.model(corner) for corner in CORNERS}
        self.items, self.notes = read_report(extracted.folder / "report.json")

    def check_rows(self):
        lines = RESULTS + PROJECT_ROWS + RANGE2_ROWS + OFFSET_ROWS + CHARACTERISTICS + CHARACTERISTICS2 + BLOCK_FIGURES
        missing = sorted({line.row for line in lines if line.row is not None and line.row not in self.specs})
        if missing:
            raise RunError(f"no row {', '.join(missing)} in {', '.join(CONFIGS)}")
        benches = {line.bench or self.specs[line.row]["bench"] for line in lines
                   if set(line.sources) - {"model"}}
        unknown = sorted(benches - self.benches)
        if unknown:
            raise RunError(f"no bench {', '.join(unknown)} in {', '.join(CONFIGS)}")

    # model state

    def model_corners(self):
        return [corner for corner in CORNERS if self.models[corner] is not None]

    def model_state(self):
        present = self.model_corners()
        if not present:
            return f"which has not run there, so every model figure reads \"{NOT_RUN}\""
        if len(present) == len(CORNERS):
            return "which ran at every corner"
        missing = [corner for corner in CORNERS if corner not in present]
        return (f"which ran at {', '.join(present)} but not at {', '.join(missing)}, where the model's "
                f"figures read \"{NOT_RUN}\"")

    def note(self):
        missing = [corner for corner in CORNERS if self.models[corner] is None]
        if missing:
            folder = self.runs["extracted"].folder / "spec/model"
            return (f"note: no model.json under {folder} at {', '.join(missing)}, "
                    f"so the model's figures there read '{NOT_RUN}'")
        return ""

    # cells

    def corners(self, line, source=""):
        if line.row is None:
            return CORNERS
        spec = self.specs[line.row]
        if "corners" in spec:
            return tuple(spec["corners"])
        # the model gives at every corner what the benches sample at tt alone
        return ("tt",) if "samples" in spec and source != "model" else CORNERS

    def banded(self, line):
        return line.row is not None and "samples" in self.specs[line.row]

    def unit(self, line):
        return line.unit or self.specs[line.row].get("unit", "")

    def run_of(self, line, source):
        return self.runs[dict(line.runs).get(source, source)]

    def cell(self, line, source, corner):
        if source not in line.sources:
            return Cell("")
        if source == "model":
            return self.model_cell(line, corner)
        run = self.run_of(line, source)
        bench = line.bench or self.specs[line.row]["bench"]
        if not run.ran(bench, corner, samples=self.banded(line)):
            # make schematic leaves out the mismatch samples and a few benches on purpose
            if run is self.runs["schematic"] and (self.banded(line) or bench not in SCHEMATIC_BENCHES):
                return Cell(NOT_RUN)
            raise RunError(f"{run.folder}: the {bench} bench did not run at {corner}")
        if line.log:
            value = run.figure(bench, corner, line.log)
        elif self.banded(line):
            value = run.band(line.row, corner)
        else:
            value = run.point(line.row, corner)
        if line.error:
            value = 100 * (value / line.nominal - 1)
        return Cell(value_text(value, line.digits), self.codes(run, line, bench, corner), value)

    def codes(self, run, line, bench, corner):
        if line.code is None:
            return {}
        if line.code != "bench":
            return {bench: line.code}
        if self.banded(line):
            return {bench: run.sample_codes(bench, corner)}
        codes = {bench: run.code(bench, corner)}
        if bench != "trim":
            codes["trim"] = run.code("trim", corner)
        return codes

    def model_cell(self, line, corner):
        model = self.models[corner]
        if model is None:
            return Cell(NOT_RUN)
        value = model[line.model] * line.model_scale
        if isinstance(line.model_code, tuple):
            codes = {MODEL_CODE_NAMES[key]: model[key] for key in line.model_code}
        else:
            codes = {"model": model[line.model_code]} if line.model_code else {}
        return Cell(value_text(value, line.digits), codes, value)

    def status(self, row):
        spec = self.specs[row]
        if spec.get("stretch"):
            for note in self.notes:
                match = re.match(rf"stretch row {re.escape(row)}, ([^:]+):", note)
                if match:
                    return match[1].replace(" on the schematic", "")
            raise RunError(f"the report holds no note on the stretch row {row}")
        if row not in self.items:
            raise RunError(f"the report holds no item {row}")
        status, text = self.items[row]
        if status == "pass":
            return "met"
        if text.startswith("there is no"):
            return "not met, " + text.replace("[[bench]]", "bench")
        return "not met"

    # README

    def intro(self):
        extracted, schematic = self.runs["extracted"].name, self.runs["schematic"].name
        return (
            f"Extracted is {extracted} (`signoff run signoff/tia.toml`), with the drawn core extracted. "
            f"Schematic is {schematic} (`{SCHEMATIC_COMMAND}`, then `{SCHEMATIC_OFFSET_COMMAND}` for the "
            "offset's 30 samples), with every block a schematic and no other mismatch samples. Model is the "
            f"model bench of {extracted}, {self.model_state()}. In both runs "
            "the bias, mux and comparator are schematics, so signoff calls every row of the channel met "
            "\"on the schematic\". The last column is signoff's verdict in the extracted run. Code is the "
            "trim code that a figure is taken at, the kept code of the bench's own search unless the row "
            "gives another. Where two benches or two sources disagree, each is named with its code.")

    def markdown_table(self, lines, status):
        sources = [source for source in SOURCES if any(source in line.sources for line in lines)]
        header = ["Row", "Limit", "Corner", "Code", *(source.capitalize() for source in sources)]
        header += ["signoff"] if status else []
        rows = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        for line in lines:
            spec = self.specs[line.row]
            unit = MARKDOWN_UNITS.get(spec.get("unit", ""), spec.get("unit", ""))
            label = f"{line.label} ({unit})" if unit else line.label
            for index, corner in enumerate(self.corners(line)):
                cells = {source: self.cell(line, source, corner) for source in SOURCES}
                first = index == 0
                fields = [label if first else "", limit_text(spec, True) if first else "", corner,
                          merged_codes(cells), *(cells[source].text for source in sources)]
                if status:
                    fields.append(self.status(line.row) if first else "")
                rows.append("| " + " | ".join(fields) + " |")
        return "\n".join(rows)

    def drift(self, markdown):
        """The drift of a part trimmed once at 27 C, from the model at tt."""
        name = self.runs["extracted"].name
        degrees, ohms = (" °C", "MΩ") if markdown else (" C", "MOhm")
        if self.models["tt"] is None:
            return (f"The drift of a part trimmed once at {TRIM_TEMP}{degrees} comes from the model bench of "
                    f"{name}, which has not run at tt.")
        drift = dict(self.models["tt"]["drift"])
        missing = [temp for temp in DRIFT_ENDS if temp not in drift]
        if missing:
            raise RunError(f"model.json at tt holds no drift at {', '.join(f'{temp} C' for temp in missing)}")
        low, high = (drift[temp] for temp in DRIFT_ENDS)
        return (f"The trimmed gain holds only near the trim temperature. A part trimmed once at "
                f"{TRIM_TEMP}{degrees} is {deviation(low)} 2.00 {ohms} at {DRIFT_ENDS[0]}{degrees} and "
                f"{deviation(high)} it at {DRIFT_ENDS[1]}{degrees} in the model at tt, from the model bench of "
                f"{name}. No code corrected for temperature is provided yet.")

    def readme_results(self):
        return "\n\n".join([
            paragraph(self.intro()),
            self.markdown_table(RESULTS, True),
            paragraph(self.drift(True)),
            paragraph("The project's own rows, from the same runs. The comp_short bench holds no core, so its "
                      "figures are the same in both runs and stand in the extracted column alone."),
            self.markdown_table(PROJECT_ROWS, False),
            paragraph("Range 2's rows, with RANGE high on the code that range 1's search keeps, from the same "
                      "runs:"),
            self.markdown_table(RANGE2_ROWS, True),
            paragraph("The offset trim's rows, in range 1 with both searches in the tester's sequence, from the "
                      "same runs:"),
            self.markdown_table(OFFSET_ROWS, True),
        ])

    # datasheet

    def sources_text(self, model=True):
        extracted, schematic = self.runs["extracted"].name, self.runs["schematic"].name
        text = (f"Extracted figures are from {extracted}, with the drawn core extracted, and schematic "
                f"figures from {schematic}, with every block a schematic.")
        if model:
            text += f" Model figures are from the model bench of {extracted}, {self.model_state()}."
        return text

    def range_cells(self, line, source):
        """Least, typical and greatest of one source's figure over the corners, as text."""
        corners = self.corners(line, source)
        cells = {corner: self.cell(line, source, corner) for corner in corners}
        if corners == ("tt",):
            cell = cells["tt"]
            if cell.value is None:
                return [cell.text] * 3, cells
            if isinstance(cell.value, tuple):
                return [fixed(value, line.digits) for value in band_span(*cell.value)], cells
            return ["tt only", cell.text, "tt only"], cells
        if any(cell.value is None for cell in cells.values()):
            return [NOT_RUN, cells["tt"].text, NOT_RUN], cells
        if any(isinstance(cell.value, tuple) for cell in cells.values()):
            raise RunError(f"{line.label}: a band at several corners has no single typical value")
        least, typical, greatest = span({corner: cell.value for corner, cell in cells.items()})
        return [fixed(least, line.digits), fixed(typical, line.digits), fixed(greatest, line.digits)], cells

    def characteristic_rows(self, lines):
        rows = []
        for line in lines:
            for index, source in enumerate(line.sources):
                values, cells = self.range_cells(line, source)
                if source != "model" and self.banded(line):
                    source = f"{source}, 30 samples at tt"
                rows.append([line.label if index == 0 else "", source, corner_codes(cells.values()), *values,
                             self.unit(line)])
        header = ["Characteristic", "Source", "Code (tt / ss_cold / ff_hot)", "Minimum", "Typical", "Maximum", "Unit"]
        return list_table(header, rows)

    def characteristics(self):
        intro = (f"{self.sources_text()} The schematic offset comes from the offset samples of the same make schematic. "
                 "Minimum and maximum are over tt, ss_cold and ff_hot, and typical is tt. A figure with mismatch "
                 "samples gives the mean as typical and the mean and 3 sigma as its ends. Code is the trim code at "
                 "each corner.")
        range2 = (f"Range 2's figures are taken with RANGE high on the code that range 1's search keeps, from "
                  f"the same runs. Its power is from {self.runs['power'].name} (``{POWER_COMMAND}``), with the drawn core extracted, "
                  "at each corner's supply and temperature.")
        return "\n\n".join([paragraph(self.drift(False)), paragraph(intro), self.characteristic_rows(CHARACTERISTICS),
                            paragraph(range2), self.characteristic_rows(CHARACTERISTICS2)])

    def block_figures(self):
        rows = []
        for line in BLOCK_FIGURES:
            for index, source in enumerate(line.sources):
                cells = [self.cell(line, source, corner) if corner in self.corners(line) else Cell("tt only")
                         for corner in CORNERS]
                label = f"{line.label} ({self.unit(line)})" if index == 0 else ""
                rows.append([label, source, corner_codes(cells), *(cell.text for cell in cells)])
        header = ["Figure", "Source", "Code (tt / ss_cold / ff_hot)", *CORNERS]
        intro = (f"{self.sources_text(model=False)} The comp_short bench holds no core, so its figures stand "
                 "in the extracted rows alone.")
        return paragraph(intro) + "\n\n" + list_table(header, rows)

    def offset_trim(self):
        """The offset trim's rows at each of their corners, as the README gives them."""
        rows = []
        for line in OFFSET_ROWS:
            spec = self.specs[line.row]
            for index, corner in enumerate(self.corners(line)):
                cells = {source: self.cell(line, source, corner) for source in SOURCES}
                label = f"{line.label} ({self.unit(line)})" if self.unit(line) else line.label
                rows.append([label if index == 0 else "", limit_text(spec, False) if index == 0 else "", corner,
                             *(cells[source].text or "" for source in ("extracted", "schematic"))])
        intro = (f"{self.sources_text(model=False)} Bands are the mean and 3 sigma of 30 mismatch samples, and "
                 "the schematic run takes no samples.")
        return paragraph(intro) + "\n\n" + list_table(["Row", "Limit", "Corner", "Extracted", "Schematic"], rows)

    def gain_before_trim(self):
        rows = []
        for corner in CORNERS:
            model = self.models[corner]
            if model is None:
                rows.append([corner, CONDITIONS[corner], RESET_CODE, NOT_RUN, NOT_RUN])
                continue
            low, high = extremes(error for _, error in model["pretrim_drift"])
            rows.append([corner, CONDITIONS[corner], RESET_CODE, fixed(model["pretrim_error_pct"], 1),
                         f"{fixed(low, 1)} to {fixed(high, 1)}"])
        intro = (f"The model's gain error at the reset code {RESET_CODE}, at each corner and from -40 to 85 C at "
                 f"that corner's process and resistor corner, from the model bench of "
                 f"{self.runs['extracted'].name}, {self.model_state()}. The supply moves only the switches' "
                 f"resistance, which is under 0.2% of the gain.")
        return paragraph(intro) + "\n\n" + list_table(
            ["Corner", "Conditions", "Code", "Gain error, model (%)", "-40 to 85 C, model (%)"], rows)

    def model_parameters(self):
        name = self.runs["extracted"].name
        if self.model_corners() != list(CORNERS):
            return paragraph(f"The model's parameters come from the model bench of {name}, {self.model_state()}.")
        lines = [("Rbase (kOhm)", "rbase_kohm", 1), ("Unit, R1 (kOhm)", "unit_kohm", 2),
                 ("Largest switch resistance (kOhm)", "ron_max_kohm", 2),
                 ("Network model against every code, worst (%)", "network_fit_pct", 3),
                 ("Feedback capacitance at 100 kHz (pF)", "cf_pf", 3), ("Capacitance at IN, source included (pF)",
                                                                        "cin_pf", 2),
                 ("Op-amp gain at dc (dB)", "a0_db", 1), ("Op-amp unity-gain frequency (MHz)", "gbw_mhz", 2),
                 ("Op-amp voltage noise at 1 kHz (nV/rtHz)", "en_nv", 0),
                 ("Op-amp flicker corner (kHz)", "flicker_corner_hz", -3),
                 ("Op-amp offset, IN less VREF (mV)", "vos_mv", 3), ("Leakage at IN (pA)", "leakage_pa", 2),
                 ("R_iso and mux gate (kOhm)", "read_path_kohm", 1),
                 ("Comparator threshold, alone (mV)", "threshold_mv", 3),
                 ("Comparator sigma, 8 samples alone (mV)", "threshold_sigma_mv", 2),
                 ("Noise of one decision, estimate (uV rms)", "decision_noise_uv", 0),
                 ("Nearest decision to the target (mV)", "margin_mv", 2)]
        rows = []
        for label, key, digits in lines:
            values = [self.models[corner][key] for corner in CORNERS]
            if digits < 0:
                values, digits = [value / 10 ** -digits for value in values], 1
            rows.append([label, *(fixed(value, digits) for value in values)])
        intro = (f"The model's parameters at each corner, from the block simulations of the model bench of {name}, "
                 f"with the drawn core extracted.")
        return paragraph(intro) + "\n\n" + list_table(["Parameter", *CORNERS], rows)

    def gain_after_trim(self):
        line = CHARACTERISTICS[1]
        rows = []
        for corner in CORNERS:
            cells = {source: self.cell(line, source, corner) for source in SOURCES}
            rows.append([corner, merged_codes(cells), *(cells[source].text for source in SOURCES)])
        header = ["Corner", "Code", "Extracted (%)", "Schematic (%)", "Model (%)"]
        intro = (f"Gain error after the search at each corner, against 2.00 MOhm. {self.sources_text()} "
                 "The extracted and schematic figures come from the trim bench's post-trim transimpedance, "
                 "at the code that the search on transistors kept.")
        return paragraph(intro) + "\n\n" + list_table(header, rows)

    def gain_over_temperature(self):
        name = self.runs["extracted"].name
        if self.model_corners() != list(CORNERS):
            return paragraph(f"Gain error across temperature comes from the model bench of {name}, "
                             f"{self.model_state()}.")
        drifts = {corner: dict(self.models[corner]["drift"]) for corner in CORNERS}
        temperatures = sorted({temp for drift in drifts.values() for temp in drift})
        rows = [[fixed(temp, 0), *(fixed(drifts[corner][temp], 2) if temp in drifts[corner] else "not given"
                                   for corner in CORNERS)] for temp in temperatures]
        ends = [extremes(drifts[corner].values()) for corner in CORNERS]
        rows.append(["Least to greatest", *(f"{fixed(low, 2)} to {fixed(high, 2)}" for low, high in ends)])
        intro = (f"Gain error of the model, in percent, with the code kept by a trim at 27 C held from -40 to "
                 f"85 C at each corner's process, from the model bench of {name}.")
        image = (".. image:: plots/gain_drift.png\n   :alt: gain error against temperature after a 27 C trim")
        return "\n\n".join([paragraph(intro), list_table(["Temperature (C)", *CORNERS], rows), image])

    def trim_yield(self):
        name = self.runs["extracted"].name
        if self.model_corners() != list(CORNERS):
            return paragraph(f"The trim yield comes from the model bench of {name}, {self.model_state()}.")
        rows = [[corner, "yes" if self.models[corner]["sheet_sigma_pct"] > 0 else "no, held at the corner",
                 fixed(self.models[corner]["threshold_sigma_mv"], 2), str(self.models[corner]["draws"]),
                 fixed(self.models[corner]["yield_pct"], 1)] for corner in CORNERS]
        intro = (f"The share of the model's draws whose gain after the search is within 3% of 2.00 MOhm, from the "
                 f"model bench of {name}. Each draw takes every unit of the network with the kit's mismatch and "
                 f"the comparator's threshold with the sigma of eight samples of the comparator alone at that "
                 f"corner. At tt the body sheet is drawn too, with a sigma of a third of the kit's resistor "
                 f"corners. The other corners hold the sheet at the corner, which is already its 3 sigma. The "
                 f"specification's stretch row binds at tt.")
        return paragraph(intro) + "\n\n" + list_table(
            ["Corner", "Sheet drawn", "Comparator sigma (mV)", "Draws", "Yield (%)"], rows)

    def datasheet(self):
        return {
            "characteristics": self.characteristics(),
            "block figures": self.block_figures(),
            "offset trim": self.offset_trim(),
            "gain before trim": self.gain_before_trim(),
            "gain after trim": self.gain_after_trim(),
            "gain over temperature": self.gain_over_temperature(),
            "trim yield": self.trim_yield(),
            "model parameters": self.model_parameters(),
        }


def deviation(percent):
    return f"{fixed(abs(percent), 1)}% {'below' if percent < 0 else 'above'}"


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return "\n".join(lines)


def paragraph(text):
    return textwrap.fill(text, width=100, break_long_words=False, break_on_hyphens=False)


MARKERS = {
    "markdown": ("<!-- begin {}: generated by make tables -->", "<!-- end {} -->"),
    "rst": (".. begin {}: generated by make tables", ".. end {}"),
}


def replace_parts(text, parts, style):
    """The text with each part rewritten between its markers, and nothing outside them touched."""
    begin_form, end_form = MARKERS[style]
    found = re.findall(re.escape(begin_form).replace(r"\{\}", "(.+?)"), text)
    unknown = set(found) - set(parts)
    if unknown:
        raise RunError(f"markers of parts that are not generated: {', '.join(sorted(unknown))}")
    for name, body in parts.items():
        begin, end = begin_form.format(name), end_form.format(name)
        if text.count(begin) != 1 or text.count(end) != 1:
            raise RunError(f"the markers of {name!r} must each be there once")
        head, rest = text.split(begin)
        _, tail = rest.split(end)
        text = f"{head}{begin}\n\n{body}\n\n{end}{tail}"
    return text


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m tia.tables")
    parser.add_argument("--extracted", required=True, help="folder of a signoff run of signoff/tia.toml")
    parser.add_argument("--extracted-name", required=True, help="how the tables cite the extracted run")
    parser.add_argument("--schematic", required=True, help="folder of the schematic signoff sim")
    parser.add_argument("--schematic-name", required=True, help="how the tables cite the schematic run")
    parser.add_argument("--schematic-offset", required=True, help="folder of the schematic offset run")
    parser.add_argument("--power", required=True, help="folder of the power run at the three corners")
    parser.add_argument("--power-name", required=True, help="how the tables cite the power run")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    options = parser.parse_args(arguments)
    try:
        extracted = Run(options.extracted, options.extracted_name, "extracted")
        schematic = Run(options.schematic, options.schematic_name, "schematic")
        schematic_offset = Run(options.schematic_offset, options.schematic_name, "schematic")
        power = Run(options.power, options.power_name, "extracted")
        tables = Tables(extracted, schematic, schematic_offset, power)
        readme, datasheet = Path(options.readme), Path(options.datasheet)
        new_readme = replace_parts(readme.read_text(), {"results": tables.readme_results()}, "markdown")
        new_datasheet = replace_parts(datasheet.read_text(), tables.datasheet(), "rst")
    except (RunError, OSError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    readme.write_text(new_readme)
    datasheet.write_text(new_datasheet)
    if tables.note():
        print(tables.note())
    print(f"tables: wrote {readme} and {datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
