.subckt cockcrowref VDD VSS EN TRIM0 TRIM1 TRIM3 TRIM2 TRIM4 TRIM5 VREF
.ends cockcrowref
