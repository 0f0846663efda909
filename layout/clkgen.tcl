# -----------------------------------------------------------------------------
# clkgen.tcl  placement and wiring of the two-phase clock generator
# -----------------------------------------------------------------------------

drc off
snap internal
file mkdir build/layout/clkgen
cd build/layout/clkgen

# Stale cells would be loaded and drawn over, so every run starts empty.
foreach stale [glob -nocomplain *.mag] {file delete $stale}

# coordinates on the 5 nm grid
proc at {value} {
    format %.3fum [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [at $x1] [at $y1] [at $x2] [at $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y {orientation {}}} {
    box [at $x] [at $y] [at $x] [at $y]
    getcell $cell {*}$orientation child 0 0
}

# =============================================================================
# Device cells
# =============================================================================

# Gate contacts on top only, so every source and drain strip runs down to the
# lines under its row.
proc mos {name type w l nf} {
    global size
    load clkgen_$name -silent
    box 0 0 0 0
    set parameters [dict merge [sg13g2::sg13_lv_${type}_defaults] \
        [list w $w l $l nf $nf topc 1 botc 0 conn_gates 1 viagate 0 \
             viasrc +40 viadrn +40 doports 0]]
    sg13g2::sg13_lv_${type}_draw $parameters
    save clkgen_$name
    set size($name) [list $w $l $nf]
}

mos n05   nmos 0.5 0.13  1
mos n1    nmos 1   0.13  1
mos n3    nmos 3   0.13  1
mos nlong nmos 0.5 0.5   1
mos nout  nmos 2   0.13  6
mos p12   pmos 1.2 0.13  1
mos p25   pmos 2.5 0.13  1
mos p4    pmos 4   0.13  1
mos p6    pmos 6   0.13  1
mos p75   pmos 7.5 0.13  1
mos plong pmos 1   0.5   1
mos pout  pmos 2   0.13 15

proc resistor {name length} {
    load clkgen_$name -silent
    box 0 0 0 0
    set parameters [dict merge [sg13g2::rppd_defaults] \
        [list w 0.5 l $length bar 0 doports 0]]
    sg13g2::rppd_draw $parameters
    save clkgen_$name
}

resistor rgap  30
resistor rhold 65

load clkgen_cdelay -silent
box 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 7 l 7 doports 0}]
save clkgen_cdelay

load clkgen -silent
box 0 0 0 0

# =============================================================================
# Floorplan
# =============================================================================

# Columns from west to east, each an NMOS over its PMOS, as {cell gate even
# odd}. The output stages sit along the south edge, the logic behind them.
set drivers {
    h2  {nout h1  vss p2b}  {pout h1  vdd p2b}
    h1  {n3   g1  vss h1}   {p75  g1  vdd h1}
    g1  {n1   f2  vss g1}   {p25  f2  vdd g1}
    k1  {n1   g1  vss k1}   {p25  g1  vdd k1}
    k2  {n3   k1  vss k2}   {p75  k1  vdd k2}
    k3  {nout k2  vss p2}   {pout k2  vdd p2}
    b2  {nout b1  vss p1b}  {pout b1  vdd p1b}
    b1  {n3   lb  vss b1}   {p75  lb  vdd b1}
    c1  {n1   lb  vss c1}   {p25  lb  vdd c1}
    c2  {n3   c1  vss c2}   {p75  c1  vdd c2}
    c3  {nout c2  vss p1}   {pout c2  vdd p1}
    a1  {n1   e1  vss a1b}  {p25  e1  vdd a1b}
    a2  {n3   a1b vss p1a}  {p6   a1b vdd p1a}
}

set logic {
    q2  {n05   q1r vss ckr}  {p12   q1r vdd ckr}
    q3b {n1    ckr q3s ckn}  {p12   ckr vdd ckn}
    q3a {n1    ck  vss q3s}  {p12   ck  vdd ckn}
    q4  {n1    ckn vss ckd}  {p25   ckn vdd ckd}
    in1 {n1    clk vss ckb}  {p25   clk vdd ckb}
    in2 {n1    ckb vss ck}   {p25   ckb vdd ck}
    f1  {n05   p1  vss f1a}  {p12   p1  vdd f1a}
    r2a {n1    ckd vss f2}   {p4    ckd vdd r2s}
    r2b {n1    x1  vss f2}   {p4    x1  r2s f2}
    f2  {n05   f1r vss x1}   {p12   f1r vdd x1}
    f3  {n05   p2  vss f2a}  {p12   p2  vdd f2a}
    l1b {n1    ed  vss lb}   {p4    ed  l1s lb}
    l1a {n1    e1  vss lb}   {p4    e1  vdd l1s}
    d4  {nlong d3  vss ed}   {plong d3  vdd ed}
    d3  {nlong d2  vss d3}   {plong d2  vdd d3}
    d2  {nlong d1  vss d2}   {plong d1  vdd d2}
    d1  {nlong e1  vss d1}   {plong e1  vdd d1}
    r1a {n1    ckb vss e1}   {p4    ckb vdd r1s}
    r1b {n1    x2  vss e1}   {p4    x2  r1s e1}
    f4  {n05   f2r vss x2}   {p12   f2r vdd x2}
    q1  {n05   ck  vss q1a}  {p12   ck  vdd q1a}
}

