# ============================================================================
# cicro_uvlo.tcl   Supply and reference monitor layout
# ============================================================================
# Run in batch Magic with the kit's magicrc:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cicro_uvlo.tcl
# LAYOUT_GDS names the GDS to write (default build/layout/cicro_uvlo.gds).

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# Every MOS is one finger and keeps the schematic's W and L, except that the
# pairs (4 and 8 um) and the mirrors (2 um) are split into two units of half the
# width for common centroid, with a dummy unit at each end of the row. The
# tails give about 2 uA from PBIAS (MT twice that), the long pull-ups (0.42 by 8 um) put a
# small current into CO and CV so that a starved pair reads not good, and
# MH is wide enough to short one unit of the string. The inverters on CO and
# CV are kept small because their gates load the comparator outputs. The
# supply comparator's pair units are 4 by 2 um, the same area at four times
# the W/L, for headroom at ss_cold, and its pull-up is half as long to keep
# the offset.

#       role     device                          w      l
set devices {
        pair     sky130_fd_pr__pfet_01v8_lvt     2.0    4.0
        pair_u   sky130_fd_pr__pfet_01v8_lvt     4.0    2.0
        mirror   sky130_fd_pr__nfet_01v8         1.0    2.0
        tail     sky130_fd_pr__pfet_01v8         1.56   1.0
        tail_u   sky130_fd_pr__pfet_01v8         3.12   1.0
        pull     sky130_fd_pr__pfet_01v8         0.42   8.0
        pull_u   sky130_fd_pr__pfet_01v8         0.42   4.0
        reset    sky130_fd_pr__pfet_01v8         1.0    0.5
        hyst     sky130_fd_pr__pfet_01v8         4.0    0.5
        buf_p    sky130_fd_pr__pfet_01v8         0.42   0.5
        buf_n    sky130_fd_pr__nfet_01v8_lvt     0.42   0.5
        nand_p   sky130_fd_pr__pfet_01v8         1.0    0.5
        nand_n   sky130_fd_pr__nfet_01v8         1.0    0.5
        out_p    sky130_fd_pr__pfet_01v8         2.0    0.5
        out_n    sky130_fd_pr__nfet_01v8         1.0    0.5
        enable   sky130_fd_pr__nfet_01v8         4.0    0.5
}

# The string is 28 units of 51 um, the schematic's RH, RT, RB and RV in
# series, with one dummy at each end of the array.
set unit_device sky130_fd_pr__res_high_po_1p41
set unit_w      1.41
set unit_l      51
set units       28

foreach {role device w l} $devices {
    set dev($role) $device
    set w_($role)  $w
    set l_($role)  $l
}

# ----------------------------------------------------------------------------
# Generator geometry
# ----------------------------------------------------------------------------
# The kit's MOS generator centres a one-finger device on its origin, with
# its two contact columns at half a pitch of l + 0.29 either side, gate
# contacts gate_to_polycont beyond the channel at top and bottom, and the
# guard ring centre line 0.57 beyond the columns and 0.51 beyond the gate
# contacts. The ring is local interconnect only, so metal1 crosses it.

