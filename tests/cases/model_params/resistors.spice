* hierarchy with two poly resistors below the comparator
.subckt comparator INP INN PHI_AZ CLK LATCH_EN IBIAS DEC DECB VDD VDDHV VSS
Xpreamp INP INN PHI_AZ IBIAS OUTP OUTN D2P D2N VDD VDDHV VSS preamp
X7 VDD VR VSS rppd
+ l=10u w=0.5u b=0
XC3 VR VSS cap_cmim w=20u l=20u
.ends comparator
.subckt preamp INP INN PHI_AZ IBIAS OUTP OUTN D2P D2N VDD VDDHV VSS
XR1 VDD D1P VSS rppd w=0.5u l=47u $ load
XM1 D1N INP T1 VSS sg13_lv_nmos w=32u l=1u ng=4
.ends preamp
.subckt other A B VSS
XR9 A B VSS rppd w=0.5u l=47u
.ends other