set ring    0.6
set line    0.3
set space   0.3
set wide    {vdd 0.8 vss 0.8 p1a 0.8 p1 0.8 p1b 0.8 p2 0.8 p2b 0.8}
set straps  {p1a 2.0 p1 2.0 p1b 2.0 p2 2.0 p2b 2.0}
set inner   68.0

proc width {net} {
    global wide line
    expr {[dict exists $wide $net] ? [dict get $wide $net] : $line}
}

proc footprint {cell} {
    global size
    lassign $size($cell) w l nf
    expr {$nf * ($l + 0.38) + 0.3}
}

# Columns are spread over the inner width, so both sections line up with the
# resistor strips above them.
proc columns {spec} {
    global inner
    set total 0
    foreach {name nchunk pchunk} $spec {
        set total [expr {$total + max([footprint [lindex $nchunk 0]], [footprint [lindex $pchunk 0]])}]
    }
    set count [expr {[llength $spec] / 3}]
    set gap [expr {floor(($inner - 3.0 - $total) / ($count - 1) * 200) / 200.0}]
    set x 1.5
    set nrow {}
    set prow {}
    foreach {name nchunk pchunk} $spec {
        set wcol [expr {max([footprint [lindex $nchunk 0]], [footprint [lindex $pchunk 0]])}]
        set cx [expr {$x + $wcol / 2.0}]
        lappend nrow [concat $nchunk $cx]
        lappend prow [concat $pchunk $cx]
        set x [expr {$x + $wcol + $gap}]
    }
    return [list $nrow $prow]
}

lassign [columns $drivers] dn dp
lassign [columns $logic]   ln lp
set rows [list dn $dn vss dp $dp vdd lp $lp vdd ln $ln vss]

# source and drain strips of a chunk as {net x}, from the west
proc strips {chunk} {
    global size
    lassign $chunk cell gate even odd cx
    lassign $size($cell) w l nf
    set p [expr {$l + 0.38}]
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend result [expr {$k % 2 ? $odd : $even}] [expr {$cx + ($k - $nf / 2.0) * $p}]
    }
    return $result
}

# =============================================================================
# Resistor strips
# =============================================================================

# Each rppd lies east to west with its contacts 0.24 um beyond its length.
# The hold resistor's contacts are kept clear of the gap resistors' contacts,
# because its risers pass them on Metal2. Each capacitor sits over the end of
# its resistor that it loads.
set head(rgap)  15.24
set head(rhold) 32.74
set xrf1 [expr {2.2 + $head(rgap)}]
set xrf2 [expr {$xrf1 + 2 * $head(rgap) + 2.5}]
set xrq1 [expr {1.0 + $head(rhold)}]
set heads [list \
    f1a [expr {$xrf1 - $head(rgap)}]  f1r [expr {$xrf1 + $head(rgap)}] \
    f2a [expr {$xrf2 - $head(rgap)}]  f2r [expr {$xrf2 + $head(rgap)}] \
    q1r [expr {$xrq1 - $head(rhold)}] q1a [expr {$xrq1 + $head(rhold)}]]

# =============================================================================
# Trunk places
# =============================================================================

# Lines of one net in different rows are joined by a Metal4 trunk over the
# column that drives the net, or west of the first column that uses it.
foreach {rowname chunks bulk} $rows {
    foreach chunk $chunks {
        lassign $chunk cell gate even odd cx
        foreach {net x} [strips $chunk] {
            if {$net ne $bulk} {lappend terminals($rowname,s,$net) $x}
        }
        lappend terminals($rowname,g,$gate) $cx
        if {![info exists home($odd)]} {set home($odd) $cx}
        if {![info exists used($gate)]} {set used($gate) [expr {$cx - 1.2}]}
    }
}
foreach {net x} $heads {
    lappend terminals(rc,s,$net) $x
}

