Datasheet
=========

onetia converts a sensor current into a voltage about the 0.70 V reference with a transimpedance
of 2.00 MOhm for +-250 nA (range 1), or 200 kOhm for +-2.5 uA with RANGE high (range 2). A
two-stage Miller op-amp is closed by a res_xhigh_po feedback resistor and a 1.0 pF MIM capacitor,
and five binary segments of the resistor are shorted by transmission gates. At production test an
on-chip comparator and a small controller search the code that brings the gain to 2.00 MOhm, and
the kept code is then applied as static pins. The channel holds a constant-gm bias, the op-amp,
the trimmed feedback network, a test mux and the comparator. The controller is logic outside the
analog blocks and is simulated in Icarus through ngspice's d_cosim.

Range 2 is a second network, R2p, in parallel with range 1's. It is a copy of range 1's network at
a ninth, built of the same unit in series and parallel, so the code that trims range 1 trims it as
well. R2p and its 5.4 pF Cf2 are joined to VOUT by a tee switch at the output end, closed while
RANGE is high and HOLD1 is low. In range 1 the tee's middle node is held at VREF, so the open
switch leaks nothing into IN. RANGE also switches five more output units onto the op-amp's output,
so the second stage keeps its current while sourcing 2.5 uA at ss_cold.

::

                    ┌──── Cf2 5.4 pF (MIM) ────────────┐
                    ├──── R2p, the network at a ninth ─┴── tee (RANGE) ─┐   range 2
                    ├──── Cf 1.0 pF (MIM) ──────────────────────────────┤
                    ├──── Rbase ── R16 ─ R8 ─ R4 ─ R2 ─ R1 ─ Rhalf ─────┤   tia_trim
                    │            (each of R16..Rhalf shorted by a TG)   │
    IN ──┬──────────┴──── INN ┐                                         │
      10 pF source            tia_opamp ── OUT ─────────────────────────┴──┬── VOUT ── 2 pF sampling load
    VREF 0.70 V ───────── INP ┘   ▲ PBIAS   ▲ RANGE (five output units)    ├── tia_comp INP ── COMP ──► controller
                                  tia_bias                                 └── tia_mux ── R_iso ── PAD_VOUT
    PAD_TGT ── tia_mux ── CMP_REF (3 pF MIM) ── tia_comp INN
    controller (rtl/tia_search.sv): CLK RST_N TEST START COMP TRIM_SET[4:0] ──► TRIM[4:0] DONE SEARCH HOLD1

Every figure names the run that made it and whether it comes from the model, the schematic or the
extracted core. In an extracted run the drawn core (op-amp and trim network) is simulated from its
extraction, while the bias, mux and comparator are schematics. The tables between the markers
are written by ``make tables`` from the runs' own output, and the plots by ``make plots``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - IN
     - input
     - sensor current, held at VREF by the loop; current drawn out of IN raises VOUT
   * - VREF
     - input
     - 0.70 V input common-mode reference from the bench; the offset trim's string draws about
       73 nA from it at tt (54 to 99 nA over the corners)
   * - VOUT
     - output
     - VREF plus the transimpedance times the current drawn out of IN, about 0.2 to 1.2 V, into 2 pF
   * - RANGE
     - input
     - low selects range 1 (2.00 MOhm) and high selects range 2 (200 kOhm), while HOLD1 is low
   * - TRIM4..TRIM0
     - input
     - trim code, MSB first; a high bit inserts its segment of 16, 8, 4, 2 or 1 units of 43.75 kOhm
   * - OFS5..OFS0
     - input
     - offset code, offset binary, 100000 is no shift; each step moves VOUT by about 0.40 mV, and
       a higher code raises VOUT
   * - OFSPHASE
     - input
     - high during the offset search, which adds half an offset step so that the kept code rounds
   * - SEARCH
     - input
     - high during either search, which shorts the half-step segment and enables the comparator
   * - HOLD1
     - input
     - high from TEST rising until the gain search is done; holds range 1 (tee open, output boost
       off) whatever RANGE does
   * - TEST
     - input
     - high in production test: VOUT reaches PAD_VOUT through R_iso, and PAD_TGT reaches CMP_REF
   * - CLK
     - input
     - 40 kHz, high for 20 us and low for 5 us of each period; the comparator decides as CLK falls
       while SEARCH is high
   * - PAD_VOUT, PAD_TGT
     - output, input
     - tester's voltmeter on VOUT behind 200 kOhm, and the tester's target
   * - COMP
     - output
     - high when VOUT is above the target

The controller (rtl/tia_search.sv) takes CLK, RST_N, TEST, START, MODE, COMP, TRIM_SET[4:0] and
OFS_SET[5:0], and drives TRIM[4:0], OFS[5:0], DONE, SEARCH, HOLD1 and OFSPHASE. TRIM and OFS are
the searches' codes while TEST is high and the static pins otherwise, so the kept codes reach the
channel in the product through TRIM_SET and OFS_SET. OFS_SET's MSB is inverted, so OFS_SET all low
is no shift and a TEST glitch or an unset tester lands there. HOLD1 is high from TEST rising until
the gain search is done, so the tester runs both searches in range 1 even with RANGE high, and
after the gain search it can read range 2 on the pad in test mode.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply, VDD to VSS
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Input current, drawn out of IN or into it, range 1
     - -250
     - 0
     - 250
     - nA
   * - Input current, drawn out of IN or into it, range 2
     - -2.5
     - 0
     - 2.5
     - uA
   * - Source capacitance at IN, sensor and routing
     - 0
     - 10
     - 10
     - pF
   * - Load on VOUT
     -
     - 2
     - 2
     - pF
   * - VREF
     -
     - 0.70
     -
     - V
   * - CLK during the search
     -
     - 40
     -
     - kHz
   * - Tester's voltmeter on PAD_VOUT
     - 1
     -
     -
     - GOhm

