set here [file dirname [file normalize [info script]]]
source [file join $here netlist.tcl]
source [file join $here place_route.tcl]

proc build {} {
    global env
    foreach name {CELL NETLIST OUT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "cell.tcl: $name is not set (run as CELL=name NETLIST=file.json OUT=folder magic ... layout/cell.tcl)"
        }
    }
    set netlist [cellnet::read $env(NETLIST)]
    if {[dict get $netlist cell] ne $env(CELL)} {
        error "$env(NETLIST): cell: names [dict get $netlist cell], but CELL is $env(CELL)"
    }
    layout::start $netlist $env(NETLIST)

    # DEVICES
    layout::generate_devices
    layout::collect_rows

    # PLACEMENT
    layout::stack_rows
    layout::place_rows
    layout::draw_taps
    layout::draw_wells
    layout::draw_rings

    # ROUTING
    layout::assign_tracks
    layout::draw_spurs
    layout::draw_tracks
    layout::draw_feeds
    layout::check_routing

    # LABELS
    layout::label_ports

    # WRITE
    puts "wrote [layout::write_gds $env(OUT)]"
    layout::report_size
}

# Magic carries on after an uncaught error in a batch script and then exits
# 0, so every failure is caught here and turned into exit status 1.
if {[catch build message]} {
    puts stderr "error: $message"
    exit 1
}
exit 0
