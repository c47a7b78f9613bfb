"""signoff's run folders as read for the README's and the datasheet's tables and plots."""

import csv
import json
import math
import re
import tomllib
from pathlib import Path

from tia import spice

ROOT = spice.ROOT
CORNERS = ("tt", "ss_cold", "ff_hot")
NOMINAL_MOHM = 2.00
NOMINAL2_MOHM = 0.200

# every configuration whose rows the tables cite
CONFIGS = ("signoff/tia.toml", "signoff/tia.limits.toml")

SAMPLE = re.compile(r"^(\w+?)[ _]sample[ _](\d+)$")
SIGMA = re.compile(r"^(\w+), 3sigma of (\d+) samples$")

# model.json keys that the tables and plots read
MODEL_NUMBERS = ("z_mohm", "z_model_mohm", "z_err_pct", "pretrim_error_pct", "posttrim_error_pct",
                 "bw_khz", "noise_fa", "offset_na", "yield_pct", "threshold_sigma_mv", "sheet_sigma_pct",
                 "margin_mv", "a0_db", "gbw_mhz", "cf_pf", "cin_pf", "vos_mv", "leakage_pa", "read_path_kohm",
                 "en_nv", "flicker_corner_hz", "threshold_mv", "decision_noise_uv", "rbase_kohm", "unit_kohm",
                 "ron_max_kohm", "network_fit_pct", "z2_model_mohm", "z2_err_pct", "posttrim2_error_pct",
                 "bw2_khz", "noise2_fa", "yield2_pct")
MODEL_CODES = ("code", "code_model")
MODEL_CURVES = ("drift", "noise_density", "pretrim_drift")


class RunError(Exception):
    """A run folder that is missing, incomplete or garbled."""


def number(value, where):
    """A finite float from a number or its text; anything else raises."""
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise RunError(f"{where}: {value!r} is not a number")
    try:
        result = float(value)
    except ValueError:
        raise RunError(f"{where}: {value!r} is not a number") from None
    if not math.isfinite(result):
        raise RunError(f"{where}: {value!r} is not finite")
    return result


def extremes(values):
    """Least and greatest of a list of numbers."""
    values = [number(value, "extremes") for value in values]
    if not values:
        raise RunError("no values to take the least and greatest of")
    return min(values), max(values)


def span(by_corner):
    """Least, typical and greatest of a figure over the three corners; typical is tt."""
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise RunError(f"no value at {', '.join(missing)}")
    least, greatest = extremes([by_corner[corner] for corner in CORNERS])
    return least, number(by_corner["tt"], "tt"), greatest


def band_span(low, high):
    """Least, middle and greatest of a mean and 3 sigma band given by its two ends."""
    low, high = number(low, "low end"), number(high, "high end")
    if low > high:
        raise RunError(f"band from {low} down to {high}")
    return low, (low + high) / 2, high


def read_values(path):
    """values.csv as {(row, where): [value, ...]}."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    with path.open(newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise RunError(f"{path}: columns {reader.fieldnames}, not row, where, value, unit, netlist")
        values = {}
        for line, record in enumerate(reader, start=2):
            if None in record.values():
                raise RunError(f"{path}:{line}: short line")
            values.setdefault((record["row"], record["where"]), []).append(
                number(record["value"], f"{path}:{line}"))
    return values


def read_curve(path, columns):
    """A whitespace table written by ngspice's wrdata with wr_vecnames, as {name: [values]}."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or any(name not in lines[0] for name in columns):
        raise RunError(f"{path}: no columns {', '.join(columns)} in its first line")
    header = lines[0]
    if len(lines) < 3:
        raise RunError(f"{path}: fewer than two points")
    curve = {name: [] for name in columns}
    for index, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise RunError(f"{path}:{index}: {len(fields)} fields under {len(header)} names")
        for name in columns:
            curve[name].append(number(fields[header.index(name)], f"{path}:{index}"))
    return curve


def pairs(value, where):
    if not isinstance(value, list) or not value:
        raise RunError(f"{where}: not a list of pairs")
    result = []
    for item in value:
        if not isinstance(item, list) or len(item) != 2:
            raise RunError(f"{where}: {item!r} is not a pair")
        result.append((number(item[0], where), number(item[1], where)))
    return result


