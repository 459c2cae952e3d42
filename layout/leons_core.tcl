# ------------------------------------------------------------------------------
# leons_core.tcl  core layout, comparator with C1, C2 and switches
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
set c1_units    195
set c2_units    188
set columns     29
set unit        2.5
set pitch       3.34
set plate_edge  1.2
set output      build/layout/leons_core.gds

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
drc off
snap internal

proc u {value} { return [expr {int(round($value * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
               [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y width {height {}}} {
    if {$height eq {}} { set height $width }
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
                [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc hline {layer x1 x2 y width} { rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}] }
proc vline {layer x y1 y2 width} { rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2 }

# vias at the kit's minimum enclosures
proc via1      {x y} { square via1 $x $y 0.26 0.32 }
proc via1_wide {x y} { square via1 $x $y 0.32 0.26 }
proc via2      {x y} { square via2 $x $y 0.4 }
proc via3      {x y} { square via3 $x $y 0.4 }
proc via4      {x y} { square via4 $x $y 1.18 }
proc stack12   {x y} { via1 $x $y; via2 $x $y }

proc pin {name layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Every device comes from the kit's generator with its own guard ring, whose
# bottom (NMOS) or top (PMOS) side carries the rail metal. Devices that share
# ring sides with their neighbours have no contacts on those sides, and fewer
# near the corners.
proc device {model w l nf {extra {}}} {
    global devices
    set key $model/$w/$l/$nf/$extra
    if {![info exists devices($key)]} {
        if {[string match nfet* $model]} { set rail viagb } else { set rail viagt }
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf $nf guard 1 $rail 100 {*}$extra]
        set bbox [cellname list property $cell FIXED_BBOX]
        set devices($key) [dict create cell $cell w $w l $l nf $nf \
            pmos        [string match pfet* $model] \
            half_width  [expr {[lindex $bbox 2] / 200.0}] \
            half_height [expr {[lindex $bbox 3] / 200.0}]]
    }
    return $devices($key)
}

proc field {dev key} { return [dict get $dev $key] }

# half width with the well or implant around the ring
proc outline {dev} {
    if {[field $dev pmos]} { set grow 0.265 } else { set grow 0.21 }
    return [expr {[field $dev half_width] + $grow}]
}

proc place {dev x y} {
    box values 0 0 0 0
    getcell [field $dev cell] child 0 0 parent [u $x] [u $y]
}

# source and drain strip k, counted from the outer side
proc strip {dev k} {
    set finger [expr {[field $dev l] + 0.29}]
    return [expr {([field $dev nf] / 2.0 - $k) * $finger}]
}

proc gate_pad {dev top} {
    if {[field $dev pmos]} { set reach 0.32 } else { set reach 0.275 }
    set y [expr {[field $dev w] / 2.0 + $reach}]
    if {$top} { return $y } else { return [expr {-$y}] }
}

# ------------------------------------------------------------------------------
# Connections of one placed device
# ------------------------------------------------------------------------------
# side is -1 where the outer strip faces left and +1 where it faces right.
# Even strips go to the outer lane, odd strips to the inner lane.
proc connect_strips {dev x y side outer_lane inner_lane} {
    set nf [field $dev nf]
    if {$nf == 1} {
        foreach k {0 1} lane [list $outer_lane $inner_lane] {
            set xs [expr {$x + $side * [strip $dev $k]}]
            via1 $xs $y
            hline m2 $xs $lane $y 0.4
            via2 $lane $y
        }
        return [list $y $y]
    }
    foreach parity {0 1} lane [list $outer_lane $inner_lane] offset {0.75 -0.75} {
        set yb [expr {$y + $offset}]
        for {set k $parity} {$k <= $nf} {incr k 2} {
            via1 [expr {$x + $side * [strip $dev $k]}] $yb
        }
        if {$parity == 0} { set far [expr {$nf - $nf % 2}] } else { set far [expr {$nf - 1 + $nf % 2}] }
        set near [expr {$x + $side * [strip $dev $parity]}]
        set far [expr {$x + $side * [strip $dev $far]}]
        hline m2 [expr {min($near, $far, $lane)}] [expr {max($near, $far, $lane)}] $yb 0.4
        via2 $lane $yb
    }
    return [list [expr {$y + 0.75}] [expr {$y - 0.75}]]
}

# Gate pads of all fingers are joined at both ends. The generator's pads alone
# are under the metal1 minimum area, so a lone pad is widened.
proc join_gates {dev x y} {
    foreach top {0 1} {
        set yg [expr {$y + [gate_pad $dev $top]}]
        if {[field $dev nf] > 1} {
            set reach [expr {abs([strip $dev 0]) - 0.165}]
            hline m1 [expr {$x - $reach}] [expr {$x + $reach}] $yg 0.23
        } else {
            square m1 $x $yg 0.34 0.26
        }
    }
}

proc connect_gate {dev x y top} {
    set yg [expr {$y + [gate_pad $dev $top]}]
    join_gates $dev $x $y
    via1_wide $x $yg
    return $yg
}

# ------------------------------------------------------------------------------
# Logic strip
# ------------------------------------------------------------------------------
# An NMOS row on the VSS rail at y = base, metal1 tracks above it and a PMOS row
# hanging from the VDD rail. Each source and drain reaches its track or rail
# through a metal3 lane of its own, each gate through a metal2 stub, the PMOS
# stub 0.45 um right of the NMOS one so that the two never meet. Lanes may run
# over the devices. A gate on a rail reaches it from the pad on the rail side.
# A column is a pair of {model w l nf left right gate}, "-" for an empty place,
# or "slot" and a width kept free for other devices. A spec that ends in "flip"
# draws its column as a mirror image, with left and right exchanged. Nets that
# share a row of tracks must not overlap, which is checked, and a row of VDD is
# a shield across the strip, returned in shields for the supply columns to join.
# A PMOS whose gate track lies below that of the NMOS in its column runs its
# stub alongside the NMOS one, 0.15 um apart.
proc logic_strip {cell x0 base columns tracks} {
    foreach spec $columns {
        if {[llength $spec] > 1} { device {*}[lrange $spec 0 3] }
    }
    load $cell

    set n_top 0
    set p_height 0
    foreach {nspec pspec} $columns {
        if {$nspec eq "slot"} continue
        if {$nspec ne "-"} { set n_top [expr {max($n_top, 2 * [field [device {*}[lrange $nspec 0 3]] half_height])}] }
        if {$pspec ne "-"} { set p_height [expr {max($p_height, 2 * [field [device {*}[lrange $pspec 0 3]] half_height])}] }
    }
    set y [expr {$base + $n_top + 0.8}]
    foreach row $tracks {
        foreach net $row {
            if {$net eq "VDD"} { dict lappend strip shields $y } else { dict set strip track $net $y }
        }
        set y [expr {$y + 0.6}]
    }
    set vdd_y [expr {$y + 0.2 + $p_height}]
    dict set strip vdd $vdd_y
    set rail(VSS) $base
    set rail(VDD) $vdd_y

    set x $x0
    foreach {nspec pspec} $columns {
        if {$nspec eq "slot"} {
            dict lappend strip slots $x
            set x [expr {$x + $pspec}]
            continue
        }
        set widest 0
        set side -1
        foreach spec [list $nspec $pspec] {
            if {$spec eq "-"} continue
            set widest [expr {max($widest, [outline [device {*}[lrange $spec 0 3]]])}]
            if {[lindex $spec 7] eq "flip"} { set side 1 }
        }
        set reach_left  [expr {max($widest, $side < 0 ? 1.5 : 1.95) + 0.2}]
        set reach_right [expr {max($widest, $side < 0 ? 1.95 : 1.5) + 0.2}]
        set xc [expr {$x + $reach_left}]
        dict lappend strip centers $xc
        foreach spec [list $nspec $pspec] pmos {0 1} {
            if {$spec eq "-"} continue
            lassign $spec model w l nf left right gate
            set dev [device $model $w $l $nf]
            if {$pmos} {
                set yc [expr {$vdd_y - [field $dev half_height]}]
                set lanes [list [expr {$xc + $side * 1.3}] [expr {$xc - $side * 1.75}]]
            } else {
                set yc [expr {$base + [field $dev half_height]}]
                set lanes [list [expr {$xc + $side * 0.6}] [expr {$xc - $side * 1.05}]]
            }
            place $dev $xc $yc
            set stubs [connect_strips $dev $xc $yc $side {*}$lanes]
            foreach net [list $left $right] lane $lanes stub $stubs {
                if {[info exists rail($net)]} { set end $rail($net) } else { set end [dict get $strip track $net] }
                vline m3 $lane $stub $end 0.4
                stack12 $lane $end
                lappend reach($net) $lane
            }
            join_gates $dev $xc $yc
            if {[info exists rail($gate)]} {
                set yg [expr {$yc + [gate_pad $dev $pmos]}]
                via1_wide $xc $yg
                vline m2 $xc $yg $rail($gate) 0.3
                via1 $xc $rail($gate)
                continue
            }
            set yg [expr {$yc + [gate_pad $dev [expr {!$pmos}]]}]
            set xg $xc
            if {$pmos} {
                set xg [expr {$xc - $side * 0.45}]
                hline m1 [expr {$xc + $side * 0.17}] [expr {$xg - $side * 0.16}] $yg 0.26
            }
            via1_wide $xg $yg
            set end [dict get $strip track $gate]
            vline m2 $xg $yg $end 0.3
            via1 $xg $end
            lappend reach($gate) $xg
        }
        set x [expr {$xc + $reach_right}]
    }
    dict set strip x1 $x

    foreach net [concat {*}$tracks] {
        if {$net eq "VDD"} continue
        set xs [lsort -real $reach($net)]
        set from [expr {[lindex $xs 0] - 0.3}]
        set to [expr {[lindex $xs end] + 0.3}]
        dict set strip from $net $from
        dict set strip to $net $to
        hline m1 $from $to [dict get $strip track $net] 0.3
    }
    foreach row $tracks {
        set nets [lsearch -all -inline -not -exact $row VDD]
        foreach a $nets {
            foreach b $nets {
                if {$a ne $b && [dict get $strip from $a] < [dict get $strip from $b] &&
                    [dict get $strip to $a] + 0.3 > [dict get $strip from $b]} {
                    error "tracks $a and $b overlap in row {$row}"
                }
            }
        }
    }
    if {[dict exists $strip shields]} {
        foreach y [dict get $strip shields] { hline m1 $x0 $x $y 0.3 }
    }
    rect m1 $x0 [expr {$base - 0.4}] $x [expr {$base + 0.115}]
    rect m1 $x0 [expr {$vdd_y - 0.115}] $x [expr {$vdd_y + 0.4}]
    rect nwell $x0 [expr {$vdd_y - $p_height - 0.265}] $x [expr {$vdd_y + 0.265}]
    return $strip
}

# ------------------------------------------------------------------------------
# Integrator devices
# ------------------------------------------------------------------------------
load leons_int -force
set s_n   [device nfet_01v8_lvt 6    0.15 1]
set s_p   [device pfet_01v8_lvt 3    0.35 4]
set r_n   [device nfet_01v8_lvt 1    0.15 1]
set r_p   [device pfet_01v8_lvt 2    0.35 1]
set inv_n [device nfet_01v8     0.65 0.15 1]
set inv_p [device pfet_01v8     1.3  0.15 1]
load leons_int

# switch columns from the drivers outwards, nets named for the P side
set switch_columns {
    R2 r_n r_p VCM V2 RSTT RSTB
    R1 r_n r_p VCM V1 RSTT RSTB
    S2 s_n s_p TOP V2 S2T  S2B
    S1 s_n s_p TOP V1 S1T  S1B
}
set driver_columns {
    D1 S1   S1B
    D2 S1B  S1T
    D3 S2   S2B
    D4 S2B  S2T
    D5 RST  RSTB
    D6 RSTB RSTT
}
set tracks {S1T S2T RSTT S1 S2 RST S1B S2B RSTB}

proc column_half {ndev pdev} {
    return [expr {max([outline $ndev], [outline $pdev]) + 1.1}]
}
proc lane_offset {ndev pdev} {
    return [expr {max([outline $ndev], [outline $pdev]) + 0.5}]
}

# ------------------------------------------------------------------------------
# Rows and tracks
# ------------------------------------------------------------------------------
# NMOS rings sit on the VSS rail at y = 0 and PMOS rings hang from the VDD
# rail. Gate tracks run in metal1 between the rows.
set n_top 0
set p_height 0
foreach {name n p outer inner ngate pgate} $switch_columns {
    set n_top    [expr {max($n_top, 2 * [field [set $n] half_height])}]
    set p_height [expr {max($p_height, 2 * [field [set $p] half_height])}]
}
set track_pitch 0.6
set track_base  [expr {$n_top + 0.8}]
set i 0
foreach track $tracks {
    set track_y($track) [expr {$track_base + $i * $track_pitch}]
    incr i
}
set vdd_y [expr {$track_base + ($i - 1) * $track_pitch + 0.8 + $p_height}]

proc n_center {dev} { return [field $dev half_height] }
proc p_center {dev} { global vdd_y; return [expr {$vdd_y - [field $dev half_height]}] }

# ------------------------------------------------------------------------------
# Column positions
# ------------------------------------------------------------------------------
set driver_half [column_half $inv_n $inv_p]
set driver_count [expr {[llength $driver_columns] / 3}]
set reach [expr {$driver_count * $driver_half}]
foreach {name n p outer inner ngate pgate} $switch_columns {
    set half [column_half [set $n] [set $p]]
    set column_x($name) [expr {$reach + $half}]
    set reach [expr {$reach + 2 * $half}]
}
set strip_edge [expr {$reach + 0.5}]

# ------------------------------------------------------------------------------
# Switch columns, mirrored about x = 0
# ------------------------------------------------------------------------------
# P side on the left, N side on the right. lanes(NET) collects the x of every
# metal3 lane that carries NET, for the metal4 bars above the rows.
foreach side {-1 1} half {P N} {
    foreach {name n p outer inner ngate pgate} $switch_columns {
        set ndev [set $n]
        set pdev [set $p]
        set x [expr {$side * $column_x($name)}]
        set offset [lane_offset $ndev $pdev]
        set outer_lane [expr {$x + $side * $offset}]
        set inner_lane [expr {$x - $side * $offset}]
        set yn [n_center $ndev]
        set yp [p_center $pdev]
        place $ndev $x $yn
        place $pdev $x $yp
        connect_strips $ndev $x $yn $side $outer_lane $inner_lane
        connect_strips $pdev $x $yp $side $outer_lane $inner_lane
        foreach lane [list $outer_lane $inner_lane] {
            vline m3 $lane [expr {$yn - 0.75}] [expr {$vdd_y + 2.0}] 0.4
        }
        lappend lanes($outer$half) $outer_lane
        lappend lanes($inner$half) $inner_lane

        set yg [connect_gate $ndev $x $yn 1]
        vline m2 $x $yg $track_y($ngate) 0.3
        via1 $x $track_y($ngate)
        set yg [connect_gate $pdev $x $yp 0]
        vline m2 $x $track_y($pgate) $yg 0.3
        via1 $x $track_y($pgate)
    }
}

# ------------------------------------------------------------------------------
# Switch drivers
# ------------------------------------------------------------------------------
set x [expr {-$driver_count * $driver_half + $driver_half}]
set offset [lane_offset $inv_n $inv_p]
foreach {name input out} $driver_columns {
    set yn [n_center $inv_n]
    set yp [p_center $inv_p]
    place $inv_n $x $yn
    place $inv_p $x $yp

    # sources to the rails
    set xs [expr {$x - [strip $inv_n 0]}]
    via1 $xs $yn
    vline m2 $xs 0 $yn 0.3
    via1 $xs 0
    via1 $xs $yp
    vline m2 $xs $yp $vdd_y 0.3
    via1 $xs $vdd_y

    # drains to the output lane and its track
    set lane [expr {$x + $offset}]
    foreach y [list $yn $yp] {
        set xd [expr {$x - [strip $inv_n 1]}]
        via1 $xd $y
        hline m2 $xd $lane $y 0.3
        via2 $lane $y
    }
    vline m3 $lane [expr {$yn - 0.2}] [expr {$yp + 0.2}] 0.4
    stack12 $lane $track_y($out)

    # input
    set bottom [connect_gate $inv_n $x $yn 1]
    set top [connect_gate $inv_p $x $yp 0]
    vline m2 $x $bottom $top 0.3
    via1 $x $track_y($input)

    set x [expr {$x + 2 * $driver_half}]
}

# ------------------------------------------------------------------------------
# Rails, tracks and well
# ------------------------------------------------------------------------------
set array_half [expr {(($columns + 1) * $pitch + $unit) / 2.0 + $plate_edge}]
rect m1 -$array_half -0.4 $array_half 0.115
rect m1 -$strip_edge [expr {$vdd_y - 0.115}] $strip_edge [expr {$vdd_y + 0.4}]
foreach track $tracks {
    hline m1 -$strip_edge $strip_edge $track_y($track) 0.3
}
rect nwell -$strip_edge [expr {$vdd_y - $p_height - 0.265}] $strip_edge [expr {$vdd_y + 0.265}]

# ------------------------------------------------------------------------------
# Metal4 bars over the rows
# ------------------------------------------------------------------------------
# Each lane rises to the bar of its net. V1 and V2 bars are tall enough for
# the metal5 buses from the capacitor array to land on them.
set bar_base [expr {$vdd_y + 1.4}]
set bars {TOP 0.8 V1 1.4 V2 1.4 VCM 0.8}
set y $bar_base
foreach {net height} $bars {
    set bar_y($net) [expr {$y + $height / 2.0}]
    set bar_height($net) $height
    set y [expr {$y + $height + 0.6}]
}
set bars_top $y

foreach half {P N} {
    foreach net {TOP V1 V2 VCM} {
        set key $net$half
        foreach lane $lanes($key) {
            vline m3 $lane [expr {$vdd_y + 2.0}] $bar_y($net) 0.4
            via3 $lane $bar_y($net)
        }
    }
}
foreach net {TOP V1 V2} {
    foreach half {P N} {
        set xs [lsort -real $lanes($net$half)]
        set x1 [expr {[lindex $xs 0] - 0.2}]
        set x2 [expr {[lindex $xs end] + 0.2}]
        if {$net eq "TOP"} {
            if {$half eq "P"} { set x1 -$strip_edge } else { set x2 $strip_edge }
        }
        hline m4 $x1 $x2 $bar_y($net) $bar_height($net)
    }
}
set xs [lsort -real [concat $lanes(VCMP) $lanes(VCMN)]]
hline m4 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $bar_y(VCM) $bar_height(VCM)

# ------------------------------------------------------------------------------
# C1 and C2 unit arrays
# ------------------------------------------------------------------------------
# Whole rows belong to one net, in the order P1 N1 P2 N2 N2 P2 N1 P1, which
# puts the centroids of P and N less than one row pitch apart. Spare places at
# the ends of a net's last row are dummies, as is the ring of units around the
# array. Every dummy has its top plate on VSS, the bottom plate of all units.
# VSS shields in metal4 run between the rows.
set rows_c1 [expr {($c1_units + $columns - 1) / $columns}]
set rows_c2 [expr {($c2_units + $columns - 1) / $columns}]
array set rows_left [list V1P $rows_c1 V1N $rows_c1 V2P $rows_c2 V2N $rows_c2]
set row_nets {}
while {[llength $row_nets] < 2 * ($rows_c1 + $rows_c2)} {
    foreach net {V1P V1N V2P V2N V2N V2P V1N V1P} {
        if {$rows_left($net) > 0} {
            lappend row_nets $net
            incr rows_left($net) -1
        }
    }
}

# Magic counts a strap over a unit as metal4 over the metal3 plate, so straps
# are kept narrow.
set strap   0.8
set contact 0.72
set array_rows [expr {[llength $row_nets] + 2}]
set ring_columns [expr {$columns + 2}]
set array_x0 [expr {-(($ring_columns - 1) * $pitch + $unit) / 2.0}]
set array_y0 [expr {$bars_top + 2.0 + $plate_edge}]
set array_x1 [expr {$array_x0 + ($ring_columns - 1) * $pitch + $unit}]
set array_y1 [expr {$array_y0 + ($array_rows - 1) * $pitch + $unit}]
proc unit_x {i} { global array_x0 pitch; return [expr {$array_x0 + $i * $pitch}] }
proc unit_y {j} { global array_y0 pitch; return [expr {$array_y0 + $j * $pitch}] }

rect m3 [expr {$array_x0 - $plate_edge}] [expr {$array_y0 - $plate_edge}] \
        [expr {$array_x1 + $plate_edge}] [expr {$array_y1 + $plate_edge}]
for {set i 0} {$i < $ring_columns} {incr i} {
    for {set j 0} {$j < $array_rows} {incr j} {
        set x [expr {[unit_x $i] + $unit / 2.0}]
        set y [expr {[unit_y $j] + $unit / 2.0}]
        square mimcap $x $y $unit
        square mimcc $x $y $contact
    }
}

# ring straps in metal4 reach out over the plate edge, where via3 ties them to it
set inset [expr {($unit - $strap) / 2.0}]
set outer_x0 [expr {$array_x0 - $plate_edge}]
set outer_y0 [expr {$array_y0 - $plate_edge}]
set outer_x1 [expr {$array_x1 + $plate_edge}]
set outer_y1 [expr {$array_y1 + $plate_edge}]
rect m4 $outer_x0 $outer_y0 $outer_x1 [expr {$array_y0 + $unit - $inset}]
rect m4 $outer_x0 [expr {$array_y1 - $unit + $inset}] $outer_x1 $outer_y1
rect m4 $outer_x0 $outer_y0 [expr {$array_x0 + $unit - $inset}] $outer_y1
rect m4 [expr {$array_x1 - $unit + $inset}] $outer_y0 $outer_x1 $outer_y1
for {set x [expr {$array_x0 + 1.0}]} {$x < $array_x1} {set x [expr {$x + 4 * $pitch}]} {
    via3 $x [expr {$array_y0 - $plate_edge / 2.0}]
    via3 $x [expr {$array_y1 + $plate_edge / 2.0}]
}
for {set y [expr {$array_y0 + 1.0}]} {$y < $array_y1} {set y [expr {$y + 4 * $pitch}]} {
    via3 [expr {$array_x0 - $plate_edge / 2.0}] $y
    via3 [expr {$array_x1 + $plate_edge / 2.0}] $y
}

# row shields
for {set j 0} {$j < $array_rows - 1} {incr j} {
    hline m4 [expr {$array_x0 + 1.0}] [expr {$array_x1 - 1.0}] [expr {[unit_y $j] + ($unit + $pitch) / 2.0}] 0.4
}

# row straps, spares joined to the ring
array set spares_left [list V1P 0 V1N 0 V2P 0 V2N 0]
array set rows_seen [list V1P 0 V1N 0 V2P 0 V2N 0]
set j 1
foreach net $row_nets {
    incr rows_seen($net)
    if {$net in {V1P V1N}} { set rows_total $rows_c1; set count $c1_units } else { set rows_total $rows_c2; set count $c2_units }
    set first 1
    set last $columns
    if {$rows_seen($net) == $rows_total} {
        set spare [expr {$rows_total * $columns - $count}]
        set first [expr {1 + ($spare + 1) / 2}]
        set last [expr {$columns - $spare / 2}]
    }
    set y [expr {[unit_y $j] + $unit / 2.0}]
    hline m4 [expr {[unit_x $first] + $inset}] [expr {[unit_x $last] + $unit - $inset}] $y $strap
    if {$first > 1} {
        hline m4 [unit_x 0] [expr {[unit_x [expr {$first - 1}]] + $unit - $inset}] $y $strap
    }
    if {$last < $columns} {
        hline m4 [expr {[unit_x [expr {$last + 1}]] + $inset}] [unit_x $ring_columns] $y $strap
    }
    lappend row_y($net) $y
    incr j
}

# ------------------------------------------------------------------------------
# Metal5 buses from the array to the bars
# ------------------------------------------------------------------------------
# A bus runs over a gap between unit columns, since Magic puts no via3 of a
# unit under a via4.
set bus_width 1.6
foreach net {V1 V2} {
    foreach half {P N} {
        set xs [lsort -real $lanes($net$half)]
        set middle [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
        set gap [expr {round(($middle - $array_x0 - $unit - ($pitch - $unit) / 2.0) / $pitch)}]
        set x [expr {[unit_x $gap] + $unit + ($pitch - $unit) / 2.0}]
        set bus_x($net$half) $x
        set ys [lsort -real $row_y($net$half)]
        vline m5 $x [expr {$bar_y($net) - 0.8}] [expr {[lindex $ys end] + 0.8}] $bus_width
        via4 $x $bar_y($net)
        foreach y $ys {
            square m4 $x $y 1.18
            via4 $x $y
        }
    }
}

# ------------------------------------------------------------------------------
# VSS from the plate down to the rail
# ------------------------------------------------------------------------------
foreach side {-1 1} {
    set x [expr {$side * ($array_half - 0.6)}]
    vline m4 $x -0.2 $outer_y0 1.0
    via3 $x -0.1
    stack12 $x -0.1
    square m3 $x -0.1 0.6
}

# ------------------------------------------------------------------------------
# Integrator ports
# ------------------------------------------------------------------------------
set left [expr {-$strip_edge + 0.3}]
set int_ports [list \
    VDD  m1 $left $vdd_y \
    VSS  m1 $left -0.1 \
    S1   m1 $left $track_y(S1) \
    S2   m1 $left $track_y(S2) \
    RST  m1 $left $track_y(RST) \
    TOPP m4 $left $bar_y(TOP) \
    TOPN m4 [expr {-$left}] $bar_y(TOP) \
    VCM  m4 0 $bar_y(VCM)]
foreach net {V1P V1N V2P V2N} {
    lappend int_ports $net m4 [expr {$bus_x($net) + 1.5}] $bar_y([string range $net 0 1])
}
foreach {name layer x y} $int_ports { pin $name $layer $x $y }

# ------------------------------------------------------------------------------
# Comparator logic
# ------------------------------------------------------------------------------
# The latch and the middle stage sit between the slots of the middle stage's
# capacitors, and the reset switches of DP and DN close both ends, so that the
# two sides see the same neighbours. The clock buffers, the middle stage's
# tail, the delay, the enable, the level trigger and the tail control follow on
# the right in the order that keeps ENB, DL4 and LV short. No clock buffer may
# stand next to the DP end: there its CLKB lanes gave DP 0.7 fF more of CLKB
# than DN. A spacer at the right end keeps the CLKB and RFB wiring of the last
# column off the DN vertical.
#
# Rows 8 to 14 carry the latch's tracks between VDD shields, and further right
# the level trigger, DL4, the middle stage's tail and ENB, which mostly join
# PMOS devices. CLKB and CLKD switch in opposite directions, so a VDD shield
# runs between them: as neighbours they shared 9.3 fF.
set delay_size 4.6
set delay_slot 7.0
set mid_cap_size 4.25
set mid_cap_slot [expr {$mid_cap_size + 1.6}]
set cmp_logic [subst {
    {nfet_01v8     1    0.15 1 VSS  DP   CLKB}       -
    slot                                             $mid_cap_slot
    {nfet_01v8     1    0.15 1 VSS  IP   CLKB}       {pfet_01v8_lvt 4    0.35 12 VM   IP   DP}
    {nfet_01v8     0.5  0.15 1 R1   RDY  A}          {pfet_01v8     0.42 0.15 1 VDD  RDY  A}
    {nfet_01v8     0.5  0.15 1 VSS  R2   A}          -
    {nfet_01v8     0.64 0.15 1 VSS  OUTP A}          {pfet_01v8     1.28 0.15 1 VDD  OUTP A}
    {nfet_01v8     0.42 0.15 1 VSS  A    FORCE}      {pfet_01v8     0.5  0.15 1 VDD  A    CLKD}
    {nfet_01v8     4    0.5  3 VSS  X    IP}         {pfet_01v8     0.5  0.15 1 VDD  X    CLKD}
    {nfet_01v8     2    0.15 1 X    A    B}          {pfet_01v8     2    0.15 1 VDD  A    B}
    {nfet_01v8     2    0.15 1 Y    B    A    flip}  {pfet_01v8     2    0.15 1 VDD  B    A    flip}
    {nfet_01v8     4    0.5  3 VSS  Y    IN   flip}  {pfet_01v8     0.5  0.15 1 VDD  Y    CLKD flip}
    {nfet_01v8     0.42 0.15 1 VSS  B    VSS  flip}  {pfet_01v8     0.5  0.15 1 VDD  B    CLKD flip}
    {nfet_01v8     0.64 0.15 1 VSS  OUTN B    flip}  {pfet_01v8     1.28 0.15 1 VDD  OUTN B    flip}
    {nfet_01v8     0.5  0.15 1 VSS  R1   B    flip}  -
    {nfet_01v8     0.5  0.15 1 R2   RDY  B    flip}  {pfet_01v8     0.42 0.15 1 VDD  RDY  B    flip}
    {nfet_01v8     1    0.15 1 VSS  IN   CLKB flip}  {pfet_01v8_lvt 4    0.35 12 VM   IN   DN   flip}
    slot                                             $mid_cap_slot
    {nfet_01v8     1    0.15 1 VSS  DN   CLKB flip}  -
    {nfet_01v8     1    0.15 1 VSS  CLKD CLKB}       {pfet_01v8     2    0.15 1 VDD  CLKD CLKB}
    {nfet_01v8     0.64 0.15 1 VSS  CLKB CLKC}       {pfet_01v8     1.28 0.15 1 VDD  CLKB CLKC}
    -                                                {pfet_01v8     4    0.15 1 VDD  VMS  RDY}
    {nfet_01v8     2    0.15 1 VSS  LVG  ENB}        {pfet_01v8     2    0.5  1 VM   VMS  ENB}
    {nfet_01v8     0.42 4    1 VSS  DN1  CLKD}       {pfet_01v8     1    0.15 1 VDD  DN1  CLKD}
    slot                                             $delay_slot
    {nfet_01v8     0.84 0.15 1 E1   ENB  CLKD}       {pfet_01v8     0.84 0.15 1 VDD  ENB  CLKD}
    {nfet_01v8     0.84 0.15 1 VSS  E1   DL4}        {pfet_01v8     0.84 0.15 1 VDD  ENB  DL4}
    {nfet_01v8     0.42 1    1 DLM  DL4  DN1}        {pfet_01v8     1.5  1    1 VDD  DL4  DN1}
    {nfet_01v8     0.84 0.15 1 VSS  DLM  LV}         {pfet_01v8     1    0.15 1 VDD  DL4  LV}
    -                                                {pfet_01v8     0.42 0.15 1 VDD  LV   CLKD}
    {nfet_01v8     1    0.15 1 LV1  LV   DP}         -
    {nfet_01v8     1    0.15 1 LVG  LV1  DN}         -
    {nfet_01v8     1    0.15 1 LVG  LV2  DP   flip}  -
    {nfet_01v8     1    0.15 1 LV2  LV   DN   flip}  -
    {nfet_01v8     1    0.15 1 VSS  TEN  DL4}        {pfet_01v8     2    0.15 1 TS   TEN  DL4}
    {nfet_01v8     1    0.15 1 VSS  TEN  CLKB}       {pfet_01v8     2    0.15 1 VDD  TS   CLKB}
    {nfet_01v8     1    0.15 1 VSS  TENB TEN}        {pfet_01v8     2    0.15 1 VDD  TENB TEN}
    {nfet_01v8     1    0.15 1 F1   RFB  TENB}       {pfet_01v8     1    0.15 1 VDD  RFB  TENB}
    {nfet_01v8     1    0.15 1 VSS  F1   CLKB}       {pfet_01v8     1    0.15 1 VDD  RFB  CLKB}
    slot                                             2.0
}]
set cmp_tracks {
    {CLKC FORCE LVG F1}
    {DN1 R1 TEN}
    {R2 E1 LV1}
    {VM LV2}
    {DLM TENB}
    {RDY}
    {VDD}
    {X OUTP Y OUTN LV}
    {VDD}
    {A DL4 RFB}
    {VDD}
    {B VMS TS}
    {VDD}
    {IP IN ENB}
    {VDD}
    {CLKB}
    {VDD}
    {CLKD}
    {VDD}
    {DP}
    {DN}
    {VDD}
}
load leons_cmp -force
set logic [logic_strip leons_cmp 0 0 $cmp_logic $cmp_tracks]
set logic_mid [expr {[dict get $logic x1] / 2.0}]

# The latch and the middle stage are drawn as a mirror image about the middle
# of the latch. R1, RDY and CLKD reach further on one side, so each track is
# extended until it crosses the same wiring of A as of B.
set axis [expr {([dict get $logic from A] + [dict get $logic to B]) / 2.0}]
set block_from [dict get $logic from IP]
set block_to [dict get $logic to IN]
foreach net {R1 R2 RDY CLKD} {
    set from [expr {max([dict get $logic from $net], $block_from)}]
    set to [expr {min([dict get $logic to $net], $block_to)}]
    set from [expr {min($from, 2 * $axis - $to)}]
    set to [expr {max($to, 2 * $axis - $from)}]
    hline m1 $from $to [dict get $logic track $net] 0.3
}

# ------------------------------------------------------------------------------
# Slot capacitors
# ------------------------------------------------------------------------------
# Each MIM sits in a slot of the strip, with its plate on the VSS rail and its
# top plate carried up in metal4 to the track of its net, which is extended to
# the landing. The landing is kept 1.2 um clear of the plate (capm.2b).
proc slot_cap {strip net x size} {
    set y_track [dict get $strip track $net]
    set y [expr {0.3 + $size / 2.0}]
    set edge [expr {$size / 2.0 + 0.5}]
    set plate_top [expr {$y + $edge}]
    if {$y_track - 0.3 - $plate_top < 1.2} { error "slot capacitor of $net lands too close to its plate" }
    rect m3 [expr {$x - $edge}] -0.3 [expr {$x + $edge}] $plate_top
    square mimcap $x $y $size
    square mimcc $x $y 0.72
    vline m4 $x [expr {$y - 0.6}] $y_track 0.8
    via3 $x $y_track
    square m3 $x $y_track 0.6
    stack12 $x $y_track
    stack12 $x 0
    set from [dict get $strip from $net]
    set to [dict get $strip to $net]
    if {$x < $from} { hline m1 [expr {$x - 0.3}] $from $y_track 0.3 }
    if {$x > $to} { hline m1 $to [expr {$x + 0.3}] $y_track 0.3 }
}
lassign [dict get $logic slots] ip_slot in_slot delay_x
slot_cap $logic DN1 [expr {$delay_x + $delay_slot / 2.0}] $delay_size

# The middle stage's capacitors flank the latch at mirror positions.
set ip_x [expr {$ip_slot + $mid_cap_slot / 2.0}]
set in_x [expr {$in_slot + $mid_cap_slot / 2.0}]
if {abs($ip_x + $in_x - 2 * $axis) > 0.01} { error "middle stage capacitors are not mirror images" }
slot_cap $logic IP $ip_x $mid_cap_size
slot_cap $logic IN $in_x $mid_cap_size

# ------------------------------------------------------------------------------
# Comparator refresh units
# ------------------------------------------------------------------------------
# The charge that a pair draws in a decision is set by the capacitance on its
# RF node, so every schematic unit of the refresh path (capacitor and both
# switches) is drawn as a cell with the same wiring. RF then keeps the
# 1 : 3 : 12 ratio after extraction.
set refresh_units {2 2 2 2 2 2 2 2 2 2 2 2 1 1 1 0}
set shared_ring {glc 0 grc 0 tbcov 70 viagt 70}
set switch_dev [device pfet_01v8 0.42 0.15 1 $shared_ring]
set refresh_dev(0) [device nfet_01v8 7.2  2.5 1]
set refresh_dev(1) $refresh_dev(0)
set refresh_dev(2) [device nfet_01v8 7.24 2.5 1]
load leons_cmp
set unit_pitch [expr {2 * [outline $refresh_dev(2)] + 0.5}]
set reach_left [expr {max([outline [device pfet_01v8 1 0.15 1]], 1.5) + 0.2}]
set tail_x0 [expr {$logic_mid + 1.3 - $reach_left}]

# The array is moved towards the right end, where TENB and RFB come up, as far
# as it still passes under the start of the tail switches' strip.
set refresh_x0 [expr {min([dict get $logic x1] - [llength $refresh_units] * $unit_pitch, $tail_x0 - 1.5)}]
set refresh_base [expr {[dict get $logic vdd] + 1.4}]
set y [expr {$refresh_base + 2 * [field $refresh_dev(2) half_height] + 0.8}]
foreach row {T2 T1 T0 RF RFB} {
    set refresh_track($row) $y
    set y [expr {$y + 0.6}]
}
set refresh_top [expr {$y + 0.2 + 2 * [field $switch_dev half_height]}]
set refresh_track(TENB) [expr {$refresh_top + 1.0}]

set x [expr {$refresh_x0 + $unit_pitch / 2.0}]
foreach k $refresh_units {
    set cap $refresh_dev($k)
    set yn [expr {$refresh_base + [field $cap half_height]}]
    place $cap $x $yn
    foreach k2 {0 1} { via1 [expr {$x + [strip $cap $k2]}] $yn }
    hline m2 [expr {$x + [strip $cap 1]}] [expr {$x + [strip $cap 0]}] $yn 0.4
    vline m2 [expr {$x + [strip $cap 0]}] $refresh_base $yn 0.4
    via1 [expr {$x + [strip $cap 0]}] $refresh_base
    join_gates $cap $x $yn
    set pad [expr {$yn + [gate_pad $cap 1]}]
    via1_wide $x $pad

    # switches: RF from the middle, T on the left, VDD on the right
    set yp [expr {$refresh_top - [field $switch_dev half_height]}]
    set xa [expr {$x - [field $switch_dev half_width]}]
    set xb [expr {$x + [field $switch_dev half_width]}]
    set half [strip $switch_dev 0]
    foreach xs [list $xa $xb] {
        place $switch_dev $xs $yp
        join_gates $switch_dev $xs $yp
    }
    via1 [expr {$xa + $half}] $yp
    via1 [expr {$xb - $half}] $yp
    hline m2 [expr {$xa + $half}] [expr {$xb - $half}] $yp 0.4
    vline m2 $x $pad $yp 0.3
    via1 $x $refresh_track(RF)
    lappend refresh_reach(RF$k) $x

    set xt [expr {$xa - $half}]
    via1 $xt $yp
    vline m2 $xt $refresh_track(T$k) $yp 0.3
    via1 $xt $refresh_track(T$k)
    lappend refresh_reach(T$k) $xt

    set xv [expr {$xb + $half}]
    via1 $xv $yp
    vline m2 $xv $yp $refresh_top 0.3
    via1 $xv $refresh_top

    set yg [expr {$yp + [gate_pad $switch_dev 1]}]
    via1_wide $xa $yg
    vline m2 $xa $yg $refresh_track(TENB) 0.3
    via1 $xa $refresh_track(TENB)
    set yg [expr {$yp + [gate_pad $switch_dev 0]}]
    via1_wide $xb $yg
    vline m2 $xb $refresh_track(RFB) $yg 0.3
    via1 $xb $refresh_track(RFB)
    set x [expr {$x + $unit_pitch}]
}
set refresh_x1 [expr {$x - $unit_pitch / 2.0}]
foreach k {0 1 2} {
    set xs [lsort -real $refresh_reach(RF$k)]
    hline m1 [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] $refresh_track(RF) 0.3
    set refresh_from(T$k) [expr {[lindex [lsort -real $refresh_reach(T$k)] 0] - 0.3}]
}
rect m1 $refresh_x0 [expr {$refresh_base - 0.4}] $refresh_x1 [expr {$refresh_base + 0.115}]
rect m1 $refresh_x0 [expr {$refresh_top - 0.115}] $refresh_x1 [expr {$refresh_top + 0.4}]
rect nwell [expr {$refresh_x0 - 0.3}] [expr {$refresh_top - 2 * [field $switch_dev half_height] - 0.265}] [expr {$refresh_x1 + 0.3}] [expr {$refresh_top + 0.265}]

# ------------------------------------------------------------------------------
# Comparator tails
# ------------------------------------------------------------------------------
# Tail switches of the three pairs. The twelve units of the second pair's
# switch are drawn as three devices so that it does not set the row height.
# The residue pair's switch is placed with its S0 lane under the middle of
# the pairs, and the S0 and S1 lanes rise straight to their pairs.
set cmp_tail {
    - {pfet_01v8 1 0.15 1 S0 T0 TENB}
    - {pfet_01v8 3 0.15 1 S1 T1 TENB}
    - {pfet_01v8 4 0.15 1 S2 T2 TENB}
    - {pfet_01v8 4 0.15 1 S2 T2 TENB}
    - {pfet_01v8 4 0.15 1 S2 T2 TENB}
}
set tail_tracks {{TENB} {T2} {S2} {S1 T1} {S0 T0}}
set tail [logic_strip leons_cmp $tail_x0 [expr {$refresh_track(TENB) + 1.4}] $cmp_tail $tail_tracks]

# ------------------------------------------------------------------------------
# Comparator input pairs
# ------------------------------------------------------------------------------
# Every schematic unit of 24 um is drawn as two halves, one in each row, and
# the lower row is the upper one with P and N exchanged, so that each P half
# has its N half in the same column. The residue pair sits in the middle, the
# second integrator pair outermost, and a dummy with every terminal on VDD
# closes each end of a row.
set pair_dev [device pfet_01v8_lvt 6 0.35 2 $shared_ring]
load leons_cmp
set pair_groups {IN S0 1  V1 S1 3  V2 S2 12}

set left {}
set right {}
foreach {input source count} $pair_groups {
    for {set i 0} {$i < $count} {incr i} {
        set p [list ${input}P $source DP]
        set n [list ${input}N $source DN]
        if {$i % 2 == 0} {
            set left [linsert $left 0 $p]
            lappend right $n
        } else {
            set left [linsert $left 0 $n]
            lappend right $p
        }
    }
}
set end_dummy {VDD VDD VDD}
set upper_row [concat [list $end_dummy] $left $right [list $end_dummy]]
set lower_row {}
foreach item $upper_row {
    lappend lower_row [string map {INP INN INN INP V1P V1N V1N V1P V2P V2N V2N V2P DP DN DN DP} $item]
}

set pair_pitch [expr {2 * [field $pair_dev half_width]}]
set row_height [expr {2 * [field $pair_dev half_height]}]
set pair_width [expr {[llength $upper_row] * $pair_pitch}]
set pair_x0 [expr {([dict get $logic x1] - $pair_width) / 2.0}]
set pair_x1 [expr {$pair_x0 + $pair_width}]
set inputs {V2N V1N INN INP V1P V2P}

# Input tracks below the lower row and above the upper row are spread to
# 1.2 um, which keeps the coupling between inputs small without shields. Both
# sets have the same order, so that each input faces the rows once, and a VDD
# shield closes each end of both sets.
proc input_tracks {var y} {
    upvar $var track
    foreach net $::inputs {
        set y [expr {$y + 1.2}]
        set track($net) $y
    }
    return [expr {$y + 1.2}]
}
set y [expr {[dict get $tail vdd] + 1.4}]
set input_shields [list $y]
set y [input_tracks lower_track $y]
lappend input_shields $y
set lower_base [expr {$y + 0.8}]
set upper_base [expr {$lower_base + $row_height + 0.6}]
set y [expr {$upper_base + $row_height + 1.2}]
lappend input_shields $y
set y [input_tracks upper_track $y]
lappend input_shields $y
set cmp_top [expr {$y + 0.4}]

# Drain and source bars from the bottom of a row. Each source bar neighbours
# DP in one row and DN in the other. The S0 and S1 bars end at their own
# units, so that a source node carries wiring in proportion to its pair.
array set upper_bar {DP 1.3 S1 2.6 S0 3.9 S2 5.2 DN 6.5}
array set lower_bar {DN 1.3 S1 2.6 S0 3.9 S2 5.2 DP 6.5}
set bar_from(DP) $pair_x0
set bar_to(DP) $pair_x1
set bar_from(DN) $pair_x0
set bar_to(DN) $pair_x1
set bar_from(S2) $pair_x0
set bar_to(S2) $pair_x1
set items 0
foreach {input source count} $pair_groups {
    incr items $count
    if {$source eq "S2"} continue
    set half [expr {($items - 0.5) * $pair_pitch + abs([strip $pair_dev 0]) + 0.2}]
    set bar_from($source) [expr {$logic_mid - $half}]
    set bar_to($source) [expr {$logic_mid + $half}]
}

foreach row [list $lower_row $upper_row] base [list $lower_base $upper_base] upper {0 1} {
    if {$upper} { array set bar [array get upper_bar] } else { array set bar [array get lower_bar] }
    set yc [expr {$base + [field $pair_dev half_height]}]
    set top [expr {$base + $row_height}]
    set x [expr {$pair_x0 + $pair_pitch / 2.0}]
    foreach item $row {
        lassign $item gate source drain
        place $pair_dev $x $yc
        join_gates $pair_dev $x $yc
        set yg [expr {$yc + [gate_pad $pair_dev 1]}]
        if {$gate eq "VDD"} {
            set reach [expr {abs([strip $pair_dev 0]) + 0.115}]
            rect m1 [expr {$x - $reach}] [expr {$yc + [field $pair_dev w] / 2.0 - 0.5}] [expr {$x + $reach}] [expr {$yg + 0.13}]
            via1_wide $x $yg
            vline m2 $x $yg $top 0.3
            via1 $x $top
        } else {
            foreach k {0 2} { via1 [expr {$x + [strip $pair_dev $k]}] [expr {$base + $bar($source)}] }
            via1 [expr {$x + [strip $pair_dev 1]}] [expr {$base + $bar($drain)}]
            if {$upper} {
                via1_wide $x $yg
                vline m2 $x $yg $upper_track($gate) 0.3
                via1 $x $upper_track($gate)
            } else {
                set yg [expr {$yc + [gate_pad $pair_dev 0]}]
                via1_wide $x $yg
                vline m2 $x $lower_track($gate) $yg 0.3
                via1 $x $lower_track($gate)
            }
        }
        set x [expr {$x + $pair_pitch}]
    }
    rect m1 $pair_x0 [expr {$top - 0.115}] $pair_x1 [expr {$top + 0.115}]
    foreach net {DP DN S0 S1 S2} { hline m2 $bar_from($net) $bar_to($net) [expr {$base + $bar($net)}] 0.4 }
}
rect nwell [expr {$pair_x0 - 0.3}] [expr {$lower_base - 0.265}] [expr {$pair_x1 + 0.3}] [expr {$upper_base + $row_height + 0.265}]

# ------------------------------------------------------------------------------
# Comparator capacitors
# ------------------------------------------------------------------------------
# Tail capacitors are NMOS gates in one row under the logic. Each
# gate leaves downwards on its own metal2 line, the rightmost capacitor on the
# highest, so that no line crosses another.
set caps {
    T0  {nfet_01v8 10    8   1}
    T1  {nfet_01v8 15    8   2}
    T2  {nfet_01v8 20.1  8   6}
}
foreach {net spec} $caps { device {*}$spec }
load leons_cmp
set cap_top -1.5
set cap_height 0
set cap_width 0
foreach {net spec} $caps {
    set dev [device {*}$spec]
    set cap_height [expr {max($cap_height, 2 * [field $dev half_height])}]
    set cap_width [expr {$cap_width + 2 * [outline $dev] + 1.0}]
}
set cap_base [expr {$cap_top - $cap_height}]
set x [expr {([dict get $logic x1] - $cap_width) / 2.0}]
set i 0
foreach {net spec} $caps {
    set dev [device {*}$spec]
    set x [expr {$x + [outline $dev] + 0.5}]
    set yc [expr {$cap_base + [field $dev half_height]}]
    place $dev $x $yc
    set nf [field $dev nf]
    for {set k 0} {$k <= $nf} {incr k} { via1 [expr {$x + [strip $dev $k]}] $yc }
    hline m2 [expr {$x + [strip $dev 0]}] [expr {$x + [strip $dev $nf]}] $yc 0.4
    vline m2 [expr {$x + [strip $dev 0]}] $cap_base $yc 0.4
    via1 [expr {$x + [strip $dev 0]}] $cap_base
    join_gates $dev $x $yc
    set yg [expr {$yc + [gate_pad $dev 0]}]
    via1_wide $x $yg
    set cap_line($net) [expr {$cap_base - 3.8 + $i * 0.8}]
    set cap_x($net) $x
    vline m2 $x $cap_line($net) $yg 0.3
    set x [expr {$x + [outline $dev] + 0.5}]
    incr i
}
set cap_x1 $x

# ------------------------------------------------------------------------------
# Comparator load capacitors
# ------------------------------------------------------------------------------
# Single MIM devices of 16 um x 16 um under the capacitor row, on a plate of
# their own, since a unit array would add the perimeter of every unit.
set load_size 16.0
set load_top [expr {$cap_base - 7.5}]
set load_y [expr {$load_top - 1.0 - $load_size / 2.0}]
set load_base [expr {$load_top - $load_size - 2.0}]
foreach side {-1 1} net {DP DN} {
    set x [expr {[dict get $logic x1] / 2.0 + $side * ($load_size / 2.0 + 8.0)}]
    set load_x($net) $x
    square m3 $x $load_y [expr {$load_size + 2.0}]
    square mimcap $x $load_y $load_size
    for {set dy -6} {$dy <= 6} {incr dy 4} { square mimcc $x [expr {$load_y + $dy}] 0.72 }
    vline m4 $x [expr {$load_y - 6.5}] [expr {$load_y + 6.5}] 0.8
}

# ------------------------------------------------------------------------------
# Comparator verticals
# ------------------------------------------------------------------------------
# Metal3 verticals beyond both ends join the blocks: drains, sources and
# inputs of the pairs, tails to their capacitors, tail controls to the tails.
# TENB and RFB are kept apart, because both switch at the start of a decision.
# TENB also stays off the fifth place, which gave DN 0.8 fF of it and a kick at
# the enable.
set outer_left [expr {min($pair_x0, 0)}]
set outer_right [expr {max($pair_x1, [dict get $logic x1], $cap_x1)}]
set k 0
foreach net {DP INP V1P V2P S2} {
    set vertical($net) [expr {$outer_left - 0.8 - $k * 0.8}]
    incr k
}
set k 0
foreach net {DN INN V1N V2N T0 T1 TENB T2 RFB} {
    set vertical($net) [expr {$outer_right + 0.8 + $k * 0.8}]
    incr k
}

proc tap_bar {net y} {
    global vertical pair_x0 pair_x1
    set x $vertical($net)
    if {$x < $pair_x0} { hline m2 $x $pair_x0 $y 0.4 } else { hline m2 $pair_x1 $x $y 0.4 }
    via2 $x $y
}
proc tap_track {net strip} {
    global vertical
    set x $vertical($net)
    set y [dict get $strip track $net]
    if {$x < [dict get $strip from $net]} {
        hline m1 [expr {$x - 0.2}] [dict get $strip from $net] $y 0.3
    } else {
        hline m1 [dict get $strip to $net] [expr {$x + 0.2}] $y 0.3
    }
    stack12 $x $y
    return $y
}

# Pair drains to the middle stage and the loads. Both drain tracks run the
# whole width of the logic between two VDD shields, which keeps their loads
# equal. CLKD next to DP alone gave DP 6 fF more of it than DN, and a
# differential kick of 15 mV at each decision.
foreach net {DP DN} {
    set x $vertical($net)
    tap_bar $net [expr {$lower_base + $lower_bar($net)}]
    tap_bar $net [expr {$upper_base + $upper_bar($net)}]
    set y [tap_track $net $logic]
    hline m1 0 [dict get $logic x1] $y 0.3
    set y [expr {$load_y + 6.0}]
    hline m4 $load_x($net) $x $y 0.8
    via3 $x $y
    square m3 $x $y 0.6
    vline m3 $x $y [expr {$upper_base + $upper_bar($net)}] 0.4
}

# pair sources to the tail switches
tap_bar S2 [expr {$lower_base + $lower_bar(S2)}]
tap_bar S2 [expr {$upper_base + $upper_bar(S2)}]
set y [tap_track S2 $tail]
vline m3 $vertical(S2) $y [expr {$upper_base + $upper_bar(S2)}] 0.4
foreach net {S0 S1} {
    set x [expr {[dict get $tail from $net] + 0.3}]
    vline m3 $x [dict get $tail track $net] [expr {$upper_base + $upper_bar($net)}] 0.4
    via2 $x [expr {$lower_base + $lower_bar($net)}]
    via2 $x [expr {$upper_base + $upper_bar($net)}]
}

# inputs join the lower and upper tracks
foreach net $inputs {
    set x $vertical($net)
    stack12 $x $lower_track($net)
    stack12 $x $upper_track($net)
    vline m3 $x $lower_track($net) $upper_track($net) 0.4
    if {$x < $pair_x0} { set x1 $x; set x2 $pair_x1 } else { set x1 $pair_x0; set x2 $x }
    hline m1 [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $lower_track($net) 0.3
    hline m1 [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $upper_track($net) 0.3
}

# tails to their capacitors and refresh units
foreach net {T0 T1 T2} {
    set x $vertical($net)
    set y [tap_track $net $tail]
    hline m2 $cap_x($net) $x $cap_line($net) 0.4
    via2 $x $cap_line($net)
    vline m3 $x $cap_line($net) $y 0.4
    hline m1 $refresh_from($net) [expr {$x + 0.2}] $refresh_track($net) 0.3
    stack12 $x $refresh_track($net)
}

# tail controls from the logic
foreach net {TENB RFB} {
    set x $vertical($net)
    set y1 [tap_track $net $logic]
    vline m3 $x $y1 $refresh_track($net) 0.4
    hline m1 [expr {$refresh_x0 + 0.5}] [expr {$x + 0.2}] $refresh_track($net) 0.3
    stack12 $x $refresh_track($net)
}

# The tail switches take TENB from the refresh track just below their strip.
set x [expr {[dict get $tail from TENB] - 0.6}]
set y [dict get $tail track TENB]
hline m1 [expr {$x - 0.15}] [dict get $tail from TENB] $y 0.3
via1 $x $y
vline m2 $x $refresh_track(TENB) $y 0.3
via1 $x $refresh_track(TENB)

# ------------------------------------------------------------------------------
# Comparator supplies
# ------------------------------------------------------------------------------
# A VSS and a VDD column in metal4 on each side meet every rail in metal1, and
# the load plates in metal4.
set vss_rails [list 0 $refresh_base [expr {$refresh_track(TENB) + 1.4}] $cap_base]
set vdd_rails [concat [list [dict get $logic vdd] $refresh_top [dict get $tail vdd] [expr {$lower_base + $row_height}] [expr {$upper_base + $row_height}]] $input_shields [dict get $logic shields]]
set column_left [expr {$vertical(S2) - 1.4}]
set column_right [expr {$vertical(RFB) + 1.4}]
foreach side {-1 1} {
    if {$side < 0} { set x $column_left } else { set x $column_right }
    set supply_x(VSS,$side) $x
    set supply_x(VDD,$side) [expr {$x + $side * 1.6}]
    foreach net {VSS VDD} {
        set xc $supply_x($net,$side)
        vline m4 $xc [expr {$load_base - 0.6}] $cmp_top 1.0
        foreach y [set [string tolower $net]_rails] {
            if {$side < 0} { hline m1 $xc $logic_mid $y 0.3 } else { hline m1 $logic_mid $xc $y 0.3 }
            stack12 $xc $y
            via3 $xc $y
            square m3 $xc $y 0.6
        }
    }
    set y [expr {$load_y - 6.0}]
    set plate [expr {$load_x([expr {$side < 0 ? "DP" : "DN"}]) + $side * ($load_size / 2.0 + 0.5)}]
    hline m4 $plate $supply_x(VSS,$side) $y 0.8
    via3 $plate $y
}

# ------------------------------------------------------------------------------
# Comparator ports
# ------------------------------------------------------------------------------
foreach net {CLKC FORCE OUTP OUTN RDY} {
    set cmp_port($net) [list m1 [expr {[dict get $logic from $net] + 0.15}] [dict get $logic track $net]]
}
foreach net $inputs {
    if {[string index $net end] eq "P"} { set x [expr {$pair_x0 - 0.4}] } else { set x [expr {$pair_x1 + 0.4}] }
    set cmp_port($net) [list m1 $x $upper_track($net)]
}
set cmp_port(VDD) [list m1 0.1 [dict get $logic vdd]]
set cmp_port(VSS) [list m1 0.1 -0.1]
foreach net [array names cmp_port] {
    lassign $cmp_port($net) layer x y
    pin $net $layer $x $y
}

# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------
load leons_core -force
box values 0 0 0 0
getcell leons_int child 0 0 parent 0 0
set cmp_x [expr {-$logic_mid}]
set cmp_y [expr {-2.0 - $cmp_top}]
box values 0 0 0 0
getcell leons_cmp child 0 0 parent [u $cmp_x] [u $cmp_y]

# Inputs land on the upper tracks of the pairs between two gate stubs. V1 and
# V2 come down on their metal5 buses, the top plates in metal4 from the ends
# of their bars.
proc landing {x} {
    global cmp_x pair_x0 pair_pitch
    set origin [expr {$cmp_x + $pair_x0}]
    return [expr {$origin + round(($x - $origin) / $pair_pitch) * $pair_pitch}]
}
proc land {x_drop y} {
    set x [landing $x_drop]
    rect m4 [expr {min($x, $x_drop) - 0.59}] [expr {$y - 0.59}] [expr {max($x, $x_drop) + 0.59}] [expr {$y + 0.59}]
    via3 $x $y
    square m3 $x $y 0.6
    stack12 $x $y
}
foreach net {V1P V1N V2P V2N} {
    set x $bus_x($net)
    set y [expr {$cmp_y + $upper_track($net)}]
    vline m5 $x [expr {$y - 0.8}] [expr {$bar_y([string range $net 0 1]) + 0.8}] $bus_width
    via4 $x $y
    land $x $y
}
foreach net {INP INN} side {-1 1} {
    set x [expr {$side * ($strip_edge - 0.5)}]
    set y [expr {$cmp_y + $upper_track($net)}]
    vline m4 $x $y $bar_y(TOP) 0.8
    land $x $y
}

# supplies: the comparator's columns rise to the integrator's rails
foreach side {-1 1} {
    foreach net {VSS VDD} y [list -0.1 $vdd_y] {
        set x [expr {$cmp_x + $supply_x($net,$side)}]
        vline m4 $x [expr {$cmp_y + $cmp_top}] [expr {$y + 0.5}] 1.0
        if {$net eq "VSS"} { set from [expr {$side * $array_half}] } else { set from [expr {$side * $strip_edge}] }
        hline m1 $from $x $y 0.3
        stack12 $x $y
        via3 $x $y
        square m3 $x $y 0.6
    }
}

# ------------------------------------------------------------------------------
# Core ports
# ------------------------------------------------------------------------------
foreach {name layer x y} $int_ports {
    square $layer $x $y 0.3
    pin $name $layer $x $y
}
foreach name {CLKC FORCE OUTP OUTN RDY} {
    lassign $cmp_port($name) layer x y
    set x [expr {$cmp_x + $x}]
    set y [expr {$cmp_y + $y}]
    square $layer $x $y 0.3
    pin $name $layer $x $y
}

file mkdir [file dirname $output]
gds write $output
quit -noprompt
