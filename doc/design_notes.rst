Design notes
============

Each entry is a failure met while the channel was designed, with its cause and its fix. Figures
are from schematic runs of the benches named, made with ``signoff sim signoff/tia.toml BENCH``
at the corner given.

Sheet resistance override did not take
--------------------------------------

The first ``signoff/xhigh_rs.spice`` set ``sw_sky130_fd_pr__res_xhigh_po_rs`` to ``{xhigh_rs}``
with a plain ``.param``. The sheet bench (a lone res_xhigh_po of 104.2 squares) then read
208.3, 239.6 and 177.1 kOhm at tt, ss_cold and ff_hot, which are the kit's 2000, 2300 and
1700 ohm/sq at 25 C. The kit's own definition carries a ``GAUSS`` term, and ngspice keeps the
first of two such definitions unless the later one has one too. The override now repeats the
kit's form, and the sheet bench reads 207.3, 283.1 and 154.2 kOhm (104.16, 104.15 and 104.17
squares of 1990.1, 2717.9 and 1479.9 ohm/sq). The project row xhigh_override holds it at every
corner.

res_xhigh_po makes no thermal noise
-----------------------------------

The body of res_xhigh_po is a resistor whose value is an expression of its own voltage, which
ngspice treats as noiseless. The noise bench measures a lone resistor in every run and finds
0.023 to 0.027 of the expected 4kT/R (the heads alone). The bench therefore adds 4kT/R of the
measured feedback resistance at the run's temperature and prints both figures (in_sim_fa and
in_fa). At tt, 93 fA/rtHz simulated becomes 130 fA/rtHz.

False operating points with the feedback resistor
-------------------------------------------------

The loop bench at tt found, at code 15 with SEARCH high, an operating point with IN at -0.90 V
and VOUT at 2.10 V, where the loop gain came out near zero. A ``.nodeset`` of IN and VOUT at
0.7 V removed it. Two of 30 mismatch samples of the offset bench at ss_cold still found another
one, with IN at 2.54 V and VOUT at 0.04 V. Source stepping failed there and fell back to a
transient operating point that ran for over ten minutes. Twenty fixed gmin steps
(``.option gminsteps=20``) reached the right point in every sample then. Every static bench also
checks that IN sits within 50 mV of the reference after each operating point, and fails
otherwise.

At ff, 1.98 V, -40 C with high passives, outside the three corners, the direct iteration failed
at every operating point of the loop bench, and the fixed gmin steps then drove one segment of the
trim network to about 1e83 V, where the body of res_xhigh_po squares its voltage and overflows
("9.40172e+167, 2 out of range for ^"). The run was voided. The same crossing gave the inl sweep
one false point (VOUT -2.89 V at +100 nA), and ss, 1.98 V, -40 C gave one of 30 offset samples a
false point.

