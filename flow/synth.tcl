# SAR control synthesis

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set build $root/build/logic
set dont_use {-dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1 -dont_use sg13g2_sighold -dont_use sg13g2_dfrbp_2}
file mkdir $build

# Read cells and design
yosys read_liberty -lib $liberty
yosys read_slang $root/rtl/sar_control.sv --top sar_control
yosys hierarchy -check -top sar_control
yosys synth -top sar_control -flatten

# Map registers and logic
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean -purge

# Tie constants and buffer port aliases
# An output driven by the same net as another port gets its own buffer, so the SPICE subcircuit has distinct port nodes.
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean

# Check and write
yosys check -assert -noinit
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr $build/sar_control_gates.v
