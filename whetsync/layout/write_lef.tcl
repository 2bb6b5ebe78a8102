proc fail {message} {
    puts stderr "write_lef: $message"
    exit 1
}

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

proc write_lef {} {
    # SETTINGS
    foreach name {CELL GDS LEF} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "environment variable $name is not set"
        }
    }
    set cell $::env(CELL)
    set gds $::env(GDS)
    set lef $::env(LEF)
    set site [env_or SITE unithd]
    set inputs [env_or INPUTS ""]
    set outputs [env_or OUTPUTS ""]

    # READ GDS
    if {![file readable $gds]} {
        fail "cannot read GDS $gds"
    }
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        fail "cell $cell not found in $gds"
    }
    load $cell
    select top cell

    # Magic sets FIXED_BBOX while reading, from the 235/4 outline or else
    # from the 81/4 standard cell area, which is all the hd GDS carries.
    if {[catch {property FIXED_BBOX} bbox] || [llength $bbox] != 4} {
        fail "cell $cell has no prBoundary (235/4) outline"
    }

    # CELL PROPERTIES
    property LEFclass CORE
    property LEFsite $site
    property LEFsymmetry "X Y"

    # PORT ROLES
    set roles [dict create \
        VPWR {bidirectional power abutment} \
        VGND {bidirectional ground abutment} \
        VPB {bidirectional power default} \
        VNB {bidirectional ground default}]
    foreach {names role} [list $inputs {input signal default} $outputs {output signal default}] {
        foreach name $names {
            if {[dict exists $roles $name]} {
                fail "port $name is listed twice"
            }
            dict set roles $name $role
        }
    }

    # MARK PORTS
    set found [dict create]
    set index [port first]
    while {$index >= 0} {
        set name [port $index name]
        if {![dict exists $roles $name]} {
            fail "port $name in $gds has no direction given"
        }
        lassign [dict get $roles $name] class use shape
        port $index class $class
        port $index use $use
        port $index shape $shape
        dict set found $name $index
        set index [port $index next]
    }
    foreach name [dict keys $roles] {
        if {![dict exists $found $name]} {
            fail "port $name has no pin shape and label in $gds"
        }
    }

    # Pins are written in index order, so the ports are renumbered by name
    # as in the hd LEF. A spare range above the old indices avoids clashes.
    set names [lsort [dict keys $found]]
    set spare [expr {[tcl::mathfunc::max {*}[dict values $found]] + 1}]
    foreach name $names {
        port [dict get $found $name] index [incr spare]
    }
    set position 0
    foreach name $names {
        port $name index [incr position]
    }

    # WRITE LEF
    # Without -toplayer the li1 rails would be written as VPWR and VGND
    # pin shapes, so only the top layer of each pin net is a pin.
    lef write $lef -toplayer
    if {![file exists $lef]} {
        fail "magic wrote no LEF to $lef"
    }
}

if {[catch write_lef message]} {
    fail $message
}
quit -noprompt
