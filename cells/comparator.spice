* Comparator core
.subckt comparator INP INN PHI_AZ CLK LATCH_EN IBIAS DEC DECB VDD VDDHV VSS
Xpreamp INP INN PHI_AZ CLK IBIAS OUTP OUTN VDD VDDHV VSS preamp
Xlatch OUTP OUTN CLK LATCH_EN DEC DECB VDD VSS latch
.ends comparator
