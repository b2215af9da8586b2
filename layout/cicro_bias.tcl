# ============================================================================
# cicro_bias.tcl   Beta-multiplier reference layout with start-up
# ============================================================================
# Run in batch Magic with the kit's magicrc:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cicro_bias.tcl
# LAYOUT_GDS names the GDS to write (default build/layout/cicro_bias.gds).

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# Finger widths are the schematic's W over its nf. Every matched device keeps
# the schematic's finger count.

#       name   device                        w      l      nf
set devices {
        unit   sky130_fd_pr__nfet_01v8       48.0   1.0    2
        mpa    sky130_fd_pr__pfet_01v8_lvt   7.0    1.0    1
        mpo    sky130_fd_pr__pfet_01v8       9.09   0.99   1
        mpr    sky130_fd_pr__pfet_01v8       0.42   0.35   1
        mpe    sky130_fd_pr__pfet_01v8       0.42   20.0   1
        mgp1   sky130_fd_pr__pfet_01v8       0.42   0.35   1
        mgp2   sky130_fd_pr__pfet_01v8       0.42   0.35   1
        mip    sky130_fd_pr__pfet_01v8       0.84   0.35   1
        mno    sky130_fd_pr__nfet_01v8       24.0   1.0    5
        mne    sky130_fd_pr__nfet_01v8       12.0   1.0    2
        ms1    sky130_fd_pr__nfet_01v8       0.42   1.0    1
        mgn1   sky130_fd_pr__nfet_01v8       0.42   0.15   1
        mgn2   sky130_fd_pr__nfet_01v8       0.42   0.15   1
        min    sky130_fd_pr__nfet_01v8       0.42   0.15   1
}
# unit  MN1 and each of MN2A to MN2H, weak inversion at 10 uA
# mpa   MPA and MPB, lvt for headroom at ss_cold
# mpo   MPO, the unit of the OTA's M5 and M7
# mpe   long keeper, so that MNE wins by 3.5 or more
# mno   1.25 units of MN1 for the PBIAS branch
# mne   a quarter of MN1
#
# The extracted netlist simulates one device a finger, and the buffer's
# mismatch runs cost time in proportion to the device count, so the wide
# devices take few, wide fingers. Two fingers of 48 um make the nine units
# one row about as wide as it is tall. MNO takes five fingers of 24 um,
# which fit beside the array in its upper half.

#       name   device                          w      l
set passives {
        r1     sky130_fd_pr__res_high_po_1p41  1.41   32.3
        ce     sky130_fd_pr__cap_mim_m3_1      8.0    8.0
}

