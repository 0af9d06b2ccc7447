load $cellname -silent

# DEVICE
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 m0 w 1.0 l 0.5 nf 1 guard $guard
set device [cellname list children $cellname]
select cell m0
delete

# PAIR
foreach x {0 3} {
    box ${x}um 0um ${x}um 0um
    getcell $device child 0 0
}
select clear

# GATE LEADS
foreach {x net} {0 inp 3 inn} {
    box [expr {$x - 0.23}]um 0.66um [expr {$x + 0.23}]um 2.2um
    paint metal1
    box [expr {$x - 0.2}]um 2.0um [expr {$x + 0.2}]um 2.2um
    label $net FreeSans 0.1 0 0 0 c metal1
    port make
}

# RING
# The strap joins the two rings that guard 1 draws, or stands alone with guard 0.
if {$ring eq "none"} {
    box 0.9um -0.2um 2.1um 0.2um
    paint locali
    box 1.4um -0.1um 1.6um 0.1um
    label vss FreeSans 0.1 0 0 0 c locali
} else {
    set sides {{-1.5 -1.8 4.5 -1.5} {-1.5 -1.5 -1.2 1.5} {4.2 -1.5 4.5 1.5}}
    if {$ring eq "gap"} {
        lappend sides {-1.5 1.5 1.3 1.8} {1.7 1.5 4.5 1.8}
    } else {
        lappend sides {-1.5 1.5 4.5 1.8}
    }
    foreach side $sides {
        lassign $side x1 y1 x2 y2
        box ${x1}um ${y1}um ${x2}um ${y2}um
        paint psd
        paint locali
    }
    foreach x {-1.35 4.35} {
        box [expr {$x - 0.085}]um -0.085um [expr {$x + 0.085}]um 0.085um
        paint psc
    }
    box -1.45um 0.5um -1.25um 0.7um
    label vss FreeSans 0.1 0 0 0 c locali
}

select clear
gds write $out
quit -noprompt