Three things were found. First, the direct iteration failed because every node starts at zero,
and with the comparator's preamplifier outputs at zero it failed at most operating points with
SEARCH low, at every corner. The channel's static decks therefore start those two nodes at the
supply (bench/start.spice), where they sit while SEARCH is low. Nodesets of every node also
worked, but the extracted core's inner nets are named by Magic, so that is no fix. Second, where
the direct iteration still fails, gmin stepping is skipped (``.option gminsteps=0``) and source
stepping is used, because gmin stepping overflowed the resistor body. Source stepping reached the
true point in every operating point of the ac, loop and noise benches at the three corners and
four crossings (``make crossings`` and ``signoff sim signoff/tia.toml loop ac noise inl offset``).
Third, source stepping is not safe everywhere. It found states with VOUT above the supply (2.34 V
with IN at -1.47 V, ss, 1.98 V, -40 C, during the search) and with the chain below ground (VOUT
-0.73 V, IN -1.03 V, one offset sample at ff, 1.98 V, -40 C), and a dc sweep that restarted its
operating point at each point landed on a false one at every second point. ngspice's transient
operating point (``optran``) avoids those states, but it returns the state at the end of its run
without a final iteration, and after 40 us at ss_cold VOUT was still 50 mV from its final value,
too far for the static search. So the inl bench is now a staircase of 51 steps in one transient
from power-up, and the offset bench reads VOUT at the end of a transient from power-up (the
fixture's supply ramps from zero in a transient and stays at its value in an operating point).
The offset bench fails unless VOUT moved by under 20 uV over its last 20 us, and its 30 samples
at tt agree with the operating points of the same seeds within 2 pA. The inl post fails on any
point whose IN is not at the reference.

Standard-Vt trim switches at ss_cold
------------------------------------

The first trim network used standard-Vt transmission gates (2 and 4 um). At ss_cold the inl bench
read 4.9 %FS at code 1 because the four closed switches dropped 73 mV at +100 nA, where their
nodes sit near 1 V and neither device is well on at 1.62 V and -40 C. LVT gates of 6 and 12 um
(pfet at l = 0.35) bring it to 0.034 %FS. The test mux met the same problem and uses LVT gates as
well. With 1 mV across it near 0.9 V at ss_cold, a standard-Vt gate of the mux's target switch
(2 and 4 um) measures 2.41 MOhm, and one of its pad switch (1 and 2 um) 7.15 MOhm (devices bench).

V0 read before the pad had settled
----------------------------------

At ss_cold the trim bench first kept code 2 and read 2.051 MOhm, 2.5% high. The comparator had
decided correctly against its target, but the tester's V0 was 7.6 mV high. After the supply ramp
the op-amp slews the 10 pF source up to the reference for about 30 us, and PAD_VOUT then settles
behind R_iso and the 20 pF pad with a time constant near 6 us, so the read at 50 to 60 us was
early. The tester now reads V0 at 90 to 100 us, and ss_cold keeps code 1 at 1.992 MOhm.

Op-amp bandwidth
----------------

With an input pair of 24/4.5 um and 2 pF of Miller capacitance the open-loop GBW was 1.45 MHz at
ff_hot, below the 2.5 MHz that the phase margin at code 0 needs. An input pair of 48/2.25 um
(the same 108 um2) and 1.5 pF give 2.3 MHz with a fixed 1 uA bias, and more with the
constant-gm bias, which rises to 1.66 uA at ff_hot.

Comparator
----------

The NAND latch loaded directly on the StrongARM's nodes flipped at every decision, because its
input capacitance follows its stored state, so two inverters a side now sit between them. The
default reltol of 1e-3 moved the decision threshold by several mV against a 10 mV kick, so the comp
and trim benches ran at 1e-5. The 0.15 um pfet leaks 52.3 nA per um when off at ff_hot, with 1.98 V
across it (devices bench), which made the idle comparator draw 414 nA, so every pfet of the
comparator and mux, and the trim network's inverters, is at l = 0.35. An operating point at ss_cold
left the latch at 0.65 V, so EN low now forces Q_B high and the latch can never idle between the
rails in the product.

Bias and its start-up bench
---------------------------

With trapezoidal integration the probe current of the startup bench stayed about 12% high for
milliseconds after the fast ramp at ss_cold while the node voltages had settled, so the bench
runs with Gear integration. The first start-up branch held its gate node on a 0.2 pF MIM
capacitor with no path to discharge it, so it started the loop on a supply ramp from zero only
(see `Bias did not restart after a knock-off`_).

Controller in d_cosim
---------------------

ngspice lowers the case of the path in ``sim_args``, and Icarus then finds no file while ngspice
runs on with the outputs low. The trim bench refuses a project path with capitals and fails when
Icarus cannot open its input. d_cosim's default delay of 1 ns gives a warning of an impossible
delay for the reset values at time zero, so the controller runs with 10 ns. In Icarus 13
``$isunknown`` of a concatenation returned 1 with every bit known, so the testbench tests the
reduction XOR for x instead.

Static and transient searches disagree at tt
--------------------------------------------

The ac, loop, noise and inl benches find their trimmed code by a static search with the
comparator taken as ideal (bench/search.ctl). At ss_cold and ff_hot it keeps the same code as the
trim bench (1 and 29). At tt it keeps 14 where the trim bench keeps 13. In the trim bench's transient,
code 14 with the half step shorted puts VOUT 0.09 mV above the target at the decision, so the
comparator clears the bit, while the static search sees it just below the target. The cause of
the 0.1 mV difference between the two searches has not been traced. The loop bench covers
every code, but the ac and noise figures at tt were for code 14. Since the trim network became an
array of 43.75 kOhm units, the static search keeps 13 at tt, as the trim bench does, on the
schematic and on the extracted core alike.

Bias did not restart after a knock-off
--------------------------------------

With the supply up, 1 uA drawn from nbias for 200 ns (0.2 pC) stopped the bias, and so did 3 uA
pushed into PBIAS for 200 ns. The start-up gate node, hold, stayed at the supply because nothing
discharged it, so XMS gave no current and only leakage could restart the loop. With the first
branch the startup bench at ss_cold read 15 pA 300 us after the knock-off and 1.6 pA after the
push. Supply dips recovered, because hold follows the supply down through the junction of XMU.

XMD now drains hold whenever XMU stops. Its current is mirrored 1 to 40 from a reference of a
res_xhigh_po (0.69/380 um) into a diode nfet, because a plain nfet even of 0.42/100 um passes
about 0.6 uA with its gate at VDD. A trial deck of the reference alone gave 14.4, 25.4 and 42.5 nA
at ss_cold, tt and ff_hot, and 19.6 to 32.3 nA at the four crossings below, which is at most a
22nd of the current of XMU. Once the loop stops, hold falls at about 50 mV/us at ss_cold and
XMS restarts the loop after about 20 us. The reference adds about 2 uW, and the power bench at tt
reads 19.8 uW (was 17.8).

The startup bench now loads PBIAS with an instance of tia_opamp, both inputs at a 0.70 V
reference, and an idle tia_comp, as in the channel, and runs six cases at each corner: ramps of
1 us and 1 ms from zero, the knock-off, the push, and dips to 0.6 V and to 0 V for 10 us. The
knock-off source is tied to ``xbias.nbias``, which ngspice joins to the inner net, and a trial
at ss_cold saw nbias pulled to -0.53 V. The control language of ngspice does not compare strings in
``if``, so the cases are numbered. Each case is timed from the end of its disturbance.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst recovery (us)
     - Case
     - Lowest final current (uA)
   * - tt
     - 10.9
     - knock-off
     - 0.992
   * - ss_cold
     - 22.9
     - knock-off
     - 0.546
   * - ff_hot
     - 4.8
     - push
     - 1.663
   * - ff, 1.62 V, 85 C, res low
     - 6.2
     - push
     - 1.598
   * - ff, 1.98 V, -40 C, res high
     - 12.6
     - knock-off
     - 0.584
   * - ss, 1.62 V, 85 C, res low
     - 8.2
     - push
     - 1.595
   * - ss, 1.98 V, -40 C, res high
     - 17.1
     - knock-off
     - 0.581

The three corners are from ``signoff sim signoff/tia.toml startup --corner CORNER -j 1``, and the
crossings from the same bench in a configuration that includes signoff/tia.toml and adds them as
corners.

Sub-circuits of the core's schematic
------------------------------------

The core's schematic instantiates tia_opamp and tia_trim, which are cells of neither
configuration. A trial cell whose schematic file instantiated a sub-circuit from another file
stopped lvs with "the schematic of trial has no .subckt sub_nmos, which trial uses". The
sub-circuit is found when the cell's ``schematic`` is a list of files, when the cell's file
includes the other one, or when both are in one file. Both configurations give tia_core a list of
three files (core, op-amp and trim network), which ``signoff sim --schematic`` reads as well.

Mirror dummies kept by lvs
--------------------------

The first NMOS mirror had its end dummies' gates on VSS, between two MIR strips. lvs found 10
nfet_01v8 in the layout against 9 in the schematic, because netgen kept that dummy as a device on
MIR. A dummy with its gate and both sides on one net is dropped, as the input pair's dummies on
TAIL were, so the mirror's dummy gates are now on MIR.

First drc of the core
---------------------

Two rules failed on the first full layout. The implants of the inverter nfet and the switch nfet
of each trim slice were drawn 0.30 um apart, under the 0.38 um of nsdm.1, and one nsdm shape now
covers both. Each side of a tap ring carried its own li, which left 0.08 um gaps at the inner
corners (li.3), and the li of the left and right sides now runs through the corners. On a trial
MIM, via3 were placed over capm where the met4 strap did not reach (m4.3), so via3 now go only
where the strap and capm overlap.

Plot of the core
----------------

The kit's KLayout layer properties drew the MIMs and most metal faintly or not at all at the size
of the datasheet's plot, so the plot script sets its own colours for eleven layers.

Comparator offset against the trim budget
-----------------------------------------

The first comparator was a StrongARM with a 7 um2 input pair on VOUT and CMP_REF. Over 30 mismatch
samples at tt its threshold had a sigma of 3.2 mV (-6.3 to +7.7 mV). One trim step at ss_cold is
14.7 mV at the comparator, so 3 sigma was 1.9% of gain and a die could end 3.8% from 2.00 MOhm,
outside the specification's 3%. By hand, six times the pair's area would still leave 3.9 mV at
3 sigma, and its kickback of 72 to 102 fC into 2.66 to 3.2 pF on VOUT, against 3.1 pF on CMP_REF,
could differ by 5 mV between the inputs.

A static preamplifier now sits ahead of the StrongARM. Its nfet pair was 40/3 um (120 um2 a device,
resized for the offset trim, see Comparator at 0.70 V against the offset trim)
with 400 kOhm res_xhigh_po loads and a tail of two PBIAS units, and it draws current only while EN
(SEARCH) is high. The bias is constant-gm, so the drop across the loads follows temperature and the
gain holds at every corner. The StrongARM's offset is divided by that gain, and its kickback lands
on the preamplifier's outputs instead of VOUT and CMP_REF. The comp bench runs the whole channel
and gives the threshold against the crossing of VOUT, the worse of the 10 pF source and the pad
alone. Its figures, from one ``signoff sim signoff/tia.toml comp`` nominal and with the row's 30
samples at each corner, are in the Datasheet under Block figures, and every 3 sigma range lies
within 2.1 mV of the crossing. At ss_cold the 3 sigma spread is 0.14 of a trim step, about 0.4% of
gain. The decisions are 0.3 mV apart on each ramp, so the mean of the upward and downward
thresholds is within 0.15 mV of the true threshold, and the two cases differ by at most one step in any
sample. One run takes 40 to 44 s of one CPU at each corner.

Comp bench passed an inverted comparator
----------------------------------------

With INP and INN swapped, the first comp bench read vos_mv = -1.70 mV, inside its row. The
downward threshold was the first fall of OUT after the ramp turned, and EN low forced that fall
at 3150 us. The two fixed decisions were printed but judged by no row. The bench now reads COMP
at each decision where the controller stores it, takes each threshold from a flip inside its own
ramp, and fails unless each ramp flips exactly once and not at its first decision. The fixed
decisions are the rows comparator_decides_above and comparator_decides_below, which must read 1.
With INP and INN swapped in a copy of the channel, the bench at tt reads 0 for both fixed decisions
in both cases and stops with an error on each ramp, so every comparator row fails.

Wrong decisions from one step across the latch
----------------------------------------------

The comp bench runs at reltol=1e-4, since 1e-5 doubled its time and moved no threshold by more
than 10 uV. In a deck of the comparator and bias alone, a CLK fall written as one piece of 2 or
5 ns let the solver step from before the strobe to the end of the edge in some mismatch samples,
across the latch's regeneration, and the comparator took decisions up to 4 mV on the wrong side
of its threshold. Gear integration and chgtol=1e-17 did not remove them, and reltol=1e-5 did.
The fall is now written as five pieces of 1 ns, each of which restarts the timestep. Every ramp
of 30 samples of that deck at each corner then flipped once, as did every ramp of the comp bench's
90 samples. An edge search on COMP (``meas ... when``)
also took a pulse of a few ns as a decision, so COMP is read where the controller stores it.

False operating points with the preamplifier on
-----------------------------------------------

With the preamplifier on, gmin stepping failed and source stepping found false operating points
(IN at -0.98 and -0.18 V) in 3 of 30 samples at tt. With SEARCH low the tt samples converged, but
4 of 30 samples at ff_hot then overflowed the body of res_xhigh_po during gmin stepping or found
a false point. The comp bench therefore starts every transient with the supply at zero, as the
trim and power benches do, and takes V0 and the slope in search mode from a first transient.
The static search of the ac, noise, inl and loop benches still takes operating points with
SEARCH high, which turns the preamplifier on. How those operating points are reached is in
`False operating points with the feedback resistor`_.

False state at zero supply
--------------------------

The first whole CI run with the comparator's mismatch row left that row without a value: at
ss_cold, 4 of the comp bench's 30 samples failed (IN not at the reference after the supply ramp,
or a time step too small at the first CLK fall). The transient's first operating point, taken at
zero supply, had put the preamplifier's load node at 1.488e6 V with 2.4 mA drawn from the supply
(seed 16, from the run's own deck and start-up file). Above about 1.9 kV across it, the body
resistance of res_xhigh_po (its term 1 - bp2 + bp2*sqrt(1 + (bq2*V*Efac)^2), with bp2 = -0.1228)
turns negative, so the model has a second solution there. Whether the solver fell into it changed
with the length of the transient. The benches whose supply ramps from zero (comp, offset, power,
startup and the trim command bench) now start their transient with ``uic``, so every node starts
at zero as on the chip and no operating point is taken at zero supply. The same four seeds then
gave thresholds of -1.00 to 1.10 mV, and ``signoff sim signoff/tia.toml comp --corner ss_cold``
gave all 30 samples (3 sigma -1.78 to 1.88 mV).

The next whole CI run then lost one of the offset bench's 30 samples at tt (seed 25): IN ended at
-7.33 V, with the inner nodes of the resistor chain at up to 2.7e8 V. With ``uic``, ngspice takes
a ``.nodeset`` as the initial state of the transient, so that run started with IN and VOUT at
0.7 V and the preamplifier outputs at 1.8 V while the supply was at zero, and at 3.48 us one
step put a node inside the chain at 8 kV. The same deck without the nodesets ran true. The
nodesets of the static operating points now live only in bench/start.spice, which the decks that
power up with ``uic`` leave out. The inl bench needs them for its static search, so its staircase
transient takes its first operating point at zero supply, without ``uic``, as it did before.

Starting from zero was not enough: one offset sample at tt (seed 2) still ended with IN at
6.1e4 V. At power-up VOUT sits at the upper rail while the 10 pF at IN charges through the
feedback resistor, and as IN reaches VREF the op-amp swings to the other rail. The offset bench
stepped at up to 1 us, and the step from 14.7 to 15.7 us, across that swing, converged with a node
inside the chain at 3 kV, on the negative branch. With steps of at most 100 ns, as the trim bench
already used, the same seed reads 3.9 pA. The offset and inl benches now step at most 100 ns. The
comp bench, whose 90 samples are the longest part of CI, steps at most 100 ns only through its
first 40 us, by a source whose waveform has a breakpoint every 100 ns there; a maximum step of
100 ns throughout tripled the time of its 30 samples at tt and moved no threshold by more than 0.12 uV.

Control language in the comp bench
----------------------------------

``vector(4)`` counts from 0 to 3, so the first waveform meant to draw no current drew 1 A at time
zero and the operating point failed. ``compose`` reads ``-2`` after another value as a
subtraction, so negative levels are in parentheses. A vector made by ``let`` belongs to the plot
of its analysis and is not found after the next one, so values carried from one analysis to the
next are kept with ``set``. A ``stop`` set after a transient has run lies in the past for the
next one and is ignored with a warning.

Noise plots and an unseen op-amp noise slope in the model bench
---------------------------------------------------------------

The model bench's first channel deck stopped at its ``.noise``: ngspice refuses a noise analysis
whose input source has no AC value (VREF's source has none in the fixture), so the deck sets it
for the analysis alone. The spectrum's plot is then not always ``noise1``, because ngspice numbers
plots of every analysis in one count, so the deck reads it with ``setplot previous``. The first fit
of the op-amp's noise as a white floor and a 1/f part gave 156 nV/rtHz at 1 kHz against the
182 nV/rtHz simulated, since the simulated density falls as f^-0.42 (en^2 as f^-0.84) below the
corner. The model now fits the slope as well, and matches every point from 10 Hz to 100 kHz
within 0.3% at tt.

A strict tolerance gave a false operating point
-----------------------------------------------

A hand-written static check of the search margin at tt, with ``.option reltol=1e-6 vntol=1e-9``,
found IN at -0.44 V at codes 13 to 15 with SEARCH and TEST high. With ``reltol=1e-5``, as the trim
bench uses, every code reached the true point, with VOUT 492.5 and 503.3 mV above V0 at codes 13
and 14. The model bench's own decks keep ``reltol=1e-5`` or looser and check IN after every
operating point.

Comparator spread from eight samples
------------------------------------

The model draws the comparator's threshold with the sigma of a few samples of the comparator
alone. Its first eight seeds (101 to 108) all came out above the nominal threshold, with a
sigma of 0.33 mV, where the comp bench's 30 samples on the channel give 0.62 mV. Seeds 1 to 8
give 0.60 mV about a mean of -0.11 mV. Eight samples leave a sigma uncertain by about a quarter, so
the model keeps seeds 1 to 8, the nearer of the two to the 30 samples, and the datasheet gives
both figures. The yield at tt does not move with either.

Trim yield drawn around a resistor corner
-----------------------------------------

The first yield at ss_cold drew the body sheet with 5% sigma around the resistor's high corner and
gave 88.4%, because draws of k above 1.43 fall beyond code 0. The kit's resistor corners are
already the sheet's 3 sigma, so drawing around them counts that spread twice. Only tt draws the
sheet; the other corners draw the units' mismatch and the comparator's threshold alone.

Noise spectrum for the datasheet's plot
---------------------------------------

The noise bench's figures come from a .noise at 1 kHz alone, so a second .noise from 10 Hz to
1 MHz was added after them to write the spectrum with ``wrdata``. The first try stopped with "no
such vector in_total" and voided the run. A .noise over a sweep leaves its integrated-noise plot
current, while one at a single frequency makes no such plot, so inoise_spectrum was not found.
The deck now selects the spectrum with ``setplot previous`` before it builds the curve. ``signoff
sim signoff/tia.toml noise --corner tt`` then printed in_fa = 129.96 fA/rtHz, as before, and the
spectrum's 1 kHz point reads the same.

Tester pins timed against the wrong edge
----------------------------------------

The first constraints of the controller gave the tester's pins their window after a rising edge
of CLK and the analog pins their budget before a falling edge. The flow then ended with a setup
slack of -17501 ns on the paths from TRIM_SET and TEST through the output mux to TRIM, because
the timer launched them at a rising edge and captured them at the falling edge that follows it,
ahead of the input delay. The tester's window is now given against the falling edge (2.5 us
before it to 7.5 us after it), so the same paths are captured one period later, and their hold
check to the analog pins is removed, because TRIM_SET reaches TRIM only with TEST low and TEST
or RST_N low ends a search at once. ``signoff sim signoff/tia.toml flow`` then reads a setup
slack of 2498.4 ns and a hold slack of 0.288 ns over the slow and fast corners.

Clock edge at the controller's pin
----------------------------------

The flow's final report lists one max-slew violation, at the input of the clock tree's root
buffer (clkbuf_0_clk/A), where the tester's 5 ns ramps on CLK give 3.0 ns from 20 to 80 percent
against the library's 1.5 ns. The flow cannot repair a slew that a pin brings in, and the
buffer's delay there is extrapolated from its tables. Timed again on the routed design with
CLK's edge at the limit of 1.5 ns, the worst setup slack moved by 0.06 ns and the hold slack by
0.1 ps, so the violation is left in place. A tester edge of under 2.5 ns would remove it.

Fault check timed out on two cores
----------------------------------

``signoff run signoff/tia.toml --only faults -j 2`` ended in an error after 3623 s for both
faults, startup_branch and r16_half, although each patched copy had failed its own row (startup
at 300 us, and transimpedance at 1.805 MOhm at ff_hot with the extracted core). Without the spec
check in the same run, the faults check first runs the whole spec on a clean copy to show that
the rows pass there. At ``-j 2`` that clean run gets one core and needs about 2.5 hours, far past
its 60-minute time-out. The same command on a copy whose configuration begins with
``patience = 3`` passed both faults in 8816 s, so a faults check on two cores needs that setting.

Fault run alone timed out
-------------------------

``signoff run signoff/tia.toml --only faults -j 2`` first runs every row on a clean copy, on one
core, and stopped after its 60 minutes with neither fault judged, when 47 of the comp bench's 93
runs were done. In ``signoff run signoff/tia.toml --only spec,faults -j 2`` the faults are judged
against the same run's rows and took 22 s. Both faults were caught there (test_clear: logic_bench
read 23 failed checks against 0 on the clean copy). That run left the trim and glitch rows
without a value because the controller's d_cosim image had not been built first
(``sh rtl/build_cosim.sh``), which no fault needs.

