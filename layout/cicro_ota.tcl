# ============================================================================
# cicro_ota.tcl   Two-stage Miller OTA layout with Rc and Cc
# ============================================================================
# Run in batch Magic with the kit's magicrc:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cicro_ota.tcl
# OTA_GDS names the GDS to write (default build/layout/cicro_ota.gds).

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# Finger widths are the schematic's W over its nf on a 10 nm grid, within
# 0.05 % of the schematic where it does not divide evenly. The pair
# and the mirror are split into units of equal fingers for common centroid.

#       role     device                        finger_w  l      fingers  units
set devices {
        pair     sky130_fd_pr__pfet_01v8_lvt   9.31      2.13   8        4
        dummy    sky130_fd_pr__pfet_01v8_lvt   9.31      2.13   2        1
        mirror   sky130_fd_pr__nfet_01v8_lvt   5.83      3.82   2        2
        tail     sky130_fd_pr__pfet_01v8       9.09      0.99   4        1
        source   sky130_fd_pr__pfet_01v8       9.15      0.99   25       1
        driver   sky130_fd_pr__nfet_01v8_lvt   9.03      3.82   20       1
        filter   sky130_fd_pr__nfet_01v8       20.0      8.0    8        1
}

#       role     device                        w         l      columns  rows
set passives {
        rc       sky130_fd_pr__res_high_po_5p73  5.73    7.70   1        1
        cc       sky130_fd_pr__cap_mim_m3_1      26.69   26.69  3        3
        well     sky130_fd_pr__res_high_po_0p35  0.35    9.2    2        1
}

foreach {role device fw l nf units} $devices {
    set units_($role) $units
    set dev($role) $device
    set fw_($role) $fw
    set l_($role)  $l
    set nf_($role) $nf
}
foreach {role device w l nx ny} $passives {
    set dev($role) $device
    set fw_($role) $w
    set l_($role)  $l
    set nx_($role) $nx
    set ny_($role) $ny
}

# ----------------------------------------------------------------------------
# Generator geometry
# ----------------------------------------------------------------------------
# The kit's MOS generator centres the device on its origin. Contact columns
# sit at a pitch of l + 0.29, drains on even columns. Gate contacts sit
# gate_to_polycont beyond the channel, and the guard ring centre line is
# 0.57 beyond the outer columns and 0.51 beyond the gate contacts.

