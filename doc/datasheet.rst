Datasheet
=========

The channel holds a constant-gm bias, a two-stage Miller op-amp, a trimmed feedback network, a
test mux and a StrongARM comparator. The search controller is logic outside the analog blocks and
is simulated in Icarus through ngspice's d_cosim. The channel's main figures are in the Results of
the README. Every figure here names the run that made it, and every bench of the channel
simulates the drawn core's extraction unless the run says ``--schematic``.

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
     - trim code, MSB first; a high bit inserts its segment of 16, 8, 4, 2 or 1 units of 43.75 kOhm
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
tester applies the kept code on TRIM_SET and deasserts TEST.

TEST low ends a search at once, wherever it falls in a cycle, and DONE stays low, because the mux
grounds CMP_REF at the same moment. While START is high, a new search begins at the next rising
edge of CLK after TEST returns, so its first decision comes at least half a period after CMP_REF
is driven again.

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
     - 0.03
     - -0.10
     - 0.10
     - comp bench
   * - Comparator threshold, mean and 3 sigma of 30 samples (mV)
     - -1.75 to 1.94
     - -1.78 to 1.88
     - -1.78 to 2.02
     - comp bench
   * - Op-amp noise alone at 1 kHz, before 4kT/R of the feedback resistor (fA/rtHz)
     - 93
     - 101
     - 86
     - noise bench
   * - res_xhigh_po sheet at the corner (ohm/sq)
     - 1990.1
     - 2717.9
     - 1479.9
     - sheet bench

The figures are from the benches named, in the ``signoff run signoff/tia.toml -j 8`` of the CI
run of commit 24278a6 that gives the README's Results, with the core extracted. The comparator's
threshold is the worse of a 10 pF source and the pad alone at IN, against the crossing of VOUT.
With SEARCH low the comparator draws no current, and its leakage is inside the power row. The noise of the feedback resistor is added by the noise
bench as 4kT/R, because the kit's res_xhigh_po is noiseless in ngspice.

Power over the range
--------------------

The specification's power row binds at 1.8 V and 27 C. Over the rest of the range the idle power
is below, from the power bench in ``make crossings`` at commit 24278a6 (``signoff sim
signoff/tia.toml power --corner tt,ss_cold,ff_hot`` and ``signoff sim bench/crossings.toml power``
at the crossings), with the core extracted. The power follows the bias current, which is highest
with the resistors low and hot whatever the transistor corner (ff_hot_low_supply and
ss_hot_low_passives alike), and rises further with the supply at ff_hot.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Conditions
     - Power (uW)
   * - tt
     - tt, 1.80 V, 27 C
     - 19.8
   * - ss_cold
     - ss, 1.62 V, -40 C, res and cap high
     - 9.9
   * - ff_hot
     - ff, 1.98 V, 85 C, res and cap low
     - 36.3
   * - ff_hot_low_supply
     - ff, 1.62 V, 85 C, res and cap low
     - 27.9
   * - ff_cold_high_passives
     - ff, 1.98 V, -40 C, res and cap high
     - 13.3
   * - ss_hot_low_passives
     - ss, 1.62 V, 85 C, res and cap low
     - 27.8
   * - ss_cold_high_supply
     - ss, 1.98 V, -40 C, res and cap high
     - 13.2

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

.. image:: plots/tia_core.png
   :alt: tia_core, drawn

The plot is made from the GDS by ``make plots``. The cell is 216 x 56 um. Cc (27 x 27 um) sits in
the north-west corner above the tail and load sources, with Rz beside it. The input pair lies in
the middle with the NMOS mirror and the second stage below it, and Cf (22.2 x 22.2 um) above its
east end. The resistor array takes the east half, with the segment switches under its east end.

* The lvt input pair is 16 fingers of 6/2.25 um in the order A A B B B B A A A A B B B B A A, with
  a dummy finger at each end, in an n-well tied to TAIL by an n-tap ring, inside a VSS ring.
* The NMOS mirror is one row of 2/8 um fingers in the order A B B A, with a dummy at each end.
* Every segment of the trim network is made of units of a single row of 67 upright res_xhigh_po
  strips at 1.89 um pitch: a dummy, Rbase (32 units), the binary segments (16, 8, 4, 2 and 1), the
  half step (two units in parallel) and a dummy. The dummies are tied to VSS.
* Cf and Cc are contacted by 2 um met4 straps. IN and VOUT are coupled by 6 fF of wiring (0.6% of
  Cf) in the extraction of ``signoff extract signoff/tia_core.toml tia_core``.
* IN runs from the pair's gate bar to the head of Rbase and to Cf's strap, and carries 30 fF of
  wiring. The TRIM and SEARCH lines enter at the south edge under the array's east end, about
  80 um from it.

The core's own configuration (signoff/tia_core.toml) holds the extracted cell to drc, lvs and one
row, the loop phase margin at code 0 with the pad alone at IN (0.5 pF) and a 2 pF load, at least
45 deg. In ``signoff run signoff/tia_core.toml`` the drc took 4 to 6 s and the lvs about 1 s. The
figures below are from ``signoff sim signoff/tia_core.toml core_loop --corner CORNER``, on the
extracted cell and with ``--schematic``.

.. list-table::
   :header-rows: 1

   * - Core phase margin at code 0, pad alone (deg)
     - tt
     - ss_cold
     - ff_hot
   * - extracted
     - 73.1
     - 75.2
     - 69.9
   * - schematic
     - 75.3
     - 77.7
     - 72.0

In the channel, every bench of signoff/tia.toml that holds tia_core simulates its extraction. The
README's Results give each row with the extracted core and with its schematic side by side.

Not yet given
-------------

Gain error before trim, after trim and across temperature after a 27 C trim come from the model,
which is not built yet.