Every figure is given at the specification's three corners, tt (tt, 1.80 V, 27 C), ss_cold (ss,
res and cap high, 1.62 V, -40 C) and ff_hot (ff, res and cap low, 1.98 V, 85 C), with the loads
of the conditions above. The source is 10 pF with 100 GOhm of leakage, and VOUT drives
the 2 pF sampling load and the comparator.

Input overload
--------------

Each range's absolute maximum input current is the largest current the benches apply at IN. Range 1
takes ten times its full scale, so a change to range 2 out of overload can be made. Range 2's
absolute maximum is its full scale, and no larger current was simulated in either range.

.. list-table::
   :header-rows: 1

   * - Range
     - Full scale
     - Absolute maximum
   * - 1 (2.00 MOhm)
     - +-250 nA
     - +-2.5 uA
   * - 2 (200 kOhm)
     - +-2.5 uA
     - +-2.5 uA

Beyond range 1's full scale VOUT stays at a rail and IN leaves the reference. The current that the
feedback network cannot carry flows through range 2's open network and the tee's shunt into VREF,
so VREF moves by that current times its source impedance. The figures below assume the bench's
VREF source, 0.70 V behind 1 kOhm with 10 pF at the pin, and come from the range change bench
(``signoff sim signoff/tia.toml range_change``) at commit a6e54c3 with the core extracted, 20 us
before RANGE is raised. After RANGE rises VOUT is within 0.5 mV of its final value in 11 to 12 us
in both cases.

.. list-table::
   :header-rows: 1

   * - Case, range 1
     - Figure
     - tt
     - ss_cold
     - ff_hot
   * - 2.5 uA drawn out of IN
     - IN (V)
     - -0.57
     - -0.72
     - -0.42
   * -
     - VREF less 0.70 V (mV)
     - -1.27
     - -1.35
     - 1.77
   * - 2.5 uA pushed into IN
     - IN (V)
     - 2.17
     - 2.22
     - 2.13
   * -
     - VREF less 0.70 V (mV)
     - 1.41
     - 1.39
     - 1.42

A RANGE toggle itself kicks VREF through the tee's charge, by up to 9.3 mV at ff_hot out of the
drawn overload, and the kick decays with the source's time constant of 10 ns. The range change row's
settling time includes it.

Characteristics
---------------

The table below comes from runs before the offset trim. Its untrimmed offset row no longer
describes the product, because the offset circuit at mid-scale moved that row's mean, and its
power and noise rows are from the earlier circuit as well. For these three rows the current design
gives the figures below, from the CI run at commit 0c8e189 (``signoff run signoff/tia.toml`` in
``.ci/run`` on a clean clone, drawn core extracted, bias, mux and comparator as schematics), with
the offset code at mid-scale (OFS 100000). The noise row leaves out the offset string's thermal
noise, which the Offset trim table's noise row includes.

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Code (tt / ss_cold / ff_hot)
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Untrimmed offset current, output offset over 2.00 MOhm, 30 samples at tt
     - 16
     - -3.53
     - -1.21
     - 1.12
     - nA
   * - Input current noise at 1 kHz
     - 13 / 1 / 29
     - 118.7
     - 121.1
     - 123.7
     - fA/rtHz
   * - Power at 1.8 V, 27 C, comparator idle
     - none
     - tt only
     - 21.44
     - tt only
     - uW

.. begin characteristics: generated by make tables

The trimmed gain holds only near the trim temperature. A part trimmed once at 27 C is 17.2% above
2.00 MOhm at -40 C and 13.8% below it at 85 C in the model at tt, from the model bench of a signoff
run at commit 996ec99. No code corrected for temperature is provided yet.