foreach {name device w l nf} $devices {
    set dev($name) $device
    set w_($name)  $w
    set l_($name)  $l
    set nf_($name) $nf
}
foreach {name device w l} $passives {
    set dev($name) $device
    set w_($name)  $w
    set l_($name)  $l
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

# One cut centred on (x, y), with the kit's own enclosures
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

proc port_label {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# Generator cell centred on (cx, cy), which is the centre of its guard ring
proc place {name device cx cy args} {
    box values 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set bbox [box values]
    set width  [magic::i2u [expr {[lindex $bbox 2] - [lindex $bbox 0]}]]
    set height [magic::i2u [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
    move to [um [expr {$cx - $width / 2.0}]] [um [expr {$cy - $height / 2.0}]]
    select clear
    return [list $width $height]
}

# ----------------------------------------------------------------------------
# MOS placement
# ----------------------------------------------------------------------------
# Contact columns sit at a pitch of l + 0.29 and the ring 0.57 beyond the
# outer ones. Gate contacts sit 0.275 (NMOS) or 0.32 (PMOS) beyond the
# diffusion and the ring 0.51 beyond them. Without bottom gate contacts the
# ring is 0.475 below the diffusion, which leaves the source and drain
# columns free to leave downwards in metal1.

proc mos {inst kind x_left align y_ref {botc 0}} {
    global dev w_ l_ nf_ g
    set w $w_($kind)
    set l $l_($kind)
    set nf $nf_($kind)
    set pmos  [string match *pfet* $dev($kind)]
    set g2pc  [expr {$pmos ? 0.32 : 0.275}]
    set pitch [expr {$l + 0.29}]
    set rx    [expr {$nf * $pitch / 2.0 + 0.57}]
    set top   [expr {$w / 2.0 + $g2pc + 0.51}]
    set bot   [expr {$botc ? $top : $w / 2.0 + 0.475}]
    switch $align {
        bottom {set dy [expr {$y_ref + $w / 2.0}]}
        top    {set dy [expr {$y_ref - $w / 2.0}]}
        default {set dy $y_ref}
    }
    set cx [expr {$x_left + $rx}]
    set cy [expr {$dy + ($top - $bot) / 2.0}]
    place $inst $dev($kind) $cx $cy w $w l $l nf $nf m 1 botc $botc
    array set g [list $inst,cx $cx $inst,dy $dy $inst,kind $kind $inst,pitch $pitch \
        $inst,rx $rx $inst,gate [expr {$dy + $w / 2.0 + $g2pc}] \
        $inst,rtop [expr {$dy + $top}] $inst,rbot [expr {$dy - $bot}] \
        $inst,left $x_left $inst,right [expr {$cx + $rx}]]
    return [expr {$cx + $rx}]
}

proc column_x {inst k} {
    global g nf_
    return [expr {$g($inst,cx) + ($k - $nf_($g($inst,kind)) / 2.0) * $g($inst,pitch)}]
}

proc finger_x {inst j} {
    global g nf_
    return [expr {$g($inst,cx) + ($j - ($nf_($g($inst,kind)) - 1) / 2.0) * $g($inst,pitch)}]
}

# Top gate contacts of every finger joined by one metal1 bar
proc gate_bar {inst} {
    global g nf_ l_
    set kind $g($inst,kind)
    set x1 [expr {[finger_x $inst 0] - $l_($kind) / 2.0}]
    set x2 [expr {[finger_x $inst [expr {$nf_($kind) - 1}]] + $l_($kind) / 2.0}]
    rect m1 $x1 [expr {$g($inst,gate) - 0.115}] $x2 [expr {$g($inst,gate) + 0.115}]
}

# Dummy with drain, source and gate on its ring, at the given ring sides
proc tie_dummy {inst sides} {
    global g nf_
    set nf $nf_($g($inst,kind))
    set x1 [expr {$g($inst,cx) - $g($inst,rx)}]
    set x2 [expr {$g($inst,cx) + $g($inst,rx)}]
    hwire m1 $g($inst,dy) $x1 $x2 0.4
    gate_bar $inst
    foreach side $sides {
        set x [expr {$side eq "left" ? $x1 : $x2}]
        cut mcon $x $g($inst,dy)
        rect m1 $x [expr {$g($inst,gate) - 0.115}] $g($inst,cx) [expr {$g($inst,gate) + 0.115}]
        cut mcon $x $g($inst,gate)
    }
}

# ----------------------------------------------------------------------------
# Buses and columns
# ----------------------------------------------------------------------------
# Metal1 stubs leave each device and drop a via1 on a metal2 bus, one bus a
# net in each channel. Metal3 columns join the buses of a net, so no two
# wires of one layer cross.

set bus_names {}

proc bus {group net y {sides {left right}}} {
    global bus_y bus_x bus_sides bus_names
    set bus_y($group,$net) $y
    set bus_x($group,$net) {}
    set bus_sides($group,$net) $sides
    lappend bus_names $group,$net
}

proc on_bus {group net x} {
    global bus_x
    lappend bus_x($group,$net) $x
}

# Metal1 from (x, y) to its bus, with the via1 there
proc stub {group net x y} {
    global bus_y
    set yb $bus_y($group,$net)
    vwire m1 $x $y $yb 0.23
    cut via1 $x $yb
    on_bus $group $net $x
}

# Ring contact on a vertical side of the ring, just above its lower corner
proc ring_tie {group net x ring_bottom} {
    set y [expr {$ring_bottom + 0.35}]
    cut mcon $x $y
    stub $group $net $x $y
}

proc column {net x side} {
    global column_x column_side column_y
    lappend column_x($net) $x
    set column_side($net,$x) $side
    set column_y($net,$x) {}
}

proc draw_buses {} {
    global bus_y bus_x bus_sides bus_names column_x column_side column_y
    foreach key $bus_names {
        lassign [split $key ,] group net
        set xs $bus_x($key)
        if {[info exists column_x($net)]} {
            foreach x $column_x($net) {
                if {$column_side($net,$x) ni $bus_sides($key)} continue
                lappend xs $x
                cut via2 $x $bus_y($key)
                lappend column_y($net,$x) $bus_y($key)
            }
        }
        if {[llength $xs] < 2} {error "bus $key has [llength $xs] connection"}
        hwire m2 $bus_y($key) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.4
    }
    foreach net [array names column_x] {
        foreach x $column_x($net) {
            set ys $column_y($net,$x)
            vwire m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.6
        }
    }
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

set gds_out build/layout/cicro_bias.gds
if {[info exists env(LAYOUT_GDS)]} {set gds_out $env(LAYOUT_GDS)}
file mkdir [file dirname $gds_out]

load cicro_bias
snap internal

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# From the top: gate buses, the PMOS row, its drain buses, the NMOS array
# with MNO to its right, the gate buses of the lower row, the lower NMOS row
# and its drain buses.
# PREF and NBIAS columns stand at the left, the other columns between the
# rows and R1, and the MIM beyond R1.

set pitch_bus  0.9
set x_pref    -2.7
set x_nbias   -1.5
set right_nets {RTOP VSS PBIAS IDLE STARTB START EN}

# ----------------------------------------------------------------------------
# Beta-multiplier NMOS array
# ----------------------------------------------------------------------------
# One row of nine units with MN1 at the centre, so that MN1 and the eight
# MN2 units share one centroid. A dummy finger of the same width ends the
# row at each side. Neighbours share their rings.

set unit_rx  [expr {$nf_(unit) * 1.29 / 2.0 + 0.57}]
set end_rx   [expr {1.29 / 2.0 + 0.57}]
set unit_ry  [expr {$w_(unit) / 2.0 + 0.275 + 0.51}]

set w_(end)     $w_(unit)
set l_(end)     $l_(unit)
set nf_(end)    1
set dev(end)    $dev(unit)

set pattern {MN2A MN2B MN2C MN2D MN1 MN2E MN2F MN2G MN2H}
set array_top    $unit_ry
set array_bottom [expr {-$unit_ry}]
set array_right  [expr {4.0 * $end_rx + 18.0 * $unit_rx}]

bus gate  NBIAS [expr {$w_(unit) / 2.0 + 0.275}]
bus array PREF  2.4   left
bus array NBIAS 0.8   left
bus array RTOP  -0.8  right
bus array VSS   -2.4  right

set x [mos end_left end 0.0 centre 0.0 1]
tie_dummy end_left left
foreach name $pattern {
    set inst [string tolower $name]
    set x [mos $inst unit $x centre 0.0 1]
    if {$name eq "MN1"} {
        set drain NBIAS
        set source VSS
    } else {
        set drain PREF
        set source RTOP
    }
    for {set k 0} {$k <= $nf_(unit)} {incr k} {
        set cx [column_x $inst $k]
        set net [expr {$k % 2 ? $drain : $source}]
        cut via1 $cx $bus_y(array,$net)
        on_bus array $net $cx
    }
    gate_bar $inst
    for {set j 0} {$j < $nf_(unit)} {incr j} {
        set fx [finger_x $inst $j]
        cut via1 $fx $bus_y(gate,NBIAS)
        on_bus gate NBIAS $fx
    }
}
set x [mos end_right end $x centre 0.0 1]
tie_dummy end_right right

# every ring of the array to VSS along its VSS track
foreach x [list 0.0 [expr {2.0 * $end_rx}] [expr {$array_right - 2.0 * $end_rx}] $array_right] {
    stack $x $bus_y(array,VSS) li m2
    on_bus array VSS $x
}

# ----------------------------------------------------------------------------
# MNO
# ----------------------------------------------------------------------------
# Beside the array, its diffusion topped with the array's, so that its gate
# contacts sit under the array's gate bus. Sources on the even columns, and
# the columns leave downwards to the array's VSS track and a PBIAS track.

bus array PBIAS -4.0 right
mos mno mno [expr {$array_right + 1.0}] top [expr {$w_(unit) / 2.0}]
for {set k 0} {$k <= $nf_(mno)} {incr k} {
    stub array [expr {$k % 2 ? "PBIAS" : "VSS"}] [column_x mno $k] $g(mno,dy)
}
gate_bar mno
for {set j 0} {$j < $nf_(mno)} {incr j} {
    set fx [finger_x mno $j]
    cut via1 $fx $bus_y(gate,NBIAS)
    on_bus gate NBIAS $fx
}
ring_tie array VSS $g(mno,left) $g(mno,rbot)

# ----------------------------------------------------------------------------
# PMOS row
# ----------------------------------------------------------------------------
# Every PMOS stands on one diffusion baseline. The mirror is dummy, MPA,
# MPB, dummy with shared rings and both devices drawn the same way round;
# with one finger each, this is the closest match that keeps the
# schematic's finger count. One n-well covers the row.

set p_base    [expr {$array_top + 1.0 + 6 * $pitch_bus + 1.475}]
set p_bus_top [expr {$p_base - 0.475 - 1.0}]
set index 0
foreach net {VDD PREF NBIAS PBIAS IDLE STARTB START} {
    bus pbot $net [expr {$p_bus_top - $index * $pitch_bus}]
    incr index
}

set x 0.0
foreach inst {dummy_p1 mpa mpb dummy_p2} {
    set x [mos $inst mpa $x bottom $p_base]
}
tie_dummy dummy_p1 left
tie_dummy dummy_p2 right
set x [expr {$x + 1.0}]
set x [mos mpo mpo $x bottom $p_base]
foreach inst {mpr mpe mgp1 mgp2 mip} {
    set x [expr {$x + 1.0}]
    set x [mos $inst $inst $x bottom $p_base]
}
set p_right $x
set p_top   $g(mpo,rtop)

set index 0
foreach net {PREF PBIAS EN STARTB IDLE} {
    bus ptop $net [expr {$p_top + 1.0 + $index * $pitch_bus}]
    incr index
}

#       inst   drain    gate
foreach {inst drain gate} {
        mpa    PREF     PREF
        mpb    NBIAS    PREF
        mpo    PBIAS    PBIAS
        mpr    IDLE     EN
        mpe    IDLE     STARTB
        mgp1   STARTB   IDLE
        mgp2   STARTB   EN
        mip    START    STARTB
} {
    stub pbot $drain [column_x $inst 0] $g($inst,dy)
    stub pbot VDD    [column_x $inst 1] $g($inst,dy)
    stub ptop $gate  $g($inst,cx) $g($inst,gate)
}

# rings to VDD
foreach inst {dummy_p1 mpb dummy_p2 mpo mpr mpe mgp1 mgp2 mip} {
    ring_tie pbot VDD $g($inst,left) $g($inst,rbot)
}
ring_tie pbot VDD $g(dummy_p2,right) $g(dummy_p2,rbot)

set p_bottom [expr {$p_base - 0.475}]
rect nwell -0.265 [expr {$p_bottom - 0.265}] [expr {$p_right + 0.265}] [expr {$g(mpo,rtop) + 0.265}]

# ----------------------------------------------------------------------------
# Lower NMOS row
# ----------------------------------------------------------------------------
# MNE and the start-up NMOS, their diffusions topped on one line.

set n_bus_top [expr {$array_bottom - 1.0}]
set index 0
foreach net {NBIAS START IDLE EN STARTB} {
    bus ntop $net [expr {$n_bus_top - $index * $pitch_bus}]
    incr index
}
set n_gate [expr {$n_bus_top - 4 * $pitch_bus - 1.0 - 0.51}]
set n_base [expr {$n_gate - 0.275}]

set x 0.0
set x [mos mne mne $x top $n_base]
foreach inst {ms1 mgn1 mgn2 min} {
    set x [expr {$x + 1.0}]
    set x [mos $inst $inst $x top $n_base]
}
set n_right $x
set n_bottom $g(mne,rbot)

set index 0
foreach net {VSS IDLE PREF NBIAS STARTB NAND_MID START} {
    bus nbot $net [expr {$n_bottom - 1.0 - $index * $pitch_bus}]
    incr index
}

# MNE, sources on the outer columns
foreach {inst drain} {mne IDLE} {
    for {set k 0} {$k <= $nf_($inst)} {incr k} {
        stub nbot [expr {$k % 2 ? $drain : "VSS"}] [column_x $inst $k] $g($inst,dy)
    }
    gate_bar $inst
    stub ntop NBIAS [finger_x $inst 0] $g($inst,gate)
}

#       inst   column0    column1    gate
foreach {inst first second gate} {
        ms1    PREF       NBIAS      START
        mgn1   STARTB     NAND_MID   IDLE
        mgn2   NAND_MID   VSS        EN
        min    START      VSS        STARTB
} {
    stub nbot $first  [column_x $inst 0] $g($inst,dy)
    stub nbot $second [column_x $inst 1] $g($inst,dy)
    stub ntop $gate   $g($inst,cx) $g($inst,gate)
}

# rings to VSS
foreach inst {mne ms1 mgn1 mgn2 min} {
    ring_tie nbot VSS $g($inst,left) $g($inst,rbot)
}

# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------

set x_right [expr {max($g(mno,right), $p_right, $n_right) + 1.5}]
column PREF  $x_pref  left
column NBIAS $x_nbias left
set index 0
foreach net $right_nets {
    set x_col($net) [expr {$x_right + $index * 1.2}]
    column $net $x_col($net) right
    incr index
}
set x_last_column $x_col(EN)

# ----------------------------------------------------------------------------
# R1
# ----------------------------------------------------------------------------
# One straight unit at the kit's 1.41 um width, RTOP at the upper head and
# VSS at the lower head.

set r1_left [expr {$x_last_column + 1.5}]
set r1_cx   [expr {$r1_left + 1.27}]
place r1 $dev(r1) $r1_cx 0.0 w $w_(r1) l $l_(r1)
set r1_head [expr {$l_(r1) / 2.0 + 0.9975}]
bus r1 RTOP $r1_head right
bus r1 VSS  [expr {-$r1_head}] right
cut via1 $r1_cx $r1_head
on_bus r1 RTOP $r1_cx
cut via1 $r1_cx [expr {-$r1_head}]
on_bus r1 VSS $r1_cx
stack $r1_left [expr {-$r1_head}] li m2

# ----------------------------------------------------------------------------
# XCE
# ----------------------------------------------------------------------------
# IDLE is the top plate, reached in metal4 over R1 from its column, and VDD
# the bottom plate, strapped in metal3 up to the VDD bus.

set ce_left [expr {$r1_left + 2.54 + 1.5}]
set ce_cx   [expr {$ce_left + 4.93}]
set ce_cy   [expr {$array_top - 4.2}]
place ce $dev(ce) $ce_cx $ce_cy w $w_(ce) l $l_(ce)
set ce_top_x [expr {$ce_cx - 0.73}]
hwire m4 $ce_cy $x_col(IDLE) $ce_top_x 0.6
cut via3 $x_col(IDLE) $ce_cy
lappend column_y(IDLE,$x_col(IDLE)) $ce_cy
vwire m3 $ce_cx [expr {$ce_cy + 4.2}] $bus_y(pbot,VDD) 0.6
cut via2 $ce_cx $bus_y(pbot,VDD)
on_bus pbot VDD $ce_cx

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

draw_buses

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

port_label VDD   m2 0.0 $bus_y(pbot,VDD)
port_label VSS   m3 $x_col(VSS) $bus_y(array,VSS)
port_label EN    m3 $x_col(EN) $bus_y(ntop,EN)
port_label PBIAS m3 $x_col(PBIAS) $bus_y(array,PBIAS)
port_label NBIAS m3 $x_nbias $bus_y(array,NBIAS)

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "cicro_bias bbox: [box values]"
gds write $gds_out
quit -noprompt
