namespace eval layout {
    # RULES
    # Every length is in nm. Magic draws a via with its metal enclosure
    # included, so via1 is 260 and via2 280 wide here. The entries that stand
    # for a kit rule are compared with the kit's Magic DRC deck by
    # tests/test_layout_rules.py, so a value typed here cannot drift from it.
    variable rule
    set rule(grid)           10
    set rule(device_gap)     340   ;# between device cells in a MOS row
    set rule(resistor_gap)   800   ;# keeps any implant notch 0.84 um wide
    set rule(implant_merge)  900   ;# implants of resistors this close merge
    set rule(implant_apart)  1800  ;# and from here on they keep 0.84 um
    set rule(resistor_body)  350
    set rule(via1)           260
    set rule(via1_end)       30    ;# metal overhang of via1 along one axis
    set rule(via1_patch)     160   ;# half width of metal1 under a gate via
    set rule(via2)           280
    set rule(via2_end)       45
    set rule(spur)           300   ;# metal2 spur and feed width
    set rule(column)         440   ;# spur width plus metal2 spacing
    set rule(feed_pitch)     500
    set rule(feed_clear)     600
    set rule(track)          340   ;# metal3, covers via2 by 30
    set rule(track_m1)       260
    set rule(track_pitch)    640
    set rule(track_end)      200
    set rule(track_least)    800   ;# metal3 area
    set rule(strip)          170   ;# tap diffusion and li
    set rule(strip_m1)       320   ;# holds a via1 with its overhang
    set rule(strip_inset)    150
    set rule(ring_inset)     350   ;# keeps corner mcons 0.19 um apart
    set rule(tap_gap)        600   ;# device to tap centre, poly.9 for resistors
    set rule(tap_column)     300
    set rule(ring_below)     700
    set rule(ring_above)     600
    set rule(ring_side)      600
    set rule(well_margin)    300
    set rule(channel_margin) 300
    set rule(row_spacing)    1400  ;# over the 1.27 um n-well spacing

    variable source ""
    variable cell
    variable top ""
    variable devices {}
    variable device
    variable rows {}
    variable row
    variable rings {}
    variable substrate ""
    variable channels 0
    variable channel
    variable columns {}
    variable tracks
    variable feeds
    variable shapes {}
}

# HELPERS

proc layout::fail {field message} {
    variable source
    error "$source: $field: $message"
}

proc layout::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

proc layout::nm {um} {
    return [expr {int(round($um * 1000.0))}]
}

proc layout::snap_up {value} {
    variable rule
    set g $rule(grid)
    return [expr {int(ceil(double($value) / $g)) * $g}]
}

proc layout::offset {box dx dy} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

proc layout::paint_box {layer x0 y0 x1 y1 {net ""}} {
    variable shapes
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
    if {$net ne ""} {
        lappend shapes [list $layer $net $x0 $y0 $x1 $y1]
    }
}

# Paint bounding box in nm
proc layout::find_paint {type x0 y0 x1 y1} {
    select clear
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    select area $type
    if {[lindex [what -list] 0] eq ""} {
        select clear
        return {}
    }
    set found {}
    foreach value [select bbox] {
        lappend found [nm $value]
    }
    select clear
    return $found
}

# SETUP

proc layout::start {netlist path} {
    variable source $path
    variable cell $netlist
    variable top [dict get $netlist cell]

    drc off
    units microns
    snap internal
    if {[cellname list exists $top]} {
        fail cell "a cell named $top is already loaded"
    }
    cellname create $top
    load $top
}

# DEVICES

