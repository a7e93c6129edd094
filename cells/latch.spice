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
XMT S FIREB VDD VDD sg13_lv_pmos w=6u l=0.13u $ tail switch, strong next to the input pair
XMI1 P INP S VDD sg13_lv_pmos w=6u l=0.4u $ 1.4 mV sigma, about 20 fF on the storage node
XMI2 R INN S VDD sg13_lv_pmos w=6u l=0.4u $ same as XMI1
XMC1 OA OB P VDD sg13_lv_pmos w=3u l=0.25u $ cross-coupled, long enough for 2.5 mV sigma
XMC2 OB OA R VDD sg13_lv_pmos w=3u l=0.25u $ same as XMC1
XMC3 OA OB VSS VSS sg13_lv_nmos w=2u l=0.4u $ cross-coupled, 4.4 mV sigma, acts late
XMC4 OB OA VSS VSS sg13_lv_nmos w=2u l=0.4u $ same as XMC3

* reset low
XMR1 OA FIREB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, resets within a few ns
XMR2 OB FIREB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XMR1
XMR3 P FIREB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ clears the internal nodes too
XMR4 R FIREB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XMR3

* Use NOR gates, because both StrongARM outputs are low in reset and a
* NAND latch would see its forbidden input there.
XMN1 Q OA VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, light load on the StrongARM
XMN2 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum
XMN3 Q QB NQ1 VDD sg13_lv_pmos w=2u l=0.13u $ stacked pair, about equal edges
XMN4 NQ1 OA VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XMN3
XMN5 QB OB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XMN1
XMN6 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XMN2
XMN7 QB Q NQ2 VDD sg13_lv_pmos w=2u l=0.13u $ same as XMN3
XMN8 NQ2 OB VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XMN4

.ends latch
