# Write the LEF of row cell LEF_CELL from the GDS LEF_GDS to LEF_OUTPUT, with CLASS LEF_CLASS.

# PIN TABLE
# Direction and use by pin name. Power and ground pins also get SHAPE ABUTMENT.
set pin_table {
    VDD   {inout  power}
    VSS   {inout  ground}
    A     {input  signal}
    B     {input  signal}
    C     {input  signal}
    Y     {output signal}
    L_HI  {output signal}
    L_LO  {output signal}
}

proc write_lef {cell gds class output pin_table} {
    if {![file exists $gds]} {
        error "no GDS $gds"
    }

    # READ GDS
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "$gds holds no cell $cell"
    }
    load $cell
    # Magic sets FIXED_BBOX from prBoundary (189/4); without it SIZE would be the NWell bbox.
    if {[catch {property FIXED_BBOX} boundary] || $boundary eq ""} {
        error "$cell has no prBoundary"
    }

    # MACRO PROPERTIES
    property LEFclass $class
    property LEFsite CoreSite
    property LEFsymmetry "X Y"

    # PORTS
    # Set a box first: without one, every port command only prints
    # "Box must be present" and changes nothing.
    box values 0 0 0 0
    set names {}
    for {set index [port first]} {$index != -1} {set index [port $index next]} {
        lappend names [port $index name]
    }
    foreach name $names {
        if {![dict exists $pin_table $name]} {
            error "$cell: pin $name is not in the pin table"
        }
        lassign [dict get $pin_table $name] direction use
        port $name class $direction
        port $name use $use
        if {$use ne "signal"} {
            port $name shape abutment
        }
    }
    # Number the ports as the kit orders its pins: VDD, VSS, then signals.
    set order [concat [lsearch -all -inline -exact $names VDD] \
        [lsearch -all -inline -exact $names VSS] \
        [lsearch -all -inline -not -regexp $names {^(VDD|VSS)$}]]
    set index 1
    foreach name $order {
        port $name index $index
        incr index
    }

    # WRITE LEF
    # -pinonly keeps each pin to its Metal1.pin shape and puts the rest of
    # the net under OBS; -nomaster leaves GatPoly out of OBS, as in the kit.
    file mkdir [file dirname $output]
    lef write $output -pinonly -nomaster

    # Drop NOWIREEXTENSIONATPIN, which Magic always writes and OpenROAD warns
    # about as obsolete since LEF 5.6.
    set handle [open $output r]
    set text [read $handle]
    close $handle
    regsub -line -all {^\s*NOWIREEXTENSIONATPIN.*\n} $text {} text
    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
}

# Exit non-zero on any error: otherwise Magic reports it, falls through to its
# command prompt and exits 0 at the end of input.
if {[catch {
    write_lef $env(LEF_CELL) $env(LEF_GDS) $env(LEF_CLASS) $env(LEF_OUTPUT) $pin_table
} message]} {
    puts stderr "write_lef: $message"
    exit 1
}
quit -noprompt
