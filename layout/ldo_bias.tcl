# ldo_bias layout: bias devices and soft-start resistors in rows, the soft-start capacitor as one array of
# stacked MIM pairs
# make layout runs it in build/layout, where it writes ldo_bias.gds

source [file join [file dirname [file normalize [info script]]] geometry.tcl]

# --- devices and soft-start resistors

proc bias_devices {} {
    set unit_w 2
    set unit_l 2
    set unit_dummies 2
    set switch_w 1
    set switch_l 0.5
    set pass_w 0.84
    set inv_nw 0.42
    set inv_pw 0.84
    set inv_l 0.15
    set soft_l 26
    set soft_count 3
    set input_l 1

    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set x0 4.0
    set inset $rows::ring_inset
    set pitch $rows::track_pitch

    part bias_devices
    rows::reset

    # Unit diode between dummies of its own size, then the switches and buffer nfets
    set row {}
    for {set i 0} {$i < $unit_dummies} {incr i} {
        lappend row [list unit_dummy_l$i $nfet $unit_w $unit_l 1 VSS {VSS VSS}]
    }
    lappend row [list xd $nfet $unit_w $unit_l 1 NBIAS {VSS NBIAS}]
    for {set i 0} {$i < $unit_dummies} {incr i} {
        lappend row [list unit_dummy_r$i $nfet $unit_w $unit_l 1 VSS {VSS VSS}]
    }
    lappend row [list xu $nfet $unit_w $unit_l 1 NBIAS {VSS pu}]
    lappend row [list xku $nfet $unit_w $unit_l 1 NBIAS {VSS ks}]
    lappend row [list xdt $nfet $unit_w $unit_l 1 NTEMP {VSS NTEMP}]
    lappend row [list unit_dummy_t $nfet $unit_w $unit_l 1 VSS {VSS VSS}]
    lappend row [list xue $nfet $inv_nw $inv_l 1 en_on {pu pbias}]
    lappend row [list xks $nfet $inv_nw $inv_l 1 start {ks pdia}]
    lappend row [list xdis $nfet $switch_w $switch_l 1 enb {VSS VREF_SS}]
    lappend row [list xeni $nfet $inv_nw $inv_l 1 EN {VSS enb}]
    lappend row [list xcei $nfet $inv_nw $inv_l 1 CMP_EN {VSS cmpb}]
    lappend row [list xcbi $nfet $inv_nw $inv_l 1 cmpb {VSS cmp_on}]
    lappend row [list xtn $nfet $pass_w $inv_l 1 cmp_on {NBIAS NBIAS_CMP}]
    lappend row [list xto $nfet $inv_nw $inv_l 1 cmpb {NBIAS_CMP VSS}]
    set below {VSS NBIAS VREF_SS NTEMP enb cmpb cmp_on NBIAS_CMP pu ks pbias pdia}
    set above {NBIAS VSS enb EN CMP_EN cmpb cmp_on NTEMP en_on start}
    set yrow [expr {$inset + 1.7 + 0.9 + ([llength $below] - 1) * $pitch}]
    set unit [rows::row unit $row $x0 $yrow $below $above 0.9 0.9 1]
    set rows [list $unit]

    # Buffer pfets and the pass gate's pfet in an n-well on VIN
    set row [list [list xenp $pfet $inv_pw $inv_l 1 EN {VIN enb}]]
    lappend row [list xcep $pfet $inv_pw $inv_l 1 CMP_EN {VIN cmpb}]
    lappend row [list xcbp $pfet $inv_pw $inv_l 1 cmpb {VIN cmp_on}]
    lappend row [list xtp $pfet $pass_w $inv_l 1 cmpb {NBIAS NBIAS_CMP}]
    lappend row [list xebp $pfet $inv_pw $inv_l 1 enb {VIN en_on}]
    lappend row [list xop $pfet $inv_pw $inv_l 1 en_on {VIN pdia}]
    lappend row [list xob $pfet $inv_pw $inv_l 1 en_on {VIN pbias}]
    set below {VIN enb cmpb cmp_on NBIAS NBIAS_CMP en_on pdia pbias}
    set above {EN CMP_EN cmpb enb en_on}
    set well_gap 0.7
    set below_start [expr {0.31 + $well_gap + 1.0}]
    set above_start [expr {$well_gap + 1.0}]
    set yrow [expr {[lindex $unit 5] + 0.8 + $below_start + ([llength $below] - 1) * $pitch}]
    set pull [rows::row pull $row $x0 $yrow $below $above $below_start $above_start]
    lappend rows $pull
    lassign $pull px1 pyrow px2 pytop
    set well_bottom [expr {$pyrow - 0.31 - $well_gap}]
    set well_right [expr {$px2 + $well_gap}]
    kit nwell [expr {$px1 - $well_gap}] $well_bottom $well_right [expr {$pytop + $well_gap}]
    rows::ring_tie [expr {$well_right - 0.4}] $well_bottom pull/below/VIN

    # Soft-start strips side by side, a dummy on VSS at each side
    set strips [expr {$soft_count + 2}]
    set strip_pitch 0.83
    rows::track res/below/NBIAS NBIAS [expr {[lindex $pull 5] + $pitch}]
    set ybelow [expr {[lindex $pull 5] + 2 * $pitch}]
    rows::track res/below/VSS VSS $ybelow
    lassign [place xrs sky130_fd_pr__res_high_po_0p35 [list l $soft_l nx $strips guard 0] \
        $x0 [expr {$ybelow + 1.5}] sw {rotate 90}] rx1 ry1 rx2 ry2
    set yabove [expr {$ry2 + 1.2}]
    rows::track res/above/VSS VSS $yabove
    rows::track res/above/IBIAS IBIAS [expr {$yabove + $pitch}]
    set centres {}
    for {set i 0} {$i < $strips} {incr i} {
        lappend centres [expr {$ry1 + 0.175 + $i * $strip_pitch}]
    }
    set left [expr {$rx1 + 1.0}]
    set right [expr {$rx2 - 1.0}]

    foreach x [list $left $right] {
        rect m1 [expr {$x - 0.13}] [expr {$ybelow + 0.18}] [expr {$x + 0.13}] [lindex $centres 0]
        via via1 $x $ybelow vertical
        rows::touch res/below/VSS $x
        rect m1 [expr {$x - 0.13}] [lindex $centres end] [expr {$x + 0.13}] [expr {$yabove - 0.18}]
        via via1 $x $yabove vertical
        rows::touch res/above/VSS $x
    }

    # The series strips alternate ends, and VREF and VREF_SS leave on tracks at their strips' height.
    for {set i 2} {$i <= $soft_count} {incr i} {
        set x [expr {$i % 2 ? $left : $right}]
        rect m1 [expr {$x - 0.125}] [expr {[lindex $centres [expr {$i - 1}]] - 0.125}] \
            [expr {$x + 0.125}] [expr {[lindex $centres $i] + 0.125}]
    }
    set first [lindex $centres 1]
    set last [lindex $centres $soft_count]
    set last_x [expr {$soft_count % 2 ? $right : $left}]
    rows::track res/VREF VREF $first
    via via1 $left $first
    rows::touch res/VREF $left
    rows::track res/VREF_SS VREF_SS $last
    via via1 $last_x $last
    rows::touch res/VREF_SS $last_x

    # Pin resistor upright beside the strips, IBIAS on its upper head
    set ri_x [expr {$rx2 + 1.5}]
    lassign [place xri sky130_fd_pr__res_high_po_0p35 [list l $input_l guard 0] \
        $ri_x [expr {($ry1 + $ry2) / 2.0}] c] ix1 iy1 ix2 iy2
    set ri_x [expr {($ix1 + $ix2) / 2.0}]
    set ytrack [rows::track_y res/below/NBIAS]
    rect m1 [expr {$ri_x - 0.13}] [expr {$ytrack + 0.18}] [expr {$ri_x + 0.13}] [expr {$iy1 + 1.08}]
    via via1 $ri_x $ytrack vertical
    rows::touch res/below/NBIAS $ri_x
    set ytrack [rows::track_y res/above/IBIAS]
    rect m1 [expr {$ri_x - 0.13}] [expr {$iy2 - 1.08}] [expr {$ri_x + 0.13}] [expr {$ytrack - 0.18}]
    via via1 $ri_x $ytrack vertical
    rows::touch res/above/IBIAS $ri_x

    set ytop [rows::track_y res/above/IBIAS]
    lassign [temp_rows $x0 $ytop] temp_right ytop
    lappend rows {*}[lrange $temp_right 1 end]

    # Trunks, VSS last so that the capacitor's plates are reached without crossing another trunk
    set right_edge [expr {max($well_right, $ix2, [lindex $temp_right 0])}]
    foreach placed $rows {
        set right_edge [expr {max($right_edge, [lindex $placed 2])}]
    }
    set xt [expr {$right_edge + 1.5}]
    set trunk_x [rows::trunk_columns $xt {enb cmpb cmp_on en_on start ndia pdia pbias stail qs vptat NTEMP NBIAS
        NBIAS_CMP EN CMP_EN IBIAS VREF VIN VREF_SS VSS}]
    set width [expr {[lindex $trunk_x end] + $inset + 0.6}]
    set height [expr {$ytop + 0.9 + $inset}]

    # VREF_SS leaves west beside NBIAS.
    set y [rows::track_y unit/below/VREF_SS]
    rows::touch unit/below/VREF_SS 0.25
    pin VREF_SS m2 0 [expr {$y - 0.15}] 1.0 [expr {$y + 0.15}]

    # NTEMP leaves west beside VREF_SS.
    set y [rows::track_y unit/below/NTEMP]
    rows::touch unit/below/NTEMP 0.25
    pin NTEMP m2 0 [expr {$y - 0.15}] 1.0 [expr {$y + 0.15}]

    set size [rows::finish [lindex $trunk_x 0] {NBIAS_CMP EN CMP_EN IBIAS VREF VIN VSS} unit/below/VSS \
        {NBIAS unit/below/NBIAS} {} $inset $width $height]
    return [concat $size [list [lindex $trunk_x 0]]]
}

