# -----------------------------------------------------------------------------
# switches.tcl  drawn bottom-plate switches and bootstrapped input gates
# -----------------------------------------------------------------------------

drc off
snap internal
set gds_file [file normalize build/layout/switches.gds]
file mkdir build/layout/switches
cd build/layout/switches
foreach stale [glob -nocomplain *.mag] {file delete $stale}

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

# Everything is drawn in a frame whose y axis may be flipped, so the n side
# and the second input gate of each side are the same code as their twins.
set fy 0.0
set fs 1

proc frame {y sign} {
    global fy fs
    set fy $y
    set fs $sign
}

proc gy {y} {
    global fy fs
    return [expr {$fy + $fs * $y}]
}

proc rect {layer x1 y1 x2 y2} {
    set a [gy $y1]
    set b [gy $y2]
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($a, $b)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($a, $b)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via stack from metal a up to metal b, with landing pads
proc stack {x y a b} {
    for {set m $a} {$m <= $b} {incr m} {
        square metal$m $x $y 0.4
        if {$m < $b} {square via$m $x $y 0.2}
    }
}

proc place {cell x y} {
    set y [gy $y]
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
}

# -----------------------------------------------------------------------------
# Device cells
# -----------------------------------------------------------------------------

# The generators draw at the origin whatever the box, so every device is a
# cell of its own. Each comes in two variants, with its gate contact on the
# top (u) or the bottom (d), so a flipped frame keeps the gate on its side.
proc device {name type w l nf} {
    global size
    foreach variant {u d} topc {1 0} botc {0 1} {
        load ${name}_$variant -silent
        box values 0 0 0 0
        if {$type eq "cap"} {
            set parameters [dict merge [sg13g2::cap_cmim_defaults] \
                [list w $w l $w doports 0]]
            sg13g2::cap_cmim_draw $parameters
        } else {
            set parameters [dict merge [sg13g2::sg13_lv_${type}_defaults] \
                [list w $w l $l nf $nf topc $topc botc $botc conn_gates 1 \
                     viagate 0 doports 0]]
            sg13g2::sg13_lv_${type}_draw $parameters
        }
        save ${name}_$variant
    }
    set size($name) [list $type $w $l $nf]
}

# amplify halves, input switch, output reset
device amp_n     nmos 2    0.13 125
device amp_p     pmos 2    0.13 125
device boot_sw   nmos 2    0.13 32
device reset_n   nmos 2    0.13 32
device reset_p   pmos 2    0.13 40

# bootstrapped gate
device boot_t    nmos 2    0.13 2
device boot_g    pmos 2    0.13 4
device boot_l    nmos 1    0.13 1
device boot_u    pmos 2    0.13 1
device boot_k    nmos 2    0.13 4
device boot_d    nmos 2    0.13 1
device boot_h    pmos 0.5  0.13 1
device boot_r    nmos 2    0.13 8
device boot_c    nmos 2    0.13 1
device boot_pa   nmos 0.5  0.13 1
device boot_pb   nmos 0.5  0.13 1
device boot_cb   cap  16.3 0    0
device boot_cp   cap  3.6  0    0

# boost sequence
device seq_qap   pmos 2    0.13 1
device seq_qan   nmos 0.5  0.5  1
device seq_qbn   nmos 1    0.13 1
device seq_qbp   pmos 2    0.13 1
device seq_qcn   nmos 2    0.13 1
device seq_qcp   pmos 2    0.13 2
device seq_lap   pmos 0.5  0.5  1
device seq_lan   nmos 0.5  0.13 1
device seq_lbn   nmos 2    0.13 1
device seq_lbp   pmos 2    0.13 2
device seq_pup   pmos 1    0.13 1
device seq_pun   nmos 0.5  0.5  1
device seq_pvn   nmos 1    0.13 1
device seq_pvp   pmos 2    0.13 1
device seq_cqa   cap  5.8  0    0
device seq_cla   cap  10.1 0    0

load switches -silent
box values 0 0 0 0

# Place a device whose diffusion spans y0 to y0 + w in the frame, from x0
# to the right, with its gate on side up (1) or down (-1). Returns the
# stripe centres.
proc device_at {name x0 y0 side} {
    global size fs
    lassign $size($name) type w l nf
    set pitch [expr {$l + 0.38}]
    set cx [expr {$x0 + 0.15 + $nf * $pitch / 2.0}]
    set variant [expr {$side * $fs > 0 ? "u" : "d"}]
    set centre [gy [expr {$y0 + $w / 2.0}]]
    set origin [expr {$centre + ($variant eq "u" ? 0.095 : -0.095)}]
    box values [format %.3fum $cx] [format %.3fum $origin] [format %.3fum $cx] [format %.3fum $origin]
    getcell ${name}_$variant child 0 0
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$x0 + 0.15 + $k * $pitch}]
    }
    return $stripes
}

