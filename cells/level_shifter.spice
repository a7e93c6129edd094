* Level shifter
.subckt level_shifter IN OUT OUTB VDD VDDHV VSS

* input inverter
XMNI INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ drives one input device only
XMPI INB IN VDD VDD sg13_lv_pmos w=1u l=0.13u $ about equal rise and fall

* Cascode each pull-down with an hv NMOS whose gate sits on VDD. A bare hv
* pull-down couples the input edge through its large overlap into the core
* node and kicks it 0.5 V beyond the rails, which puts more than VDDHV on the
* hv gates. The pull-downs are sized to win against the cross-coupled PMOS at
* slow NMOS, fast PMOS, 1.08 V and -40 C, and still flip at 0.9 V there.
XMIP CASCODEX IN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ input device, strong against the PMOS
XMCP NODEX VDD CASCODEX VSS sg13_hv_nmos w=12u l=0.6u ng=4 $ cascode, sets the pull-down at VDD gate drive
XMIN CASCODEY INB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ same as XMIP
XMCN NODEY VDD CASCODEY VSS sg13_hv_nmos w=12u l=0.6u ng=4 $ same as XMCP

* cross-coupled pair
XMPP NODEX NODEY VDDHV VDDHV sg13_hv_pmos w=0.4u l=1u $ weak, so the pull-downs win
XMPN NODEY NODEX VDDHV VDDHV sg13_hv_pmos w=0.4u l=1u $ same as XMPP

* Skew the first inverters toward a low threshold, because the core rises
* slowly through the weak PMOS and falls fast.
XNAP OUTBUF NODEY VSS VSS sg13_hv_nmos w=1.5u l=0.6u $ low threshold, light load on the core
XPAP OUTBUF NODEY VDDHV VDDHV sg13_hv_pmos w=1u l=0.6u $ low threshold, light load on the core
XNAN OUTBBUF NODEX VSS VSS sg13_hv_nmos w=1.5u l=0.6u $ same as XNAP
XPAN OUTBBUF NODEX VDDHV VDDHV sg13_hv_pmos w=1u l=0.6u $ same as XPAP

* output inverters
XNBP OUT OUTBUF VSS VSS sg13_hv_nmos w=6u l=0.6u ng=2 $ drives the top-plate clamp gates, about 0.15 pF
XPBP OUT OUTBUF VDDHV VDDHV sg13_hv_pmos w=12u l=0.6u ng=4 $ twice the NMOS for equal edges
XNBN OUTB OUTBBUF VSS VSS sg13_hv_nmos w=6u l=0.6u ng=2 $ matches OUT for symmetric core load
XPBN OUTB OUTBBUF VDDHV VDDHV sg13_hv_pmos w=12u l=0.6u ng=4 $ matches OUT

.ends level_shifter