# --- temperature-following current: core units, PMOS mirror, steering pair and resistors

# A pfet row in its own n-well on VIN, from the y of the last track below it; returns the row and its well
proc well_row {band units x0 ybase below above} {
    set pitch $rows::track_pitch
    set well_gap 0.7
    set below_start [expr {0.31 + $well_gap + 1.0}]
    set above_start [expr {$well_gap + 1.0}]
    set yrow [expr {$ybase + 0.8 + $below_start + ([llength $below] - 1) * $pitch}]
    set placed [rows::row $band $units $x0 $yrow $below $above $below_start $above_start]
    lassign $placed px1 pyrow px2 pytop
    set well_bottom [expr {$pyrow - 0.31 - $well_gap}]
    set well_right [expr {$px2 + $well_gap}]
    kit nwell [expr {$px1 - $well_gap}] $well_bottom $well_right [expr {$pytop + $well_gap}]
    rows::ring_tie [expr {$well_right - 0.4}] $well_bottom $band/below/VIN
    return [list $placed $well_right]
}

proc temp_rows {x0 ybase} {
    set nfet sky130_fd_pr__nfet_01v8
    set lvt sky130_fd_pr__pfet_01v8_lvt
    set pitch $rows::track_pitch
    set core_w 8
    set core_l 1
    set core_units 8
    set mirror_w 4
    set mirror_l 4
    set tail_w 8
    set tail_l 2
    set pair_w 8
    set pair_l 0.5
    set pair_units 4
    set strip_l 20
    set core_strips 4
    set ptat_strips 10
    set placed {}
    set right 0

    # Core units, XQ1 amid the eight units of XQ2, then the start-up copy and the small nfets
    set row [list [list core_dummy_l $nfet $core_w $core_l 1 VSS {VSS VSS}]]
    for {set i 0} {$i < $core_units} {incr i} {
        if {$i == $core_units / 2} {
            lappend row [list xq1 $nfet $core_w $core_l 1 ndia {VSS ndia}]
        }
        set strips [expr {$i < $core_units / 2 ? {qs pdia} : {pdia qs}}]
        lappend row [list xq2_$i $nfet $core_w $core_l 1 ndia $strips]
    }
    lappend row [list core_dummy_r $nfet $core_w $core_l 1 VSS {VSS VSS}]
    lappend row [list xq3 $nfet $core_w $core_l 1 ndia {VSS start}]
    lappend row [list xsb $nfet 0.5 8 1 NBIAS {VSS NTEMP}]
    lappend row [list xebi $nfet 0.42 0.15 1 enb {VSS en_on}]
    lappend row [list xon $nfet 0.42 0.15 1 enb {VSS ndia}]
    lappend row [list xos $nfet 0.42 0.15 1 enb {VSS start}]
    set below {VSS qs pdia start ndia NTEMP en_on}
    set above {ndia VSS NBIAS enb}
    set yrow [expr {$ybase + $pitch + 1.7 + 0.9 + ([llength $below] - 1) * $pitch}]
    set core [rows::row core $row $x0 $yrow $below $above 0.9 0.9 1]
    lappend placed $core
    set right [expr {max($right, [lindex $core 2])}]

    # PTAT mirror and the pair's tail mirror, each between dummies on VIN
    set row [list [list mirror_dummy_l $lvt $mirror_w $mirror_l 1 VIN {VIN VIN}]]
    lappend row [list xp1 $lvt $mirror_w $mirror_l 1 pdia {VIN ndia}]
    lappend row [list xp2 $lvt $mirror_w $mirror_l 1 pdia {VIN pdia}]
    for {set i 0} {$i < 3} {incr i} {
        lappend row [list xp3_$i $lvt $mirror_w $mirror_l 1 pdia {VIN vptat}]
    }
    lappend row [list mirror_dummy_r $lvt $mirror_w $mirror_l 1 VIN {VIN VIN}]
    lappend row [list tail_dummy_l $lvt $tail_w $tail_l 1 VIN {VIN VIN}]
    lappend row [list xpb $lvt $tail_w $tail_l 1 pbias {VIN pbias}]
    lappend row [list xpt $lvt $tail_w $tail_l 1 pbias {VIN stail}]
    lappend row [list tail_dummy_r $lvt $tail_w $tail_l 1 VIN {VIN VIN}]
    lappend row [list xps $lvt 1 4 1 pbias {VIN start}]
    set below {VIN ndia pdia vptat pbias start stail}
    set above {pdia pbias VIN}
    lassign [well_row mirror $row $x0 [lindex $core 5] $below $above] mirror well_right
    lappend placed $mirror
    set right [expr {max($right, $well_right)}]

    # Steering pair in ABBAABBA between dummies
    set sides [dict create A {xpa vptat stail VSS} B {xpn NBIAS stail NTEMP}]
    set row [rows::interleaved_row pair $lvt $pair_w $pair_l 1 VIN [rows::centroid $pair_units] $sides]
    set below {VIN stail VSS NTEMP}
    set above {vptat NBIAS VIN}
    lassign [well_row pair $row $x0 [lindex $mirror 5] $below $above] pair well_right
    lappend placed $pair
    set right [expr {max($right, $well_right)}]

    # Resistor strips: dummy, XRQ1-3, XRP9 down to XRP1, dummy
    set strips [expr {$core_strips + $ptat_strips + 2}]
    set strip_pitch 0.83
    set ybelow [expr {[lindex $pair 5] + 2 * $pitch}]
    rows::track temp_res/below/VSS VSS $ybelow
    lassign [place xrt sky130_fd_pr__res_high_po_0p35 [list l $strip_l nx $strips guard 0] \
        $x0 [expr {$ybelow + 1.5}] sw {rotate 90}] rx1 ry1 rx2 ry2
    set yabove [expr {$ry2 + 1.2}]
    rows::track temp_res/above/VSS VSS $yabove
    set centres {}
    for {set i 0} {$i < $strips} {incr i} {
        lappend centres [expr {$ry1 + 0.175 + $i * $strip_pitch}]
    }
    set left [expr {$rx1 + 1.0}]
    set right_end [expr {$rx2 - 1.0}]
    foreach x [list $left $right_end] {
        rect m1 [expr {$x - 0.13}] [expr {$ybelow + 0.18}] [expr {$x + 0.13}] [lindex $centres 0]
        via via1 $x $ybelow vertical
        rows::touch temp_res/below/VSS $x
        rect m1 [expr {$x - 0.13}] [lindex $centres end] [expr {$x + 0.13}] [expr {$yabove - 0.18}]
        via via1 $x $yabove vertical
        rows::touch temp_res/above/VSS $x
    }

    # Each chain alternates ends, and the last XRQ strip and the first XRP strip share their VSS end.
    set last_core $core_strips
    set side $right_end
    for {set i 1} {$i < $strips - 2} {incr i} {
        if {$i < $last_core} {
            set side [expr {$i % 2 ? $right_end : $left}]
        } else {
            set side [expr {$side == $left ? $right_end : $left}]
        }
        if {$i == $last_core} {
            set shared $side
        }
        rect m1 [expr {$side - 0.125}] [expr {[lindex $centres $i] - 0.125}] \
            [expr {$side + 0.125}] [expr {[lindex $centres [expr {$i + 1}]] + 0.125}]
    }
    set y [lindex $centres 1]
    rows::track temp_res/qs qs $y
    via via1 $left $y
    rows::touch temp_res/qs $left
    set y [lindex $centres $last_core]
    rows::track temp_res/VSS VSS $y
    via via1 $shared $y
    rows::touch temp_res/VSS $shared
    set last_x [expr {$side == $left ? $right_end : $left}]
    set y [lindex $centres [expr {$strips - 2}]]
    rows::track temp_res/vptat vptat $y
    via via1 $last_x $y
    rows::touch temp_res/vptat $last_x
    set right [expr {max($right, $rx2)}]

    return [list [list $right {*}$placed] $yabove]
}

