* Top-plate clamps and VCM
.subckt top_clamp TOPP TOPN PHI_TOP REFP REFN VDD VDDHV VSS

* gate level shifter
XSHIFTTOP PHI_TOP GATETOP GATETOPB VDD VDDHV VSS level_shifter

* top-plate clamps
XTOPP TOPP GATETOP vcm VSS sg13_hv_nmos w=24u l=0.6u ng=4 $ about 1 ns of tracking tau at slow_hot
XTOPN TOPN GATETOP vcm VSS sg13_hv_nmos w=24u l=0.6u ng=4 $ same as XTOPP

* Set vcm 4 mV above the midpoint of REFP and REFN with halves of one resistor type,
* so the offset holds at every resistor corner. It centres the comparator common mode,
* which the clamps' turn-off charge leaves about 10 mV below vcm.
XDIVIDERP REFP vcm VSS rppd w=0.5u l=476u $ 242 kohm at tt, 2 uA from the reference, slow enough to keep a common-mode step's kick through the conversions that follow
XDIVIDERN vcm REFN VSS rppd w=0.5u l=484u $ 246 kohm, vcm 0.5542 V

* vcm decoupling
XDECOUPLE vcm VSS cap_cmim w=138.6u l=138.6u $ 28.8 pF, so a common-mode step moves vcm, and the clamp resistance with it, by 16 mV
.ends top_clamp