Extracted figures are from a signoff run at commit 996ec99, with the drawn core extracted, and
schematic figures from a schematic run at commit ffc8f46, with every block a schematic. Model
figures are from the model bench of a signoff run at commit 996ec99, which ran at every corner. The
schematic offset comes from the offset samples of the same make schematic. Minimum and maximum are
over tt, ss_cold and ff_hot, and typical is tt. A figure with mismatch samples gives the mean as
typical and the mean and 3 sigma as its ends. Code is the trim code at each corner.

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Source
     - Code (tt / ss_cold / ff_hot)
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Post-trim transimpedance
     - extracted
     - 13 / 1 / 29
     - 1.991
     - 1.991
     - 2.002
     - MOhm
   * -
     - schematic
     - 13 / 1 / 29
     - 1.991
     - 1.991
     - 2.002
     - MOhm
   * -
     - model
     - 13 / 1 / 29
     - 1.990
     - 1.990
     - 2.002
     - MOhm
   * - Post-trim gain error
     - extracted
     - 13 / 1 / 29
     - -0.46
     - -0.46
     - 0.10
     - %
   * -
     - schematic
     - 13 / 1 / 29
     - -0.46
     - -0.46
     - 0.09
     - %
   * -
     - model
     - 13 / 1 / 29
     - -0.49
     - -0.49
     - 0.09
     - %
   * - -3 dB bandwidth, 10 pF source, 2 pF load
     - extracted
     - 13 / 1 / 29
     - 100.2
     - 117.5
     - 127.3
     - kHz
   * -
     - schematic
     - 13 / 1 / 29
     - 100.5
     - 117.2
     - 126.8
     - kHz
   * -
     - model
     - 13 / 1 / 29
     - 98.9
     - 112.9
     - 125.7
     - kHz
   * - Phase margin at the kept code, worst of -250, 0 and +250 nA
     - extracted
     - 13 / 1 / 29
     - 62.7
     - 67.2
     - 70.8
     - deg
   * -
     - schematic
     - 13 / 1 / 29
     - 63.3
     - 67.8
     - 71.4
     - deg
   * - Phase margin at every code, normal and test mode, 10 pF source or pad alone, worst of -250, 0 and +250 nA
     - extracted
     - 0 to 31 / 0 to 31 / 0 to 31
     - 59.9
     - 61.4
     - 61.5
     - deg
   * -
     - schematic
     - 0 to 31 / 0 to 31 / 0 to 31
     - 60.5
     - 62.0
     - 62.0
     - deg
   * - Input current noise at 1 kHz
     - extracted
     - 13 / 1 / 29
     - 129.2
     - 130.2
     - 131.5
     - fA/rtHz
   * -
     - schematic
     - 13 / 1 / 29
     - 130.0
     - 130.3
     - 131.0
     - fA/rtHz
   * -
     - model
     - 13 / 1 / 29
     - 129.3
     - 130.3
     - 131.3
     - fA/rtHz
   * - Untrimmed offset current, output offset over 2.00 MOhm
     - extracted, 30 samples at tt
     - 16
     - -3.07
     - -0.72
     - 1.63
     - nA
   * -
     - schematic, 30 samples at tt
     - 16
     - -2.88
     - -0.36
     - 2.15
     - nA
   * -
     - model
     - none
     - -0.64
     - -0.49
     - -0.36
     - nA
   * - Power at 1.8 V, 27 C, comparator idle
     - extracted
     - none
     - tt only
     - 19.76
     - tt only
     - uW
   * -
     - schematic
     - none
     - tt only
     - 19.76
     - tt only
     - uW
   * - Bias start-up time after the supply ramps, dip, knock-off and push
     - extracted
     - none
     - 5.1
     - 10.1
     - 23.8
     - us
   * -
     - schematic
     - none
     - 5.1
     - 10.1
     - 23.8
     - us
   * - Integral nonlinearity over +-250 nA
     - extracted
     - 13 / 1 / 29
     - 0.002
     - 0.005
     - 0.038
     - %FS
   * -
     - schematic
     - 13 / 1 / 29
     - 0.002
     - 0.005
     - 0.033
     - %FS

Range 2's figures are taken with RANGE high on the code that range 1's search keeps, from the same
runs. Its power is from a power run at commit ffc8f46 (``signoff sim signoff/tia.toml power --corner
tt,ss_cold,ff_hot``), with the drawn core extracted, at each corner's supply and temperature.

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Source
     - Code (tt / ss_cold / ff_hot)
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Transimpedance on range 1's kept code
     - extracted
     - 13 / 1 / 29
     - 0.1991
     - 0.1991
     - 0.2002
     - MOhm
   * -
     - schematic
     - 13 / 1 / 29
     - 0.1991
     - 0.1991
     - 0.2002
     - MOhm
   * -
     - model
     - 13 / 1 / 29
     - 0.1991
     - 0.1991
     - 0.2002
     - MOhm
   * - Gain error on range 1's kept code
     - extracted
     - 13 / 1 / 29
     - -0.44
     - -0.44
     - 0.10
     - %
   * -
     - schematic
     - 13 / 1 / 29
     - -0.44
     - -0.44
     - 0.09
     - %
   * -
     - model
     - 13 / 1 / 29
     - -0.44
     - -0.44
     - 0.12
     - %
   * - -3 dB bandwidth, 10 pF source, 2 pF load
     - extracted
     - 13 / 1 / 29
     - 124.5
     - 141.1
     - 153.5
     - kHz
   * -
     - schematic
     - 13 / 1 / 29
     - 124.4
     - 140.7
     - 153.3
     - kHz
   * -
     - model
     - 13 / 1 / 29
     - 120.1
     - 134.3
     - 150.1
     - kHz
   * - Phase margin at the kept code, worst of -2.5, 0 and +2.5 uA
     - extracted
     - 13 / 1 / 29
     - 55.7
     - 65.4
     - 66.4
     - deg
   * -
     - schematic
     - 13 / 1 / 29
     - 57.9
     - 67.1
     - 67.9
     - deg
   * - Phase margin at every code, normal and test mode, 10 pF source or pad alone, worst of -2.5, 0 and +2.5 uA
     - extracted
     - 0 to 31 / 0 to 31 / 0 to 31
     - 52.6
     - 56.8
     - 56.8
     - deg
   * -
     - schematic
     - 0 to 31 / 0 to 31 / 0 to 31
     - 55.8
     - 59.8
     - 59.8
     - deg
   * - Input current noise at 1 kHz
     - extracted
     - 13 / 1 / 29
     - 0.904
     - 0.960
     - 1.030
     - pA/rtHz
   * -
     - schematic
     - 13 / 1 / 29
     - 0.899
     - 0.961
     - 1.040
     - pA/rtHz
   * -
     - model
     - 13 / 1 / 29
     - 0.903
     - 0.962
     - 1.033
     - pA/rtHz
   * - Integral nonlinearity over +-2.5 uA
     - extracted
     - 13 / 1 / 29
     - 0.003
     - 0.010
     - 0.054
     - %FS
   * -
     - schematic
     - 13 / 1 / 29
     - 0.002
     - 0.009
     - 0.046
     - %FS
   * - Settling to 0.5 mV after a RANGE toggle, worst of 1 to 2, 2 to 1 and out of overload
     - extracted
     - 13 / 1 / 29
     - 9.6
     - 10.9
     - 16.3
     - us
   * -
     - schematic
     - 13 / 1 / 29
     - 9.5
     - 10.9
     - 16.1
     - us
   * - Power in range 2, comparator idle
     - extracted
     - none
     - 14.23
     - 28.63
     - 52.64
     - uW