Range 2's construction
----------------------

A network of units shortened to a ninth would put about 2.8% of each unit's resistance in its
heads, against 0.3% in range 1's unit, and the heads follow neither the sheet's corner nor its
temperature law. Range 2 is therefore built of range 1's own unit (w=1.41, l=29.735) in series
and parallel strings, each element exactly a ninth of its range-1 twin: 5 || 13 units for Rbase
and the half step together (65/18 of a unit), 2 || 16, 1 || 8, 1 || 1 || 4, four single units
|| 2, and nine single units. The half step is folded into the base because range 2 is never
connected during the search. Its segment switches are nine of range 1's in parallel. A static
deck that measured both ranges at 9 codes (``signoff sim`` of a scratch bench, schematic, tt,
ss_cold and ff_hot) read ten times Z2 over Z1 between 0.99983 and 1.00030, and at the kept codes
1.00019, 0.99997 and 1.00008.

RANGE switch leakage into IN
----------------------------

A single RANGE gate between VOUT and the network's end would be a low-threshold gate with up
to 0.5 V across it in range 1, in series with 222 kOhm from VOUT to IN, so its off current
is a feedback path that ends at IN. Tying the network's end to VREF in range 1 instead would
carry the op-amp's offset, times ten, to VOUT. The switch is a tee: two transmission gates in
series, their middle (RMID) held at VREF by a small nfet while range 2 is off, so the gate next
to the network has only the op-amp's offset across it and the gate next to VOUT leaks into VREF.

