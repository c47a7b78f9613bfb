Datasheet
=========

The channel holds a constant-gm bias, a two-stage Miller op-amp, a trimmed feedback network, a
test mux and a StrongARM comparator. The search controller is logic outside the analog blocks and
is simulated in Icarus through ngspice's d_cosim. The channel's main figures are in the Results of
the README. Every figure here is from the schematic, in the run named beside it.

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
     - 0.70 V input common-mode reference from the bench
   * - VOUT
     - output
     - VREF plus 2.00 MOhm times the current drawn out of IN, about 0.2 to 1.2 V, into 2 pF
   * - TRIM4..TRIM0
     - input
     - trim code, MSB first; a high bit inserts its segment of 16, 8, 4, 2 or 1 units of 43.5 kOhm
   * - SEARCH
     - input
     - high during the search: shorts the half-step segment and enables the comparator
   * - TEST
     - input
     - high in production test: VOUT reaches PAD_VOUT through R_iso, and PAD_TGT reaches CMP_REF
   * - CLK
     - input
     - 40 kHz; the comparator decides while CLK is low and SEARCH is high
   * - PAD_VOUT, PAD_TGT
     - output, input
     - tester's voltmeter on VOUT behind 200 kOhm, and the tester's target
   * - COMP
     - output
     - high when VOUT is above the target

The controller (rtl/tia_search.sv) takes CLK, RST_N, TEST, START, COMP and TRIM_SET[4:0], and
drives TRIM[4:0], DONE and SEARCH. TRIM is the search's code while TEST is high and TRIM_SET
otherwise, so the kept code reaches the network in the product through TRIM_SET.

Trim sequence
-------------

The tester holds RST_N low with TEST high and reads V0 at PAD_VOUT with no input current, once
the pad has settled. It then draws 250 nA out of IN and drives PAD_TGT to V0 + 0.500 V, so the
op-amp's offset cancels. RST_N is released with START high. The code is searched MSB first, one
decision per rising CLK edge. During the search the half-step segment is shorted, so the search
keeps the largest code whose output is not above the target, and inserting the half step
afterwards rounds to the nearest step. DONE rises after the fifth decision and SEARCH falls. The
tester applies the kept code on TRIM_SET and deasserts TEST. The trim bench runs this sequence
at each corner in about one minute of one CPU (56 to 58 s alone, 74 to 85 s with eight runs at
once).

Block figures
-------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Run
   * - Bias current, one unit (uA)
     - 0.99
     - 0.55
     - 1.66
     - startup bench
   * - Comparator threshold against VOUT, with kickback (mV)
     - 0.02
     - -0.11
     - 0.10
     - comp bench
   * - Comparator threshold, mean and 3 sigma of 30 samples (mV)
     - -2.09 to 1.91
     - -2.02 to 1.76
     - -2.09 to 1.98
     - comp bench
   * - Op-amp noise alone at 1 kHz, before 4kT/R of the feedback resistor (fA/rtHz)
     - 91
     - 103
     - 86
     - noise bench
   * - res_xhigh_po sheet at the corner (ohm/sq)
     - 1990.1
     - 2717.9
     - 1479.9
     - sheet bench

The figures are from the benches named, in the same ``signoff run signoff/tia.toml -j 8`` as
the README's Results, except the comparator's, which are from ``signoff sim signoff/tia.toml comp``
after its preamplifier was added. The comparator's threshold is the worse of a 10 pF source and
the pad alone at IN, against the crossing of VOUT. With SEARCH low the comparator draws no current,
and its leakage is inside the power row. The noise of the feedback resistor is added by the noise
bench as 4kT/R, because the kit's res_xhigh_po is noiseless in ngspice.

Not yet given
-------------

Gain error before trim, after trim and across temperature after a 27 C trim come from the model,
which is not built yet. The figures here are not yet from an extracted layout.