proc width_of {name} {
    global size
    lassign $size($name) type w l nf
    return [expr {$nf * ($l + 0.38) + 0.3}]
}

# -----------------------------------------------------------------------------
# Straps and transmission gates
# -----------------------------------------------------------------------------

# wide strap on Metal2 to Metal4, vias all along
proc strap {x1 y1 x2 y2 {top 4}} {
    foreach layer {metal2 metal3 metal4} {rect $layer $x1 $y1 $x2 $y2}
    set a [expr {$x1 + 0.1}]
    set b [expr {$x2 - 0.1}]
    rect via2 $a [expr {$y1 + 0.1}] $b [expr {$y2 - 0.1}]
    rect via3 $a [expr {$y1 + 0.1}] $b [expr {$y2 - 0.1}]
    if {$top == 5} {
        rect metal5 $x1 $y1 $x2 $y2
        rect via4 $a [expr {$y1 + 0.1}] $b [expr {$y2 - 0.1}]
    }
}

# Taps are drawn as psd and nsd, because Magic writes nBuLay under any well
# that holds its ntap type.
proc tap {kind x1 y1 x2 y2} {
    set type [dict get {ptap psd ntap nsd} $kind]
    rect $type $x1 $y1 $x2 $y2
    rect [string index $type 0]sc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# A transmission gate drawn as two stacked rows over the frame's y = 0:
# strap A, the NMOS row, the PMOS row, strap B. The fingers of both rows line
# up, so each drain or source column runs unbroken on Metal2 through both
# rows to its strap, even columns to A and odd ones to B. A p-tap runs under
# A and an n-tap under B. Returns the y of the NMOS and PMOS gate lines.
proc tgate {ncell pcell x0 xs x1 {top 4}} {
    set ns [device_at $ncell $x0 3.5 1]
    set ps [device_at $pcell $x0 6.7 -1]
    set columns [expr {[llength $ns] > [llength $ps] ? $ns : $ps}]
    set k 0
    foreach x $columns {
        if {$k % 2 == 0} {
            rect metal2 [expr {$x - 0.1}] 1.0 [expr {$x + 0.1}] 8.67
        } else {
            rect metal2 [expr {$x - 0.1}] 3.53 [expr {$x + 0.1}] 11.2
        }
        incr k
    }
    strap $xs 0 $x1 3.0
    strap $xs 9.2 $x1 12.2 $top
    set xe [expr {[lindex $columns end] + 0.3}]
    tap ptap [expr {$x0 - 0.3}] 1.2 $xe 1.8
    tap ntap [expr {$x0 - 0.3}] 10.4 $xe 11.0
    rect nwell [expr {$x0 - 0.6}] 6.39 [expr {$xe + 0.3}] 11.31
    return [list 5.72 6.48 [lindex $ns end] [lindex $ps end]]
}

# -----------------------------------------------------------------------------
# Device rows
# -----------------------------------------------------------------------------

# A row of small devices in the frame, from x0 to the right. Source and drain
# lines run on Metal3 under the row in the order given, gate lines over it.
# A chunk is {n|p cell gate even odd} or {ptap|ntap net}. PMOS chunks and
# n-taps of one well sit together and the well is drawn around them. Every
# line is recorded for the trunks.
set lines {}
set pitch 0.8

proc row {x0 y0 order gates chunks} {
    global size pitch lines
    set y $y0
    foreach net $order {
        set sd($net) $y
        set y [expr {$y + $pitch}]
    }
    set bottom [expr {$y - $pitch + 0.8}]
    set wmax 0
    foreach chunk $chunks {
        if {[lindex $chunk 0] in {n p}} {
            set wmax [expr {max($wmax, [lindex $size([lindex $chunk 1]) 1])}]
        }
    }
    set y [expr {$bottom + $wmax + 1.32}]
    foreach net $gates {
        set gl($net) $y
        set y [expr {$y + $pitch}]
    }

    set x $x0
    set well {}
    set last ""
    foreach chunk $chunks {
        set kind [lindex $chunk 0]
        if {$kind in {p ntap}} {set here [lindex $chunk end]} else {set here ""}
        if {$here ne $last} {
            if {$last ne ""} {
                lassign $well a b
                rect nwell [expr {$a - 0.4}] [expr {$bottom - 0.5}] [expr {$b + 0.4}] [expr {$bottom + $wmax + 0.6}]
            }
            if {$x > $x0} {set x [expr {$x + 1.2}]}
            set well [list $x $x]
        }
        set last $here
        if {$kind in {ptap ntap}} {
            set net [lindex $chunk 1]
            tap $kind $x $bottom [expr {$x + 0.6}] [expr {$bottom + 1.0}]
            set sx [expr {$x + 0.3}]
            square via1 $sx [expr {$bottom + 0.5}] 0.2
            rect metal2 [expr {$sx - 0.1}] [expr {$sd($net) - 0.15}] [expr {$sx + 0.1}] [expr {$bottom + 0.7}]
            square via2 $sx $sd($net) 0.2
            lappend span(sd,$net) $sx
            set x [expr {$x + 0.6}]
        } else {
            lassign $chunk kind cell gate even odd
            lassign $size($cell) type w l nf
            set stripes [device_at $cell $x $bottom 1]
            set k 0
            foreach sx $stripes {
                set net [expr {$k % 2 ? $odd : $even}]
                rect metal2 [expr {$sx - 0.1}] [expr {$sd($net) - 0.15}] [expr {$sx + 0.1}] [expr {$bottom + 0.5}]
                square via2 $sx $sd($net) 0.2
                lappend span(sd,$net) $sx
                incr k
            }
            set cx [expr {($x + [lindex $stripes end] + 0.15) / 2.0}]
            set bar [expr {$bottom + $w + 0.22}]
            rect metal1 [expr {$cx - 0.15}] [expr {$bar - 0.1}] [expr {$cx + 0.15}] [expr {$bar + 0.5}]
            square via1 $cx [expr {$bar + 0.35}] 0.2
            rect metal2 [expr {$cx - 0.1}] [expr {$bar + 0.2}] [expr {$cx + 0.1}] [expr {$gl($gate) + 0.15}]
            square via2 $cx $gl($gate) 0.2
            lappend span(gl,$gate) $cx
            set x [expr {$x + [width_of $cell]}]
        }
        if {$here ne ""} {lset well 1 $x}
        set x [expr {$x + 1.0}]
    }
    if {$last ne ""} {
        lassign $well a b
        rect nwell [expr {$a - 0.4}] [expr {$bottom - 0.5}] [expr {$b + 0.4}] [expr {$bottom + $wmax + 0.6}]
    }

    foreach key [array names span] {
        lassign [split $key ,] channel net
        set y [set ${channel}($net)]
        set xs [lsort -real $span($key)]
        set xl [expr {[lindex $xs 0] - 0.2}]
        set xr [expr {[lindex $xs end] + 0.2}]
        rect metal3 $xl [expr {$y - 0.15}] $xr [expr {$y + 0.15}]
        lappend lines [list $net [gy $y] $xl $xr]
    }
    return [list $x [expr {$gl([lindex $gates end]) + 0.5}]]
}

# A vertical Metal4 trunk at x joining every recorded line of net whose y
# lies between y1 and y2 (global), each line stretched to the trunk, and
# reaching the extra global points given. Side keeps to the lines that end
# left or right of the trunk.
proc trunk {net x y1 y2 {extra {}} {side both}} {
    global lines fy fs
    set saved [list $fy $fs]
    set ys $extra
    foreach line $lines {
        lassign $line name y xl xr
        if {$name ne $net || $y < min($y1, $y2) || $y > max($y1, $y2)} continue
        if {($side eq "left" && $xr > $x) || ($side eq "right" && $xl < $x)} continue
        frame 0 1
        rect metal3 [expr {min($xl, $x - 0.2)}] [expr {$y - 0.15}] [expr {max($xr, $x + 0.2)}] [expr {$y + 0.15}]
        square via3 $x $y 0.2
        lappend ys $y
    }
    set ys [lsort -real $ys]
    frame 0 1
    rect metal4 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.3}]
    frame {*}$saved
    return $ys
}

