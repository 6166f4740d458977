# ----------------------------------------------------------------------
# retime_ff.tcl   layout of the differential retime flop
# ----------------------------------------------------------------------

# The p half lies left of the clock axis (x = 0) and the n half right of
# it, PMOS above and NMOS below. Each device keeps the generator's guard
# ring, so the rings abut at the slot pitch and tie well and substrate.

drc off
cellname create retime_ff
load retime_ff

# ----------------------------------------------------------------------
# Floorplan, um
# ----------------------------------------------------------------------
set pitch    1.58
set strip    0.22
set offset   0.47
set row(p)   9.10
set row(n)   0.00
set rail(p)  11.80
set rail(n)  -2.15
set ring(p)  1.66
set ring(n)  1.57
set contact(p) 0.32
set contact(n) 0.275

# tracks from the bottom of the channel up, 0.46 apart; d runs between the
# two static sign tracks, and no track beside d or d_b switches with them
set order {x y clk z dp qp d_b sign d sign_b}
foreach net $order {
    set track($net) [expr {2.20 + 0.46 * [lsearch $order $net]}]
}
foreach half {p n} {
    foreach net {x y z} {
        set track(${net}_$half) $track($net)
    }
    set track(d$half) $track(dp)
    set track(q$half) $track(qp)
}

# ----------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

# one generator cell for each device type and width
proc device {type w} {
    set name retime_ff_${type}_[string map {. p} $w]
    if {![info exists ::made($name)]} {
        set ::made($name) 1
        cellname create $name
        load $name
        set ties [expr {$type eq "pfet" ? "viagt" : "viagb"}]
        set params [dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] [dict create w $w $ties 100]]
        sky130::sky130_fd_pr__${type}_01v8_draw $params
        load retime_ff
    }
    return $name
}

proc place {type w x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell [device $type $w] child 0 0 parent [um $x] [um $y]
}

# a net that leaves a strip or gate of a row for a channel track
proc to_track {net x} {
    lappend ::users($net) $x
    via1 $x $::track($net)
}

# m1 from a device's ring tie to the supply rail, wide enough to meet the
# next slot's so that the rail has no notches
proc tie {side x w} {
    set up [expr {$side eq "p" ? 1 : -1}]
    set y  [expr {$::row($side) + $up * (($w + $::ring($side)) / 2 - 0.115)}]
    rect metal1 [expr {$x - 0.84}] $y [expr {$x + 0.84}] $::rail($side)
}

# ----------------------------------------------------------------------
# One device of a row
# ----------------------------------------------------------------------
# inner and outer name the net on the strip toward and away from the
# axis: a track, "rail" for the supply, "link" for a bridge to the facing
# strip of the next slot, or "" for a strip that such a bridge reaches.
proc fet {side x toward w gate inner outer} {
    set type   [expr {$side eq "p" ? "pfet" : "nfet"}]
    set y      $::row($side)
    set down   [expr {$side eq "p" ? -1 : 1}]
    set half   [expr {$w / 2.0}]
    place $type $w $x $y
    tie $side $x $w

    # gate, from the contact that faces the channel; the other contact's
    # pad is widened to the minimum metal1 area
    set pad [expr {$y + $down * ($half + $::contact($side))}]
    rect metal1 [expr {$x - 0.07}] $pad [expr {$x + 0.07}] $::track($gate)
    to_track $gate $x
    set pad [expr {$y - $down * ($half + $::contact($side))}]
    rect metal1 [expr {$x - 0.185}] [expr {$pad - 0.115}] [expr {$x + 0.185}] [expr {$pad + 0.115}]

    foreach net [list $inner $outer] sense [list $toward [expr {-$toward}]] {
        set strip_x [expr {$x + $sense * $::strip}]
        set stub_x  [expr {$x + $sense * $::offset}]
        if {$net eq ""} {
            continue
        } elseif {$net eq "link"} {
            set end [expr {$y - $down * $half}]
            rect metal1 $strip_x $end [expr {$strip_x + $sense * ($::pitch - 2 * $::strip)}] [expr {$end + $down * 0.17}]
            continue
        }

        # jog out past the gate contact at the strip's end, then run
        # straight to the rail or the track
        if {$net eq "rail"} {
            set end [expr {$y - $down * $half}]
            set goal $::rail($side)
        } else {
            set end [expr {$y + $down * $half}]
            set goal $::track($net)
        }
        set back [expr {$end > $y ? -0.17 : 0.17}]
        rect metal1 [expr {$strip_x - $sense * 0.115}] $end [expr {$stub_x + $sense * 0.07}] [expr {$end + $back}]
        rect metal1 [expr {$stub_x - 0.07}] $end [expr {$stub_x + 0.07}] $goal
        if {$net ne "rail"} {
            to_track $net $stub_x
        }
    }
}

