# ---------------------------------------------------------------------------
# caparray.tcl  4 x 4 MIM array with dummy ring
# ---------------------------------------------------------------------------

# fixed seed for repeatable GDS output
random seed 1

set gds_file [file normalize build/layout/caparray.gds]
file mkdir build/layout/caparray
cd build/layout/caparray
file delete -force caparray_unit.mag caparray.mag

# ---------------------------------------------------------------------------
# Geometry (um)
# ---------------------------------------------------------------------------

set side      25.77                   ;# MIM side, as in spice/caparray.spice
set plate     13.485                  ;# half side of the Metal5 bottom plate
set top_half  12.685                  ;# half side of the TopMetal1 top plate
set pitch     30.97                   ;# 4 um of Metal5 between plates
set edge      [expr {1.5 * $pitch + $plate}]
set top_edge  [expr {1.5 * $pitch + $top_half}]
set ring_in   [expr {$edge + 3.0}]
set ring_out  [expr {$ring_in + 2.0}]
set pin_end   [expr {$ring_out + 1.0}]

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Rotate a rectangle by quarter turns about the array centre.
proc turn {turns x1 y1 x2 y2} {
    for {set step 0} {$step < $turns} {incr step} {
        lassign [list [expr {-$y2}] $x1 [expr {-$y1}] $x2] x1 y1 x2 y2
    }
    return [list $x1 $y1 $x2 $y2]
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

# ---------------------------------------------------------------------------
# Unit capacitor
# ---------------------------------------------------------------------------

# The generator paints at the origin of the cell being edited, whatever the
# box, so the unit gets its own cell and is placed sixteen times. Guard stays
# 0 because a guard ring turns the device into a cap_rfcmim.
load caparray_unit
set unit [dict merge [sg13g2::cap_cmim_defaults] \
    [list w $side l $side nx 1 ny 1 guard 0 doports 0]]
box values 0 0 0 0
sg13g2::cap_cmim_draw $unit
save caparray_unit

# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------

load caparray
select top cell
for {set column 0} {$column < 4} {incr column} {
    for {set row 0} {$row < 4} {incr row} {
        set x [expr {($column - 1.5) * $pitch}]
        set y [expr {($row - 1.5) * $pitch}]
        box position ${x}um ${y}um
        getcell caparray_unit child 0 0
    }
}

# ---------------------------------------------------------------------------
# Signal wiring
# ---------------------------------------------------------------------------

# C1P C2P over C2N C1N. The N side is the P side turned by half a turn, so
# both sides carry the same wires. Bottom plates leave on Metal5 through the
# horizontal gaps at the outer corner of each unit, and each top plate leaves
# on TopMetal1 through the centre gap, where no bottom-plate wire runs.
set gap_low  [expr {$pitch - 0.6}]
set gap_high [expr {$pitch + 0.6}]
set stub_out [expr {$pitch / 2.0 + $plate}]
set stub_in  [expr {$stub_out - 1.2}]
set top_low  [expr {$pitch / 2.0 - 2.0}]
set top_high [expr {$pitch / 2.0 + 2.0}]

set wires [list \
    m5 [expr {-$stub_out}] $stub_out [expr {-$stub_in}] $gap_low \
    m5 [expr {-$pin_end}] $gap_low [expr {-$stub_in}] $gap_high \
    m5 $stub_in $stub_out $stub_out $gap_low \
    m5 $stub_in $gap_low $pin_end $gap_high \
    m6 -2.8 $top_low 2.8 $top_high \
    m6 -1.0 $top_low 1.0 $pin_end]

foreach turns {0 2} {
    foreach {layer x1 y1 x2 y2} $wires {
        rect $layer {*}[turn $turns $x1 $y1 $x2 $y2]
    }
}

# ---------------------------------------------------------------------------
# Substrate ring and dummy ties
# ---------------------------------------------------------------------------

# Every dummy sits on the edge of the array, so each one is tied to vss
# through a tab on its outer side, down to Metal4 on the ring. Metal5 and
# TopMetal1 stay free for the signal wires that cross the ring. TopVia1
# sits 1.86 um out from the top plate because the deck wants 1.17 um between
# TopVia1 and Vmim.
set band [list [expr {-$ring_out}] $ring_in $ring_out $ring_out]
set cut_low  [expr {$ring_in + 0.2}]
set cut_high [expr {$ring_in + 0.8}]
set via_low  [expr {$ring_in + 1.1}]
set via_high [expr {$ring_out - 0.2}]

for {set turns 0} {$turns < 4} {incr turns} {
    foreach layer {ptap m1 m2 m3 m4} {
        rect $layer {*}[turn $turns {*}$band]
    }
    rect ptapc {*}[turn $turns [expr {-$ring_out + 0.2}] $cut_low \
        [expr {$ring_out - 0.2}] $cut_high]
    foreach layer {via1 via2 via3} {
        rect $layer {*}[turn $turns [expr {-$ring_out + 0.2}] $via_low \
            [expr {$ring_out - 0.2}] $via_high]
    }

    foreach column {0 1 2 3} {
        set x [expr {($column - 1.5) * $pitch}]
        set tab [list \
            m5   [expr {$x - 1.5}] $edge [expr {$x + 1.5}] $ring_out \
            m6   [expr {$x - 1.5}] $top_edge [expr {$x + 1.5}] \
                 [expr {$top_edge + 3.36}] \
            via5 [expr {$x - 1.0}] [expr {$top_edge + 1.86}] [expr {$x + 1.0}] \
                 [expr {$top_edge + 2.86}] \
            via4 [expr {$x - 1.2}] $via_low [expr {$x + 1.2}] $via_high]
        foreach {layer x1 y1 x2 y2} $tab {
            rect $layer {*}[turn $turns $x1 $y1 $x2 $y2]
        }
    }
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

set tip [expr {$pin_end - 1.0}]
pin topp  m6 -1.0 $tip 1.0 $pin_end
pin topn  m6 -1.0 [expr {-$pin_end}] 1.0 [expr {-$tip}]
pin botp1 m5 [expr {-$pin_end}] $gap_low [expr {-$tip}] $gap_high
pin botp2 m5 $tip $gap_low $pin_end $gap_high
pin botn1 m5 $tip [expr {-$gap_high}] $pin_end [expr {-$gap_low}]
pin botn2 m5 [expr {-$pin_end}] [expr {-$gap_high}] [expr {-$tip}] [expr {-$gap_low}]
pin vss   m1 -1.0 [expr {-$ring_out}] 1.0 [expr {-$ring_in}]

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
save caparray
gds write $gds_file
quit -noprompt
