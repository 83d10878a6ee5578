# Ring netlist with merged fingers, run by make layout in build/ring-merged

crashbackups stop
drc off
locking disable
addpath [file normalize ../layout]

# We flatten first because Magic merges parallel devices only within one cell.
# The flat copy is renamed ring so that the subcircuit keeps its name.
load ring
select top cell
expand
flatten ring_flat
load ring_flat
cellname delete ring
cellname rename ring_flat ring
load ring
select top cell

# capacitance only, as signoff extracts the ring
extract no resistance
extract do local
extract all

# ext2spice lvs resets the other options, so it comes first
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice merge aggressive
ext2spice cthresh 0
ext2spice -o ring.tmp.spice

# nets that only capacitors touch
proc floating_nets {lines} {
    set wired {}
    set capacitive {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            lappend wired {*}[lrange $fields 2 end]
        } elseif {[string index $first 0] eq "c"} {
            lappend capacitive {*}[lrange $fields 1 2]
        } elseif {[string index $first 0] in {x m r d}} {
            foreach field [lrange $fields 1 end] {
                if {[string match *=* $field]} break
                lappend wired $field
            }
        }
    }
    lsort -unique [lmap net $capacitive {if {$net in $wired} continue; set net}]
}

# netlist as written
set file [open ring.tmp.spice]
set lines [split [string trimright [read $file]] \n]
close $file

# The wiring and the devices' own capacitance come from the layout, so we switch
# off the kit's pre-layout estimate on every MOS, as signoff does for its extraction.
# Without it the ring runs about 5% slow.
set lines [lmap line $lines {
    if {[regexp {^X\S* .* sg13_(lv|hv)_[np]mos } $line]} {append line " pre_layout=0"}
    set line
}]

# Magic writes the capacitors in another order on every run, and the order moves
# ngspice's rounding enough to change the loop bench's figures, so the capacitor
# lines are sorted on their nets and values and renumbered. The devices come out
# in the same order every time, and their order deals the mismatch samples' draws,
# so they stay as written.
set places [lsearch -all -regexp $lines {^C\d}]
set sorted [lsort [lmap place $places {
    set fields [lrange [regexp -all -inline {\S+} [lindex $lines $place]] 1 end]
    join [list {*}[lsort [lrange $fields 0 1]] {*}[lrange $fields 2 end]] " "
}]]
foreach place $places line $sorted count [lsearch -all $sorted *] {
    lset lines $place "C$count $line"
}

# The rppd resistors leave ten pieces of ppolyres that connect to nothing.
# We tie each to vss through 1e15 ohm, as signoff does in its own extraction,
# because ngspice finds no operating point with them floating.
set ties {}
foreach net [floating_nets $lines] {
    lappend ties "Rfloat[llength $ties] $net vss 1e15"
}
set end [lsearch -regexp $lines {^\.ends}]
if {$end < 0} {error "no .ends in the extracted netlist"}
set file [open ring.tmp.spice w]
puts $file [join [linsert $lines $end {*}$ties] \n]
close $file
puts "ring: [llength $ties] floating nets tied to vss"

file rename -force ring.tmp.spice ring.spice
quit -noprompt
