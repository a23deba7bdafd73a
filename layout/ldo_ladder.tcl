# ldo_ladder layout: the feedback string, its 32 tap selectors and the feed-forward capacitor
# make layout runs it in build/layout, where it writes ldo_ladder.gds

# The bottom of the string returns to the VSS pin on its own strap, apart from the rows' VSS.

source [file join [file dirname [file normalize [info script]]] geometry.tcl]

namespace eval ladder {
    variable codes 32

    # devices, as tools/gen_ladder.py sizes them
    variable nfet sky130_fd_pr__nfet_01v8
    variable pfet sky130_fd_pr__pfet_01v8
    variable nfet_lvt sky130_fd_pr__nfet_01v8_lvt
    variable pfet_lvt sky130_fd_pr__pfet_01v8_lvt
    variable inv_nw 0.42
    variable inv_pw 0.84
    variable inv_l 0.15
    variable gate_nw 4
    variable gate_pw 8
    variable gate_l 0.35
    variable segment_l 0.62
    variable bottom_l 27.6
    variable bottom_pieces 4
    variable top_l 13.41
    variable top_pieces 3
    variable ff_units 10
    variable ff_w 30

    # The generator's pieces: res_high_po_5p73 is 5.73 um wide with a 2.08 um head at each end, and a
    # row of them (nx) steps 6.21 um; res_high_po_0p35 rows step 0.83 um. Head metal1 lies 0.06 to
    # 2.105 um inside each end of a 5p73 piece and 0.03 to 2.135 um inside each end of a 0p35 piece.
    variable segment_w 5.73
    variable segment_pitch 6.21
    variable segment_head 2.08
    variable narrow_pitch 0.83
    variable narrow_head 2.08

    # MIM unit of the generator: metal3 plate 31.86 by 30.4 um from the unit's corner, capacitor layer 0.2 um
    # inside it, top-plate metal4 0.395 to 30.005 um, units stepping 33.06 um; the bottom plate's metal4
    # contact column stands 31.36 to 31.84 um from the corner.
    variable mim_plate 31.86
    variable mim_height 30.4
    variable mim_pitch 33.06

    # floorplan
    variable inset 1.3
    variable column_w [expr {2 * 6.21}]
    variable unit_x0 0.6
    # trunks in a column, from its west edge (the gap before its code node's piece): code node, half-step
    # node, select line, select buffer's two outputs, and the gates' common node m
    variable trunk_local {tc 0.0 th 6.21 sel 7.3 selb 8.3 sel_on 9.3 m 10.3}
    variable well_tie_local 11.3
    # west end: strap and trunks, then the half-step buffers and their trunks
    variable string_vss_x 2.5
    variable vss_x 4.0
    variable fb_x 5.5
    variable vin_x 7.0
    variable half_x0 8.0
    variable half_trunks {HALF 11.5 halfb 12.5 half_on 13.5}
    variable bottom_x 7.0
    variable string_x 19.5
    variable section_gap 1.5
    variable well_gap 0.7
    variable string_gap 2.0
    variable cap_gap 2.5
    variable strap_w 3.0
}

# --- string

# Sections of res_high_po_0p35 pieces standing north-south, as one generator row with a dummy at each
# end. joins lists {piece side net} for each junction of a piece with the next one east, side s or n.
# Returns the pieces' centres and the y of their south and north head middles.
proc ladder::narrow_row {name l count x y joins} {
    variable narrow_pitch
    variable narrow_head
    set pieces [expr {$count + 2}]
    lassign [place $name sky130_fd_pr__res_high_po_0p35 [list l $l nx $pieces guard 0] $x $y] x1 y1 x2 y2
    set centres {}
    for {set i 0} {$i < $pieces} {incr i} {
        lappend centres [expr {$x1 + 0.175 + $i * $narrow_pitch}]
    }
    set south [expr {$y1 + 1.08}]
    set north [expr {$y2 - 1.08}]
    foreach join $joins {
        lassign $join i side
        set yc [expr {$side eq "s" ? $south : $north}]
        rect m1 [expr {[lindex $centres $i] - 0.125}] [expr {$yc - 0.9}] \
            [expr {[lindex $centres [expr {$i + 1}]] + 0.125}] [expr {$yc + 0.9}]
    }
    # each dummy's two heads joined over its own body, so that it is shorted on the net of its neighbour
    foreach i [list 0 [expr {$pieces - 1}]] {
        set xc [lindex $centres $i]
        rect m1 [expr {$xc - 0.125}] [expr {$south - 0.9}] [expr {$xc + 0.125}] [expr {$north + 0.9}]
    }
    return [list $centres $south $north]
}

