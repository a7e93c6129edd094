* Top-plate clamps and VCM
.subckt top_clamp TOPP TOPN PHI_TOP REFP REFN VDD VDDHV VSS

* gate level shifter
XSHIFTTOP PHI_TOP GATETOP GATETOPB VDD VDDHV VSS level_shifter

* top-plate clamps
XTOPP TOPP GATETOP vcm VSS sg13_hv_nmos w=24u l=0.6u ng=4 $ about 1 ns of tracking tau at slow_hot
XTOPN TOPN GATETOP vcm VSS sg13_hv_nmos w=24u l=0.6u ng=4 $ same as XTOPP

* Split the divider into equal halves, so vcm stays at the midpoint of REFP and
* REFN at every resistor corner.
XDIVIDERP REFP vcm VSS rppd w=0.5u l=240u $ 125 kohm, 4 uA from the reference
XDIVIDERN vcm REFN VSS rppd w=0.5u l=240u $ same as XDIVIDERP

* vcm decoupling
XDECOUPLE vcm VSS cap_cmim w=113u l=113u $ 19.2 pF, so a common-mode step moves VCM and the clamp resistance half as much

.ends top_clamp
