# -----------------------------------------------------------------------------
# cmfb.tcl  drawn switched-capacitor common-mode feedback cell
# -----------------------------------------------------------------------------

drc off
snap internal
file mkdir build/layout/cmfb
cd build/layout/cmfb

# -----------------------------------------------------------------------------
# Device cells
# -----------------------------------------------------------------------------

# The generators draw at the origin whatever the box, so every device is a
# cell of its own and is placed by instance. Gate contacts face the clock
# tracks of their row.
set devices {
    cmfb_nsw  sg13_lv_nmos  {w 0.5  l 0.13 nf 1 topc 0 botc 1}
    cmfb_psw  sg13_lv_pmos  {w 1.0  l 0.13 nf 1 topc 1 botc 0}
    cmfb_cs   cap_cmim      {w 11.5 l 11.5}
    cmfb_cr   cap_cmim      {w 8.2  l 8.2}
}
foreach {cell device params} $devices {
    load $cell -silent
    box values 0 0 0 0
    set params [dict merge [sg13g2::${device}_defaults] $params \
                    {doports 0 viasrc 0 viadrn 0 viagate 0}]
    sg13g2::${device}_draw $params
    save $cell
}

load cmfb -silent
box values 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

# Transmission-gate rows, rails and clock tracks
set y_nmos    3.0
set y_pmos    6.0
set y_p2      1.45
set y_p1      2.0
set y_p1b     7.2
set y_p2b     7.75
set row_half  6.5

# Middle tracks between the rows
set y_local   3.7
set y_vref    4.25
set y_vnom    4.8

# Capacitor centres (p side, mirrored for n)
set x_cr      6.9
set y_cr      17.2
set x_cs      7.35
set y_cs      28.95

# track of each strap net
set track {in local cb local ct local ctrl local vref vref vnom vnom}

# Gates per side from the outside in: share, refresh to vref, refresh to
# vnom, share with ctrl. Nets are listed as outer and inner strap.
set columns {
    5.6  p2 p2b in cb
    4.0  p1 p1b cb vref
    2.4  p1 p1b vnom ct
    0.8  p2 p2b ct ctrl
}

# -----------------------------------------------------------------------------
# Supply rails and taps
# -----------------------------------------------------------------------------

rect psd    -$row_half 0.4  $row_half 0.9
rect psc    [expr {0.2 - $row_half}] 0.57 [expr {$row_half - 0.2}] 0.73
rect metal1 -$row_half 0.35 $row_half 0.95

rect nwell  [expr {-$row_half - 0.5}] 5.0 [expr {$row_half + 0.5}] 9.3
rect nsd    -$row_half 8.35 $row_half 8.85
rect nsc    [expr {0.2 - $row_half}] 8.52 [expr {$row_half - 0.2}] 8.68
rect metal1 -$row_half 8.3  $row_half 8.9

# -----------------------------------------------------------------------------
# Clock tracks
# -----------------------------------------------------------------------------

foreach y [list $y_p2 $y_p1 $y_p1b $y_p2b] {
    rect metal2 -$row_half [expr {$y - 0.15}] $row_half [expr {$y + 0.15}]
}

# -----------------------------------------------------------------------------
# Transmission gates
# -----------------------------------------------------------------------------

foreach side {-1 1} {
    foreach {offset nclock pclock outer inner} $columns {
        set xc [expr {$side * $offset}]
        place cmfb_nsw $xc $y_nmos
        place cmfb_psw $xc $y_pmos

        # gate stubs down and up to the clock tracks
        set yn [set y_$nclock]
        rect metal1 [expr {$xc - 0.13}] [expr {$yn - 0.15}] [expr {$xc + 0.13}] [expr {$y_nmos - 0.295}]
        square via1 $xc $yn 0.2
        set yp [set y_$pclock]
        rect metal1 [expr {$xc - 0.13}] [expr {$y_pmos + 0.545}] [expr {$xc + 0.13}] [expr {$yp + 0.15}]
        square via1 $xc $yp 0.2

        # source and drain straps joining each pair, tapped onto their track
        foreach dx {0.255 -0.255} net [list $outer $inner] {
            set xs [expr {$side * ($offset + $dx)}]
            rect metal1 [expr {$xs - 0.13}] [expr {$y_nmos - 0.085}] [expr {$xs + 0.13}] [expr {$y_pmos + 0.335}]
            square via1 $xs [set y_[dict get $track $net]] 0.2
        }
    }
}

