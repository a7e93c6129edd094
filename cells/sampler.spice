* Bottom-plate sampler
.subckt sampler VINP VINN BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPT BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BNT
+ PHI_S VB VDD VSS

* gate drivers
XBOOTP PHI_S VINP GATEP DUMMYP VB VDD VSS bootstrap
XBOOTN PHI_S VINN GATEN DUMMYN VB VDD VSS bootstrap

* Scale the switches of bits 9 to 4 at 0.22 um of width per unit. Narrow hv NMOS do
* not scale with width, so the small bits keep the lengths that matched them to bit 9
* at slow_hot. The bootstrapped gate gives only about 1.75 V of gate-source voltage,
* so the switches are 1.8 times the width they had with a VDDHV gate.

* positive bottom plates
XSWP9 BP9 GATEP VINP VSS sg13_hv_nmos w=112.32u l=0.6u ng=22 $ 512 units, tracking tau within 2 ns at slow_hot
XSWP8 BP8 GATEP VINP VSS sg13_hv_nmos w=56.16u l=0.6u ng=11 $ 256 units
XSWP7 BP7 GATEP VINP VSS sg13_hv_nmos w=28.08u l=0.6u ng=6 $ 128 units
XSWP6 BP6 GATEP VINP VSS sg13_hv_nmos w=14.04u l=0.6u ng=3 $ 64 units
XSWP5 BP5 GATEP VINP VSS sg13_hv_nmos w=7.02u l=0.6u ng=2 $ 32 units
XSWP4 BP4 GATEP VINP VSS sg13_hv_nmos w=3.51u l=0.6u $ 16 units
XSWP3 BP3 GATEP VINP VSS sg13_hv_nmos w=1.44u l=0.6u $ 8 units, narrow-width corrected
XSWP2 BP2 GATEP VINP VSS sg13_hv_nmos w=0.675u l=0.6u $ 4 units
XSWP1 BP1 GATEP VINP VSS sg13_hv_nmos w=0.27u l=0.77u $ 2 units, minimum width, length sets Ron
XSWP0 BP0 GATEP VINP VSS sg13_hv_nmos w=0.27u l=1.53u $ 1 unit, minimum width, length sets Ron
XSWPT BPT GATEP VINP VSS sg13_hv_nmos w=0.27u l=1.53u $ terminating unit, same as bit 0

* negative bottom plates
XSWN9 BN9 GATEN VINN VSS sg13_hv_nmos w=112.32u l=0.6u ng=22 $ same as the positive side
XSWN8 BN8 GATEN VINN VSS sg13_hv_nmos w=56.16u l=0.6u ng=11 $ same as the positive side
XSWN7 BN7 GATEN VINN VSS sg13_hv_nmos w=28.08u l=0.6u ng=6 $ same as the positive side
XSWN6 BN6 GATEN VINN VSS sg13_hv_nmos w=14.04u l=0.6u ng=3 $ same as the positive side
XSWN5 BN5 GATEN VINN VSS sg13_hv_nmos w=7.02u l=0.6u ng=2 $ same as the positive side
XSWN4 BN4 GATEN VINN VSS sg13_hv_nmos w=3.51u l=0.6u $ same as the positive side
XSWN3 BN3 GATEN VINN VSS sg13_hv_nmos w=1.44u l=0.6u $ same as the positive side
XSWN2 BN2 GATEN VINN VSS sg13_hv_nmos w=0.675u l=0.6u $ same as the positive side
XSWN1 BN1 GATEN VINN VSS sg13_hv_nmos w=0.27u l=0.77u $ same as the positive side
XSWN0 BN0 GATEN VINN VSS sg13_hv_nmos w=0.27u l=1.53u $ same as the positive side
XSWNT BNT GATEN VINN VSS sg13_hv_nmos w=0.27u l=1.53u $ same as the positive side

* Cancel the switch injection with dummies of half the switch width on the
* bottom-plate side. The bottom plates float from the end of tracking until the
* drivers take over, so the injected charge moves the whole floating array against
* its small junction capacitance. The dummy gates swing only to VB, so the dummies
* absorb little charge at the top of the input range.

* positive dummies
XDUMP9 BP9 DUMMYP BP9 VSS sg13_hv_nmos w=56.16u l=0.6u ng=8 $ half the switch
XDUMP8 BP8 DUMMYP BP8 VSS sg13_hv_nmos w=28.08u l=0.6u ng=4 $ half the switch
XDUMP7 BP7 DUMMYP BP7 VSS sg13_hv_nmos w=14.04u l=0.6u ng=2 $ half the switch
XDUMP6 BP6 DUMMYP BP6 VSS sg13_hv_nmos w=7.02u l=0.6u $ half the switch
XDUMP5 BP5 DUMMYP BP5 VSS sg13_hv_nmos w=3.51u l=0.6u $ half the switch
XDUMP4 BP4 DUMMYP BP4 VSS sg13_hv_nmos w=1.755u l=0.6u $ half the switch
XDUMP3 BP3 DUMMYP BP3 VSS sg13_hv_nmos w=0.72u l=0.6u $ half the switch
XDUMP2 BP2 DUMMYP BP2 VSS sg13_hv_nmos w=0.6u l=0.6u $ minimum size, about half the channel charge of its switch
XDUMP1 BP1 DUMMYP BP1 VSS sg13_hv_nmos w=0.27u l=0.6u $ minimum size
XDUMP0 BP0 DUMMYP BP0 VSS sg13_hv_nmos w=0.6u l=0.6u $ minimum size
XDUMPT BPT DUMMYP BPT VSS sg13_hv_nmos w=0.6u l=0.6u $ minimum size

* negative dummies
XDUMN9 BN9 DUMMYN BN9 VSS sg13_hv_nmos w=56.16u l=0.6u ng=8 $ same as the positive side
XDUMN8 BN8 DUMMYN BN8 VSS sg13_hv_nmos w=28.08u l=0.6u ng=4 $ same as the positive side
XDUMN7 BN7 DUMMYN BN7 VSS sg13_hv_nmos w=14.04u l=0.6u ng=2 $ same as the positive side
XDUMN6 BN6 DUMMYN BN6 VSS sg13_hv_nmos w=7.02u l=0.6u $ same as the positive side
XDUMN5 BN5 DUMMYN BN5 VSS sg13_hv_nmos w=3.51u l=0.6u $ same as the positive side
XDUMN4 BN4 DUMMYN BN4 VSS sg13_hv_nmos w=1.755u l=0.6u $ same as the positive side
XDUMN3 BN3 DUMMYN BN3 VSS sg13_hv_nmos w=0.72u l=0.6u $ same as the positive side
XDUMN2 BN2 DUMMYN BN2 VSS sg13_hv_nmos w=0.6u l=0.6u $ same as the positive side
XDUMN1 BN1 DUMMYN BN1 VSS sg13_hv_nmos w=0.27u l=0.6u $ same as the positive side
XDUMN0 BN0 DUMMYN BN0 VSS sg13_hv_nmos w=0.6u l=0.6u $ same as the positive side
XDUMNT BNT DUMMYN BNT VSS sg13_hv_nmos w=0.6u l=0.6u $ same as the positive side

.ends sampler