.. end characteristics

.. image:: plots/transimpedance.png
   :alt: transimpedance against frequency at the three corners in both ranges

.. image:: plots/noise.png
   :alt: input current noise density against frequency

The noise of the feedback resistor is added by the noise bench as 4kT/R, because the kit's
res_xhigh_po is noiseless in ngspice, and the curve carries the same addition at every frequency.
Each plot names its run in its title.

Gain error
----------

Before trim the gain follows the sheet resistance of res_xhigh_po, which moves with the resistor
corner, the poly width of the transistor corner and temperature. The search removes that spread
at each part's own process, so after trim mainly the code's rounding, the switches' resistance,
the comparator's threshold and the reading of V0 remain. The gain then drifts with temperature,
mostly by the resistor's own coefficient, because the code is kept from a trim at 27 C.

Before trim
~~~~~~~~~~~

.. begin gain before trim: generated by make tables

The model's gain error at the reset code 10000, at each corner and from -40 to 85 C at that corner's
process and resistor corner, from the model bench of a signoff run at commit 996ec99, which ran at
every corner. The supply moves only the switches' resistance, which is under 0.2% of the gain.

.. list-table::
   :header-rows: 1

   * - Corner
     - Conditions
     - Code
     - Gain error, model (%)
     - -40 to 85 C, model (%)
   * - tt
     - tt, 1.80 V, 27 C
     - 10000
     - 6.1
     - -8.1 to 24.9
   * - ss_cold
     - ss, 1.62 V, -40 C, res and cap high
     - 10000
     - 44.8
     - 4.6 to 44.8
   * - ff_hot
     - ff, 1.98 V, 85 C, res and cap low
     - 10000
     - -21.0
     - -21.0 to 5.4

.. end gain before trim

After trim
~~~~~~~~~~

.. begin gain after trim: generated by make tables

Gain error after the search at each corner, against 2.00 MOhm. Extracted figures are from a signoff
run at commit 996ec99, with the drawn core extracted, and schematic figures from a schematic run at
commit ffc8f46, with every block a schematic. Model figures are from the model bench of a signoff
run at commit 996ec99, which ran at every corner. The extracted and schematic figures come from the
trim bench's post-trim transimpedance, at the code that the search on transistors kept.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Extracted (%)
     - Schematic (%)
     - Model (%)
   * - tt
     - 13
     - -0.46
     - -0.46
     - -0.49
   * - ss_cold
     - 1
     - 0.10
     - 0.09
     - 0.09
   * - ff_hot
     - 29
     - 0.04
     - 0.04
     - 0.06

.. end gain after trim

.. image:: plots/trim.png
   :alt: kept code and post-trim gain error at each corner

Across temperature after a 27 C trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. begin gain over temperature: generated by make tables

Gain error of the model, in percent, with the code kept by a trim at 27 C held from -40 to 85 C at
each corner's process, from the model bench of a signoff run at commit 996ec99.

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - tt
     - ss_cold
     - ff_hot
   * - -40
     - 17.16
     - 17.92
     - 16.21
   * - -35
     - 15.76
     - 16.44
     - 14.89
   * - -30
     - 14.38
     - 14.99
     - 13.57
   * - -25
     - 13.00
     - 13.54
     - 12.27
   * - -20
     - 11.64
     - 12.11
     - 10.98
   * - -15
     - 10.29
     - 10.69
     - 9.71
   * - -10
     - 8.96
     - 9.29
     - 8.45
   * - -5
     - 7.64
     - 7.90
     - 7.20
   * - 0
     - 6.33
     - 6.52
     - 5.97
   * - 5
     - 5.04
     - 5.15
     - 4.75
   * - 10
     - 3.76
     - 3.80
     - 3.54
   * - 15
     - 2.49
     - 2.47
     - 2.35
   * - 20
     - 1.24
     - 1.14
     - 1.17
   * - 25
     - 0.00
     - -0.17
     - 0.00
   * - 30
     - -1.23
     - -1.47
     - -1.15
   * - 35
     - -2.44
     - -2.75
     - -2.29
   * - 40
     - -3.64
     - -4.02
     - -3.41
   * - 45
     - -4.82
     - -5.27
     - -4.52
   * - 50
     - -6.00
     - -6.52
     - -5.62
   * - 55
     - -7.15
     - -7.75
     - -6.71
   * - 60
     - -8.30
     - -8.96
     - -7.78
   * - 65
     - -9.43
     - -10.17
     - -8.84
   * - 70
     - -10.55
     - -11.35
     - -9.88
   * - 75
     - -11.65
     - -12.53
     - -10.91
   * - 80
     - -12.74
     - -13.69
     - -11.93
   * - 85
     - -13.82
     - -14.84
     - -12.93
   * - Least to greatest
     - -13.82 to 17.16
     - -14.84 to 17.92
     - -12.93 to 16.21

.. image:: plots/gain_drift.png
   :alt: gain error against temperature after a 27 C trim

.. end gain over temperature

Trim yield
~~~~~~~~~~

.. begin trim yield: generated by make tables

