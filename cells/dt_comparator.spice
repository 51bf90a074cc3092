.subckt dt_comparator VDD VSS INP INN PBIAS CLK DEC
XPRE VDD VSS INP INN OUTP OUTN PBIAS dt_preamp
XLATCH VDD VSS OUTP OUTN CLK DEC dt_latch
.ends dt_comparator