proc is_pmos {role} {
    global dev
    return [string match *pfet* $dev($role)]
}
proc pitch {role} {
    global l_
    return [expr {$l_($role) + 0.29}]
}
proc gate_y {role} {
    global fw_
    set g2pc [expr {[is_pmos $role] ? 0.32 : 0.275}]
    return [expr {$fw_($role) / 2.0 + $g2pc}]
}
proc ring_x {role} {
    global nf_
    return [expr {$nf_($role) * [pitch $role] / 2.0 + 0.57}]
}
proc ring_y {role} {
    return [expr {[gate_y $role] + 0.51}]
}
proc column_x {role cx k} {
    global nf_
    return [expr {$cx + ($k - $nf_($role) / 2.0) * [pitch $role]}]
}
proc finger_x {role cx j} {
    global nf_
    return [expr {$cx + ($j - ($nf_($role) - 1) / 2.0) * [pitch $role]}]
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

# One cut of the given kind centred on (x, y), with the kit's enclosures
proc cut {kind x y} {
    array set size {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
    set h [expr {$size($kind) / 2.0}]
    set x [expr {round($x * 100) / 100.0}]
    set y [expr {round($y * 100) / 100.0}]
    box values [um [expr {$x - $h}]] [um [expr {$y - $h}]] [um [expr {$x + $h}]] [um [expr {$y + $h}]]
    sky130::${kind}_draw
}

# Stacked cuts from one layer up to another
proc stack {x y from to} {
    set order {li m1 m2 m3 m4}
    set cuts  {mcon via1 via2 via3}
    for {set i [lsearch $order $from]} {$i < [lsearch $order $to]} {incr i} {
        cut [lindex $cuts $i] $x $y
        # metal3 pad for its minimum area
        if {[lindex $order $i] eq "m3"} {
            rect [lindex $order $i] [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        }
    }
}

proc place {name role cx cy args} {
    global dev
    box values 0um 0um 0um 0um
    magic::gencell sky130::$dev($role) $name {*}$args
    select cell $name
    set bbox [box values]
    set width  [magic::i2u [expr {[lindex $bbox 2] - [lindex $bbox 0]}]]
    set height [magic::i2u [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
    move to [um [expr {$cx - $width / 2.0}]] [um [expr {$cy - $height / 2.0}]]
    select clear
    return [list $width $height]
}

proc place_mos {name role cx cy} {
    global fw_ l_ nf_
    place $name $role $cx $cy w $fw_($role) l $l_($role) nf $nf_($role) m 1
}

# Gate contacts of every finger joined by one metal1 bar
proc gate_bar {role cx cy side} {
    global nf_ l_
    set y [expr {$cy + $side * [gate_y $role]}]
    set x1 [expr {[finger_x $role $cx 0] - $l_($role) / 2.0}]
    set x2 [expr {[finger_x $role $cx [expr {$nf_($role) - 1}]] + $l_($role) / 2.0}]
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
    return $y
}

# Every drain column to one track and every source column to another
proc drains_sources {role cx drain_y source_y} {
    global nf_
    for {set k 0} {$k <= $nf_($role)} {incr k} {
        set x [column_x $role $cx $k]
        if {$k % 2 == 0} {
            if {$drain_y ne ""} {cut via1 $x $drain_y}
        } else {
            if {$source_y ne ""} {cut via1 $x $source_y}
        }
    }
}

proc port_label {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

set gds_out build/layout/cicro_ota.gds
if {[info exists env(OTA_GDS)]} {set gds_out $env(OTA_GDS)}
file mkdir [file dirname $gds_out]

load cicro_ota
snap internal

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Rows from the top: tail and output source, the pair in two rows, then the
# mirror and the driver. Metal2 runs across, metal3 up and down, and the
# MIM array stands to the right with Rc below it.

set wire       0.6
set pair_left  12.0
set x_vss     -1.2
set x_nw       0.4
set x_vdd      2.0
set x_inn      3.6
set x_inp      5.2
set x_n2       6.8
set x_cs       8.4

set pair_rx  [ring_x pair]
set dummy_rx [ring_x dummy]
set pair_ry  [ring_y pair]

set y_pair1  0.0
set y_pair2  [expr {$y_pair1 - 2.0 * $pair_ry}]
set y_top    [expr {$y_pair1 + 12.8}]
set y_bottom [expr {$y_pair2 - 9.5 - [ring_y driver]}]

# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------
# Units of M1 (A) and M2 (B) cross-coupled in two rows, ABBA over BAAB,
# with a dummy at each end of each row. Neighbouring units share their
# guard ring. Row one takes its gates from the top, row two from the bottom.

set pattern(1) {D A B B A D}
set pattern(2) {D B A A B D}
set unit_x {}
set x $pair_left
foreach kind $pattern(1) {
    set rx [expr {$kind eq "D" ? $dummy_rx : $pair_rx}]
    lappend unit_x [expr {$x + $rx}]
    set x [expr {$x + 2.0 * $rx}]
}
set pair_right $x
foreach kind {A B} {
    set count [llength [lsearch -all [concat $pattern(1) $pattern(2)] $kind]]
    if {$count != $units_(pair)} {error "pair pattern has $count units of $kind, table has $units_(pair)"}
}
set ring_left  $pair_left

# N1 and OUT columns clear of both the pair and the driver, the wider row
set driver_edge [expr {$pair_left + 8.0 * [ring_x mirror] + 1.5 + 2.0 * [ring_x driver]}]
set x_n1  [expr {max($pair_right, $driver_edge) + 2.0}]
set x_out [expr {$x_n1 + 1.6}]

foreach row {1 2} {
    set cy    [set y_pair$row]
    set side  [expr {$row == 1 ? 1 : -1}]
    set y_cs  [expr {$cy + 3.0}]
    set y_n2  $cy
    set y_n1  [expr {$cy - 3.0}]
    set y_inp [expr {$cy + $side * ([gate_y pair] + 1.285)}]
    set y_inn [expr {$cy + $side * ([gate_y pair] + 2.185)}]
    set y_inp_row($row) $y_inp
    set y_inn_row($row) $y_inn

    set index 0
    foreach kind $pattern($row) cx $unit_x {
        incr index
        if {$kind eq "D"} {
            place_mos dummy${row}_$index dummy $cx $cy
            set outer [expr {$index == 1 ? $cx - $dummy_rx : $cx + $dummy_rx}]
            set inner [column_x dummy $cx [expr {$index == 1 ? 2 : 0}]]

            # dummy tied to the well
            hwire m1 $cy $outer $inner 0.4
            cut mcon $outer $cy
            set gy [gate_bar dummy $cx $cy $side]
            rect m1 $outer [expr {$gy - 0.115}] $cx [expr {$gy + 0.115}]
            cut mcon $outer $gy
            continue
        }
        set device [expr {$kind eq "A" ? "m1" : "m2"}]
        place_mos ${device}_${row}_$index pair $cx $cy
        drains_sources pair $cx $y_cs [expr {$kind eq "A" ? $y_n2 : $y_n1}]

        # gate to its input track
        set gy [gate_bar pair $cx $cy $side]
        set track [expr {$kind eq "A" ? $y_inn : $y_inp}]
        set sx [finger_x pair $cx [expr {$nf_(pair) / 2}]]
        vwire m1 $sx $gy [expr {$track + $side * 0.05}] 0.3
        cut via1 $sx $track
    }

    # row tracks
    set first [lindex $unit_x 1]
    set last  [lindex $unit_x end-1]
    hwire m2 $y_cs  $x_cs [expr {$last + $pair_rx}] $wire
    hwire m2 $y_n2  $x_n2 [expr {$last + $pair_rx}] $wire
    hwire m2 $y_n1  [expr {$first - $pair_rx}] $x_n1 $wire
    hwire m2 $y_inp $x_inp [expr {$last + $pair_rx}] 0.4
    hwire m2 $y_inn $x_inn [expr {$last + $pair_rx}] 0.4
    cut via2 $x_cs  $y_cs
    cut via2 $x_n2  $y_n2
    cut via2 $x_n1  $y_n1
    cut via2 $x_inp $y_inp
    cut via2 $x_inn $y_inn

    # shared ring to the pair's well
    set y_tie [expr {$cy - $side * 1.5}]
    set y_tie_row($row) $y_tie
    stack $ring_left $y_tie li m2
    hwire m2 $y_tie $x_nw $ring_left 0.4
    cut via2 $x_nw $y_tie
}

# ----------------------------------------------------------------------------
# Tail and output source
# ----------------------------------------------------------------------------

set x_tail   [expr {$pair_left + [ring_x tail]}]
set x_source [expr {$x_tail + [ring_x tail] + 1.5 + [ring_x source]}]
place_mos m5 tail   $x_tail   $y_top
place_mos m7 source $x_source $y_top

set y_vdd   [expr {$y_top + 2.0}]
set y_drain [expr {$y_top - 2.0}]
set y_pbias [expr {$y_top + [ring_y source] + 0.9}]
drains_sources tail   $x_tail   $y_drain $y_vdd
drains_sources source $x_source $y_drain $y_vdd

set source_right [expr {$x_source + [ring_x source]}]

# One well for both. Their own wells would stand 0.97 um apart, under the
# 1.27 um well spacing.
set well_y [expr {[ring_y tail] + 0.265}]
rect nwell [expr {$x_tail + [ring_x tail]}] [expr {$y_top - $well_y}] \
           [expr {$x_source - [ring_x source]}] [expr {$y_top + $well_y}]
hwire m2 $y_vdd   $x_vdd $source_right $wire
hwire m2 $y_drain $x_cs [expr {$x_tail + [ring_x tail] - 0.6}] $wire
hwire m2 $y_drain [expr {$x_source - [ring_x source] + 0.6}] $x_out $wire
hwire m2 $y_pbias $x_tail $source_right 0.4
cut via2 $x_vdd $y_vdd
cut via2 $x_cs  $y_drain
cut via2 $x_out $y_drain

# rings to VDD
foreach x [list [expr {$x_tail - [ring_x tail]}] [expr {$x_tail + [ring_x tail]}] \
               [expr {$x_source - [ring_x source]}] $source_right] {
    stack $x $y_vdd li m2
}

# gates to PBIAS
foreach role {tail source} cx [list $x_tail $x_source] {
    set gy [gate_bar $role $cx $y_top 1]
    foreach j [list 0 [expr {$nf_($role) - 1}]] {
        set sx [finger_x $role $cx $j]
        vwire m1 $sx $gy [expr {$y_pbias + 0.05}] 0.3
        cut via1 $sx $y_pbias
    }
}

# ----------------------------------------------------------------------------
# Pair well filter
# ----------------------------------------------------------------------------
# The pair's well NW is fed from VDD through a snake of res_high_po and held
# to VSS by an NMOS capacitor, both above the tail row. An even number of
# legs puts both of the resistor's heads at its lower end, on its outer legs
# at a pitch of 0.83 um.

set y_nw_bus [expr {$y_pbias + 2.0}]
set head_offset [expr {($nx_(well) - 1) * 0.83 / 2.0}]
set x_well [expr {$x_vdd + $head_offset}]
lassign [place well well $x_well 0.0 w $fw_(well) l $l_(well) nx $nx_(well) snake 1] well_width well_height
set y_well [expr {$y_nw_bus + 2.0 + $well_height / 2.0}]
select cell well
move to [um [expr {$x_well - $well_width / 2.0}]] [um [expr {$y_well - $well_height / 2.0}]]
select clear
set y_head [expr {$y_well - $well_height / 2.0 + 1.91}]
set x_head [expr {$x_well + $head_offset}]
stack $x_vdd $y_head li m3
stack $x_head $y_head li m2
vwire m2 $x_head $y_head $y_nw_bus $wire

set x_filter [expr {$x_well + $well_width / 2.0 + 1.7 + [ring_x filter]}]
set y_filter [expr {$y_nw_bus + 0.9 + [ring_y filter]}]
place_mos m8 filter $x_filter $y_filter
drains_sources filter $x_filter $y_filter $y_filter
set gy [gate_bar filter $x_filter $y_filter -1]
set x_gate [finger_x filter $x_filter 0]
vwire m1 $x_gate $gy [expr {$y_nw_bus - 0.05}] 0.3
cut via1 $x_gate $y_nw_bus
hwire m2 $y_nw_bus $x_nw $x_gate $wire
cut via2 $x_nw $y_nw_bus

# capacitor, its ring and the resistor's ring to VSS
set filter_right [expr {$x_filter + [ring_x filter]}]
hwire m2 $y_filter $x_vss $filter_right $wire
cut via2 $x_vss $y_filter
stack [expr {$x_filter - [ring_x filter]}] $y_filter li m2
stack $filter_right $y_filter li m2
stack [expr {$x_well - $well_width / 2.0 + 0.265}] $y_filter li m2

# ----------------------------------------------------------------------------
# Mirror and driver
# ----------------------------------------------------------------------------
# M3 (A) and M4 (B) as ABBA units with shared rings. The driver stands to
# the right, its gate bar running out to the N1 column.

set mirror_rx [ring_x mirror]
set y_n2m  [expr {$y_bottom + 1.5}]
set y_n1m  $y_bottom
set y_vss  [expr {$y_bottom - 1.5}]
set x $pair_left
set mirror_x {}
foreach kind {A B B A} {
    set cx [expr {$x + $mirror_rx}]
    lappend mirror_x $cx
    set x [expr {$x + 2.0 * $mirror_rx}]
    set device [expr {$kind eq "A" ? "m3" : "m4"}]
    place_mos ${device}_[llength $mirror_x] mirror $cx $y_bottom
    drains_sources mirror $cx $y_vss [expr {$kind eq "A" ? $y_n2m : $y_n1m}]
    set gy [gate_bar mirror $cx $y_bottom 1]
    set gx [finger_x mirror $cx 0]
    cut via1 $gx $gy
    vwire m2 $gx $gy $y_n2m 0.26
}
set mirror_right $x

set x_driver [expr {$mirror_right + 1.5 + [ring_x driver]}]
place_mos m6 driver $x_driver $y_bottom
drains_sources driver $x_driver $y_n2m $y_vss
set gy [gate_bar driver $x_driver $y_bottom 1]
rect m1 $x_driver [expr {$gy - 0.115}] $x_n1 [expr {$gy + 0.115}]
stack $x_n1 $gy m1 m3
set driver_right [expr {$x_driver + [ring_x driver]}]

hwire m2 $y_n2m $x_n2 [lindex $mirror_x end] $wire
hwire m2 $y_n2m [expr {$x_driver - [ring_x driver] + 0.6}] $x_out $wire
hwire m2 $y_n1m [column_x mirror [lindex $mirror_x 1] 0] $x_n1 $wire
cut via2 $x_n2  $y_n2m
cut via2 $x_out $y_n2m
cut via2 $x_n1  $y_n1m

# rings to VSS
foreach x [list $pair_left $mirror_right [expr {$x_driver - [ring_x driver]}] $driver_right] {
    stack $x $y_vss li m2
}

# ----------------------------------------------------------------------------
# Rc and Cc
# ----------------------------------------------------------------------------
# Rc runs from N1 (bottom head) to NC (top head). The MIM's top plates are
# OUT, joined by a metal4 bus above the array, and its bottom plates are NC,
# joined below it.

set x_rc [expr {$x_out + 6.0}]
lassign [place rc rc $x_rc $y_bottom w $fw_(rc) l $l_(rc)] rc_width rc_height
set rc_head [expr {$rc_height / 2.0 - 1.8575}]
set rc_left [expr {$x_rc - $rc_width / 2.0 + 0.21}]
stack $rc_left $y_vss li m2
set vss_right $rc_left
hwire m2 $y_vss $x_vss $vss_right $wire
cut via2 $x_vss $y_vss

set y_rc_n1 [expr {$y_bottom - $rc_head}]
set y_rc_nc [expr {$y_bottom + $rc_head}]
cut via1 $x_rc $y_rc_n1
hwire m2 $y_rc_n1 $x_n1 $x_rc $wire
cut via2 $x_n1 $y_rc_n1
stack $x_rc $y_rc_nc m1 m4

set mim_left   [expr {$x_out + 3.0}]
set mim_bottom [expr {$y_rc_nc + 3.0}]
set mim_pitch  [expr {$fw_(cc) + 3.06}]
set mim_width  [expr {$nx_(cc) * $mim_pitch - 1.2}]
set mim_height [expr {$ny_(cc) * $mim_pitch - 1.2}]
set mim_cx [expr {$mim_left + $mim_width / 2.0 + 0.6}]
set mim_cy [expr {$mim_bottom + $mim_height / 2.0 + 0.6}]
lassign [place cc cc $mim_cx $mim_cy w $fw_(cc) l $l_(cc) nx $nx_(cc) ny $ny_(cc)] mim_w mim_h
set mim_x0 [expr {$mim_cx - $mim_w / 2.0}]
set mim_y0 [expr {$mim_cy - $mim_h / 2.0}]
set mim_y1 [expr {$mim_cy + $mim_h / 2.0}]

set y_top_bus    [expr {$mim_y1 + 1.2}]
set y_bottom_bus [expr {$mim_y0 - 1.2}]
set last_bar 0
set last_stub 0
for {set i 0} {$i < $nx_(cc)} {incr i} {
    set column_left [expr {$mim_x0 + $i * $mim_pitch}]
    set bar  [expr {$column_left + $mim_pitch - 1.2 - 0.26}]
    set stub [expr {$column_left + $fw_(cc) / 2.0 + 0.2}]
    vwire m4 $bar  $y_bottom_bus $mim_y0 0.52
    vwire m4 $stub $mim_y1 $y_top_bus 0.52
    set last_bar $bar
    set last_stub $stub
}
hwire m4 $y_top_bus    $x_out $last_stub 0.8
hwire m4 $y_bottom_bus $x_rc  $last_bar  0.8
vwire m4 $x_rc $y_rc_nc $y_bottom_bus 0.8
stack $x_out $y_top_bus m3 m4

# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------

vwire m3 $x_vss $y_vss $y_filter $wire
vwire m3 $x_nw  $y_tie_row(2) $y_nw_bus $wire
vwire m3 $x_vdd $y_vdd $y_head $wire
vwire m3 $x_inn $y_inn_row(2) $y_inn_row(1) $wire
vwire m3 $x_inp $y_inp_row(2) $y_inp_row(1) $wire
vwire m3 $x_n2  $y_n2m $y_pair1 $wire
vwire m3 $x_cs  [expr {$y_pair2 + 3.0}] $y_drain $wire
vwire m3 $x_n1  $y_rc_n1 [expr {$y_pair1 - 3.0}] $wire
vwire m3 $x_out $y_n2m $y_top_bus $wire

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

port_label VDD   m3 $x_vdd $y_vdd
port_label VSS   m2 $pair_left $y_vss
port_label INP   m3 $x_inp $y_inp_row(1)
port_label INN   m3 $x_inn $y_inn_row(1)
port_label OUT   m3 $x_out $y_drain
port_label PBIAS m2 $x_tail $y_pbias
port_label N1    m3 $x_n1 $y_n1m
port_label CS    m3 $x_cs $y_pair1

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "cicro_ota bbox: [box values]"
gds write $gds_out
quit -noprompt