# -----------------------------------------------------------------------------
# Bootstrapped input gate
# -----------------------------------------------------------------------------

# Drawn in a frame whose y = 0 is the edge of its output strap. The switch
# sits at the port end of the strap with its input strap over it, and the
# boost capacitor right beside it, so the gate runs 22 um under the low plate
# and the boost and low plates reach the row of small devices directly.
set boot_row {
    {ntap high high}
    {p boot_g  lift    high  gate high}
    {n boot_c  pump    high  vdd}
    {n boot_t  gate    in    low}
    {n boot_r  late    vss   low}
    {ptap vss}
    {n boot_l  pairup  lift  low}
    {n boot_k  vdd     gate  knee}
    {n boot_d  release knee  vss}
    {n boot_pa pump    vdd   pair}
    {n boot_pb pair    pump  vdd}
    {ntap vdd vdd}
    {p boot_u  pairup  lift  vdd  vdd}
    {p boot_h  release knee  vdd  vdd}
}

proc bootgate {base sign} {
    global boot_row capx
    frame $base $sign

    # input switch, outputs down into the strap, inputs up
    set k 0
    foreach x [device_at boot_sw 1.5 0.5 1] {
        if {$k % 2 == 0} {
            rect metal2 [expr {$x - 0.1}] -0.4 [expr {$x + 0.1}] 1.0
        } else {
            rect metal2 [expr {$x - 0.1}] 2.0 [expr {$x + 0.1}] 3.6
        }
        incr k
    }
    strap 0 3.3 18.4 5.3

    # gate wire under the boost capacitor
    rect metal1 17.9 2.64 18.6 2.80
    rect metal1 18.4 2.57 39.7 2.87
    rect metal1 39.3 2.57 39.7 3.3
    stack 39.5 3.1 1 3
    rect metal3 39.3 2.95 41.5 3.25

    # boost capacitor, low plate on Metal5 and boost node on TopMetal1
    place boot_cb_u 28.75 9.25
    rect metal5 37.5 16.0 42.25 17.5
    square via4 41.8 16.75 0.2
    square metal4 41.8 16.75 0.4
    rect metal6 36.7 10.0 43.5 11.8
    square via5 42.6 10.9 0.62
    square metal5 42.6 10.9 0.9
    square via4 42.6 10.9 0.2
    square metal4 42.6 10.9 0.4

    # small devices
    lassign [row 40.5 0.7 {vss low high gate in lift knee vdd pair pump} \
                 {lift gate late pairup vdd release pump pair} $boot_row] xend top
    rect metal3 18.0 3.75 50.0 4.05

    set y1 [gy 0]
    set y2 [gy 18.5]
    trunk gate 41.0 $y1 $y2
    trunk low  41.8 $y1 $y2 [list [gy 16.75]]
    trunk high 42.6 $y1 $y2 [list [gy 10.9]]
    trunk lift 44.2 $y1 $y2

    # pump capacitors, top plates to the row and bottom plates to the trunks
    set capx [expr {$xend + 6.0}]
    set x $capx
    place boot_cp_u $x 3.5
    place boot_cp_u $x 9.8
    rect metal6 [expr {$x - 5.4}] 2.6 [expr {$x - 1.6}] 4.4
    rect metal6 [expr {$x - 6.2}] 8.9 [expr {$x - 1.6}] 10.7
    foreach {net xv yv} [list pair [expr {$x - 4.4}] 3.5 pump [expr {$x - 5.2}] 9.8] {
        square via5 $xv $yv 0.62
        square metal5 $xv $yv 0.9
        square via4 $xv $yv 0.2
        square metal4 $xv $yv 0.4
        trunk $net $xv $y1 $y2 [list [gy $yv]]
    }
    rect metal5 [expr {$x + 2.4}] 2.5 [expr {$x + 3.65}] 4.5
    rect metal5 [expr {$x + 2.4}] 8.8 [expr {$x + 4.45}] 10.8
    foreach xv [list [expr {$x + 3.2}] [expr {$x + 4.0}]] yv {3.5 9.8} {
        square via4 $xv $yv 0.2
        square metal4 $xv $yv 0.4
    }
    return [list [gy 3.5] [gy 9.8]]
}

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

