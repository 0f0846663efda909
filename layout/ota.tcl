# -----------------------------------------------------------------------------
# ota.tcl  placement and wiring of the folded-cascode OTA
# -----------------------------------------------------------------------------

file mkdir build/layout/ota
cd build/layout/ota

# Stale cells would be loaded and drawn over, so every run starts empty.
foreach stale [glob -nocomplain *.mag] {file delete $stale}

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y {reference "child 0 0"}} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell {*}$reference
}

# =============================================================================
# Device cells
# =============================================================================

# Every cell has its gate contact on top only, so the source and drain strips
# can run down to the wiring channel under the row. The generator's Metal2 gate
# strip sits 0.15 um from the drain strips, so gates are left on Metal1.
# Via1 and Metal2 cover only the lower 40 % of each strip, which cuts the
# drain-to-source coupling at the folding nodes.
proc device {name type w l nf} {
    global size
    load $name
    box 0 0 0 0
    set parameters [sg13g2::sg13_lv_${type}_defaults]
    dict set parameters w          $w
    dict set parameters l          $l
    dict set parameters nf         $nf
    dict set parameters botc       0
    dict set parameters conn_gates 1
    dict set parameters viagate    0
    dict set parameters viasrc     +40
    dict set parameters viadrn     +40
    dict set parameters doports    0
    sg13g2::sg13_lv_${type}_draw $parameters
    save $name
    set size($name) [list $w $l $nf]
}

device input   pmos 10   0.25  8
device dummy   pmos 10   0.25  2
device tail    pmos  4   0.5  30
device source  pmos  4   0.5   3
device load    pmos  4   0.5   5
device cascode nmos  5   0.5   6
device sink    nmos  2.5 2     9
device second  nmos  1   0.7   7

set rlength 10
load resistor
box 0 0 0 0
set parameters [sg13g2::rppd_defaults]
dict set parameters w       1
dict set parameters l       $rlength
dict set parameters bar     0
dict set parameters doports 0
sg13g2::rppd_draw $parameters
save resistor

load miller
box 0 0 0 0
set parameters [sg13g2::cap_cmim_defaults]
set millerside 24.2
dict set parameters w       $millerside
dict set parameters l       $millerside
dict set parameters doports 0
sg13g2::cap_cmim_draw $parameters
save miller

# =============================================================================
# Rows
# =============================================================================

load ota
box 0 0 0 0

set pitch      1.0
set ring       0.6
set gap        1.0
set ringmargin 1.5
set lines      {}

