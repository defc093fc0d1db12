# usage: yosys -c rtl/gates.tcl -- OUTPUT
yosys -import

set output [lindex $argv 0]
set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $library/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set avoid {-dont_use *lpflow* -dont_use *probe*}

# synthesis
read_slang rtl/fervane_ctrl.sv --top fervane_ctrl
synth -top fervane_ctrl -flatten
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean -purge
tee -q -o [file rootname $output].stat stat -liberty $liberty
write_verilog -noattr [file rootname $output].v

# The kit's subcircuits take their pins in their own order (inputs, VGND VNB VPB VPWR,
# outputs), and write_spice connects by position, so every cell is declared in that order.
set stubs ""
set netlist [open $library/spice/sky130_fd_sc_hd.spice]
while {[gets $netlist line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)$} $line -> cell pins]} {
        set pins [regexp -all -inline {\S+} $pins]
        append stubs "module $cell ([join $pins {, }]);\n"
        foreach pin $pins { append stubs "    inout $pin;\n" }
        append stubs "endmodule\n"
    }
}
close $netlist
set stub_file [file rootname $output].cells.v
set handle [open $stub_file w]
puts -nonewline $handle $stubs
close $handle
read_verilog -lib $stub_file

# every cell on the switched rail, which becomes two ports of the subcircuit
yosys cd fervane_ctrl
add -input vddl 1
add -input vssa 1
foreach cell [tee -q -s result.string select -list t:sky130_fd_sc_hd__*] {
    set name [lindex [split $cell /] end]
    connect -port $name VPWR vddl
    connect -port $name VPB vddl
    connect -port $name VGND vssa
    connect -port $name VNB vssa
}
yosys cd ..

setattr -mod -unset top fervane_ctrl
write_spice -big_endian -pos vddl -neg vssa $output