# Kit device cells
proc layout::generate_devices {} {
    variable cell
    variable top
    variable devices
    variable device

    set index 0
    set known [dict create]
    foreach record [dict get $cell devices] {
        set name [dict get $record name]
        set model [dict get $record model]
        set where "devices\[$index\] ($name)"
        set class [cellnet::model_class $model]
        foreach field {w l} {
            set value [nm [dict get $record $field]]
            if {$value % 5 || abs($value - 1000.0 * [dict get $record $field]) > 1e-6} {
                fail "$where.$field" "[dict get $record $field] um is off the 0.005 um grid"
            }
        }
        set params [device_params $record $class]
        set merged [dict merge [sky130::${model}_defaults] $params]
        if {[catch {sky130::${model}_check $merged} checked]} {
            fail $where "the generator refuses these values ($checked)"
        }
        foreach field {w l} {
            if {abs([dict get $checked $field] - [dict get $record $field]) > 1e-6} {
                fail "$where.$field" "the generator changes [dict get $record $field] to [dict get $checked $field]"
            }
        }

        # Magic will not place a cell exactly on a copy of itself, so each
        # device starts at its own spot until placement moves it.
        set spot [um [expr {$index * 100000}]]
        box values $spot 0 $spot 0
        if {[catch {magic::gencell sky130::$model $name {*}$params} message]} {
            fail $where "gencell failed ($message)"
        }
        set def [instance list celldef $name]
        if {$def eq ""} {
            fail $where "gencell made no instance"
        }
        if {![dict exists $known $def]} {
            dict set known $def [read_terminals $def $class $where]
            load $top
        }

        set entry [dict get $known $def]
        dict set entry def $def
        dict set entry model $model
        dict set entry class $class
        dict set entry row [dict get $record row]
        dict set entry pins [dict get $record pins]
        dict set entry index $index
        set device($name) $entry
        lappend devices $name
        incr index
    }
}

# Kit generator parameters of one device record
proc layout::device_params {record class} {
    set params [list w [dict get $record w] l [dict get $record l] guard 0]
    if {$class eq "mos"} {
        # botc 0 drops the lower gate strap so that source and drain
        # spurs can leave the device downwards.
        lappend params nf 1 botc 0
    }
    return $params
}

