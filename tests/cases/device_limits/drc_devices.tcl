set here [file dirname [file normalize [info script]]]
set layout [file normalize [file join $here .. .. .. layout]]
source [file join $layout netlist.tcl]
source [file join $layout place_route.tcl]

proc drc_report {top} {
    load $top
    select top cell
    drc check
    drc catchup
    set rules {}
    foreach {why boxes} [drc listall why] {
        lappend rules $why
    }
    puts "drc $top: [drc list count total] errors ([join $rules {; }])"
}

proc check {} {
    global env
    foreach name {NETLIST SHORT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "drc_devices.tcl: $name is not set"
        }
    }

    # NETLIST LENGTHS
    set cell [cellnet::read $env(NETLIST)]
    set top [dict get $cell cell]
    layout::start $cell $env(NETLIST)
    layout::generate_devices

    # SHORT COPY
    # The layout generator refuses these lengths, so they are drawn here with
    # its parameters to show that DRC finds the short body. A zero count then
    # cannot come from a check that never ran.
    cellname create ${top}_short
    load ${top}_short
    set x 0
    foreach record [dict get $cell devices] {
        set model [dict get $record model]
        set params [layout::device_params [dict replace $record l $env(SHORT)] [cellnet::model_class $model]]
        box values $x 0 $x 0
        magic::gencell sky130::$model [dict get $record name] {*}$params
        incr x 100
    }

    # DRC
    drc style drc(full)
    drc on
    drc_report $top
    drc_report ${top}_short
}

if {[catch check message]} {
    puts stderr "error: $message"
    exit 1
}
exit 0