# A row is a list of {cell gate even odd}, centred on x = 0 and built
# upwards from y0. Source and drain lines run under the devices in the given
# order, gate lines over them, all on Metal3. Returns the top of the row's tap
# ring.
proc row {y0 bulk order chunks} {
    global size pitch ring gap ringmargin lines lastedge

    set width [expr {-$gap}]
    set gates {}
    foreach chunk $chunks {
        lassign $chunk cell gate even odd
        lassign $size($cell) w l nf
        set width [expr {$width + $nf * ($l + 0.38) + 0.3 + $gap}]
        if {[lsearch $gates $gate] < 0} {lappend gates $gate}
    }

    # line heights
    set y [expr {$y0 + $ring + 0.8}]
    foreach net $order {
        set busy($net) $y
        set y [expr {$y + $pitch}]
    }
    set bottom [expr {$y - $pitch + 1.0}]
    set top    [expr {$bottom + $w}]
    set gy     [expr {$top + 0.22}]
    set y      [expr {$gy + 1.1}]
    foreach net $gates {
        set gatey($net) $y
        set y [expr {$y + $pitch}]
    }
    set y1 [expr {$y - $pitch + 0.95}]

    # devices and their strips
    # A finger pitch is l plus two gate-to-contact spaces of 0.19 um. With the
    # gate contact on top only, the generator puts the diffusion centre
    # 0.095 um below the cell origin.
    set x [expr {-$width / 2.0}]
    foreach chunk $chunks {
        lassign $chunk cell gate even odd
        lassign $size($cell) w l nf
        set p  [expr {$l + 0.38}]
        set cx [expr {$x + 0.15 + $nf * $p / 2.0}]
        place $cell $cx [expr {$bottom + $w / 2.0 + 0.095}]
        for {set k 0} {$k <= $nf} {incr k} {
            set sx  [expr {$cx + ($k - $nf / 2.0) * $p}]
            set net [expr {$k % 2 ? $odd : $even}]
            set ly  $busy($net)
            rect metal2 [expr {$sx - 0.1}] [expr {$ly - 0.15}] [expr {$sx + 0.1}] [expr {$bottom + 0.5}]
            square via2 $sx $ly 0.1
            lappend span(b,$net) $sx
        }
        set ly $gatey($gate)
        rect metal1 [expr {$cx - 0.15}] [expr {$gy - 0.1}] [expr {$cx + 0.15}] [expr {$gy + 0.5}]
        square via1 $cx [expr {$gy + 0.35}] 0.1
        rect metal2 [expr {$cx - 0.1}] [expr {$gy + 0.2}] [expr {$cx + 0.1}] [expr {$ly + 0.15}]
        square via2 $cx $ly 0.1
        lappend span(g,$gate) $cx
        set x [expr {$x + $nf * $p + 0.3 + $gap}]
    }

    # tap ring
    set xl [expr {-$width / 2.0 - $ringmargin}]
    set xr [expr {$width / 2.0 + $ringmargin}]
    if {$bulk eq "vdd"} {
        set tap nsd
        set cut nsc
        rect nwell [expr {$xl - $ring - 0.5}] [expr {$y0 - 0.5}] [expr {$xr + $ring + 0.5}] [expr {$y1 + $ring + 0.5}]
    } else {
        set tap psd
        set cut psc
    }
    foreach {a b c d} [list [expr {$xl - $ring}] $y0 $xr [expr {$y0 + $ring}] \
                            [expr {$xl - $ring}] $y1 $xr [expr {$y1 + $ring}] \
                            [expr {$xl - $ring}] $y0 $xl [expr {$y1 + $ring}] \
                            $xr $y0 [expr {$xr + $ring}] [expr {$y1 + $ring}]] {
        rect $tap $a $b $c $d
        rect metal1 $a $b $c $d
        rect $cut [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
    }
    set xl [expr {$xl - $ring / 2.0}]
    set xr [expr {$xr + $ring / 2.0}]
    foreach sx [list $xl $xr] {
        square via1 $sx $busy($bulk) 0.2
        square via2 $sx $busy($bulk) 0.2
    }
    lappend span(b,$bulk) $xl $xr
    set lastedge [expr {$xr + $ring / 2.0}]

    # Every line spans the whole row, so the two halves of a pair see the same
    # wire whatever their place in the pattern. Trunks are reached later.
    foreach kind {b g} {
        set xs {}
        foreach key [array names span $kind,*] {set xs [concat $xs $span($key)]}
        set xs [lsort -real $xs]
        set from($kind) [lindex $xs 0]
        set to($kind)   [lindex $xs end]
    }
    foreach net $order {
        lappend lines [list $net $busy($net) $from(b) $to(b)]
    }
    foreach net $gates {
        lappend lines [list $net $gatey($net) $from(g) $to(g)]
    }
    return [expr {$y1 + $ring}]
}

# Rows from the bottom up. Where a device has an even finger count, its outer
# strips go to the quiet net, so the folding nodes and the tail see only
# shared diffusions. Pairs alternate ABBA, and the lines of the two halves are
# kept apart by a supply line. The strips to the lower line are the longer
# ones, so the halves take the lower line in turn from row to row. The output
# stage sits next to the Miller capacitors, and the folding nodes span only
# the rows that they join.
set abba {0 1 1 0 0 1 1 0 0 1 1 0}
proc pairs {cell count gates evens odds pattern} {
    set chunks {}
    foreach side [lrange $pattern 0 [expr {$count - 1}]] {
        lappend chunks [list $cell [lindex $gates $side] [lindex $evens $side] [lindex $odds $side]]
    }
    return $chunks
}

set quad {dummy vdd vdd vdd}

set y 0
set y [expr {[row $y vdd {outn vdd outp} [pairs load 12 {cm2 cm2} {outp outn} {vdd vdd} $abba]] + 3.0}]
set y [expr {[row $y vss {outp vss outn} [pairs second 4 {o1p o1n} {outp outn} {vss vss} $abba]] + 0.6}]
set y [expr {[row $y vss {foldp vss foldn} [pairs sink 4 {bnsink bnsink} {foldp foldn} {vss vss} $abba]] + 0.6}]
set y [expr {[row $y vss {foldn vss foldp} [pairs sink 4 {bnsink bnsink} {foldp foldn} {vss vss} {1 0 0 1}]] + 0.6}]
set y [expr {[row $y vss {foldp vss foldn} [pairs sink 4 {bnsink bnsink} {foldp foldn} {vss vss} $abba]] + 0.6}]
set y [expr {[row $y vss {o1n foldn vss foldp o1p} [pairs cascode 4 {bncas bncas} {o1p o1n} {foldp foldn} $abba]] + 3.0}]
set y [expr {[row $y vdd {foldp tail vdd foldn} [list $quad {input inn tail foldn} {input inp tail foldp} $quad]] + 0.6}]
set y [expr {[row $y vdd {foldn tail vdd foldp} [list $quad {input inp tail foldp} {input inn tail foldn} $quad]] + 0.6}]
set inedge $lastedge
set y [expr {[row $y vdd {tail vdd} [list {tail btail vdd tail}]] + 0.6}]
set y [expr {[row $y vdd {srcn vdd srcp} [pairs source 8 {cm1 cm1} {srcp srcn} {vdd vdd} $abba]] + 0.6}]
set y [row $y vdd {o1p srcp vdd srcn o1n} [pairs source 8 {bpcas bpcas} {o1p o1n} {srcp srcn} $abba]]

# =============================================================================
# Trunks
# =============================================================================

# Shared nets get a Metal4 trunk on both sides, so both halves are wired alike.
# The inputs, folding nodes and tail run over the rows just outside the input
# quad, which keeps the folding-node wiring short. The rest use the corridors.
set left  {srcp vdd vss btail cm1 bpcas bncas bnsink cm2 o1p outp}
set right {srcn vdd vss btail cm1 bpcas bncas bnsink cm2 o1n outn}
set index 0
foreach net {inp foldp tail} twin {inn foldn tail} {
    set trunkx(L,$net)  [expr {-$inedge - 1.0 - $index}]
    set trunkx(R,$twin) [expr {$inedge + 1.0 + $index}]
    incr index
}

set edge 0
foreach line $lines {
    set edge [expr {max($edge, [lindex $line 3])}]
}
set edge [expr {$edge + 1.5}]
set index 0
foreach net $left {
    set trunkx(L,$net) [expr {-$edge - $index}]
    incr index
}
set index 0
foreach net $right {
    set trunkx(R,$net) [expr {$edge + $index}]
    incr index
}
set outer [expr {$edge + $index}]

# =============================================================================
# Miller network
# =============================================================================

# Each side is a column of two capacitors under its nulling resistor, outside
# the trunks. The bottom plates reach the output trunk on Metal5, and the top
# plates reach the resistor on TopMetal1. The generator's capacitor is 1.2 um
# larger than its plate on Metal5, and the resistor's pads sit 1.06 um in from
# its left edge, 0.75 um above its foot and 1.23 um above its length.
proc miller {side sign o1 out} {
    global outer lines trunkx extra rlength millerside
    set foot [expr {$millerside + 1.2}]
    set upper [expr {$foot + 2.0}]
    set x0 [expr {$sign > 0 ? $outer + 3.0 : -$outer - 3.0 - $foot}]
    place miller $x0 0 {}
    place miller $x0 $upper {}
    rect metal5 [expr {$x0 + 2}] [expr {$foot - 0.8}] [expr {$x0 + $foot - 2}] [expr {$upper + 0.8}]

    set xr [expr {$x0 + $foot/2 - 1.06}]
    set yr [expr {$upper + $foot + 4.4}]
    place resistor $xr $yr {}
    set px [expr {$xr + 1.06}]

    # o1 end
    set py [expr {$yr + $rlength + 1.23}]
    square via2 $px $py 0.2
    set tx $trunkx($side,$o1)
    rect metal3 [expr {min($px, $tx) - 0.2}] [expr {$py - 0.15}] [expr {max($px, $tx) + 0.2}] [expr {$py + 0.15}]
    square via3 $tx $py 0.2
    lappend extra($side,$o1) $py

    # zero-side end up to TopMetal1 and down to the top plates
    set py [expr {$yr + 0.75}]
    square via2 $px $py 0.2
    square via3 $px $py 0.2
    square via4 $px $py 0.2
    square via5 $px $py 0.31
    rect metal6 [expr {$px - 1.0}] [expr {$upper + 14.2}] [expr {$px + 1.0}] [expr {$py + 1.0}]
    rect metal6 [expr {$px - 1.0}] [expr {$foot - 5.8}] [expr {$px + 1.0}] [expr {$upper + 8.2}]

    # bottom plates to the output trunk
    set tx $trunkx($side,$out)
    set ey [expr {$foot/2}]
    rect metal5 [expr {min($x0 + $foot/2, $tx) - 0.3}] [expr {$ey - 1.0}] [expr {max($x0 + $foot/2, $tx) + 0.3}] [expr {$ey + 1.0}]
    square via4 $tx $ey 0.2
    lappend extra($side,$out) $ey
}
miller L -1 o1p outp
miller R  1 o1n outn

# =============================================================================
# Lines to trunks
# =============================================================================

foreach line $lines {
    lassign $line net y xl xr
    set a [expr {$xl - 0.2}]
    set b [expr {$xr + 0.2}]
    foreach side {L R} {
        if {![info exists trunkx($side,$net)]} continue
        set tx $trunkx($side,$net)
        set a [expr {min($a, $tx - 0.3)}]
        set b [expr {max($b, $tx + 0.3)}]
        square via3 $tx $y 0.2
        lappend extra($side,$net) $y
    }
    rect metal3 $a [expr {$y - 0.15}] $b [expr {$y + 0.15}]
}

foreach key [array names trunkx] {
    lassign [split $key ,] side net
    set ys [lsort -real $extra($key)]
    set tx $trunkx($key)
    rect metal4 [expr {$tx - 0.2}] [expr {[lindex $ys 0] - 0.4}] [expr {$tx + 0.2}] [expr {[lindex $ys end] + 0.4}]
}

# =============================================================================
# Ports
# =============================================================================

foreach net {vdd vss inp inn outp outn o1p o1n foldp foldn cm1 cm2 btail bnsink bncas bpcas} {
    set side [expr {[info exists trunkx(L,$net)] ? "L" : "R"}]
    set tx $trunkx($side,$net)
    set ty [lindex [lsort -real $extra($side,$net)] 0]
    box [format %.3fum [expr {$tx - 0.2}]] [format %.3fum [expr {$ty - 0.4}]] \
        [format %.3fum [expr {$tx + 0.2}]] [format %.3fum [expr {$ty + 0.4}]]
    label $net c metal4
    select area label
    port make
    select clear
}

save ota
gds write ../ota.gds
quit -noprompt
