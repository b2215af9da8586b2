# ============================================================================
# cicro_pdsw.tcl   Power-down switches, hold, PBIAS filter and reset layout
# ============================================================================
# Run in batch Magic with the kit's magicrc:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cicro_pdsw.tcl
# LAYOUT_GDS names the GDS to write (default build/layout/cicro_pdsw.gds).

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# Nets are given as gate, even columns, odd columns; the body is VDD for a
# PMOS and VSS for an NMOS. Every device keeps the schematic's W and L.
# MNB, MCB and MPB are drawn with fewer, wider fingers than they first had,
# because nothing depends on their finger count and the extracted netlist
# simulates each finger as a device of its own.

#       name  device  finger_w  l     nf  gate    even    odd
set mos {
        MI1   pfet    1.0       0.5   1   EN      ENB     VDD
        MC1   pfet    2.0       0.5   1   EN      PBIAS   VDD
        MC5   pfet    1.0       1.0   1   EN      PGATE   VDD
        MH1   pfet    1.0       0.5   1   EN      HOLD    VDD
        MH3   pfet    1.0       0.5   1   HOLD    HOLDB   VDD
        MH5   pfet    0.42      4.0   1   HOLDB   HOLD    VDD
        MG1   pfet    1.0       0.5   1   HOLDB   SHORT   VDD
        MG2   pfet    1.0       0.5   1   GOOD    SHORT   VDD
        MR2   pfet    0.42      0.5   1   X1      B       VDD
        MR3   pfet    4.0       0.5   1   B       X1      VDD
        MR5   pfet    0.42      8.0   1   X1      D       VDD
        MR8   pfet    2.0       0.5   1   D       RST     VDD
        MR10  pfet    0.42      0.5   1   RST     D       VDD

        MI2   nfet    0.5       0.5   1   EN      ENB     VSS
        MC2   nfet    1.0       0.5   1   ENB     NBIAS   VSS
        MC3   nfet    1.0       0.5   1   ENB     N1      VSS
        MC4   nfet    1.0       0.5   1   ENB     OUT     VSS
        MD    nfet    2.0       0.15  1   HOLD    OUT     N1
        MH2   nfet    1.0       0.5   1   FAST    HOLD    VSS
        MH4   nfet    0.5       0.5   1   HOLD    HOLDB   VSS
        MH6   nfet    0.42      4.0   1   HOLDB   HOLD    VSS
        MG3   nfet    1.0       0.5   1   HOLDB   SHORT   GX
        MG4   nfet    1.0       0.5   1   GOOD    GX      VSS
        MSP   nfet    4.0       0.5   1   SHORT   PBD     PBIAS
        MSN   nfet    4.0       0.5   1   SHORT   PBIAS   PBN
        MSG   nfet    4.0       0.5   1   SHORT   PGATE   PBIAS
        MR1   nfet    0.42      1.0   1   VDD     VDD     B
        MR4   nfet    0.42      4.0   1   B       X1      VSS
        MR6   nfet    0.42      0.5   1   X1      D       VSS
        MR9   nfet    1.0       0.5   1   D       RST     VSS
        MR7   nfet    8.0       8.0   1   D       VSS     VSS

        MNB   nfet    24.0      1.0   20  NBIAS   VSS     PBN
        MCBA  pfet    25.0      10.0  5   PGATE   VDD     VDD
        MCBB  pfet    25.0      10.0  5   PGATE   VDD     VDD
        MPB   pfet    18.18     0.99  2   PBIAS   VDD     PBD
}
# MR7 is one 8 by 8 um gate, the reset's delay capacitor. MNB (480 um) is
# 20 fingers of 24 um and MPB (36.36 um) two fingers. MCB (250 um, about
# 17 pF) is ten fingers of 25 um in two rings, because a wider finger
# leaves its diffusion more than 15 um from a well tap (LU.3).

