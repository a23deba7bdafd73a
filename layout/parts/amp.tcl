# Error amplifier and gate drive cores for ldo_core

namespace eval amp {
    variable track_pitch 0.8
    variable unit_gap 0.5
    variable trunk_pitch 1.5
    variable ring_inset 1.3
    variable tracks {}
    variable vias {}
}

# Geometry helpers

proc amp::um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc amp::rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Vias are queued and painted after all wiring, so that no later metal paint
# lands on a finished contact.
proc amp::via {kind x y} {
    variable vias
    lappend vias [list $kind $x $y]
}

proc amp::flush_vias {} {
    variable vias
    foreach item $vias {
        lassign $item kind x y
        switch $kind {
            mcon {
                rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
                rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            }
            via1 {
                rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
                rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
                rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            }
            via2 {
                rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
                rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
                rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
            }
            via3 {
                rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
                rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
                rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
            }
        }
    }
    set vias {}
}

proc amp::bbox {name} {
    select cell $name
    set result {}
    foreach value [box values] {
        lappend result [expr {$value * 0.005}]
    }
    return $result
}

# Place a generated device with its bounding box's lower-left corner at x, y.
proc amp::place {name model x y parameters} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$model $name {*}$parameters
    select cell $name
    move to [um $x] [um $y]
    return [bbox $name]
}

# Tracks

proc amp::reset {} {
    variable tracks
    variable vias
    set tracks {}
    set vias {}
}

proc amp::track {key net y} {
    variable tracks
    if {![dict exists $tracks $key]} {
        dict set tracks $key [dict create net $net y $y xmin 1e9 xmax -1e9]
    }
}

proc amp::touch {key x} {
    variable tracks
    dict with tracks $key {
        set xmin [expr {min($xmin, $x)}]
        set xmax [expr {max($xmax, $x)}]
    }
}

proc amp::track_y {key} {
    variable tracks
    return [dict get $tracks $key y]
}

proc amp::draw_tracks {} {
    variable tracks
    dict for {key track} $tracks {
        dict with track {
            if {$xmax > $xmin} {
                rect m2 [expr {$xmin - 0.25}] [expr {$y - 0.15}] [expr {$xmax + 0.25}] [expr {$y + 0.15}]
            }
        }
    }
}

# A vertical metal3 trunk with a via2 on every track of its net.
proc amp::trunk {net x {ybottom ""}} {
    variable tracks
    set ylow 1e9
    set yhigh -1e9
    dict for {key track} $tracks {
        if {[dict get $track net] ne $net} continue
        set y [dict get $track y]
        touch $key $x
        via via2 $x $y
        set ylow [expr {min($ylow, $y)}]
        set yhigh [expr {max($yhigh, $y)}]
    }
    if {$ybottom ne ""} {
        set ylow $ybottom
    } else {
        set ylow [expr {$ylow - 0.2}]
    }
    rect m3 [expr {$x - 0.2}] $ylow [expr {$x + 0.2}] [expr {$yhigh + 0.2}]
}

# Rows of devices
#
# A unit is {name model w l nf gate strips}; strips lists the net of each
# source/drain strip from left to right. Strips run down on metal1 to the
# tracks below the row, gates run up to the tracks above it.
# Keep units at L 0.15 to nf 1: with more fingers the generator alternates
# their gate contacts between top and bottom, which this row does not wire.