False operating points in the loop benches
------------------------------------------

Run at full scale drawn and pushed, the loop benches met three failures that zero current had
not shown. At ff_hot in range 2, codes 21 and 29 with 2.5 uA, the direct iteration converged
to IN at 4387 V, where a unit of res_xhigh_po sees over 186 V and its body's voltage
coefficient makes the resistance negative. Source stepping that followed reached the right node
voltages, but its linearisation gave a loop gain of 0.003 at 1 kHz, with Sparse's default pivot
threshold and with KLU alike. From a true neighbouring point source stepping gave the right
loop gain. A bench-side clamp of IN only moved the false point to the clamp. The loop benches
now try the default iteration, then source stepping from the zero-current point, then the same
with 1 pA more, and count a try only with IN at the reference and a loop gain above 10 at
1 kHz. Each ac analysis finds its own operating point, so the method is held through the two ac
runs of a try. On the extracted core in range 2 most points at tt first failed, and the bench
took over 20 minutes at one corner. Starting values for range 2's own nets (Q0, Q5, RMID, AOUT)
in bench/loop2.sp removed every retry at the three corners. The same starting values made range
1 worse, so range 1 has none. ngspice's ``reset`` could not serve as a clean restart, because it
also clears the control section's variables.

Static search and noise deck with range 2
-----------------------------------------