# The filter's four resistors are rows of ten straight bars joined in
# series by metal1 at alternate ends, 250 kOhm each on the kit's 0.35 um
# model. The kit's snake of these resistors in an n-well fails its own
# spacing to the well tap (rpm.3).
#       name  bars  bar_l   left    right
set resistors {
        RF1   10    21.94   PBIAS   RFA
        RF2   10    21.94   RFA     RFB
        RF3   10    21.94   RFB     RFC
        RF4   10    21.94   RFC     PGATE
}

#       name  side   top     bottom
set mims {
        XCH   8.0    HOLDB   VDD
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Rows from the top: small PMOS with the hold's MIM, small NMOS, MNB with
# one half of MCB and MPB, then the other half of MCB and the filter's
# resistors. Every gate is contacted on top and leaves upward in metal1,
# and every source, drain, head and ring leaves downward. Each channel
# between rows holds one metal2 track a net for the row above and, below
# those, one a net for the row below, so that no two stubs meet. Metal3
# columns join a net's tracks.

set rows {
    {MI1 MC1 MC5 MH1 MH3 MH5 MG1 MG2 MR2 MR3 MR5 MR8 MR10 XCH}
    {MI2 MC2 MC3 MC4 MD MH2 MH4 MH6 MG3 MG4 MSP MSN MSG MR1 MR4 MR6 MR9 MR7}
    {MNB MCBA MPB}
    {MCBB RF1 RF2 RF3 RF4}
}

set track_pitch   0.7
set track_width   0.4
set group_gap     0.3
set channel_edge  0.9
set row_edge      0.35
set device_gap    1.0
set well_gap      2.0
set column_pitch  0.8
set column_width  0.4
set stub_width    0.23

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
    set x [expr {round($x * 200) / 200.0}]
    set y [expr {round($y * 200) / 200.0}]
    box values [um [expr {$x - $h}]] [um [expr {$y - $h}]] [um [expr {$x + $h}]] [um [expr {$y + $h}]]
    sky130::${kind}_draw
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
# Device geometry
# ----------------------------------------------------------------------------
# The kit's MOS generator with gate contacts on top only centres its guard
# ring on the origin. Contact columns sit at a pitch of l + 0.29, and the
# ring's centre line is 0.57 beyond the outer columns and 0.63 (NMOS) or
# 0.655 (PMOS) beyond the channel's half width. The diffusion starts 0.475
# above the lower ring, and the gate contacts sit 0.51 (0.515) below the
# upper one. The resistor generator puts its bars at a pitch of 0.83, their
# contacts 1.0 beyond the bar's ends and its ring 2.69 beyond them and
# 1.045 beyond the outer bars.

set devices {}

foreach {name type fw l nf gate even odd} $mos {
    lappend devices $name
    set pitch [expr {$l + 0.29}]
    set hx [expr {$nf * $pitch / 2.0 + 0.57}]
    set is_p [expr {$type eq "pfet"}]
    set hy [expr {$fw / 2.0 + ($is_p ? 0.655 : 0.63)}]
    set info($name,kind)   $type
    set info($name,args)   [list w $fw l $l nf $nf m 1 topc 1 botc 0]
    set info($name,device) sky130_fd_pr__${type}_01v8
    set info($name,hx)     $hx
    set info($name,hy)     $hy
    set info($name,well)   $is_p
    set info($name,pitch)  $pitch
    set info($name,nf)     $nf
    set info($name,l)      $l
    set info($name,gate_dy) [expr {$hy - ($is_p ? 0.515 : 0.51)}]
    set info($name,top)    [list [list 0.0 $info($name,gate_dy) $gate gate]]
    set bottom {}
    set diff_dy [expr {-$hy + 0.475 + 0.1}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 == 0 ? $even : $odd}]
        lappend bottom [list [expr {($k - $nf / 2.0) * $pitch}] $diff_dy $net column]
    }
    lappend bottom [list [expr {-$hx}] [expr {-$hy}] [expr {$is_p ? "VDD" : "VSS"}] ring]
    set info($name,bottom) $bottom
}