proc is_pmos {role} {
    global dev
    return [string match *pfet* $dev($role)]
}
proc gate_y {role} {
    global w_
    return [expr {$w_($role) / 2.0 + ([is_pmos $role] ? 0.32 : 0.275)}]
}
proc column_dx {role} {
    global l_
    return [expr {($l_($role) + 0.29) / 2.0}]
}
proc ring_x {role} {
    return [expr {[column_dx $role] + 0.57}]
}
proc ring_y {role} {
    return [expr {[gate_y $role] + 0.51}]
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
    array set size {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
    set h [expr {$size($kind) / 2.0}]
    set x [expr {round($x * 100) / 100.0}]
    set y [expr {round($y * 100) / 100.0}]
    box values [um [expr {$x - $h}]] [um [expr {$y - $h}]] [um [expr {$x + $h}]] [um [expr {$y + $h}]]
    sky130::${kind}_draw
}

proc stack {x y from to} {
    set order {li m1 m2 m3 m4}
    set cuts  {mcon via1 via2 via3}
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

proc port_label {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

set gds_out build/layout/cicro_uvlo.gds
if {[info exists env(LAYOUT_GDS)]} {set gds_out $env(LAYOUT_GDS)}
file mkdir [file dirname $gds_out]

load cicro_uvlo
snap internal

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# Rows from the top: the VREF comparator's pair and mirror, the supply
# comparator's pair and mirror, then the output gate with MF. Each mirror
# row ends with the inverter on its comparator's output. Each entry is
# a device or a unit: name, role, gate, drain, source, and how it stands to
# the one before (abut shares the guard ring, gap leaves 1.5 um, and well
# leaves 3 um between the PMOS well and the first NMOS). A dummy's terminals
# are tied to its ring.

set row_order {pv nv pu nu logic}

set rows(pv) {
    mpv   pull    PBIAS CV    VDD   first
    mrv   reset   EN    CV    VDD   gap
    dv1   pair    -     -     -     gap
    mv1a  pair    TV    DV    CSV   abut
    mv2a  pair    VREF  CV    CSV   abut
    mv2b  pair    VREF  CV    CSV   abut
    mv1b  pair    TV    DV    CSV   abut
    dv2   pair    -     -     -     abut
    mt2   tail    PBIAS CSV   VDD   gap
}
set rows(nv) {
    dnv1  mirror  -     -     -     first
    mv3a  mirror  DV    DV    VSS   abut
    mv4a  mirror  DV    CV    VSS   abut
    mv4b  mirror  DV    CV    VSS   abut
    mv3b  mirror  DV    DV    VSS   abut
    dnv2  mirror  -     -     -     abut
    mi2n  buf_n   CV    CVB   VSS   gap
    mi2p  buf_p   CV    CVB   VDD   well
}
set rows(pu) {
    mp    pull_u  PBIAS CO    VDD   first
    mr    reset   EN    CO    VDD   gap
    du1   pair_u  -     -     -     gap
    mu1a  pair_u  VREF  DM    CSU   abut
    mu2a  pair_u  SNS   CO    CSU   abut
    mu2b  pair_u  SNS   CO    CSU   abut
    mu1b  pair_u  VREF  DM    CSU   abut
    du2   pair_u  -     -     -     abut
    mt    tail_u  PBIAS CSU   VDD   gap
}
set rows(nu) {
    dnu1  mirror  -     -     -     first
    mu3a  mirror  DM    DM    VSS   abut
    mu4a  mirror  DM    CO    VSS   abut
    mu4b  mirror  DM    CO    VSS   abut
    mu3b  mirror  DM    DM    VSS   abut
    dnu2  mirror  -     -     -     abut
    mi1n  buf_n   CO    COB   VSS   gap
    mi1p  buf_p   CO    COB   VDD   well
}
set rows(logic) {
    mg1   nand_p  COB   GOODB VDD   first
    mg1b  nand_p  CVB   GOODB VDD   gap
    mg3   out_p   GOODB GOOD  VDD   gap
    mg2   nand_n  COB   GOODB GX    well
    mg2b  nand_n  CVB   GX    VSS   gap
    mg4   out_n   GOODB GOOD  VSS   gap
    mf    enable  EN    FT    VSS   gap
}

# CO and CV stay in the channel under their pair row. The mirror row's
# pins on them go up into that channel, and their track is the lowest
# there, so that these stubs cross no stub of the pair row. The pull-up and
# the reset switch stand at the left of the pair, over the mirror, so that
# the track stays short, and the track above it is left empty so that no
# VDD wire runs beside the output.
array set local_band {nu,CO pu:down nv,CV pv:down}

# Nets brought to a metal2 column at the left edge, from the left
set columns {VSS VDD GOODB FT SNS TV DM COB DV CVB GOOD EN PBIAS VREF}

set pitch      0.8
set track_w    0.4
set stub_w     0.28
set column_w   0.3
set margin     0.9
set x_column0  0.0
set i 0
foreach net $columns {
    set col_x($net) [expr {$x_column0 + $i * $pitch}]
    incr i
}
set x_start [expr {$x_column0 + [llength $columns] * $pitch + 2.5}]

# ----------------------------------------------------------------------------
# Placement in x and pins
# ----------------------------------------------------------------------------
# A pin is a point that an m2 stub joins to its net's m3 track in the band
# above or below its row: gates go up, drains, sources and ring ties down.

proc add_pin {band net x y {layer m1}} {
    global pins band_nets local_band
    set origin $band
    set row [lindex [split $band :] 0]
    if {[info exists local_band($row,$net)]} {set band $local_band($row,$net)}
    if {![info exists band_nets($band)]} {set band_nets($band) {}}
    if {[lsearch $band_nets($band) $net] < 0} {lappend band_nets($band) $net}
    lappend pins($band) [list $net $x $y $layer $origin]
}

foreach row $row_order {
    set x $x_start
    set half 0.0
    set pmos_x1($row) ""
    foreach {name role gate drain source join} $rows($row) {
        set rx [ring_x $role]
        switch $join {
            first {set cx [expr {$x + $rx}]}
            abut  {set cx [expr {$x + $rx}]}
            gap   {set cx [expr {$x + 1.5 + $rx}]}
            well  {set cx [expr {$x + 3.0 + $rx}]}
        }
        set x [expr {$cx + $rx}]
        set half [expr {max($half, [ring_y $role] + 0.27)}]
        lappend placed($row) [list $name $role $cx $gate $drain $source $join]
        if {[is_pmos $role]} {
            if {$pmos_x1($row) eq ""} {set pmos_x1($row) [expr {$cx - $rx}]}
            set pmos_x2($row) [expr {$cx + $rx}]
        }
        set body [expr {[is_pmos $role] ? "VDD" : "VSS"}]
        if {$gate eq "-"} continue
        add_pin $row:up   $gate   $cx [gate_y $role]
        add_pin $row:down $drain  [expr {$cx - [column_dx $role]}] 0.0
        add_pin $row:down $source [expr {$cx + [column_dx $role]}] 0.0
        foreach side {-1 1} {
            add_pin $row:down $body [expr {$cx + $side * $rx}] 0.0 li
        }
    }
    set row_half($row) $half
}

foreach {key band} [array get local_band] {
    set net [lindex [split $key ,] 1]
    set list $band_nets($band)
    set k [lsearch $list $net]
    set band_nets($band) [concat [lreplace $list $k $k] [list {} $net]]
}

# ----------------------------------------------------------------------------
# String array placement and pins
# ----------------------------------------------------------------------------
# Units p0 to p27 stand at array positions 1 to 28. From VDD the string runs
# through p0 to p8, jumps to p19 to p27, and returns through p18 to p9, so
# that the 18 units above SNS and the 10 below it share one centroid and a
# gradient across the array leaves the tap's ratio. Heads are joined in
# metal1 just beyond the guard ring, top and bottom alternately.

set unit_pitch 1.89
set head_y     26.5
set hop_y      29.0
set array_half 29.3
set x_hyst   [expr {$x_start + [ring_x hyst]}]
set x_array  [expr {$x_hyst + [ring_x hyst] + 3.0 + ($units + 2) * $unit_pitch / 2.0}]
proc unit_x {p} {
    global x_array unit_pitch units
    return [expr {$x_array + ($p + 1 - ($units + 1) / 2.0) * $unit_pitch}]
}

set order {}
for {set p 0}  {$p <= 8}  {incr p}    {lappend order $p}
for {set p 19} {$p <= 27} {incr p}    {lappend order $p}
for {set p 18} {$p >= 9}  {incr p -1} {lappend order $p}

# string nodes from VDD, one more than the units
set node_names {VDD T1}
for {set k 1} {$k <= 16} {incr k} {lappend node_names S$k}
lappend node_names SNS B1 B2 B3 B4 TV V1 V2 V3 V4 FT

# Each unit enters at the bottom or the top, alternately along the string.
set hops {}
set ends {}
set side bottom
for {set k 0} {$k < $units} {incr k} {
    set p [lindex $order $k]
    set in_side $side
    set out_side [expr {$side eq "bottom" ? "top" : "bottom"}]
    set node_in  [lindex $node_names $k]
    set node_out [lindex $node_names [expr {$k + 1}]]
    lappend ends [list $p $in_side $node_in] [list $p $out_side $node_out]
    set side $out_side
}
# A node whose two heads are neighbours on one side is a hop. Others leave
# the array on a stub.
foreach end $ends {
    lassign $end p side node
    lappend heads($node) [list $p $side]
}
set pins_array {}
foreach node $node_names {
    set list $heads($node)
    if {[llength $list] == 2} {
        lassign [lindex $list 0] p1 s1
        lassign [lindex $list 1] p2 s2
        if {$s1 eq $s2 && abs($p1 - $p2) == 1} {
            lappend hops [list $p1 $p2 $s1 $node]
            if {$node in {T1 TV}} {
                lappend pins_array [list $s1 $node [expr {([unit_x $p1] + [unit_x $p2]) / 2.0}]]
            }
            continue
        }
    }
    foreach head $list {
        lassign $head p s
        lappend pins_array [list $s $node [unit_x $p]]
    }
}
foreach pin $pins_array {
    lassign $pin s node x
    if {$s eq "top"} {
        add_pin array:up $node $x $hop_y
    } else {
        add_pin array:down $node $x [expr {-$hop_y}]
    }
}

# MH stands at the array's top left. Its drain and source join the band
# above the array and its gate a track below it.
set y_hyst_rel [expr {$array_half - [ring_y hyst] - 0.3}]
add_pin array:up T1  [expr {$x_hyst - [column_dx hyst]}] $y_hyst_rel
add_pin array:up VDD [expr {$x_hyst + [column_dx hyst]}] $y_hyst_rel
foreach side {-1 1} {
    add_pin array:up VDD [expr {$x_hyst + $side * [ring_x hyst]}] $y_hyst_rel li
}
add_pin hyst:down GOODB $x_hyst [expr {$y_hyst_rel - [gate_y hyst]}]
set row_half(array) $array_half

# ----------------------------------------------------------------------------
# Placement in y
# ----------------------------------------------------------------------------

proc band_count {band} {
    global band_nets
    if {[info exists band_nets($band)]} {return [llength $band_nets($band)]}
    return 0
}

set all_rows [concat $row_order array]
set y 0.0
set previous ""
foreach row $all_rows {
    if {$previous ne ""} {
        set n [expr {[band_count $previous:down] + [band_count $row:up]}]
        set y [expr {$y - $row_half($previous) - $row_half($row) - 2 * $margin - max($n - 1, 0) * $pitch - $pitch}]
    }
    set row_y($row) $y
    set previous $row
}
set y_hyst [expr {$row_y(array) + $y_hyst_rel}]

proc track_y {band net} {
    global band_nets row_y row_half margin pitch y_hyst
    lassign [split $band :] row side
    set k [lsearch $band_nets($band) $net]
    if {$row eq "hyst"} {
        return [expr {$y_hyst - [ring_y hyst] - $margin - $k * $pitch}]
    }
    if {$side eq "up"} {
        return [expr {$row_y($row) + $row_half($row) + $margin + $k * $pitch}]
    }
    return [expr {$row_y($row) - $row_half($row) - $margin - $k * $pitch}]
}

proc pin_base {band} {
    global row_y
    lassign [split $band :] row side
    if {$row eq "hyst"} {return $row_y(array)}
    return $row_y($row)
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

foreach row $row_order {
    set cy $row_y($row)
    foreach entry $placed($row) {
        lassign $entry name role cx gate drain source join
        place $name $dev($role) $cx $cy w $w_($role) l $l_($role) nf 1 m 1
        if {$gate ne "-"} continue

        # dummy tied to its outer ring
        set rx [ring_x $role]
        set sign [expr {$join eq "abut" ? 1 : -1}]
        set outer [expr {$cx + $sign * $rx}]
        set inner [expr {$cx - $sign * [column_dx $role]}]
        hwire m1 $cy $outer $inner 0.3
        cut mcon $outer $cy
        set gy [expr {$cy + [gate_y $role]}]
        rect m1 $outer [expr {$gy - 0.115}] $cx [expr {$gy + 0.115}]
        vwire m1 $outer $cy $gy 0.3
    }

    # one well for the row's PMOS
    if {$pmos_x1($row) ne ""} {
        set half $row_half($row)
        rect nwell [expr {$pmos_x1($row) - 0.265}] [expr {$cy - $half}] \
                   [expr {$pmos_x2($row) + 0.265}] [expr {$cy + $half}]
    }
}

place mh $dev(hyst) $x_hyst $y_hyst w $w_(hyst) l $l_(hyst) nf 1 m 1
set half [expr {[ring_y hyst] + 0.27}]
rect nwell [expr {$x_hyst - [ring_x hyst] - 0.265}] [expr {$y_hyst - $half}] \
           [expr {$x_hyst + [ring_x hyst] + 0.265}] [expr {$y_hyst + $half}]

# ----------------------------------------------------------------------------
# String array
# ----------------------------------------------------------------------------

set y_array $row_y(array)
place string $unit_device $x_array $y_array w $unit_w l $unit_l nx [expr {$units + 2}]

# stubs from every head across the ring
set ring_top 28.145
for {set i 0} {$i < $units + 2} {incr i} {
    set x [expr {$x_array + ($i - ($units + 1) / 2.0) * $unit_pitch}]
    foreach sign {-1 1} {
        vwire m1 $x [expr {$y_array + $sign * 27.2}] [expr {$y_array + $sign * ($hop_y + 0.05)}] 0.5
        # dummies to the ring
        if {$i == 0 || $i == $units + 1} {
            set yr [expr {$y_array + $sign * $ring_top}]
            box values [um [expr {$x - 0.085}]] [um [expr {$yr - 0.085}]] [um [expr {$x + 0.085}]] [um [expr {$yr + 0.085}]]
            sky130::mcon_draw
        }
    }
}
foreach hop $hops {
    lassign $hop p1 p2 side node
    set sign [expr {$side eq "top" ? 1 : -1}]
    hwire m1 [expr {$y_array + $sign * $hop_y}] [unit_x $p1] [unit_x $p2] 0.4
}

# ----------------------------------------------------------------------------
# Stubs and tracks
# ----------------------------------------------------------------------------

foreach band [array names pins] {
    lassign [split $band :] row side
    foreach pin $pins($band) {
        lassign $pin net x dy layer origin
        set y [expr {[pin_base $origin] + $dy}]
        set ty [track_y $band $net]
        if {$layer eq "li"} {cut mcon $x $y}
        cut via1 $x $y
        vwire m2 $x $y $ty $stub_w
        cut via2 $x $ty
        lappend reach($band,$net) $x
    }
    foreach net $band_nets($band) {
        if {$net eq ""} continue
        set ty [track_y $band $net]
        set xs $reach($band,$net)
        if {[info exists col_x($net)]} {
            lappend xs $col_x($net)
            cut via2 $col_x($net) $ty
            lappend column_y($net) $ty
        }
        hwire m3 $ty [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $track_w
    }
}

# ----------------------------------------------------------------------------
# Columns and ports
# ----------------------------------------------------------------------------

foreach net $columns {
    set ys $column_y($net)
    vwire m2 $col_x($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $column_w
}
foreach net {VDD VSS EN PBIAS VREF GOOD} {
    port_label $net m2 $col_x($net) [lindex $column_y($net) 0]
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "cicro_uvlo bbox: [box values]"
gds write $gds_out
quit -noprompt
