Design review
=============

The plan was reviewed against the specification before design work started. Each finding below
was worked as a concrete case at its worst corner, and the plan was corrected without easing a
limit. The last column names the bench, row or test that covers the case in this project.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With TEST low the comparator reference sits at VSS, so a running controller clears every
       bit (code 0, -27%), and a held controller shows 10000 (+6.1%). The kept code had no path
       into the trim network in the product.
     - serious
     - The controller takes TEST and TRIM_SET[4:0]. TRIM is the search's code while TEST is high
       and TRIM_SET otherwise.
     - Trim bench: the kept code is applied on TRIM_SET with TEST low and the transimpedance is
       measured there (rows function_tt, transimpedance). Controller testbench checks that TRIM
       follows TRIM_SET with TEST low.
   * - 2
     - At evaluation the comparator's input pair pulls 12 to 17 fC from each gate. VOUT (3.2 pF)
       moves 4 to 6 mV and an unloaded CMP_REF moves 60 to 300 mV, so bits are cleared wrongly
       (-2.4% to -19%).
     - serious
     - 3 pF of MIM on CMP_REF in tia_mux, and 2 mV budgeted for kickback and systematic offset.
     - comp bench on the whole channel, 10 pF source and pad alone (rows comparator_offset,
       comparator_decides_above, comparator_decides_below), comp_short with the channel's output
       impedance (comparator_threshold_3sigma) and the trim bench.
   * - 3
     - The poly width of res_xhigh_po follows the transistor corner. At w = 0.35 um, ff with res
       high at -40 C reaches k = 1.417, above the 1.389 that code 0 covered (+3.7%).
     - serious
     - Every segment at w = 1.41 um, Rbase 1.40 MOhm and Ru 43.5 kOhm, covering k from 0.716 to
       1.429. The drawn network keeps that range with 65 identical units of 43.75 kOhm (Rbase
       32 units).
     - Trim bench at the three corners, and at the four crossings by ``make crossings``
       (doc/crossings.rst).
   * - 4
     - With CLK high from t = 0 the NAND latch of the comparator starts balanced at mid-rail and
       the power deck reads 55 to 110 uW.
     - serious
     - The power deck makes two clocked decisions before its idle window and fails unless the
       latch nodes sit within 10% of a rail. The latch is also forced by EN low, so it can never
       idle between the rails in the product.
     - power bench (row power), including a rail check of the latch after power-up.
   * - 5
     - xhigh_rs followed the corner, not the run's temperature, so a run at 85 C with the tt
       value printed about 2.00 MOhm where the real gain falls 13.4%.
     - serious
     - One function, tia.spice.xhigh_rs, gives the sheet resistance from the resistor corner and
       the run's temperature. Its known answers are the three locked corner values.
     - pytest (tests/test_spice.py). The project row xhigh_override checks on one resistor at
       every corner that the override reached the kit's parameter.
   * - 6
     - At ff_hot and code 0 in test mode the feedback zero moves to 169 kHz and the phase margin
       falls to 42 to 44 degrees with p2 at 1.1 MHz.
     - serious
     - gm2 of 60 uS or more at every corner, GBW of 2.5 MHz or more at ff_hot.
     - loop bench at every code, normal and test mode, 10 pF and pad alone (row stability).
   * - 7
     - Every falling CLK edge after DONE pulls about 13 fC from VOUT, a 4 mV step that a 2 pF
       sample can catch.
     - minor
     - SEARCH drives the comparator's EN, so the comparator is reset with no current outside the
       search.
     - Trim bench, which measures the post-trim output with CLK still running.
   * - 8
     - Test-mode stability was checked only with a 10 pF source. With the pad alone the noise
       gain falls to 1.7 and the crossover rises to about 1.2 MHz.
     - minor
     - The loop bench runs test mode with the pad alone too, and the gm2 floor of finding 6 covers
       it.
     - loop bench (row stability).
   * - 9
     - A beta multiplier has a stable state near zero current. A start-up time measured against
       the final current passes a bias that never started, because a dead bias is within 5% of its
       own final current at once.
     - serious
     - The startup bench measures against a fixed window of 0.4 to 2.5 uA and prints the whole
       run as t_us when the final current is outside it. The bias current is also its own row.
     - startup bench (rows startup and bias_current), and the planted fault startup_branch,
       which must fail row startup.
   * - 10
     - Rows 1 to 3 bind on the extracted core, the op-amp and trim network together. Separate
       extractions of the two blocks would each pass while the joint core, with the wiring between
       them at IN and OUT, misses.
     - serious
     - The op-amp and trim network are to be drawn as one cell, tia_core, with one analog
       configuration, and the trim, ac and loop benches run on its extracted netlist inside the
       channel.
     - signoff/tia_core.toml (drc, lvs and the core's loop row), and every bench of
       signoff/tia.toml, which simulates the core's extraction inside the channel.

Review of the landed channel
----------------------------

The landed channel was run at four crossings outside CI and with a few cases of its own. The
changes that followed were read once more by a reviewer who had no part in them, which added
findings 12 and 14. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - A 200 ns TEST-low pulse inside the CLK-low phase at 202 us of the tt trim run (trial
       01000) leaves CMP_REF at 1.064 V against VOUT at 1.124 V when SEARCH returns. Bit 3 is
       cleared, the kept code is 00111 and the post-trim transimpedance is 1.718 MOhm (-14.1%).
     - serious
     - TEST low clears the search state at once, like a reset, and DONE stays low. With START
       still high a new search starts at the next rising edge, so no decision is taken until
       half a period after CMP_REF is driven again.
     - Controller testbench: glitches across the falling edge, just before it and in the last
       decision's cycle (row logic_bench). Glitch bench: three glitches in one tester sequence
       at every corner (rows trim_glitch and trim_glitch_cuts).
   * - 12
     - A SEARCH that is only registered still fails. A glitch that spans the falling edge grounds
       CMP_REF through the mux while EN is high, the comparator decides 1.135 V against 0 V, and
       the controller, sampling TEST at rising edges, never sees it.
     - serious
     - SEARCH is cleared combinationally by TEST low (finding 11), so EN falls with CMP_REF.
     - The glitch across the falling edge in the testbench and in the glitch bench.
   * - 13
     - Over 30 mismatch seeds at tt the comparator's threshold had a sigma of 3.2 mV. At ss_cold
       one step is 14.7 mV at the comparator, so 3 sigma is 1.9% of gain and a die can end 3.8%
       off.
     - serious
     - A static preamplifier ahead of the StrongARM: an nfet pair of 40/3 um (120 um2 each)
       with 400 kOhm res_xhigh_po loads and a gain of about 9, so the StrongARM's own offset is
       divided by it. Its current, two PBIAS units, flows only while SEARCH is high.
     - comp bench, rows comparator_threshold_3sigma (30 samples at each corner) and
       comparator_offset, and row trim_mismatch (30 samples of the whole search at tt).
   * - 14
     - Sixfold input area alone leaves 3.9 mV at 3 sigma, and its kickback of 72 to 102 fC meets
       2.66 to 3.2 pF on VOUT (pad alone to 10 pF at IN) against 3.1 pF on CMP_REF, up to 5 mV of
       imbalance.
     - serious
     - The StrongARM's kickback lands on the preamplifier's resistive outputs, and VOUT and
       CMP_REF see it only through the drain overlap of the preamplifier's pair.
     - comp bench with the channel's VOUT, 10 pF source and pad alone.
   * - 15
     - The comp bench passed an inverted comparator (vos_mv -1.70 mV) because the downward
       threshold could be taken from the fall that EN low forces, and its two fixed decisions
       were printed but judged by no row.
     - moderate
     - Each threshold is read only inside its own ramp, the ramps cover the mismatch spread, and
       the two fixed decisions are rows that must read 1.
     - comp bench rows.
   * - 16
     - At ss_cold, 1 uA pulled from nbias for 200 ns drops the bias to 21 pA, and it returns
       only after 4.63 ms, from leakage, because hold stays at the supply. 3 uA pushed into PBIAS
       does the same.
     - moderate
     - XMD drains hold with 14 to 43 nA, mirrored from a resistor reference, whenever XMU stops,
       so XMS restarts the loop.
     - startup bench at every corner: ramps, knock-off, push and two supply dips, each judged by
       the bias current window (rows startup and bias_current).
   * - 17
     - At ff, 1.98 V, -40 C with high passives the loop bench was voided by an overflow in
       res_xhigh_po's body during gmin stepping, and the inl sweep read one false point (VOUT
       -2.89 V at +100 nA) as 447 %FS. At ss, 1.98 V, -40 C one of 30 offset samples ended at a
       false operating point.
     - serious for sign-off
     - The static benches skip gmin stepping and reach their operating point by source
       stepping, from zero supply as the chip powers up. The comp bench starts every run from a
       supply ramp. The inl post checks IN at every sweep point.
     - make crossings (doc/crossings.rst). The inl post fails on any sweep point whose IN is not
       at the reference (pytest case inl_false_point.dat).

