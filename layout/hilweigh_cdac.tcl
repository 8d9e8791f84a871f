# =============================================================================
# hilweigh_cdac.tcl -- layout of the split capacitor DAC
# =============================================================================

set build build/layout
file mkdir $build
addpath $build

# -----------------------------------------------------------------------------
# Drawing helpers, all lengths in um
# -----------------------------------------------------------------------------

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc place_box {x1 y1 x2 y2} {
    set left   [grid [expr {min($x1, $x2)}]]
    set right  [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top    [grid [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
}

proc rect {layer x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc via {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind]
    place_box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}

proc pin {name layer x y} {
    place_box [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

proc instance {cell x y {orientation ""}} {
    box values 0 0 0 0
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    } else {
        getcell $cell $orientation child 0 0 parent [grid $x]um [grid $y]um
    }
}

# -----------------------------------------------------------------------------
# Kit devices, one cell per size
# -----------------------------------------------------------------------------

# The generator moves the channel off the cell's origin when only the top gate
# contact is drawn, so every terminal is read back from the saved cell.
proc mag_rects {file layer} {
    set rects {}
    set inside 0
    set handle [open $file]
    foreach line [split [read $handle] \n] {
        if {[string match "<< * >>" $line]} {
            set inside [expr {$line eq "<< $layer >>"}]
        } elseif {$inside && [lindex $line 0] eq "rect"} {
            lappend rects [lmap value [lrange $line 1 4] {expr {$value * 0.005}}]
        }
    }
    close $handle
    return $rects
}

proc device_cell {type w l} {
    global build geometry
    set name hilweigh_cdac_[string map {sky130_fd_pr__ "" . p} ${type}_w${w}_l${l}]
    if {[info exists geometry($name)]} { return $name }
    load $name
    box values 0 0 0 0
    set parameters [dict merge [sky130::${type}_defaults] [list w $w l $l botc 0]]
    sky130::${type}_draw $parameters
    save $build/$name

    set file $build/$name.mag
    set kind [expr {[string match *nfet* $type] ? "n" : "p"}]
    set tap [expr {$kind eq "n" ? "psubdiffcont" : "nsubdiffcont"}]
    lassign [lindex [mag_rects $file ${kind}diffc] 0] x1 y1 x2 y2
    set strip_x [expr {abs($x1 + $x2) / 2}]
    lassign [lindex [mag_rects $file polycont] 0] g1 gate_low g2 gate_high
    set ring 0
    set ring_x 0
    foreach rect [mag_rects $file $tap] {
        lassign $rect r1 r2 r3 r4
        set ring [expr {max($ring, $r4)}]
        if {$r4 - $r2 > $r3 - $r1 && $r1 > 0} { set ring_x [expr {($r1 + $r3) / 2}] }
    }
    set geometry($name) [dict create strip_x $strip_x strip_bottom $y1 \
            gate_y [expr {($gate_low + $gate_high) / 2}] ring $ring ring_x $ring_x]
    return $name
}

load hilweigh_cdac_unit
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 2 l 2}]

set devices {}
array set geometry {}
foreach {key type w l} {
    high11 pfet_01v8 2.64 0.15    low11 nfet_01v8 0.88 0.15    middle11 pfet_01v8_lvt 11   0.35
    high10 pfet_01v8 1.44 0.15    low10 nfet_01v8 0.48 0.15    middle10 pfet_01v8_lvt 6    0.35
    high9  pfet_01v8 0.78 0.15    low9  nfet_01v8 0.42 0.15    middle9  pfet_01v8_lvt 3.25 0.35
    high8  pfet_01v8 0.42 0.15    low8  nfet_01v8 0.42 0.15    middle8  pfet_01v8_lvt 1.75 0.35
    high7  pfet_01v8 0.42 0.15    low7  nfet_01v8 0.42 0.15    middle7  pfet_01v8_lvt 1    0.35
    high6  pfet_01v8 0.42 0.15    low6  nfet_01v8 0.42 0.15    middle6  pfet_01v8_lvt 0.5  0.35
    high5  pfet_01v8 0.84 0.15    low5  nfet_01v8 0.42 0.15    middle5  pfet_01v8_lvt 3.5  0.35
    high4  pfet_01v8 0.48 0.15    low4  nfet_01v8 0.42 0.15    middle4  pfet_01v8_lvt 2    0.35
    high3  pfet_01v8 0.42 0.15    low3  nfet_01v8 0.42 0.15    middle3  pfet_01v8_lvt 1    0.35
    high2  pfet_01v8 0.42 0.15    low2  nfet_01v8 0.42 0.15    middle2  pfet_01v8_lvt 0.5  0.35
    high1  pfet_01v8 0.42 0.15    low1  nfet_01v8 0.42 0.15    middle1  pfet_01v8_lvt 0.42 0.35
    reset_low    nfet_01v8_lvt 1    0.15
    reset_middle pfet_01v8_lvt 2    0.35
    inverter_low  nfet_01v8 0.84 0.15
    inverter_high pfet_01v8 1.68 0.15
} {
    dict set devices $key [device_cell sky130_fd_pr__$type $w $l]
}

load hilweigh_cdac

# -----------------------------------------------------------------------------
# Floorplan, distances from the vertical axis
# -----------------------------------------------------------------------------

# switch columns and the spine field between them and the arrays
set column_x     {middle 3.0 high 8.0 low 13.0}
set spine_x0     16.5
set spine_pitch  1.0
set spine_slot   {lsb 0 5 1 4 2 3 3 2 4 1 5 6 6 7 7 8 8 9 9 10 10 11 11 vcm 12}

# unit arrays: ten columns with the dummy ring, the MSB array on top
set unit_x0      32.0
set unit_pitch   5.2
set msb_pitch    7.8
set lsb_pitch    7.2
set lsb_y0       0.0
set lsb_rows     6
set bridge_y     [expr {$lsb_y0 + ($lsb_rows - 1) * $lsb_pitch + 7.0}]
set msb_y0       [expr {$bridge_y + 8.0}]
set msb_rows     14

# unit geometry relative to its origin, tab side toward the axis
set strip_left   -1.535
set strip_right   0.075
set tab_right     1.91
set stub_x        0.6
set plate_half    1.2

# channel track of each bottom-plate net below a row of units
set msb_track    {vcm 0 11 1 10 2 9 3 8 4 7 5 6 6}
set lsb_track    {vcm 0 5 1 4 2 3 3 2 4 1 5}

proc track_y {row_y slot} {
    return [expr {$row_y - 1.65 - 0.6 * $slot}]
}

# -----------------------------------------------------------------------------
# Common-centroid placement
# -----------------------------------------------------------------------------

# Pairs of cells mirrored through the array's centre are filled from the
# centre outward. The corner pair is taken first so that its dummy keeps the
# top-plate strips of its column in one piece. The centre pair holds one unit
# of each odd group.
proc centroid_plan {rows columns corner sequence} {
    set pairs {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set rr [expr {$rows - 1 - $r}]
            set cc [expr {$columns - 1 - $c}]
            if {$r * $columns + $c > $rr * $columns + $cc} { continue }
            set distance [expr {hypot($r - ($rows - 1) / 2.0, $c - ($columns - 1) / 2.0)}]
            lappend pairs [list $distance $r $c $rr $cc]
        }
    }
    set pairs [lsort -real -index 0 $pairs]
    set plan [dict create]
    set top [expr {$rows - 1}]
    set far [expr {$columns - 1}]
    set pairs [lsearch -all -inline -not -regexp $pairs "^\\S+ $top $far 0 0\$|^\\S+ 0 0 $top $far\$"]
    dict set plan $top,$far [lindex $corner 0]
    dict set plan 0,0       [lindex $corner 1]
    set index 0
    foreach {first second count} $sequence {
        for {set k 0} {$k < $count} {incr k} {
            lassign [lindex $pairs $index] distance r c rr cc
            dict set plan $r,$c   $first
            dict set plan $rr,$cc $second
            incr index
        }
    }
    return $plan
}

set msb_plan [centroid_plan 12 8 {dummy dummy} {9 8 1  6 6 1  7 7 2  8 8 3  9 9 6  10 10 12  11 11 22}]
set lsb_plan [centroid_plan 4 8 {1 dummy} {2 2 1  termination termination 1  3 3 2  4 4 4  5 5 7}]

# -----------------------------------------------------------------------------
# One side: arrays, bridge and channel tracks
# -----------------------------------------------------------------------------

# side is -1 for P (left) and +1 for N (right). Units on N are flipped so that
# the two halves are mirror images.
proc draw_side {side} {
    global column_x spine_x0 spine_pitch spine_slot unit_x0 unit_pitch
    global msb_pitch lsb_pitch lsb_y0 lsb_rows bridge_y msb_y0 msb_rows
    global strip_left strip_right tab_right stub_x plate_half msb_track lsb_track
    global msb_plan lsb_plan devices bands spans
    set p [expr {$side < 0 ? "p" : "n"}]
    set toward [expr {-$side}]
    set orientation [expr {$side < 0 ? "" : "h"}]
    set spans [dict create]

    foreach {array plan y0 pitch rows track_slot} [list \
            msb $msb_plan $msb_y0 $msb_pitch $msb_rows $msb_track \
            lsb $lsb_plan $lsb_y0 $lsb_pitch $lsb_rows $lsb_track] {
        set columns 10
        set inner_top    [expr {$y0 + ($rows - 2) * $pitch + $plate_half + 1.6}]
        set inner_bottom [expr {$y0 + $pitch - $plate_half - 1.6}]

        # units, stubs and channel tracks
        for {set r 0} {$r < $rows} {incr r} {
            set y [expr {$y0 + $r * $pitch}]
            set channel [dict create]
            for {set c 0} {$c < $columns} {incr c} {
                set x [expr {$side * ($unit_x0 + $c * $unit_pitch)}]
                set ring [expr {$r == 0 || $r == $rows - 1 || $c == 0 || $c == $columns - 1}]
                set net dummy
                if {!$ring} { set net [dict get $plan [expr {$r - 1}],[expr {$c - 1}]] }
                instance hilweigh_cdac_unit $x $y $orientation

                if {$net eq "dummy"} {
                    rect m4 [expr {$x + $toward * $strip_left}] [expr {$y - 0.3}] \
                            [expr {$x + $toward * $tab_right}] [expr {$y + 0.3}]
                    set net vcm
                } elseif {$net eq "termination"} {
                    set net vcm
                }
                set slot [dict get $track_slot $net]
                set stub [expr {$x + $toward * $stub_x}]
                set track [track_y $y $slot]
                vwire m3 $stub [expr {$track - 0.2}] [expr {$y - $plate_half + 0.1}] 0.4
                via via2 $stub $track
                dict lappend channel $net $stub
            }
            dict for {net stubs} $channel {
                set spine [expr {$side * ($spine_x0 + $spine_pitch * [dict get $spine_slot $net])}]
                set track [track_y $y [dict get $track_slot $net]]
                set far [expr {$side * max(abs([lindex $stubs 0]), abs([lindex $stubs end]))}]
                hwire m2 $track $spine $far 0.3
                via via2 $spine $track
                dict lappend spans $net $track
            }
            lappend bands [list [expr {[track_y $y 6] - 0.5}] [expr {$y - $plate_half}]]
        }

        # top-plate strips over the active units, joined by two bars
        for {set c 1} {$c < $columns - 1} {incr c} {
            set x [expr {$side * ($unit_x0 + $c * $unit_pitch)}]
            set top $inner_top
            set bottom $inner_bottom
            if {$c == 1} { set bottom [expr {$y0 + 2 * $pitch - 1.0}] }
            if {$c == $columns - 2 && $array eq "msb"} { set top [expr {$y0 + ($rows - 3) * $pitch + 1.0}] }
            rect m4 [expr {$x + $toward * $strip_left}] $bottom [expr {$x + $toward * $strip_right}] $top
        }
        set near [expr {$side * ($unit_x0 + $unit_pitch) + $toward * $strip_right}]
        set far  [expr {$side * ($unit_x0 + ($columns - 2) * $unit_pitch) + $toward * $strip_left}]
        rect m4 $near [expr {$inner_top - 1.0}] $far $inner_top
        rect m4 $near $inner_bottom $far [expr {$inner_bottom + 1.0}]
        dict set spans ${array}_bars [list $inner_top $inner_bottom]
    }

    # The top plate leaves the MSB array upward between two dummies, and
    # reaches the bridge downward from the MSB side only.
    set gap_x [expr {$side * ($unit_x0 + 4 * $unit_pitch + 2.41)}]
    lassign [dict get $spans msb_bars] msb_top msb_bottom
    set cell_top [expr {$msb_y0 + ($msb_rows - 1) * $msb_pitch + 4.0}]
    vwire m4 $gap_x [expr {$msb_top - 1.0}] $cell_top 0.6
    pin top$p m4 $gap_x [expr {$cell_top - 0.5}]
    vwire m4 $gap_x [expr {$bridge_y + 1.6}] [expr {$msb_bottom + 1.0}] 0.6

    # bridge block, bottom plates on the LSB-array node below it
    set bridge_left  [expr {$side * ($unit_x0 + 3 * $unit_pitch)}]
    set bridge_right [expr {$side * ($unit_x0 + 6 * $unit_pitch)}]
    for {set c 3} {$c <= 6} {incr c} {
        set x [expr {$side * ($unit_x0 + $c * $unit_pitch)}]
        instance hilweigh_cdac_unit $x $bridge_y $orientation
        rect m4 [expr {$x + $toward * $strip_left}] [expr {$bridge_y + 0.7}] \
                [expr {$x + $toward * $strip_right}] [expr {$bridge_y + 2.6}]
        vwire m3 [expr {$x + $toward * $stub_x}] [expr {$bridge_y - 3.0}] [expr {$bridge_y - $plate_half + 0.1}] 0.4
    }
    rect m4 [expr {$bridge_left + $toward * $strip_right}] [expr {$bridge_y + 1.6}] \
            [expr {$bridge_right + $toward * $strip_left}] [expr {$bridge_y + 2.6}]
    set stub_near [expr {$bridge_left + $toward * $stub_x}]
    set stub_far  [expr {$bridge_right + $toward * $stub_x}]
    rect m3 [expr {$stub_near + $toward * 0.3}] [expr {$bridge_y - 3.2}] \
            [expr {$stub_far - $toward * 0.3}] [expr {$bridge_y - 2.6}]
    via via3 $gap_x [expr {$bridge_y - 2.9}]
    lassign [dict get $spans lsb_bars] lsb_top lsb_bottom
    vwire m4 $gap_x [expr {$lsb_top - 1.0}] [expr {$bridge_y - 2.6}] 0.6
}

# -----------------------------------------------------------------------------
# Switch rows
# -----------------------------------------------------------------------------

# Each device drops its drain, source and bulk on metal1 to three levels below
# it. Drains join on metal2 toward the spine, sources and bulks climb to
# vertical metal3 rails, and the gate rises to a metal2 pin above.
proc device_at {key side x y level_source level_drain level_bulk level_gate} {
    global devices geometry
    set cell [dict get $devices $key]
    instance $cell $x $y
    dict with geometry($cell) {}
    set toward [expr {-$side}]
    set drain  [expr {$x - $toward * $strip_x}]
    set source [expr {$x + $toward * $strip_x}]
    set bulk   [expr {$x + $toward * $ring_x}]
    set bottom [expr {$y + $strip_bottom + 0.05}]

    vwire m1 $x [expr {$y + $gate_y}] [expr {$level_gate + 0.13}] 0.26
    via via1 $x $level_gate
    vwire m1 $drain [expr {$level_drain - 0.13}] $bottom 0.23
    via via1 $drain $level_drain
    vwire m1 $source [expr {$level_source - 0.13}] $bottom 0.23
    via via1 $source $level_source
    via mcon $bulk $y
    vwire m1 $bulk [expr {$level_bulk - 0.13}] $y 0.23
    via via1 $bulk $level_bulk
    return [list $drain $source $bulk]
}

proc ring_of {key} {
    global devices geometry
    return [dict get $geometry([dict get $devices $key]) ring]
}

proc rail_x {key side terminal} {
    global devices geometry
    set cell [dict get $devices $key]
    set toward [expr {-$side}]
    if {$terminal eq "source"} {
        return [expr {$toward * ([dict get $geometry($cell) strip_x] - 0.7)}]
    }
    return [expr {$toward * ([dict get $geometry($cell) ring_x] + 0.7)}]
}

proc in_band {y} {
    global bands
    foreach band $bands {
        lassign $band low high
        if {$y > $low - 0.6 && $y < $high + 0.6} { return 1 }
    }
    return 0
}

set bands {}
draw_side -1
set spans_p $spans
draw_side 1
set spans_n $spans

set stack_top [expr {$msb_y0 + ($msb_rows - 1) * $msb_pitch - 2.0}]
set row_top   $stack_top

foreach bit {11 10 9 8 7 6 5 4 3 2 1} {
    set ring 0
    foreach kind {high low middle} {
        set ring [expr {max($ring, [ring_of $kind$bit])}]
    }
    set y [expr {$row_top - 1.0 - $ring}]
    while {[in_band [expr {$y - $ring - 1.2}]]} { set y [expr {$y - 0.2}] }
    set gate   [expr {$y + $ring + 0.5}]
    set source [expr {$y - $ring - 0.5}]
    set drain  [expr {$source - 0.7}]
    set bulk   [expr {$drain - 0.7}]

    foreach side {-1 1} gates [list [list high up_n low down] [list high down_n low up]] {
        set spine [expr {$side * ($spine_x0 + $spine_pitch * [dict get $spine_slot $bit])}]
        set ends {}
        foreach kind {low high middle} {
            set x [expr {$side * [dict get $column_x $kind]}]
            lassign [device_at $kind$bit $side $x $y $source $drain $bulk $gate] d s b
            set source_rail [expr {$x + [rail_x $kind$bit $side source]}]
            set bulk_rail   [expr {$x + [rail_x $kind$bit $side bulk]}]
            hwire m2 $source $s $source_rail 0.26
            via via2 $source_rail $source
            hwire m2 $bulk $b $bulk_rail 0.26
            via via2 $bulk_rail $bulk
            if {[dict exists $gates $kind]} { pin [dict get $gates $kind]$bit m2 $x $gate }
            lappend ends $d
        }
        hwire m2 $drain $spine [lindex $ends end] 0.3
        via via2 $spine $drain
        set spans [expr {$side < 0 ? $spans_p : $spans_n}]
        set tracks [concat [dict get $spans $bit] $drain]
        vwire m3 $spine [expr {[tcl::mathfunc::min {*}$tracks] - 0.2}] [expr {[tcl::mathfunc::max {*}$tracks] + 0.2}] 0.4
    }
    hwire m2 $gate [expr {-[dict get $column_x middle]}] [dict get $column_x middle] 0.26
    pin middle_n$bit m2 0 $gate
    set row_top [expr {$bulk - 0.6}]
}

# -----------------------------------------------------------------------------
# LSB-node reset and its inverter
# -----------------------------------------------------------------------------

set y [expr {$row_top - 3.0}]
set reset_rst   [expr {$y + 2.3}]
set reset_rst_n [expr {$y + 1.6}]
set reset_vcm   [expr {$y - 2.3}]
set reset_drain [expr {$reset_vcm - 0.7}]
set reset_vdda  [expr {$reset_drain - 0.7}]
set reset_vssa  [expr {$reset_vdda - 0.7}]
foreach side {-1 1} {
    set x_low    [expr {$side * [dict get $column_x low]}]
    set x_middle [expr {$side * [dict get $column_x middle]}]
    lassign [device_at reset_low    $side $x_low    $y $reset_vcm $reset_drain $reset_vssa $reset_rst]   d1
    lassign [device_at reset_middle $side $x_middle $y $reset_vcm $reset_drain $reset_vdda $reset_rst_n] d2
    set spine [expr {$side * ($spine_x0 + $spine_pitch * [dict get $spine_slot lsb])}]
    hwire m2 $reset_drain $spine $d2 0.3
    via via2 $spine $reset_drain
    set spans [expr {$side < 0 ? $spans_p : $spans_n}]
    set lsb_top [lindex [dict get $spans lsb_bars] 0]
    set low  [expr {min($reset_drain, $lsb_top - 0.5) - 0.3}]
    set high [expr {max($reset_drain, $lsb_top - 0.5) + 0.3}]
    vwire m3 $spine $low $high 0.4
    via via3 $spine [expr {$lsb_top - 0.5}]
    set near [expr {$side * ($unit_x0 + $unit_pitch)}]
    hwire m4 [expr {$lsb_top - 0.5}] $spine $near 1.0
}
set outer [dict get $column_x low]
hwire m2 $reset_rst   [expr {-$outer}] $outer 0.26
hwire m2 $reset_rst_n [expr {-[dict get $column_x middle]}] [dict get $column_x middle] 0.26
hwire m2 $reset_vcm   [expr {-$outer - 0.6}] [expr {$outer + 0.6}] 0.3
hwire m2 $reset_vdda  [expr {-$outer - 0.6}] [expr {$outer + 0.6}] 0.3
hwire m2 $reset_vssa  [expr {-$outer - 0.6}] [expr {$outer + 0.6}] 0.3

set y [expr {$reset_vssa - 4.0}]
set inverter_gate  [expr {$y + 2.0}]
set inverter_drain [expr {$y - 2.0}]
set inverter_vdda  [expr {$inverter_drain - 0.7}]
set inverter_vssa  [expr {$inverter_vdda - 0.7}]
lassign [device_at inverter_low  -1 [expr {-[dict get $column_x low]}]  $y $inverter_vssa $inverter_drain $inverter_vssa $inverter_gate] d1
lassign [device_at inverter_high -1 [expr {-[dict get $column_x high]}] $y $inverter_vdda $inverter_drain $inverter_vdda $inverter_gate] d2
hwire m2 $inverter_gate  $d1 0.6 0.26
hwire m2 $inverter_drain $d1 -0.6 0.3
hwire m2 $inverter_vdda  [expr {-$outer - 0.6}] [expr {$outer + 0.6}] 0.3
hwire m2 $inverter_vssa  [expr {-$outer - 0.6}] [expr {$outer + 0.6}] 0.3
pin rst m2 -4.0 $inverter_gate
vwire m3 -0.6 [expr {$inverter_drain - 0.2}] [expr {$reset_rst_n + 0.2}] 0.4
via via2 -0.6 $inverter_drain
via via2 -0.6 $reset_rst_n
vwire m3 0.6 [expr {$inverter_gate - 0.2}] [expr {$reset_rst + 0.2}] 0.4
via via2 0.6 $inverter_gate
via via2 0.6 $reset_rst

# -----------------------------------------------------------------------------
# Reference and supply rails
# -----------------------------------------------------------------------------

# Rails run from their bar above the switch rows down to the last row that
# uses them. Each bar joins the rails of both sides.
set bar_y [expr {$stack_top + 1.5}]
set rails {}
foreach {kind net end} {low vrefn switch high vrefp switch middle vcm reset} {
    lappend rails $kind source $net $end
}
foreach {kind net end} {low vssa inverter high vdda inverter middle vdda reset} {
    lappend rails $kind bulk $net $end
}
set bars {vrefp 0 vrefn 1 vcm 2 vdda 3 vssa 4}
set bottom_of [dict create switch [expr {$row_top + 0.2}] reset $reset_vdda inverter $inverter_vssa]
foreach side {-1 1} {
    foreach {kind terminal net end} $rails {
        set rail [expr {$side * [dict get $column_x $kind] + [rail_x ${kind}1 $side $terminal]}]
        set top [expr {$bar_y + 0.9 * [dict get $bars $net]}]
        vwire m3 $rail [expr {[dict get $bottom_of $end] - 0.2}] [expr {$top + 0.2}] 0.4
        via via2 $rail $top
        foreach {level level_net} [list $reset_vcm vcm $reset_vdda vdda $reset_vssa vssa \
                                        $inverter_vdda vdda $inverter_vssa vssa] {
            if {$level_net eq $net && $level >= [dict get $bottom_of $end] - 0.1} {
                via via2 $rail $level
            }
        }
    }
}
foreach {net slot} $bars {
    set y [expr {$bar_y + 0.9 * $slot}]
    set reach [expr {$net eq "vcm" ? $spine_x0 + $spine_pitch * 12 : [dict get $column_x low] + 2.0}]
    hwire m2 $y [expr {-$reach}] $reach 0.5
    pin $net m2 0 $y
}
foreach side {-1 1} {
    set spans [expr {$side < 0 ? $spans_p : $spans_n}]
    set spine [expr {$side * ($spine_x0 + $spine_pitch * 12)}]
    set vcm_bar [expr {$bar_y + 0.9 * [dict get $bars vcm]}]
    set tracks [dict get $spans vcm]
    vwire m3 $spine [expr {[tcl::mathfunc::min {*}$tracks] - 0.2}] [expr {$vcm_bar + 0.2}] 0.4
    via via2 $spine $vcm_bar
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

gds write $build/hilweigh_cdac.gds
quit -noprompt
