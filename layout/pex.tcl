# Magic extraction of a flattened layout whose spirals are cut at their midpoints.
# Run from the project's root as: CELL=name magic -dnull -noconsole -rcfile $MAGICRC layout/pex.tcl
# It reads build/pex/CELL/cut.gds and writes magic.spice and flat.ext beside it. With
# PART=alone_L1 it reads alone_L1.gds instead, one spiral by itself, and writes
# alone_L1.spice and alone_L1.ext.
set cell $env(CELL)
if {[info exists env(PART)]} {
    set part $env(PART)
    set source $part.gds
    set netlist $part.spice
} else {
    set part flat
    set source cut.gds
    set netlist magic.spice
}

# any failed step stops the script with exit code 1
if {[catch {
    crashbackups stop
    drc off
    cd build/pex/$cell
    gds read $source
    load $part
    select top cell
    expand
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $netlist
} problem]} {
    puts stderr "pex.tcl: $problem"
    exit 1
}
quit -noprompt
