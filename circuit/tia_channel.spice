.subckt tia_channel VDD VSS IN VREF VOUT TEST CLK SEARCH HOLD1 OFSPHASE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE
+ OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 PAD_VOUT PAD_TGT COMP

XBIAS VDD VSS PBIAS tia_bias
XCORE VDD VSS VREF IN VOUT VOUT PBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH HOLD1 RANGE
+ OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 OFSPHASE tia_core
XMUX VDD VSS TEST VOUT PAD_VOUT PAD_TGT CMP_REF tia_mux
XCOMP VDD VSS CLK SEARCH VOUT CMP_REF COMP PBIAS tia_comp

* wire between blocks, estimate
CWIN IN VSS 30f
CWOUT VOUT VSS 60f
CWBIAS PBIAS VSS 30f
CWREF CMP_REF VSS 20f
.ends
