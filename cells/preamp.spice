* Preamplifier with output offset storage
.subckt preamp INP INN PHI_AZ IBIAS OUTP OUTN D2P D2N VDD VDDHV VSS

* bias mirror
XMB IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=4 $ 10 uA reference, four 2.5 um fingers, long for matching

* first stage
XM1 D1N INP T1 VSS sg13_lv_nmos w=32u l=1u ng=4 $ wide for gm/Id, long for low Vth at 0.505 V
XM2 D1P INN T1 VSS sg13_lv_nmos w=32u l=1u ng=4 $ same as XM1
XM3 T1 IBIAS VSS VSS sg13_lv_nmos w=25u l=2u ng=10 $ 25 uA tail, most of the current, because stage one carries the large load
XR1 VDD D1P VSS rppd w=0.5u l=47u $ 24 kohm, 0.3 V at 12.5 uA, tau 1.8 ns with the stage two gates
XR2 VDD D1N VSS rppd w=0.5u l=47u $ same as XR1

* second stage
XM4 D2N D1P T2 VSS sg13_lv_nmos w=7u l=1u ng=2 $ its gates set the stage one tau, still a gain of 3.8 at fast_hot
XM5 D2P D1N T2 VSS sg13_lv_nmos w=7u l=1u ng=2 $ same as XM4
XM6 T2 IBIAS VSS VSS sg13_lv_nmos w=7.5u l=2u ng=3 $ 7.5 uA tail, weak inversion for gm/Id, light load
XR3 VDD D2P VSS rppd w=0.5u l=154u $ 78 kohm, 0.3 V at 3.75 uA, tau 1.2 ns
XR4 VDD D2N VSS rppd w=0.5u l=154u $ same as XR3

* offset storage
XC1 OUTP D2P cap_cmim w=17u l=17u $ 436 fF, twice the minimum against leakage steps, top plate on the floating node
XC2 OUTN D2N cap_cmim w=17u l=17u $ same as XC1

* auto-zero switches
XLS PHI_AZ AZ AZB VDD VDDHV VSS level_shifter
XS1 OUTP AZ VR VSS sg13_hv_nmos w=0.5u l=0.6u $ 5 kohm is enough, small for low injection and leakage
XS2 OUTN AZ VR VSS sg13_hv_nmos w=0.5u l=0.6u $ same as XS1

* reset level near 0.3 V
XR5 VDD VR VSS rppd w=0.5u l=664u $ 346 kohm, with XR6 about 2.5 uA
XR6 VR VSS VSS rppd w=0.5u l=258u $ 134 kohm, VR = 0.28 VDD
XC3 VR VSS cap_cmim w=20u l=20u $ 600 fF holds VR while the switches close

.ends preamp