# Size and terminals {pin dx via patch dir anchor} of one device cell
proc layout::read_terminals {def class where} {
    variable rule
    load $def
    select top cell
    lassign [lmap value [select bbox] {nm $value}] bx0 by0 bx1 by1
    select clear
    set mid [expr {($bx0 + $bx1) / 2}]
    set half [expr {$rule(via1) / 2}]
    set end $rule(via1_end)
    set terminals {}

    if {$class eq "mos"} {
        set type ndiffc
        if {[find_paint ndiffc $bx0 $by0 $bx1 $by1] eq ""} {
            set type pdiffc
        }
        foreach {pin x0 x1} [list s $bx0 $mid d $mid $bx1] {
            set contact [find_paint $type $x0 $by0 $x1 $by1]
            if {$contact eq ""} {
                fail $where "no diffusion contact found for pin $pin in $def"
            }
            lassign $contact cx0 cy0 cx1 cy1
            set x [expr {($cx0 + $cx1) / 2}]
            set via [list [expr {$x - $half}] $cy0 [expr {$x + $half}] [expr {$cy0 + $rule(via1)}]]
            set patch [list [expr {$x - $half}] [expr {$cy0 - $end}] [expr {$x + $half}] [expr {$cy0 + $rule(via1) + $end}]]
            lappend terminals [list $pin $x $via $patch down [lindex $patch 3]]
        }
        set contact [find_paint polycont $bx0 $by0 $bx1 $by1]
        if {$contact eq ""} {
            fail $where "no gate contact found in $def"
        }
        lassign $contact gx0 gy0 gx1 gy1
        set x [expr {($gx0 + $gx1) / 2}]
        set y [expr {($gy0 + $gy1) / 2}]
        set via [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
        set wide $rule(via1_patch)
        set patch [list [expr {$x - $wide}] [expr {$y - $half}] [expr {$x + $wide}] [expr {$y + $half}]]
        lappend terminals [list g $x $via $patch up [expr {$y - $half - $end}]]
    } else {
        # The kit's generator draws the body 0.16 um shorter than l, so a
        # body under its own width breaks P+ poly.1a at the least l.
        set body [find_paint ppolyres $bx0 $by0 $bx1 $by1]
        if {$body eq ""} {
            set body [find_paint xpolyres $bx0 $by0 $bx1 $by1]
        }
        if {$body eq ""} {
            fail $where "no resistor body found in $def"
        }
        lassign $body rx0 ry0 rx1 ry1
        if {$ry1 - $ry0 < $rule(resistor_body)} {
            fail "$where.l" "the kit draws a body of [um [expr {$ry1 - $ry0}]] um, under the [um $rule(resistor_body)] um least width (P+ poly.1a)"
        }
        set ymid [expr {($by0 + $by1) / 2}]
        foreach {pin y0 y1 dir} [list p $ymid $by1 up n $by0 $ymid down] {
            set contact [find_paint viali $bx0 $y0 $bx1 $y1]
            if {$contact eq ""} {
                fail $where "no contact head found for pin $pin in $def"
            }
            lassign $contact vx0 vy0 vx1 vy1
            set x [expr {($vx0 + $vx1) / 2}]
            if {$dir eq "up"} {
                set via [list [expr {$x - $half}] [expr {$vy1 - $rule(via1)}] [expr {$x + $half}] $vy1]
                set patch [list [expr {$x - $half}] [expr {$vy1 - $rule(via1) - $end}] [expr {$x + $half}] [expr {$vy1 + $end}]]
                set anchor [lindex $patch 1]
            } else {
                set via [list [expr {$x - $half}] $vy0 [expr {$x + $half}] [expr {$vy0 + $rule(via1)}]]
                set patch [list [expr {$x - $half}] [expr {$vy0 - $end}] [expr {$x + $half}] [expr {$vy0 + $rule(via1) + $end}]]
                set anchor [lindex $patch 3]
            }
            lappend terminals [list $pin $x $via $patch $dir $anchor]
        }
    }

    set dx [expr {-$bx0}]
    set dy [expr {-$by0}]
    set shifted {}
    foreach terminal $terminals {
        lassign $terminal pin x via patch dir anchor
        lappend shifted [list $pin [expr {$x + $dx}] [offset $via $dx $dy] [offset $patch $dx $dy] $dir [expr {$anchor + $dy}]]
    }
    return [dict create width [expr {$bx1 - $bx0}] height [expr {$by1 - $by0}] terminals $shifted]
}

# PLACEMENT

# Rows, tap nets and ring spans
proc layout::collect_rows {} {
    variable cell
    variable devices
    variable device
    variable rows
    variable row
    variable rings
    variable substrate

    set index 0
    foreach record [dict get $cell rows] {
        set name [dict get $record name]
        lappend rows $name
        set row($name) [dict create kind [dict get $record kind] index $index devices {} \
            net "" ring_low {} ring_high {}]
        incr index
    }
    foreach name $devices {
        dict lappend row([dict get $device($name) row]) devices $name
    }

    foreach name $rows {
        set members [dict get $row($name) devices]
        if {[llength $members] == 0} {
            fail "rows\[[dict get $row($name) index]\]" "no device sits in row $name"
        }
        set bodies [lsort -unique [lmap member $members {dict get $device($member) pins b}]]
        if {[llength $bodies] != 1} {
            fail "rows\[[dict get $row($name) index]\]" "row $name has bodies on [join $bodies {, }], but one tap net per row is drawn"
        }
        dict set row($name) net [lindex $bodies 0]
        if {[dict get $row($name) kind] ne "pmos"} {
            if {$substrate eq ""} {
                set substrate [lindex $bodies 0]
            } elseif {$substrate ne [lindex $bodies 0]} {
                fail "rows\[[dict get $row($name) index]\]" "row $name has its body on [lindex $bodies 0], but the substrate is $substrate"
            }
        }
    }

    set index 0
    set ringed [dict create]
    foreach record [expr {[dict exists $cell rings] ? [dict get $cell rings] : {}}] {
        set where "rings\[$index\]"
        set net [dict get $record net]
        if {$substrate ne "" && $net ne $substrate} {
            fail "$where.net" "a P+ ring sits in the substrate, which is $substrate, not $net"
        }
        set spots [lsort -integer [lmap name [dict get $record rows] {dict get $row($name) index}]]
        set low [lindex $spots 0]
        set high [lindex $spots end]
        for {set k $low} {$k <= $high} {incr k} {
            set name [lindex $rows $k]
            if {[lsearch -exact [dict get $record rows] $name] < 0} {
                fail "$where.rows" "row $name lies between the ring's rows but is not listed"
            }
            if {[dict exists $ringed $name]} {
                fail "$where.rows" "row $name is already inside [dict get $ringed $name]"
            }
            dict set ringed $name $where
        }
        lappend rings [dict create index $index net $net low $low high $high]
        dict lappend row([lindex $rows $low]) ring_low [expr {[llength $rings] - 1}]
        dict lappend row([lindex $rows $high]) ring_high [expr {[llength $rings] - 1}]
        incr index
    }
}

# Channel nets and vertical stack, channel k below row k
proc layout::stack_rows {} {
    variable rule
    variable rows
    variable row
    variable rings
    variable device
    variable channels
    variable channel
    variable cell

    set ports [dict get $cell ports]
    set channels [expr {[llength $rows] + 1}]
    for {set k 0} {$k < $channels} {incr k} {
        set channel($k) [dict create nets [dict create]]
    }
    set k 0
    foreach name $rows {
        foreach member [dict get $row($name) devices] {
            foreach terminal [dict get $device($member) terminals] {
                lassign $terminal pin x via patch dir
                set net [dict get $device($member) pins $pin]
                if {$dir eq "down"} {
                    dict set channel($k) nets $net above 1
                } else {
                    dict set channel([expr {$k + 1}]) nets $net below 1
                }
            }
        }
        dict set channel($k) nets [dict get $row($name) net] above 1
        foreach ring [dict get $row($name) ring_low] {
            dict set channel($k) nets [dict get [lindex $rings $ring] net] above 1
        }
        incr k
    }

    # Channels between two rows of one ring stay on metal3, because a metal1
    # track would cut through the ring's sides on its way to a feed.
    set enclosed [dict create]
    foreach ring $rings {
        for {set k [expr {[dict get $ring low] + 1}]} {$k <= [dict get $ring high]} {incr k} {
            dict set enclosed $k 1
        }
    }

    # Track layers, ports on metal3 first
    for {set k 0} {$k < $channels} {incr k} {
        set nets [dict keys [dict get $channel($k) nets]]
        set upper $nets
        set lower {}
        if {![dict exists $enclosed $k]} {
            set first {}
            set others {}
            foreach net [lsort $nets] {
                if {$net in $ports} {
                    lappend first $net
                } else {
                    lappend others $net
                }
            }
            set slots [expr {max(([llength $nets] + 1) / 2, [llength $first])}]
            set upper [lrange [concat $first $others] 0 [expr {$slots - 1}]]
            set lower [lrange [concat $first $others] $slots end]
        }
        dict set channel($k) metal3 [rank_tracks $k $upper]
        dict set channel($k) metal1 [rank_tracks $k $lower]
    }

    set cursor 0
    set k 0
    foreach name $rows {
        set height 0
        foreach member [dict get $row($name) devices] {
            set height [expr {max($height, [dict get $device($member) height])}]
        }
        set tap [expr {-$rule(tap_gap)}]
        set low [expr {$tap - $rule(strip_m1) / 2}]
        set high $height
        if {[dict get $row($name) kind] eq "pmos"} {
            set low [expr {min($low, $tap - $rule(well_margin))}]
        }
        if {[llength [dict get $row($name) ring_low]]} {
            set low [expr {$tap - $rule(ring_below) - $rule(strip_m1) / 2}]
        }
        if {[llength [dict get $row($name) ring_high]]} {
            set high [expr {$height + $rule(ring_above) + $rule(strip_m1) / 2}]
        }

        set floor [place_channel $k $cursor]
        if {$k > 0} {
            set floor [expr {max($floor, $cursor + $rule(row_spacing))}]
        }
        set base [snap_up [expr {$floor - $low}]]
        dict set row($name) base $base
        dict set row($name) height $height
        dict set row($name) tap [expr {$base + $tap}]
        dict set row($name) low [expr {$base + $low}]
        dict set row($name) high [expr {$base + $high}]
        set cursor [expr {$base + $high}]
        incr k
    }
    place_channel $k $cursor
}

# Bottom up: fed from below, both sides, above
proc layout::rank_tracks {k nets} {
    variable channel
    set groups {{} {} {}}
    foreach net [lsort $nets] {
        set sides [dict get $channel($k) nets $net]
        set rank [expr {[dict exists $sides below] ? ([dict exists $sides above] ? 1 : 0) : 2}]
        lset groups $rank [concat [lindex $groups $rank] [list $net]]
    }
    return [concat {*}$groups]
}

# Track levels, one metal1 and one metal3 track each
proc layout::place_channel {k bottom} {
    variable rule
    variable channel
    set level [dict create]
    set layer [dict create]
    set count 0
    foreach metal {metal3 metal1} {
        set y [expr {$bottom + $rule(channel_margin) + $rule(track_pitch) / 2}]
        foreach net [dict get $channel($k) $metal] {
            dict set level $net $y
            dict set layer $net $metal
            incr y $rule(track_pitch)
        }
        set count [expr {max($count, [llength [dict get $channel($k) $metal]])}]
    }
    dict set channel($k) level $level
    dict set channel($k) layer $layer
    return [expr {$bottom + 2 * $rule(channel_margin) + $count * $rule(track_pitch)}]
}

# Shift clear of taken columns
proc layout::column_shift {x net taken} {
    variable rule
    set shift 0
    foreach column $taken {
        lassign $column other_x other_net
        if {$other_net eq $net && $other_x == $x} {
            continue
        }
        if {abs($other_x - $x) < $rule(column)} {
            set shift [expr {max($shift, $other_x + $rule(column) - $x)}]
        }
    }
    return $shift
}

# Leftmost fit for a device's columns
proc layout::fit {start columns below above} {
    set x [snap_up $start]
    while 1 {
        set shift 0
        foreach column $columns {
            lassign $column dx net dir
            set taken [expr {$dir eq "down" ? $below : $above}]
            set shift [expr {max($shift, [column_shift [expr {$x + $dx}] $net $taken])}]
        }
        if {$shift == 0} {
            return $x
        }
        set x [snap_up [expr {$x + $shift}]]
    }
}

# Greedy row placement
proc layout::place_rows {} {
    variable rule
    variable rows
    variable row
    variable rings
    variable device
    variable columns

    set columns {}
    set above_previous {}
    foreach name $rows {
        set below $above_previous
        set above {}

        foreach ring [dict get $row($name) ring_low] {
            set net [dict get [lindex $rings $ring] net]
            set x [fit [expr {-$rule(ring_side)}] [list [list 0 $net down]] $below $above]
            lset rings $ring [dict merge [lindex $rings $ring] [dict create spur $x]]
            lappend below [list $x $net]
        }

        set net [dict get $row($name) net]
        set x [fit $rule(tap_column) [list [list 0 $net down]] $below $above]
        dict set row($name) spur $x
        lappend below [list $x $net]

        set resistors [expr {[dict get $row($name) kind] eq "res"}]
        set gap [expr {$resistors ? $rule(resistor_gap) : $rule(device_gap)}]
        set cursor 0
        set previous ""
        foreach member [dict get $row($name) devices] {
            set wanted {}
            foreach terminal [dict get $device($member) terminals] {
                lassign $terminal pin dx via patch dir
                lappend wanted [list $dx [dict get $device($member) pins $pin] $dir]
            }
            set x [fit $cursor $wanted $below $above]

            # Magic grows each resistor's implant (rpm, urpm) to 1.27 um
            # inside its own cell only, so two resistors must sit close
            # enough for the implants to merge or far enough to keep 0.84 um.
            if {$resistors && $previous ne ""} {
                set apart [expr {$x - $previous}]
                if {$apart > $rule(implant_merge) && $apart < $rule(implant_apart)} {
                    set x [fit [expr {$previous + $rule(implant_apart)}] $wanted $below $above]
                }
            }
            dict set device($member) x $x
            dict set device($member) y [dict get $row($name) base]
            foreach column $wanted {
                lassign $column dx net dir
                if {$dir eq "down"} {
                    lappend below [list [expr {$x + $dx}] $net]
                } else {
                    lappend above [list [expr {$x + $dx}] $net]
                }
            }
            set previous [expr {$x + [dict get $device($member) width]}]
            set cursor [expr {$previous + $gap}]
        }
        set right [expr {$cursor - $gap}]
        set right [expr {max($right, [dict get $row($name) spur] + $rule(tap_column))}]
        dict set row($name) right $right
        set above_previous $above
    }

    foreach name [array names device] {
        select cell $name
        box values {*}[select bbox]
        move to [um [dict get $device($name) x]] [um [dict get $device($name) y]]
        select clear
    }
}

# Tap strip or ring side
proc layout::draw_strip {diffusion contact x0 y0 x1 y1 inset net} {
    variable rule
    set grow [expr {($rule(strip_m1) - $rule(strip)) / 2}]
    if {$x1 - $x0 > $y1 - $y0} {
        set cut [list [expr {$x0 + $inset}] $y0 [expr {$x1 - $inset}] $y1]
    } else {
        set cut [list $x0 [expr {$y0 + $inset}] $x1 [expr {$y1 - $inset}]]
    }
    paint_box li $x0 $y0 $x1 $y1
    paint_box $contact {*}$cut
    paint_box $diffusion $x0 $y0 $x1 $y1
    paint_box mcon {*}$cut
    paint_box metal1 [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}] $net
}

