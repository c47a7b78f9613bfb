# onetia: trimmed nanoamp transimpedance front end in SKY130

onetia is a transimpedance channel for photodiode and amperometric sensors. It converts up to
±250 nA, arriving through about 10 pF of sensor and routing capacitance, into a voltage about a
0.70 V reference with a transimpedance of 2.00 MΩ, and drives a 2 pF sampling load from 1.62 to
1.98 V and -40 to 85 °C. A two-stage Miller op-amp with a pfet_01v8_lvt input pair is closed by a
res_xhigh_po feedback resistor and a MIM capacitor. The resistor's spread of tens of percent is
removed at production test by a 5-bit binary search, run by an on-chip comparator (a static
preamplifier ahead of a StrongARM latch) and a small SystemVerilog controller, after which the kept
code is applied as static pins.

```
                 ┌──── Cf 1.0 pF (MIM) ─────────────────────────────┐
                 ├──── Rbase ── R16 ─ R8 ─ R4 ─ R2 ─ R1 ─ Rhalf ────┤   tia_trim
                 │            (each of R16..Rhalf shorted by a TG)  │
 IN ──┬──────────┴──── INN ┐                                        │
   10 pF source            tia_opamp ── OUT ────────────────────────┴──┬── VOUT ── 2 pF sampling load
 VREF 0.70 V ───────── INP ┘   ▲ PBIAS                                 ├── tia_comp INP ── COMP ──► controller
                               tia_bias                                └── tia_mux ── R_iso ── PAD_VOUT
 PAD_TGT ── tia_mux ── CMP_REF (3 pF MIM) ── tia_comp INN
 controller (rtl/tia_search.sv): CLK RST_N TEST START COMP TRIM_SET[4:0] ──► TRIM[4:0] DONE SEARCH
```

## Results

Every figure below is from `signoff run signoff/tia.toml -j 8` on the schematic (SPICE
netlists with junction areas and estimated wire loads, no layout extracted), at the three corners
of the specification: tt (1.80 V, 27 °C), ss_cold (ss, res and cap high, 1.62 V, -40 °C) and
ff_hot (ff, res and cap low, 1.98 V, 85 °C). The trim row runs the whole channel, with the
controller in d_cosim, through the tester's sequence at each corner.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Post-trim transimpedance (MΩ), kept code | 1.94 to 2.06 | 1.978, code 13 | 1.992, code 1 | 1.985, code 29 | met, schematic |
| -3 dB bandwidth (kHz) | ≥ 50 | 114.5 | 101.5 | 125.9 | met, schematic |
| Phase margin at the kept code (deg) | ≥ 50 | 69.8 | 65.5 | 72.4 | met, schematic |
| Phase margin, every code, normal and test mode (deg) | ≥ 45 | 63.8 | 64.3 | 61.9 | met, schematic |
| Input current noise at 1 kHz (fA/√Hz) | ≤ 200 | 128.6 | 130.3 | 131.6 | met, schematic, with 4kT/R added |
| Untrimmed offset current, mean ± 3σ of 30 samples (nA) | ±5 | -2.81 to 2.15 | | | met, schematic |
| Power at 1.8 V, 27 °C, comparator idle (µW) | ≤ 30 | 19.8 | | | met, schematic |
| Bias start-up and recovery after ramps, dips, a knock-off and a push (µs) | ≤ 100 | 10.9 | 22.9 | 4.8 | met, schematic |
| Integral nonlinearity over ±250 nA (%FS), stretch | ≤ 0.1 | 0.004 | 0.034 | 0.002 | met, schematic |
| Controller testbench and reset test, failed checks | 0 | 0 | | | met, Icarus |
| Model against extracted transistors (%) | ±1 | | | | pending, no model yet |
| Post-trim gain yield of 1,000 model draws (%), stretch | ≥ 99.7 | | | | pending, no model yet |
| Controller slack and violations after the flow | ≥ 0 | | | | pending, no flow yet |

Rows 1 to 3 of the specification bind on the extracted core. The op-amp and the trim network are
now drawn as one cell, tia_core, and every bench of signoff/tia.toml simulates its extraction,
but the table above is from the schematic, before the trim network became an array of 43.75 kΩ
units, so it does not sign those rows off. The datasheet's section Drawn core gives the
extracted figures at tt. The design's own rows (bias current at the end of the
ramps, the res_xhigh_po sheet override, the comparator's threshold with kickback) are in
signoff/tia.toml, and doc/datasheet.rst gives the rest. What is not met or not built yet is
listed in signoff/pending, which CI prints.

## Set-up

On a fresh machine of the project's kind, from the project's root:

```
make          # the whole channel trims itself at the typical corner and prints code and z_mohm
make test     # builds everything, runs pytest and signoff run on each configuration, prints every row and signoff/pending
```

Both install what they use (`patch` from Debian, numpy and pytest from PyPI), so they must run as
root for apt-get, and both check that the machine's tools are on PATH. `PDK_ROOT` must point at the
folder that holds sky130A. The project's path must be in lower case, because ngspice lowers the case
of the path that d_cosim hands to Icarus. CI runs `make test` through `.ci/run`.

One bench at one corner, while designing:

```
make cosim layout
signoff sim signoff/tia.toml loop --corner ss_cold
```

`--schematic` runs the schematics in place of the drawn core's extraction, and `--samples 0` leaves
out the rows with mismatch samples.

The project needs these tools, which the machine provides:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending |
| ngspice 45 with XSPICE and d_cosim | every bench; the controller runs in Icarus through `simulation="ivlng"` |
| Icarus Verilog 13 | the controller's testbench and its d_cosim image |
| SKY130 (sky130A under `$PDK_ROOT`) | device models and the sky130_fd_sc_hd buffers at transistor level |
| Python 3 with numpy and pytest | command benches, measurement code and tests |

## Files

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block: tia_bias, tia_opamp, tia_trim, tia_mux, tia_comp, the drawn cell tia_core (op-amp and trim network) and the parent tia_channel |
| layout/ | the klayout.db script of tia_core (`make layout`) and its plot (`make plots`) |
| rtl/, tb/ | the search controller, its d_cosim wrapper and its self-checking testbench |
| bench/ | ngspice decks and the trim command bench |
| tia/ | Python: corner parameters, ngspice runs and measurements |
| tests/ | pytest, own cases in tests/cases, planted faults in tests/faults |
| signoff/ | the locked limits, the channel's configuration, the core's own configuration and limits, and the pending list |
| doc/ | datasheet, design review and design notes |