proc amp::row {band units x0 yrow below above {below_start 0.9} {above_start 0.9} {tap 0}} {
    variable track_pitch
    variable unit_gap

    set x $x0
    set placed {}
    set ytop -1e9
    foreach unit $units {
        lassign $unit name model w l nf gate strips

        # Offsets from the generator's bounding box (guard 0, botc 0) to the strip
        # bottom, the first strip centre and the gate pad top. A pfet's box is its n-well.
        if {[string match *pfet* $model]} {
            set yoff 0.31
            set xoff 0.325
            set padoff 0.065
        } else {
            set yoff 0.13
            set xoff 0.145
            set padoff 0.05
        }
        set parameters [list w $w l $l nf $nf guard 0 botc 0]
        lassign [place $name $model $x [expr {$yrow - $yoff}] $parameters] x1 y1 x2 y2
        lappend placed [list $x1 $x2 [expr {$y2 - $padoff}] $xoff $nf $gate $strips]
        set ytop [expr {max($ytop, $y2)}]
        set x [expr {$x2 + $unit_gap}]
    }

    # Substrate taps under and over an nfet row keep every n-diffusion within
    # 15 um of one (LU.2).
    if {$tap} {
        box [um $x0] [um [expr {$yrow - 0.635}]] [um [expr {$x - $unit_gap}]] [um [expr {$yrow - 0.465}]]
        sky130::subconn_draw
        box [um $x0] [um [expr {$ytop + 0.4}]] [um [expr {$x - $unit_gap}]] [um [expr {$ytop + 0.57}]]
        sky130::subconn_draw
    }

    set index 0
    foreach net $below {
        track $band/below/$net $net [expr {$yrow - $below_start - $index * $track_pitch}]
        incr index
    }
    set index 0
    foreach net $above {
        track $band/above/$net $net [expr {$ytop + $above_start + $index * $track_pitch}]
        incr index
    }

    foreach item $placed {
        lassign $item x1 x2 padtop xoff nf gate strips
        set first [expr {$x1 + $xoff}]
        set pitch [expr {($x2 - $xoff - $first) / $nf}]
        set k 0
        foreach net $strips {
            set xs [expr {$first + $k * $pitch}]
            set y [track_y $band/below/$net]
            rect m1 [expr {$xs - 0.115}] [expr {$yrow + 0.05}] [expr {$xs + 0.115}] [expr {$y - 0.18}]
            via via1 $xs $y
            touch $band/below/$net $xs
            incr k
        }
        if {$nf > 1} {
            rect m1 [expr {$first + $pitch / 2}] [expr {$padtop - 0.23}] \
                [expr {$first + $pitch * ($nf - 0.5)}] $padtop
        }
        set xc [expr {($x1 + $x2) / 2}]
        set y [track_y $band/above/$gate]
        rect m1 [expr {$xc - 0.13}] [expr {$padtop - 0.23}] [expr {$xc + 0.13}] [expr {$y + 0.18}]
        via via1 $xc $y
        touch $band/above/$gate $xc
    }
    return [list $x0 $yrow [expr {$x - $unit_gap}] $ytop \
        [expr {$yrow - $below_start - ([llength $below] - 1) * $track_pitch}] \
        [expr {$ytop + $above_start + ([llength $above] - 1) * $track_pitch}]]
}

# Source and drain nets of a unit's strips, sources outside
proc amp::strips {nf source drain} {
    set nets [list $source]
    for {set i 1} {$i <= $nf} {incr i} {
        lappend nets [expr {$i % 2 ? $drain : $source}]
    }
    return $nets
}

# Common-centroid order for a matched pair: AB BA AB BA ...
proc amp::centroid {count} {
    set order {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 2 == 0} {
            lappend order A B
        } else {
            lappend order B A
        }
    }
    return $order
}

# Rings and ports

proc amp::substrate_ring {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::subconn_guard_draw
}

proc amp::well_ring {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::nwell_draw
}

# Tie a ring's bottom side at x to a track.
proc amp::ring_tie {x yring key} {
    set ytrack [track_y $key]
    rect m1 [expr {$x - 0.13}] $yring [expr {$x + 0.13}] $ytrack
    via mcon $x $yring
    via via1 $x $ytrack
    touch $key $x
}

proc amp::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

# FIXED_BBOX is read in lambda (0.01 um), not in internal units; it becomes the
# cell boundary in the GDS and keeps the 1 um margin on the edges without ports.
proc amp::fix_bbox {width height} {
    property FIXED_BBOX "0 0 [expr {round($width / 0.01)}] [expr {round($height / 0.01)}]"
}

# Error amplifier without its C_EA capacitors

