# -----------------------------------------------------------------------------
# topplate.tcl  drawn top-plate switches and first-stage reset
# -----------------------------------------------------------------------------

drc off
snap internal
file mkdir build/layout/topplate
cd build/layout/topplate

# Stale cells would be loaded and drawn over, so every run starts empty.
foreach stale [glob -nocomplain *.mag] {file delete $stale}

# -----------------------------------------------------------------------------
# Device cells
# -----------------------------------------------------------------------------

# Each generator cell has its gate contacts on one side only and no vias of
# its own. With the contacts on top, the diffusion centre lies 0.095 um below
# the cell origin (above it with the contacts at the bottom).
set devices {
    topplate_switch  sg13_lv_nmos  {w 2 l 0.13 nf 2  topc 1 botc 0}
    topplate_resetn  sg13_lv_nmos  {w 2 l 0.13 nf 8  topc 0 botc 1}
    topplate_resetp  sg13_lv_pmos  {w 2 l 0.13 nf 16 topc 1 botc 0}
}
foreach {cell device params} $devices {
    load $cell -silent
    box values 0 0 0 0
    set params [dict merge [sg13g2::${device}_defaults] $params \
                    {conn_gates 1 doports 0 viasrc 0 viadrn 0 viagate 0}]
    sg13g2::${device}_draw $params
    save $cell
}

load topplate -silent
box values 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc place {cell x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
}