foreach {name bars bar_l left right} $resistors {
    lappend devices $name
    set head_x [expr {($bars - 1) * 0.83 / 2.0}]
    set hx [expr {$head_x + 1.045}]
    set hy [expr {$bar_l / 2.0 + 2.69}]
    set head_dy [expr {$bar_l / 2.0 + 1.0}]
    set info($name,kind)   res
    set info($name,args)   [list w 0.35 l $bar_l nx $bars snake 0 n_guard 1]
    set info($name,device) sky130_fd_pr__res_high_po_0p35
    set info($name,hx)     $hx
    set info($name,hy)     $hy
    set info($name,well)   1
    set info($name,bars)   $bars
    set info($name,head_dy) $head_dy
    set info($name,top)    {}
    set info($name,bottom) [list [list [expr {-$head_x}] [expr {-$head_dy}] $left head] \
                                 [list $head_x [expr {-$head_dy}] $right head] \
                                 [list [expr {-$hx}] [expr {-$hy}] VDD ring]]
}

# The MIM's bottom plate leaves on metal3 and its top plate on metal4,
# through a stack left of the plate.
foreach {name side top bottom} $mims {
    lappend devices $name
    set half [expr {$side / 2.0 + 0.93}]
    set info($name,kind)   mim
    set info($name,args)   [list w $side l $side nx 1 ny 1]
    set info($name,device) sky130_fd_pr__cap_mim_m3_1
    set info($name,hx)     [expr {$half + 1.8}]
    set info($name,offset) 0.9
    set info($name,hy)     [expr {$side / 2.0 + 0.2}]
    set info($name,well)   0
    set info($name,top)    {}
    set info($name,bottom) [list [list [expr {-$half - 1.2}] 0.0 $top mim_top] \
                                 [list 2.0 [expr {-$side / 2.0 - 0.2}] $bottom mim_bottom]]
}

# ----------------------------------------------------------------------------
# Channels and tracks
# ----------------------------------------------------------------------------

set row_count [llength $rows]
for {set c 0} {$c <= $row_count} {incr c} {
    set upper($c) {}
    set lower($c) {}
}
for {set r 0} {$r < $row_count} {incr r} {
    foreach name [lindex $rows $r] {
        set info($name,row) $r
        foreach pin $info($name,bottom) {
            set net [lindex $pin 2]
            if {[lsearch -exact $upper([expr {$r + 1}]) $net] < 0} {lappend upper([expr {$r + 1}]) $net}
        }
        foreach pin $info($name,top) {
            set net [lindex $pin 2]
            if {[lsearch -exact $lower($r) $net] < 0} {lappend lower($r) $net}
        }
    }
}

# Vertical positions from the top, channel c above row c
set y 0.0
for {set c 0} {$c <= $row_count} {incr c} {
    set y [expr {$y - $channel_edge}]
    foreach net [lsort $upper($c)] {
        set track($c,U,$net) $y
        set y [expr {$y - $track_pitch}]
    }
    if {[llength $upper($c)] && [llength $lower($c)]} {set y [expr {$y - $group_gap}]}
    foreach net [lsort $lower($c)] {
        set track($c,L,$net) $y
        set y [expr {$y - $track_pitch}]
    }
    set y [expr {$y + $track_pitch - $channel_edge}]
    if {$c == $row_count} {break}

    set height 0.0
    foreach name [lindex $rows $c] {set height [expr {max($height, 2.0 * $info($name,hy))}]}
    set row_bottom($c) [expr {$y - $row_edge - $height}]
    set y [expr {$row_bottom($c) - $row_edge}]
}
set block_bottom $y

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

set gds_out build/layout/cicro_pdsw.gds
if {[info exists env(LAYOUT_GDS)]} {set gds_out $env(LAYOUT_GDS)}
file mkdir [file dirname $gds_out]

load cicro_pdsw
snap internal

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# Devices stand on their row's lower edge, left to right. A run of PMOS and
# resistors shares one n-well, because their own wells would stand closer
# than the well spacing.

