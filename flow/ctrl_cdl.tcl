set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set output $::env(CTRL_CDL)

read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog $::env(CTRL_NETLIST)
link_design ctrl

# cell supplies on the subcircuit's own supply nets
add_global_connection -net vdd -pin_pattern {^VDD$} -power
add_global_connection -net vss -pin_pattern {^VSS$} -ground
global_connect

write_cdl -masters $kit/cdl/sg13g2_stdcell.cdl $output.unordered

# write_cdl sorts the ports and leaves the supplies out, so the header is rewritten in the
# top level's order once it is known to name the same ports
set order {clk en pon amp_ok bias_en release vdd vss}
set input [open $output.unordered]
set lines [split [read $input] \n]
close $input
set headers [lsearch -all -regexp $lines {^\.SUBCKT ctrl }]
if {[llength $headers] != 1} {
    puts stderr "no single .SUBCKT ctrl in $output.unordered"
    exit 1
}
set header [lindex $headers 0]
set ports [concat [lrange [lindex $lines $header] 2 end] vdd vss]
if {[lsort $ports] ne [lsort $order]} {
    puts stderr "ports $ports are not $order"
    exit 1
}
set result [open $output w]
puts -nonewline $result [join [lreplace $lines $header $header ".SUBCKT ctrl $order"] \n]
close $result
file delete $output.unordered