proc layout::draw_taps {} {
    variable rule
    variable rows
    variable row
    foreach name $rows {
        set y0 [expr {[dict get $row($name) tap] - $rule(strip) / 2}]
        set y1 [expr {$y0 + $rule(strip)}]
        set right [dict get $row($name) right]
        set net [dict get $row($name) net]
        if {[dict get $row($name) kind] eq "pmos"} {
            draw_strip nsd nsc 0 $y0 $right $y1 $rule(strip_inset) $net
        } else {
            draw_strip psd psc 0 $y0 $right $y1 $rule(strip_inset) $net
        }
    }
}

# One n-well per PMOS row
proc layout::draw_wells {} {
    variable rule
    variable rows
    variable row
    foreach name $rows {
        if {[dict get $row($name) kind] ne "pmos"} {
            continue
        }
        set margin $rule(well_margin)
        paint_box nwell [expr {-$margin}] [expr {[dict get $row($name) tap] - $margin}] \
            [expr {[dict get $row($name) right] + $margin}] [expr {[dict get $row($name) base] + [dict get $row($name) height]}]
    }
}

proc layout::draw_rings {} {
    variable rule
    variable rows
    variable row
    variable rings
    set index 0
    foreach ring $rings {
        set right 0
        for {set k [dict get $ring low]} {$k <= [dict get $ring high]} {incr k} {
            set right [expr {max($right, [dict get $row([lindex $rows $k]) right])}]
        }
        set x0 [expr {-$rule(ring_side)}]
        set x1 [expr {$right + $rule(ring_side)}]
        set y0 [expr {[dict get $row([lindex $rows [dict get $ring low]]) tap] - $rule(ring_below)}]
        set y1 [expr {[dict get $row([lindex $rows [dict get $ring high]]) base] \
            + [dict get $row([lindex $rows [dict get $ring high]]) height] + $rule(ring_above)}]
        if {[dict get $ring spur] + $rule(via1) > $x1} {
            fail "rings\[[dict get $ring index]\]" "no room on the ring for its spur"
        }
        set net [dict get $ring net]
        set inset $rule(ring_inset)
        set h [expr {$rule(strip) / 2}]
        draw_strip psd psc [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y0 + $h}] $inset $net
        draw_strip psd psc [expr {$x0 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}] $inset $net
        draw_strip psd psc [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x0 + $h}] [expr {$y1 + $h}] $inset $net
        draw_strip psd psc [expr {$x1 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}] $inset $net
        lset rings $index [dict merge $ring [dict create x0 $x0 x1 $x1 y0 $y0 y1 $y1]]
        incr index
    }
}