The share of the model's draws whose gain after the search is within 3% of 2.00 MOhm, from the model
bench of a signoff run at commit 996ec99. Each draw takes every unit of the network with the kit's
mismatch and the comparator's threshold with the sigma of eight samples of the comparator alone at
that corner. At tt the body sheet is drawn too, with a sigma of a third of the kit's resistor
corners. The other corners hold the sheet at the corner, which is already its 3 sigma. The
specification's stretch row binds at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sheet drawn
     - Comparator sigma (mV)
     - Draws
     - Yield (%)
   * - tt
     - yes
     - 0.60
     - 1000
     - 100.0
   * - ss_cold
     - no, held at the corner
     - 0.55
     - 1000
     - 100.0
   * - ff_hot
     - no, held at the corner
     - 0.63
     - 1000
     - 100.0

.. end trim yield

Model
-----

The model (tia/model.py) predicts the trimmed gain, its spread and the channel's main figures from
the parameters of the blocks, and its command bench (``model``) measures those parameters at each
corner with the drawn core extracted. The feedback resistance at a code is Rbase plus each
segment whose bit is high, with every low bit's segment shunted by its switch and the half step
shorted while SEARCH is high. The bench finds each element from the node voltages along the
network at all 32 codes in both modes, with 0.5 V across it and the op-amp off. Away from the
corner's temperature the poly follows the body sheet's law of the resistor corner, and the
switches follow a mobility law of T^1.5, which is an estimate.

The closed loop takes the op-amp's gain at dc and its unity-gain frequency from the channel at code
10000, where the gain is VOUT over the difference of its inputs. With Cf from the network's
admittance and the capacitance at IN from the current balance at IN at 1 MHz, the loop has two
poles, which give the bandwidth. The input-referred noise is 4kT/Rf and the op-amp's voltage
noise times the admittance at IN, with the noise's white floor, flicker corner and slope fitted
from 10 Hz to 100 kHz. The output offset is the op-amp's offset and the leakage at IN through the
network.

The search reads V0 through R_iso and the mux gate into a 1 GOhm meter, sets the target 0.500 V
above it, and keeps each trial unless VOUT, settled for half a period, is above the target by more
than the comparator's threshold. The threshold comes from the comparator alone against a ramp on
a 3.2 pF node, and its sigma from eight fixed-seed mismatch samples of the comparator alone. The
comp bench's 30 samples on the channel's own VOUT give a sigma of about 0.62 mV at tt against 0.60 mV
from those eight. ngspice has no periodic noise analysis and its devices are silent in transient,
so the noise of a decision is an estimate: the preamplifier's noise from a .noise with the latch
in reset, divided by its gain, with VOUT's own noise integrated from the model. The latch's own
noise is left out.

The same bench then runs the search on transistors, the whole channel with its controller through
the tester's sequence, and prints z_err_pct, the model's post-trim transimpedance against the
transistors'. The specification holds it within 1% at every corner. The yield draws the channel
1,000 times with a fixed seed.

Range 2 is modelled beside range 1 on the shared code. The bench reads R2p's elements, its
switches and the tee at the core's terminals at every code, with range 2's own op-amp figures and
capacitance at IN. z2_err_pct, the model's range-2 transimpedance on the code that range 1's search
keeps against the transistors', is held within 1% at every corner, and range 2's yield is counted
on range 1's draws.

.. begin model parameters: generated by make tables

The model's parameters at each corner, from the block simulations of the model bench of a signoff
run at commit 996ec99, with the drawn core extracted.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Rbase (kOhm)
     - 1399.0
     - 1909.6
     - 1041.3
   * - Unit, R1 (kOhm)
     - 43.71
     - 59.67
     - 32.54
   * - Largest switch resistance (kOhm)
     - 0.64
     - 0.83
     - 0.36
   * - Network model against every code, worst (%)
     - 0.008
     - 0.012
     - 0.010
   * - Feedback capacitance at 100 kHz (pF)
     - 0.962
     - 1.079
     - 0.852
   * - Capacitance at IN, source included (pF)
     - 12.01
     - 11.70
     - 12.10
   * - Op-amp gain at dc (dB)
     - 79.2
     - 77.2
     - 78.7
   * - Op-amp unity-gain frequency (MHz)
     - 2.40
     - 1.47
     - 3.61
   * - Op-amp voltage noise at 1 kHz (nV/rtHz)
     - 182
     - 200
     - 169
   * - Op-amp flicker corner (kHz)
     - 15.9
     - 17.0
     - 16.5
   * - Op-amp offset, IN less VREF (mV)
     - -0.823
     - -0.606
     - -1.447
   * - Leakage at IN (pA)
     - -73.49
     - -37.63
     - 100.03
   * - R_iso and mux gate (kOhm)
     - 207.5
     - 287.5
     - 154.6
   * - Comparator threshold, alone (mV)
     - 0.088
     - -0.012
     - 0.088
   * - Comparator sigma, 8 samples alone (mV)
     - 0.60
     - 0.55
     - 0.63
   * - Noise of one decision, estimate (uV rms)
     - 437
     - 353
     - 512
   * - Nearest decision to the target (mV)
     - 3.20
     - 6.55
     - 3.60

.. end model parameters

Offset trim
-----------

