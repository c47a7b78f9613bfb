* the channel's blocks and wire loads as in tia_channel, with the probe between the core's AOUT and VOUT
XBIAS VDD 0 PBIAS tia_bias
XCORE VDD 0 VREF IN AOUT VOUT PBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH HOLD1 RANGE
+ OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 OFSPHASE tia_core
VPROBE VOUT AOUT dc 0 ac 0
IPROBE 0 VOUT dc 0 ac 0
XMUX VDD 0 TEST VOUT PAD_VOUT PAD_TGT CMP_REF tia_mux
XCOMP VDD 0 CLK SEARCH VOUT CMP_REF COMP PBIAS tia_comp
CWIN IN 0 30f
CWOUT VOUT 0 60f
CWBIAS PBIAS 0 30f
CWREF CMP_REF 0 20f

* starting values as in bench/start.spice, with VOUT in the middle of its swing, since the loop
* is run with full scale drawn and pushed; from 0.7 V one operating point at ff_hot went to IN at 1e9 V
.nodeset v(in)=0.7 v(vout)=0.95 v(xcomp.pre_n)={vdd} v(xcomp.pre_p)={vdd}

* the comparator's latch and output, and the bias's nbias, as they sit with CLK high. At ff, 1.98 V,
* -40 C with high passives the direct iteration from zero failed at every operating point and
* each one took source stepping; from these it converges with SEARCH low.
.nodeset v(cmp_ref)=0 v(comp)=0 v(xcomp.q)=0 v(xcomp.sr_d)=0 v(xcomp.sr_p)=0 v(xcomp.strobe)=0
.nodeset v(xcomp.tail)={vdd-0.5} v(xbias.nbias)=0.6

* sensor, 10 pF of source or the pad alone
IIN IN 0 dc 0
CSRC IN 0 10p
RLEAK IN 0 100g

* KLU, because Sparse left the range-2 network's linearisation at ff_hot and code 29 nearly
* singular after source stepping (loop gain 0.003 at 1 kHz at a true operating point)
.option klu