# ROUTING

# Spurs as {net x channel dir via patch anchor}
proc layout::collect_spurs {} {
    variable rule
    variable rows
    variable row
    variable rings
    variable device
    variable columns

    set columns {}
    set half [expr {$rule(via1) / 2}]
    set k 0
    foreach name $rows {
        foreach member [dict get $row($name) devices] {
            set ox [dict get $device($member) x]
            set oy [dict get $device($member) y]
            foreach terminal [dict get $device($member) terminals] {
                lassign $terminal pin dx via patch dir anchor
                set net [dict get $device($member) pins $pin]
                set via [offset $via $ox $oy]
                set patch [offset $patch $ox $oy]
                set target [expr {$dir eq "down" ? $k : $k + 1}]
                lappend columns [list $net [expr {$ox + $dx}] $target $dir $via $patch [expr {$anchor + $oy}]]
            }
        }

        set spots [list [list [dict get $row($name) net] [dict get $row($name) spur] [dict get $row($name) tap]]]
        foreach ring [dict get $row($name) ring_low] {
            set ring [lindex $rings $ring]
            lappend spots [list [dict get $ring net] [dict get $ring spur] [dict get $ring y0]]
        }
        foreach spot $spots {
            lassign $spot net x y
            set via [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
            lappend columns [list $net $x $k down $via {} [expr {$y + $half + $rule(via1_end)}]]
        }
        incr k
    }
}

# Track spans and side feeds
proc layout::assign_tracks {} {
    variable rule
    variable rows
    variable row
    variable rings
    variable channels
    variable channel
    variable columns
    variable tracks
    variable feeds

    collect_spurs
    array unset tracks
    array unset feeds
    set reach [dict create]
    set sum [dict create]
    set count [dict create]
    foreach column $columns {
        lassign $column net x k
        set key [list $k $net]
        if {[info exists tracks($key)]} {
            lassign $tracks($key) low high
            set tracks($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            set tracks($key) [list $x $x]
        }
        dict set reach $net $k 1
        dict incr sum $net $x
        dict incr count $net
    }
    foreach key [array names tracks] {
        lassign $key k net
        if {![dict exists [dict get $channel($k) level] $net]} {
            fail "devices" "net $net reaches channel $k, which has no track for it"
        }
    }

    select top cell
    lassign [lmap value [select bbox] {nm $value}] left - right -
    select clear
    set middle [expr {($left + $right) / 2}]

    set west {}
    set east {}
    foreach net [lsort [dict keys $reach]] {
        if {[dict size [dict get $reach $net]] < 2} {
            continue
        }
        set mean [expr {double([dict get $sum $net]) / [dict get $count $net]}]
        if {$mean < $middle} {
            lappend west $net
        } else {
            lappend east $net
        }
    }
    set x [expr {$left - $rule(feed_clear) - $rule(spur) / 2}]
    foreach net $west {
        set feeds($net) $x
        incr x -$rule(feed_pitch)
    }
    set x [expr {$right + $rule(feed_clear) + $rule(spur) / 2}]
    foreach net $east {
        set feeds($net) $x
        incr x $rule(feed_pitch)
    }

    foreach key [array names tracks] {
        lassign $key k net
        lassign $tracks($key) low high
        if {[info exists feeds($net)]} {
            set low [expr {min($low, $feeds($net))}]
            set high [expr {max($high, $feeds($net))}]
        }
        set low [expr {$low - $rule(track_end)}]
        set high [expr {$high + $rule(track_end)}]
        set short [expr {$rule(track_least) - ($high - $low)}]
        if {$short > 0} {
            set grow [snap_up [expr {($short + 1) / 2}]]
            set low [expr {$low - $grow}]
            set high [expr {$high + $grow}]
        }
        set tracks($key) [list $low $high [dict get $channel($k) level $net] [dict get $channel($k) layer $net]]
    }
}

proc layout::tracks_of {net} {
    variable tracks
    set keys {}
    foreach key [array names tracks] {
        if {[lindex $key 1] eq $net} {
            lappend keys $key
        }
    }
    return $keys
}

# Track via
proc layout::draw_track_via {x y layer} {
    variable rule
    if {$layer eq "metal1"} {
        set h [expr {$rule(via1) / 2}]
        paint_box via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    } else {
        set h [expr {$rule(via2) / 2}]
        paint_box via2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# Metal2 reach past a track centre
proc layout::via_reach {layer} {
    variable rule
    if {$layer eq "metal1"} {
        return [expr {$rule(via1) / 2 + $rule(via1_end)}]
    }
    return [expr {$rule(via2) / 2 + $rule(via2_end)}]
}

proc layout::draw_spurs {} {
    variable rule
    variable columns
    variable channel
    set half [expr {$rule(spur) / 2}]
    foreach column $columns {
        lassign $column net x k dir via patch anchor
        set y [dict get $channel($k) level $net]
        set layer [dict get $channel($k) layer $net]
        set reach [via_reach $layer]
        if {$patch ne ""} {
            paint_box metal1 {*}$patch $net
        }
        paint_box via1 {*}$via
        if {$dir eq "down"} {
            paint_box metal2 [expr {$x - $half}] [expr {$y - $reach}] [expr {$x + $half}] $anchor $net
        } else {
            paint_box metal2 [expr {$x - $half}] $anchor [expr {$x + $half}] [expr {$y + $reach}] $net
        }
        draw_track_via $x $y $layer
    }
}

proc layout::draw_tracks {} {
    variable rule
    variable tracks
    foreach key [lsort [array names tracks]] {
        lassign $key k net
        lassign $tracks($key) low high y layer
        set half [expr {($layer eq "metal1" ? $rule(track_m1) : $rule(track)) / 2}]
        paint_box $layer $low [expr {$y - $half}] $high [expr {$y + $half}] $net
    }
}

proc layout::draw_feeds {} {
    variable rule
    variable tracks
    variable feeds
    set half [expr {$rule(spur) / 2}]
    foreach net [lsort [array names feeds]] {
        set ends {}
        set x $feeds($net)
        foreach key [tracks_of $net] {
            lassign $tracks($key) low high y layer
            draw_track_via $x $y $layer
            lappend ends [expr {$y - [via_reach $layer]}] [expr {$y + [via_reach $layer]}]
        }
        set ends [lsort -integer $ends]
        paint_box metal2 [expr {$x - $half}] [lindex $ends 0] [expr {$x + $half}] [lindex $ends end] $net
    }
}

# Shorts and spacing on drawn metal
proc layout::check_routing {} {
    variable shapes
    set spacing {metal1 140 metal2 140 metal3 300}
    set conflicts {}
    foreach layer {metal1 metal2 metal3} {
        set least [dict get $spacing $layer]
        set list [lsort -integer -index 2 [lsearch -all -inline -index 0 $shapes $layer]]
        set count [llength $list]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $list $i] - net ax0 ay0 ax1 ay1
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $list $j] - other bx0 by0 bx1 by1
                if {$bx0 >= $ax1 + $least} {
                    break
                }
                set dx [expr {max(0, $bx0 - $ax1, $ax0 - $bx1)}]
                set dy [expr {max(0, $by0 - $ay1, $ay0 - $by1)}]
                set touching [expr {$dx == 0 && $dy == 0}]
                if {$touching && $net eq $other} {
                    continue
                }
                if {$touching || hypot($dx, $dy) < $least} {
                    lappend conflicts "$layer $net at [um $ax0],[um $ay0] and $other at [um $bx0],[um $by0]"
                }
            }
        }
    }
    if {[llength $conflicts]} {
        fail routing "[llength $conflicts] conflicts, first: [join [lrange $conflicts 0 4] {; }]"
    }
}