The op-amp's offset reaches VOUT with a gain of one in both ranges, so one offset code serves both.
An auxiliary pfet pair (XMA1, XMA2, 16/2.25 um) with its own tail, one bias unit beside the main
pair's three (drawn as four 2/2 um devices, two in series by two in parallel, for matching), adds
a current to the first stage. Its gates sit on two taps of a string of
res_xhigh_po units hung from the op-amp's non-inverting input: a fixed reference tap, and a tap that
the code moves up or down the string by shorting binary-weighted units above it and the matching
units below it, so the string's total stays the same. The shift at VOUT is therefore VREF times a
ratio of resistances times the ratio of the two pairs' transconductances, about 0.40 mV a step,
and tracks neither UT nor a bias current. Each bit is 2^k equal w = 1.41 um strips of 22.80 um, so
a carry compares like units, and the strips are large enough that the kit's mismatch moves a carry
by about 5% of a step. The string is about 9.5 MOhm, so it draws 73 nA from the VREF
pin at tt and at most 99 nA at ff_hot, and nothing flows into IN. OFSPHASE inserts half a unit during
the offset search, so the search's decisions fall half a step apart from the kept code's level and
the kept code rounds.

.. begin offset trim: generated by make tables
.. end offset trim

The table between the markers above is written by ``make tables``, which needs a schematic run
that has not been made since the offset trim, so it is empty. The figures below are from the CI
run at commit 0c8e189 (``signoff run signoff/tia.toml``, drawn core extracted, bias, mux and
comparator as schematics), where every row was met.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Trimmed offset, VOUT - VREF after both searches (mV)
     - -2.5 to 2.5
     - 0.085
     - 0.166
     - 0.218
   * - Trimmed offset, mean +/- 3 sigma of 30 samples, noiseless transients without the noise at
       each decision (mV)
     - -2.5 to 2.5
     - -1.36 to 1.37
     -
     -
   * - Trimmed offset in range 2, input-referred (nA)
     -
     - 3.21
     - 3.12
     - 2.72
   * - Largest step of the offset code, mean + 3 sigma of 30 samples (mV)
     - 0.5 max
     - 0.467
     - 0.486
     - 0.467
   * - Range either side of mid-scale, mean - 3 sigma of 30 samples (mV)
     - 10 min
     - 11.12
     - 10.52
     - 11.56
   * - Largest VOUT error at a decision of either search (mV)
     - 0.1 max
     - 0.005
     - 0.080
     - 0.001
   * - Current from the VREF pin (nA)
     - 100 max
     - 73.4
     - 53.7
     - 98.7
   * - Input noise at 1 kHz, worst of offset codes 0, 31, 32 and 63 (fA/rtHz)
     - 136.5 max
     - 123.2
     -
     -
   * - A -7 mV part trimmed at 27 C, VOUT - VREF at -40 C and 85 C (mV)
     - -2.5 to 2.5
     - 0.24 and -0.29
     -
     -

VOUT's own noise at an offset decision is comparable to an offset step, and it widens the trimmed
offset's spread. ngspice's devices make no noise in a transient, so the 30 samples leave it out.

The trimmed offset in range 2 is the same few hundred microvolts at VOUT, so in input current it is
ten times range 1's. The offset search's trials settle through Cf, because a step of the offset
moves IN: VOUT first jumps by about eleven times the step and decays with the feedback resistance
times Cf. Each offset trial is therefore held for two clock periods and only its second decision is
kept. The settling rows give the largest error left at a decision of either search, extrapolated
from VOUT 4.9 us before, at and after each decision.

Trim sequence
-------------

Both codes are searched once, at production test, in one TEST session: the offset first, with its
target at VREF, then the gain with the kept offset applied. Each search starts only on a rising
START after the previous search's DONE (after reset, START already high counts), takes MODE at
that start, and keeps the other search's code. Only RST_N clears the codes. The tester's CLK runs
at 40 kHz, high for 20 us of each period, because a trial of either search settles through the
feedback resistance and Cf (2.6 us at ss_cold) and the comparator decides as CLK falls.

The controller samples START on rising edges of CLK, so after DONE, START must be low at one rising
edge at least (one CLK period, 25 us) before it rises again. If it is not, no search starts and
DONE stays high from the previous search.

.. list-table::
   :header-rows: 1

   * - Step
     - Tester
     - Channel and controller
   * - 1
     - RST_N low, TEST, START and MODE high, no input current, PAD_TGT driven from the VREF pin
       as sensed at the pin
     - OFS at 100000, TRIM at 10000, both done flags low; PAD_TGT reaches CMP_REF
   * - 2
     - releases RST_N and runs CLK
     - the offset search: six decisions, MSB first, each trial held two periods and decided at
       the second falling edge, with OFSPHASE adding half a step; COMP high clears the bit. DONE
       rises twelve periods after the search starts, and OFSPHASE and SEARCH fall
   * - 3
     - drops START and reads OFS[5:0]
     - the kept offset code stays on OFS while TEST is high
   * - 4
     - reads V0 at PAD_VOUT once the pad has settled, draws 250 nA out of IN, drives PAD_TGT to
       V0 + 0.500 V, sets MODE low and raises START
     - VOUT rises by 250 nA times the resistance at the reset code 10000; DONE falls as the gain
       search starts at the next rising edge
   * - 5
     - waits for DONE
     - the gain search: five decisions, MSB first, one a period; DONE high, SEARCH and HOLD1 low
   * - 6
     - reads TRIM[4:0], applies both codes on TRIM_SET and OFS_SET (OFS_SET5 the inverse of
       OFS5) and deasserts TEST
     - the kept codes reach the channel through the static pins, and the pads are released

The target of the gain search is set from V0, which is read with the offset already trimmed. The
offset search sees whatever current flows out of IN, so it must run with the sensor's dark current
absent or it trims that current out as offset (3 nA is 6 mV at VOUT, about 14 offset steps). RANGE
may be at either level from step 1 to step 5, because HOLD1 holds range 1 until the gain search is
done. Once DONE is high after the gain search, RANGE selects the range in test mode as well, so
range 2 can be read at PAD_VOUT before TEST is lowered. Both codes serve both ranges.