def read_model(path, corner):
    """One corner's model.json, checked key by key, or None when the model bench has not run there."""
    path = Path(path)
    if not path.exists():
        return None
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RunError(f"{path}: {error}") from None
    if not isinstance(data, dict):
        raise RunError(f"{path}: not an object")
    missing = [key for key in ("corner", "draws", *MODEL_NUMBERS, *MODEL_CODES, *MODEL_CURVES)
               if key not in data]
    if missing:
        raise RunError(f"{path}: no {', '.join(missing)}")
    if data["corner"] != corner:
        raise RunError(f"{path}: corner {data['corner']!r} in the folder of {corner}")
    model = {"corner": corner}
    for key in MODEL_NUMBERS:
        model[key] = number(data[key], f"{path}: {key}")
    for key in MODEL_CODES:
        code = data[key]
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 31:
            raise RunError(f"{path}: {key} {code!r} is not a code from 0 to 31")
        model[key] = code
    for key in MODEL_CURVES:
        model[key] = pairs(data[key], f"{path}: {key}")
    draws = data["draws"]
    if isinstance(draws, bool) or not isinstance(draws, int) or draws < 1:
        raise RunError(f"{path}: draws {draws!r} is not a count of one or more")
    model["draws"] = draws
    return model


def read_specs(paths=CONFIGS):
    """Every row of the channel's configurations and its locked limits, by name."""
    specs, benches = {}, set()
    for path in paths:
        config = tomllib.loads((ROOT / path).read_text())
        benches |= {bench["name"] for bench in config.get("bench", [])}
        for spec in config.get("spec", []):
            specs[spec["name"]] = spec | {"bench": spec["figure"].split(".")[0]}
    return specs, benches


class Run:
    """One run folder of signoff run or signoff sim, with the name it is cited by."""

    def __init__(self, folder, name, netlist):
        self.folder = Path(folder)
        self.name = name.strip()
        self.netlist = netlist
        if not self.name:
            raise RunError(f"the {netlist} run {self.folder} has no name to cite it by")
        if not (self.folder / "spec").is_dir():
            raise RunError(f"{self.folder / 'spec'} is missing")
        self.check_netlist()
        self.values = read_values(self.folder / "spec/values.csv")

    def check_netlist(self):
        core = self.folder / "netlists/tia_core.spice"
        extracted = core.is_file() and "extracted" in core.read_text().split("\n", 1)[0]
        if extracted != (self.netlist == "extracted"):
            found = "an extracted" if extracted else "no extracted"
            raise RunError(f"{self.folder} holds {found} tia_core, so it is not the {self.netlist} run")

    def ran(self, bench, corner, samples=False):
        spec = self.folder / "spec" / bench
        if samples:
            return any(spec.glob(f"{corner}_sample_*"))
        return (spec / corner).is_dir()

    def point(self, row, corner):
        values = self.values.get((row, corner))
        if values is None:
            raise RunError(f"{self.folder}: no row {row} at {corner} in values.csv")
        if len(values) != 1:
            raise RunError(f"{self.folder}: {len(values)} values of {row} at {corner}")
        return values[0]

    def band(self, row, corner):
        """Low and high end of a row with samples: mean and 3 sigma, or the range of every sample."""
        sigma = [values for (name, where), values in self.values.items()
                 if name == row and (match := SIGMA.match(where)) and match[1] == corner]
        samples = [values[0] for (name, where), values in self.values.items()
                   if name == row and (match := SAMPLE.match(where)) and match[1] == corner]
        if sigma:
            if len(sigma) != 1 or len(sigma[0]) != 2:
                raise RunError(f"{self.folder}: {row} at {corner} is not one low and one high end")
            low, high = sigma[0]
            return band_span(low, high)[0::2]
        if samples:
            return extremes(samples)
        raise RunError(f"{self.folder}: no samples of {row} at {corner} in values.csv")

    def log(self, bench, folder):
        for name in ("command.log", "run.log"):
            path = self.folder / "spec" / bench / folder / name
            if path.is_file():
                return path
        raise RunError(f"{self.folder / 'spec' / bench / folder} holds no command.log or run.log")

    def figure(self, bench, corner, name):
        path = self.log(bench, corner)
        found = spice.figures(path.read_text())
        if name not in found:
            raise RunError(f"{path}: no line '{name} = number'")
        return found[name]

    def code(self, bench, corner):
        value = self.figure(bench, corner, "code")
        if value != int(value) or not 0 <= value <= 31:
            raise RunError(f"{self.log(bench, corner)}: code {value} is not a code from 0 to 31")
        return int(value)

    def sample_codes(self, bench, corner):
        folders = sorted((self.folder / "spec" / bench).glob(f"{corner}_sample_*"))
        if not folders:
            raise RunError(f"{self.folder / 'spec' / bench} holds no samples at {corner}")
        return sorted({self.code(bench, folder.name) for folder in folders})

    def model(self, corner):
        return read_model(self.folder / "spec/model" / corner / "model.json", corner)

    def curve(self, bench, corner, name, columns):
        return read_curve(self.folder / "spec" / bench / corner / name, columns)
