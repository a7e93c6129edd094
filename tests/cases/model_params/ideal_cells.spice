* ideal stand-ins with known capacitances, for the capacitance deck's test
.subckt cdac TOPP TOPN BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPT BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BNT VSS
CP9 TOPP BP9 3000f
CP8 TOPP BP8 1500f
CP7 TOPP BP7 800f
CP6 TOPP BP6 400f
CP5 TOPP BP5 200f
CP4 TOPP BP4 100f
CP3 TOPP BP3 50f
CP2 TOPP BP2 25f
CP1 TOPP BP1 12f
CP0 TOPP BP0 6f
CPT TOPP BPT 7f
CN9 TOPN BN9 3100f
CN8 TOPN BN8 1600f
CN7 TOPN BN7 810f
CN6 TOPN BN6 410f
CN5 TOPN BN5 210f
CN4 TOPN BN4 110f
CN3 TOPN BN3 60f
CN2 TOPN BN2 30f
CN1 TOPN BN1 15f
CN0 TOPN BN0 8f
CNT TOPN BNT 9f
.ends cdac
.subckt top_clamp TOPP TOPN PHI_TOP REFP REFN VDD VDDHV VSS
CP TOPP VSS 100f
CN TOPN VSS 120f
RP PHI_TOP VSS 1k
.ends top_clamp
.subckt comparator INP INN PHI_AZ CLK LATCH_EN IBIAS DEC DECB VDD VDDHV VSS
CIN INP INN 50f
RB IBIAS VSS 10k
RD DEC VSS 1k
RDB DECB VSS 1k
.ends comparator
