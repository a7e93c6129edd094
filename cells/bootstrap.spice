* Bootstrapped gate driver
.subckt bootstrap PHI_S VIN GATE DUMMY VB VDD VSS

* hold phase at VDD
XINVERTERN HOLD PHI_S VSS VSS sg13_hv_nmos w=12u l=0.6u ng=2 $ drives XOFF and XBOTTOM
XINVERTERP HOLD PHI_S VDD VDD sg13_hv_pmos w=36u l=0.6u ng=6 $ hv PMOS is weak at 1.08 V

* gate line release
XOFF GATE HOLD VSS VSS sg13_hv_nmos w=72u l=0.6u ng=12 $ outruns XPASS at turn-off, so little boost charge is lost

* Ground the lower plate only once the gate line is down (DUMMY high), so the input
* tap is off by then and the input is never shorted to VSS.
XBOTTOM BOTTOM HOLD LOWER VSS sg13_hv_nmos w=8u l=0.6u $ lets go at once when PHI_S rises
XLOWER LOWER DUMMY VSS VSS sg13_hv_nmos w=8u l=0.6u $ closes after the gate line falls
XCHARGE VB GATE TOP TOP sg13_hv_pmos w=8u l=0.6u $ recharges the upper plate from VB in hold

* boost capacitor
XBOOST TOP BOTTOM cap_cmim w=70.7u l=70.7u $ 7.5 pF, over ten times the gate line and the nodes here

* Drive the gate of XPASS from the lower plate in tracking, so XPASS sees VB and never
* VIN + VB across its gate. XLIFT holds it at VB in hold, so that XPASS cannot stay on
* and drain the boost capacitor into XOFF if the upper plate has sagged.
XPASS GATE PASSGATE TOP TOP sg13_hv_pmos w=20u l=0.6u ng=4 $ carries the boost charge onto the gate line
XLIFT PASSGATE GATE VB TOP sg13_hv_pmos w=1u l=0.6u $ holds XPASS off in hold, whatever the upper plate
XRELEASE PASSGATE GATE TOP TOP sg13_hv_pmos w=1.5u l=0.6u $ turns XPASS off at turn-off
XKICK PASSGATE PHI_S BOTTOM VSS sg13_hv_nmos w=16u l=0.6u ng=4 $ overpowers XLIFT and XRELEASE at VDD drive
XFOLLOW PASSGATE GATE BOTTOM VSS sg13_hv_nmos w=0.3u l=2u $ holds XPASS on at the top of the input range, weak so XRELEASE wins at turn-off

* input tap
XINPUT BOTTOM GATE VIN VSS sg13_hv_nmos w=36u l=0.6u ng=6 $ lifts the lower plate to VIN

* dummy gate drive, high in hold
XDUMMYN DUMMY GATE VSS VSS sg13_hv_nmos w=2u l=0.6u $ weak, for a high threshold
XDUMMYP DUMMY GATE VB VB sg13_hv_pmos w=16u l=0.6u ng=4 $ fast rise into the dummy gates

.ends bootstrap
