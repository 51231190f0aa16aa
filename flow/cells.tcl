# ------------------------------------------------------------------
# cells.tcl  routed sequencer as a deck of kit cells
# ------------------------------------------------------------------

set masters $::env(FLOW_HOME)/platforms/ihp-sg13g2/cdl/sg13g2_stdcell.cdl
set out     $::env(SEQ_CELLS)
set ports   $::env(SEQ_PORTS)

read_db $::env(SEQ_ODB)

# netlist with fillers
# The kit's fillers hold no device, but they are written so that any
# physical-only cell that leaks is counted in the sleep figure.
set cdl [file rootname $out].cdl
write_cdl -include_fillers -masters $masters $cdl

set handle [open $cdl]
set text [read $handle]
close $handle

# write_cdl puts the ports in an order of its own, so the wrapper passes
# each one on by name
if {![regexp -nocase {\n\.subckt urbeam_seq ([^\n]*(?:\n\+[^\n]*)*)} $text -> header]} {
    error "no urbeam_seq subcircuit in $cdl"
}
set found [string tolower [lsearch -all -inline -not -exact [split [string map {"\n+" " "} $header]] {}]]
if {[lsort $found] ne [lsort $ports]} {
    error "urbeam_seq in $cdl has ports {$found}, want {$ports}"
}

# cycle counts the netlist was made with
# The flow synthesises the sequencer with its default parameters, which
# are passed on so that a bench checks the same numbers.
set handle [open $::env(SEQ_RTL)]
set rtl [read $handle]
close $handle
set cycles [regexp -all -inline {parameter\s+int\s+(\w+_CYCLES)\s*=\s*(\d+)} $rtl]
if {[llength $cycles] != 9} {
    error "want three *_CYCLES parameters in $::env(SEQ_RTL), found [expr {[llength $cycles] / 3}]"
}

set handle [open $out w]
puts $handle "* urbeam_seq_cells: routed sequencer in kit cells"
puts $handle "* Written by flow/cells.tcl from the flow's routed database; do not edit."
puts $handle ""
foreach {match name value} $cycles {
    puts $handle ".param seq_[string tolower $name] = $value"
}
puts $handle ""
puts $handle [string trim $text]
puts $handle ""
puts $handle ".subckt urbeam_seq_cells $ports"
puts $handle "Xseq $found urbeam_seq"
puts $handle ".ends urbeam_seq_cells"
close $handle