# --- soft-start capacitor

namespace eval soft {
    variable mim_w 50
    variable mim_l 50
    variable pairs 20
    variable rows 4

    # gaps between columns: a to b over the shared VSS island, b to a over the two middle-plate bands
    variable island_gap 3.6
    variable band_gap 5.2
    variable row_gap 2.0
    variable stack_shift 0.2

    variable strap 2.0
    variable vss_port 2.0
    variable margin 1.0
}

proc soft::stacked_pair {prefix type x y} {
    variable mim_w
    variable mim_l
    variable stack_shift
    stacked_mim_pair $prefix $type $x $y $mim_w $mim_l $stack_shift
}

proc soft::column_centres {x0} {
    variable mim_w
    variable pairs
    variable rows
    variable island_gap
    variable band_gap

    set centres {}
    set x $x0
    for {set column 0} {$column < ($pairs + $rows - 1) / $rows} {incr column} {
        set type [expr {$column % 2 ? "b" : "a"}]
        lappend centres [list $x $type]
        set x [expr {$x + $mim_w + ($type eq "a" ? $island_gap : $band_gap)}]
    }
    return $centres
}

# Middle-plate bands, top plates and the bottom-plate bridges of one column, as in the core. Parent
# paint stays off the cap areas, because Magic merges m3 over mimcap and m4 over mimcap2 into one node.
proc soft::column_straps {x type y0 m4_bottom} {
    variable mim_w
    variable mim_l
    variable rows
    variable row_gap

    set half_w [expr {$mim_w / 2.0}]
    set half_l [expr {$mim_l / 2.0}]
    set y_low [expr {$y0 - $half_l}]
    set y_high [expr {$y0 + ($rows - 1) * ($mim_l + $row_gap) + $half_l}]
    set side [expr {$type eq "a" ? -1 : 1}]

    set band [lsort -real [list [expr {$x + $side * ($half_w + 0.8)}] [expr {$x + $side * ($half_w + 3.0)}]]]
    rect m4 [lindex $band 0] $m4_bottom [lindex $band 1] [expr {$y_high + 0.4}]
    set column [lsort -real [list [expr {$x + $side * ($half_w + 1.8)}] [expr {$x + $side * ($half_w + 3.4)}]]]
    rect m5 [lindex $column 0] [expr {$y_low - 0.4}] [lindex $column 1] [expr {$y_high + 0.4}]

    rect m5 [expr {$x - $half_w + 1.0}] [expr {$y_low + 0.5}] [expr {$x + $half_w - 1.0}] [expr {$y_high - 0.5}]

    if {$type eq "a"} {
        set island_x0 [expr {$x + $half_w + 1.16}]
        set island_x1 [expr {$x + $half_w + 2.44}]
        rect m4 $island_x0 [expr {$y_low + 0.2}] $island_x1 [expr {$y_high - 0.2}]
        rect via4 $island_x0 [expr {$y_low + 0.5}] $island_x1 [expr {$y_high - 0.5}]
        rect m5 [expr {$x + $half_w - 1.0}] [expr {$y_low + 0.5}] [expr {$island_x1 + 0.31}] [expr {$y_high - 0.5}]
    } else {
        rect m5 [expr {$x - $half_w - 2.75}] [expr {$y_low + 0.5}] [expr {$x - $half_w + 1.0}] [expr {$y_high - 0.5}]
    }
}

