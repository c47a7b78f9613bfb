"""Corner parameters and ngspice runs for the channel's command benches."""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# res_xhigh_po body sheet at 25 C for each resistor corner, ohm per square
XHIGH_SHEET = {"typ": 2000.0, "nom": 2000.0, "high": 2300.0, "low": 1700.0}
XHIGH_TC2 = 2.7e-6


def xhigh_rs(res, temp):
    """Body sheet resistance of res_xhigh_po with the model card's temperature law applied."""
    if res not in XHIGH_SHEET:
        raise ValueError(f"unknown resistor corner {res!r}")
    if not -60 <= temp <= 175:
        raise ValueError(f"temperature {temp} C is outside the model's range")
    sheet = XHIGH_SHEET[res]
    tc1 = -1.47e-3 - 5e-7 * sheet
    delta = temp - 25.0
    return sheet * (1 + tc1 * delta + XHIGH_TC2 * delta**2)


# res_xhigh_po body geometry from the model card, um
XHIGH_LENGTH_CUT = 0.0592
XHIGH_WIDTH_CUT = 0.056
XHIGH_CROWDING = 0.0672
XHIGH_CROWDING_WIDTH = 0.69


def xhigh_squares(width, length):
    """Squares of a res_xhigh_po body, so that strips of different widths compare in resistance.
    Below 0.69 um the model card narrows the body further for current crowding. The heads are not
    included, because they are fixed resistances that do not follow the sheet."""
    if not (math.isfinite(width) and math.isfinite(length)):
        raise ValueError(f"res_xhigh_po size w={width} l={length} is not a number")
    effective = width - XHIGH_WIDTH_CUT - XHIGH_CROWDING * max(XHIGH_CROWDING_WIDTH - width, 0.0)
    if effective <= 0 or length <= XHIGH_LENGTH_CUT:
        raise ValueError(f"res_xhigh_po w={width} l={length} leaves no body")
    return (length - XHIGH_LENGTH_CUT) / effective


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
FAILED = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                    r"Unable to open input file|no such vector|is not available|is not a valid .* line, ignored|"
                    r"could not find a valid modelname|^Undefined parameter|no such command")


def figures(text):
    """The last value of every line 'name = number' in an ngspice log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def run(deck, folder, name="run"):
    """Run a deck with ngspice in batch mode; any error line or a non-zero exit raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if FAILED.search(line)]
    if done.returncode or errors:
        raise RuntimeError(f"ngspice failed on {path}: " + (errors[0] if errors else f"exit {done.returncode}"))
    return log


def kit_cell(name):
    """One standard cell's subcircuit from the kit's SPICE, for a deck that is not read by signoff."""
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    match = re.search(rf"(?ms)^\.subckt {re.escape(name)} .*?^\.ends", library.read_text())
    if not match:
        raise LookupError(f"{name} is not in {library}")
    return match[0] + "\n"
