.subckt tia_core VDD VSS VREF IN AOUT VOUT PBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH HOLD1 RANGE OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 OFSPHASE

* the loop is closed outside, AOUT to VOUT, so a bench can break it there
XAMP VDD VSS VREF IN AOUT PBIAS RANGE_ON OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 OFSPHASE tia_opamp
XTRIM VDD VSS IN VOUT VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH HOLD1 RANGE RANGE_ON tia_trim
.ends
