# ============================================================================
# azot_sampcap.tcl   Common-centroid sampling capacitor array
# ============================================================================

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Rows of ten units run p n n p n p p n from the bottom. Both halves share
# the centre of the array and the same second moment in y, and each half has
# one row against the dummy ring, so their top plates see equal edges. A ring
# of dummy units with both plates on vss surrounds the active rows. Positions
# are cap centres in um, on the kit generator's own array pitch.

set output   build/gds/azot_sampcap.gds
set rows     {p n n p n p p n}
set columns  10
set pitch_x  6.45
set pitch_y  4.99
set side_gap 1.0

# Unit geometry from the cap centre
set plate_left   1.895
set plate_right  3.355
set plate_half_h 1.895
set top_half     1.5
set strip_left   2.855
set cell_offset  0.73

# Wiring
set band_low   -1.895
set band_high  -0.895
set strap_low  -0.1
set strap_high  1.5
set via4_x      0.75
set via4_y      0.7
set tab_width   1.0
set trunk2_w    3.2
set trunk5_gap  1.0
set trunk5_w    2.0
set port_drop   1.0

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# The unit is not symmetric, so the left dummy column is placed where its
# metal mirrors the right one about the centre of the active top plates.
proc column_x {i} {
    global pitch_x side_gap columns plate_left plate_right
    if {$i >= $columns} {
        return [expr {$columns * $pitch_x + $side_gap}]
    }
    if {$i < 0} {
        set edge [expr {$pitch_x + $side_gap - $plate_left}]
        return [expr {-$edge - $plate_right}]
    }
    return [expr {$i * $pitch_x}]
}

proc row_y {j} {
    global pitch_y
    return [expr {$j * $pitch_y}]
}

# ----------------------------------------------------------------------------
# Unit cell from the kit generator
# ----------------------------------------------------------------------------

drc off
snap internal
# The capm contact covers the west half of the plate only. Magic reads a
# via4 stacked on the capm contact back from GDS as slivers of contact, so
# the via4 to the top-plate strap lands on the east half.
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
              w 3.39 l 3.39 nx 1 ny 1 ccov +50]

load azot_sampcap -silent
box values 0 0 0 0

proc place_unit {x y} {
    global unit cell_offset top_half
    getcell $unit child 0 0 parent [um [expr {$x + $cell_offset}]] [um $y]
    rect metal4 [expr {$x - $top_half}] [expr {$y - $top_half}] \
                [expr {$x + $top_half}] [expr {$y + $top_half}]
}

set nrows     [llength $rows]
set first_x   [column_x 0]
set last_x    [column_x [expr {$columns - 1}]]
set left_x    [column_x -1]
set right_x   [column_x $columns]
set bottom_y  [row_y -1]
set port_y    [expr {$bottom_y - $plate_half_h - $port_drop}]

# ----------------------------------------------------------------------------
# Active rows
# ----------------------------------------------------------------------------

set trunk5_right [expr {$right_x + $plate_right + $trunk5_gap}]
set axis         [expr {($first_x + $last_x) / 2.0}]
set trunk5_left  [expr {2.0 * $axis - $trunk5_right}]

# The upper rows take the wiring of the lower ones mirrored in y, so that a
# p row sees the n row next to it exactly as that n row sees it.
for {set j 0} {$j < $nrows} {incr j} {
    set y    [row_y $j]
    set half [lindex $rows $j]
    set flip [expr {2 * $j < $nrows ? 1 : -1}]
    set band_y1  [expr {$y + min($flip * $band_low, $flip * $band_high)}]
    set band_y2  [expr {$y + max($flip * $band_low, $flip * $band_high)}]
    set strap_y1 [expr {$y + min($flip * $strap_low, $flip * $strap_high)}]
    set strap_y2 [expr {$y + max($flip * $strap_low, $flip * $strap_high)}]
    set via_y    [expr {$y + $flip * $via4_y}]

    for {set i 0} {$i < $columns} {incr i} {
        set x [column_x $i]
        place_unit $x $y
        rect via4 [expr {$x + $via4_x - 0.59}] [expr {$via_y - 0.59}] \
                  [expr {$x + $via4_x + 0.59}] [expr {$via_y + 0.59}]
        # Row's bottom plates joined on the side away from the strap
        if {$i > 0} {
            rect metal3 [expr {[column_x [expr {$i - 1}]] + $plate_right}] $band_y1 \
                        [expr {$x - $plate_left}] $band_y2
        }
    }

    # Bottom plates leave through a tab to a metal2 trunk under the dummy
    # column, top plates through a metal5 strap to a trunk outside the ring.
    if {$half eq "p"} {
        set tab_x1 [expr {$last_x + $plate_right}]
        set tab_x2 [expr {$tab_x1 + $tab_width}]
        rect metal5 [expr {$first_x - $top_half}] $strap_y1 \
                    [expr {$trunk5_right + $trunk5_w}] $strap_y2
    } else {
        set tab_x1 [expr {$first_x - $plate_right - $tab_width}]
        set tab_x2 [expr {$first_x - $plate_right}]
        rect metal5 [expr {$trunk5_left - $trunk5_w}] $strap_y1 \
                    [expr {$last_x + $top_half}] $strap_y2
    }
    rect metal3 $tab_x1 [expr {$y - $plate_half_h}] \
                [expr {max($tab_x2, $first_x - $plate_left)}] [expr {$y + $plate_half_h}]
    rect via2 [expr {$tab_x1 + 0.1}] [expr {$y - $plate_half_h + 0.2}] \
              [expr {$tab_x2 - 0.1}] [expr {$y + $plate_half_h - 0.2}]
}