# LABELS

# Labels on metal3 where the net has it
proc layout::label_net {net} {
    variable rule
    variable tracks
    set keys [lsort -index 0 -integer [tracks_of $net]]
    if {[llength $keys] == 0} {
        return 0
    }
    set chosen [lindex $keys 0]
    foreach key $keys {
        if {[lindex $tracks($key) 3] eq "metal3"} {
            set chosen $key
            break
        }
    }
    lassign $tracks($chosen) low high y layer
    set half [expr {($layer eq "metal1" ? $rule(track_m1) : $rule(track)) / 2}]
    box values [um $low] [um [expr {$y - $half}]] [um [expr {$low + 2 * $half}]] [um [expr {$y + $half}]]
    label $net c $layer
    return 1
}

# The guard ring check finds a ring's gate nets by their labels, so those
# nets are labelled too, but only ports are made ports.
proc layout::label_ports {} {
    variable cell
    set index 1
    foreach port [dict get $cell ports] {
        if {![label_net $port]} {
            fail ports "port $port has no track to carry its label"
        }
        port make $index
        incr index
    }
    set index 0
    foreach ring [expr {[dict exists $cell rings] ? [dict get $cell rings] : {}}] {
        if {[dict exists $ring gates]} {
            foreach net [dict get $ring gates] {
                if {$net ni [dict get $cell ports] && ![label_net $net]} {
                    fail "rings\[$index\].gates" "net $net has no track to carry its label"
                }
            }
        }
        incr index
    }
}

