# Netlist of a leaf with an isolbox: Magic's flat extraction, plus the isolbox that Magic cannot see.
# Run by make in build/layout with CELL set.

set cell $env(CELL)
drc off
load $cell -silent
select top cell
units microns

# Isolbox size: the leaf's only n-well is its ring, and the box is the cell's after 'select top cell'
select area nwell
set ring [select bbox]
set length [format %.3f [expr {[lindex $ring 2] - [lindex $ring 0]}]]
set width [format %.3f [expr {[lindex $ring 3] - [lindex $ring 1]}]]
select clear
select area dnwell
set tub [select bbox]
select clear

# A flat copy is extracted, so that each transistor's body is the p-well net and not its subcell's.
flatten ${cell}_flat
load ${cell}_flat
extract all
ext2spice hierarchy off
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o $cell.magic.spice

set source [open $cell.magic.spice r]
set netlist [read $source]
close $source
regsub -all -line "${cell}_flat" $netlist $cell netlist
if {![regexp -line {^\.subckt \S+ (.*)$} $netlist -> ports]} {
    puts "$cell: no .subckt line in $cell.magic.spice"
    exit 1
}

# Isolbox terminals: the nets of the p-well tap, the n-ring's tie and the substrate, as the extraction names them
proc net_of {type area} {
    select clear
    box values {*}[lmap corner $area {format %.3fum $corner}]
    select area $type
    set nets [lsort -unique [getnode]]
    select clear
    return $nets
}
set source [open ${cell}_flat.ext r]
set substrate [regexp -inline -line {^substrate "([^"]+)"} [read $source]]
close $source
set terminals [list \
    p-well [net_of psc $tub] \
    n-well [net_of nsc $ring] \
    bulk [lrange $substrate 1 1]]

# A terminal on no port floats on silicon while the netlist still simulates, so we stop here.
set nets [list]
foreach {terminal net} $terminals {
    if {[llength $net] != 1} {
        puts "$cell: the isolbox's $terminal is on [llength $net] nets in the extraction ($net)"
        exit 1
    }
    if {$net ni $ports} {
        puts "$cell: the isolbox's $terminal is on $net, which is connected to no port"
        exit 1
    }
    lappend nets $net
}
set isolbox "XD1 $nets isolbox l=${length}u w=${width}u"

# signoff gives the MOS of its own extractions pre_layout = 0 (the kit's default is 1) and leaves a
# supplied netlist as it is, so we set it here to simulate on the same basis.
regsub -all -line {^(X\S*( \S+){4} sg13_[lh]v_[np]mos .*)$} $netlist {\1 pre_layout=0} netlist

# Nodes with capacitors only (resistor bodies) leave the matrix singular at DC: tie each
# to ground through 1e15 ohm.
set device_nodes [dict create]
set capacitor_nodes [list]
foreach line [split $netlist "\n"] {
    set fields [regexp -all -inline {\S+} $line]
    switch -glob -- [lindex $fields 0] {
        C* { lappend capacitor_nodes {*}[lrange $fields 1 2] }
        X* {
            set nodes [list]
            foreach field [lrange $fields 1 end] {
                if {[string first = $field] >= 0} break
                lappend nodes $field
            }
            foreach node [lrange $nodes 0 end-1] { dict set device_nodes $node 1 }
        }
    }
}
set ties [list $isolbox]
foreach node [lsort -unique $capacitor_nodes] {
    if {$node ne "0" && ![dict exists $device_nodes $node]} {
        lappend ties "Rfloat[llength $ties] $node 0 1e15"
    }
}
regsub -line {^\.ends} $netlist "[join $ties "\n"]\n.ends" netlist
set target [open $cell.extracted.spice w]
puts -nonewline $target $netlist
close $target
puts "$cell: $isolbox"
quit -noprompt