V0 is read through R_iso (200 kOhm) into the tester's voltmeter, so the meter's resistance divides
it. A 1 GOhm meter reads V0 0.14 mV low, which lowers the target by as much and the trimmed gain by
0.03%. A 10 MOhm meter would read V0 14 mV low, about -2.8% of gain, which takes nearly the whole
of the +-3% allowed after trim. The meter must therefore be 1 GOhm or more. PAD_VOUT carries 20 pF
of pad and tester, so R_iso and the pad settle with a time constant of 4 us. The trim bench reads
V0 as the mean over 22.5 to 32.5 us after the offset search's DONE, and every trim row is run with
this sequence, the tester's PAD_TGT following the VREF pin's own voltage, and a 1 GOhm meter.

TEST low ends either search at once, wherever it falls in a cycle, and DONE stays low, because the
mux grounds CMP_REF at the same moment and OFS and TRIM fall back to the static pins. While START is
high, the search begins again at the next rising edge of CLK after TEST returns, with MODE read
again, so its first decision comes at least a high phase after CMP_REF is driven again.

Power over the range
--------------------

The specification's power row binds at 1.8 V and 27 C, in range 1. Over the rest of the range the
idle power is below, from the power bench in ``make crossings`` at commit 345aeb9 (``signoff sim
signoff/tia.toml power --corner tt,ss_cold,ff_hot`` and ``signoff sim bench/crossings.toml power``
at the crossings), with the core extracted. The bench reads range 1 (p_uw) and then, with RANGE
raised, range 2 (p2_uw), whose five more output units draw about 45% more. The power follows the
bias current, which is highest with the resistors low and hot whatever the transistor corner
(ff_hot_low_supply and ss_hot_low_passives alike), and rises further with the supply at ff_hot.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Conditions
     - Range 1 (uW)
     - Range 2 (uW)
   * - tt
     - tt, 1.80 V, 27 C
     - 19.8
     - 28.6
   * - ss_cold
     - ss, 1.62 V, -40 C, res and cap high
     - 9.9
     - 14.2
   * - ff_hot
     - ff, 1.98 V, 85 C, res and cap low
     - 36.3
     - 52.6
   * - ff_hot_low_supply
     - ff, 1.62 V, 85 C, res and cap low
     - 27.9
     - 40.8
   * - ff_cold_high_passives
     - ff, 1.98 V, -40 C, res and cap high
     - 13.3
     - 19.1
   * - ss_hot_low_passives
     - ss, 1.62 V, 85 C, res and cap low
     - 27.8
     - 40.6
   * - ss_cold_high_supply
     - ss, 1.98 V, -40 C, res and cap high
     - 13.2
     - 18.9

Block figures
-------------

.. begin block figures: generated by make tables

Extracted figures are from a signoff run at commit 996ec99, with the drawn core extracted, and
schematic figures from a schematic run at commit ffc8f46, with every block a schematic. The
comparator's threshold over mismatch is from a comparator run at commit ffc8f46 (``signoff sim
bench/comparator.toml comp``), with the drawn core extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - Code (tt / ss_cold / ff_hot)
     - tt
     - ss_cold
     - ff_hot
   * - Bias current, one unit (uA)
     - extracted
     - none
     - 0.99
     - 0.55
     - 1.66
   * -
     - schematic
     - none
     - 0.99
     - 0.55
     - 1.66
   * - Comparator threshold against VOUT, with kickback (mV)
     - extracted
     - none
     - 0.03
     - -0.11
     - 0.10
   * -
     - schematic
     - none
     - 0.03
     - -0.10
     - 0.10
   * - Comparator threshold, mean and 3 sigma of 30 samples, make comparator (mV)
     - extracted
     - none
     - -2.00 to 1.56
     - -1.95 to 1.55
     - -1.94 to 1.58
   * - Op-amp noise alone at 1 kHz, before 4kT/R of the feedback resistor (fA/rtHz)
     - extracted
     - 13 / 1 / 29
     - 93
     - 101
     - 86
   * -
     - schematic
     - 13 / 1 / 29
     - 93
     - 102
     - 85
   * - res_xhigh_po sheet at the corner (ohm/sq)
     - extracted
     - none
     - 1990.1
     - 2717.9
     - 1479.9
   * -
     - schematic
     - not run
     - not run
     - not run
     - not run

.. end block figures

The comparator's threshold is the worse of a 10 pF source and the pad alone at IN, against the
crossing of VOUT. With SEARCH low the comparator draws no current, and its leakage is inside the
power row. The op-amp's own noise is the noise bench's simulated figure before 4kT/R of the
feedback resistor is added.

Controller
----------

