# ldo_comparator layout: preamplifier, StrongARM latch with its 1 pF loads, SR latch and clock gate
# make layout runs it in build/layout, where it writes ldo_comparator.gds

# The preamplifier outputs da and db sit behind 150 kOhm, so everything from the load resistors up to the latch
# loads is mirrored about one vertical axis, and their wires keep away from the latch outputs' inverters.

source [file join [file dirname [file normalize [info script]]] geometry.tcl]

namespace eval cmp {
    variable nfet sky130_fd_pr__nfet_01v8
    variable pfet sky130_fd_pr__pfet_01v8

    # preamplifier: the pair in 4 um fingers (ABBAABBA), the tail in five 2 um units
    variable pair_w 16
    variable pair_finger_w 4
    variable pair_l 2
    variable tail_units 5
    variable unit_w 2
    variable unit_l 2

    # load resistors: each of l 150 um as three bars of 50 um in series, side by side as
    # d A A A B B B d, mirrored (netgen adds series bars; the extraction simulates two more contact
    # ends a side, 1.2 kOhm or 0.7% more). An odd count puts VIN at the bottom and da, db at the top.
    variable res_segments 3
    variable res_l 50
    variable res_pitch 0.83

    # latch loads, with the logic's trunks up between them
    variable cap_w 22
    variable cap_l 22
    variable cap_gap 6.4

    # floorplan
    variable inset 1.3
    variable well_gap 0.7
    variable trunk_pitch 1.5
    variable port_length 1.0
    variable column_w 1.6

    # mirrored trunks: the place of each net and its twin, in trunk pitches from the axis
    variable mirrored {clk_on 0 i1 -1 i2 1 x1 -2 x2 2 o1 -3 o2 3 da -4 db 4 ptail -5 ptail_r 5
        INP -6 INN 6}
    variable axis 0
}

proc cmp::tx {net} {
    variable axis
    variable mirrored
    variable trunk_pitch
    return [expr {$axis + [dict get $mirrored $net] * $trunk_pitch}]
}

# width of a row of single-finger units, from the generators' boxes
proc cmp::row_width {units} {
    set width [expr {-$rows::unit_gap}]
    foreach unit $units {
        lassign $unit name model w l
        set extra [expr {[string match *pfet* $model] ? 0.36 : 0.0}]
        set width [expr {$width + $l + 0.58 + $extra + $rows::unit_gap}]
    }
    return $width
}

# A row centred on the axis whose lowest below-track level is one pitch above y
proc cmp::row {band units y below above {pfet 0}} {
    variable axis
    variable well_gap
    set pitch $rows::track_pitch
    if {$pfet} {
        set below_start [expr {0.31 + $well_gap + 1.0}]
        set above_start [expr {$well_gap + 1.0}]
        set tap 0
    } else {
        set below_start 0.9
        set above_start 0.9
        set tap 1
    }
    set yrow [expr {$y + $pitch + $below_start + ([llength $below] - 1) * $pitch}]
    set x0 [on_grid [expr {$axis - [row_width $units] / 2.0}]]
    set placed [rows::row $band $units $x0 $yrow $below $above $below_start $above_start $tap]
    if {$pfet} {
        # n-well with its n-tap ring, tied to the row's VIN track, which comes first below
        lassign $placed x1 yrow x2 ytop
        set bottom [expr {$yrow - 0.31 - $well_gap}]
        set right [expr {$x2 + $well_gap}]
        kit nwell [expr {$x1 - $well_gap}] $bottom $right [expr {$ytop + $well_gap}]
        rows::ring_tie [expr {$right - 0.4}] $bottom $band/below/VIN
    }
    return $placed
}

# the highest track of a net
proc cmp::top_y {net} {
    set top -1e9
    dict for {key track} $rows::tracks {
        if {[dict get $track net] eq $net} {
            set top [expr {max($top, [dict get $track y])}]
        }
    }
    return $top
}

# units from {name w l gate strips ...}
proc cmp::units {model list} {
    set units {}
    foreach {name w l gate strips} $list {
        lappend units [list $name $model $w $l 1 $gate $strips]
    }
    return $units
}

