package require json

namespace eval cellnet {
    variable models [dict create]
    variable row_kinds {nmos pmos res}
    variable source ""
}

# Device classes and least sizes come from the file that the Python netlist check reads too
proc cellnet::read_models {path} {
    variable models
    if {[catch {open $path r} channel]} {
        error "$path: cannot read the device list ($channel)"
    }
    set text [::read $channel]
    close $channel
    if {[catch {json::json2dict $text} entries]} {
        error "$path: not JSON ($entries)"
    }
    dict for {model entry} $entries {
        foreach key {class row pins w_min l_min step} {
            if {![dict exists $entry $key]} {
                error "$path: $model: $key missing"
            }
        }
        dict set models $model [list [dict get $entry class] [dict get $entry row] [dict get $entry pins] \
            [dict get $entry w_min] [dict get $entry l_min] [dict get $entry step]]
    }
}

cellnet::read_models [file join [file dirname [file normalize [info script]]] devices.json]

proc cellnet::fail {field message} {
    variable source
    error "$source: $field: $message"
}

proc cellnet::need {record key field} {
    if {[catch {dict exists $record $key} present]} {
        fail $field "missing, the record around it is not an object"
    }
    if {!$present} {
        fail $field missing
    }
    return [dict get $record $key]
}

proc cellnet::number {value field} {
    if {![string is double -strict $value] || $value eq "true" || $value eq "false"} {
        fail $field "'$value' is not a number"
    }
    return $value
}

proc cellnet::model_class {model} {
    variable models
    return [lindex [dict get $models $model] 0]
}

proc cellnet::model_pins {model} {
    variable models
    return [lindex [dict get $models $model] 2]
}

# Read and check
proc cellnet::read {path} {
    variable source $path
    variable models
    variable row_kinds

    if {[catch {open $path r} channel]} {
        fail file "cannot read ($channel)"
    }
    set text [::read $channel]
    close $channel
    if {[catch {json::json2dict $text} cell]} {
        fail file "not JSON ($cell)"
    }
    if {[catch {dict size $cell}]} {
        fail file "not a JSON object"
    }

    foreach key {cell ports devices rows} {
        need $cell $key $key
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [dict get $cell cell]]} {
        fail cell "'[dict get $cell cell]' is not a usable cell name"
    }
    if {[llength [dict get $cell ports]] == 0} {
        fail ports "must be a non-empty list of net names"
    }

    # ROWS
    set kinds [dict create]
    set index 0
    foreach row [dict get $cell rows] {
        set name [need $row name "rows\[$index\].name"]
        set kind [need $row kind "rows\[$index\].kind"]
        if {$kind ni $row_kinds} {
            fail "rows\[$index\].kind" "'$kind' is not one of [join $row_kinds {, }]"
        }
        if {[dict exists $kinds $name]} {
            fail "rows\[$index\].name" "$name repeated"
        }
        dict set kinds $name $kind
        incr index
    }

    # DEVICES
    set names [dict create]
    set nets [dict create]
    set index 0
    foreach device [dict get $cell devices] {
        set name [need $device name "devices\[$index\].name"]
        set where "devices\[$index\] ($name)"
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            fail "$where.name" "'$name' is not a usable instance name"
        }
        if {[dict exists $names $name]} {
            fail "$where.name" repeated
        }
        dict set names $name 1
        set model [need $device model "$where.model"]
        if {![dict exists $models $model]} {
            fail "$where.model" "'$model' is not a model this generator draws"
        }
        lassign [dict get $models $model] class kind pins w_min l_min step
        foreach {field least} [list w $w_min l $l_min] {
            set value [number [need $device $field "$where.$field"] "$where.$field"]
            if {$value < $least - 1e-9} {
                fail "$where.$field" "$value um is below the $model minimum of $least um"
            }
            set steps [expr {$value / $step}]
            if {abs($steps - round($steps)) > 1e-6} {
                fail "$where.$field" "$value um is off the $step um grid of $model"
            }
        }
        if {$class eq "res" && abs([dict get $device w] - $w_min) > 1e-9} {
            fail "$where.w" "[dict get $device w] um, but $model is drawn only at w $w_min um"
        }
        set given [need $device pins "$where.pins"]
        if {[catch {lsort [dict keys $given]} keys] || $keys ne [lsort $pins]} {
            fail "$where.pins" "needs exactly [join $pins {, }]"
        }
        dict for {pin net} $given {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_.\[\]]*$} $net]} {
                fail "$where.pins.$pin" "'$net' is not a net name"
            }
            dict set nets $net 1
        }
        set row [need $device row "$where.row"]
        if {![dict exists $kinds $row]} {
            fail "$where.row" "'$row' is not a row of this cell"
        }
        if {[dict get $kinds $row] ne $kind} {
            fail "$where.row" "a $model cannot sit in the [dict get $kinds $row] row $row"
        }
        if {[dict exists $device dummy] && [dict get $device dummy] eq "true"} {
            if {[llength [lsort -unique [dict values $given]]] != 1} {
                fail "$where.pins" "a dummy must have every pin on one net"
            }
        }
        incr index
    }

    foreach port [dict get $cell ports] {
        if {![dict exists $nets $port]} {
            fail ports "port $port connects to no device"
        }
    }

    # RINGS
    set index 0
    foreach ring [expr {[dict exists $cell rings] ? [dict get $cell rings] : {}}] {
        set net [need $ring net "rings\[$index\].net"]
        if {![dict exists $nets $net]} {
            fail "rings\[$index\].net" "'$net' connects to no device"
        }
        set rows [need $ring rows "rings\[$index\].rows"]
        if {[llength $rows] == 0} {
            fail "rings\[$index\].rows" "lists no row"
        }
        foreach row $rows {
            if {![dict exists $kinds $row]} {
                fail "rings\[$index\].rows" "'$row' is not a row of this cell"
            }
        }
        incr index
    }
    return $cell
}
