* A capacitor without its value
.subckt broken A VSS
C1 A VSS 1f
C2 A
.ends broken