With range 2 drawn in, the static search met false points that a plain second try did not
leave: IN at -0.88 V at bit 0 in the noise deck at tt (Sparse, for .noise), at -1605 V at
ss_cold, and at 4.6 kV at bit 1 in the ac deck at ff_hot, which then kept code 30 in place of
29. Which currents give a false point changes with picoamps (+100 pA true, -100 pA IN at
-1.1e9 V), and a gmin-stepping retry landed 0.4 to 0.65 mV off the true point. The search now
reads a false point again as the mean of two true points 1, 3 or 10 nA either side of 250 nA,
which is exact because VOUT is linear over that span, and the noise deck sets Sparse's pivot
threshold to 0.1.

Simulation time with range 2
----------------------------

Range 2 adds 66 units of res_xhigh_po to the core, and each unit's body is an expression of its
own voltage that ngspice evaluates at every iteration. The comp bench at tt took the same 20093
timepoints before and after, but its matrix load time rose from 63 s to 148 s (schematic). On
the schematic at tt one comp run took 168 s and one trim run 91 s, against 79 s and 56 s at the
commit before range 2, and on the extracted core 228 s and 155 s. The comparator's 90 mismatch
runs alone would then take about 340
CPU-minutes, twice what CI has on eight cores in 30 minutes. That row moved to its own
configuration, bench/comparator.toml, run by ``make comparator``; CI keeps the comp bench's
nominal rows at every corner and trim_mismatch, which runs the whole search over 30 samples with
the comparator's mismatch in it.

INL staircase read on the next ramp
-----------------------------------

The inl bench read each plateau at 119.5 us plus 20 us a step, which is 0.5 us into the ramp to
the next level, so every point but the last was off its settled level and the last one stood
out (IN moved 0.36 mV there). It now reads 0.5 us before the next ramp. Range 1's inl figure on
the schematic went from 0.0141 to 0.0047 %FS at tt, and range 2's at tt from 0.0728 to 0.0093
%FS. The row's limit is as it was.

Range change bench
------------------

The recovery case (RANGE raised with 2.5 uA drawn, range 1 out of its swing before the edge)
left VOUT alternating by 100 uV between time steps for 200 us under the trapezoidal rule, which
the post's flatness check refused, so the deck integrates by Gear, as the startup bench does.
The window before the edge first ended at the pin's edge and caught 83 uV of its coupling into
VOUT, so it now ends 1 us earlier. The band is 0.5 mV, 0.1% of the 0.5 V full scale, which is
tighter than 0.1% of VOUT itself in every case. In that overload IN falls to -0.56 V at tt (-0.70
V at ss_cold), the floating range-2 network takes Q0 to -0.30 V, and the tee's off nfet next to
it conducts about 1.3 uA from VREF into IN, which drops VREF by 1.3 mV through the fixture's 1
kOhm. Recovery still meets the row.

Noise of the other poly resistors
---------------------------------

res_xhigh_po's body is noiseless in ngspice everywhere in the channel, not only in the feedback
network. Each other such resistor's 4kT/R was injected once through a plain resistor driving a
current-controlled source (checked first on 2 MOhm at IN, which gave 91.04 fA/rtHz). At the kept
codes of the three corners they add at most 0.21 fA/rtHz in range 1 (the bias resistor, ff_hot)
and 1.7 fA/rtHz in range 2, in quadrature, so the noise bench adds 4kT/R of the feedback
network alone and says why in a comment.

Model bench on the schematic core
---------------------------------

With ``--schematic`` the model bench stopped at "switch nodes S0..S5 not all found", because the
schematic core instantiates the trim network, whose nodes are then xcore.xtrim.sN, and it looked
for the unit resistor in the core's own text only. Range 2's tee could not be separated from the
admittance that RANGE adds: Q0's 2.6 pF of closed switches adds Cq Rtee / Cf2 to its real part
at every frequency, which read 173 to 181 ohm where probing Q0 reads 117 ohm. The tee and range
2's segment switches are taken from range 1's by their widths. Range 2 also needs its own op-amp
figures, because the 200 kOhm load lowers the gain at dc from 79.4 to 69.1 dB, which read z2
0.027% high with range 1's. pytest.approx's default absolute tolerance of 1e-12 let a test of
4kT/R (9e-14 A/rtHz) pass any value; the noise tests compare with abs=0.

Drawing range 2
---------------

The new n-taps first ended 0.1 um short of the existing ones (difftap.3), then left an li gap
once they abutted, so each new tap starts at the old tap's end and li bridges the seam. The
diffusion gaps from the tee to its shunt and from XMB to the RANGE_B pfet left implant gaps of
0.35 um (nsdm.1, psdm.1) and were widened. In the 1 um transistors of the NAND, its inverter and
the shunt, the shared transistor routine's met1 ended 0.045 um past the contacts (met1.5), so
those strips carry a taller met1. Range 1's strips, heads, taps and switches are unchanged shape
for shape.

Crossings page split a time-out message
---------------------------------------

bench/crossings_report.py read every item of a bench's line as a figure, split at its first
equals sign. A loop bench that timed out at a crossing prints a message holding "patience = 3",
so the page showed a figure row named after the first half of the message, with the second half
as its value. A line is now a figure line only when every item is a name and a value, and any
other line is listed whole among the lines that did not parse. The page also names the runs it
was written from, which ``make crossings`` passes as the described commit.

Comparator samples outside CI
-----------------------------

``make comparator`` (90 comp runs on the extracted core, at commit ffc8f46) took 60 min 19 s on
eight cores, 463 CPU-minutes, or about 5.1 minutes a run with eight runs at once. One run alone
had taken about 230 s, so CI could not hold these samples on the whole channel even at 60 minutes.

Loop benches at ff_cold_high_passives
-------------------------------------

``make crossings`` at commit 345aeb9 ran both loop benches with 60 minutes a run. Six of the
eight runs gave figures, the slowest (loop2 at ff_hot_low_supply) after 42 minutes. At
ff_cold_high_passives (ff, 1.98 V, -40 C, res and cap high) neither gave a figure. Range 1's loop
bench had 93 failed tries at 32 operating points and had not finished after 60 minutes. Range 2's
had 84 failed tries at 28 points, and found no true operating point at code 26 in test mode at
-1.43 uA after its five tries. Each try is a transient from a nudged start, so a crossing where
dozens of points need retries takes several times a signed corner's time. The benches'
operating-point test and their sweep were rebuilt afterwards (`Strict operating points in the loop
benches`_).

