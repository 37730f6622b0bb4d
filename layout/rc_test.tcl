# Test cell with one rppd and one cap_cmim from the kit's Magic generators

set cell rc_test
set mag_dir build/mag
set gds_file build/gds/${cell}_magic.gds

proc fail {message} {
    puts stderr "rc_test.tcl: $message"
    exit 1
}

# magic::gencell only prints a failed check or draw and carries on, so the
# kit's check and draw are called here and a clamped size stops the script.
proc generate {device instance x y args} {
    set parameters [magic::gencell_defaults $device sg13g2 $args]
    set checked [sg13g2::${device}_check $parameters]
    foreach key [dict keys $args] {
        if {[dict get $checked $key] != [dict get $args $key]} {
            error "$device $key [dict get $args $key] was changed to [dict get $checked $key]"
        }
    }
    set name rc_test_$instance
    if {[cellname list exists $name] != 0} {
        error "cell $name exists already"
    }
    cellname create $name
    pushstack $name
    set failed [catch {sg13g2::${device}_draw $checked} message]
    property library sg13g2
    property gencell $device
    property parameters $checked
    popstack
    if {$failed} {
        error "$device draw: $message"
    }
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $name child 0 0 parent ${x}um ${y}um
    identify $instance
    if {[instance list celldef $instance] != $name} {
        error "$device: no instance $instance of $name"
    }
}

# one layer, labelled as a port when named
proc rectangle {layer left bottom right top {port ""}} {
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
    if {$port != ""} {
        label $port c $layer
    }
}

foreach old [list $gds_file $mag_dir/$cell.mag $mag_dir/rc_test_xr1.mag $mag_dir/rc_test_xc1.mag] {
    file delete $old
}
file mkdir $mag_dir build/gds

if {[catch {
    units microns
    load $cell -silent
    select top cell
    if {[llength [lindex [what -list] 0]] != 0 || [instance list children] != ""} {
        error "cell $cell is not empty at the start"
    }

    # devices
    # The rppd's p+ guard ring is the cell's only substrate tie.
    generate rppd xr1 0 0 w 6 l 2 bar 0 guard 1
    set cap_x 11.5
    generate cap_cmim xc1 $cap_x 0 w 10 l 10 guard 0

    # resistor ports
    # The heads' Metal2 runs from y = 1.055 to 1.425 (mirrored below), so the
    # pads sit on Metal2 just outside the guard ring's Metal1.
    rectangle metal2 -0.5  1.1 0.5  3.6
    rectangle metal2 -0.5  2.6 0.5  3.6 r_a
    rectangle metal2 -0.5 -3.6 0.5 -1.1
    rectangle metal2 -0.5 -3.6 0.5 -2.6 r_b

    # capacitor ports
    # The TopMetal1 plate reaches 4.8 um from the cap's centre, the Metal5 plate 5.6 um.
    rectangle metal6 [expr {$cap_x - 1}] 4.0 [expr {$cap_x + 1}] 7.6
    rectangle metal6 [expr {$cap_x - 1}] 5.6 [expr {$cap_x + 1}] 7.6 c_top
    rectangle metal5 [expr {$cap_x + 5.0}] -1 [expr {$cap_x + 7.6}] 1
    rectangle metal5 [expr {$cap_x + 5.6}] -1 [expr {$cap_x + 7.6}] 1 c_bot

    # substrate port on the guard ring
    rectangle metal1 -5.0 -0.5 -3.5 0.5
    rectangle metal1 -5.0 -0.5 -4.0 0.5 vss

    # ports in the schematic's order
    select top cell
    port makeall
    set index 0
    foreach name {r_a r_b c_top c_bot vss} {
        incr index
        if {[port $name index] != $index} {
            error "port $name is not number $index"
        }
    }
} message]} {
    fail $message
}

# write the cell and its devices, then the GDS
if {[catch {
    cd $mag_dir
    writeall force rc_test_xr1 rc_test_xc1
    save $cell
    cd ../..
    gds write $gds_file
} message]} {
    fail $message
}
foreach output [list $mag_dir/$cell.mag $mag_dir/rc_test_xr1.mag $mag_dir/rc_test_xc1.mag $gds_file] {
    if {![file exists $output]} {
        fail "$output was not written"
    }
}
quit -noprompt
