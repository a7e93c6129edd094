* VB regulator
.subckt vb_regulator VB REFP VDDHV VDD VSS

* bias
XBIASDIODE bias bias VDDHV VDDHV sg13_hv_pmos w=1u l=4u $ long, so the mirror holds over VDDHV
XBIASR bias VSS VSS rhigh w=0.5u l=2000u $ 6 Mohm, about 0.4 uA at VDDHV 3.3 V

* error amplifier
XTAIL tail bias VDDHV VDDHV sg13_hv_pmos w=1u l=4u $ copies the bias current 1:1
XINREF mirror REFP tail tail sg13_hv_pmos w=4u l=2u $ weak inversion at 0.2 uA for gm per current
XINFB error feedback tail tail sg13_hv_pmos w=4u l=2u $ same as XINREF
XMIRROR mirror mirror VSS VSS sg13_hv_nmos w=1u l=4u $ long for output resistance
XMIRROROUT error mirror VSS VSS sg13_hv_nmos w=1u l=4u $ same as XMIRROR

* compensation
XZERO error zero VSS rhigh w=0.5u l=640u $ 1.9 Mohm, sets the loop zero and mid-band gain
XCOMPENSATE zero VSS cap_cmim w=28u l=28u $ 1.2 pF, zero near a quarter of the crossover

* pass stage
XDRIVE stack error source VSS sg13_hv_nmos w=10u l=1u $ wide, to pass several uA with the amplifier output low
XSTACK stack stack drive drive sg13_hv_pmos w=1u l=1u $ second diode, keeps XDRIVE under 3 V drain-source at VDDHV 3.6 V
XSOURCE source VSS VSS rhigh w=0.5u l=34u $ 100 kohm of degeneration, steadies the stage gain over load
XPASSDIODE drive drive VDDHV VDDHV sg13_hv_pmos w=1u l=1u $ low impedance at the pass gate
XPASS VB drive VDDHV VDDHV sg13_hv_pmos w=8u l=1u ng=2 $ eight times the diode

* start-up
XSTART drive VDD VB VSS sg13_hv_nmos w=1u l=1u $ conducts only while VB is below VDD less a threshold

* feedback divider, eleven like units
XUPPER1 VB upper1 VSS rhigh w=0.5u l=59u $ unit of 175 kohm, 1 uA in the divider
XUPPER2 upper1 upper2 VSS rhigh w=0.5u l=59u $ unit
XUPPER3 upper2 upper3 VSS rhigh w=0.5u l=59u $ unit
XUPPER4 upper3 upper4 VSS rhigh w=0.5u l=59u $ unit
XUPPER5 upper4 feedback VSS rhigh w=0.5u l=59u $ unit, five above the tap
XLOWER1 feedback lower1 VSS rhigh w=0.5u l=59u $ unit
XLOWER2 lower1 lower2 VSS rhigh w=0.5u l=59u $ unit
XLOWER3 lower2 lower3 VSS rhigh w=0.5u l=59u $ unit
XLOWER4 lower3 lower4 VSS rhigh w=0.5u l=59u $ unit
XLOWER5 lower4 lower5 VSS rhigh w=0.5u l=59u $ unit
XLOWER6 lower5 VSS VSS rhigh w=0.5u l=59u $ unit, six below the tap for VB = 11/6 REFP = 1.925 V
XSPEEDUP VB feedback cap_cmim w=11.5u l=11.5u $ 0.2 pF across the upper units, cancels the pole at the tap

* output capacitor
XOUTPUT VB VSS cap_cmim w=115u l=115u $ 20 pF, holds the boost ripple near 90 mV peak to peak

.ends vb_regulator
