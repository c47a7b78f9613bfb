transimpedance bandwidth at the trimmed code, range 1 then range 2
.include ../circuit/tia_channel.spice
.include fixture.spice
.include start.spice

XCH VDD 0 IN VREF VOUT TEST CLK SEARCH HOLD1 OFSPHASE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE
+ OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 PAD_VOUT PAD_TGT COMP tia_channel

* probe current into VOUT, off until the output impedance is measured
IOUT 0 VOUT dc 0 ac 0

* sensor, 10 pF of source and routing
IIN IN 0 dc 0 ac 1
CSRC IN 0 10p
RLEAK IN 0 100g

.include search.ctl

.control
ac dec 40 100 10meg
let z = mag(v(vout))
let zdc = z[0]
meas ac bw when z=zdc/sqrt(2)
let bw_khz = bw/1e3
let zdc_mohm = zdc/1e6
let peak_db = db(vecmax(z)/zdc)
print bw_khz zdc_mohm peak_db

* curve for the datasheet's plots, in the run's own folder
set wr_singlescale
set wr_vecnames
wrdata ac.dat z

* range 2 on the same code
alter vrange dc = $supply
op
if abs(v(in) - 0.7) > 0.05
  echo Error: false operating point in range 2
end
ac dec 40 100 10meg
let z2 = mag(v(vout))
let zdc2 = z2[0]
meas ac bw2 when z2=zdc2/sqrt(2)
let bw2_khz = bw2/1e3
let zdc2_mohm = zdc2/1e6
let peak2_db = db(vecmax(z2)/zdc2)
print bw2_khz zdc2_mohm peak2_db
wrdata ac2.dat z2

* output impedance at VOUT in range 1, normal mode, current into VOUT with the sensor's ac off
* fitted by bench/ac_post.py
alter vrange dc = 0
alter @iin[acmag] = 0
alter @iout[acmag] = 1
foreach case 1 2 3 4
  if $case = 1
    set name = source
    alter iin dc = 250n
    alter csrc = 10p
  end
  if $case = 2
    set name = pad
    alter csrc = 0.5p
  end
  if $case = 3
    set name = source070
    alter iin dc = 0
    alter csrc = 10p
  end
  if $case = 4
    set name = pad070
    alter csrc = 0.5p
  end
  op
  if abs(v(in) - 0.7) > 0.05
    echo Error: false operating point for the output impedance, $name case
  end
  ac dec 40 100 100meg
  let zout = v(vout)
  wrdata zout_{$name}.dat zout
end
.endc
.end