proc core_amp {} {
    set pair_w 160
    set pair_l 2
    set pair_finger_w 20
    set pair_nf 2
    set mirror_w 160
    set mirror_l 4
    set mirror_finger_w 20
    set mirror_nf 4
    set unit_w 2
    set unit_l 2
    set tail_units 2
    set track_units 6
    set xtd_w 4
    set xtm_w 8
    set switch_w 8
    set switch_l 0.15
    set park_w 0.42
    set park_l 0.5
    set inv_nw 0.42
    set inv_pw 0.84
    set inv_l 0.15

    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set lvt sky130_fd_pr__pfet_01v8_lvt
    set x0 4.0
    set inset $amp::ring_inset

    load core_amp -force
    amp::reset

    # Bias array
    set units [lrepeat [expr {$xtm_w / $unit_w}] M]
    set flank {}
    foreach {kind count} [list D [expr {$xtd_w / $unit_w}] T $tail_units S $track_units] {
        set flank [concat $flank [lrepeat $count $kind]]
    }
    set side 0
    foreach kind $flank {
        if {$side} {
            lappend units $kind
        } else {
            set units [linsert $units 0 $kind]
        }
        set side [expr {!$side}]
    }
    set row [list [list bias_dummy_l $nfet $unit_w $unit_l 1 VSS {VSS VSS}]]
    set k 0
    foreach kind $units {
        switch $kind {
            M {lappend row [list xtm_$k $nfet $unit_w $unit_l 1 NTRACK {VSS tail_on}]}
            D {lappend row [list xtd_$k $nfet $unit_w $unit_l 1 NTRACK {VSS NTRACK}]}
            T {lappend row [list xt_$k $nfet $unit_w $unit_l 1 NBIAS {VSS tail_on}]}
            S {lappend row [list xs_$k $nfet $unit_w $unit_l 1 NBIAS {VSS NTRACK}]}
        }
        incr k
    }
    lappend row [list bias_dummy_r $nfet $unit_w $unit_l 1 VSS {VSS VSS}]
    set below {VSS NTRACK tail_on}
    set above {NBIAS NTRACK VSS}
    set yrow [expr {$inset + 1.7 + 0.9 + ([llength $below] - 1) * $amp::track_pitch}]
    set bias [amp::row bias $row $x0 $yrow $below $above]

    # Input pair, tail switch and enable buffer nfets
    set finger_count [expr {$pair_w / ($pair_finger_w * $pair_nf)}]
    set row [list [list pair_dummy_l $nfet $pair_finger_w $pair_l 1 VSS {VSS VSS}]]
    set k 0
    foreach side [amp::centroid $finger_count] {
        if {$side eq "A"} {
            lappend row [list xm1_$k $nfet $pair_finger_w $pair_l $pair_nf INP \
                [amp::strips $pair_nf tail mir]]
        } else {
            lappend row [list xm2_$k $nfet $pair_finger_w $pair_l $pair_nf INN \
                [amp::strips $pair_nf tail OUT]]
        }
        incr k
    }
    lappend row [list pair_dummy_r $nfet $pair_finger_w $pair_l 1 VSS {VSS VSS}]
    lappend row [list xsw $nfet $switch_w $switch_l 1 en_on {tail_on tail}]
    lappend row [list xpk $nfet $park_w $park_l 1 enb {NBIAS OUT}]
    lappend row [list xeni $nfet $inv_nw $inv_l 1 EN {VSS enb}]
    lappend row [list xebi $nfet $inv_nw $inv_l 1 enb {VSS en_on}]
    set below {tail mir OUT VSS tail_on NBIAS enb en_on}
    set above {INP INN VSS en_on enb EN}
    set yrow [expr {[lindex $bias 5] + 0.8 + 0.9 + ([llength $below] - 1) * $amp::track_pitch}]
    set pair [amp::row pair $row $x0 $yrow $below $above 0.9 0.9 1]

    # Mirror and enable buffer pfets in one n-well
    set finger_count [expr {$mirror_w / ($mirror_finger_w * $mirror_nf)}]
    set row [list [list mirror_dummy_l $lvt $mirror_finger_w $mirror_l 1 VFILT {VFILT VFILT}]]
    set k 0
    foreach side [amp::centroid $finger_count] {
        if {$side eq "A"} {
            lappend row [list xm3_$k $lvt $mirror_finger_w $mirror_l $mirror_nf mir \
                [amp::strips $mirror_nf VFILT mir]]
        } else {
            lappend row [list xm4_$k $lvt $mirror_finger_w $mirror_l $mirror_nf mir \
                [amp::strips $mirror_nf VFILT OUT]]
        }
        incr k
    }
    lappend row [list mirror_dummy_r $lvt $mirror_finger_w $mirror_l 1 VFILT {VFILT VFILT}]
    lappend row [list xenp $pfet $inv_pw $inv_l 1 EN {VFILT enb}]
    lappend row [list xebp $pfet $inv_pw $inv_l 1 enb {VFILT en_on}]
    set below {VFILT mir OUT enb en_on}
    set above {mir VFILT EN enb}
    set well_gap 0.7
    set below_start [expr {0.31 + $well_gap + 1.0}]
    set above_start [expr {$well_gap + 1.0}]
    set yrow [expr {[lindex $pair 5] + 0.8 + $below_start + ([llength $below] - 1) * $amp::track_pitch}]
    set mirror [amp::row mirror $row $x0 $yrow $below $above $below_start $above_start]
    lassign $mirror mx1 myrow mx2 mytop
    set well_bottom [expr {$myrow - 0.31 - $well_gap}]
    set well_right [expr {$mx2 + $well_gap}]
    amp::well_ring [expr {$mx1 - $well_gap}] $well_bottom $well_right [expr {$mytop + $well_gap}]
    amp::ring_tie [expr {$well_right - 0.4}] $well_bottom mirror/below/VFILT

    # Trunks
    set right 0
    foreach part [list $bias $pair $mirror] {
        set right [expr {max($right, [lindex $part 2])}]
    }
    set xt [expr {max($right, $well_right) + 1.5}]
    set trunk_x {}
    foreach net {tail_on NTRACK NBIAS VSS EN en_on enb mir OUT VFILT} {
        dict set trunk_x $net $xt
        set xt [expr {$xt + $amp::trunk_pitch}]
    }
    set width [expr {$xt + $inset + 0.6}]
    set height [expr {[lindex $mirror 5] + 0.9 + $inset}]

    foreach net {VSS NTRACK NBIAS EN} {
        amp::trunk $net [dict get $trunk_x $net] 0
    }
    foreach net {tail_on en_on enb mir OUT VFILT} {
        amp::trunk $net [dict get $trunk_x $net]
    }

    # Guard ring on VSS
    amp::substrate_ring $inset $inset [expr {$width - $inset}] [expr {$height - $inset}]
    amp::ring_tie [expr {[dict get $trunk_x VSS] + 0.5}] $inset bias/below/VSS

    # Ports
    set y [amp::track_y pair/below/OUT]
    amp::touch pair/below/OUT 0.25
    amp::pin OUT m2 0 [expr {$y - 0.15}] 1.0 [expr {$y + 0.15}]
    foreach {net key} {INP pair/above/INP INN pair/above/INN VFILT mirror/below/VFILT} {
        set y [amp::track_y $key]
        amp::touch $key [expr {$width - 0.25}]
        amp::pin $net m2 [expr {$width - 1.0}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    }
    foreach net {VSS NTRACK NBIAS EN} {
        set x [dict get $trunk_x $net]
        amp::pin $net m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
    }

    amp::draw_tracks
    amp::flush_vias
    amp::fix_bbox $width $height
    return [list $width $height]
}

# Gate drive without the diode XD and the replica XR

proc core_drive {} {
    set limit_units 50
    set limit_rows 2
    set unit_w 2
    set unit_l 2
    set sink_w 16
    set sink_l 4
    set sink_nf 4
    set switch_w 4
    set switch_l 0.15
    set pullup_w 1
    set pullup_l 0.15
    set inv_nw 0.42
    set inv_pw 0.84
    set inv_l 0.15
    set filter_l 100
    set filter_count 3
    set filter_pitch 0.83
    set cap_w 50
    set cap_l 50
    set cap_count 2

    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set x0 4.0
    set inset $amp::ring_inset
    set pitch $amp::track_pitch

    load core_drive -force
    amp::reset

    # Limiter array, with a dummy at each end of every row
    set per_row [expr {$limit_units / $limit_rows}]
    set top [expr {$inset + 1.7 - 0.8}]
    set rows {}
    set k 0
    for {set r 0} {$r < $limit_rows} {incr r} {
        set row [list [list limit_dummy_l$r $nfet $unit_w $unit_l 1 VSS {VSS VSS}]]
        for {set i 0} {$i < $per_row} {incr i} {
            lappend row [list xl_$k $nfet $unit_w $unit_l 1 limit_gate {enable limit}]
            incr k
        }
        lappend row [list limit_dummy_r$r $nfet $unit_w $unit_l 1 VSS {VSS VSS}]
        set below {VSS enable limit}
        set above {limit_gate VSS}
        set yrow [expr {$top + 0.8 + 0.9 + ([llength $below] - 1) * $pitch}]
        set placed [amp::row limit$r $row $x0 $yrow $below $above 0.9 0.9 1]
        lappend rows $placed
        set top [lindex $placed 5]
    }

    # Sink, enable switch and buffer nfets
    set row [list [list xs $nfet [expr {$sink_w / $sink_nf}] $sink_l $sink_nf EA_OUT \
        [amp::strips $sink_nf limit PG]]]
    lappend row [list xe $nfet $switch_w $switch_l 1 en_on {VSS enable}]
    lappend row [list xin1 $nfet $inv_nw $inv_l 1 EN {VSS enb}]
    lappend row [list xin2 $nfet $inv_nw $inv_l 1 enb {VSS en_on}]
    set below {limit PG enable VSS enb en_on}
    set above {EA_OUT en_on EN enb}
    set yrow [expr {$top + 0.8 + 0.9 + ([llength $below] - 1) * $pitch}]
    set sink [amp::row sink $row $x0 $yrow $below $above 0.9 0.9 1]
    lappend rows $sink

    # Buffer and pull-up pfets in an n-well on VIN
    set row [list [list xip1 $pfet $inv_pw $inv_l 1 EN {VIN enb}]]
    lappend row [list xip2 $pfet $inv_pw $inv_l 1 enb {VIN en_on}]
    lappend row [list xu $pfet $pullup_w $pullup_l 1 en_on {VIN PG}]
    set below {VIN enb en_on PG}
    set above {EN enb en_on}
    set well_gap 0.7
    set below_start [expr {0.31 + $well_gap + 1.0}]
    set above_start [expr {$well_gap + 1.0}]
    set yrow [expr {[lindex $sink 5] + 0.8 + $below_start + ([llength $below] - 1) * $pitch}]
    set pull [amp::row pull $row $x0 $yrow $below $above $below_start $above_start]
    lappend rows $pull
    lassign $pull px1 pyrow px2 pytop
    set well_bottom [expr {$pyrow - 0.31 - $well_gap}]
    set well_right [expr {$px2 + $well_gap}]
    amp::well_ring [expr {$px1 - $well_gap}] $well_bottom $well_right [expr {$pytop + $well_gap}]
    amp::ring_tie [expr {$well_right - 0.4}] $well_bottom pull/below/VIN

    # Limit bias filter strips in series
    set ytrack [expr {[lindex $pull 5] + 1.2}]
    amp::track filter/below/NBIAS NBIAS $ytrack
    set y [expr {$ytrack + 1.5}]
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrl l $filter_l nx $filter_count guard 0
    select cell xrl
    rotate 90
    move to [amp::um $x0] [amp::um $y]
    lassign [amp::bbox xrl] rx1 ry1 rx2 ry2
    set centres {}
    for {set i 0} {$i < $filter_count} {incr i} {
        lappend centres [expr {$ry1 + 0.175 + $i * $filter_pitch}]
    }
    set left [expr {$rx1 + 1.0}]
    set right [expr {$rx2 - 1.0}]
    for {set i 1} {$i < $filter_count} {incr i} {
        set x [expr {$i % 2 ? $left : $right}]
        amp::rect m1 [expr {$x - 0.125}] [expr {[lindex $centres [expr {$i - 1}]] - 0.125}] \
            [expr {$x + 0.125}] [expr {[lindex $centres $i] + 0.125}]
    }
    amp::rect m1 [expr {$right - 0.13}] [lindex $centres 0] [expr {$right + 0.13}] [expr {$ytrack + 0.18}]
    amp::via via1 $right $ytrack
    amp::touch filter/below/NBIAS $right

    # Filter capacitor
    # Each unit's top plate drops on a metal4 tab to a metal3 island 1.9 um below
    # the bottom plate, outside the 1.2 um that capm.2b keeps clear of it.
    set vss_y [expr {$ry2 + 1.2}]
    set gate_y [expr {$vss_y + $pitch}]
    amp::track cap/VSS VSS $vss_y
    amp::track cap/limit_gate limit_gate $gate_y
    set free_x [expr {$filter_count % 2 ? $left : $right}]
    amp::rect m1 [expr {$free_x - 0.13}] [lindex $centres end] [expr {$free_x + 0.13}] [expr {$gate_y - 0.18}]
    amp::via via1 $free_x $gate_y
    amp::touch cap/limit_gate $free_x

    set cy [expr {$gate_y + 2.5}]
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcl w $cap_w l $cap_l nx $cap_count ny 1 \
        wmax $cap_w lmax $cap_l
    select cell xcl
    move to [amp::um $x0] [amp::um $cy]
    lassign [amp::bbox xcl] cx1 cy1 cx2 cy2
    # The generator leaves 1.2 um between the units' bottom plates.
    set unit_pitch [expr {($cx2 - $cx1 + 1.2) / $cap_count}]
    for {set i 0} {$i < $cap_count} {incr i} {
        set ux [expr {$cx1 + $i * $unit_pitch}]
        set tab_x [expr {$ux + $unit_pitch / 2}]
        set tab_y [expr {$cy1 - 1.9}]
        amp::rect m4 [expr {$tab_x - 0.5}] [expr {$tab_y - 0.165}] [expr {$tab_x + 0.5}] [expr {$cy1 + 1.0}]
        amp::via via3 $tab_x $tab_y
        amp::rect m3 [expr {$tab_x - 0.2}] [expr {$gate_y - 0.2}] [expr {$tab_x + 0.2}] $tab_y
        amp::via via2 $tab_x $gate_y
        amp::touch cap/limit_gate $tab_x
        set plate_x [expr {$ux + 5.0}]
        amp::rect m3 [expr {$plate_x - 0.2}] [expr {$vss_y - 0.2}] [expr {$plate_x + 0.2}] [expr {$cy1 + 0.5}]
        amp::via via2 $plate_x $vss_y
        amp::touch cap/VSS $plate_x
    }

    # Trunks
    set right_edge 0
    foreach part $rows {
        set right_edge [expr {max($right_edge, [lindex $part 2])}]
    }
    set xt [expr {max($right_edge, $well_right) + 1.5}]
    set trunk_x {}
    foreach net {PG VSS EN enable limit limit_gate en_on enb} {
        dict set trunk_x $net $xt
        set xt [expr {$xt + $amp::trunk_pitch}]
    }
    set width [expr {max($xt, $cx2) + $inset + 0.6}]
    set height [expr {$cy2 + 1.0 + $inset}]

    foreach net {PG VSS EN} {
        amp::trunk $net [dict get $trunk_x $net] 0
    }
    foreach net {enable limit limit_gate en_on enb} {
        amp::trunk $net [dict get $trunk_x $net]
    }

    # Guard ring on VSS
    amp::substrate_ring $inset $inset [expr {$width - $inset}] [expr {$height - $inset}]
    amp::ring_tie [expr {[dict get $trunk_x VSS] + 0.5}] $inset limit0/below/VSS

    # Ports
    set y [amp::track_y sink/above/EA_OUT]
    amp::touch sink/above/EA_OUT 0.25
    amp::pin EA_OUT m2 0 [expr {$y - 0.15}] 1.0 [expr {$y + 0.15}]
    foreach {net key} {VIN pull/below/VIN NBIAS filter/below/NBIAS} {
        set y [amp::track_y $key]
        amp::touch $key [expr {$width - 0.25}]
        amp::pin $net m2 [expr {$width - 1.0}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    }
    foreach net {PG VSS EN} {
        set x [dict get $trunk_x $net]
        amp::pin $net m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
    }

    amp::draw_tracks
    amp::flush_vias
    amp::fix_bbox $width $height
    return [list $width $height]
}