# WRITE

proc layout::write_gds {folder} {
    variable top
    file mkdir $folder
    set path [file join $folder $top.gds]
    file delete -force $path
    load $top
    select top cell
    feedback clear
    gds write $path
    if {![file exists $path] || [file size $path] == 0} {
        error "$path: gds write produced no file"
    }

    # Magic reports shapes it could not turn into GDS layers as feedback and
    # still writes the file, so any feedback fails the build.
    set count [feedback count]
    if {$count > 0} {
        set saved [file join $folder $top.feedback]
        feedback save $saved
        set channel [open $saved r]
        set reasons [regexp -all -inline -line {^feedback add "([^"]*)"} [read $channel]]
        close $channel
        file delete $saved
        set places {}
        for {set i 1} {$i <= min($count, 5)} {incr i} {
            feedback find $i
            lappend places "([join [lrange [box values] 0 1] {, }])"
        }
        set reasons [lsort -unique [lmap {whole reason} $reasons {set reason}]]
        file delete $path
        error "$path: gds write reported $count problems ([join $reasons {; }]) at [join $places {, }]"
    }
    return $path
}

proc layout::report_size {} {
    variable top
    load $top
    select top cell
    lassign [select bbox] x0 y0 x1 y1
    select clear
    set width [expr {$x1 - $x0}]
    set height [expr {$y1 - $y0}]
    puts [format "cell %s: width %.2f um, height %.2f um, area %.1f um2" $top $width $height [expr {$width * $height}]]
}