Control language in the ac and comp_short decks
-----------------------------------------------

The ac bench first wrote each output impedance sweep as ``zout_$level-$source.dat``, and ngspice
read ``level-`` as the variable's name and voided the run. The names are now written as
``zout_{$name}.dat``. In comp_short, as in the comp bench, a vector made before an ``op``, ``ac`` or
``tran`` is lost once that analysis opens its own plot, so the impedance table and the figures of
each case were missing at the load measurement. The table is now made in the const plot, and the
values that a later analysis needs are carried in ``set`` variables. A test of the corner's name
(``if $corner = none``) compared vectors called tt and none, so the deck sets a numeric flag.
``echo`` drops commas, so no message of the deck relies on them.

Output impedance fit in the mid band
------------------------------------

The ac bench fits [R0 + (sL || Rhf)] || 1/(sC) to VOUT's output impedance at its lowest and highest
frequency, where it meets the sweep exactly. Between about 3 kHz and 3 MHz it departs from the
sweep, at most by 41 to 72% in the four cases and three corners (zout_misfit_pct, ``signoff sim
signoff/tia.toml ac --corner tt,ss_cold,ff_hot``, extracted core). Above its crossover the loop gain
falls faster than one pole would, which gives the impedance a phase of up to 110 degrees and a
negative real part near 30 kHz (10 pF source, tt), and no passive network shows that. The
four-element network was kept because the comparator sees the node capacitance during a decision and
a slow ramp otherwise. Both comp decks were rerun by hand from their tt run folders with the
waveforms written, at the decision of 112.5 us with the 10 pF source. 5 ns after the CLK fall, VOUT
moved by -1.09 mV in comp_short and -1.01 mV in the whole channel, and CMP_REF by -1.035 and -1.031
mV. Both had settled within 0.3 us.

Comparator reruns outside signoff
---------------------------------

A run folder's run.sp rerun by hand gave the source case of comp_short's second tt sample a
threshold of -0.60 mV, where signoff had read -0.30 mV. signoff runs ngspice with the kit's spinit,
which sets ``ngbehavior=hsa``, and without it the kit's models evaluate differently. A rerun by hand
now copies the kit's ``libs.tech/ngspice/spinit`` into the folder's ``.spiceinit``, with ``set
num_threads=1``, and then gives -0.30 mV.

Two mismatch samples gave one threshold
---------------------------------------

A trial of comp_short with ``--samples 2`` at tt read -0.30 mV in both samples at both levels, and
signoff refused both rows because nothing showed that mismatch acts. Mismatch did act, since the
preamplifier's outputs of the two samples differed by 4.3 mV at an operating point with SEARCH high
(rerun by hand), but the threshold is read on steps of 0.3 mV and both samples fell on the same
step. With 30 samples the threshold spread from -1.80 to +1.20 mV at tt. A run of a few samples is
therefore no test of this bench.

HOLD1 check raced the search's clear
------------------------------------

The controller testbench first checked, at ``#0`` after any change of SEARCH or HOLD1, that HOLD1
was high whenever SEARCH was. It reported eight failures, one at each TEST glitch: TEST low drops
HOLD1 in the same time step, while SEARCH falls a delta later through the asynchronous clear of the
search state. The check now runs 1 ns after the change, once the clear has settled, and
``tb/run_bench.sh`` reports no failure. Run with HOLD1 taken from TEST alone, from the search's busy
state, from TEST and RST_N, or tied high, the bench reports 294, 215, 109 and 401 failures.

HOLD1's inverter in tia_core
----------------------------

HOLD1's inverter sits west of range 1's slices, in their well, and its output takes over the met3
track that carried SEARCH_N to the RANGE gate. The first draw ran the slices' VDD rail from its old
west end while the tap's contacts started 4 um further west, and KLayout and Magic both flagged
the contacts without met1 over them (m1.4). The rail now starts at the inverter. The schematic's
new devices (XMIN1H, XMIP1H) also move every later device's mismatch draw, so trim_mismatch's 30
samples at tt read 1.9883 to 1.9962 MOhm (``signoff sim signoff/tia.toml trim --corner tt`` at
commit a6e54c3, extracted core), where they read 1.9864 to 1.9942 MOhm before.
Strict operating points in the loop benches
-------------------------------------------

A point of the loop benches counted with IN within 50 mV of 0.7 V and a loop gain above 10 at
1 kHz, while a true point has IN within a few mV of VREF and a loop gain of several hundred or
more. A point now counts only with IN within 5 mV of VREF (the net), VOUT within 2 mV of the line
through the code's zero and slope points, and a loop gain at 1 kHz above 100 and within a factor
of two of the code's own zero-current point. The deck prints the try that each point took, and a
point of the kept code that needs a nudged current is an error. The static search counts a point
only with IN within 5 mV of VREF.

Every code is measured at zero current, and full scale only at the kept code, at codes 0 and 31
and at the two codes with the least margin at zero current and their neighbours. In the loop and
loop2 runs at tt, ss_cold and ff_hot at commit 3469384, which took full scale at every code, the
least margin of every setting was at code 0, the code with the least margin at zero current.

Direct iteration at ff_cold_high_passives
-----------------------------------------

In the loop run at ff_cold_high_passives at commit 3469384 the direct iteration failed at every
operating point, so each one, and each ac analysis after it, took source stepping. In hand decks
made from that run's netlist the direct iteration converged from the true point's values on the
labelled nets, and taking those away one at a time left the comparator's latch and output (Q,
SR_D, SR_P, STROBE, COMP, CMP_REF, TAIL) as the nets it needed with SEARCH low. The loop benches
now start those nets, and the bias's nbias, where they sit with CLK high (bench/loop_channel.spice).
With SEARCH high some points still take source stepping.

In the same hand decks, loop2's starting value of 0.95 V for RMID made every one of 48 points of
range 2 (codes 0 to 31, -2.4 to 2.5 uA, TEST low and high) take source stepping at
ff_hot_low_supply. From 0.7 V, where RMID sits at zero current, 8 of them did, and at tt 1 of 48
in either case. RMID now starts at 0.7 V.

Starting values for range 2's gates (RANGE_ON, RANGE_OFF and SEARCH_N as they sit in range 2)
removed most source stepping of range 2 at ff_cold_high_passives, but in the loop2 run at ss_cold
at commit 8667477 the static search that precedes the loop, which runs in range 1 with SEARCH high,
then stopped at "false operating point at zero current". They were removed.

VOUT bent off a line through a fifth of full scale
--------------------------------------------------

In the loop run at ss_cold at commit 896484c, full scale pushed at codes 0 and 1 sat 2.1 to 2.5 mV
off the line through zero and a fifth of full scale in every setting, with IN within 0.53 mV of
VREF, so six points had no true operating point by the 2 mV test. VOUT bends by about 2 mV at full
scale with the feedback resistor's voltage coefficient, and the line, taken from a small current,
carried the bend at five times its size to the far side. The slope on each side is now taken at
half of full scale drawn and pushed.

