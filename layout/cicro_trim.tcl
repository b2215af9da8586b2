# ============================================================================
# cicro_trim.tcl   Output trim, R-2R ladder with its leg switches
# ============================================================================
# Run in batch Magic with the kit's magicrc:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cicro_trim.tcl
# LAYOUT_GDS names the GDS to write (default build/layout/cicro_trim.gds).

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------

#       role     device                        finger_w  l      fingers
set devices {
        leg_p    sky130_fd_pr__pfet_01v8       40.0      0.15   1
        leg_n    sky130_fd_pr__nfet_01v8       1.0       0.15   1
        sign_p   sky130_fd_pr__pfet_01v8       1.0       1.0    1
        sign_n   sky130_fd_pr__nfet_01v8       0.5       1.0    1
}
foreach {role device fw l nf} $devices {
    set dev($role) $device
    set fw_($role) $fw
    set l_($role)  $l
    set nf_($role) $nf
}

# Every ladder unit is a snake of two 117 um legs of the 0.69 um width, whose
# heads both sit at its lower end. The units stand in one row in ladder
# order, with a dummy at each end, and neighbours share their guard ring.
set unit_w   0.69
set unit_leg 117

#     unit  left head  right head
set ladder {
      D     VSS        VSS
      RLTA  ST         YT
      RLTB  YT         L0
      RL0A  S0         Y0
      RL0B  Y0         L0
      RR1   L0         L1
      RL1A  S1         Y1
      RL1B  Y1         L1
      RR2   L1         L2
      RL2A  S2         Y2
      RL2B  Y2         L2
      RR3   L2         L3
      RL3A  S3         Y3
      RL3B  Y3         L3
      RR4   L3         L4
      RL4A  S4         Y4
      RL4B  Y4         L4
      RR5   L4         L5
      RL5A  S5         Y5
      RL5B  Y5         L5
      RR6   L5         MID
      RL6A  S6         Y6
      RL6B  Y6         MID
      D     VSS        VSS
}

# Legs in ladder order: switch output, gate
set legs {ST VSS S0 TRIM0 S1 TRIM1 S2 TRIM2 S3 TRIM3 S4 TRIM4 S5 TRIM5 S6 SIGN}

# Snake geometry: ring centre lines 1.495 um either side of the unit's
# centre, heads 0.585 um either side of it and 58.76 um below it.
set unit_pitch  2.99
set head_dx     0.585
set head_dy     58.76

# ----------------------------------------------------------------------------
# Generator geometry
# ----------------------------------------------------------------------------
# The kit's MOS generator centres a one-finger device on its origin, drain
# column at -(l + 0.29)/2 and source column at +(l + 0.29)/2, gate contacts
# above and below the channel, and the guard ring 0.57 beyond the columns
# and 0.51 beyond the gate contacts.

proc is_pmos {role} {
    global dev
    return [string match *pfet* $dev($role)]
}
proc column_dx {role} {
    global l_
    return [expr {($l_($role) + 0.29) / 2.0}]
}
proc gate_dy {role} {
    global fw_
    set g2pc [expr {[is_pmos $role] ? 0.32 : 0.275}]
    return [expr {$fw_($role) / 2.0 + $g2pc}]
}
proc ring_dx {role} {
    return [expr {[column_dx $role] + 0.57}]
}
proc ring_dy {role} {
    return [expr {[gate_dy $role] + 0.51}]
}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
               [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}

proc cut {kind x y} {
    array set size {mcon 0.17 via1 0.26 via2 0.28}
    set h [expr {$size($kind) / 2.0}]
    set x [expr {round($x * 100) / 100.0}]
    set y [expr {round($y * 100) / 100.0}]
    box values [um [expr {$x - $h}]] [um [expr {$y - $h}]] [um [expr {$x + $h}]] [um [expr {$y + $h}]]
    sky130::${kind}_draw
}

proc stack {x y from to} {
    set order {li m1 m2 m3}
    set cuts  {mcon via1 via2}
    for {set i [lsearch $order $from]} {$i < [lsearch $order $to]} {incr i} {
        cut [lindex $cuts $i] $x $y
    }
}