# The tapped row: 63 res_high_po_5p73 pieces between two dummies. Piece n joins t(n) and t(n+1); odd
# nodes (half steps) join two pieces on the south side, even nodes (codes) on the north side, so every
# gap between pieces carries one junction. Each dummy is joined to the end node beside it.
proc ladder::tapped_row {y} {
    variable codes
    variable segment_l
    variable segment_pitch
    variable segment_w
    variable string_x
    set pieces [expr {2 * $codes - 1}]
    place xrs sky130_fd_pr__res_high_po_5p73 [list l $segment_l nx [expr {$pieces + 2}] guard 0] \
        [expr {$string_x - $segment_pitch}] $y
    set top [expr {$y + $segment_l + 2 * $ladder::segment_head}]
    for {set n 0} {$n <= $pieces} {incr n} {
        set xg [expr {$string_x + $n * $segment_pitch - 0.24}]
        if {$n % 2} {
            rect m1 [expr {$xg - 0.35}] [expr {$y + 0.06}] [expr {$xg + 0.35}] [expr {$y + 2.105}]
        } else {
            rect m1 [expr {$xg - 0.35}] [expr {$top - 2.105}] [expr {$xg + 0.35}] [expr {$top - 0.06}]
        }
    }
    foreach n [list -1 $pieces] {
        set xc [expr {$string_x + $n * $segment_pitch + $segment_w / 2.0}]
        rect m1 [expr {$xc - 0.5}] [expr {$y + 0.06}] [expr {$xc + 0.5}] [expr {$top - 0.06}]
    }
    return $top
}

# --- rows of devices, one column a code

# x of a code's column: code 31 taps t0 at the west end, code 0 taps t62 at the east end
proc ladder::column_x {k} {
    variable codes
    variable string_x
    variable column_w
    return [expr {$string_x - 0.24 + ($codes - 1 - $k) * $column_w}]
}

proc ladder::trunk_x {k kind} {
    return [expr {[column_x $k] + [dict get $ladder::trunk_local $kind]}]
}

proc ladder::nfet_units {k} {
    foreach name [info vars ::ladder::*] {
        variable $name
    }
    set tc t[expr {2 * ($codes - 1 - $k)}]
    set th t[expr {2 * ($codes - 1 - $k) + 1}]
    return [list \
        [list n${k}_a $nfet $inv_nw $inv_l 1 SEL$k [list VSS selb$k]] \
        [list n${k}_b $nfet $inv_nw $inv_l 1 selb$k [list VSS sel_on$k]] \
        [list n${k}_s $nfet_lvt $gate_nw $gate_l 1 sel_on$k [list FB m$k]] \
        [list n${k}_c $nfet_lvt $gate_nw $gate_l 1 halfb [list $tc m$k]] \
        [list n${k}_h $nfet_lvt $gate_nw $gate_l 1 half_on [list $th m$k]]]
}

proc ladder::pfet_units {k} {
    foreach name [info vars ::ladder::*] {
        variable $name
    }
    set tc t[expr {2 * ($codes - 1 - $k)}]
    set th t[expr {2 * ($codes - 1 - $k) + 1}]
    return [list \
        [list p${k}_a $pfet $inv_pw $inv_l 1 SEL$k [list VIN selb$k]] \
        [list p${k}_b $pfet $inv_pw $inv_l 1 selb$k [list VIN sel_on$k]] \
        [list p${k}_s $pfet_lvt $gate_pw $gate_l 1 selb$k [list FB m$k]] \
        [list p${k}_c $pfet_lvt $gate_pw $gate_l 1 half_on [list $tc m$k]] \
        [list p${k}_h $pfet_lvt $gate_pw $gate_l 1 halfb [list $th m$k]]]
}

