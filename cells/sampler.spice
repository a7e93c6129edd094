* Bottom-plate sampler
.subckt sampler VINP VINN BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPT BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BNT
+ PHI_S VDD VDDHV VSS

* gate level shifter
XSHIFTSAMPLE PHI_S GATESAMPLE GATESAMPLEB VDD VDDHV VSS level_shifter

* Scale the switches of bits 9 to 4 at 0.122 um of width per unit. Narrow hv NMOS do
* not scale with width, so the small bits were matched to bit 9 by simulation at
* slow_hot and set with length below 0.375 um. The drawn DAC's bottom plates carry
* about 2 fF a unit to VSS, which took the tracking spread at slow_hot from 0.091 to
* 0.106 ns with the first 0.094 um a unit. Widening only the small bits changed nothing.

* positive bottom plates
XSWP9 BP9 GATESAMPLE VINP VSS sg13_hv_nmos w=62.4u l=0.6u ng=12 $ 512 units, spread within 0.1 ns at slow_hot
XSWP8 BP8 GATESAMPLE VINP VSS sg13_hv_nmos w=31.2u l=0.6u ng=6 $ 256 units
XSWP7 BP7 GATESAMPLE VINP VSS sg13_hv_nmos w=15.6u l=0.6u ng=3 $ 128 units
XSWP6 BP6 GATESAMPLE VINP VSS sg13_hv_nmos w=7.8u l=0.6u ng=2 $ 64 units
XSWP5 BP5 GATESAMPLE VINP VSS sg13_hv_nmos w=3.9u l=0.6u $ 32 units
XSWP4 BP4 GATESAMPLE VINP VSS sg13_hv_nmos w=1.95u l=0.6u $ 16 units
XSWP3 BP3 GATESAMPLE VINP VSS sg13_hv_nmos w=0.8u l=0.6u $ 8 units, narrow-width corrected
XSWP2 BP2 GATESAMPLE VINP VSS sg13_hv_nmos w=0.375u l=0.6u $ 4 units
XSWP1 BP1 GATESAMPLE VINP VSS sg13_hv_nmos w=0.15u l=0.77u $ 2 units, minimum width, length sets Ron
XSWP0 BP0 GATESAMPLE VINP VSS sg13_hv_nmos w=0.15u l=1.53u $ 1 unit, minimum width, length sets Ron
XSWPT BPT GATESAMPLE VINP VSS sg13_hv_nmos w=0.15u l=1.53u $ terminating unit, same as bit 0

* negative bottom plates
XSWN9 BN9 GATESAMPLE VINN VSS sg13_hv_nmos w=62.4u l=0.6u ng=12 $ same as the positive side
XSWN8 BN8 GATESAMPLE VINN VSS sg13_hv_nmos w=31.2u l=0.6u ng=6 $ same as the positive side
XSWN7 BN7 GATESAMPLE VINN VSS sg13_hv_nmos w=15.6u l=0.6u ng=3 $ same as the positive side
XSWN6 BN6 GATESAMPLE VINN VSS sg13_hv_nmos w=7.8u l=0.6u ng=2 $ same as the positive side
XSWN5 BN5 GATESAMPLE VINN VSS sg13_hv_nmos w=3.9u l=0.6u $ same as the positive side
XSWN4 BN4 GATESAMPLE VINN VSS sg13_hv_nmos w=1.95u l=0.6u $ same as the positive side
XSWN3 BN3 GATESAMPLE VINN VSS sg13_hv_nmos w=0.8u l=0.6u $ same as the positive side
XSWN2 BN2 GATESAMPLE VINN VSS sg13_hv_nmos w=0.375u l=0.6u $ same as the positive side
XSWN1 BN1 GATESAMPLE VINN VSS sg13_hv_nmos w=0.15u l=0.77u $ same as the positive side
XSWN0 BN0 GATESAMPLE VINN VSS sg13_hv_nmos w=0.15u l=1.53u $ same as the positive side
XSWNT BNT GATESAMPLE VINN VSS sg13_hv_nmos w=0.15u l=1.53u $ same as the positive side

* Cancel the injection of the larger switches with dummies of one eighth of
* their width on the bottom-plate side. The bottom plates float from the end of
* tracking until the drivers take over, so the injected charge moves the whole
* floating array against its small junction capacitance. Uncancelled, it pulls
* the top plates to -0.45 V and opens the clamp junctions, which loses charge.
* One eighth leaves -0.16 to +0.27 V of shift over the corners.

* Drive the dummies from their own inverter with a high threshold, because the
* complementary shifter output arrives 0.4 ns late and lets the array dip.
XDUMMYN DUMMYGATE GATESAMPLE VSS VSS sg13_hv_nmos w=1u l=0.6u $ weak, for a high threshold
XDUMMYP DUMMYGATE GATESAMPLE VDDHV VDDHV sg13_hv_pmos w=8u l=0.6u ng=2 $ fast rise into the dummy gates

* positive dummies
XDUMP9 BP9 DUMMYGATE BP9 VSS sg13_hv_nmos w=7.8u l=0.6u ng=2 $ one eighth of the switch
XDUMP8 BP8 DUMMYGATE BP8 VSS sg13_hv_nmos w=3.9u l=0.6u $ one eighth of the switch
XDUMP7 BP7 DUMMYGATE BP7 VSS sg13_hv_nmos w=1.95u l=0.6u $ one eighth of the switch
XDUMP6 BP6 DUMMYGATE BP6 VSS sg13_hv_nmos w=0.975u l=0.6u $ one eighth of the switch
XDUMP5 BP5 DUMMYGATE BP5 VSS sg13_hv_nmos w=0.49u l=0.6u $ one eighth of the switch
XDUMP4 BP4 DUMMYGATE BP4 VSS sg13_hv_nmos w=0.245u l=0.6u $ one eighth of the switch
XDUMP3 BP3 DUMMYGATE BP3 VSS sg13_hv_nmos w=0.15u l=0.6u $ minimum width, near one eighth

* negative dummies
XDUMN9 BN9 DUMMYGATE BN9 VSS sg13_hv_nmos w=7.8u l=0.6u ng=2 $ same as the positive side
XDUMN8 BN8 DUMMYGATE BN8 VSS sg13_hv_nmos w=3.9u l=0.6u $ same as the positive side
XDUMN7 BN7 DUMMYGATE BN7 VSS sg13_hv_nmos w=1.95u l=0.6u $ same as the positive side
XDUMN6 BN6 DUMMYGATE BN6 VSS sg13_hv_nmos w=0.975u l=0.6u $ same as the positive side
XDUMN5 BN5 DUMMYGATE BN5 VSS sg13_hv_nmos w=0.49u l=0.6u $ same as the positive side
XDUMN4 BN4 DUMMYGATE BN4 VSS sg13_hv_nmos w=0.245u l=0.6u $ same as the positive side
XDUMN3 BN3 DUMMYGATE BN3 VSS sg13_hv_nmos w=0.15u l=0.6u $ same as the positive side

.ends sampler
