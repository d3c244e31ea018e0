# ============================================================================
# azot_bootstrap.tcl   Bootstrapped NMOS switch
# ============================================================================

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# One row of devices under the boost capacitor. The thin-oxide NMOS guard
# rings abut and share sides, M9 stands apart in its own thick-oxide ring,
# M5 and M4 share the n-well on top and M8 has its own n-well on vdd. Nets
# run as metal2 tracks above the row (gate, on) and below it (charge_gate,
# onb, vdd). The bottom plate comes down to the devices in metal3 straps and
# the top plate in one metal4 strap. Places are device origins in um.

set output build/gds/azot_bootstrap.gds

set x1 0.0
set x2 [expr {$x1 + 2.575 + 1.375 - 0.17}]
set x6 [expr {$x2 + 1.375 + 0.875 - 0.17}]
set x7 [expr {$x6 + 0.875 + 0.875 - 0.17}]
set x3 [expr {$x7 + 0.875 + 1.05 - 0.17}]
set x9 [expr {$x3 + 1.05 + 1.2 + 1.395}]
set x5 [expr {$x9 + 1.395 + 1.5 + 1.055}]
set x4 [expr {$x5 + 0.875 + 0.875 - 0.17}]
set x8 [expr {$x4 + 1.055 + 1.4 + 1.055}]

# Tracks (bottom and top edge)
set gate_track   {4.4 4.8}
set on_track     {5.3 5.7}
set charge_track {-4.8 -4.4}
set onb_track    {-5.5 -5.1}
set vdd_track    {-6.2 -5.8}

# Boost capacitor centre
set cap_x 9.9
set cap_y 19.5
set plate_bottom [expr {$cap_y - 13.2}]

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

proc place {cell x} {
    getcell $cell child 0 0 parent [um $x] [um 0]
}

# The cut area is wider than a device stripe, so metal1 is widened to
# cover it with margin along the stripe.
proc via1 {x1 y1 x2 y2} {
    rect metal1 $x1 [expr {$y1 - 0.06}] $x2 [expr {$y2 + 0.06}]
    rect via1 $x1 $y1 $x2 $y2
}

# A metal1 stub from a device terminal to a metal2 track, with its via1
proc drop {x1 x2 from track} {
    lassign $track low high
    set top    [expr {max($from, $high)}]
    set bottom [expr {min($from, $low)}]
    rect metal1 $x1 $bottom $x2 $top
    set mid [expr {($x1 + $x2) / 2.0}]
    via1 [expr {$mid - 0.13}] [expr {$low + 0.07}] \
         [expr {$mid + 0.13}] [expr {$high - 0.07}]
}

proc track {x1 x2 track} {
    lassign $track low high
    rect metal2 $x1 $low $x2 $high
}

# ----------------------------------------------------------------------------
# Devices from the kit generators
# ----------------------------------------------------------------------------
# L = 0.15 um puts the poly contacts of a multi-finger device on alternate
# ends, so M1 and M2 have gate straps at both ends. Single-finger devices
# keep one gate contact, on the side of the track that their gate net uses.

drc off
snap internal
set nfet sky130::sky130_fd_pr__nfet_01v8
set pfet sky130::sky130_fd_pr__pfet_01v8

set m1 [magic::gencell_makecell $nfet w 6 l 0.15 nf 8]
set m2 [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 4 l 0.15 nf 3]
set m3 [magic::gencell_makecell $nfet w 1 l 0.5 nf 1 topc 0 botc 1 viagl 100 viagr 100]
set m6 [magic::gencell_makecell $nfet w 1 l 0.15 nf 1 topc 1 botc 0]
set m7 [magic::gencell_makecell $nfet w 1 l 0.15 nf 1 topc 1 botc 0]
set m9 [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
            w 6 l 0.5 nf 1 topc 0 botc 1 viagl 100]
set m5 [magic::gencell_makecell $pfet w 4 l 0.15 nf 1 topc 0 botc 1 viagl 100]
set m4 [magic::gencell_makecell $pfet w 4 l 0.15 nf 1 topc 1 botc 0]
set m8 [magic::gencell_makecell $pfet w 2 l 0.15 nf 1 topc 1 botc 0 viagl 100]

# The top plate contact covers the east half of the plate, above M5.
set c1 [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
            w 26 l 26 ccov -50]

load azot_bootstrap -silent
box values 0 0 0 0

foreach {cell x} [list $m1 $x1 $m2 $x2 $m6 $x6 $m7 $x7 $m3 $x3 \
                       $m9 $x9 $m5 $x5 $m4 $x4 $m8 $x8] {
    place $cell $x
}
getcell $c1 child 0 0 parent [um $cap_x] [um $cap_y]

