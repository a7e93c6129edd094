* A capacitor with a value that is no number
.subckt broken A VSS
C1 A VSS 1f
C2 A VSS ten
.ends broken