# dummy with gate, source and drain on its supply
proc dummy {side x w} {
    set type [expr {$side eq "p" ? "pfet" : "nfet"}]
    set y    $::row($side)
    set up   [expr {$side eq "p" ? 1 : -1}]
    place $type $w $x $y
    tie $side $x $w
    rect metal1 [expr {$x - 0.555}] [expr {$y - $up * $w / 2.0}] [expr {$x + 0.555}] $::rail($side)
    set pad [expr {$y - $up * ($w / 2.0 + $::contact($side))}]
    rect metal1 [expr {$x - 0.185}] [expr {$pad - 0.115}] [expr {$x + 0.185}] [expr {$pad + 0.115}]
}

# ----------------------------------------------------------------------
# TSPC halves and sign select
# ----------------------------------------------------------------------
# slot centres outward from the axis, p half at -x and n half at +x
proc slot {index sign} {
    return [expr {$sign * (1.5 + $index) * $::pitch}]
}

foreach {half sign toward} {p -1 1 n 1 -1} {
    # the n half swaps d and d_b at the transmission gates
    if {$half eq "p"} {
        set data d
        set other d_b
    } else {
        set data d_b
        set other d
    }

    fet p [slot 0 $sign] $toward 1.2  clk    y_$half  rail
    fet p [slot 1 $sign] $toward 1.0  clk    x_$half  link
    fet p [slot 2 $sign] $toward 1.0  d$half ""       rail
    fet p [slot 3 $sign] $toward 2.0  y_$half z_$half rail
    fet p [slot 4 $sign] $toward 3.0  z_$half rail    q$half
    fet p [slot 5 $sign] $toward 0.9  sign   $data    d$half
    fet p [slot 6 $sign] $toward 0.9  sign_b link     $other
    dummy p [slot 7 $sign] 0.9

    fet n [slot 0 $sign] $toward 2.0  x_$half y_$half link
    fet n [slot 1 $sign] $toward 2.0  clk    ""       rail
    fet n [slot 2 $sign] $toward 1.2  clk    z_$half  link
    fet n [slot 3 $sign] $toward 1.2  y_$half ""      rail
    fet n [slot 4 $sign] $toward 1.5  z_$half rail    q$half
    fet n [slot 5 $sign] $toward 0.5  d$half rail     x_$half
    fet n [slot 6 $sign] $toward 0.6  sign   $other   link
    fet n [slot 7 $sign] $toward 0.6  sign_b d$half   $data
    dummy n [slot 8 $sign] 0.6
}

# ----------------------------------------------------------------------
# Sign and data inverters on the axis
# ----------------------------------------------------------------------
fet p [expr {-$pitch / 2}] 1 0.84 sign rail sign_b
fet n [expr {-$pitch / 2}] 1 0.42 sign rail sign_b
fet p [expr {$pitch / 2}] -1 1.2  d    rail d_b
fet n [expr {$pitch / 2}] -1 0.6  d    rail d_b

# ----------------------------------------------------------------------
# Channel tracks, rails and well
# ----------------------------------------------------------------------
foreach net [array names users] {
    set low  [tcl::mathfunc::min {*}$users($net)]
    set high [tcl::mathfunc::max {*}$users($net)]
    rect metal2 $low [expr {$track($net) - 0.07}] $high [expr {$track($net) + 0.07}]
}

set edge [expr {[slot 8 1] + $pitch / 2 + 0.085}]
rect metal1 -$edge [expr {$rail(p) - 0.5}] $edge $rail(p)
rect metal1 -$edge $rail(n) $edge [expr {$rail(n) + 0.5}]
# one well over every PMOS ring, sized by the 3 um output device
set well [expr {[slot 7 1] + $pitch / 2 + 0.265}]
rect nwell -$well [expr {$row(p) - 2.595}] $well [expr {$row(p) + 2.595}]

# clock spine up the axis from its track to the top edge
rect via2   -0.14 [expr {$track(clk) - 0.14}] 0.14 [expr {$track(clk) + 0.14}]
rect metal2 -0.185 [expr {$track(clk) - 0.14}] 0.185 [expr {$track(clk) + 0.14}]
rect metal3 -0.165 [expr {$track(clk) - 0.165}] 0.165 $rail(p)

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------
proc pin {name layer x y index} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    port make $index
}

set left [tcl::mathfunc::min {*}$users(d)]
pin d    metal2 $left $track(d) 1
set left [tcl::mathfunc::min {*}$users(sign)]
pin sign metal2 $left $track(sign) 2
pin clk  metal3 0 [expr {$rail(p) - 0.2}] 3
pin qp   metal2 [lindex $users(qp) 0] $track(qp) 4
pin qn   metal2 [lindex $users(qn) 0] $track(qn) 5
pin vdd  metal1 0 [expr {$rail(p) - 0.25}] 6
pin vss  metal1 0 [expr {$rail(n) + 0.25}] 7

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------
file mkdir build/layout
select top cell
gds write build/layout/retime_ff.gds
quit -noprompt
