* Comparator core
.subckt comparator INP INN PHI_AZ CLK LATCH_EN IBIAS DEC DECB VDD VDDHV VSS

* Name both plates of both storage capacitors here (OUTP, OUTN, D2P, D2N), because
* the offset benches set and probe them, and these names are labelled in the layout.
Xpreamp INP INN PHI_AZ IBIAS OUTP OUTN D2P D2N VDD VDDHV VSS preamp
Xlatch OUTP OUTN CLK LATCH_EN DEC DECB VDD VSS latch

.ends comparator