set block_right 0.0
for {set r 0} {$r < $row_count} {incr r} {
    set x 0.0
    set previous ""
    set runs {}
    foreach name [lindex $rows $r] {
        if {$previous ne ""} {
            set x [expr {$x + ($info($previous,well) == $info($name,well) ? $device_gap : $well_gap)}]
        }
        set offset [expr {[info exists info($name,offset)] ? $info($name,offset) : 0.0}]
        set cx [expr {$x + $info($name,hx) + $offset}]
        set cy [expr {$row_bottom($r) + $info($name,hy)}]
        set info($name,cx) $cx
        set info($name,cy) $cy
        place [string tolower $name] $info($name,device) $cx $cy {*}$info($name,args)
        set x [expr {$cx + $info($name,hx) - $offset}]

        if {$info($name,well)} {
            if {$previous ne "" && $info($previous,well)} {
                lset runs end 1 $name
            } else {
                lappend runs [list $name $name]
            }
        }
        set previous $name
    }
    set block_right [expr {max($block_right, $x)}]

    foreach run $runs {
        lassign $run first last
        if {$first eq $last} continue
        set top $row_bottom($r)
        foreach name [lindex $rows $r] {
            if {$info($name,well)} {set top [expr {max($top, $info($name,cy) + $info($name,hy))}]}
        }
        rect nwell [expr {$info($first,cx) - $info($first,hx) - 0.265}] [expr {$row_bottom($r) - 0.265}] \
                   [expr {$info($last,cx) + $info($last,hx) + 0.265}] [expr {$top + 0.265}]
    }
}

# ----------------------------------------------------------------------------
# Gate bars
# ----------------------------------------------------------------------------