# m1 from a resistor head at y0 to a track, with its via
proc cmp::head_to_track {x y0 key} {
    set y [rows::track_y $key]
    rect m1 [expr {$x - 0.125}] [expr {min($y0, $y) - 0.18}] [expr {$x + 0.125}] [expr {max($y0, $y) + 0.18}]
    via via1 $x $y vertical
    rows::touch $key $x
}

proc ldo_comparator {} {
    foreach name [info vars cmp::*] {
        variable $name
    }
    set pitch $rows::track_pitch

    part ldo_comparator
    rows::reset

    # --- floorplan in x: caps either side of the axis, then a VSS and a VIN column on each side
    set cap_cell_w [expr {$cap_w + 1.86}]
    set half_span [expr {$cap_gap / 2.0 + $cap_cell_w}]
    set vss_offset [expr {$half_span + 1.5 + $column_w / 2.0}]
    set vin_offset [expr {$vss_offset + $column_w + 1.0}]
    set axis [on_grid [expr {$inset + 1.5 + $column_w / 2.0 + $vin_offset}]]
    set cmp::axis $axis
    set width [expr {2 * $axis}]

    # --- load resistors: d A1 A2 A3 B3 B2 B1 d, VIN at the bottom of A1 and B1, da and db at the
    # top of A3 and B3, the other ends bridged on metal1; each dummy's heads joined on metal3
    if {$res_segments % 2 == 0} {
        error "ldo_comparator: the load resistors need an odd count of bars a side"
    }
    set bars [expr {2 * $res_segments + 2}]
    set y_vss [expr {$inset + 2.0}]
    set y_vin [expr {$y_vss + $pitch}]
    rows::track res/below/VSS VSS $y_vss
    rows::track res/below/VIN VIN $y_vin
    set head [expr {$res_l / 2.0}]
    set res_y [expr {$y_vin + 0.9 + 2.05 + $head}]
    place xr sky130_fd_pr__res_high_po_0p35 [list l $res_l nx $bars guard 0] $axis $res_y c
    set xs {}
    for {set k 0} {$k < $bars} {incr k} {
        lappend xs [expr {$axis + ($k - ($bars - 1) / 2.0) * $res_pitch}]
    }
    # m1 heads run from 0.055 inside the body to 2.05 beyond it
    set bottom_heads [list [expr {$res_y - $head - 2.05}] [expr {$res_y - $head + 0.055}]]
    set top_heads [list [expr {$res_y + $head - 0.055}] [expr {$res_y + $head + 2.05}]]
    set y_dadb [expr {[lindex $top_heads 1] + 0.9}]
    rows::track res/above/da da $y_dadb
    rows::track res/above/db db $y_dadb

    set last [expr {$bars - 1}]
    foreach {k key} [list 0 res/below/VSS 1 res/below/VIN [expr {$last - 1}] res/below/VIN $last res/below/VSS] {
        cmp::head_to_track [lindex $xs $k] [expr {[lindex $bottom_heads 0] + 0.5}] $key
    }
    cmp::head_to_track [lindex $xs $res_segments] [expr {[lindex $top_heads 1] - 0.5}] res/above/da
    cmp::head_to_track [lindex $xs [expr {$res_segments + 1}]] [expr {[lindex $top_heads 1] - 0.5}] res/above/db
    # series bridges: segment j to j+1 at the top for odd j, at the bottom for even j (A side), mirrored
    for {set j 1} {$j < $res_segments} {incr j} {
        set heads [expr {$j % 2 ? $top_heads : $bottom_heads}]
        set y [expr {[lindex $heads 0] + 1.0}]
        foreach {a b} [list $j [expr {$j + 1}] [expr {$last - $j - 1}] [expr {$last - $j}]] {
            rect m1 [expr {[lindex $xs $a] - 0.125}] [expr {$y - 0.15}] [expr {[lindex $xs $b] + 0.125}] [expr {$y + 0.15}]
        }
    }
    foreach k [list 0 $last] {
        set x [lindex $xs $k]
        set y1 [expr {[lindex $bottom_heads 1] - 0.6}]
        set y2 [expr {[lindex $top_heads 0] + 0.6}]
        foreach y [list $y1 $y2] {
            via via1 $x $y vertical
            via via2 $x $y
        }
        rect m3 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
    }

    # --- preamplifier tail, five units between dummies
    set row [list [list tail_dummy_l $nfet $unit_w $unit_l 1 VSS {VSS VSS}]]
    for {set i 0} {$i < $tail_units} {incr i} {
        set strips [expr {$i < $tail_units / 2.0 ? {VSS ptail} : {ptail VSS}}]
        lappend row [list xt_$i $nfet $unit_w $unit_l 1 NBIAS_CMP $strips]
    }
    lappend row [list tail_dummy_r $nfet $unit_w $unit_l 1 VSS {VSS VSS}]
    set tail [cmp::row tail $row $y_dadb {ptail VSS} {NBIAS_CMP VSS}]

    # --- input pair in ABBAABBA between dummies
    set row [rows::matched_row pair $nfet $pair_w $pair_finger_w $pair_l 1 VSS \
        {xpa INP ptail da} {xpb INN ptail db}]
    # ptail first, so that the da and db strips cross it alike; the two tracks' lengths differ with
    # the order, but their total capacitance matches within 1%
    set pair [cmp::row pair $row [lindex $tail 5] {ptail da db VSS} {INP INN VSS}]

    # --- latch nfets: output inverter, cross-coupled device, input device and half the tail a side
    # XL0 (W 1) is drawn as two units of W 0.5 on the axis, which LVS adds in parallel.
    set row [cmp::units $nfet {
        xian 0.42 0.15 o1 {i1 VSS}
        xl3 2 0.15 o2 {o1 x1}
        xl1 4 0.5 da {x1 ltail}
        xl0_l 0.5 0.15 clk_on {ltail VSS}
        xl0_r 0.5 0.15 clk_on {VSS ltail}
        xl2 4 0.5 db {ltail x2}
        xl4 2 0.15 o1 {x2 o2}
        xibn 0.42 0.15 o2 {VSS i2}
    }]
    # The VSS level shields da and db from o1 and o2, whose tracks each reach both sides.
    set latch_n [cmp::row latch_n $row [lindex $pair 5] \
        {ltail {x1 x2} {o1 o2} {i1 i2} VSS} {clk_on {da db} VSS o1 o2}]

    # --- latch pfets: output inverter, precharge of the output and of the inner node, cross-coupled
    set row [cmp::units $pfet {
        xiap 0.84 0.15 o1 {i1 VIN}
        xr1 0.84 0.15 clk_on {o1 VIN}
        xr3 0.84 0.15 clk_on {x1 VIN}
        xl5 2 0.15 o2 {VIN o1}
        xl6 2 0.15 o1 {o2 VIN}
        xr4 0.84 0.15 clk_on {VIN x2}
        xr2 0.84 0.15 clk_on {VIN o2}
        xibp 0.84 0.15 o2 {VIN i2}
    }]
    set latch_p [cmp::row latch_p $row [lindex $latch_n 5] \
        {VIN {o1 o2} {x1 x2} {i1 i2}} {clk_on VIN o1 o2} 1]

    # --- latch loads, the o1 cap mirrored west of the axis and the o2 cap east of it
    # Each trunk ends 1.9 um under its cap in a via3, and metal4 runs up into the top plate.
    set cap_y [expr {[lindex $latch_p 5] + 3.0}]
    set size [list w $cap_w l $cap_l wmax $cap_w lmax $cap_l]
    set half_gap [expr {$cap_gap / 2.0}]
    lassign [place xco1 sky130_fd_pr__cap_mim_m3_1 $size [expr {$axis - $half_gap}] \
        [expr {$cap_y + $cap_l / 2.0 + 0.2}] e sideways] c1x1 c1y1 c1x2 c1y2
    lassign [place xco2 sky130_fd_pr__cap_mim_m3_1 $size [expr {$axis + $half_gap}] $cap_y] \
        c2x1 c2y1 c2x2 c2y2

    # --- logic above the caps: clock gate, enable, SR latch and output buffer
    set row [cmp::units $nfet {
        xkan2 0.84 0.15 EN {VSS kmid}
        xkan1 0.84 0.15 CLK {kmid clkn}
        xkin 1 0.15 clkn {VSS clk_on}
        xein 0.42 0.15 EN {VSS enb}
        xclr 0.84 0.15 enb {q VSS}
        xsan1 0.42 0.15 i1 {VSS q}
        xsan2 0.42 0.15 qb {q VSS}
        xsbn2 0.42 0.15 q {VSS qb}
        xsbn1 0.42 0.15 i2 {qb VSS}
        xon1 0.42 0.15 q {VSS outb}
        xon2 0.42 0.15 outb {OUT VSS}
    }]
    set logic_n [cmp::row logic_n $row [expr {$c1y2 + 1.5}] \
        {kmid clkn clk_on enb q qb outb OUT VSS} {EN CLK clkn enb i1 qb q i2 outb}]
    set row [cmp::units $pfet {
        xkap2 0.84 0.15 EN {VIN clkn}
        xkap1 0.84 0.15 CLK {clkn VIN}
        xkip 2 0.15 clkn {VIN clk_on}
        xeip 0.84 0.15 EN {VIN enb}
        xsap1 1.68 0.15 i1 {VIN sa}
        xsap2 1.68 0.15 qb {sa q}
        xsbp2 1.68 0.15 q {qb sb}
        xsbp1 1.68 0.15 i2 {sb VIN}
        xop1 0.84 0.15 q {VIN outb}
        xop2 0.84 0.15 outb {OUT VIN}
    }]
    set logic_p [cmp::row logic_p $row [lindex $logic_n 5] \
        {VIN clkn clk_on enb sa q qb sb outb OUT} {EN CLK clkn i1 qb q i2 outb} 1]
    set height [expr {[lindex $logic_p 5] + 1.0 + $inset}]

    # --- trunks
    foreach net {clk_on i1 i2 o1 o2 x1 x2 da db ptail} {
        rows::trunk $net [cmp::tx $net]
    }
    rows::trunk ptail [cmp::tx ptail_r]
    foreach net {o1 o2} {
        set x [cmp::tx $net]
        set y [expr {$c1y1 - 1.9}]
        rect m3 [expr {$x - 0.2}] [rows::track_y latch_p/above/$net] [expr {$x + 0.2}] [expr {$y + 0.2}]
        via via3 $x $y
        rect m4 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$c1y1 + 1.0}]
    }
    # inputs to the south edge
    foreach net {INP INN} {
        set x [cmp::tx $net]
        rows::trunk $net $x 0
        pin $net m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $port_length
    }
    # the logic's own nets east of the axis; CLK, EN and OUT to the north edge
    set north {CLK EN OUT}
    set x [expr {$axis + 3 * $trunk_pitch}]
    foreach net [concat $north {clkn enb q qb outb}] {
        rows::trunk $net $x
        if {$net in $north} {
            set y [cmp::top_y $net]
            rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $height
            pin $net m3 [expr {$x - 0.2}] [expr {$height - $port_length}] [expr {$x + 0.2}] $height
        }
        set x [expr {$x + $trunk_pitch}]
    }

    # VSS and VIN columns the height of the cell on both sides, with the ports on the east ones;
    # each cap's bottom plate joins its side's VSS column at mid-height
    set half_column [expr {$column_w / 2.0}]
    foreach side {-1 1} {
        foreach {net offset} [list VSS $vss_offset VIN $vin_offset] {
            set xc [expr {$axis + $side * $offset}]
            rows::trunk $net $xc
            set box [list [expr {$xc - $half_column}] $inset [expr {$xc + $half_column}] [expr {$height - $inset}]]
            if {$side > 0} {
                pin $net m3 {*}$box
            } else {
                rect m3 {*}$box
            }
        }
    }
    set cap_mid [expr {($c1y1 + $c1y2) / 2.0}]
    rect m3 [expr {$axis - $vss_offset}] [expr {$cap_mid - 2.0}] $c1x1 [expr {$cap_mid + 2.0}]
    rect m3 $c2x2 [expr {$cap_mid - 2.0}] [expr {$axis + $vss_offset}] [expr {$cap_mid + 2.0}]

    # guard ring on VSS, tied to the resistors' VSS track
    kit subconn_guard $inset $inset [expr {$width - $inset}] [expr {$height - $inset}]
    rows::ring_tie [expr {$axis - $vss_offset + $half_column + 0.5}] $inset res/below/VSS

    # bias port on the east edge
    set y [rows::track_y tail/above/NBIAS_CMP]
    rows::touch tail/above/NBIAS_CMP [expr {$width - 0.25}]
    pin NBIAS_CMP m2 [expr {$width - $port_length}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]

    rows::draw_tracks
    outline $width $height
    finish_part
}

ldo_comparator
select top cell
gds write ldo_comparator.gds
quit -noprompt