Loop gain at full scale pushed in range 2
-----------------------------------------

In range 2 full scale pushed puts VOUT near 0.2 V at the kept code. In the loop2 run at ff_hot at
commit 8667477, code 29 at -2.49 uA had IN within 0.77 mV of VREF and VOUT within 0.02 mV of the
line, but a loop gain of 1630 at 1 kHz, under half of that at zero current, so the point failed in
every try and the run gave no figure. A hand deck from the netlist of ff_hot_low_supply gave 1667
against 3693 at zero current at the same code. The point was true: XM6 sinks range 2's five boost
units and the pushed 2.5 uA there, about 19 uA at ff_hot, and at 12 um its saturation voltage left
it at the edge of saturation with 0.2 V across it. Cutting the current at 0.25 V above ground
passed the test, but moved the rows' test current at the kept code from -2.5 to about -2.25 uA
and from -250 to -225 nA, so it was not kept. XM6 is now 24 um (eight fingers of 3 um). In the
loop and loop2 runs at tt, ss_cold and ff_hot at commit cb3d537 with the cut back at 0.2 V, every
point passed the strict test, and range 2's margins rose to 56.44 deg at the kept code and 53.33 deg
at any code at ss_cold (55.66 and 52.55 before).

Range 2 at ff_cold_high_passives, code 31
-----------------------------------------

In the loop2 run at ff_cold_high_passives at commit 8667477 with the changes of commit 83a9b33
but five tries, code 31 with SEARCH and TEST low found no true operating point at full scale
pushed (-1.187 uA, cut to leave VOUT 0.25 V above ground). Half of full scale pushed (-1.25 uA)
had counted at the 3 nA nudge, so a true point lies on both sides. Source stepping 3 nA either
side was added as tries 6 and 7, and in the loop2 run at that crossing at commit 83a9b33 every one
of the seven tries still converged with IN 0.36 V or 1.6 kV from VREF. That run gave no figure for
range2_phase_margin and range2_stability at this crossing. An earlier run with range 2's gate
starting values and the slope from a fifth of full scale finished there with no error.

Offset steps read from operating points
---------------------------------------

The first offset_step deck set each code on the static pins and solved an operating point there.
At some codes the solver settled on false points, so neighbouring codes read steps of the wrong
size and sign. The deck now holds each code in turn for 30 us in one transient from power-up and
reads VOUT over the last 5 us of each hold.

Holds too short for the offset step
-----------------------------------

An offset step moves IN through Cf, so VOUT first jumps by about eleven times the step and then
decays with R·Cf. With 20 us holds offset_step read a false step of 0.56 mV at ss_cold. With 30 us
holds the figures moved by at most 7 uV against a run with 80 us holds at ss_cold, so the bench
holds each code for 30 us.

Range 1 noise with the offset pair
----------------------------------

The offset pair's 1 uA tail current flows through the NMOS mirror of the first stage. With the
mirror at 4/8 um, range 1's input noise at 1 kHz at tt rose from 130.2 to 144.05 fA/rtHz on the
schematic, 11% against the 5% allowed, because the mirror's noise current grew with its current.
The mirror is now 6/12 um. On the schematic at commit b6038b3 the noise at tt is 121.84 fA/rtHz and
the phase margin 67.2 deg at the kept code and 61.5 deg at any code (70.6 and 59.8 deg at ff_hot).

The VREF string's noise
-----------------------

The VREF string is res_xhigh_po, which makes no thermal noise in ngspice, so .noise at the offset
codes showed only the op-amp. The noise bench now adds 4kT of the resistance between the offset
pair's gates, taken from the string's lengths, scaled by the pair's measured gain and referred to
IN. At tt on the schematic (``signoff sim signoff/tia.toml noise --corner tt --schematic``, commit
18c02c5) the string adds 9.1 to 10.8 fA/rtHz in quadrature, and the worst code gives 123.6 fA/rtHz.

Gain trials settle through R·Cf as well
---------------------------------------

A trim code change with 250 nA drawn moves VOUT by up to 120 mV, and Cf must charge to the new
drop through the feedback resistance. With CLK high for half of each 25 us period the trim bench at
ss_cold on the schematic (commit 18c02c5) found VOUT 0.95 mV short of its level at the second gain
decision, against 0.1 mV allowed. CLK is now high for 20 us of each period and low for 5 us, which
the comparator and the controller need no more than, and the worst gain decision at ss_cold is
0.066 mV short.

Settling error read from three levels
-------------------------------------

With CLK low for 5 us, the level just before the next code is only 5 us after the decision, so the
difference between the two understates the error left at the decision by about e^(-5/τ), 15% at
ss_cold. The bench now reads VOUT 4.9 us before, at and 4.9 us after each decision and extrapolates
the decaying exponential. In its first run the offset trials, settled to within 0.2 uV, crept by
0.1 uV per 4.9 us, and the extrapolation divided by nearly zero (90 V). Steps under 1 uV are now
taken as they are, and no decay is taken slower than a ratio of 0.9 per spacing.

The redrawn core's first lvs
----------------------------

When range 2's units were split to both sides of range 1 (R2p about range 1's centroid), the new tap
of range 2's Q2 node on strip 114 put its met2 drop at x = 304.17 um, on top of the tee's Q0 riser
at 304.3 um, and lvs found Q0 and Q2 shorted. The tap was moved to strip 117 on the same head bar,
and lvs of tia_core matched.

Offset steps with a long time step
----------------------------------

To shorten offset_step, its largest time step was raised from 0.1 to 0.5 us, which read every
code of the nominal schematic within 1.3 uV. On the extracted core with the planted fault
offset_weights (bit weights 3 and 4 swapped) VOUT then fell near ground after the change to code
31, at 0.25 us as well, while 0.1 us gave the fault's true -5.93 mV step. The bench keeps 0.1 us.

Comparator at 0.70 V against the offset trim
--------------------------------------------

The offset search decides with VOUT near VREF, and its trimmed budget holds the comparator's
threshold within ±1.8 mV at 3 sigma there. The comparator of the gain trim (a 40/3 um preamplifier
pair with 400 kOhm loads) gave -2.29 to +1.93 mV at tt, -2.23 to +1.91 at ss_cold and -2.40 to
+2.06 at ff_hot on comp_short at 0.70 V (30 samples, sigma 0.69 to 0.74 mV). A voltage source on
one gate at a time, scaled by the kit's mismatch sigma of that device, split the 0.70 mV at tt
into the preamplifier pair 0.43, the latch nfets 0.44, the StrongARM pair 0.23, the DIN resets 0.14
and the loads 0.10 mV. The preamplifier's tail had 0.123 V across it at ss_cold against a
saturation voltage of 0.106 V and lost 8% of its current.

