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
       comparator_threshold_3sigma, comparator_decides_above, comparator_decides_below) and the
       trim bench.
   * - 3
     - The poly width of res_xhigh_po follows the transistor corner. At w = 0.35 um, ff with res
       high at -40 C reaches k = 1.417, above the 1.389 that code 0 covered (+3.7%).
     - serious
     - Every segment at w = 1.41 um, Rbase 1.40 MOhm and Ru 43.5 kOhm, covering k from 0.716 to
       1.429.
     - Trim bench at the three corners. The crossing runs (ff with res high at -40 C, ss with
       res low at 85 C) are listed in signoff/pending until they are recorded.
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
     - Not built yet. Listed in signoff/pending under tia_core.
