# ============================================================================
# cicro_divider.tcl   Gain-of-two divider, one common-centroid resistor array
# ============================================================================
# Run in batch Magic with the kit's magicrc:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cicro_divider.tcl
# LAYOUT_GDS names the GDS to write (default build/layout/cicro_divider.gds).

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------
# Ten res_high_po units of 5.73 by 20.8 um side by side in one generator
# call, so every unit has the same heads, the same guard ring and a unit on
# each side. The arms interleave as D F G G F F G G F D: F is Rf (TOP to MID),
# G is Rg (MID to BOT), both with their centroid at the middle of the row,
# and D is an end dummy with both heads on BOT.

set unit_w      5.73
set unit_l      20.8
set order       {D F G G F F G G F D}

# Generator geometry: bars at a pitch of w + 0.48 from an edge of 0.565,
# heads 2.045 um tall whose centres sit 1.6475 um inside the cell's ends.
set pitch       [expr {$unit_w + 0.48}]
set edge        0.565
set head_inset  1.6475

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

proc port_label {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

set gds_out build/layout/cicro_divider.gds
if {[info exists env(LAYOUT_GDS)]} {set gds_out $env(LAYOUT_GDS)}
file mkdir [file dirname $gds_out]

load cicro_divider
snap internal

# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------
# The generator puts the array's lower left corner on the origin.

set units [llength $order]
box values 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 array w $unit_w l $unit_l nx $units
select cell array
set bbox [box values]
set width  [magic::i2u [expr {[lindex $bbox 2] - [lindex $bbox 0]}]]
set height [magic::i2u [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
select clear

set y_low  $head_inset
set y_high [expr {$height - $head_inset}]
for {set i 0} {$i < $units} {incr i} {
    lappend unit_x [expr {$edge + $unit_w / 2.0 + $i * $pitch}]
}
foreach arm {F G} {
    set members [lsearch -all $order $arm]
    set sum 0
    foreach i $members {incr sum $i}
    set centroid [expr {$sum / double([llength $members])}]
    if {abs($centroid - ($units - 1) / 2.0) > 1e-9} {error "arm $arm is off the centroid of the row"}
}

# ----------------------------------------------------------------------------
# Nets of every head
# ----------------------------------------------------------------------------
# Each arm runs in series through its units in row order, so its nets alternate
# between the upper and the lower heads.

array set ends {F {TOP MID} G {MID BOT}}
foreach arm {F G} {
    lassign $ends($arm) first last
    set members [lsearch -all $order $arm]
    set count [llength $members]
    set side high
    set net $first
    for {set k 0} {$k < $count} {incr k} {
        set i [lindex $members $k]
        set other [expr {$side eq "high" ? "low" : "high"}]
        set head($i,$side) $net
        set net [expr {$k == $count - 1 ? $last : "${arm}[expr {$k + 1}]"}]
        set head($i,$other) $net
        set side $other
    }
}
foreach i [lsearch -all $order D] {
    set head($i,high) BOT
    set head($i,low)  BOT
}

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------
# Metal2 runs up and down from each head to its net's metal3 track. Nets that
# overlap along the row get tracks of their own, nearest the array first.

set wire   0.6
set track  1.2
set guard  1.0

array set rows {}
foreach side {high low} {
    set placed {}
    set nets {}
    for {set i 0} {$i < $units} {incr i} {lappend nets $head($i,$side)}
    foreach net [lsort -unique $nets] {
        set xs {}
        for {set i 0} {$i < $units} {incr i} {
            if {$head($i,$side) eq $net} {lappend xs [lindex $unit_x $i]}
        }
        set span [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        set row 0
        while {1} {
            set clash 0
            foreach other $placed {
                lassign $other other_row other_lo other_hi
                if {$other_row == $row && !([lindex $span 0] > $other_hi + $pitch / 2.0 || [lindex $span 1] < $other_lo - $pitch / 2.0)} {
                    set clash 1
                }
            }
            if {!$clash} break
            incr row
        }
        lappend placed [list $row {*}$span]
        set rows($side,$net) $row
        set span_($side,$net) $span
    }
}

foreach side {high low} {
    foreach key [array names rows $side,*] {
        set net [lindex [split $key ,] 1]
        set row $rows($key)
        if {$side eq "high"} {
            set y [expr {$height + $guard + $row * $track}]
        } else {
            set y [expr {-$guard - $row * $track}]
        }
        set track_y($side,$net) $y
        lassign $span_($side,$net) x1 x2
        hwire m3 $y $x1 $x2 $wire
        for {set i 0} {$i < $units} {incr i} {
            if {$head($i,$side) ne $net} continue
            set x [lindex $unit_x $i]
            set y_head [set y_$side]
            cut via1 $x $y_head
            vwire m2 $x $y_head $y $wire
            cut via2 $x $y
        }
    }
}

# ----------------------------------------------------------------------------
# BOT, ring and ports
# ----------------------------------------------------------------------------
# The guard ring is the units' body, which the schematic puts on BOT. A metal2
# column at the left edge joins the ring and both BOT tracks.

set x_bot [expr {-$guard - 0.5}]
set y_bot_high $track_y(high,BOT)
set y_bot_low  $track_y(low,BOT)
vwire m2 $x_bot $y_bot_low $y_bot_high $wire
foreach y [list $y_bot_low $y_bot_high] {
    hwire m3 $y $x_bot [lindex $unit_x 0] $wire
    cut via2 $x_bot $y
}
foreach y [list [expr {$height * 0.25}] [expr {$height * 0.5}] [expr {$height * 0.75}]] {
    cut mcon 0.0 $y
    cut via1 0.0 $y
    hwire m2 $y $x_bot 0.0 $wire
}

foreach net {TOP MID} {
    lassign $span_(high,$net) x1 x2
    port_label $net m3 $x1 $track_y(high,$net)
}
port_label BOT m3 $x_bot $y_bot_high

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "cicro_divider bbox: [box values]"
gds write $gds_out
quit -noprompt
