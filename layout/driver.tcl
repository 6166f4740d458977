# ----------------------------------------------------------------------
# driver.tcl   layout of the tapered differential driver
# ----------------------------------------------------------------------

# ----------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------
# Total width (um) and fingers of each device of the P chain, as in the
# schematic. The N chain is its mirror image. The final NMOS is drawn as
# 100 fingers of 9 um, because the final stages pair their fingers round
# each drain and so need an even count (the schematic has 90 of 10 um).
array set width {
    1n   6      1p   12
    2n   45     2p   90
    3n   240    3p   600
    4n   900    4p   3240
    c2n  11.2   c2p  22.4
    c3n  64     c3p  144
}
array set fingers {
    1n   2      1p   2
    2n   10     2p   20
    3n   40     3p   120
    4n   100    4p   324
    c2n  4      c2p  4
    c3n  16     c3p  36
}

# ----------------------------------------------------------------------
# Geometry (um)
# ----------------------------------------------------------------------
# A trunk of metal3 and metal4 carries the 200 mA peak of an output edge
# (coil current and C1 charge) at the kit's 14.9 mA/um rms limit of each
# layer (technology LEF, Tj = 90 C), which takes 6.7 um. The crossing at
# the axis carries half of it on one layer over the same width.
set pitch  0.48                     ;# generator finger pitch at l = 0.15
set bus    0.4                      ;# final-stage gate buses
set strap  0.5                      ;# drain and source straps off the diffusion
set g2p    [expr {$bus + 0.4}]      ;# final-stage gate contact, room for a bus
set trunk  7.0                      ;# output and supply trunks
set split  1.2                      ;# between the output trunks, against op-on coupling
set gap    [expr {$trunk + 1.8}]    ;# between the half rows, holds the crossings
set rail   3.0                      ;# pre-stage vdd rail
set column 1.6                      ;# between pre-stage columns
set group  4                        ;# final-stage drain pairs of a chain side by side

