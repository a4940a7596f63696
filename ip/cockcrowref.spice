.subckt cockcrowref VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VREF
Xenable VDD VSS EN ENB MIRG AO VREF cockcrowref_enable
Xamp VDD VSS TA TB AO ENB cockcrowref_amp
Xcore VDD VSS AO MIRG TA TB VC E2 ENB cockcrowref_core
Xtrim E2 VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 cockcrowref_trim
Xbuffer VDD VSS VC VREF VREF MIRG EN ENB cockcrowref_buffer
.ends cockcrowref
