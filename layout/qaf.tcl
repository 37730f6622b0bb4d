# Magic script for the qaf block, drawn from the floorplan that boa_phase.qaf.plan_file writes
# as Tcl: rppd and cap_cmim from the kit's generators, the two spirals from their KLayout
# PCells, every wire, via stack, guard ring strap and pin as the floorplan gives them.
# Run from the project's root as: magic -dnull -noconsole -rcfile $MAGICRC layout/qaf.tcl

set cell qaf
set plan_file build/gds/qaf_plan.tcl
set mag_dir build/mag
set gds_file build/gds/${cell}_magic.gds

proc fail {message} {
    puts stderr "qaf.tcl: $message"
    exit 1
}

# the floorplan places devices KLayout's way, and only ever as they are or mirrored at the y axis
proc orientation {device} {
    set rotation [dict get $device rotation]
    set mirror [dict get $device mirror]
    if {$rotation == 0 && !$mirror} {
        return ""
    }
    if {$rotation == 180 && $mirror} {
        return h
    }
    error "no Magic orientation for rotation $rotation with mirror $mirror"
}

# magic::gencell only prints a failed check or draw and carries on, so the kit's
# check and draw are called here and a changed size stops the script
proc generate {kind instance device args} {
    global cell
    set parameters [magic::gencell_defaults $kind sg13g2 $args]
    set checked [sg13g2::${kind}_check $parameters]
    foreach key [dict keys $args] {
        if {[dict get $checked $key] != [dict get $args $key]} {
            error "$kind $instance: $key [dict get $args $key] was changed to [dict get $checked $key]"
        }
    }
    set name ${cell}_$instance
    if {[cellname list exists $name] != 0} {
        error "cell $name exists already"
    }
    cellname create $name
    pushstack $name
    set failed [catch {sg13g2::${kind}_draw $checked} message]
    property library sg13g2
    property gencell $kind
    property parameters $checked
    popstack
    if {$failed} {
        error "$kind draw: $message"
    }
    place_cell $name $instance $device
    return $name
}

proc place_cell {name instance device} {
    set x [dict get $device x]
    set y [dict get $device y]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $name {*}[orientation $device] child 0 0 parent ${x}um ${y}um
    identify $instance
    if {[instance list celldef $instance] != $name} {
        error "no instance $instance of $name"
    }
}

proc rectangle {layer box} {
    lassign $box left bottom right top
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# a wire's polygon: a box where every edge runs along an axis, else Magic's polygon
proc shape {layer points} {
    set xs {}
    set ys {}
    foreach {x y} $points {
        lappend xs $x
        lappend ys $y
    }
    set count [llength $xs]
    set manhattan 1
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        if {[lindex $xs $i] != [lindex $xs $j] && [lindex $ys $i] != [lindex $ys $j]} {
            set manhattan 0
        }
    }
    if {$manhattan} {
        rectangle $layer [list [::tcl::mathfunc::min {*}$xs] [::tcl::mathfunc::min {*}$ys] \
                              [::tcl::mathfunc::max {*}$xs] [::tcl::mathfunc::max {*}$ys]]
    } else {
        set corners {}
        foreach {x y} $points {
            lappend corners ${x}um ${y}um
        }
        polygon $layer {*}$corners
    }
}

# the pin rectangles that layout/spiral_pcell.py writes, read apart from the plan's own pins
proc lead_pins {path} {
    source $path
    return [array get pin]
}

# a spiral's PCell pins must lie under the floorplan's wire ends at its LA and LB
proc check_leads {name device pins} {
    global terminal wire_width
    set x [dict get $device x]
    set y [dict get $device y]
    set sign [expr {[orientation $device] eq "h" ? -1 : 1}]
    set half [expr {$wire_width / 2.0}]
    foreach lead {LA LB} {
        lassign [dict get $pins $lead] metal left bottom right top
        set ends [lsort -real [list [expr {$x + $sign * $left}] [expr {$x + $sign * $right}]]]
        set end $terminal($name.$lead)
        set tx [dict get $end x]
        # the narrower of the pin and the wire end lies within the wider (a spiral narrower than
        # the wire has a lead narrower than it)
        set overlap [expr {min([lindex $ends 1], $tx + $half) - max([lindex $ends 0], $tx - $half)}]
        set narrower [expr {min([lindex $ends 1] - [lindex $ends 0], 2 * $half)}]
        if {$metal ne [dict get $end layer] || abs($y + $bottom - [dict get $end y]) > 1e-6
                || $overlap < $narrower - 1e-6} {
            error "$name.$lead: the PCell's pin $metal $ends at [expr {$y + $bottom}] is not under the wire at $tx"
        }
    }
}

foreach old [glob -nocomplain $gds_file $mag_dir/${cell}.mag $mag_dir/${cell}_*.mag] {
    file delete $old
}
file mkdir $mag_dir build/gds

if {[catch {
    source $plan_file
    units microns

    # spirals: the kit's PCells as KLayout wrote them
    gds readonly true
    gds rescale false
    set spirals {}
    foreach name $devices {
        set entry $device($name)
        if {[dict get $entry kind] eq "inductor2"} {
            set pcell ${cell}_${name}_pcell
            gds read build/gds/${pcell}.gds
            if {[cellname list exists $pcell] == 0} {
                error "build/gds/${pcell}.gds holds no cell $pcell"
            }
            check_leads $name $entry [lead_pins build/gds/${pcell}_pins.tcl]
            lappend spirals [list $pcell $name $entry]
        }
    }

    load $cell -silent
    select top cell
    if {[llength [lindex [what -list] 0]] != 0 || [instance list children] != ""} {
        error "cell $cell is not empty at the start"
    }
    foreach spiral $spirals {
        place_cell {*}$spiral
    }

    # rppd and cap_cmim: the floorplan's sizes, rppd with a guard ring and no bar
    set generated {}
    foreach name $devices {
        set entry $device($name)
        switch [dict get $entry kind] {
            rppd {
                lappend generated [generate rppd $name $entry w [dict get $entry w] l [dict get $entry l] \
                                       bar 0 guard 1]
            }
            cap_cmim {
                lappend generated [generate cap_cmim $name $entry w [dict get $entry w] \
                                       l [dict get $entry l] guard 0]
            }
        }
    }

    # wires, then the via stacks and the strap on them
    foreach name $wires {
        set layer [dict get $wire($name) layer]
        foreach points [dict get $wire($name) shapes] {
            shape $layer $points
        }
    }
    foreach box $strap {
        rectangle metal1 $box
    }
    foreach node $stacks {
        foreach item [dict get $stack($node) shapes] {
            rectangle [lindex $item 0] [lrange $item 1 end]
        }
    }

    # pins in the schematic's order, labelled on their metal
    foreach name $pins {
        rectangle [dict get $pin($name) layer] [dict get $pin($name) box]
        label $name c [dict get $pin($name) layer]
    }
    select top cell
    port makeall
    set index 0
    foreach name $pins {
        incr index
        if {[port $name index] != $index} {
            error "port $name is not number $index"
        }
    }
} message]} {
    fail $message
}

# the cell and its generated devices, then the GDS
if {[catch {
    cd $mag_dir
    writeall force {*}$generated
    save $cell
    cd ../..
    gds write $gds_file
} message]} {
    fail $message
}
foreach output [list $mag_dir/$cell.mag $gds_file] {
    if {![file exists $output]} {
        fail "$output was not written"
    }
}
quit -noprompt
