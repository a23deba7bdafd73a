# Geometry helpers shared by the layout scripts: boxes, contacts, generator cells, parts and their
# ports, and rows of devices wired on tracks

# --- boxes, contacts and parts

set part ""
set ports {}
set origins {}
set vias {}

proc on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc um {value} {
    return [format %.3fum [on_grid $value]]
}

proc set_box {x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

# one of the kit's draw procedures (nwell, subconn, subconn_guard) over a box
proc kit {kind x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    sky130::${kind}_draw
}

proc middle {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Ports are recorded with their boxes, so that the top level can wire to a placed part.
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
    dict set ::ports $::part $name [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# contacts

# Each kind has its smallest cut and the growth of its two metals past the cut in x and y, as
# the kit's draw procedures paint them. A cut on a vertical wire takes the growth turned.
set contact_rules {
    mcon {0.17 {m1 0.06 0.03}}
    via1 {0.26 {m1 0.05 0 m2 0 0.05}}
    via2 {0.28 {m2 0 0.05 m3 0.05 0.025}}
    via3 {0.32 {m3 0.05 0 m4 0.005 0.005}}
}

# A contact centred on (x, y), of the smallest cut unless a width and height are given, with
# "vertical" last for the turned growth
proc via {kind x y args} {
    set vertical [expr {[lindex $args end] eq "vertical"}]
    if {$vertical} {
        set args [lrange $args 0 end-1]
    }
    set size [lindex [dict get $::contact_rules $kind] 0]
    lassign [concat $args $size $size] width height
    set x [on_grid $x]
    set y [on_grid $y]
    via_box $kind [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}] $vertical
}

# Contacts are queued and painted when the part is finished, so that no later metal paint
# lands on a finished contact.
proc via_box {kind x1 y1 x2 y2 {vertical 0}} {
    lappend ::vias [list $kind $x1 $y1 $x2 $y2 $vertical]
}

proc flush_vias {} {
    foreach item $::vias {
        lassign $item kind x1 y1 x2 y2 vertical
        if {$kind eq "mcon" && $x2 - $x1 < $y2 - $y1} {
            set vertical 1
        }
        rect $kind $x1 $y1 $x2 $y2
        foreach {layer grow_x grow_y} [lindex [dict get $::contact_rules $kind] 1] {
            if {$vertical} {
                lassign [list $grow_y $grow_x] grow_x grow_y
            }
            rect $layer [expr {$x1 - $grow_x}] [expr {$y1 - $grow_y}] [expr {$x2 + $grow_x}] [expr {$y2 + $grow_y}]
        }
    }
    set ::vias {}
}

# devices and parts

proc bbox {name} {
    select cell $name
    set scale [magic::i2u 1]
    return [lmap value [box values] {expr {$value * $scale}}]
}

# A generator cell, turned first if asked (rotate 90, sideways), with the anchor of its box
# (sw, w, e or c) moved to (x, y); returns the placed box in um. Magic refuses a generator
# cell made exactly on an identical one, so each device leaves the origin before the next.
proc place {name device parameters x y {anchor sw} {turn ""}} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}$parameters
    select cell $name
    if {$turn ne ""} {
        {*}$turn
    }
    lassign [bbox $name] x1 y1 x2 y2
    lassign [dict get {sw {0 0} w {0 0.5} e {1 0.5} c {0.5 0.5}} $anchor] fx fy
    move to [um [expr {$x - $fx * ($x2 - $x1)}]] [um [expr {$y - $fy * ($y2 - $y1)}]]
    set placed [bbox $name]
    select clear
    return $placed
}

proc part {name} {
    load $name -force
    box 0um 0um 0um 0um
    set ::part $name
    set ::vias {}
}

proc finish_part {} {
    flush_vias
    select clear
    box 0um 0um 0um 0um
}

# FIXED_BBOX becomes the cell boundary in the GDS. It is read in the current units, lambda (0.01 um)
# by default, and "snap internal" switches the units as well, so no part changes the snap.
proc outline {width height} {
    property FIXED_BBOX "0 0 [expr {round($width / 0.01)}] [expr {round($height / 0.01)}]"
}

