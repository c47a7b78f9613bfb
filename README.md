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

Each cell gives the figure with the drawn core extracted, then with its schematic. The extracted
figures are from `make test` on a clean clone of commit 24278a6 (the whole of `.ci/run`, which
includes `signoff run signoff/tia.toml -j 8`). The schematic figures are from `signoff sim
signoff/tia.toml trim glitch ac loop noise offset power startup inl comp --schematic --samples 0
-j 8` at the same commit. In both, the bias, mux and comparator are schematics, so signoff prints
"met on the schematic" for every row of the channel. The corners are those of the specification:
tt (1.80 V, 27 °C), ss_cold (ss, res and cap high, 1.62 V, -40 °C) and ff_hot (ff, res and cap
low, 1.98 V, 85 °C). The trim rows run the whole channel, with the controller in d_cosim, through
the tester's sequence.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Post-trim transimpedance (MΩ), kept code | 1.94 to 2.06 | 1.991 / 1.991, code 13 | 2.002 / 2.002, code 1 | 2.001 / 2.001, code 29 | met |
| -3 dB bandwidth (kHz) | ≥ 50 | 118.1 / 116.5 | 101.7 / 101.2 | 126.9 / 124.9 | met |
| Phase margin at the kept code (deg) | ≥ 50 | 68.7 / 69.4 | 64.8 / 65.5 | 71.7 / 72.4 | met |
| Phase margin, every code, normal and test mode (deg) | ≥ 45 | 62.9 / 63.7 | 63.6 / 64.3 | 60.9 / 61.8 | met |
| Input current noise at 1 kHz, with 4kT/R added (fA/√Hz) | ≤ 200 | 130.0 / 130.1 | 128.9 / 129.8 | 131.3 / 130.9 | met |
| Untrimmed offset current, mean ± 3σ of 30 samples (nA) | ±5 | -3.57 to 2.15 / not run | | | met, extracted |
| Power at 1.8 V, 27 °C, comparator idle (µW) | ≤ 30 | 19.76 / 19.76 | | | met |
| Bias start-up and recovery after ramps, dips, a knock-off and a push (µs) | ≤ 100 | 11.0 / 11.0 | 23.1 / 23.1 | 4.9 / 4.9 | met |
| Integral nonlinearity over ±250 nA (%FS), stretch | ≤ 0.1 | 0.015 / 0.016 | 0.039 / 0.034 | 0.033 / 0.034 | met |
| Controller testbench and reset test, failed checks | 0 | 0 | | | met, Icarus |
| Model against extracted transistors (%) | ±1 | | | | pending, no model yet |
| Post-trim gain yield of 1,000 model draws (%), stretch | ≥ 99.7 | | | | pending, no model yet |
| Controller slack and violations after the flow | ≥ 0 | | | | pending, no flow yet |

The project's own rows, from the same two runs:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Post-trim transimpedance, 30 mismatch samples at tt, extracted (MΩ) | 1.94 to 2.06 | 1.986 to 1.994 | | |
| Post-trim transimpedance after three TEST glitches (MΩ) | 1.94 to 2.06 | 1.991 / 1.991 | 2.002 / 2.002 | 2.001 / 2.001 |
| Comparator threshold against VOUT's crossing, with kickback (mV) | ±2 | 0.03 / 0.03 | -0.10 / -0.10 | 0.10 / 0.10 |
| Comparator threshold, mean ± 3σ of 30 samples, extracted (mV) | ±3 | -1.75 to 1.94 | -1.78 to 1.88 | -1.78 to 2.02 |

The untrimmed offset and the two rows with mismatch samples were run with the extracted core
only. The channel also holds at four crossings of process, supply, temperature and passives
outside CI (doc/crossings.rst, from `make crossings`). doc/datasheet.rst gives the block figures
and the power over the range. What is not met or not built yet is listed in signoff/pending,
which CI prints.

![tia_core, drawn](doc/plots/tia_core.png)

The drawn core, tia_core (216 x 56 µm), is written by layout/tia_core.py. The plot above is
generated from its GDS by `make plots` (layout/plot_core.py). `signoff run signoff/tia_core.toml`
ends SIGNOFF PASS. In the CI run above its drc took 3 s, its lvs 1 s and its extraction 1 s.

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
