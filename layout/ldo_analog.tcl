# ldo_analog layout: the four drawn blocks placed, strapped and pinned
# make layout runs it in build/layout, after the blocks' own scripts have written their GDS there

source [file join [file dirname [file normalize [info script]]] geometry.tcl]

gds noduplicates true
foreach cell {ldo_core ldo_bias ldo_ladder ldo_comparator} {
    gds read $cell.gds
    read_block $cell
}

# --- floorplan
#
# VIN, VOUT and VSS leave on the west edge beside the pass array. The ladder runs along the south edge,
# so its select lines are pins where they end, with the comparator's lines beside them. The bias cell
# and the comparator stand east of the core, where the amplifier takes NBIAS, VREF_SS and NTEMP, and
# the analog inputs enter on the east edge between them.

namespace eval macro {
    variable core_x 8.0
    variable core_y 106.0
    variable ladder_x 8.0
    variable east_x 619.0
    variable comparator_y 3.0
    variable bias_y 189.0
    variable width 832.0
    variable height 581.0

    # west column: the ladder's VIN feed on m4, then the two VOUT sense lines on m2
    variable feed_x 1.0
    variable sense_cmp_x 2.75
    variable sense_ladder_x 4.75

    # channel under the core
    variable track_fb 85.5
    variable track_sense_cmp 87.0
    variable track_sense_ladder 89.0

    # east column of m3 risers between the core and the bias cell, 1.5 um apart
    variable riser {NTEMP 598.5 INN 600.0 VREF_SS 601.5 NBIAS 603.0 EN 604.5 FB 606.0 SENSE 607.5 IBIAS 609.0
                    VREF 610.5 CMP_EN 612.0 NBIAS_CMP 613.5 VIN 615.0 VSS 616.5}

    # band of m2 tracks over the comparator, with the east pins on it
    variable band {SENSE 174.0 VTARGET 175.5 IBIAS 177.0 VREF 178.5 EN 180.0 FB 181.5 INN 183.0
                   NBIAS 184.5 VREF_SS 186.0 NTEMP 187.5}
}

proc macro::riser_x {net} {
    variable riser
    return [dict get $riser $net]
}

proc macro::band_y {net} {
    variable band
    return [dict get $band $net]
}

# m2 from a riser to x at height y, with the via on the riser
proc macro::to_riser {net y x} {
    set riser_x [riser_x $net]
    h2 $y $riser_x $x
    via23 $riser_x $y
}

