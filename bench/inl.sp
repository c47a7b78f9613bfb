transimpedance linearity over +-250 nA at the trimmed code
.include ../circuit/tia_channel.spice
.include fixture.spice

XCH VDD 0 IN VREF VOUT TEST CLK SEARCH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PAD_VOUT PAD_TGT COMP tia_channel

* sensor
IIN IN 0 dc 0
CSRC IN 0 10p
RLEAK IN 0 100g

.include search.ctl

.control
dc iin -250n 250n 10n
wrdata inl.dat v(vout) v(in)
.endc
.end