# A placed part's port as its box in the top cell
proc part_port {cell name} {
    lassign [dict get $::origins $cell] dx dy
    lassign [dict get $::ports $cell $name] x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc put_part {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    dict set ::origins $cell [list $x $y]
}

# One stacked MIM pair (cap_mim_m3_1 under cap_mim_m3_2) of w by l um centred on (x, y). Column type a
# has the m3_2 contact column on the left and the m3_1 bottom-plate column on the right; type b is its
# mirror image. The upper cap sits shift um towards its contact column, which keeps the lower cap's
# plate column 1.34 um clear of cap2m (Magic cap2m.11) while cap2m still covers the lower cap's contact.
proc stacked_mim_pair {prefix type x y w l {shift 0.2}} {
    set size [list w $w l $l]

    # the generators clip w and l at 30 um unless their limits are raised
    if {$w > 30 || $l > 30} {
        lappend size wmax $w lmax $l
    }
    set half_w [expr {$w / 2.0}]
    set lower [list ${prefix}_lower sky130_fd_pr__cap_mim_m3_1 $size]
    set upper [list ${prefix}_upper sky130_fd_pr__cap_mim_m3_2 $size]
    if {$type eq "a"} {
        place {*}$lower [expr {$x - $half_w - 0.2}] $y w
        place {*}$upper [expr {$x + $half_w - $shift + 0.4}] $y e sideways
    } else {
        place {*}$lower [expr {$x + $half_w + 0.2}] $y e sideways
        place {*}$upper [expr {$x - $half_w + $shift - 0.4}] $y w
    }
}

# --- rows of devices on tracks

namespace eval rows {
    variable track_pitch 0.8
    variable unit_gap 0.5
    variable trunk_pitch 1.5
    variable ring_inset 1.3
    variable tracks {}
}

# Tracks

proc rows::reset {} {
    variable tracks
    set tracks {}
}

proc rows::track {key net y} {
    variable tracks
    if {![dict exists $tracks $key]} {
        dict set tracks $key [dict create net $net y $y xmin 1e9 xmax -1e9]
    }
}

proc rows::touch {key x} {
    variable tracks
    dict with tracks $key {
        set xmin [expr {min($xmin, $x)}]
        set xmax [expr {max($xmax, $x)}]
    }
}

proc rows::track_y {key} {
    variable tracks
    return [dict get $tracks $key y]
}

proc rows::draw_tracks {} {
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
proc rows::trunk {net x {ybottom ""}} {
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
# tracks below the row, gates run up to the tracks above it. below and above
# list the tracks from the row outwards; an entry of two nets puts both on one
# track level, for two nets whose strips or gates lie on opposite sides.
# Keep units at L 0.15 to nf 1: with more fingers the generator alternates
# their gate contacts between top and bottom, which this row does not wire.

proc rows::row {band units x0 yrow below above {below_start 0.9} {above_start 0.9} {tap 0}} {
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
        lassign [place $name $model $parameters $x [expr {$yrow - $yoff}]] x1 y1 x2 y2
        lappend placed [list $x1 $x2 [expr {$y2 - $padoff}] $xoff $nf $gate $strips]
        set ytop [expr {max($ytop, $y2)}]
        set x [expr {$x2 + $unit_gap}]
    }

    # Substrate taps under and over an nfet row keep every n-diffusion within
    # 15 um of one (LU.2).
    if {$tap} {
        kit subconn $x0 [expr {$yrow - 0.635}] [expr {$x - $unit_gap}] [expr {$yrow - 0.465}]
        kit subconn $x0 [expr {$ytop + 0.4}] [expr {$x - $unit_gap}] [expr {$ytop + 0.57}]
    }

    set index 0
    foreach level $below {
        foreach net $level {
            track $band/below/$net $net [expr {$yrow - $below_start - $index * $track_pitch}]
        }
        incr index
    }
    set index 0
    foreach level $above {
        foreach net $level {
            track $band/above/$net $net [expr {$ytop + $above_start + $index * $track_pitch}]
        }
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
            via via1 $xs $y vertical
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
        via via1 $xc $y vertical
        touch $band/above/$gate $xc
    }
    return [list $x0 $yrow [expr {$x - $unit_gap}] $ytop \
        [expr {$yrow - $below_start - ([llength $below] - 1) * $track_pitch}] \
        [expr {$ytop + $above_start + ([llength $above] - 1) * $track_pitch}]]
}

# Source and drain nets of a unit's strips, sources outside
proc rows::strips {nf source drain} {
    set nets [list $source]
    for {set i 1} {$i <= $nf} {incr i} {
        lappend nets [expr {$i % 2 ? $drain : $source}]
    }
    return $nets
}

# Common-centroid order for a matched pair: AB BA AB BA ...
proc rows::centroid {count} {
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

# Trunk columns from x, one a net: {net x ...} and the x after the last
proc rows::trunk_columns {x nets} {
    set trunk_x {}
    foreach net $nets {
        dict set trunk_x $net $x
        set x [expr {$x + $rows::trunk_pitch}]
    }
    return [list $trunk_x $x]
}

# Trunks, VSS ring and ports of a finished cell. South trunks run to the bottom edge and end in
# m3 ports; the west port and the east ports are m2 on their tracks.
proc rows::finish {trunk_x south ring_key west east inset width height} {
    dict for {net x} $trunk_x {
        if {$net in $south} {
            rows::trunk $net $x 0
        } else {
            rows::trunk $net $x
        }
    }

    # Guard ring on VSS
    kit subconn_guard $inset $inset [expr {$width - $inset}] [expr {$height - $inset}]
    rows::ring_tie [expr {[dict get $trunk_x VSS] + 0.5}] $inset $ring_key

    # Ports
    lassign $west net key
    set y [rows::track_y $key]
    rows::touch $key 0.25
    pin $net m2 0 [expr {$y - 0.15}] 1.0 [expr {$y + 0.15}]
    foreach {net key} $east {
        set y [rows::track_y $key]
        rows::touch $key [expr {$width - 0.25}]
        pin $net m2 [expr {$width - 1.0}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    }
    foreach net $south {
        set x [dict get $trunk_x $net]
        pin $net m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
    }

    rows::draw_tracks
    outline $width $height
    finish_part
    return [list $width $height]
}

# Units in the given order between two dummies on the dummy net. sides maps each key of the order
# to {name gate source drain}. Single-finger units in the right half of the row are turned, so that
# the row is mirrored about its centre.
proc rows::interleaved_row {prefix model finger_w l nf dummy order sides} {
    set row [list [list ${prefix}_dummy_l $model $finger_w $l 1 $dummy [list $dummy $dummy]]]
    set middle [expr {[llength $order] / 2.0}]
    set k 0
    foreach key $order {
        lassign [dict get $sides $key] name gate source drain
        set strips [rows::strips $nf $source $drain]
        if {$nf % 2 && $k >= $middle} {
            set strips [lreverse $strips]
        }
        lappend row [list ${prefix}_${name}_$k $model $finger_w $l $nf $gate $strips]
        incr k
    }
    lappend row [list ${prefix}_dummy_r $model $finger_w $l 1 $dummy [list $dummy $dummy]]
    return $row
}

# A matched pair as one row in centroid order. Each side is {name gate source drain}.
proc rows::matched_row {prefix model total_w finger_w l nf dummy side_a side_b} {
    set order [rows::centroid [expr {$total_w / ($finger_w * $nf)}]]
    return [rows::interleaved_row $prefix $model $finger_w $l $nf $dummy $order \
        [dict create A $side_a B $side_b]]
}

# Tie a ring's bottom side at x to a track.
proc rows::ring_tie {x yring key} {
    set ytrack [track_y $key]
    rect m1 [expr {$x - 0.13}] $yring [expr {$x + 0.13}] $ytrack
    via mcon $x $yring vertical
    via via1 $x $ytrack vertical
    touch $key $x
}

# --- wires between placed parts

# horizontal met2 and vertical met3 wires, 0.5 um wide, and the via2 where they meet
proc h2 {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

proc v3 {x y1 y2} {
    rect metal3 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
}

proc via23 {x y} {
    via via2 $x $y 0.6 0.6
}


# --- drawn blocks placed whole

set blocks {}
set block_ports {}

# A block's labels as boxes in its own um, read once its GDS is in
proc read_block {cell} {
    load $cell
    select top cell
    select area labels
    set scale [magic::i2u 1]
    foreach name [setlabel text] box [setlabel box] {
        if {![dict exists $::block_ports $cell $name]} {
            dict set ::block_ports $cell $name [lmap value $box {expr {$value * $scale}}]
        }
    }
    select clear
}

# Magic's turns as maps of (x, y): 180 turns the block over, 90v swaps x and y
proc turn_point {turn x y} {
    switch $turn {
        0 { return [list $x $y] }
        180 { return [list [expr {-$x}] [expr {-$y}]] }
        90v { return [list $y $x] }
        default { error "turn_point: no map for turn $turn" }
    }
}

# The block turned, with its own origin at (x, y)
proc put_block {cell turn x y} {
    box 0 0 0 0
    getcell $cell $turn child 0 0 parent [um $x] [um $y]
    dict set ::blocks $cell [list $turn $x $y]
    select clear
}

proc block_port {cell name} {
    lassign [dict get $::blocks $cell] turn dx dy
    lassign [dict get $::block_ports $cell $name] x1 y1 x2 y2
    lassign [turn_point $turn $x1 $y1] ax ay
    lassign [turn_point $turn $x2 $y2] bx by
    return [list [expr {min($ax, $bx) + $dx}] [expr {min($ay, $by) + $dy}] \
                 [expr {max($ax, $bx) + $dx}] [expr {max($ay, $by) + $dy}]]
}
