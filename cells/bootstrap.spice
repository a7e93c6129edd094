* Bootstrapped gate driver
.subckt bootstrap PHI_S VIN GATE DUMMY VB VDD VSS

* Build the HOLD inverter from lv devices, because it sees VDD alone. An hv PMOS at 1.08 V
* raised HOLD about 1 ns after PHI_S fell at the slow corners.
XINVERTERN HOLD PHI_S VSS VSS sg13_lv_nmos w=4u l=0.13u $ drives XOFF, XCUTHOLD and XBOTTOM
XINVERTERP HOLD PHI_S VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 $ HOLD high within 0.3 ns at slow_cold

* Turn XPASS off at the PHI_S edge, so XOFF discharges the gate line and not the boost
* capacitor. XCUT ends the pull on RELEASE once the gate line is down, and XSENSE then
* returns RELEASE to the upper plate, so XRELEASE is off when PHI_S rises again.
XCUT RELEASE GATE CUT VSS sg13_hv_nmos w=4u l=0.6u $ on while the gate line is high
XCUTHOLD CUT HOLD VSS VSS sg13_hv_nmos w=16u l=0.6u ng=2 $ overpowers XKEEP at 1.08 V drive
XSENSE TOP RELEASE VSS rppd w=0.5u l=192u $ 100 kohm, under 30 uA while RELEASE is low
XKEEP RELEASE PASSGATE TOP TOP sg13_hv_pmos w=1u l=0.6u $ ties RELEASE to the upper plate in tracking, so XRELEASE stays off on input steps

* Set the fall of the gate line with XSLOPE rather than with XOFF's drive at VDD, which varies
* several times over the corners. Once the dummy gates are up, XSINK bypasses XSLOPE, so the
* switches turn off as the dummies turn on and the line reaches VSS well within 5 ns.
XOFF SLOPE HOLD VSS VSS sg13_hv_nmos w=72u l=0.6u ng=12 $ small beside XSLOPE except at slow_cold
XSLOPE GATE SLOPE VSS rppd w=2u l=7.2u $ 1 kohm, about 1 ns with the gate line
XSINK GATE DUMMY SLOPE VSS sg13_hv_nmos w=16u l=0.6u ng=2 $ returns through XOFF, so it lets go when PHI_S rises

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
XRELEASE PASSGATE RELEASE TOP TOP sg13_hv_pmos w=12u l=0.6u ng=2 $ turns XPASS off at turn-off, wide to lift its gate and channel charge quickly
XKICK PASSGATE PHI_S BOTTOM VSS sg13_hv_nmos w=16u l=0.6u ng=4 $ overpowers XLIFT at VDD drive
XFOLLOW PASSGATE GATE BOTTOM VSS sg13_hv_nmos w=0.3u l=2u $ holds XPASS on at the top of the input range, weak so XRELEASE wins at turn-off

* input tap
XINPUT BOTTOM GATE VIN VSS sg13_hv_nmos w=36u l=0.6u ng=6 $ lifts the lower plate to VIN

* dummy gate drive, high in hold
XDUMMYN DUMMY GATE VSS VSS sg13_hv_nmos w=2u l=0.6u $ weak, for a high threshold
XDUMMYP DUMMY GATE VB VB sg13_hv_pmos w=24u l=0.6u ng=6 $ brings the dummies up with the switches' turn-off

.ends bootstrap
