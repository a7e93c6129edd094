* StrongARM latch with NOR set-reset latch
.subckt latch INP INN CLK EN Q QB VDD VSS

* clock gate, fires while CLK is low and EN is high
XMG1 CLKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter
XMG2 CLKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u $ about equal edges
XMG3 FIREB CLKB NAND VSS sg13_lv_nmos w=2u l=0.13u $ stacked, drives the tail and reset gates
XMG4 NAND EN VSS VSS sg13_lv_nmos w=2u l=0.13u $ same as XMG3
XMG5 FIREB CLKB VDD VDD sg13_lv_pmos w=2u l=0.13u $ pulls the tail gate high to reset
XMG6 FIREB EN VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XMG5

* StrongARM
XMT S FIREB VDD VDD sg13_lv_pmos w=8u l=0.13u $ tail switch, strong next to the input pair
XMI1 P INP S VDD sg13_lv_pmos w=4u l=0.5u $ small gate load on the storage node, stage two tau 1.1 ns
XMI2 R INN S VDD sg13_lv_pmos w=4u l=0.5u $ same as XMI1
XMC1 OA OB P VDD sg13_lv_pmos w=6u l=0.8u $ large, it reaches the input almost one to one
XMC2 OB OA R VDD sg13_lv_pmos w=6u l=0.8u $ same as XMC1
XMC3 OA OB VSS VSS sg13_lv_nmos w=4u l=1.5u $ large, it reaches the input almost one to one
XMC4 OB OA VSS VSS sg13_lv_nmos w=4u l=1.5u $ same as XMC3

* reset low
XMR1 OA FIREB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, resets within a few ns
XMR2 OB FIREB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XMR1
XMR3 P FIREB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ clears the internal nodes too
XMR4 R FIREB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XMR3

* Buffer both outputs with equal inverters, because the set-reset latch
* loads the two sides differently in each state and the offset would then
* follow the previous decision.
XMB1 OAB OA VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, equal load on both outputs
XMB2 OAB OA VDD VDD sg13_lv_pmos w=1u l=0.13u $ minimum
XMB3 OBB OB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XMB1
XMB4 OBB OB VDD VDD sg13_lv_pmos w=1u l=0.13u $ same as XMB2
XMB5 SETR OAB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ second inverter, restores the polarity
XMB6 SETR OAB VDD VDD sg13_lv_pmos w=1u l=0.13u $ same as XMB5
XMB7 SETS OBB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XMB5
XMB8 SETS OBB VDD VDD sg13_lv_pmos w=1u l=0.13u $ same as XMB6

* Use NOR gates, because both StrongARM outputs are low in reset and a
* NAND latch would see its forbidden input there.
XMN1 Q SETR VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum
XMN2 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum
XMN3 Q QB NQ1 VDD sg13_lv_pmos w=2u l=0.13u $ stacked pair, about equal edges
XMN4 NQ1 SETR VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XMN3
XMN5 QB SETS VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XMN1
XMN6 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XMN2
XMN7 QB Q NQ2 VDD sg13_lv_pmos w=2u l=0.13u $ same as XMN3
XMN8 NQ2 SETS VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XMN4

.ends latch