The pair is now 46/3.5 um (161 um2 a device) with 600 kOhm loads, so the preamplifier's gain is
12 to 14, and its tail mirror 8/4 um, which leaves 0.124 V against 0.060 V at ss_cold. The
StrongARM pair is 8/1.75 um, the latch nfets 4/1 um and the DIN resets 2/1 um. On comp_short
(``signoff sim signoff/tia.toml comp_short --corner C --samples 30``, commit e3c2f2d) the 3 sigma
band at 0.70 V is -1.38 to +1.14 mV at tt, -1.41 to +1.17 at ss_cold and -1.41 to +1.19 at ff_hot,
and at 1.2 V about the same. The slowest latch resolution at ss_cold went from 9.7 to 19 ns, the
power at tt stayed 21.53 uW, and the comparator adds 65 to 146 fF to VOUT, which moved range 2's
phase margin at ss_cold by 0.11 deg. A comp_short run takes about a fifth longer.

Offset steps with mismatch
--------------------------

The first string made each bit one w = 0.35 um res_xhigh_po strip, 4.46 um long for the LSB and
142.72 um for the MSB. Nominal steps were 0.43 mV, but over 30 mismatch samples on the extracted
core (CI run at commit 3b3fb3f) the largest carry step had a mean of 0.478 mV and a sigma of 0.072
mV at tt, so mean + 3 sigma reached 0.696 mV at tt, 0.697 mV at ss_cold and 0.746 mV at ff_hot
(18 samples) against 0.5 mV. The strips are too small for the kit's mismatch of res_xhigh_po, and
the carry 31 to 32 sets the whole string against the short LSB. The range held (mean - 3 sigma
10.00 mV at ss_cold, 10.93 mV at tt). This is the first of the step's recorded attempts.

The second attempt widened the bits to w = 1.41 um strips of the same resistances, 20 times the
area, and drew XMT4 as four units, two in series by two in parallel. Over the ss_cold samples the
carry's sigma fell from 0.077 to 0.023 mV and the range's from 0.56 to 0.40 mV, because the range
had been set by the mismatch of the one-unit offset tail against the main tail's three. Three
further faults came out on the way. The bit lengths had been scaled as multiples of l, not of the
body's l - 0.0592 um, so the MSB was 1.3% heavy, the carry 31 to 32 a step 7% long, and the half
units 1.3% light (the first string had the same error). The model bench's reader, which now
counts squares of the kit's body law, stopped on it. The switches' on-resistance, 1.6% of a unit
at ss_cold, makes the 31 to 32 carry 4 Ron long and 32 to 33 one Ron short. And with these fixes
the ss_cold range (mean - 3 sigma 10.19 mV) had less margin than the step (0.456 mV), so the unit
was lengthened by 3.5% and XRBOT shortened at the same total resistance, which keeps the VREF pin's
current. Each bit is now 2^k equal 22.80 um strips in series, in the schematic as their sum and
in the drawn core strip by strip, so the extracted string is binary strip for strip, heads
included.

On the extracted core (``signoff sim signoff/tia.toml offset_step --corner C --samples 30`` at
commit 4f33812) the largest step's mean + 3 sigma is 0.467, 0.486 and 0.467 mV at tt, ss_cold and
ff_hot and the range's mean - 3 sigma 11.12, 10.52 and 11.56 mV, so both rows are met. The
schematic reads the largest step lower (0.471 mV at ss_cold), because its bits carry two heads
each where the drawn ones carry two a strip. The core grew from 342 x 87 to 342 x 114 um.

The noise bench's string term
-----------------------------

The noise bench adds the offset string's thermal noise, scaled by the offset pair's gain, the
measured step over the step at the pair's gates. Its constant for the step at the gates counted a
unit against the whole string current, where each of the two branches carries half, so it was
twice the true step, and the string's noise entered at half its value (about 12 in place of about
24 fA/rtHz at the worst code). The constant is now the ratio in squares, unit over the branch plus
twice XRBOT, and the string's k factors were recomputed for the new string by a nodal solve.

False states in offset_step
---------------------------

In the CI run at commit 3b3fb3f, ff_hot's mismatch sample 27 of offset_step ended with IN at
2.71 V, and in the next run the offset_weights fault did the same at ff_hot's nominal part, so
offset_step, offset_range and offset_monotonic had no value there. The bench changed the code pins
in zero time inside a resumed transient. Under the trapezoidal rule the string's nodes then rang
from step to step, and the solution settled with the whole string below ground (OLO at -0.85 V,
an unbiased resistor chain cannot hold that), the off switches turned on and VOUT at a rail. Gear
integration alone cleared the fault's case at steps of 0.5 us, but left three of 30 schematic
samples at ss_cold in the same state, two of them already at power-up. An operating point in
place of the start from zero put IN at 4604 V in ten samples.

The bench now ramps each code pin in 1 us from one schedule set before a single transient, as a
tester's pins would, integrates with Gear, starts from zero with steps of 0.1 us, and still
checks IN against the reference at the end. All 30 samples at ss_cold on the schematic and at
ff_hot on the extracted core then gave values (``signoff sim signoff/tia.toml offset_step --corner
C --samples 30``, commit 14aacb2 with this bench), and the offset_weights fault reads -6.06 mV at
its swapped carry. The figures of the parts that had settled before moved by under 10 uV.

CI over its time limit
----------------------

CI at commit 067030f took 253 min on eight cores, and at commit 04b8155 it did not finish within
the 7200 s that CI is given. Each of the 50 runs of the whole trim sequence (the trim bench's 33,
glitch, hold, near, drift and the model bench's three) took about 1000 s of CPU, and offset_step's
93 runs about 70 s each at fixed steps of 0.1 us. Five of six stack samples of a trim run were in
ngspice's expression evaluator, in the tanh and power terms of the kit's res_xhigh_po body law,
and 70% of a trim run's steps fall within 1.5 us of a clock edge.

The trim deck now runs at reltol 1e-4 with KLU in place of 1e-5, with steps of at most 500 ns. At
tt, reltol 1e-4 kept the same codes and every decision level within 2 uV of the 1e-5 run, and
500 ns steps within 1 uV of 250 ns. ngspice cuts trtol
to 1 in a circuit with XSPICE devices, and raising it back (``set xtrtol``) to 7, 3 or 2 moved a
gain trial's level by 39, 11 or 6 uV, which the settling rows read as error, so it stays at 1.
offset_step, offset, inl, inl2 and range_change now step at most 250 ns. From a first step of
0.1 us, offset_step stopped at ss_cold samples 10 and 16 with too small a timestep at 4.3 us, in
the supply's ramp; from a first step of 20 ns all 93 runs gave values. With the code ramps, the
offset_weights fault now reads its true steps at 250 ns (-5.72 to -5.90 mV at its swapped carries
in the CI run at commit 0c8e189), where before the ramps 0.25 us left VOUT near ground. That CI
run passed in 97 min, the rows in 77 and the faults in 19.
