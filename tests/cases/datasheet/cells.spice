* The cells of bench startup
* cockcrowref_amp, extracted by Magic
.subckt cockcrowref_amp VDD VSS INP INN OUT TAILG
.ends cockcrowref_amp

* cockcrowref_core, extracted by Magic
.subckt cockcrowref_core VDD VSS AO MIRG TA TB VC E2 ENB
.ends cockcrowref_core

* cockcrowref_trim, extracted by Magic
.subckt cockcrowref_trim TOP VSS T0 T1 T2 T3 T4 T5
.ends cockcrowref_trim

* cockcrowref_enable
.subckt cockcrowref_enable VDD VSS EN ENB MIRG AO VREF
.ends cockcrowref_enable

* cockcrowref_buffer
.subckt cockcrowref_buffer VDD VSS IN OUT FB BIASG ENB
.ends cockcrowref_buffer