The search controller (rtl/tia_search.sv) is implemented by the stock OpenROAD flow on sky130hd
(flow/run.sh), read through Yosys's read_slang and placed and routed in an 80 x 80 um die with a
60 x 60 um core. It holds 74 cells, 12 of them flip-flops and 16 of them buf_2 port buffers, and
with its 46 tap cells it covers 761 um2, 22% of the core. The routed design is timed at the slow
(ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty corners together, with parasitics from
the routed layout and a 5% derate early and late, against the 40 kHz clock. In the signoff run
at commit 996ec99 the worst setup slack over both corners is 2498.37 ns and the worst hold slack
0.288 ns, and the detailed router and check_antennas report no violation. The flow's own
``make lvs`` is not used, because it fails as installed.

The clock tree's root buffer sees CLK's edge as it arrives at the pin. With the tester's 5 ns
ramps that is 3.0 ns against the library's limit of 1.5 ns, which the flow can't repair and no row
judges; a CLK edge of 2.5 ns or less at the pin removes it. Re-timed with a 1.5 ns edge, the setup
slack moves by 0.06 ns and the hold slack by 0.1 ps.

Drawn core
----------

The op-amp and the trim network are drawn as one cell, tia_core, by the klayout.db script
layout/tia_core.py (``make layout`` writes build/layout/tia_core.gds). The channel joins AOUT to
VOUT outside the cell, so the loop benches can break the loop there. IN, which is the input
pair's gate, Cf's top plate and the head of Rbase, lies wholly inside the cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - VDD, VSS
     - supplies
   * - VREF
     - non-inverting input of the op-amp
   * - IN
     - inverting input, feedback network and Cf
   * - AOUT
     - op-amp output
   * - VOUT
     - feedback network output, Cf's bottom plate
   * - PBIAS
     - gate of the tail and second-stage sources
   * - TRIM4..TRIM0, SEARCH
     - segment shorts
   * - RANGE
     - range 2's tee switch and the op-amp's five output units
   * - OFS5..OFS0, OFSPHASE
     - offset code and the offset search's half step

.. image:: plots/tia_core.png
   :alt: tia_core, drawn

The plot is made from the GDS by ``make plots``. The cell is 342 x 114 um (39,248 um2). Cc (27 x 27 um) sits in
the west corner above the tail and load sources, with Rz beside it. The input pair lies in the
west part with the NMOS mirror and the second stage below it, and Cf (22.2 x 22.2 um) east of
it. The resistor array takes the middle and east, with range 1's and range 2's switches under
its east part and range 2's three 30 x 30 um MIM capacitors above it.

* The lvt input pair is 16 fingers of 6/2.25 um in the order A A B B B B A A A A B B B B A A, with
  a dummy finger at each end, in an n-well tied to TAIL by an n-tap ring, inside a VSS ring.
* The NMOS mirror is one row of 3/12 um fingers in the order A B B A (6/12 um a side), with a dummy at
  each end.
* The offset pair XMA1 and XMA2 (16/2.25 um) sits in two ATAIL wells, one on each side of the input
  pair and each the mirror image of the other, each well holding one 8 um finger of both devices,
  so the pair shares the input pair's centroid. Its tail XMT4 is four of the source row's units,
  which run L L A T B T L B T A L L (load, main tail, offset tail from VDD to ATAILM and from
  ATAILM to ATAIL), each in its own diffusion with its source west. The offset tail is centred on
  the row's middle, and the main tail and the loads lie within a sixth of a pitch of it.
* The offset string's bits are one row of 130 upright w = 1.41 um res_xhigh_po strips at 1.89 um
  pitch above range 2's capacitors, all in one orientation with a dummy strip at each end, each
  bit 2^k equal 22.80 um strips in series and each half step one strip. The reference side (XRP1,
  XRP2) and XRBOT (in seven) are a stack of w = 0.35 um strips along x, with a dummy row at each
  end, and the 14 unit switches and seven inverters stand in one column beside them.
* The tail, load and range-2 output sources are one row of 2/2 um pfets; the five range-2 units
  sit in the same row as the five load units, with their switch XMB and the RANGE_B inverter
  beside them.
* Both networks are made of units of a single row of 133 upright res_xhigh_po strips at 1.89 um
  pitch, a dummy at each end tied to VSS. Range 1's Rbase (32 units), binary segments (16, 8, 4, 2
  and 1) and half step lie on strips 15 to 79, and range 2's 66 units lie on both sides of them
  (its base's 5-unit string and its 8 || 1 segment on strips 1 to 14, the rest on 80 to 131). An
  estimate from the strips' positions gives a tilt of Z2/Z1 of 0.023% per %/mm of sheet gradient
  along the row at the worst code, against 0.095% with range 2 all to the east.
* Range 2's segment switches, nine times range 1's, lie east of range 1's, followed by the RANGE
  tee with its VREF shunt and the NAND and inverter that gate RANGE with SEARCH.
* Cf, Cc and range 2's capacitors are contacted by 2 um met4 straps. IN runs from the pair's gate
  bar to the head of Rbase, to Cf's strap and across range 2's capacitors to the heads of range
  2's base strings, and carries 77 fF of wiring, 26 fF of it to range 2's bottom plates (in
  parallel with their 5.4 pF). IN and VOUT are coupled by 7.4 fF of wiring (0.7% of Cf) in the
  extraction of ``signoff extract signoff/tia_core.toml tia_core``.

The core's own configuration (signoff/tia_core.toml) holds the extracted cell to drc, lvs and one
row, the loop phase margin at code 0 with the pad alone at IN (0.5 pF) and a 2 pF load, at least
45 deg. In ``signoff run signoff/tia_core.toml`` at commit 996ec99 the drc took 5 s and the lvs
2 s. The
figures below are from ``signoff sim signoff/tia_core.toml core_loop --corner CORNER``, on the
extracted cell and with ``--schematic``.

.. list-table::
   :header-rows: 1

   * - Core phase margin at code 0, pad alone (deg)
     - tt
     - ss_cold
     - ff_hot
   * - extracted
     - 76.8
     - 76.9
     - 75.7
   * - schematic
     - 78.1
     - 78.6
     - 76.9

In the channel, every bench of signoff/tia.toml that holds tia_core simulates its extraction
unless the run says ``--schematic``.
