* Two mirrored nets with known wiring
.subckt pair A B VDD VSS
X1 A B VSS VSS sg13_lv_nmos w=1u l=1u
R1 A B 1k
C1 A VSS 10f
C2 B VSS 12f
C3 A VDD 0.5f $ coupling to the supply
C4 b vdd 250a
C5 A B 1f
C6 x1_n A
+ 2e-15
C7 B B 5f
.ends pair