# the clock input runs out to the west edge on its PMOS gate line
set xw 0.0
set xe $inner
set xedge [expr {$xw - 3.5}]
lappend terminals(lp,g,clk) [expr {$xedge + 0.15}]

foreach key [array names terminals] {
    lassign [split $key ,] rowname kind net
    lappend keys($net) $key
}

# trunks moved clear of a neighbouring trunk or riser
set moved {q1r 0.295 f2a 0.745 q1a 0.395 f2 -1.6 lb -0.8}

foreach net [array names keys] {
    if {[llength $keys($net)] < 2} continue
    if {[info exists home($net)]} {
        set trunk($net) $home($net)
    } else {
        set trunk($net) $used($net)
    }
    if {[dict exists $moved $net]} {
        set trunk($net) [expr {$trunk($net) + [dict get $moved $net]}]
    }
}

proc trunkwidth {net} {
    global straps
    expr {[dict exists $straps $net] ? [dict get $straps $net] : 0.4}
}

# x extent of a line: its strips and its trunk
proc extent {key} {
    global terminals trunk
    lassign [split $key ,] rowname kind net
    set xs $terminals($key)
    set left  [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    if {[info exists trunk($net)]} {
        set half [expr {[trunkwidth $net] / 2.0}]
        set left  [expr {min($left, $trunk($net) - $half)}]
        set right [expr {max($right, $trunk($net) + $half)}]
    }
    set right [expr {max($right, $left + 0.6)}]
    return [list $left $right]
}

# Side trunks of the supplies, just outside the tap rings
set rails [list vss [list [expr {$xw - 1.5}] [expr {$xe + 1.5}]] \
                vdd [list [expr {$xw - 3.0}] [expr {$xe + 3.0}]]]

# =============================================================================
# Lines
# =============================================================================

# Lines are packed onto tracks from the west, one net to a track segment.
# Supply and output lines are wider and go on tracks of their own width.
proc tracks {keys base} {
    global line space
    set segments {}
    foreach key $keys {
        set w [width [lindex [split $key ,] 2]]
        lappend segments [concat $key $w [extent $key]]
    }
    set result {}
    set y $base
    foreach w [lsort -real -decreasing -unique [lmap s $segments {lindex $s 1}]] {
        set ends {}
        foreach segment [lsort -real -index 2 $segments] {
            lassign $segment key sw left right
            if {$sw != $w} continue
            set t 0
            while {$t < [llength $ends] && [lindex $ends $t] + $space + 0.1 > $left} {incr t}
            if {$t == [llength $ends]} {lappend ends $right} else {lset ends $t $right}
            dict set result $key [expr {$y + $t * ($w + $space) + $w / 2.0}]
        }
        set y [expr {$y + [llength $ends] * ($w + $space)}]
    }
    return [list $result $y]
}

set verticals {}
proc metal4 {net x half low high} {
    global verticals
    rect metal4 [expr {$x - $half}] $low [expr {$x + $half}] $high
    lappend verticals [list $net $x $half $low $high]
}

proc drawline {key y} {
    global lines rails liney
    lassign [split $key ,] rowname kind net
    if {[dict exists $rails $net]} {
        set xs [dict get $rails $net]
        set left  [expr {[lindex $xs 0] - 0.5}]
        set right [expr {[lindex $xs 1] + 0.5}]
    } else {
        lassign [extent $key] left right
    }
    set half [expr {[width $net] / 2.0}]
    rect metal3 $left [expr {$y - $half}] $right [expr {$y + $half}]
    lappend lines [list $net $y]
    set liney($key) $y
}

# via2 onto a line from a Metal2 strip, as tall as the line allows
proc drop {x y net} {
    set half [expr {[width $net] / 2.0 - 0.05}]
    rect via2 [expr {$x - 0.1}] [expr {$y - $half}] [expr {$x + 0.1}] [expr {$y + $half}]
}

# =============================================================================
# Rows
# =============================================================================

# From the bottom: tap ring, source and drain lines, devices with their
# diffusions on one edge, gate lines, tap ring. Every ring spans the inner
# width, and its Metal1 reaches the bulk line at both ends.
proc row {rowname y0 bulk chunks} {
    global size ring terminals xw xe
    set sd [list $rowname,s,$bulk]
    set gates {}
    foreach key [lsort [array names terminals $rowname,*]] {
        if {[string match $rowname,s,* $key]} {lappend sd $key} else {lappend gates $key}
    }
    set terminals($rowname,s,$bulk) [list $xw $xe]

    lassign [tracks $sd [expr {$y0 + $ring + 0.4}]] sdy top
    set bottom [expr {$top + 0.5}]
    set maxw 0
    foreach chunk $chunks {
        set maxw [expr {max($maxw, [lindex $size([lindex $chunk 0]) 0])}]
    }
    lassign [tracks $gates [expr {$bottom + $maxw + 0.72}]] gy top
    set y1 [expr {$top + 0.1}]

    foreach key [dict keys $sdy] {drawline $key [dict get $sdy $key]}
    foreach key [dict keys $gy]  {drawline $key [dict get $gy $key]}

    foreach chunk $chunks {
        lassign $chunk cell gate even odd cx
        set w [lindex $size($cell) 0]
        place clkgen_$cell $cx [expr {$bottom + $w / 2.0 + 0.095}]
        foreach {net sx} [strips $chunk] {
            set ly [dict get $sdy $rowname,s,$net]
            set half [expr {[width $net] / 2.0}]
            rect metal2 [expr {$sx - 0.1}] [expr {$ly - $half}] [expr {$sx + 0.1}] [expr {$bottom + 0.5}]
            drop $sx $ly $net
        }
        set contact [expr {$bottom + $w + 0.22}]
        set ly [dict get $gy $rowname,g,$gate]
        rect metal1 [expr {$cx - 0.15}] [expr {$contact - 0.1}] [expr {$cx + 0.15}] [expr {$contact + 0.5}]
        square via1 $cx [expr {$contact + 0.35}] 0.1
        rect metal2 [expr {$cx - 0.1}] [expr {$contact + 0.2}] [expr {$cx + 0.1}] [expr {max($ly + 0.15, $contact + 1.0)}]
        drop $cx $ly $gate
    }

    if {$bulk eq "vdd"} {
        set tap nsd
        set cut nsc
        rect nwell [expr {$xw - 0.5}] [expr {$y0 - 0.5}] [expr {$xe + 0.5}] [expr {$y1 + $ring + 0.5}]
    } else {
        set tap psd
        set cut psc
    }
    foreach {a b c d} [list $xw $y0 $xe [expr {$y0 + $ring}] \
                            $xw $y1 $xe [expr {$y1 + $ring}] \
                            $xw $y0 [expr {$xw + $ring}] [expr {$y1 + $ring}] \
                            [expr {$xe - $ring}] $y0 $xe [expr {$y1 + $ring}]] {
        rect $tap $a $b $c $d
        rect metal1 $a $b $c $d
        rect $cut [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
    }
    set ly [dict get $sdy $rowname,s,$bulk]
    foreach sx [list [expr {$xw + $ring / 2.0}] [expr {$xe - $ring / 2.0}]] {
        square via1 $sx $ly 0.2
        square via2 $sx $ly 0.2
    }
    return [expr {$y1 + $ring}]
}

# Rows of one well type share 0.6 um, a change of well takes 1.5 um.
set y 0
set y [expr {[row dn $y vss $dn] + 1.5}]
set y [expr {[row dp $y vdd $dp] + 0.6}]
set ydriver $y
set y [expr {[row lp $y vdd $lp] + 1.5}]
set y [expr {[row ln $y vss $ln] + 1.0}]

# =============================================================================
# Delay resistors and capacitors
# =============================================================================

# contact lines under the resistor strips
set rckeys {}
foreach key [array names terminals rc,*] {lappend rckeys $key}
lassign [tracks $rckeys $y] rcy top
foreach key [dict keys $rcy] {drawline $key [dict get $rcy $key]}

set ygap  [expr {$top + 0.3 + 1.27}]
set yhold [expr {$ygap + 2.54 + 0.5}]
place clkgen_rgap  $xrf1 $ygap  90
place clkgen_rgap  $xrf2 $ygap  90
place clkgen_rhold $xrq1 $yhold 90

foreach {net x} $heads {
    set yr [expr {[string match q* $net] ? $yhold : $ygap}]
    set ly [dict get $rcy rc,s,$net]
    rect metal2 [expr {$x - 0.1}] [expr {$ly - 0.15}] [expr {$x + 0.1}] [expr {$yr + 0.1}]
    drop $x $ly $net
}

# Each top plate is reached from its resistor's contact line by a Metal4
# riser and a stack to TopMetal1 just south of the capacitor. Magic calls
# TopVia1 and TopMetal1 via5 and metal6.
set ystack [expr {$yhold + 1.27 + 0.3 + 0.9}]
set ycap   [expr {$ystack + 0.9 + 0.6 + 4.1}]
foreach net {q1r f1r f2r} {
    set x  [dict get $heads $net]
    set ly [dict get $rcy rc,s,$net]
    metal4 $net $x 0.2 [expr {$ly - 0.2}] [expr {$ystack - 0.3}]
    square via3 $x $ly 0.1
    rect   metal5 [expr {$x - 0.9}] [expr {$ystack - 0.9}] [expr {$x + 0.9}] [expr {$ystack + 0.9}]
    square via4 $x [expr {$ystack - 0.45}] 0.1
    square via5 $x [expr {$ystack + 0.3}] 0.31
    set xc [expr {min(max($x, $xw + 4.1), $xe - 4.1)}]
    rect metal6 [expr {$x - 0.9}] [expr {$ystack - 0.9}] [expr {$x + 0.9}] $ycap
    place clkgen_cdelay $xc $ycap
}

# bottom plates on one Metal5 rail to the ground trunks
set ytop [expr {$ycap + 5.2}]
rect metal5 [expr {$xw - 2.0}] [expr {$ycap + 4.0}] [expr {$xe + 2.0}] $ytop
foreach x [dict get $rails vss] {
    square via4 $x [expr {$ycap + 4.6}] 0.1
}

# =============================================================================
# Trunks
# =============================================================================

foreach net [array names trunk] {
    set ys {}
    foreach entry $lines {
        lassign $entry name ly
        if {$name eq $net} {lappend ys $ly}
    }
    set ys [lsort -real -unique $ys]
    set x  $trunk($net)
    set low  [expr {[lindex $ys 0] - 0.5}]
    set high [expr {[lindex $ys end] + 0.5}]
    metal4 $net $x 0.2 $low $high
    foreach ly $ys {
        set vx 0.15
        if {$ly < $ydriver} {set vx [expr {[trunkwidth $net] / 2.0 - 0.05}]}
        set vy [expr {[width $net] / 2.0 - 0.05}]
        rect via3 [expr {$x - $vx}] [expr {$ly - $vy}] [expr {$x + $vx}] [expr {$ly + $vy}]
    }
}

# Each phase leaves the south edge on a wide strap from its PMOS drain line.
foreach net [dict keys $straps] {
    set half [expr {[trunkwidth $net] / 2.0}]
    set x $trunk($net)
    set high 0
    foreach entry $lines {
        lassign $entry name ly
        if {$name eq $net && $ly < $ydriver} {set high [expr {max($high, $ly)}]}
    }
    metal4 $net $x $half 0 [expr {$high + 0.5}]
}

foreach {net xs} $rails {
    set high [expr {$net eq "vss" ? $ytop : 0}]
    foreach entry $lines {
        lassign $entry name ly
        if {$name eq $net} {set high [expr {max($high, $ly + 0.5)}]}
    }
    foreach x $xs {
        metal4 $net $x 0.5 0 $high
        foreach entry $lines {
            lassign $entry name ly
            if {$name eq $net} {rect via3 [expr {$x - 0.4}] [expr {$ly - 0.35}] [expr {$x + 0.4}] [expr {$ly + 0.35}]}
        }
    }
}

# Two trunks of different nets closer than the Metal4 spacing would short,
# so the script stops on them.
foreach a $verticals {
    lassign $a anet ax ahalf alow ahigh
    foreach b $verticals {
        lassign $b bnet bx bhalf blow bhigh
        if {$anet eq $bnet || abs($ax - $bx) >= $ahalf + $bhalf + 0.25} continue
        if {$alow < $bhigh && $blow < $ahigh} {error "trunks $anet and $bnet clash at x = $ax"}
    }
}

# =============================================================================
# Ports
# =============================================================================

set ports [list \
    vdd  metal4 [expr {$xw - 3.0}] 1.0 \
    vss  metal4 [expr {$xw - 1.5}] 1.0 \
    clk  metal3 [expr {$xedge + 0.2}] $liney(lp,g,clk)]
foreach net {p1a p1 p1b p2 p2b} {
    lappend ports $net metal4 $trunk($net) 0.5
}
set index 1
foreach {name layer x y} $ports {
    box [at $x] [at $y] [at $x] [at $y]
    label $name c $layer
    port make $index
    incr index
}

select top cell
puts "clkgen bbox [box values]"
save clkgen
gds write ../clkgen.gds
quit -noprompt