proc ladder::nfet_tracks {k} {
    set tc t[expr {2 * ($ladder::codes - 1 - $k)}]
    set th t[expr {2 * ($ladder::codes - 1 - $k) + 1}]
    return [list [list VSS selb$k sel_on$k m$k $tc $th FB] [list SEL$k selb$k sel_on$k halfb half_on]]
}

proc ladder::pfet_tracks {k} {
    set tc t[expr {2 * ($ladder::codes - 1 - $k)}]
    set th t[expr {2 * ($ladder::codes - 1 - $k) + 1}]
    return [list [list VIN selb$k sel_on$k m$k $tc $th FB] [list SEL$k selb$k half_on halfb]]
}

# --- cell

proc ldo_ladder {} {
    foreach name [info vars ::ladder::*] {
        variable $name
    }
    set pitch $rows::track_pitch
    set pin_y 0.5

    part ldo_ladder
    rows::reset

    # nfet row: select buffers' nfets and the gates' nfets, substrate taps over and under each column
    set first [expr {$codes - 1}]
    lassign [ladder::nfet_tracks $first] below above
    set yn [expr {$inset + 1.7 + 0.9 + ([llength $below] - 1) * $pitch}]
    for {set k $first} {$k >= 0} {incr k -1} {
        lassign [ladder::nfet_tracks $k] below above
        set placed [rows::row n [ladder::nfet_units $k] [expr {[ladder::column_x $k] + $unit_x0}] $yn \
            $below $above 0.9 0.9 1]
        if {$k == $first} {
            set nrow $placed
        }
    }

    # pfet row in one n-well on VIN
    set below_start [expr {0.31 + $well_gap + 1.0}]
    set above_start [expr {$well_gap + 1.0}]
    lassign [ladder::pfet_tracks $first] below above
    set yp [expr {[lindex $nrow 5] + 0.8 + $below_start + ([llength $below] - 1) * $pitch}]
    for {set k $first} {$k >= 0} {incr k -1} {
        lassign [ladder::pfet_tracks $k] below above
        set placed [rows::row p [ladder::pfet_units $k] [expr {[ladder::column_x $k] + $unit_x0}] $yp \
            $below $above $below_start $above_start]
        if {$k == $first} {
            set prow $placed
        }
        set prow_east [lindex $placed 2]
    }

    # half-step buffers at the west end, on the rows' own tracks
    set units [list [list hb_n $nfet $inv_nw $inv_l 1 HALF {VSS halfb}] \
        [list hh_n $nfet $inv_nw $inv_l 1 halfb {VSS half_on}]]
    rows::row n $units $half_x0 $yn {VSS halfb half_on} {HALF} 0.9 0.9 1
    set units [list [list hb_p $pfet $inv_pw $inv_l 1 HALF {VIN halfb}] \
        [list hh_p $pfet $inv_pw $inv_l 1 halfb {VIN half_on}]]
    rows::row p $units $half_x0 $yp {VIN halfb half_on} {HALF} $below_start $above_start

    # n-well over the pfet row, tied to VIN in every column
    lassign $prow px1 pyrow px2 pytop
    set well_bottom [expr {$pyrow - 0.31 - $well_gap}]
    set well_top [expr {$pytop + $well_gap}]
    set well_west [expr {$half_x0 - $well_gap}]
    set well_east [expr {max($prow_east, [ladder::column_x 0] + $well_tie_local + 0.5) + $well_gap}]
    kit nwell $well_west $well_bottom $well_east $well_top
    rows::ring_tie [expr {$half_x0 + 3.2}] $well_bottom p/below/VIN
    for {set k 0} {$k < $codes} {incr k} {
        rows::ring_tie [expr {[ladder::column_x $k] + $well_tie_local}] $well_bottom p/below/VIN
    }

    # string
    set ys [expr {[lindex $prow 5] + $string_gap}]
    set string_top [ladder::tapped_row $ys]
    set pieces [expr {2 * $codes - 1}]

    # bottom section west of the tapped row, its south heads beside the code nodes' heads:
    # VSS, RB1, b1, RB2, b2, RB3, b3, RB4, t0
    set bottom_y [expr {$string_top - 2.16}]
    lassign [ladder::narrow_row xrb $bottom_l $bottom_pieces $bottom_x $bottom_y \
        {{0 s} {1 n} {2 s} {3 n} {4 s}}] bottom_centres bottom_south bottom_north
    # t0: the bottom section's last south head to the west dummy's and piece 0's north heads
    set t0_y [expr {$string_top - 1.08}]
    rect m1 [lindex $bottom_centres end] [expr {$t0_y - 0.9}] [expr {$string_x - 0.3}] [expr {$t0_y + 0.9}]

    # top section east of the tapped row, south heads beside the half-step heads:
    # t63, RT1, u1, RT2, u2, RT3, VOUT
    set top_x [expr {$string_x + ($pieces + 1) * $segment_pitch - 0.48 + $section_gap}]
    lassign [ladder::narrow_row xrt $top_l $top_pieces $top_x $ys {{0 s} {1 n} {2 s} {3 n}}] \
        top_centres top_south top_north
    set t63_y [expr {$ys + 1.08}]
    set east_dummy [expr {$string_x + $pieces * $segment_pitch + $segment_w / 2.0}]
    rect m1 $east_dummy [expr {$t63_y - 0.9}] [lindex $top_centres 0] [expr {$t63_y + 0.9}]

    # Column trunks. The code node's trunk runs over the gap before its piece to the north junction, the
    # half step's over the next gap to the south junction; both end at the string's north edge, so that
    # every gap of the row carries the same metal3.
    for {set k 0} {$k < $codes} {incr k} {
        set j [expr {$codes - 1 - $k}]
        set tc t[expr {2 * $j}]
        set th t[expr {2 * $j + 1}]
        set x [ladder::trunk_x $k tc]
        rows::trunk $tc $x
        rect m3 [expr {$x - 0.2}] [rows::track_y p/below/$tc] [expr {$x + 0.2}] [expr {$string_top - 0.06}]
        via via1 $x [expr {$string_top - 1.08}]
        via via2 $x [expr {$string_top - 1.08}]
        set x [ladder::trunk_x $k th]
        rows::trunk $th $x
        rect m3 [expr {$x - 0.2}] [rows::track_y p/below/$th] [expr {$x + 0.2}] [expr {$string_top - 0.06}]
        via via1 $x [expr {$ys + 1.08}]
        via via2 $x [expr {$ys + 1.08}]
        set x [ladder::trunk_x $k sel]
        rows::trunk SEL$k $x $pin_y
        pin SEL$k m2 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1.0
        rows::trunk selb$k [ladder::trunk_x $k selb]
        rows::trunk sel_on$k [ladder::trunk_x $k sel_on]
        rows::trunk m$k [ladder::trunk_x $k m]
    }

    # west trunks: the half-step lines, and VIN from the south edge
    dict for {net x} $half_trunks {
        if {$net eq "HALF"} {
            rows::trunk $net $x $pin_y
        } else {
            rows::trunk $net $x
        }
    }
    rows::trunk VIN $vin_x 0

    # capacitor row over the tapped row, its last unit's plate margin over the t63 trunk
    set t63_x [ladder::trunk_x 0 th]
    set cap_y [expr {$string_top + $cap_gap}]
    set cap_x [expr {$t63_x - ($mim_plate - 1.06) - ($ff_units - 1) * $mim_pitch}]
    place xcff sky130_fd_pr__cap_mim_m3_1 [list w $ff_w l $ff_w nx $ff_units ny 1 wmax $ff_w lmax $ff_w] \
        $cap_x $cap_y
    set cap_top [expr {$cap_y + $mim_height}]
    # bottom plates joined across the gaps between units, and to t63
    for {set u 0} {$u < $ff_units - 1} {incr u} {
        set gx [expr {$cap_x + $u * $mim_pitch + $mim_plate}]
        rect m3 [expr {$gx - 0.1}] [expr {$cap_y + 0.2}] [expr {$gx + $mim_pitch - $mim_plate + 0.1}] \
            [expr {$cap_top - 0.2}]
    }
    rect m3 [expr {$t63_x - 0.2}] [expr {$string_top - 0.5}] [expr {$t63_x + 0.2}] [expr {$cap_y + 1.0}]

    # VOUT: top-plate tabs up to the strap along the north edge, which runs east to the top section
    set strap_y1 [expr {$cap_top + 1.0}]
    set strap_y2 [expr {$strap_y1 + $strap_w}]
    set height [expr {$strap_y2 + 0.6 + $inset}]
    set vout_x [expr {([lindex $top_centres 3] + [lindex $top_centres 4]) / 2.0}]
    set width [expr {[lindex $top_centres end] + 3.0 + $inset}]
    for {set u 0} {$u < $ff_units} {incr u} {
        set tx [expr {$cap_x + $u * $mim_pitch + 15.2}]
        rect m4 [expr {$tx - 0.5}] [expr {$cap_top - 1.0}] [expr {$tx + 0.5}] $strap_y1
    }
    set vout_y [expr {$top_north}]
    via via1 $vout_x $vout_y
    via via2 $vout_x $vout_y
    via via3 $vout_x $vout_y
    rect m3 [expr {$vout_x - 0.35}] [expr {$vout_y - 0.35}] [expr {$vout_x + 0.35}] [expr {$vout_y + 0.35}]
    rect m4 [expr {$vout_x - 0.5}] [expr {$vout_y - 0.3}] [expr {$vout_x + 0.5}] $strap_y2
    pin VOUT m4 [expr {$cap_x + 14.7}] $strap_y1 [expr {$vout_x + 0.5}] $height

    # VSS: the string's own strap from the bottom section's VSS junction, and the rows' trunk, meet at the pin
    set vss_y $bottom_south
    set vss_join [expr {([lindex $bottom_centres 0] + [lindex $bottom_centres 1]) / 2.0}]
    via via1 $vss_join $vss_y
    rect m2 [expr {$string_vss_x - 0.5}] [expr {$vss_y - 0.3}] [expr {$vss_join + 0.2}] [expr {$vss_y + 0.3}]
    via via2 $string_vss_x $vss_y
    rect m3 [expr {$string_vss_x - 0.5}] [expr {$vss_y - 0.5}] [expr {$string_vss_x + 0.5}] $height
    rows::trunk VSS $vss_x
    rect m3 [expr {$vss_x - 0.2}] [rows::track_y n/below/VSS] [expr {$vss_x + 0.2}] $height
    pin VSS m3 [expr {$string_vss_x - 0.5}] [expr {$height - 1.0}] [expr {$vss_x + 0.2}] $height

    # FB up the west side
    rows::trunk FB $fb_x
    rect m3 [expr {$fb_x - 0.2}] [rows::track_y n/below/FB] [expr {$fb_x + 0.2}] $height
    pin FB m3 [expr {$fb_x - 0.2}] [expr {$height - 1.0}] [expr {$fb_x + 0.2}] $height

    # guard ring on VSS, tied to the rows' VSS track
    kit subconn_guard $inset $inset [expr {$width - $inset}] [expr {$height - $inset}]
    rows::ring_tie 3.3 $inset n/below/VSS

    # South edge, west to east: VIN on its metal3 trunk, then HALF and SEL31 .. SEL0 in a row on metal2, where
    # the trim logic's pins leave its north edge (sky130hd puts the pins of a horizontal edge on metal2). Each
    # of these pins joins its metal3 trunk through a via2.
    pin VIN m3 [expr {$vin_x - 0.2}] 0 [expr {$vin_x + 0.2}] 1.0
    set x [dict get $half_trunks HALF]
    pin HALF m2 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1.0
    via via2 $x $pin_y
    for {set k 0} {$k < $codes} {incr k} {
        via via2 [ladder::trunk_x $k sel] $pin_y
    }

    rows::draw_tracks
    outline $width $height
    finish_part
    puts "ldo_ladder: $width x $height um"
}

ldo_ladder
select top cell
gds write ldo_ladder.gds
quit -noprompt
