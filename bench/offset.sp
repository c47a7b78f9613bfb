untrimmed input offset current at code 16
.include ../circuit/tia_channel.spice
.include fixture.spice

XCH VDD 0 IN VREF VOUT TEST CLK SEARCH HOLD1 OFSPHASE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE
+ OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 PAD_VOUT PAD_TGT COMP tia_channel

* sensor, no current
IIN IN 0 dc 0
CSRC IN 0 10p
RLEAK IN 0 100g

.control
* An operating point at ff, 1.98 V, -40 C found a false state in one of 30 samples (IN at -1.03 V,
* VOUT at -0.73 V), so the output is read from a transient from power-up instead.
let supply = @vsup[dc]
alter vt4 dc = $&supply
* uic starts every node at zero, as at power-up, with no operating point at zero supply. There the
* solver had put the comparator's preamplifier load at 1.5 MV, where res_xhigh_po's body
* resistance is negative, in 4 of 30 comp samples at ss_cold
* steps of at most 250 ns from a first one of 20 ns: a 1 us step across the op-amp's swing from one
* rail to the other, as IN reaches VREF at power-up, put a node inside the resistor chain at 3 kV in
* one offset sample, and a first step of 100 ns stopped two offset_step samples in the supply's ramp
tran 20n 200u 0 0.25u uic
meas tran early avg v(vout) from=170u to=180u
meas tran late avg v(vout) from=190u to=200u
meas tran held find v(in) at=200u
if abs(held - 0.7) > 0.05
  echo Error: IN at $&held V, not at the reference
end
if abs(late - early) > 20u
  echo Error: VOUT still moving by $&late - $&early V at the end of the run
end
let vos_out_mv = 1e3*(late - 0.7)
let ios_na = 1e9*(late - 0.7)/2e6
print vos_out_mv ios_na
.endc
.end