Review of the drawn core, the model and the flow, and of the plan's extension
-----------------------------------------------------------------------------

The drawn core, the model, the flow and the datasheet were run on a clean clone and at the four
crossings, and the extension of the plan (a second range, an offset trim, the gain over
temperature, every block drawn) was worked by hand from the kit's model cards. Findings 18 to 28
below are that review's. Those that belong to the offset trim (23, 24, 26 and 28) are not built
yet and say so. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - A part trimmed at 27 C reads +17.2% at -40 C and -13.8% at 85 C (tt process), from
       res_xhigh_po's tc1 of about -2.47e-3. Row 1 trims at each corner, so the README's ±3%
       read as if it held over temperature.
     - serious (product)
     - The README and the datasheet state the drift beside row 1, from the model bench. The
       temperature-corrected code, applied through the static pins and computed from the
       measured 27 C transimpedance, comes with the offset trim and is not built yet.
     - Model bench (gain after a 27 C trim at -40 and 85 C), README and datasheet. The drift
       bench comes with the offset trim.
   * - 19
     - The loop was shown at zero input only, with VOUT at 0.70 V, while the search decides near
       1.2 V (1.42 V at ss_cold's reset code in test mode) and normal use reaches 0.2 V.
     - moderate
     - The loop benches run every point at full scale drawn, zero and full scale pushed (±250 nA
       in range 1, ±2.5 uA in range 2), in normal and test mode, with 10 pF and with the pad
       alone. Where full scale would take VOUT within 0.2 V of a rail the current is cut to what
       leaves it there.
     - Rows phase_margin and stability (range 1), range2_phase_margin and range2_stability.
   * - 20
     - Rows 4 and 5 were reported on the extracted core only, and the schematic run left the
       offset samples out.
     - minor
     - make schematic runs the offset's 30 samples, and the README and datasheet give both
       columns for noise and offset.
     - make schematic, README and datasheet tables.
   * - 21
     - make took 306 s on a fresh clone, because it ran trim_mismatch's 30 samples as well.
     - minor
     - make runs the nominal search alone; the samples stay in make test.
     - README set-up.
   * - 22
     - One bias unit is 0.55 uA at ss_cold, so five output units give 2.75 uA, and sourcing
       2.5 uA in range 2 would leave 0.25 uA in XM6 (p2 near 0.5 MHz, phase margin 4 to 20 deg
       by hand).
     - serious
     - RANGE switches five more bias units onto the op-amp's output through one pfet (XML6 to
       XML10 and XMB), so the second stage keeps at least 3 uA while sourcing full scale.
     - range2_phase_margin, range2_stability and range2_inl at ±2.5 uA at every corner.
   * - 23
     - A corrected code computed from the integer 27 C code misses ±3% between the corners
       (2203 ohm/sq, ss poly, comparator +1.94 mV gives +3.26% at -40 C by hand).
     - serious
     - With the offset trim: the rule starts from the measured 27 C transimpedance and the
       sheet it implies. Not built yet.
     - Drift bench and model draws, with the offset trim.
   * - 24
     - An offset step derived from the bias tracks UT, 1.54 times from ss_cold to ff_hot, so five
       bits cannot hold both a step of 0.75 mV and a range of ±10 mV.
     - serious
     - Six bits, the step a ratio of string resistances and VREF through an auxiliary pair in the
       op-amp (finding 37).
     - offset_step, offset_range, offset_drift_cold and offset_drift_hot.
   * - 25
     - A range-2 unit shortened to a ninth has 2.8% of its resistance in its heads and tilts
       Z2/Z1 by -0.63% at ss_cold and +0.55% at ff_hot; four switches and RANGE at 400 ohm add
       0.66%.
     - minor
     - Range 2 is made of range 1's own unit in series and parallel strings, every element
       exactly a ninth of its twin; its segment switches are nine of range 1's in parallel and the
       RANGE tee ten. Ten times Z2 over Z1 read 0.99983 to 1.00030 at 9 codes at the three
       corners (schematic).
     - range2_transimpedance and range2_trim_mismatch at every corner, and the crossings.
   * - 26
     - The offset search keeps the largest code not above the threshold, so its residual reaches
       a whole step (-2.50 to +1.94 mV with the comparator's spread).
     - minor
     - The controller's OFSPHASE inserts half a step of offset during the offset search, so the
       kept code rounds.
     - trimmed_offset and trimmed_offset_mismatch.
   * - 27
     - The offset search, a drift bench, three input currents in every loop sweep and a macro
       trim would take CI past its 30 minutes.
     - minor
     - Each new bench was timed at one corner before it joined CI. With range 2 drawn in, every
       channel bench takes about twice the CPU, so the comparator's 90 mismatch runs moved to
       make comparator, whose results are recorded in the datasheet. They came back into CI on
       comp_short, which drives the comparator through the channel's output impedance at about a
       tenth of a comp run's CPU. With the offset trim each trim run took 546 to 817 s of CPU on
       the extracted core, and CI took 151 minutes at commit 79683c9 and 253 at commit 067030f.
       With looser solver settings and longer steps in the trim deck and the fixed-step benches,
       the figures as before but for the settling row (3 uV) and range_change (0.11 us), it took
       97 minutes at commit 0c8e189, still over its 60 (README).
     - CI time in the README.
   * - 28
     - The offset search decides at VOUT near 0.70 V, where the preamplifier's NMOS pair and tail
       have 0.1 to 0.17 V of headroom at ss_cold (hand estimate).
     - to be shown
     - comp_short reads the threshold and its 3 sigma at 0.70 V beside 1.2 V, and the offset
       search is held to ±1.8 mV there.
     - comparator_threshold_3sigma_070 and comparator_threshold_070_trim (within ±1.8 mV at 3
       sigma at every corner), trimmed_offset.
   * - 29
     - Range 1 was held only while SEARCH was high, and the output boost not at all. A tester that
       leaves RANGE high reads V0 in range 2 and draws 250 nA there, VOUT steps from about 0.75 to
       1.2 V some 12.5 us before the first decision, and a sensor's dark current I_dc errs the
       kept gain by -0.9 I_dc / 250 nA (-1.1% at 3 nA, hand). Latent with the benches' 7 pA leak.
     - moderate
     - The controller drives HOLD1, which is TEST while DONE is low. The RANGE gate in tia_trim
       takes HOLD1's inverse in place of SEARCH's, and the boost's switch is driven from the
       gate's RANGE_ON, so HOLD1 opens the tee and turns the boost off whatever RANGE does. After
       DONE RANGE works in test mode as well.
     - logic_bench (HOLD1 in reset, through a search, across TEST glitches and after DONE, and
       high whenever SEARCH is), planted fault hold_search, and the hold bench: a search with
       RANGE high from power-up and 3 nA of dark current (range1_hold), then range 2 read in test
       mode after DONE (range2_test_mode). lvs of tia_core.
   * - 30
     - 2.5 uA pushed into IN in range 1 takes IN to 2.17 V, and about 1.4 uA leaves through range
       2's open network and the tee's shunt into VREF (+1.4 mV through the bench's 1 kOhm, tt).
     - minor
     - The range change bench gains the pushed case, 1 to 2 at -2.5 uA, and prints IN and VREF
       before the toggle and VREF's largest excursion. The datasheet gives each range's absolute
       maximum input current, what IN and VREF do beyond full scale and the VREF source that the
       figures assume.
     - range_change row (worst of four changes), datasheet section Input overload.
   * - 31
     - The loop and search benches counted a point with IN within 50 mV of the reference and a
       loop gain above 10 at 1 kHz, where a true point has IN within a few mV and a loop gain of
       several hundred; the notes record a true-looking point whose loop gain at 1 kHz was 0.003.
     - moderate
     - A point counts only with IN within 5 mV of VREF, VOUT within 2 mV of the line through the
       code's zero and slope points (slopes at half of full scale on each side, since the
       resistor bends VOUT), and a loop gain at 1 kHz above 100 and within a factor of two of the
       code's own zero-current point. Each point prints the try it took, and a kept-code point
       that needs a nudged current is an error. Every code is swept at zero current, and full
       scale only at the kept code, codes 0 and 31 and the codes that bound the margin. The test
       found range 2's pushed full scale at ff_hot true but at half the loop gain, because XM6
       was at the edge of saturation at 0.2 V, and XM6 was widened to 24 um.
     - phase_margin, stability, range2_phase_margin, range2_stability, and every bench that runs
       the static search.
   * - 32
     - comparator_threshold_3sigma had left CI for make comparator, because one comp run on the
       extracted channel with range 2 takes about 230 s of CPU (90 runs).
     - serious for sign-off
     - comp_short drives the comparator and the mux through the channel's closed-loop output
       impedance and load, fitted by the ac bench at the kept code, kickback included, at about a
       tenth of a comp run's CPU. It reads the threshold at 1.2 V and at 0.70 V. Its nominal
       threshold and the whole channel's agree within the benches' 0.3 mV step at every corner.
     - comparator_threshold_3sigma and comparator_threshold_3sigma_070 (30 samples at each corner),
       comparator_offset_short and comparator_offset_070 beside comparator_offset. make comparator
       keeps the whole channel's 90 samples as a cross-check outside CI.
   * - 33
     - R2p lies east of range 1 in the array, centroids about 190 um apart, so a sheet gradient of
       g %/mm tilts Z2/Z1 by about 0.19 g %, which the mismatch samples do not draw.
     - minor
     - Range 2's units now lie on both sides of range 1's, its base's 5-unit string and its 8 || 1
       segment west and the rest east, which an estimate from the strips' positions puts at a tilt
       of 0.023% per %/mm at the worst code, against 0.095% for the old placement by the same
       estimate (the review's hand figure was 0.19%).
     - range2_transimpedance and range2_trim_mismatch rows on the redrawn core, lvs of tia_core.

Review of the offset-trim plan
------------------------------

The plan's offset trim was read with the circuits, the controller and the trim bench by one
reviewer who had no part in it, by hand calculation, before the trim was built. Findings 34 to 38
below are that review's (31 to 35 in the architecture's design review, section Review of the
offset-trim plan). The offset trim as built closes findings 24, 26, 27 and 28 above, and finding 33
with the redrawn core. Finding 23, the temperature-corrected gain code, belongs to the gain over
temperature and stays open. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - An offset step moves IN through Cf, so VOUT jumps by about eleven times the step and decays
       with R·Cf (2.8 to 3.1 us at ss_cold). Half a period leaves 0.7 to 1.0 mV at ss_cold's
       second offset decision, and a binary search cannot recover a wrong bit. The trim bench later
       found the gain search's trials settle the same way: 0.95 mV short at ss_cold's second gain
       decision with CLK high for half the period.
     - serious
     - Each offset trial is held two periods and decided at the second falling edge. CLK is high
       for 20 us of each 25 us period, so every trial of either search has 20 us before its
       decision.
     - offset_settling (every decision of both searches at tt, ss_cold and ff_hot), and the near
       bench at ss_cold, whose PAD_TGT is moved to 0.1 mV from VOUT's settled level at the second
       offset decision, on the side from which VOUT settles (offset_near_settling,
       offset_near_error). The glitch bench cuts the offset search once (trim_glitch_cuts).
   * - 35
     - Two searches in one TEST session were undefined: clearing the codes with RST_N loses the
       offset code, and re-arming on a MODE change with START high starts the gain search before V0
       is read.
     - serious
     - A search starts on a rising START after the previous DONE and takes MODE there; only RST_N
       clears OFS; TEST low ends either search; HOLD1 and OFSPHASE come from the controller.
     - logic_bench (both searches in one session, glitches in each, MODE changed mid-search, START
       held through DONE, reset), planted fault mode_rearm; every trim row runs both searches.
   * - 36
     - ±2.5 mV trimmed at 3 sigma did not close with a ±3 mV comparator and a 0.75 mV step.
     - serious
     - Six bits with a step of about 0.43 mV; the comparator's 3 sigma at 0.70 V held within
       ±1.8 mV; settling 0.1 mV; decision noise from .noise in the model.
     - comparator_threshold_070_trim, trimmed_offset, trimmed_offset_mismatch, the model's
       offset_model_3sigma.
   * - 37
     - A divider at INP cannot shift above VREF, and a string light enough on noise draws over
       1 uA from VREF.
     - serious
     - An auxiliary pair inside the op-amp, its gates on taps of a 9.5 MOhm string from INP; the
       step is a ratio of resistances and VREF; PAD_TGT follows the VREF pin in the trim bench.
     - offset_step, offset_monotonic, offset_range (30 samples at each corner),
       offset_vref_current, offset_noise. offset_step was first missed with mismatch (0.70 to
       0.75 mV at 3 sigma); with bits of 2^k equal w = 1.41 um strips and a four-unit offset tail
       it reads 0.467 to 0.486 mV (Design notes, "Offset steps with mismatch").
   * - 38
     - A step derived from the bias scales with absolute temperature, so a -7 mV part moves by
       -1.6 and +1.4 mV after a 27 C trim.
     - serious
     - The step is a ratio of components and VREF.
     - offset_drift_cold and offset_drift_hot (a -7 mV part trimmed at 27 C, read at -40 and
       85 C), the model's drift for a 3 sigma part.
   * - 39
     - START dropped and raised between two rising CLK edges after DONE starts no search, and
       TRIM stays 10000.
     - serious
     - The Trim sequence states START's low time.
     - logic_bench, START held high through DONE. A pulse between edges is not run.