proc place {name device cx cy args} {
    box values 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set bbox [box values]
    set width  [magic::i2u [expr {[lindex $bbox 2] - [lindex $bbox 0]}]]
    set height [magic::i2u [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
    move to [um [expr {$cx - $width / 2.0}]] [um [expr {$cy - $height / 2.0}]]
    select clear
}

proc place_mos {name role cx cy} {
    global dev fw_ l_ nf_
    place $name $dev($role) $cx $cy w $fw_($role) l $l_($role) nf $nf_($role) m 1
}

# Source column to the device's own guard ring, which carries its body net
proc source_to_ring {role cx cy y} {
    set x1 [expr {$cx + [column_dx $role] - 0.115}]
    set x2 [expr {$cx + [ring_dx $role]}]
    rect m1 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
    cut mcon $x2 $y
}

proc port_label {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

set gds_out build/layout/cicro_trim.gds
if {[info exists env(LAYOUT_GDS)]} {set gds_out $env(LAYOUT_GDS)}
file mkdir [file dirname $gds_out]

load cicro_trim
snap internal

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# From the bottom: the TRIM and SIGN wiring, the leg NMOS, the leg PMOS in
# one well on TOP, the ladder's metal3 tracks and the ladder itself. Each leg
# switch stands under its leg's switched head, so its output runs straight
# up. Metal2 carries the stubs and the buses, metal3 the tracks and columns.

set wire     0.4
set y_port   -4.5
set y_sign   -3.0
set y_vss    -2.0
set y_n      0.0
set y_p      [expr {$y_n + [ring_dy leg_n] + 4.0 + [ring_dy leg_p]}]
set y_link   [expr {($y_p - [gate_dy leg_p] + $y_n + [gate_dy leg_n]) / 2.0}]
set y_drain  [expr {$y_p + $fw_(leg_p) / 2.0 - 2.0}]
set y_turn   [expr {$y_p + [ring_dy leg_p] + 2.0}]
set y_track0 [expr {$y_turn + 1.5}]
set track    1.0
set y_head   [expr {$y_track0 + 4.0}]
set y_unit   [expr {$y_head + $head_dy}]

# ----------------------------------------------------------------------------
# Ladder
# ----------------------------------------------------------------------------

set units [expr {[llength $ladder] / 3}]
set index 0
foreach {name left right} $ladder {
    set x [expr {$index * $unit_pitch}]
    place unit$index sky130_fd_pr__res_high_po_0p69 $x $y_unit w $unit_w l $unit_leg nx 2 snake 1
    lappend heads [list [expr {$x - $head_dx}] $left] [list [expr {$x + $head_dx}] $right]
    incr index
}
set x_first [expr {-$head_dx}]
set x_last  [expr {($units - 1) * $unit_pitch + $head_dx}]

# dummies: both heads to the ring beside them
set x_end [expr {($units - 1) * $unit_pitch}]
rect li -1.58 [expr {$y_head - 0.5}] 0.93 [expr {$y_head + 0.5}]
rect li [expr {$x_end - 0.93}] [expr {$y_head - 0.5}] [expr {$x_end + 1.58}] [expr {$y_head + 0.5}]

# ----------------------------------------------------------------------------
# Ladder tracks
# ----------------------------------------------------------------------------
# Each ladder net gets a metal3 track below the heads, on the nearest row
# that is free over its span. The switched heads run past the tracks on
# metal2 to the switches.

set switched {}
foreach {leg gate} $legs {lappend switched $leg}

array set span {}
foreach head $heads {
    lassign $head x net
    if {$net eq "VSS" || $net in $switched} continue
    if {[info exists span($net)]} {
        lassign $span($net) lo hi
        set span($net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        set span($net) [list $x $x]
    }
}
set placed {}
foreach net [lsort [array names span]] {
    lassign $span($net) lo hi
    set row 0
    while {1} {
        set clash 0
        foreach other $placed {
            lassign $other other_row other_lo other_hi
            if {$other_row == $row && $lo < $other_hi + 1.0 && $hi > $other_lo - 1.0} {set clash 1}
        }
        if {!$clash} break
        incr row
    }
    lappend placed [list $row $lo $hi]
    set track_y($net) [expr {$y_track0 + $row * $track}]
    hwire m3 $track_y($net) $lo $hi $wire
}

foreach head $heads {
    lassign $head x net
    if {$net eq "VSS"} continue
    stack $x $y_head li m2
    if {$net in $switched} {
        set leg_x($net) $x
        vwire m2 $x $y_head $y_turn $wire
        cut via2 $x $y_turn
    } else {
        vwire m2 $x $y_head $track_y($net) $wire
        cut via2 $x $track_y($net)
    }
}

# ----------------------------------------------------------------------------
# Leg switches
# ----------------------------------------------------------------------------
# The PMOS drain column lies under the switched head. Each output runs down
# a metal3 column to both drains, and each gate pair is joined by metal1 and
# taken down a metal3 column beside it.

set x_vss [expr {$x_first - 2.5}]
set switch_left  1e9
set switch_right -1e9
foreach {leg gate} $legs {
    set x_out $leg_x($leg)
    set cx [expr {$x_out + [column_dx leg_p]}]
    set tag [string range $leg 1 end]
    place_mos mp$tag leg_p $cx $y_p
    place_mos mn$tag leg_n $cx $y_n
    set switch_left  [expr {min($switch_left, $cx - [ring_dx leg_p])}]
    set switch_right [expr {max($switch_right, $cx + [ring_dx leg_p])}]

    # output
    vwire m3 $x_out $y_turn $y_n $wire
    stack $x_out $y_drain m1 m3
    stack $x_out $y_n m1 m3

    # sources to their rings
    source_to_ring leg_p $cx $y_p $y_p
    source_to_ring leg_n $cx $y_n $y_n

    # gates, with the unused contact of each device grown to metal1's least area
    foreach role {leg_p leg_n} cy [list $y_p $y_n] side {1 -1} {
        set y_pad [expr {$cy + $side * [gate_dy $role]}]
        rect m1 [expr {$cx - 0.2}] [expr {$y_pad - 0.12}] [expr {$cx + 0.2}] [expr {$y_pad + 0.12}]
    }
    set x_gate [expr {$cx + [ring_dx leg_p] + 0.6}]
    vwire m1 $cx [expr {$y_p - [gate_dy leg_p]}] [expr {$y_n + [gate_dy leg_n]}] 0.23
    hwire m1 $y_link $cx $x_gate 0.23
    stack $x_gate $y_link m1 m3
    set gate_x($gate) $x_gate
    if {$gate eq "VSS"} {
        vwire m3 $x_gate $y_link $y_vss $wire
        cut via2 $x_gate $y_vss
    } elseif {$gate eq "SIGN"} {
        vwire m3 $x_gate $y_link $y_sign $wire
    } else {
        vwire m3 $x_gate $y_link $y_port $wire
        port_label $gate m3 $x_gate $y_port
    }

    # rings: PMOS to the TOP bus, NMOS down to the VSS bus
    foreach side {-1 1} {
        stack [expr {$cx + $side * [ring_dx leg_p]}] $y_p li m2
    }
    set y_ring [expr {$y_n - [ring_dy leg_n]}]
    stack $cx $y_ring li m2
    vwire m2 $cx $y_ring $y_vss $wire
}

# one well on TOP for every leg PMOS
set well_dy [expr {[ring_dy leg_p] + 0.265}]
rect nwell [expr {$switch_left - 0.265}] [expr {$y_p - $well_dy}] \
           [expr {$switch_right + 0.265}] [expr {$y_p + $well_dy}]
hwire m2 $y_p $switch_left $switch_right $wire

# ----------------------------------------------------------------------------
# Sign inverter
# ----------------------------------------------------------------------------
# Beside the last leg, on the NMOS row, with its PMOS in a well of its own on
# VDD. SIGN runs along the bottom to the sign leg's gate column.

set x_sign_n [expr {$switch_right + 3.0}]
set x_sign_p [expr {$x_sign_n + 4.0}]
place_mos mi2 sign_n $x_sign_n $y_n
place_mos mi1 sign_p $x_sign_p $y_n
source_to_ring sign_n $x_sign_n $y_n $y_n
source_to_ring sign_p $x_sign_p $y_n $y_n

foreach role {sign_n sign_p} cx [list $x_sign_n $x_sign_p] {
    set x_drain [expr {$cx - [column_dx $role]}]
    stack $x_drain $y_n m1 m3
    vwire m3 $x_drain $y_n $y_sign $wire
}
hwire m3 $y_sign $gate_x(SIGN) [expr {$x_sign_p - [column_dx sign_p]}] $wire

# TRIM6 to both gates over the top of the pair
set y_gate_bar [expr {$y_n + [ring_dy sign_p] + 0.7}]
set x_trim6 [expr {$x_sign_p + [ring_dx sign_p] + 0.8}]
foreach role {sign_n sign_p} cx [list $x_sign_n $x_sign_p] {
    vwire m1 $cx [expr {$y_n + [gate_dy $role]}] $y_gate_bar 0.23
}
hwire m1 $y_gate_bar $x_sign_n $x_trim6 0.23
stack $x_trim6 $y_gate_bar m1 m3
vwire m3 $x_trim6 $y_gate_bar $y_port $wire
port_label TRIM6 m3 $x_trim6 $y_port

# inverter rings: NMOS to the VSS bus, PMOS to VDD
set y_ring [expr {$y_n - [ring_dy sign_n]}]
stack $x_sign_n $y_ring li m2
vwire m2 $x_sign_n $y_ring $y_vss $wire
set x_vdd [expr {$x_sign_p + [ring_dx sign_p]}]
stack $x_vdd $y_n li m2
port_label VDD m2 $x_vdd $y_n

# ----------------------------------------------------------------------------
# VSS, TOP and MID
# ----------------------------------------------------------------------------
# VSS runs along the bottom and up the left edge to the ladder's ring.

hwire m2 $y_vss $x_vss $x_sign_n $wire
set y_ring_tie [expr {$y_unit - 30.0}]
vwire m2 $x_vss $y_vss $y_ring_tie $wire
stack -1.495 $y_ring_tie li m2
hwire m2 $y_ring_tie $x_vss -1.495 $wire

port_label VSS m2 $x_vss $y_vss
port_label TOP m2 $switch_left $y_p
lassign $span(MID) lo hi
port_label MID m3 $hi $track_y(MID)

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "cicro_trim bbox: [box values]"
gds write $gds_out
quit -noprompt