proc bias_caps {} {
    foreach name [info vars soft::*] {
        variable $name
    }

    part bias_caps

    set half_w [expr {$mim_w / 2.0}]
    set half_l [expr {$mim_l / 2.0}]
    set pitch_y [expr {$mim_l + $row_gap}]

    # array
    set x0 [expr {$margin + $half_w + 3.4}]
    set y0 [expr {$margin + $strap + 1.6 + $half_l + 0.4}]
    set columns [soft::column_centres $x0]
    set column 0
    foreach centre $columns {
        lassign $centre x type
        for {set row 0} {$row < $rows} {incr row} {
            soft::stacked_pair xcs_${column}_$row $type $x [expr {$y0 + $row * $pitch_y}]
        }
        soft::column_straps $x $type $y0 [expr {$margin + $strap}]
        incr column
    }
    set top_row [expr {$y0 + ($rows - 1) * $pitch_y}]
    lassign [lindex $columns 0] first_x
    lassign [lindex $columns end] last_x

    # VSS grid on m3 between the caps
    set vss_bottom [expr {$y0 - $half_l - 0.2}]
    set vss_top [expr {$top_row + $half_l + 0.2}]
    rect m3 [expr {$vss_port / 2.0}] $vss_bottom [expr {$first_x - $half_w - 0.1}] $vss_top
    foreach left [lrange $columns 0 end-1] right [lrange $columns 1 end] {
        rect m3 [expr {[lindex $left 0] + $half_w + 0.1}] $vss_bottom \
            [expr {[lindex $right 0] - $half_w - 0.1}] $vss_top
    }
    for {set row 0} {$row < $rows - 1} {incr row} {
        set y [expr {$y0 + $row * $pitch_y + $half_l}]
        rect m3 [expr {$vss_port / 2.0}] [expr {$y + 0.1}] \
            [expr {$last_x + $half_w + 0.2}] [expr {$y + $row_gap - 0.1}]
    }
    pin VSS m3 0 $vss_bottom $vss_port $vss_top

    # middle plates joined along the bottom
    pin VREF_SS m4 [expr {$first_x - $half_w - 3.0}] $margin [expr {$last_x + $half_w + 0.2}] [expr {$margin + $strap}]

    set width [expr {$last_x + $half_w + 3.4 + $margin}]
    set height [expr {$vss_top + 0.2 + $margin}]
    outline $width $height
    finish_part
    return [list $width $height]
}