foreach name $devices {
    if {$info($name,kind) ni {nfet pfet} || $info($name,nf) < 2} continue
    set nf $info($name,nf)
    set pitch $info($name,pitch)
    set y [expr {$info($name,cy) + $info($name,gate_dy)}]
    set x1 [expr {$info($name,cx) - ($nf - 1) / 2.0 * $pitch - $info($name,l) / 2.0}]
    set x2 [expr {$info($name,cx) + ($nf - 1) / 2.0 * $pitch + $info($name,l) / 2.0}]
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# ----------------------------------------------------------------------------
# Resistor jumpers
# ----------------------------------------------------------------------------
# The outer bars' lower contacts are the heads, so the bars pair up at the
# top from the first and at the bottom from the second.

foreach name $devices {
    if {$info($name,kind) ne "res"} continue
    set bars $info($name,bars)
    for {set i 0} {$i < $bars - 1} {incr i} {
        set x1 [expr {$info($name,cx) + ($i - ($bars - 1) / 2.0) * 0.83 - 0.125}]
        set x2 [expr {$x1 + 0.83 + 0.25}]
        set side [expr {$i % 2 == 0 ? 1 : -1}]
        set y [expr {$info($name,cy) + $side * $info($name,head_dy)}]
        rect m1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    }
}

# ----------------------------------------------------------------------------
# Stubs
# ----------------------------------------------------------------------------
# Each pin reaches its net's track in the channel above (gates) or below
# (everything else), and the track's extent and column are gathered here.

proc note_pin {c group net x} {
    global span
    set key "$c,$group,$net"
    if {[info exists span($key)]} {
        lassign $span($key) x1 x2
        set span($key) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
}

set keepout {}
foreach name $devices {
    set r $info($name,row)
    set cx $info($name,cx)
    set cy $info($name,cy)
    foreach pin $info($name,top) {
        lassign $pin dx dy net what
        set x [expr {$cx + $dx}]
        set ty $track($r,L,$net)
        vwire m1 $x [expr {$cy + $dy}] $ty $stub_width
        cut via1 $x $ty
        note_pin $r L $net $x
    }
    foreach pin $info($name,bottom) {
        lassign $pin dx dy net what
        set x [expr {$cx + $dx}]
        set y [expr {$cy + $dy}]
        set c [expr {$r + 1}]
        set ty $track($c,U,$net)
        switch $what {
            column {
                vwire m1 $x $y $ty $stub_width
                cut via1 $x $ty
            }
            ring {
                cut mcon $x $y
                vwire m1 $x $y $ty $stub_width
                cut via1 $x $ty
            }
            head {
                vwire m1 $x $y $ty $stub_width
                cut via1 $x $ty
            }
            mim_top {
                hwire m4 $cy $x [expr {$cx - 3.0}] 0.8
                vwire m4 $x $cy $ty 0.8
                cut via3 $x $ty
                rect m3 [expr {$x - 0.3}] [expr {$ty - 0.3}] [expr {$x + 0.3}] [expr {$ty + 0.3}]
                cut via2 $x $ty
            }
            mim_bottom {
                vwire m3 $x $y $ty 0.6
                cut via2 $x $ty
            }
        }
        note_pin $c U $net $x
    }
    if {$info($name,kind) eq "mim"} {
        set lowest [expr {[tcl::mathfunc::min {*}[lmap pin $info($name,bottom) {set track([expr {$r + 1}],U,[lindex $pin 2])}]] - 0.5}]
        lappend keepout [list [expr {$cx - $info($name,hx) - 0.8}] [expr {$cx + $info($name,hx)}] \
                              $lowest [expr {$cy + $info($name,hy) + 0.5}]]
    }
}

# ----------------------------------------------------------------------------
# Columns and tracks
# ----------------------------------------------------------------------------
# A net with tracks in more than one place gets a metal3 column on a
# 0.8 um grid, the free one nearest the middle of its pins.

foreach key [array names span] {
    lassign [split $key ,] c group net
    lappend places($net) $key
}

set ports {VDD VSS EN FAST GOOD PBIAS PGATE NBIAS N1 OUT RST}
set grid_count [expr {int(ceil($block_right / $column_pitch)) + 1}]
set order {}
foreach net [array names places] {
    set ys {}
    set xs {}
    foreach key $places($net) {
        lassign [split $key ,] c group
        lappend ys $track($c,$group,$net)
        lappend xs {*}$span($key)
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    lappend order [list $net [expr {$y2 - $y1}] $y1 $y2 $middle]
}

array set used {}
foreach entry [lsort -real -decreasing -index 1 $order] {
    lassign $entry net length y1 y2 middle
    if {[llength $places($net)] < 2} continue
    set best ""
    for {set step 0} {$step < 2 * $grid_count} {incr step} {
        set index [expr {round($middle / $column_pitch) + ($step % 2 ? -($step + 1) / 2 : $step / 2)}]
        if {$index < 0 || $index >= $grid_count} continue
        set x [expr {$index * $column_pitch}]
        set free 1
        foreach interval [expr {[info exists used($index)] ? $used($index) : {}}] {
            lassign $interval a b
            if {$a < $y2 + 0.6 && $b > $y1 - 0.6} {set free 0; break}
        }
        foreach zone $keepout {
            lassign $zone zx1 zx2 zy1 zy2
            if {$x > $zx1 - 0.5 && $x < $zx2 + 0.5 && $y1 < $zy2 && $y2 > $zy1} {set free 0; break}
        }
        if {$free} {set best $index; break}
    }
    if {$best eq ""} {error "no column for $net"}
    lappend used($best) [list $y1 $y2]
    set x [expr {$best * $column_pitch}]
    set column($net) $x
    vwire m3 $x $y1 $y2 $column_width
    foreach key $places($net) {
        lassign [split $key ,] c group
        set ty $track($c,$group,$net)
        cut via2 $x $ty
        lassign $span($key) x1 x2
        set span($key) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    }
}

foreach key [array names span] {
    lassign [split $key ,] c group net
    lassign $span($key) x1 x2
    hwire m2 $track($c,$group,$net) $x1 $x2 $track_width
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

foreach net $ports {
    if {[info exists column($net)]} {
        set key [lindex $places($net) 0]
        lassign [split $key ,] c group
        port_label $net m3 $column($net) $track($c,$group,$net)
    } else {
        set key [lindex $places($net) 0]
        lassign [split $key ,] c group
        port_label $net m2 [lindex $span($key) 0] $track($c,$group,$net)
    }
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "cicro_pdsw bbox: [box values]"
gds write $gds_out
quit -noprompt