proc track {layer y x1 x2} {
    rect $layer $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# source or drain strip of finger k counted from the left
proc strip {xc nf k} {
    expr {$xc + ($k - $nf / 2.0) * 0.51}
}

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

# The array side is at the bottom and the OTA side at the top. Tracks run
# the whole width and are reached from the west edge.
set half      5.5
set x_switch  2.5
set x_riser   5.1

set y_pad     0.35
set y_vcmi    1.2
set y_switch  3.0
set y_guard   4.5
set y_p1a     5.1
set y_ptap    5.8
set y_resetn  7.8
set y_resetp  10.8
set y_ntap    12.95
set y_top     13.9

set y_p1      [expr {$y_resetn - 1.2}]
set y_p1b     [expr {$y_resetp + 1.2}]
set y_o1p     [expr {$y_resetp - 0.7}]
set y_o1n     [expr {$y_resetp + 0.45}]

# -----------------------------------------------------------------------------
# Supply rails and taps
# -----------------------------------------------------------------------------

rect psd    -$half [expr {$y_ptap - 0.25}] $half [expr {$y_ptap + 0.25}]
rect psc    [expr {0.2 - $half}] [expr {$y_ptap - 0.08}] [expr {$half - 0.2}] [expr {$y_ptap + 0.08}]
rect metal1 -$half [expr {$y_ptap - 0.3}] $half [expr {$y_ptap + 0.3}]

rect nwell  [expr {-$half - 0.5}] [expr {$y_resetp - 1.45}] [expr {$half + 0.5}] [expr {$y_ntap + 0.75}]
rect nsd    -$half [expr {$y_ntap - 0.25}] $half [expr {$y_ntap + 0.25}]
rect nsc    [expr {0.2 - $half}] [expr {$y_ntap - 0.08}] [expr {$half - 0.2}] [expr {$y_ntap + 0.08}]
rect metal1 -$half [expr {$y_ntap - 0.3}] $half [expr {$y_ntap + 0.3}]

# -----------------------------------------------------------------------------
# Top-plate switches
# -----------------------------------------------------------------------------

track metal2 $y_vcmi -$half $half
track metal2 $y_p1a  -$half [expr {$x_switch + 0.3}]

foreach side {-1 1} {
    set xc [expr {$side * $x_switch}]
    place topplate_switch $xc $y_switch
    set bottom [expr {$y_switch - 1.025}]

    # The top plate leaves on its middle strip between the two vcmi strips,
    # which screen it down to the vcmi track.
    foreach k {0 2} {
        set x [strip $xc 2 $k]
        rect   metal1 [expr {$x - 0.13}] [expr {$y_vcmi - 0.15}] [expr {$x + 0.13}] $bottom
        square via1 $x $y_vcmi 0.2
    }
    rect   metal1 [expr {$xc - 0.13}] [expr {$y_pad - 0.25}] [expr {$xc + 0.13}] $bottom
    square via1 $xc $y_pad 0.2
    rect   metal2 [expr {$xc - 0.3}] 0 [expr {$xc + 0.3}] 0.7

    # gate riser to p1a
    rect   metal1 [expr {$xc - 0.15}] [expr {$y_switch + 1.045}] [expr {$xc + 0.15}] [expr {$y_p1a + 0.15}]
    square via1 $xc $y_p1a 0.2
}

# -----------------------------------------------------------------------------
# p1a shield
# -----------------------------------------------------------------------------

# p1a runs between two vss lines, the upper one on the substrate tap, so the
# top plates see vss between them and the clock track. The lower line is
# tied to the tap at both ends.
track metal2 $y_guard -$half $half
track metal2 $y_ptap  -$half $half
foreach side {-1 1} {
    set x [expr {$side * ($half - 0.15)}]
    rect   metal1 [expr {$x - 0.15}] [expr {$y_guard - 0.15}] [expr {$x + 0.15}] $y_ptap
    square via1 $x $y_guard 0.2
}
for {set x [expr {0.3 - $half}]} {$x < $half} {set x [expr {$x + 1.0}]} {
    square via1 $x $y_ptap 0.2
}

# -----------------------------------------------------------------------------
# First-stage reset
# -----------------------------------------------------------------------------

place topplate_resetn 0 $y_resetn
place topplate_resetp 0 $y_resetp

# gate tracks
track metal2 $y_p1  -$half $half
track metal2 $y_p1b -$half $half
for {set k 0} {$k < 8} {incr k 2} {
    set x [expr {[strip 0 8 $k] + 0.51}]
    rect   metal1 [expr {$x - 0.15}] [expr {$y_p1 - 0.155}] [expr {$x + 0.15}] [expr {$y_resetn - 1.045}]
    square via1 $x $y_p1 0.2
}
for {set k 0} {$k < 16} {incr k 2} {
    set x [expr {[strip 0 16 $k] + 0.51}]
    rect   metal1 [expr {$x - 0.15}] [expr {$y_resetp + 1.045}] [expr {$x + 0.15}] [expr {$y_p1b + 0.155}]
    square via1 $x $y_p1b 0.2
}

# The NMOS strips line up with the middle nine PMOS strips, so each pair is
# joined straight through. Even strips are o1p, odd ones o1n.
for {set k 4} {$k <= 12} {incr k} {
    set x [strip 0 16 $k]
    rect metal1 [expr {$x - 0.13}] [expr {$y_resetn + 1.0}] [expr {$x + 0.13}] [expr {$y_resetp - 1.0}]
}
track metal2 $y_o1p [expr {-$x_riser - 0.2}] 4.2
track metal2 $y_o1n -4.2 [expr {$x_riser + 0.2}]
for {set k 0} {$k <= 16} {incr k} {
    square via1 [strip 0 16 $k] [expr {$k % 2 ? $y_o1n : $y_o1p}] 0.2
}

# risers to the OTA edge
foreach x [list -$x_riser $x_riser] y [list $y_o1p $y_o1n] {
    square via2 $x $y 0.2
    rect   metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] $y_top
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set west [expr {0.3 - $half}]
set ports [list \
    vdd   metal1  $west          $y_ntap   \
    vss   metal1  $west          $y_ptap   \
    topp  metal2  -$x_switch     $y_pad    \
    topn  metal2  $x_switch      $y_pad    \
    vcmi  metal2  $west          $y_vcmi   \
    o1p   metal3  -$x_riser      [expr {$y_top - 0.2}] \
    o1n   metal3  $x_riser       [expr {$y_top - 0.2}] \
    p1a   metal2  $west          $y_p1a    \
    p1    metal2  $west          $y_p1     \
    p1b   metal2  $west          $y_p1b    ]
set index 1
foreach {name layer x y} $ports {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make $index
    incr index
}

select top cell
puts "topplate bbox [box values]"
save topplate
gds write ../topplate.gds
quit -noprompt