proc ldo_analog {} {
    part ldo_analog

    set core_x $macro::core_x
    set core_y $macro::core_y
    set east_x $macro::east_x
    put_block ldo_core 0 $core_x $core_y
    put_block ldo_ladder 0 $macro::ladder_x 0
    put_block ldo_comparator 180 [expr {$east_x + 71.12}] [expr {$macro::comparator_y + 168.78}]
    put_block ldo_bias 90v $east_x $macro::bias_y

    # --- VIN: the pass array's bar to the west edge on m4

    lassign [block_port ldo_core VIN] bar_x1 bar_y1 bar_x2 bar_y2
    set vin_y1 [expr {$bar_y1 + 1.0}]
    set vin_y2 [expr {$bar_y2 - 1.0}]
    rect metal4 0 $vin_y1 [expr {$bar_x2 - 8.0}] $vin_y2
    via_box via3 [expr {$bar_x1 + 2.0}] [expr {$vin_y1 + 0.5}] [expr {$bar_x2 - 10.5}] [expr {$vin_y2 - 0.5}]
    pin VIN metal4 0 $vin_y1 4.0 $vin_y2

    # --- VOUT: the output capacitor's strap to the west edge on m4

    set vout_y1 [expr {$core_y + 70.0}]
    set vout_y2 [expr {$core_y + 81.5}]
    rect metal4 0 $vout_y1 [expr {$core_x + 4.0}] $vout_y2
    pin VOUT metal4 0 $vout_y1 6.0 $vout_y2

    # --- VSS: the core's bus to the west edge on m3

    lassign [block_port ldo_core VSS] vss_x1 vss_y1 vss_x2 vss_y2
    pin VSS metal3 0 $vss_y1 $vss_x2 $vss_y2

    # --- ladder: VOUT sensed at the pin, bottom returned into the VSS pin, VIN fed along the south edge

    set sense_y [expr {($vout_y1 + $vout_y2) / 2.0}]
    foreach {x width track} [list $macro::sense_cmp_x 0.5 $macro::track_sense_cmp \
                                 $macro::sense_ladder_x 1.0 $macro::track_sense_ladder] {
        rect metal2 [expr {$x - $width / 2.0}] [expr {$track - 0.5}] [expr {$x + $width / 2.0}] $sense_y
        via via2 $x $sense_y 0.6 0.6
        via via3 $x $sense_y 0.6 0.6
    }

    # The ladder's sense line is about 17 Ohm, so its 10 uA moves the ladder's top by 0.17 mV. The
    # comparator's own line carries no current.
    set ladder_vout [block_port ldo_ladder VOUT]
    set drop_x [expr {[lindex $ladder_vout 0] + 4.0}]
    set track $macro::track_sense_ladder
    via via2 $macro::sense_ladder_x $track 0.6 0.6
    via via3 $macro::sense_ladder_x $track 0.6 0.6
    rect metal4 [expr {$macro::sense_ladder_x - 0.5}] [expr {$track - 0.5}] [expr {$drop_x + 0.5}] [expr {$track + 0.5}]
    rect metal4 [expr {$drop_x - 0.5}] [expr {[lindex $ladder_vout 3] - 1.0}] [expr {$drop_x + 0.5}] [expr {$track + 0.5}]

    lassign [block_port ldo_ladder VSS] x1 y1 x2 y2
    rect metal3 $x1 $y1 $x2 [expr {$vss_y1 + 1.0}]

    lassign [middle [block_port ldo_ladder VIN]] ladder_vin_x
    set feed_x $macro::feed_x
    rect metal4 [expr {$feed_x - 0.5}] 0.3 [expr {$feed_x + 0.5}] [expr {$vin_y1 + 1.0}]
    rect metal4 [expr {$feed_x - 0.5}] 0.3 [expr {$ladder_vin_x + 0.5}] 1.3
    via via3 $ladder_vin_x 0.8

    # FB and the comparator's sense line along the channel to their risers
    lassign [middle [block_port ldo_ladder FB]] fb_x
    set fb_top [lindex [block_port ldo_ladder FB] 3]
    v3 $fb_x [expr {$fb_top - 0.5}] $macro::track_fb
    via23 $fb_x $macro::track_fb
    h2 $macro::track_fb $fb_x [macro::riser_x FB]
    via23 [macro::riser_x FB] $macro::track_fb
    h2 $macro::track_sense_cmp $macro::sense_cmp_x [macro::riser_x SENSE]
    via23 [macro::riser_x SENSE] $macro::track_sense_cmp

    # --- supplies of the comparator, from the core's VSS bus and VIN run on m4

    set cmp_vss [block_port ldo_comparator VSS]
    set cmp_vin [block_port ldo_comparator VIN]
    set cmp_vss_x [lindex [middle $cmp_vss] 0]
    set cmp_vin_x [lindex [middle $cmp_vin] 0]
    set bus_end [expr {$core_x + 574.0}]
    via_box via3 [expr {$bus_end - 3.5}] [expr {$vss_y1 + 0.5}] [expr {$bus_end - 0.5}] [expr {$vss_y2 - 0.5}]
    rect metal4 [expr {$bus_end - 4.0}] [expr {$vss_y1 + 0.5}] [lindex $cmp_vss 2] [expr {$vss_y2 - 0.5}]
    via_box via3 [expr {$cmp_vss_x - 0.5}] [expr {$vss_y1 + 1.0}] [expr {$cmp_vss_x + 0.5}] [expr {$vss_y2 - 1.0}]
    set spine_end [expr {$core_x + 562.0}]
    rect metal4 [expr {$spine_end - 1.0}] [expr {$vin_y1 + 0.5}] [lindex $cmp_vin 2] [expr {$vin_y2 - 0.5}]
    via_box via3 [expr {$cmp_vin_x - 0.5}] [expr {$vin_y1 + 1.0}] [expr {$cmp_vin_x + 0.5}] [expr {$vin_y2 - 1.0}]

    # and on to the bias cell on two risers
    foreach {net x y} [list VIN $cmp_vin_x 165.0 VSS $cmp_vss_x 167.0] {
        set riser_x [macro::riser_x $net]
        via via3 $x $y 0.6 0.6
        rect metal4 [expr {$riser_x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        via via3 $riser_x $y 0.6 0.6
        set stub [block_port ldo_bias $net]
        set stub_y [lindex [middle $stub] 1]
        v3 $riser_x $y $stub_y
        macro::to_riser $net $stub_y [expr {[lindex $stub 0] + 1.5}]
        via via2 [expr {[lindex $stub 0] + 1.5}] $stub_y
    }

    # --- core's east ports to their risers

    lassign [middle [block_port ldo_core EN]] en_x en_y
    via23 $en_x $en_y
    macro::to_riser EN $en_y $en_x
    lassign [middle [block_port ldo_core NBIAS]] nbias_x
    set nbias_y [expr {[lindex [block_port ldo_core NBIAS] 3] - 0.55}]
    via23 $nbias_x $nbias_y
    macro::to_riser NBIAS $nbias_y $nbias_x
    foreach net {VREF_SS INN NTEMP} {
        lassign [block_port ldo_core $net] x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        rect metal2 $x2 $y1 [macro::riser_x $net] $y2
        via23 [macro::riser_x $net] $y
    }

    # --- bias cell's ports to their risers

    foreach net {NBIAS_CMP EN CMP_EN IBIAS VREF} {
        set stub [block_port ldo_bias $net]
        set y [lindex [middle $stub] 1]
        set x [expr {[lindex $stub 0] + 1.5}]
        macro::to_riser $net $y $x
        via via2 $x $y
    }

    # NBIAS, VREF_SS and NTEMP leave the bias cell's south side on m2 and turn west in the band
    foreach net {NBIAS VREF_SS NTEMP} {
        lassign [block_port ldo_bias $net] x1 y1 x2 y2
        set y [macro::band_y $net]
        rect metal2 $x1 [expr {$y - 0.25}] $x2 [expr {$y1 + 0.5}]
        macro::to_riser $net $y $x2
    }

    # --- comparator

    lassign [block_port ldo_comparator NBIAS_CMP] x1 y1 x2 y2
    rect metal2 [macro::riser_x NBIAS_CMP] $y1 [expr {$x1 + 0.5}] $y2
    via23 [macro::riser_x NBIAS_CMP] [expr {($y1 + $y2) / 2.0}]

    # the comparator's sense line and VTARGET drop onto its inputs from the band
    foreach {port net} {INN SENSE INP VTARGET} {
        lassign [block_port ldo_comparator $port] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [macro::band_y $net]
        v3 $x [expr {$y2 - 0.5}] $y
        via23 $x $y
    }
    macro::to_riser SENSE [macro::band_y SENSE] [lindex [middle [block_port ldo_comparator INN]] 0]

    # CLK, EN and OUT run down to the south edge, and CMP_EN also reaches the bias cell on its riser
    set cmp_en_y 1.7
    foreach {port net} {OUT CMP_OUT EN CMP_EN CLK CMP_CLK} {
        lassign [block_port ldo_comparator $port] x1 y1 x2 y2
        rect metal3 $x1 0 $x2 [expr {$y1 + 0.5}]
        pin $net metal3 $x1 0 $x2 1.0
    }
    lassign [middle [block_port ldo_comparator EN]] cmp_en_x
    macro::to_riser CMP_EN $cmp_en_y $cmp_en_x
    via23 $cmp_en_x $cmp_en_y

    # --- risers

    set ends [dict create \
        INN [list [macro::band_y INN] [lindex [middle [block_port ldo_core INN]] 1]] \
        VREF_SS [list [macro::band_y VREF_SS] [lindex [middle [block_port ldo_core VREF_SS]] 1]] \
        NTEMP [list [macro::band_y NTEMP] [lindex [middle [block_port ldo_core NTEMP]] 1]] \
        NBIAS [list [macro::band_y NBIAS] $nbias_y] \
        EN [list $en_y [lindex [middle [block_port ldo_bias EN]] 1]] \
        FB [list $macro::track_fb [macro::band_y FB]] \
        SENSE [list $macro::track_sense_cmp [macro::band_y SENSE]] \
        IBIAS [list [macro::band_y IBIAS] [lindex [middle [block_port ldo_bias IBIAS]] 1]] \
        VREF [list [macro::band_y VREF] [lindex [middle [block_port ldo_bias VREF]] 1]] \
        CMP_EN [list $cmp_en_y [lindex [middle [block_port ldo_bias CMP_EN]] 1]] \
        NBIAS_CMP [list [lindex [middle [block_port ldo_comparator NBIAS_CMP]] 1] \
                        [lindex [middle [block_port ldo_bias NBIAS_CMP]] 1]]]
    dict for {net span} $ends {
        lassign $span y1 y2
        v3 [macro::riser_x $net] [expr {min($y1, $y2) - 0.35}] [expr {max($y1, $y2) + 0.35}]
    }

    # --- east pins on the band

    set width $macro::width
    foreach net {IBIAS VREF EN FB INN} {
        set y [macro::band_y $net]
        macro::to_riser $net $y $width
        pin $net metal2 [expr {$width - 1.0}] [expr {$y - 0.25}] $width [expr {$y + 0.25}]
    }
    set y [macro::band_y VTARGET]
    h2 $y [lindex [middle [block_port ldo_comparator INP]] 0] $width
    pin VTARGET metal2 [expr {$width - 1.0}] [expr {$y - 0.25}] $width [expr {$y + 0.25}]

    # --- south pins: the ladder's select lines and HALF where they end

    pin HALF metal2 {*}[block_port ldo_ladder HALF]
    for {set k 0} {$k < 32} {incr k} {
        pin SEL$k metal2 {*}[block_port ldo_ladder SEL$k]
    }

    outline $width $macro::height
    finish_part
}

ldo_analog

# pin kinds for the LEF
foreach {net class use} {VIN inout power VSS inout ground VOUT output power
                         IBIAS input analog VREF input analog VTARGET input analog FB output analog INN input analog
                         EN input signal CMP_EN input signal CMP_CLK input clock CMP_OUT output signal HALF input signal} {
    port $net class $class
    port $net use $use
}
for {set k 0} {$k < 32} {incr k} {
    port SEL$k class input
    port SEL$k use signal
}

select top cell
gds write ldo_analog.gds
lef write ldo_analog.lef -hide
quit -noprompt