# -----------------------------------------------------------------------------
# Middle tracks
# -----------------------------------------------------------------------------

proc track {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

track $y_local -0.655 0.655
track $y_vref  -3.855 3.855
track $y_vnom  -2.765 2.765
foreach side {-1 1} {
    track $y_local [expr {$side * 5.745}] [expr {$side * 6.3}]
    track $y_local [expr {$side * 4.145}] [expr {$side * 5.455}]
    track $y_local [expr {$side * 0.945}] [expr {$side * 2.255}]
}

# -----------------------------------------------------------------------------
# Risers to the capacitors
# -----------------------------------------------------------------------------

proc riser {x y1 y2} {
    rect metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

proc jog {y x1 x2} {
    rect metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc stack {x y} {
    square metal4 $x $y 0.4
    square via3 $x $y 0.2
    square via4 $x $y 0.2
}

set y_foot [expr {$y_local - 0.15}]

# ctrl up the centre line. Magic calls TopVia1 and TopMetal1 via5 and metal6.
square via2 0 $y_local 0.2
riser 0 $y_foot 10.65
stack 0 10.5
rect   metal5 -0.9 10.2 0.9 12.0
square via5 0 11.5 0.62
rect   metal6 -0.9 10.2 0.9 23.4
rect   metal6 -2.5 23.4 2.5 34.5          ;# joins both sense top plates

foreach side {-1 1} {
    # sensed input, outside the switched capacitor
    set x [expr {$side * 5.855}]
    set xo [expr {$side * 12.5}]
    square via2 $x $y_local 0.2
    riser $x $y_foot 9.75
    jog 9.6 [expr {$x - $side * 0.15}] [expr {$xo + $side * 0.15}]
    riser $xo 9.45 22.05
    stack $xo 21.9
    rect metal5 [expr {$xo - 0.4}] 21.6 [expr {$xo + 0.4}] 22.8

    # switched capacitor bottom plate
    set x [expr {$side * 4.8}]
    set xo [expr {$side * 7.0}]
    square via2 $x $y_local 0.2
    riser $x $y_foot 10.35
    jog 10.2 [expr {$x - $side * 0.15}] [expr {$xo + $side * 0.15}]
    riser $xo 10.05 11.45
    stack $xo 11.3
    rect metal5 [expr {$xo - 0.4}] 11.0 [expr {$xo + 0.4}] 12.7

    # switched capacitor top plate
    set x [expr {$side * 1.6}]
    square via2 $x $y_local 0.2
    riser $x $y_foot 10.65
    stack $x 10.5
    rect   metal5 [expr {$side * 1.3}] 10.2 [expr {$side * 4.8}] 12.0
    square via5 [expr {$side * 3.9}] 11.5 0.62
    rect   metal6 [expr {$side * 3.0}] 10.2 [expr {$side * 4.8}] 14.0
}

# -----------------------------------------------------------------------------
# Capacitors
# -----------------------------------------------------------------------------

foreach side {-1 1} {
    place cmfb_cr [expr {$side * $x_cr}] $y_cr
    place cmfb_cs [expr {$side * $x_cs}] $y_cs
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set ports {
    vdd   metal1  0     8.4
    vss   metal1  0     0.45
    inp   metal3  -12.5 15.0
    inn   metal3  12.5  15.0
    ctrl  metal3  0     9.0
    vref  metal2  0     4.25
    vnom  metal2  0     4.8
    p1    metal2  -6.0  2.0
    p1b   metal2  -6.0  7.2
    p2    metal2  -6.0  1.45
    p2b   metal2  -6.0  7.75
}
set index 1
foreach {name layer x y} $ports {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
    incr index
}

select top cell
puts "cmfb bbox [box values]"
save cmfb
gds write ../cmfb.gds
quit -noprompt