# The p side lies above y = 0 and the n side is its mirror image. From the
# centre out: the C1 shorting gate (botn1 under, botp1 over), the two input
# gates of the side back to back, the C2 gate to the output. Port straps end
# on the left edge, which faces the array; clocks run up the right edge.
set strap_end 66.0
set band      [list 6.1 44.1]

frame -6.1 1
set centre_gates [tgate amp_n amp_p 1.5 0 $strap_end]

set pumpup_points {}
set pairup_points {}
foreach sign {1 -1} {
    lassign $band inner outer
    lassign [bootgate [expr {$sign * $inner}] $sign] pa pb
    lappend pairup_points $pa
    lappend pumpup_points $pb
    lassign [bootgate [expr {$sign * $outer}] [expr {-$sign}]] pa pb
    lappend pairup_points $pa
    lappend pumpup_points $pb
    frame [expr {$sign * $outer}] $sign
    set amp_gates($sign) [tgate amp_n amp_p 1.5 0 $strap_end 5]
}

# Trunks of the shared nets and supplies, one set for the input gates and
# one for the boost sequence, whose lines would otherwise cross in between.
# The two sets are joined over the centre, where no line runs.
set x_pairup  [expr {$capx + 3.2}]
set x_pumpup  [expr {$capx + 4.0}]
set x_release [expr {$capx + 5.0}]
set x_late    [expr {$capx + 5.8}]
set x_vdd     [expr {$capx + 6.8}]
set x_vss     [expr {$capx + 8.0}]
set x_right   [expr {$capx + 14.5}]