# ----------------------------------------------------------------------------
# M1 main switch
# ----------------------------------------------------------------------------
# Four metal2 bands cross the fingers, alternately vin and vout, and every
# source or drain stripe has a via1 in each band of its own net. The vout
# spine is on the west side, the vin spine between M1 and M2.

set bands {{-2.9 -1.6 vout} {-1.4 -0.1 vin} {0.1 1.4 vout} {1.6 2.9 vin}}
set vout_spine {-2.7 -2.3}
set vin_spine  {2.3 2.7}

foreach band $bands {
    lassign $band low high net
    if {$net eq "vout"} {
        rect metal2 [lindex $vout_spine 0] $low 2.12 $high
        set first 0
    } else {
        rect metal2 -1.64 $low [lindex $vin_spine 1] $high
        set first 1
    }
    for {set i $first} {$i <= 8} {incr i 2} {
        set x [expr {$x1 - 1.92 + 0.48 * $i}]
        via1 [expr {$x - 0.13}] [expr {$low + 0.1}] \
             [expr {$x + 0.13}] [expr {$high - 0.1}]
    }
}
rect metal2 [lindex $vout_spine 0] -2.9 [lindex $vout_spine 1] 1.4
rect metal2 [lindex $vin_spine 0] -1.4 [lindex $vin_spine 1] 2.9

# Gate straps join the contacts at each end. The south strap reaches the
# gate track round the west side, outside the vout spine.
rect metal1 -1.345 3.16 1.825 3.39
rect metal1 -3.5 -3.39 1.345 -3.16
drop 0.575 0.865 3.16 $gate_track
drop -3.5 -3.1 -3.39 $gate_track

# ----------------------------------------------------------------------------
# M2 bottom-plate switch
# ----------------------------------------------------------------------------

rect metal2 [lindex $vin_spine 0] 0.15 [expr {$x2 + 0.44}] 1.85
rect metal2 [expr {$x2 - 0.44}] -1.85 [expr {$x2 + 1.5}] -0.15
foreach i {0 1 2 3} {
    set x [expr {$x2 - 0.72 + 0.48 * $i}]
    if {$i % 2 == 0} {
        via1 [expr {$x - 0.13}] 0.25 [expr {$x + 0.13}] 1.75
    } else {
        via1 [expr {$x - 0.13}] -1.75 [expr {$x + 0.13}] -0.25
    }
}

drop [expr {$x2 - 0.145}] [expr {$x2 + 0.145}] 2.16 $gate_track
rect metal1 [expr {$x2 - 0.625}] -2.39 [expr {$x2 + 1.3}] -2.16
drop [expr {$x2 + 1.02}] [expr {$x2 + 1.3}] -2.39 $gate_track

# ----------------------------------------------------------------------------
# M6 and M7 to charge_gate
# ----------------------------------------------------------------------------
# Their bottom-plate stripes meet below the rings and rise in metal3.

set join_x [expr {($x6 + $x7) / 2.0}]

drop [expr {$x6 - 0.145}] [expr {$x6 + 0.145}] 0.505 $gate_track
drop [expr {$x7 - 0.145}] [expr {$x7 + 0.145}] 0.505 $on_track
drop [expr {$x6 - 0.335}] [expr {$x6 - 0.105}] -0.655 $charge_track
drop [expr {$x7 + 0.105}] [expr {$x7 + 0.335}] -0.655 $charge_track

rect metal1 [expr {$x6 + 0.105}] -2.6 [expr {$x6 + 0.335}] -0.655
rect metal1 [expr {$x7 - 0.335}] -2.6 [expr {$x7 - 0.105}] -0.655
rect metal1 [expr {$x6 + 0.105}] -2.6 [expr {$x7 - 0.105}] -2.3
via1        [expr {$join_x - 0.15}] -2.6 [expr {$join_x + 0.15}] -2.3
rect metal2 [expr {$join_x - 0.2}] -3.4 [expr {$join_x + 0.2}] -2.3
rect via2   [expr {$join_x - 0.2}] -3.4 [expr {$join_x + 0.2}] -3.0

# ----------------------------------------------------------------------------
# M3 bottom-plate reset
# ----------------------------------------------------------------------------
# The source is tied to its own ring in local interconnect.

drop [expr {$x3 - 0.23}] [expr {$x3 + 0.23}] -0.505 $onb_track
rect locali [expr {$x3 - 0.95}] -0.1 [expr {$x3 - 0.4}] 0.3

rect metal1 [expr {$x3 + 0.28}] 0.655 [expr {$x3 + 0.51}] 2.5
via1        [expr {$x3 + 0.265}] 2.2 [expr {$x3 + 0.525}] 2.5
rect metal2 [expr {$x3 + 0.195}] 2.2 [expr {$x3 + 0.595}] 3.3
rect via2   [expr {$x3 + 0.195}] 2.9 [expr {$x3 + 0.595}] 3.3

