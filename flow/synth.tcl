yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output [lindex $argv 0]

read_liberty -lib $liberty
read_slang rtl/ctrl.sv --top ctrl
hierarchy -check -top ctrl
synth -top ctrl -flatten

dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# constants become tie cells and every remaining alias a buffer, so that each net has one cell driver
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output

# same cells under another name, to simulate beside the rtl
if {[llength $argv] > 1} {
    yosys rename ctrl ctrl_cells
    write_verilog -noattr -noexpr -nohex -nodec [lindex $argv 1]
}