# ----------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------
proc i {um} { return [expr {int(round($um * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] \
               [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

# left half and its mirror image about the axis x = 0
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

proc via {layer x y {half 0.13}} {
    pair $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# kit device in a cell of its own, placed at (x, y) and mirrored
proc device {name kind w nf x y {extra {}}} {
    load $name -silent
    set params [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    sky130::sky130_fd_pr__${kind}_01v8_draw [dict merge $params [dict create w $w nf $nf guard 0] $extra]
    place $name $x $y
}

proc place {name x y} {
    load driver
    getcell $name child 0 0 parent [i $x] [i $y]
    if {$x != 0} { getcell $name h child 0 0 parent [i [expr {-$x}]] [i $y] }
}

# kit guard ring, tied to metal1 on one side (t or b)
proc ring {name tap width height side x y} {
    load $name -silent
    if {$tap eq "n"} {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    box values 0 0 0 0
    sky130::guard_ring $width $height [dict merge $sky130::ruleset $types [dict create full_metal 1 viag$side 100]]
    place $name $x $y
}

# Strap of the diffusion contact at x, the row centred at yc with half
# height top: metal1 and metal2 along the contact, then metal2 of width w
# out on side s to the trunk t0..t1. A source strap also ties the guard
# ring at distance edge.
proc strap {x yc top s w t0 t1 {edge 0}} {
    pair m1   [expr {$x - 0.13}] [expr {$yc - $top}] [expr {$x + 0.13}] [expr {$yc + $top}]
    pair m2   [expr {$x - 0.13}] [expr {$yc - $top}] [expr {$x + 0.13}] [expr {$yc + $top}]
    pair via1 [expr {$x - 0.13}] [expr {$yc - $top + 0.1}] [expr {$x + 0.13}] [expr {$yc + $top - 0.1}]
    if {$edge > 0} {
        pair m1 [expr {$x - 0.16}] [expr {$yc + $s * ($edge - 0.13)}] [expr {$x + 0.16}] [expr {$yc + $s * ($edge + 0.13)}]
        via via1 $x [expr {$yc + $s * $edge}]
    }
    set end [expr {$s > 0 ? $t1 - 0.15 : $t0 + 0.15}]
    pair m2 [expr {$x - 0.13}] [expr {$yc + $s * $top}] [expr {$x + 0.13}] [expr {$yc + $s * ($top + 0.15)}]
    pair m2 [expr {$x - $w / 2}] [expr {$yc + $s * ($top + 0.15)}] [expr {$x + $w / 2}] $end
    pair via2 [expr {$x - $w / 2}] [expr {$t0 + 0.5}] [expr {$x + $w / 2}] [expr {$t1 - 0.5}]
}

# ----------------------------------------------------------------------
# Crossing at the axis
# ----------------------------------------------------------------------
# Left of the axis net a runs at height ya and net b at yb, right of it
# the other way round, and each bus ends half + space from the axis. Net
# a crosses on layer la and net b on lb, through vias at its ends when
# the layers differ. With flip = -1 the crossing is mirrored, so that the
# two nets take turns on the lower layer.
proc cross {la lb cut half space ya yb w flip} {
    set e [expr {$half + $space}]
    set h [expr {$w / 2}]
    set low [expr {min($ya, $yb) - $h}]
    set high [expr {max($ya, $yb) + $h}]
    set shapes [list $la [expr {-$e}] [expr {$ya - $h}] $half [expr {$ya + $h}] \
                     $la [expr {-$half}] $low $half $high \
                     $la [expr {-$half}] [expr {$yb - $h}] $e [expr {$yb + $h}]]
    if {$cut eq ""} {
        lappend shapes $lb [expr {-$e}] [expr {$yb - $h}] $half [expr {$yb + $h}] \
                       $lb [expr {-$half}] $low $half $high \
                       $lb [expr {-$half}] [expr {$ya - $h}] $e [expr {$ya + $h}]
    } else {
        set v [expr {$e + 0.26}]
        lappend shapes $cut [expr {-$v}] [expr {$yb - 0.13}] [expr {-$e}] [expr {$yb + 0.13}] \
                       $cut $e [expr {$ya - 0.13}] $v [expr {$ya + 0.13}] \
                       $lb [expr {-$v - 0.03}] $low [expr {0.03 - $e}] $high \
                       $lb [expr {-$v - 0.03}] [expr {$ya - $h}] [expr {$v + 0.03}] [expr {$ya + $h}]
    }
    foreach {layer x1 y1 x2 y2} $shapes {
        rect $layer [expr {$flip * $x1}] $y1 [expr {$flip * $x2}] $y2
    }
}

# ----------------------------------------------------------------------
# Final stage, one half row
# ----------------------------------------------------------------------
# Fingers pair up round a drain, groups of pairs alternate between the
# chains and two dummies close each end. Groups count from the axis, so
# that the drains of both rows line up by chain. Group X (even) is the P
# chain in the left half and the N chain in the right half. Gate
# contacts alternate top and bottom, and each side has a far bus for X
# and a near bus for Y. Sources go out on side src to the trunk ts, X
# drains the other way to tx and Y drains to ty. Groups of four pairs
# keep op and on straps apart over most of their run to the trunks.
proc final_row {name kind w nf yc src tx ty ts feed} {
    global pitch gap bus strap g2p group
    set half [expr {$nf + 4}]
    set dummies [list 0 1 [expr {$half - 2}] [expr {$half - 1}]]
    set top [expr {$w / 2.0}]
    set near [expr {$top + 0.14 + $bus / 2}]
    set pad [expr {$top + $g2p}]
    set far [expr {$pad + 0.255 + $bus / 2}]
    set edge [expr {$far + $bus / 2 + 0.28}]

    # the dummies' gates go to their sources in local interconnect
    device $name $kind $w $half [expr {-$gap / 2 - $half * $pitch / 2}] $yc [dict create gate_to_polycont $g2p]
    load $name
    foreach f $dummies {
        set s [expr {$f % 2 ? 1 : -1}]
        set x [expr {($f + 0.5 - $half / 2.0) * $pitch}]
        box values [i [expr {$x - 0.15}]] [i [expr {$s * $pad - 0.12}]] [i [expr {$x + 0.15}]] [i [expr {$s * $pad + 0.12}]]
        erase m1
        erase mcon
    }
    load driver
    foreach f $dummies {
        set s [expr {$f % 2 ? 1 : -1}]
        set x [expr {-$gap / 2 - ($half - $f - 0.5) * $pitch}]
        pair li [expr {$x - $pitch / 2 - 0.085}] [expr {$yc + $s * ($top - 0.1)}] \
                [expr {$x + $pitch / 2 + 0.085}] [expr {$yc + $s * ($pad + 0.085)}]
    }

    # gate stubs to the far or near bus
    for {set f 2} {$f < $half - 2} {incr f} {
        set s [expr {$f % 2 ? 1 : -1}]
        set x [expr {-$gap / 2 - ($half - $f - 0.5) * $pitch}]
        set to [expr {($half - 3 - $f) / 2 / $group % 2 ? $near : $far}]
        pair m1 [expr {$x - 0.145}] [expr {$yc + $s * $pad}] [expr {$x + 0.145}] [expr {$yc + $s * $to}]
    }
    set first [expr {-$gap / 2 - ($half - 2.5) * $pitch - 0.145}]
    foreach s {1 -1} {
        pair m1 [expr {-$feed - 0.3}] [expr {$yc + $s * ($far - $bus / 2)}] -0.6 [expr {$yc + $s * ($far + $bus / 2)}]
        pair m1 $first [expr {$yc + $s * ($near - $bus / 2)}] -0.6 [expr {$yc + $s * ($near + $bus / 2)}]
        cross m1 m2 via1 0.2 0.4 [expr {$yc + $s * $far}] [expr {$yc + $s * $near}] $bus [expr {$s * $src}]
    }

    # sources to their trunk, drains to the trunk of their pair
    for {set c 0} {$c <= $half} {incr c} {
        set x [expr {-$gap / 2 - ($half - $c) * $pitch}]
        if {$c < 3 || $c > $half - 3 || $c % 2 == 0} {
            strap $x $yc $top $src $strap {*}$ts $edge
        } else {
            strap $x $yc $top [expr {-$src}] $strap {*}[expr {($half - 3 - $c) / 2 / $group % 2 ? $ty : $tx}]
        }
    }

    ring ${name}_ring [expr {$kind eq "pfet" ? "n" : "p"}] [expr {$gap + 2 * $half * $pitch + 1.2}] \
        [expr {2 * $edge}] [expr {$src > 0 ? "t" : "b"}] 0 $yc
    return [dict create top [expr {$yc + $far}] bottom [expr {$yc - $far}] near [expr {$yc - $near}] start $first]
}

# ----------------------------------------------------------------------
# Pre-stage device
# ----------------------------------------------------------------------
# Gate contacts join in a bus on each side, out to the column's gate line
# at x = gate. Sources go out on side src to the rail ts, drains the
# other way to the output bus tb.
proc stage {name kind w nf inner yc src gate ts tb edge} {
    # a single finger has no minimum effective length, so a shorter pitch
    set pitch [expr {$nf == 1 ? 0.44 : $::pitch}]
    set g2p [expr {$kind eq "pfet" ? 0.32 : 0.275}]
    set top [expr {$w / 2.0}]
    device $name $kind $w $nf [expr {$inner - $nf * $pitch / 2}] $yc

    foreach s {1 -1} {
        set y [expr {$yc + $s * ($top + $g2p)}]
        set x [expr {$inner - ($nf - ($nf > 1 && $s > 0) - 0.5) * $pitch}]
        pair m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$gate + 0.17}] [expr {$y + 0.115}]
    }
    for {set c 0} {$c <= $nf} {incr c} {
        set x [expr {$inner - ($nf - $c) * $pitch}]
        if {$c % 2 == 0} {
            strap $x $yc $top $src 0.3 {*}$ts $edge
        } else {
            strap $x $yc $top [expr {-$src}] 0.3 {*}$tb
        }
    }
    return [expr {$yc + $src * ($top + $g2p)}]
}

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------
# From the top: vdd_drv trunk, final PMOS, upper and lower output
# trunks, final NMOS, vss trunk, pre-stage NMOS and PMOS, vdd rail. The
# trunks lie over the gate buses and guard rings of the rows.
load driver -silent
units internal

set wp     [expr {double($width(4p)) / $fingers(4p)}]
set wn     [expr {double($width(4n)) / $fingers(4n)}]
set feed   [expr {$gap / 2 + ($fingers(4p) + 4) * $pitch + 2.1}]
set xmax   [expr {$feed + 1.0}]
set lower  [list 0.0 $trunk]
set upper  [list [expr {$trunk + $split}] [expr {2 * $trunk + $split}]]
set yp     [expr {[lindex $upper 1] + $wp / 2}]
set yn     [expr {-$wn / 2}]
set drv    [list [expr {$yp + $wp / 2}] [expr {$yp + $wp / 2 + $trunk}]]
set vss    [list [expr {-$wn - $trunk}] [expr {-$wn}]]

# the final and pre-stage NMOS strap into the upper and lower part of
# the vss trunk, so that their straps never meet
set share  [expr {$trunk / 2 - 0.3}]
set vssn   [list [expr {[lindex $vss 1] - $share}] [lindex $vss 1]]
set vsspre [list [lindex $vss 0] [expr {[lindex $vss 0] + $share}]]

# ----------------------------------------------------------------------
# Final stage and trunks
# ----------------------------------------------------------------------
set prow [final_row driver_p4 pfet $wp $fingers(4p) $yp 1 $upper $lower $drv $feed]
set nrow [final_row driver_n4 nfet $wn $fingers(4n) $yn -1 $upper $lower $vssn $feed]

# op takes the upper trunk left of the axis and the lower one right of
# it, on the other way round; metal5 stops short of the crossing
set e [expr {$trunk / 2 + 0.4}]
foreach {t0 t1} [concat $lower $upper] {
    pair m3 [expr {-$xmax}] $t0 [expr {-$e}] $t1
    pair m4 [expr {-$xmax}] $t0 [expr {-$e}] $t1
    pair via3 [expr {-$xmax + 0.2}] [expr {$t0 + 0.2}] [expr {-$e - 0.2}] [expr {$t1 - 0.2}]
}
foreach {t0 t1} [list 0.0 $trunk [expr {max($trunk + 1.6, [lindex $upper 0])}] [lindex $upper 1]] {
    pair m5 [expr {-$xmax}] $t0 [expr {-$e}] $t1
    pair via4 [expr {-$xmax + 0.3}] [expr {$t0 + 0.3}] [expr {-$e - 0.3}] [expr {$t1 - 0.3}]
}
cross m3 m4 "" [expr {$trunk / 2}] 0.4 [expr {[lindex $upper 0] + $trunk / 2}] [expr {$trunk / 2}] $trunk 1

foreach {t0 t1} [concat $drv $vss] {
    foreach layer {m3 m4 m5} { rect $layer [expr {-$xmax}] $t0 $xmax $t1 }
    rect via3 [expr {-$xmax + 0.2}] [expr {$t0 + 0.2}] [expr {$xmax - 0.2}] [expr {$t1 - 0.2}]
    rect via4 [expr {-$xmax + 0.3}] [expr {$t0 + 0.3}] [expr {$xmax - 0.3}] [expr {$t1 - 0.3}]
}

# ----------------------------------------------------------------------
# Pre-stages
# ----------------------------------------------------------------------
# Columns from the outer end inwards, each an N device over a P device
# with its gate line on the inner side. The cross-coupled pairs of the
# left half take n2 and n3 and drive p2 and p3.
set columns {c3 3 c2 2 1}
set wnmax 0
set wpmax 0
set span 0.8
foreach k $columns {
    set wnmax [expr {max($wnmax, double($width(${k}n)) / $fingers(${k}n))}]
    set wpmax [expr {max($wpmax, double($width(${k}p)) / $fingers(${k}p))}]
    set span [expr {$span + max($fingers(${k}n), $fingers(${k}p)) * $pitch + $column}]
}
set ynpre [expr {[lindex $vss 0] - 0.3 - $wnmax / 2}]
set edgen [expr {$wnmax / 2 + 0.795}]
set edgep [expr {$wpmax / 2 + 0.84}]
set yppre [expr {$ynpre - $edgen - 1.4 - $edgep}]
set out   [list [expr {$yppre + $wpmax / 2 + 0.3}] [expr {$ynpre - $wnmax / 2 - 0.3}]]
set mid   [expr {($ynpre - $edgen + $yppre + $edgep) / 2}]
set vdd   [list [expr {$yppre - $wpmax / 2 - 0.3 - $rail}] [expr {$yppre - $wpmax / 2 - 0.3}]]

# The chain sits by the axis, which keeps the stage-2 cross wires short,
# but clear of the final NMOS ring, so that n3 can drop to the outer pair.
set nring [expr {$gap / 2 + ($fingers(4n) + 4) * $pitch + 0.6}]
set inner [expr {min(-$gap / 2 - 1.0 - $span, -$nring - 1.8 - max($fingers(c3n), $fingers(c3p)) * $pitch)}]
set outer [expr {$inner - 0.6}]
foreach k $columns {
    set inner [expr {$inner + max($fingers(${k}n), $fingers(${k}p)) * $pitch}]
    set gate($k) [expr {$inner + 0.8}]
    set drain($k) $inner
    set ntop($k) [stage driver_${k}n nfet [expr {double($width(${k}n)) / $fingers(${k}n)}] $fingers(${k}n) \
        $inner $ynpre 1 $gate($k) $vsspre $out $edgen]
    set pbot($k) [stage driver_${k}p pfet [expr {double($width(${k}p)) / $fingers(${k}p)}] $fingers(${k}p) \
        $inner $yppre -1 $gate($k) $vdd $out $edgep]
    pair m1 [expr {$gate($k) - 0.17}] [expr {$pbot($k) - 0.17}] [expr {$gate($k) + 0.17}] [expr {$ntop($k) + 0.17}]
    set inner [expr {$inner + $column}]
}
set middle [expr {($gate(1) + 0.6 + $outer) / 2}]
ring driver_pre_ring_n p [expr {$gate(1) + 0.6 - $outer}] [expr {2 * $edgen}] t $middle $ynpre
ring driver_pre_ring_p n [expr {$gate(1) + 0.6 - $outer}] [expr {2 * $edgep}] b $middle $yppre

# stage outputs, each on to the next gate line
lassign $out o0 o1
pair m3 [expr {-$feed - 0.3}] $o0 [expr {$drain(3) + 0.2}] $o1
foreach {from to} {3 2 2 1} {
    pair m3 [expr {$gate($from) - 0.2}] $o0 [expr {$drain($to) + 0.2}] $o1
    pair m2 [expr {$gate($from) - 0.15}] [expr {$mid - 0.2}] [expr {$gate($from) + 0.15}] [expr {$mid + 0.2}]
    via via1 $gate($from) $mid
    via via2 $gate($from) $mid 0.14
}

lassign $vdd r0 r1
foreach layer {m3 m4} { rect $layer [expr {-$xmax}] $r0 $xmax $r1 }
rect via3 [expr {-$xmax + 0.2}] [expr {$r0 + 0.2}] [expr {$xmax - 0.2}] [expr {$r1 - 0.2}]

# ----------------------------------------------------------------------
# Final-stage gate feeds
# ----------------------------------------------------------------------
# p3 rises at the outer edge to the four far buses. n3 reaches the left
# cross-coupled pair from the near bus under the final NMOS.
pair m2 [expr {-$feed - 0.3}] [expr {$mid - 0.5}] [expr {-$feed + 0.3}] [expr {[dict get $prow top] + 0.2}]
via via2 [expr {-$feed}] $mid 0.3
foreach y [list [dict get $prow top] [dict get $prow bottom] [dict get $nrow top] [dict get $nrow bottom]] {
    via via1 [expr {-$feed}] $y
}
set yc3 [dict get $nrow near]
pair m1 [expr {$gate(c3) - 0.15}] [expr {$yc3 - $bus / 2}] [expr {[dict get $nrow start] + 0.3}] [expr {$yc3 + $bus / 2}]
pair m2 [expr {$gate(c3) - 0.15}] [expr {$ntop(c3) - 0.2}] [expr {$gate(c3) + 0.15}] [expr {$yc3 + 0.2}]
via via1 $gate(c3) $yc3
via via1 $gate(c3) $ntop(c3)

# ----------------------------------------------------------------------
# Inputs and the stage-2 cross-coupling
# ----------------------------------------------------------------------
# Under the vdd rail p2 crosses to the right at y1 and n2 to the left at
# y2, each from the gate line of stage 3 to the other half's pair.
set y1 [expr {$r0 - 0.6}]
set y2 [expr {$r0 - 1.6}]
set floor [expr {$r0 - 2.2}]
foreach {k side to} [list 3 1 $y1 3 -1 $y2 c2 1 $y2 c2 -1 $y1 1 1 $floor 1 -1 $floor] {
    set x [expr {$side * $gate($k)}]
    rect m2 [expr {$x - 0.15}] [expr {$to - 0.2}] [expr {$x + 0.15}] [expr {$pbot($k) + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$pbot($k) - 0.13}] [expr {$x + 0.13}] [expr {$pbot($k) + 0.13}]
}
foreach {x1 x2 y} [list $gate(3) [expr {-$gate(c2)}] $y1 $gate(c2) [expr {-$gate(3)}] $y2] {
    rect m1 [expr {min($x1, $x2) - 0.18}] [expr {$y - 0.18}] [expr {max($x1, $x2) + 0.18}] [expr {$y + 0.18}]
    foreach x [list $x1 $x2] {
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
}

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------
set index 0
foreach {name layer x1 y1 x2 y2} [list \
        ip      m2 [expr {$gate(1) - 0.15}] $floor [expr {$gate(1) + 0.15}] [expr {$floor + 0.3}] \
        in      m2 [expr {-$gate(1) - 0.15}] $floor [expr {-$gate(1) + 0.15}] [expr {$floor + 0.3}] \
        op      m4 [expr {-$xmax}] [lindex $upper 0] [expr {1 - $xmax}] [lindex $upper 1] \
        on      m4 [expr {$xmax - 1}] [lindex $upper 0] $xmax [lindex $upper 1] \
        vdd     m4 -0.5 $r0 0.5 $r1 \
        vdd_drv m4 -0.5 [lindex $drv 0] 0.5 [lindex $drv 1] \
        vss     m4 -0.5 [lindex $vss 0] 0.5 [lindex $vss 1]] {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    label $name c $layer
    port make [incr index]
}

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------
select top cell
file mkdir build/layout
gds write build/layout/driver.gds
quit -noprompt

# ----------------------------------------------------------------------
# Output-path resistance
# ----------------------------------------------------------------------
# Estimated from the drawn metal as the power-equivalent series
# resistance from port to device while one chain's final device conducts.
# Sheet resistances are those of the kit's technology LEF: metal1 and
# metal2 0.125, metal3 and metal4 0.047, metal5 0.0285 ohm per square.
# Vias are 9.3 (mcon), 4.5 (via), 3.41 (via2, via3) and 0.38 (via4) ohm a
# cut. The on path is the mirror image of the op path. The figures were
# worked out on the first drawing (81 and 25 drain pairs, 83 um trunk)
# and are scaled here by strap count and trunk length, not re-measured.
#
#   Part                                      PMOS, op up   NMOS, op down
#   drain straps (162 or 50 pairs)              0.02 ohm      0.06 ohm
#   output trunk to the op port                 0.26 ohm      0.29 ohm
#   source straps and vdd_drv or vss trunk      0.08 ohm      0.10 ohm
#   total                                       0.36 ohm      0.45 ohm
#
# A drain strap is 5 um of metal1 and metal2 (0.26 um each, 15 via cuts)
# along its contact, then 0.5 um of metal2 to 15 via2 cuts: 1.7 ohm to
# the near trunk and 3.7 ohm to the far one, which it reaches under the
# near trunk (8.2 um more). A trunk is 7 um of metal3 and metal4 under
# 6.6 to 7 um of metal5, 1.8 to 1.9 mohm per um. The op port is at the
# outer end of the upper trunk, about 166 um long. The left half's pairs
# feed that trunk along its length, and the right half's reach it through
# the lower trunk and a metal3 crossing of about two squares, so half the
# current runs the whole trunk. The supply trunks are fed at the axis.