# Substrate of the thin-oxide group joined to the M9 ring
rect metal1 [expr {$x3 + 0.85}] -0.3 [expr {$x9 - 0.95}] 0.3

# ----------------------------------------------------------------------------
# M9 gate discharge
# ----------------------------------------------------------------------------

drop [expr {$x9 - 0.23}] [expr {$x9 + 0.23}] -3.005 $onb_track
drop [expr {$x9 - 0.51}] [expr {$x9 - 0.28}] 3.155 $gate_track
drop [expr {$x9 + 0.28}] [expr {$x9 + 0.51}] 3.155 $on_track

# ----------------------------------------------------------------------------
# M5 and M4 on the top-plate well
# ----------------------------------------------------------------------------
# Both sources are tied to the shared ring, which carries the top plate up
# through a staggered via stack west of M5.

drop [expr {$x5 - 0.145}] [expr {$x5 + 0.145}] -2.025 $charge_track
drop [expr {$x5 + 0.105}] [expr {$x5 + 0.335}] 2.18 $gate_track
rect locali [expr {$x5 - 0.8}] -0.2 [expr {$x5 - 0.2}] 0.2

drop [expr {$x4 - 0.145}] [expr {$x4 + 0.145}] 2.255 $gate_track
drop [expr {$x4 + 0.105}] [expr {$x4 + 0.335}] -2.18 $vdd_track
rect locali [expr {$x4 - 0.8}] -0.2 [expr {$x4 - 0.2}] 0.2

via1        [expr {$x5 - 0.92}] -0.13 [expr {$x5 - 0.66}] 0.13
rect metal2 [expr {$x5 - 1.5}] -0.2 [expr {$x5 - 0.66}] 0.2
rect via2   [expr {$x5 - 1.5}] -0.2 [expr {$x5 - 1.1}] 0.2
rect metal3 [expr {$x5 - 2.3}] -0.2 [expr {$x5 - 1.1}] 0.2
rect via3   [expr {$x5 - 2.3}] -0.2 [expr {$x5 - 1.9}] 0.2
rect metal4 [expr {$x5 - 2.35}] -0.25 [expr {$x5 - 1.85}] [expr {$cap_y - 12.0}]

# ----------------------------------------------------------------------------
# M8 charge_gate pull-up
# ----------------------------------------------------------------------------

drop [expr {$x8 - 0.145}] [expr {$x8 + 0.145}] 1.025 $on_track
drop [expr {$x8 - 0.335}] [expr {$x8 - 0.105}] -1.18 $charge_track
drop [expr {$x8 + 0.105}] [expr {$x8 + 0.335}] -1.18 $onb_track
drop [expr {$x8 - 0.905}] [expr {$x8 - 0.675}] -1.63 $vdd_track

# ----------------------------------------------------------------------------
# Tracks and bottom-plate straps
# ----------------------------------------------------------------------------

set east [expr {$x8 + 1.5}]
track -3.5 [expr {$x4 + 0.3}] $gate_track
track [expr {$x7 - 0.3}] $east $on_track
track [expr {$x6 - 0.4}] [expr {$x8 - 0.05}] $charge_track
track [expr {$x3 - 0.3}] $east $onb_track
track [expr {$x4 - 0.1}] $east $vdd_track

set plate_in [expr {$plate_bottom + 0.5}]
rect via2   [expr {$x2 + 1.0}] -1.2 [expr {$x2 + 1.4}] -0.8
rect metal3 [expr {$x2 + 0.95}] -1.25 [expr {$x2 + 1.45}] $plate_in
rect metal3 [expr {$join_x - 0.25}] -3.45 [expr {$join_x + 0.25}] $plate_in
rect metal3 [expr {$x3 + 0.145}] 2.85 [expr {$x3 + 0.645}] $plate_in

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin vin   metal2 [lindex $vin_spine 0] 2.4 [lindex $vin_spine 1] 2.8
pin vout  metal2 [lindex $vout_spine 0] -2.8 [lindex $vout_spine 1] -2.4
pin on    metal2 [expr {$east - 0.5}] [lindex $on_track 0] $east [lindex $on_track 1]
pin onb   metal2 [expr {$east - 0.5}] [lindex $onb_track 0] $east [lindex $onb_track 1]
pin vdd   metal2 [expr {$east - 0.5}] [lindex $vdd_track 0] $east [lindex $vdd_track 1]
pin vss   metal1 [expr {$x3 - 1.08}] -0.5 [expr {$x3 - 0.85}] 0.5

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
