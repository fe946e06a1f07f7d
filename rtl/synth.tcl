# Mausel control synthesis

yosys -import

set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set spice $kit/spice/sg13g2_stdcell.spice
set output build/rtl/mausel_ctrl.json

# Collect the cells that the kit SPICE defines
set handle [open $spice r]
set spice_cells [dict create]
foreach line [split [read $handle] "\n"] {
    if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
        dict set spice_cells $name 1
    }
}
close $handle

# Forbid Liberty cells without SPICE
set handle [open $liberty r]
set forbidden {}
foreach {-> name} [regexp -all -inline {\ncell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} [read $handle]] {
    if {![dict exists $spice_cells $name]} {
        lappend forbidden $name
    }
}
close $handle
if {[llength $forbidden] > 0} {
    puts "synth: no SPICE for [join $forbidden { }]"
}

# Keep to drive strength 1 and plain cells
# Scan flops, delay cells and tri-state drivers are kept out because the macro has no use for them.
lappend forbidden *_2 *_4 *_8 *_16 sg13g2_sdf* sg13g2_slgcp* sg13g2_dlygate* \
    sg13g2_ebufn* sg13g2_einvn* sg13g2_sighold sg13g2_antennanp
set dont_use {}
foreach name $forbidden {
    lappend dont_use -dont_use $name
}

# Read the design
read_liberty -lib $liberty
read_verilog -sv rtl/mausel_ctrl.sv
hierarchy -check -top mausel_ctrl

# Synthesise
synth -top mausel_ctrl -flatten

# Map flops and logic
dfflibmap -liberty $liberty {*}$dont_use
opt -purge
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# Check the result
setundef -undriven -zero
check -assert -noinit -mapped
stat -liberty $liberty

# Write the netlist
file mkdir [file dirname $output]
write_json $output