# --- top level

proc ldo_bias {} {
    lassign [bias_devices] devices_w devices_h trunk_x
    lassign [bias_caps] caps_w caps_h

    part ldo_bias
    put_part bias_devices 0 0
    put_part bias_caps $devices_w 0

    # VSS trunk east onto the capacitor's m3 plates
    set x [dict get $trunk_x VSS]
    lassign [part_port bias_caps VSS] x1 y1 x2 y2
    rect metal3 [expr {$x - 0.2}] [expr {$y1 + 2.0}] $x2 [expr {$y1 + 4.0}]

    # VREF_SS trunk east on m4 to the first middle-plate band, between two of its tracks
    set x [dict get $trunk_x VREF_SS]
    set y [expr {[rows::track_y res/VREF_SS] - $rows::track_pitch}]
    lassign [part_port bias_caps VREF_SS] x1
    via via3 $x $y 0.6 0.6
    rect metal4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x1 + 2.0}] [expr {$y + 0.5}]

    # ports
    foreach net {NBIAS VREF_SS NTEMP} {
        pin $net metal2 {*}[part_port bias_devices $net]
    }
    foreach net {IBIAS VREF EN CMP_EN NBIAS_CMP VIN VSS} {
        pin $net metal3 {*}[part_port bias_devices $net]
    }

    outline [expr {$devices_w + $caps_w}] [expr {max($devices_h, $caps_h)}]
    finish_part
}

ldo_bias
select top cell
gds write ldo_bias.gds
quit -noprompt