# ----------------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------------
# Both halves get trunks of one length, up to the last row.

set trunk_top [expr {[row_y [expr {$nrows - 1}]] + $plate_half_h}]

set bot_p_x1 [expr {$last_x + $plate_right}]
set bot_p_x2 [expr {$bot_p_x1 + $trunk2_w}]
set bot_n_x2 [expr {$first_x - $plate_right}]
set bot_n_x1 [expr {$bot_n_x2 - $trunk2_w}]
rect metal2 $bot_p_x1 $port_y $bot_p_x2 $trunk_top
rect metal2 $bot_n_x1 $port_y $bot_n_x2 $trunk_top

set top_p_x1 $trunk5_right
set top_p_x2 [expr {$trunk5_right + $trunk5_w}]
set top_n_x1 [expr {$trunk5_left - $trunk5_w}]
set top_n_x2 $trunk5_left
rect metal5 $top_p_x1 $port_y $top_p_x2 $trunk_top
rect metal5 $top_n_x1 $port_y $top_n_x2 $trunk_top

# ----------------------------------------------------------------------------
# Dummy ring
# ----------------------------------------------------------------------------
# Every dummy shorts its own top plate to its bottom-plate strip, and the
# metal3 plates of the ring join into vss.

set ring {}
for {set i -1} {$i <= $columns} {incr i} {
    lappend ring [list $i -1] [list $i $nrows]
}
for {set j 0} {$j < $nrows} {incr j} {
    lappend ring [list -1 $j] [list $columns $j]
}

foreach spot $ring {
    lassign $spot i j
    set x [column_x $i]
    set y [row_y $j]
    place_unit $x $y
    rect metal4 [expr {$x + $top_half}] [expr {$y - 0.25}] \
                [expr {$x + $strip_left}] [expr {$y + 0.25}]
}

foreach j [list -1 $nrows] {
    set y [row_y $j]
    for {set i 0} {$i <= $columns} {incr i} {
        rect metal3 [expr {[column_x [expr {$i - 1}]] + $plate_right}] [expr {$y - $plate_half_h}] \
                    [expr {[column_x $i] - $plate_left}] [expr {$y + $plate_half_h}]
    }
}

foreach x [list $left_x $right_x] {
    for {set j -1} {$j < $nrows} {incr j} {
        rect metal3 [expr {$x - $plate_left}] [expr {[row_y $j] + $plate_half_h}] \
                    [expr {$x + $plate_right}] [expr {[row_y [expr {$j + 1}]] - $plate_half_h}]
    }
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set pin_top [expr {$port_y + 0.5}]
pin top_p metal5 $top_p_x1 $port_y $top_p_x2 $pin_top
pin top_n metal5 $top_n_x1 $port_y $top_n_x2 $pin_top
pin bot_p metal2 $bot_p_x1 $port_y $bot_p_x2 $pin_top
pin bot_n metal2 $bot_n_x1 $port_y $bot_n_x2 $pin_top
pin vss   metal3 [expr {[column_x 4] + $plate_right}] [expr {$bottom_y - 0.5}] \
                 [expr {[column_x 5] - $plate_left}] [expr {$bottom_y + 0.5}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
