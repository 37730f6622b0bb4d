# Magic script for a one-spiral test cell: the kit's KLayout PCell, read as it is,
# with the ports labelled on the metal of its own pins and a
# substrate tie for vss outside the keep-out ring.
# Run from the project's root as: CELL=name magic -dnull -noconsole -rcfile $MAGICRC layout/spiral.tcl
set cell $env(CELL)

# any failed step stops the script with exit code 1
if {[catch {
    source build/gds/${cell}_pcell_pins.tcl

    gds readonly true
    gds rescale false
    gds read build/gds/${cell}_pcell.gds

    # place the PCell with its own origin at the origin
    load ${cell}_pcell
    select top cell
    set bbox [box values]
    load $cell -silent
    box values [lindex $bbox 0] [lindex $bbox 1] [lindex $bbox 0] [lindex $bbox 1]
    getcell ${cell}_pcell

    # ports on the PCell's own pin rectangles, in their metal
    foreach name {LA LB} {
        lassign $pin($name) metal left bottom right top
        box values ${left}um ${bottom}um ${right}um ${top}um
        paint $metal
        label $name s $metal
    }

    # substrate tie for vss, below the keep-out ring
    box values -1um -12um 1um -10um
    paint psd
    box values -0.5um -11.5um 0.5um -10.5um
    paint psc
    box values -1um -12um 1um -10um
    paint metal1
    label vss s metal1

    select top cell
    port makeall
    cd build/mag
    save $cell
    cd ../..
    gds write build/gds/${cell}.gds
} problem]} {
    puts stderr "spiral.tcl: $problem"
    exit 1
}
quit -noprompt