# -----------------------------------------------------------------------------
# Amplify gates to the clock edge
# -----------------------------------------------------------------------------

# Gate lines leave each amplify gate on its right end. The C2 gates take
# Metal3 to the clock straps; the C1 gate at the centre takes Metal5 over the
# output reset.
set x_p1  [expr {$x_right + 26.0}]
set x_p1b [expr {$x_right + 27.2}]
set x_p2  [expr {$x_right + 28.4}]
set x_p2b [expr {$x_right + 29.6}]

proc gate_exit {gates top} {
    global lines
    lassign $gates yn yp xn xp
    set k 0
    foreach y [list $yn $yp] xl [list $xn $xp] net {p2 p2b} {
        set xs [expr {66.6 + $k}]
        rect metal1 $xl [expr {$y - 0.08}] [expr {$xs + 0.2}] [expr {$y + 0.08}]
        stack $xs $y 1 $top
        if {$top == 3} {
            lappend lines [list $net [gy $y] $xs $xs]
        }
        incr k
    }
}

frame -6.1 1
gate_exit $centre_gates 5
foreach y {-0.38 0.38} x [list $x_p2 $x_p2b] {
    frame 0 1
    rect metal5 66.4 [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    stack $x $y 4 5
}
foreach sign {1 -1} {
    frame [expr {$sign * 44.1}] $sign
    gate_exit $amp_gates($sign) 3
}

# tap lines to the supply trunks
frame 0 1
foreach {y x} [list -4.6 $x_vss 4.6 $x_vdd 45.6 $x_vss 54.8 $x_vdd -45.6 $x_vss -54.8 $x_vdd] {
    set xr [expr {abs($y) < 5 ? $x_right + 0.6 : $x + 0.3}]
    rect metal1 65.5 [expr {$y - 0.2}] $xr [expr {$y + 0.2}]
    stack $x $y 1 4
}

# -----------------------------------------------------------------------------
# Output reset and boost sequence
# -----------------------------------------------------------------------------

frame -6.1 1
set reset_gates [tgate reset_n reset_p [expr {$x_right + 0.5}] $x_right [expr {$x_right + 22.0}]]
lassign $reset_gates yn yp xn xp
foreach y [list $yn $yp] xl [list $xn $xp] net {p1 p1b} xs [list [expr {$x_right + 22.5}] [expr {$x_right + 23.3}]] {
    rect metal1 $xl [expr {$y - 0.08}] [expr {$xs + 0.2}] [expr {$y + 0.08}]
    stack $xs $y 1 3
    lappend lines [list $net [gy $y] $xs $xs]
}

# outputs down to the reset straps on Metal5
frame 0 1
foreach sign {1 -1} {
    set a [expr {$x_right + 18.5}]
    set b [expr {$x_right + 20.5}]
    rect metal5 66.0 [expr {$sign * 53.8}] $b [expr {$sign * 55.8}]
    rect metal5 $a [expr {$sign * 3.1}] $b [expr {$sign * 55.8}]
    rect via4 [expr {$a + 0.1}] [expr {$sign * 3.2}] [expr {$b - 0.1}] [expr {$sign * 6.0}]
}

# The delay capacitors sit under the reset on the n side, where no line
# runs, and reach the rows on Metal4 trunks beyond the reset's right end.
set order {pairx pairup release latex late pumpx pumpup}
set gates {p1 p1b pairx pairup latex pumpx}
frame 0 1
row [expr {$x_right + 0.5}] 8.0 [concat vss $order] $gates {
    {ptap vss}
    {n seq_qan p1     pairx   vss}
    {n seq_qbn pairx  pairup  vss}
    {n seq_qcn pairup release vss}
    {n seq_lan p1b    latex   vss}
    {n seq_lbn latex  late    vss}
    {n seq_pun p1b    pumpx   vss}
    {n seq_pvn pumpx  pumpup  vss}
}
row [expr {$x_right + 0.5}] 23.0 [concat vdd $order] $gates {
    {ntap vdd vdd}
    {p seq_qap p1     pairx   vdd vdd}
    {p seq_qbp pairx  pairup  vdd vdd}
    {p seq_qcp pairup release vdd vdd}
    {p seq_lap p1b    latex   vdd vdd}
    {p seq_lbp latex  late    vdd vdd}
    {p seq_pup p1b    pumpx   vdd vdd}
    {p seq_pvp pumpx  pumpup  vdd vdd}
}

foreach {cell net x y side} [list \
        seq_cqa_u pairx [expr {$x_right + 4.0}] -12.5 7.0 \
        seq_cla_u latex [expr {$x_right + 6.0}] -25.0 11.3 \
        seq_cqa_u pumpx [expr {$x_right + 4.0}] -37.5 7.0] {
    place $cell $x $y
    set half [expr {$side / 2.0}]
    set xt [expr {$x_right + 23.0 + 0.8 * [lsearch {pairx latex pumpx} $net]}]
    rect metal6 [expr {$x + $half - 0.8}] [expr {$y - 0.9}] [expr {$xt + 1.0}] [expr {$y + 0.9}]
    square via5 $xt $y 0.62
    square metal5 $xt $y 0.9
    square via4 $xt $y 0.2
    square metal4 $xt $y 0.4
    trunk $net $xt -40 40 [list $y]
    rect metal5 [expr {$x_vss - 0.4}] [expr {$y - 1.0}] [expr {$x - $half}] [expr {$y + 1.0}]
    rect via4 [expr {$x_vss - 0.3}] [expr {$y - 0.9}] [expr {$x_vss + 0.3}] [expr {$y + 0.9}]
}

# -----------------------------------------------------------------------------
# Trunks and clock straps
# -----------------------------------------------------------------------------

set top 56.3
set jumper -2.0
foreach {net x} [list pairup $x_pairup pumpup $x_pumpup release $x_release \
                     late $x_late vdd $x_vdd vss $x_vss] {
    set xr [expr {$capx + 9.2 + 0.8 * [lsearch {pairup pumpup release late vdd vss} $net]}]
    rect metal3 [expr {$x - 0.2}] [expr {$jumper - 0.15}] [expr {$xr + 0.2}] [expr {$jumper + 0.15}]
    square via3 $x $jumper 0.2
    square via3 $xr $jumper 0.2
    set extra [list $jumper]
    if {$net eq "pairup"} {set extra [concat $extra $pairup_points]}
    if {$net eq "pumpup"} {set extra [concat $extra $pumpup_points]}
    trunk $net $x  -$top $top $extra left
    trunk $net $xr -$top $top [list $jumper] right
    set jumper [expr {$jumper + 0.8}]
}
foreach {net x} [list vdd $x_vdd vss $x_vss p1 $x_p1 p1b $x_p1b p2 $x_p2 p2b $x_p2b] {
    if {$net ni {vdd vss}} {trunk $net $x -$top $top}
    set half [expr {$net in {vdd vss} ? 0.4 : 0.3}]
    rect metal4 [expr {$x - $half}] -$top [expr {$x + $half}] $top
}

# input bars joining the two input straps of each side
foreach sign {1 -1} {
    rect metal4 0 [expr {$sign * 9.4}] 1.2 [expr {$sign * 40.8}]
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set ports [list \
    vdd   metal4 $x_vdd 55.5 \
    vss   metal4 $x_vss 55.5 \
    vinp  metal4 0.6    25.1 \
    vinn  metal4 0.6    -25.1 \
    botp1 metal4 0.6    4.6 \
    botp2 metal4 0.6    45.6 \
    botn1 metal4 0.6    -4.6 \
    botn2 metal4 0.6    -45.6 \
    voutp metal4 0.6    54.8 \
    voutn metal4 0.6    -54.8 \
    p1    metal4 $x_p1  55.5 \
    p1b   metal4 $x_p1b 55.5 \
    p2    metal4 $x_p2  55.5 \
    p2b   metal4 $x_p2b 55.5]
set index 1
foreach {name layer x y} $ports {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make $index
    incr index
}

select top cell
puts "switches bbox [box values]"
save switches
gds write $gds_file
quit -noprompt
