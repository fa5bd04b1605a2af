# Delay line of annularclock drawn in Magic from the kit's device cells

# Sizes in um, as in the ring's leaves. W is the whole width, split over nf fingers in the
# branch; the line splits it into fingers of at most finger_max.
set finger_max 7.0
set sizes {
    stage_source_p   {W 13    L 0.5}
    stage_switch_p   {W 6     L 0.15}
    stage_switch_n   {W 3     L 0.15}
    stage_source_n   {W 5.2   L 0.3}
    mux_sel_p        {W 0.84  L 0.15}
    mux_sel_n        {W 0.42  L 0.15}
    mux_tri_p        {W 6     L 0.15}
    mux_tri_n        {W 3     L 0.15}
    mux_out_p        {W 2     L 0.15}
    mux_out_n        {W 1     L 0.15}
    regen_p          {W 10    L 0.15}
    regen_n          {W 5     L 0.15}
    branch_vctrl     {W 17    L 1    nf 10}
    branch_diode     {W 21.25 L 1    nf 5}
    branch_degen     {W 0.69  L 9.03}
    branch_fixed     {W 0.69  L 50.3  nx 5 fold 0.36}
    branch_vn_diode  {W 5.1   L 0.3  nf 3}
    branch_vn_mirror {W 10.2  L 0.3  nf 6}
    branch_vp_diode  {W 25.5  L 0.5  nf 10}
    leg0             {W 10.33 L 1    nf 2}
    leg1             {W 2.06  L 1    nf 1}
    leg2             {W 2.59  L 1    nf 1}
    leg3             {W 3.43  L 1    nf 1}
    leg4             {W 4.64  L 1    nf 1}
    leg5             {W 6.14  L 1    nf 1}
    leg6             {W 8.69  L 1    nf 2}
    leg7             {W 12.92 L 1    nf 3}
    pass1            {W 0.45  L 0.15 nf 1}
    pass2            {W 0.57  L 0.15 nf 1}
    pass3            {W 0.75  L 0.15 nf 1}
    pass4            {W 1.02  L 0.15 nf 1}
    pass5            {W 1.35  L 0.15 nf 1}
    pass6            {W 1.91  L 0.15 nf 1}
    pass7            {W 2.84  L 0.15 nf 1}
    pullup           {W 0.42  L 0.15 nf 1}
    bit_p            {W 0.84  L 0.15 nf 1}
    bit_n            {W 0.42  L 0.15 nf 1}
    logic            {W 0.42  L 0.15 nf 1}
}

# Drawing grid in Magic's internal units (5 nm)
set um 200
set via_size 52
set via2_size 56
set track_width 68
set track_pitch 128
set device_gap 100
set rail_width 200
set rail_gap 100

set part [expr {[info exists env(RING_PART)] ? $env(RING_PART) : "ac_ring"}]
set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
cd $out_dir

proc to_um {value} {
    return [format "%.3fum" [expr {$value / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [to_um [expr {min($x1, $x2)}]] [to_um [expr {min($y1, $y2)}]] \
        [to_um [expr {max($x1, $x2)}]] [to_um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias with their metal stretched along the wire, for the rules on enclosure in one direction
proc via1 {x y {along v}} {
    global via_size
    square m2contact $x $y $via_size
    lassign [expr {$along eq "v" ? {26 32} : {32 26}}] dx dy
    rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

proc via2 {x y} {
    global via2_size
    square m3contact $x $y $via2_size
    rect metal2 [expr {$x - 30}] [expr {$y - 40}] [expr {$x + 30}] [expr {$y + 40}]
}

# Rectangles of each layer in a cell that Magic has written
proc read_mag {path} {
    set layers [dict create]
    set properties [dict create]
    set layer ""
    set handle [open $path]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list $x1 $y1 $x2 $y2]
        }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict set properties fixed [list $x1 $y1 $x2 $y2]
        }
    }
    close $handle
    dict set properties layers $layers
    return $properties
}

proc layer_rects {cell args} {
    set found {}
    foreach layer $args {
        if {[dict exists $cell layers $layer]} {
            lappend found {*}[dict get $cell layers $layer]
        }
    }
    return $found
}

proc shift {rects dx dy} {
    set moved {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        lappend moved [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    return $moved
}

# Rows, channel tracks and their m2 drops
#
# A band is a row of devices above its channel and a row below it. Every terminal that is not on
# its row's rail drops in metal2 to the track of its net, a metal3 line across the channel.
set bands [dict create]
set drops {}
set track_points [dict create]
set rails {}
set links {}

proc band {name y_channel tracks above below} {
    global bands track_pitch
    set height [expr {($tracks + 1) * $track_pitch}]
    dict set bands $name [dict create bottom $y_channel top [expr {$y_channel + $height}] \
        above $above below $below x_above 0 x_below 0 \
        reach_above [expr {$y_channel + $height}] reach_below $y_channel]
}

proc track_y {band_name track} {
    global bands track_pitch
    return [expr {[dict get $bands $band_name bottom] + ($track + 1) * $track_pitch}]
}

# Net name to track index in each band
set track_of [dict create]
proc tracks {band_name args} {
    global track_of
    set index 0
    foreach group $args {
        foreach net $group {
            dict set track_of $band_name $net $index
        }
        incr index
    }
}

set via2_at [dict create]

proc rail_net {band_name side} {
    global bands
    return [dict get $bands $band_name $side]
}

# Drop from (x, y) to the channel track of net, recorded for the overlap check
proc drop {band_name net x y {along v}} {
    global drops track_points track_of via_size via2_size
    if {![dict exists $track_of $band_name $net]} {
        error "net $net has no track in band $band_name"
    }
    set ty [track_y $band_name [dict get $track_of $band_name $net]]
    set half [expr {$via_size / 2}]
    via1 $x $y $along
    rect metal2 [expr {$x - $half}] $y [expr {$x + $half}] $ty

    # a drop beside another of its net shares that one's via2, too close for a second
    global via2_at
    set shared ""
    if {[dict exists $via2_at $band_name,$net,$ty]} {
        foreach other [dict get $via2_at $band_name,$net,$ty] {
            if {abs($other - $x) < 120} {set shared $other}
        }
    }
    if {$shared eq ""} {
        via2 $x $ty
        dict lappend via2_at $band_name,$net,$ty $x
    } else {
        rect metal2 [expr {min($x, $shared) - 30}] [expr {$ty - 40}] [expr {max($x, $shared) + 30}] [expr {$ty + 40}]
    }
    lappend drops [list $net [expr {$x - $half}] [expr {min($y, $ty) - $half}] \
        [expr {$x + $half}] [expr {max($y, $ty) + $half}] $x $y]
    dict lappend track_points $band_name,$net $x
}

# Tie from (x, y) to the rail of the row in metal2
proc tie {band_name side x y} {
    global rails via_size
    via1 $x $y
    lappend rails [list $band_name $side $x $y]
}

# A long resistor is folded by the kit's cell into nx segments in series. Magic extracts the
# folded body longer than the segments add up to (fold, in um, measured by LVS), so the
# segments are shortened by that much.
proc resistor_segment {size_name} {
    global sizes
    set size [dict get $sizes $size_name]
    if {![dict exists $size nx]} {return [dict get $size L]}
    return [expr {round(([dict get $size L] - [dict get $size fold]) / [dict get $size nx] * 200) / 200.0}]
}

# One kit device on a row: model, size name, row side, and the nets of its gate and of its
# even and odd source/drain strips. A dummy has every net on its row's rail.
set wells [dict create]
proc device {name model size_name band_name side nets {width_scale 1.0}} {
    global sizes bands device_gap wells
    set size [dict get $sizes $size_name]
    set x [dict get $bands $band_name x_$side]
    set is_res [string match *res_high_po* $model]

    if {$is_res} {
        set params [dict merge [sky130::${model}_defaults] [list l [resistor_segment $size_name]]]
        if {[dict exists $size nx]} {
            dict set params nx [dict get $size nx]
            dict set params snake 1
        }
    } else {
        set nf [dict get $size nf]
        set finger [expr {round([dict get $size W] * $width_scale / $nf * 200) / 200.0}]
        set params [dict merge [sky130::${model}_defaults] \
            [list w $finger l [dict get $size L] nf $nf]]
    }
    set rail [rail_net $band_name $side]
    set gate_far [expr {!$is_res && [lindex $nets 0] eq $rail}]
    if {($side eq "above") != $gate_far} {
        dict set params topc 0
        dict set params botc 1
    } else {
        dict set params topc 1
        dict set params botc 0
    }
    dict set params [expr {$side eq "above" ? "viagt" : "viagb"}] 100

    box values [to_um $x] 0 [to_um $x] 0
    magic::gencell sky130::$model $name {*}$params
    set def [instance list celldef $name]
    writeall force $def
    set cell [read_mag $def.mag]
    lassign [dict get $cell fixed] fx1 fy1 fx2 fy2

    # rows meet their channel at the cell's fixed box
    if {$side eq "above"} {
        set ty [expr {[dict get $bands $band_name top] - $fy1}]
    } else {
        set ty [expr {[dict get $bands $band_name bottom] - $fy2}]
    }
    set tx [expr {$x - $fx1}]
    select cell $name
    move n [to_um [expr {$ty + $fy1}]]
    select clear
    dict set bands $band_name x_$side [expr {$x + $fx2 - $fx1 + $device_gap}]

    foreach r [shift [layer_rects $cell nwell] $tx $ty] {
        dict lappend wells $band_name,$side $r
    }

    set rail [rail_net $band_name $side]
    set toward [expr {$side eq "above" ? -1 : 1}]
    set metal [shift [layer_rects $cell metal1] $tx $ty]

    # guard ring to the rail
    set reach [expr {$side eq "above" ? -1e9 : 1e9}]
    foreach r $metal {
        lassign $r x1 y1 x2 y2
        if {$side eq "above"} {set reach [expr {max($reach, $y2)}]} else {set reach [expr {min($reach, $y1)}]}
    }
    set guard {}
    foreach r $metal {
        lassign $r x1 y1 x2 y2
        if {($side eq "above" && $y2 == $reach) || ($side eq "below" && $y1 == $reach)} {
            lappend guard $r
        }
    }
    set gx1 [tcl::mathfunc::min {*}[lmap r $guard {lindex $r 0}]]
    set gx2 [tcl::mathfunc::max {*}[lmap r $guard {lindex $r 2}]]
    set gy [expr {$reach - $toward * 23}]
    if {$side eq "above"} {
        dict set bands $band_name reach_above [expr {max([dict get $bands $band_name reach_above], $reach)}]
    } else {
        dict set bands $band_name reach_below [expr {min([dict get $bands $band_name reach_below], $reach)}]
    }

    if {$is_res} {
        # two terminal pads, the far one on the rail's side
        set pads [lsort -real -index 1 [shift [layer_rects $cell xpolycontact] $tx $ty]]
        lassign $nets near far
        set low [lindex $pads 0]
        set high [lindex $pads end]
        if {$side eq "above"} {set channel_pad $low; set rail_pad $high} else {set channel_pad $high; set rail_pad $low}
        foreach {pad net} [list $channel_pad $near $rail_pad $far] {
            lassign $pad x1 y1 x2 y2

            # the folded cell leaves its end contacts bare, so they get the straight cell's stack
            if {[dict exists $size nx]} {
                rect locali $x1 $y1 $x2 $y2
                rect viali [expr {$x1 + 16}] [expr {$y1 + 17}] [expr {$x2 - 16}] [expr {$y2 - 17}]
                rect metal1 [expr {$x1 + 10}] [expr {$y1 + 5}] [expr {$x2 - 10}] [expr {$y2 - 5}]
            }
            set cx [expr {($x1 + $x2) / 2}]
            set end [expr {$pad eq $channel_pad ? ($side eq "above" ? $y1 + 26 : $y2 - 26) : ($side eq "above" ? $y2 - 26 : $y1 + 26)}]
            if {$net eq $rail} {tie $band_name $side $cx $end} else {drop $band_name $net $cx $end}
        }
        guard_ties $band_name $side $gx1 $gx2 $gy
        return
    }

    lassign $nets gate even odd
    set strips [lsort -real -index 0 [shift [layer_rects $cell ndiffc pdiffc] $tx $ty]]
    set pads [shift [layer_rects $cell polycont] $tx $ty]

    # source and drain strips
    set index 0
    foreach s $strips {
        lassign $s x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2}]
        set net [expr {$index % 2 == 0 ? $even : $odd}]
        set near_end [expr {$side eq "above" ? $y1 + 20 : $y2 - 20}]
        set far_end [expr {$side eq "above" ? $y2 - 20 : $y1 + 20}]
        if {$net eq $rail} {
            tie $band_name $side $cx $far_end
        } else {
            drop $band_name $net $cx $near_end
        }
        incr index
    }

    # gate pads joined on each side, the two sides by a link right of the last strip
    lassign [lindex $strips end] sx1 sy1 sx2 sy2
    set gate_x [expr {($sx1 + $sx2) / 2 + 96}]
    set strip_mid [expr {($sy1 + $sy2) / 2}]
    set near_y ""
    set far_y ""
    foreach p $pads {
        lassign $p x1 y1 x2 y2
        set py [expr {($y1 + $y2) / 2}]
        if {($py < $strip_mid) == ($side eq "above")} {set near_y $py} else {set far_y $py}
    }
    foreach py [list $near_y $far_y] {
        if {$py eq ""} continue
        set left 1e9
        foreach p $pads {
            lassign $p x1 y1 x2 y2
            if {($y1 + $y2) / 2 == $py} {set left [expr {min($left, $x1 - 12)}]}
        }
        rect metal1 $left [expr {$py - 23}] [expr {$gate_x + 23}] [expr {$py + 23}]
    }
    if {$far_y ne "" && $near_y ne ""} {
        rect metal1 [expr {$gate_x - 23}] [expr {min($near_y, $far_y) - 23}] \
            [expr {$gate_x + 23}] [expr {max($near_y, $far_y) + 23}]
    }
    if {$gate eq $rail} {
        tie $band_name $side $gate_x $far_y
    } else {
        drop $band_name $gate $gate_x $near_y h
    }
    guard_ties $band_name $side $gx1 $gx2 $gy
}

# Guard ring to the rail at its two ends
proc guard_ties {band_name side gx1 gx2 gy} {
    tie $band_name $side [expr {$gx1 + 40}] $gy
    tie $band_name $side [expr {$gx2 - 40}] $gy
}

proc align {band_name} {
    global bands
    set x [expr {max([dict get $bands $band_name x_above], [dict get $bands $band_name x_below])}]
    dict set bands $band_name x_above $x
    dict set bands $band_name x_below $x
}

# Metal3 tracks, metal2 rails and the ties to them
proc rail_box {band_name side} {
    global bands rail_width rail_gap rail_right
    set x1 -400
    if {[info exists rail_right]} {
        set x2 $rail_right
    } else {
        set x2 [expr {max([dict get $bands $band_name x_above], [dict get $bands $band_name x_below]) + 300}]
    }
    if {$side eq "above"} {
        set y1 [expr {[dict get $bands $band_name reach_above] + $rail_gap}]
        return [list $x1 $y1 $x2 [expr {$y1 + $rail_width}]]
    }
    set y2 [expr {[dict get $bands $band_name reach_below] - $rail_gap}]
    return [list $x1 [expr {$y2 - $rail_width}] $x2 $y2]
}

proc finish_band {band_name} {
    global bands track_points track_of track_width via_size rails wells drops
    foreach side {above below} {
        # one well under the whole PMOS row
        if {[dict exists $wells $band_name,$side]} {
            set row [dict get $wells $band_name,$side]
            rect nwell [tcl::mathfunc::min {*}[lmap r $row {lindex $r 0}]] \
                [tcl::mathfunc::min {*}[lmap r $row {lindex $r 1}]] \
                [tcl::mathfunc::max {*}[lmap r $row {lindex $r 2}]] \
                [tcl::mathfunc::max {*}[lmap r $row {lindex $r 3}]]
        }
        lassign [rail_box $band_name $side] x1 y1 x2 y2
        rect metal2 $x1 $y1 $x2 $y2
        set half [expr {$via_size / 2}]
        set rail_y [expr {$side eq "above" ? $y1 + 1 : $y2 - 1}]
        set row {}
        foreach tie $rails {
            lassign $tie tie_band tie_side x y
            if {$tie_band ne $band_name || $tie_side ne $side} continue
            rect metal2 [expr {$x - $half}] $y [expr {$x + $half}] $rail_y
            lappend row [list $x $y]
            lappend drops [list [rail_net $band_name $side] [expr {$x - $half}] [expr {min($y, $rail_y) - 32}] \
                [expr {$x + $half}] [expr {max($y, $rail_y) + 32}]]
        }

        # ties closer than the wide-metal spacing become one block
        set row [lsort -integer -index 0 $row]
        for {set i 1} {$i < [llength $row]} {incr i} {
            lassign [lindex $row [expr {$i - 1}]] xa ya
            lassign [lindex $row $i] xb yb
            if {$xb - $xa < 2 * $half + 60 && $xb > $xa} {
                set from [expr {$side eq "above" ? max($ya, $yb) - 32 : min($ya, $yb) + 32}]
                rect metal2 $xa $from $xb $rail_y
            }
        }
    }

    foreach key [dict keys $track_points $band_name,*] {
        set net [lindex [split $key ,] 1]
        set xs [dict get $track_points $key]
        set ty [track_y $band_name [dict get $track_of $band_name $net]]
        set half [expr {$track_width / 2}]
        set left [expr {[tcl::mathfunc::min {*}$xs] - $half}]
        set right [expr {max([tcl::mathfunc::max {*}$xs] + $half, $left + 160)}]
        rect metal3 $left [expr {$ty - $half}] $right [expr {$ty + $half}]
    }
}

# A rail brought to a channel track in metal2, past the end of the rows
proc rail_drop {band_name side net x} {
    global track_of via2_size via_size drops track_points
    lassign [rail_box $band_name $side] x1 y1 x2 y2
    set ty [track_y $band_name [dict get $track_of $band_name $net]]
    set half [expr {$via_size / 2}]
    set from [expr {$side eq "above" ? $y1 : $y2}]
    rect metal2 [expr {$x - $half}] $from [expr {$x + $half}] $ty
    via2 $x $ty
    lappend drops [list $net [expr {$x - $half}] [expr {min($from, $ty)}] [expr {$x + $half}] [expr {max($from, $ty)}]]
    dict lappend track_points $band_name,$net $x
}

# Port label on metal, in the top cell
proc port_label {name layer x1 y1 x2 y2} {
    box values [to_um $x1] [to_um $y1] [to_um $x2] [to_um $y2]
    label $name c $layer
    port make
}

proc track_label {band_name net x} {
    global track_of track_width
    set ty [track_y $band_name [dict get $track_of $band_name $net]]
    set half [expr {$track_width / 2}]
    port_label $net metal3 [expr {$x - $half}] [expr {$ty - $half}] [expr {$x + $half}] [expr {$ty + $half}]
}

proc rail_label {band_name side net} {
    lassign [rail_box $band_name $side] x1 y1 x2 y2
    port_label $net metal2 $x1 $y1 [expr {$x1 + 200}] $y2
}

proc check_drops {} {
    global drops
    set count [llength $drops]
    set clashes {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $drops $i] net ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $drops $j] other bx1 by1 bx2 by2
            if {$net eq $other} {
                # drops of one net closer than the spacing are filled between
                set y1 [expr {max($ay1, $by1) - 40}]
                set y2 [expr {min($ay2, $by2) + 40}]
                if {$y2 > $y1 && $ax1 < $bx2 + 36 && $bx1 < $ax2 + 36} {
                    rect metal2 [expr {min($ax1, $bx1)}] $y1 [expr {max($ax2, $bx2)}] $y2
                }
                continue
            }
            if {$ax1 < $bx2 + 36 && $bx1 < $ax2 + 36 && $ay1 < $by2 + 36 && $by1 < $ay2 + 36} {
                lappend clashes "$net and $other near x = [to_um $ax1] and [to_um $bx1]"
            }
        }
    }
    if {[llength $clashes] > 0} {
        error "metal2 drops overlap: [join $clashes {; }]"
    }
}

# Offset of one row against the other, where their drops would meet
proc skip {band_name side amount} {
    global bands
    dict set bands $band_name x_$side [expr {[dict get $bands $band_name x_$side] + $amount}]
}

set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt

# Delay line in stage tiles
#
# Every finger of the line is a kit cell of its own (nf 1, no guard ring), so that neighbours can
# share a strip and each pad can face the side we want. The line is folded in two row pairs,
# each with its PMOS and NMOS facing a narrow middle where the gates and outputs meet.
set finger_cells [dict create]
set rows [dict create]

proc finger_pitch {l} {
    return [expr {round(($l + 0.29) * 200)}]
}

proc finger_count {size_name first step} {
    global sizes finger_max
    set count $first
    while {double([dict get $sizes $size_name W]) / $count > $finger_max} {
        incr count $step
    }
    return $count
}

# Finger spec {model w l pad gate}
proc spec {model size_name count pad gate} {
    global sizes
    set size [dict get $sizes $size_name]
    set w [expr {round(double([dict get $size W]) / $count * 200) / 200.0}]
    return [list $model $w [dict get $size L] $pad $gate]
}

proc move_instance {name dx dy} {
    select cell $name
    if {$dx != 0} {move [expr {$dx > 0 ? "e" : "w"}] [to_um [expr {abs($dx)}]]}
    if {$dy != 0} {move [expr {$dy > 0 ? "n" : "s"}] [to_um [expr {abs($dy)}]]}
    select clear
}

# One finger with its left strip at x and its diffusion edge at y. It stands above y when out is 1
# and hangs below when out is -1. A pad "in" faces y, one "out" the far side.
proc finger {name spec x y out {left_metal 100} {right_metal 100}} {
    global finger_cells
    lassign $spec model w l pad gate
    set params [dict merge [sky130::${model}_defaults] [list w $w l $l nf 1 guard 0 \
        viadrn $left_metal viasrc $right_metal]]
    set top [expr {($pad eq "out") == ($out > 0)}]
    dict set params topc $top
    dict set params botc [expr {!$top}]
    if {$pad eq "in"} {dict set params viagate 0}
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$params
    set def [instance list celldef $name]
    if {![dict exists $finger_cells $def]} {
        writeall force $def
        dict set finger_cells $def [read_mag $def.mag]
    }
    set cell [dict get $finger_cells $def]

    set all {}
    dict for {layer rects} [dict get $cell layers] {
        if {$layer ne "checkpaint"} {lappend all {*}$rects}
    }
    set bx [tcl::mathfunc::min {*}[lmap r $all {lindex $r 0}]]
    set by [tcl::mathfunc::min {*}[lmap r $all {lindex $r 1}]]
    set diff [layer_rects $cell pdiff ndiff pdiffc ndiffc]
    set dy1 [tcl::mathfunc::min {*}[lmap r $diff {lindex $r 1}]]
    set dy2 [tcl::mathfunc::max {*}[lmap r $diff {lindex $r 3}]]
    set strips [lsort -integer -index 0 [layer_rects $cell pdiffc ndiffc]]
    lassign [lindex $strips 0] sx1 sy1 sx2 sy2
    set dx [expr {$x - ($sx1 + $sx2) / 2}]
    set dy [expr {$out > 0 ? $y - $dy1 : $y - $dy2}]
    move_instance $name [expr {$dx + $bx}] [expr {$dy + $by}]

    lassign [lindex $strips end] rx1 ry1 rx2 ry2
    set f [dict create name $name model $model w $w l $l pad $pad gate_net $gate out $out \
        edge $y far [expr {$y + $out * ($dy2 - $dy1)}] height [expr {$dy2 - $dy1}] \
        left $x right [expr {($rx1 + $rx2) / 2 + $dx}] \
        diff_layer [expr {[string match *pfet* $model] ? "pdiff" : "ndiff"}]]
    dict set f gate [expr {([dict get $f left] + [dict get $f right]) / 2}]

    # Magic cuts the pad into pieces around its contact, so the pad is taken from the contact
    set contact [lindex [layer_rects $cell polycont] 0]
    if {$contact ne ""} {
        lassign [lindex [shift [list $contact] $dx $dy] 0] px1 py1 px2 py2
        dict set f poly [list [expr {$px1 - 16}] [expr {$py1 - 16}] [expr {$px2 + 16}] [expr {$py2 + 16}]]
        dict set f li [list [expr {$px1 - 16}] $py1 [expr {$px2 + 16}] $py2]
        dict set f m1 [expr {$pad eq "in" ? "" : [list [expr {$px1 - 12}] [expr {$py1 - 6}] [expr {$px2 + 12}] [expr {$py2 + 6}]]}]
    }
    return $f
}

# Offset between the strips of two neighbours. A source beside a switch keeps its own strip and
# a bridge of diffusion joins the two, because their widths differ and the LVT implant must keep
# 0.415 um from the other gate. Thin gates with pads on opposite sides are bridged as well, so
# that a pad clears the neighbour's gate.
proc junction {a b} {
    lassign $a model_a w_a l_a pad_a gate_a
    lassign $b model_b w_b l_b pad_b gate_b
    if {$model_a ne $model_b || $w_a != $w_b || $l_a != $l_b} {return 80}
    if {$pad_a ne $pad_b && $l_b < 0.33} {return 80}
    if {$pad_a eq $pad_b && $gate_a ne $gate_b && $l_b < 0.33} {
        error "pads of $gate_a and $gate_b side by side"
    }
    return 0
}

proc span {specs} {
    set total 0
    set previous ""
    foreach s $specs {
        if {$previous ne ""} {incr total [junction $previous $s]}
        incr total [finger_pitch [lindex $s 2]]
        set previous $s
    }
    return $total
}

# Diffusion and local interconnect between two strips of one net, over the shorter finger
proc bridge {a b xa xb} {
    set edge [dict get $a edge]
    set reach [expr {$edge + [dict get $a out] * min([dict get $a height], [dict get $b height])}]
    rect [dict get $a diff_layer] $xa $edge $xb $reach
    rect locali [expr {$xa - 17}] $edge [expr {$xb + 17}] $reach
    return $reach
}

proc join_fingers {a b} {
    if {[dict get $b left] > [dict get $a right]} {
        bridge $a $b [dict get $a right] [dict get $b left]
    }

    # thin pads of one gate side by side are merged
    if {[dict get $a pad] eq [dict get $b pad] && [dict get $a gate_net] eq [dict get $b gate_net] \
            && [dict get $b l] < 0.33} {
        foreach layer {poly li m1} paint {poly locali metal1} {
            if {[dict get $a $layer] eq "" || [dict get $b $layer] eq ""} continue
            lassign [dict get $a $layer] x1 y1 x2 y2
            rect $paint $x1 $y1 [lindex [dict get $b $layer] 2] $y2
        }
    }
}

# Stack of fingers, left to right
proc stack {prefix specs nets x y out} {
    set placed {}
    set previous ""
    set index 0
    foreach s $specs {
        if {$previous ne ""} {
            set x [expr {[dict get [lindex $placed end] right] + [junction $previous $s]}]
        }
        set metal {}
        foreach net [lrange $nets $index [expr {$index + 1}]] {
            lappend metal [expr {$net in {VDD VSS} ? 100 : 0}]
        }
        set f [finger $prefix$index $s $x $y $out {*}$metal]
        dict set f left_net [lindex $nets $index]
        dict set f right_net [lindex $nets [expr {$index + 1}]]
        if {$previous ne ""} {join_fingers [lindex $placed end] $f}
        lappend placed $f
        set previous $s
        incr index
    }
    return $placed
}

# A row pair: PMOS above its middle when sign is 1, below when -1
proc row_pair {name mid sign} {
    global rows
    dict set rows $name [dict create mid $mid sign $sign P {} N {}]
}

proc row_mid {row} {
    global rows
    return [dict get $rows $row mid]
}

# PMOS and NMOS stacks centred on x
proc column {name row x p_specs p_nets n_specs n_nets} {
    global rows
    set mid [dict get $rows $row mid]
    set sign [dict get $rows $row sign]
    set p [stack ${name}_p $p_specs $p_nets [expr {$x - [span $p_specs] / 2}] \
        [expr {$mid + $sign * 100}] $sign]
    set n [stack ${name}_n $n_specs $n_nets [expr {$x - [span $n_specs] / 2}] \
        [expr {$mid - $sign * 100}] [expr {-$sign}]]
    dict set rows $row P [concat [dict get $rows $row P] $p]
    dict set rows $row N [concat [dict get $rows $row N] $n]
    return [list $p $n]
}

# Strips of one net in a stack
proc strips_of {fingers net} {
    set xs {}
    foreach f $fingers {
        if {[dict get $f left_net] eq $net} {lappend xs [dict get $f left]}
        if {[dict get $f right_net] eq $net} {lappend xs [dict get $f right]}
    }
    return [lsort -integer -unique $xs]
}

# The node between a source and its switch: its strips, one of each bridged pair, joined by a
# metal2 bar at half the height of the shorter fingers
proc stack_bar {fingers net} {
    set f [lindex $fingers 0]
    set height [tcl::mathfunc::min {*}[lmap g $fingers {dict get $g height}]]
    set y [expr {[dict get $f edge] + [dict get $f out] * $height / 2}]
    set xs {}
    foreach x [strips_of $fingers $net] {
        if {[llength $xs] == 0 || $x - [lindex $xs end] > 100} {lappend xs $x}
    }
    foreach x $xs {
        square viali $x $y 34
        via1 $x $y
    }
    rect metal2 [expr {[lindex $xs 0] - 26}] [expr {$y - 26}] [expr {[lindex $xs end] + 26}] [expr {$y + 26}]
}

# Output strips of the PMOS and NMOS joined across the middle in metal1. The strips carry
# metal1 only at this end, to keep them from coupling along the fingers.
proc output {row x} {
    set mid [row_mid $row]
    foreach y [list [expr {$mid - 130}] [expr {$mid + 130}]] {square viali $x $y 34}
    rect metal1 [expr {$x - 23}] [expr {$mid - 160}] [expr {$x + 23}] [expr {$mid + 160}]
}

# Middle pads joined in poly
proc gate_runs {p_fingers n_fingers} {
    set runs {}
    set run {}
    foreach f $p_fingers {
        if {[dict get $f pad] eq "in"} {
            lappend run $f
        } elseif {[llength $run] > 0} {
            lappend runs $run
            set run {}
        }
    }
    if {[llength $run] > 0} {lappend runs $run}
    set pads [concat $p_fingers $n_fingers]
    foreach run $runs {
        set x1 [dict get [lindex $run 0] poly]
        set x2 [dict get [lindex $run end] poly]
        set ys {}
        foreach f $pads {
            if {[dict get $f pad] ne "in"} continue
            set gate [dict get $f gate]
            if {$gate < [lindex $x1 0] || $gate > [lindex $x2 2]} continue
            lappend ys [lindex [dict get $f poly] 1] [lindex [dict get $f poly] 3]
        }
        rect poly [lindex $x1 0] [tcl::mathfunc::min {*}$ys] [lindex $x2 2] [tcl::mathfunc::max {*}$ys]
    }
    return $runs
}

# Landing on a gate run
proc landing {row run x {dy 0}} {
    set mid [row_mid $row]
    set left [lindex [dict get [lindex $run 0] li] 0]
    set right [lindex [dict get [lindex $run end] li] 2]
    set y [expr {$mid + $dy}]
    if {$x < $left} {
        set x1 [expr {$x - 17}]
        set x2 [expr {$left + 30}]
    } else {
        set x1 [expr {$right - 30}]
        set x2 [expr {$x + 17}]
    }
    rect locali $x1 [expr {min($mid - 53, $y - 20)}] $x2 [expr {max($mid + 53, $y + 20)}]
    square viali $x $y 34
    rect metal1 [expr {$x - 29}] [expr {$y - 29}] [expr {$x + 29}] [expr {$y + 29}]
}

proc hwire {layer x1 x2 y half} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 half} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc stack_via {x y} {
    via1 $x $y
    via2 $x $y
}

proc stage_specs {} {
    global nfet nlvt pfet plvt
    set specs [dict create]
    foreach side {p n} rail {VDD VSS} node {PS NS} bias {VP VN} model [list $plvt $nfet] \
            switch [list $pfet $nlvt] {
        set count [finger_count stage_source_$side 2 4]
        set half [expr {$count / 2}]
        set source [spec $model stage_source_$side $count out $bias]
        set specs_side [concat [lrepeat $half $source] [lrepeat 2 [spec $switch stage_switch_$side 2 in IN]] \
            [lrepeat $half $source]]
        set nets {}
        for {set i 0} {$i <= $half} {incr i} {lappend nets [expr {$i % 2 ? $node : $rail}]}
        lappend nets OUT
        for {set i $half} {$i >= 0} {incr i -1} {lappend nets [expr {$i % 2 ? $node : $rail}]}
        dict set specs $side $specs_side
        dict set specs ${side}_nets $nets
    }
    return $specs
}

# One stage: the source halves outside and the switch pair in the middle of each stack. It
# takes its input from the left when dir is 1 and from the right when -1.
proc stage_tile {name row x dir} {
    set specs [stage_specs]
    lassign [column $name $row $x [dict get $specs p] [dict get $specs p_nets] \
        [dict get $specs n] [dict get $specs n_nets]] p n
    stack_bar $p PS
    stack_bar $n NS
    output $row $x
    set run [lindex [gate_runs $p $n] 0]
    set input [expr {$x - $dir * 110}]
    landing $row $run $input
    return [dict create out $x input $input p $p n $n run $run]
}

proc mux_specs {side {data D} {enable E}} {
    global pfet nlvt
    set model [expr {$side eq "p" ? $pfet : $nlvt}]
    set data [spec $model mux_tri_$side 2 in $data]
    set enable [spec $model mux_tri_$side 2 out $enable]
    return [list $data $enable $enable $data]
}

# Tristate pair of the mux
proc mux_unit {name row x data p_enable n_enable} {
    lassign [column $name $row $x [mux_specs p $data $p_enable] {VDD PL MUXB PL VDD} \
        [mux_specs n $data $n_enable] {VSS NL MUXB NL VSS}] p n
    stack_bar $p PL
    stack_bar $n NL
    output $row $x

    # the two data pads joined in poly under the output
    set runs [gate_runs $p $n]
    set mid [row_mid $row]
    rect poly [lindex [dict get [lindex $runs 0 0] poly] 2] [expr {$mid - 20}] \
        [lindex [dict get [lindex $runs 1 0] poly] 0] [expr {$mid + 20}]
    return [dict create out $x runs $runs p $p n $n]
}

# Inverter of count fingers on each side, its output on every other strip. A single finger has
# its output on the right, or on the left when flipped.
proc inverter {name row x size_p size_n count model_p model_n {flip 0}} {
    set p_nets {}
    set n_nets {}
    for {set i 0} {$i <= $count} {incr i} {
        set is_out [expr {($i % 2) != $flip}]
        lappend p_nets [expr {$is_out ? "OUT" : "VDD"}]
        lappend n_nets [expr {$is_out ? "OUT" : "VSS"}]
    }
    lassign [column $name $row $x [lrepeat $count [spec $model_p $size_p $count in IN]] $p_nets \
        [lrepeat $count [spec $model_n $size_n $count in IN]] $n_nets] p n
    set outs [strips_of $p OUT]
    foreach out $outs {output $row $out}
    if {[llength $outs] > 1} {
        hwire metal1 [lindex $outs 0] [lindex $outs end] [row_mid $row] 23
    }
    set run [lindex [gate_runs $p $n] 0]
    return [dict create outs $outs run $run p $p n $n \
        left [expr {[dict get [lindex $run 0] gate] - 66}] right [expr {[dict get [lindex $run end] gate] + 66}]]
}

# Output to the next landing
proc link_out {row from to} {
    hwire metal1 $from $to [row_mid $row] 23
}

# Far edge of a row side
proc side_extent {row side} {
    global rows
    set fingers [dict get $rows $row $side]
    set f [lindex $fingers 0]
    set out [dict get $f out]
    set height [tcl::mathfunc::max {*}[lmap g $fingers {dict get $g height}]]
    return [list [expr {[dict get $f edge] + $out * $height}] $out]
}

# Far pad bar with stubs
proc pad_bar {row side net} {
    global rows
    lassign [side_extent $row $side] far out
    set y1 [expr {$far + $out * 41}]
    set y2 [expr {$far + $out * 87}]
    set xs {}
    foreach f [dict get $rows $row $side] {
        if {[dict get $f pad] ne "out" || [dict get $f gate_net] ne $net} continue
        lassign [dict get $f m1] x1 py1 x2 py2
        rect metal1 $x1 [expr {min($py1, $y1, $y2)}] $x2 [expr {max($py2, $y1, $y2)}]
        lappend xs $x1 $x2
    }
    set bar [list [tcl::mathfunc::min {*}$xs] [expr {min($y1, $y2)}] [tcl::mathfunc::max {*}$xs] [expr {max($y1, $y2)}]]
    rect metal1 {*}$bar
    return $bar
}

# Far pads of one gate
proc far_pads {fingers net} {
    set boxes {}
    foreach f $fingers {
        if {[dict get $f pad] eq "out" && [dict get $f gate_net] eq $net} {lappend boxes [dict get $f m1]}
    }
    return [list [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 0}]] [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 1}]] \
        [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 2}]] [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 3}]]]
}

# Rail with its tap
proc rail {net x1 x2 y} {
    set tap [expr {$net eq "VDD" ? "nsubdiff" : "psubdiff"}]
    set contact [expr {$net eq "VDD" ? "nsubdiffcont" : "psubdiffcont"}]
    rect $tap $x1 [expr {$y - 40}] $x2 [expr {$y + 40}]
    rect $contact [expr {$x1 + 30}] [expr {$y - 17}] [expr {$x2 - 30}] [expr {$y + 17}]
    rect locali [expr {$x1 + 14}] [expr {$y - 17}] [expr {$x2 - 14}] [expr {$y + 17}]
    rect viali [expr {$x1 + 30}] [expr {$y - 17}] [expr {$x2 - 30}] [expr {$y + 17}]
    rect metal1 [expr {$x1 + 14}] [expr {$y - 50}] [expr {$x2 - 14}] [expr {$y + 50}]
    rect m2contact [expr {$x1 + 30}] [expr {$y - 26}] [expr {$x2 - 30}] [expr {$y + 26}]
    rect metal2 $x1 [expr {$y - 50}] $x2 [expr {$y + 50}]
}

# Rail strips of one side to their rail at y, in metal2 from a via at each strip's far end.
# Rail strips of two stacks closer than the diffusion spacing are bridged.
proc rail_ties {row side net y} {
    global rows
    set ties {}
    foreach f [dict get $rows $row $side] {
        foreach end {left right} {
            if {[dict get $f ${end}_net] eq $net} {lappend ties [list [dict get $f $end] $f]}
        }
    }
    set ties [lsort -integer -index 0 -unique $ties]
    set previous ""
    foreach tie $ties {
        lassign $tie x f
        set out [dict get $f out]
        set via_y [expr {[dict get $f far] - $out * 32}]
        via1 $x $via_y
        rect metal2 [expr {$x - 26}] [expr {min($via_y, $y)}] [expr {$x + 26}] [expr {max($via_y, $y)}]
        if {$previous ne "" && $x - [lindex $previous 0] < 120} {
            set xa [lindex $previous 0]
            set reach [bridge $f [lindex $previous 1] $xa $x]
            rect metal1 [expr {$xa - 23}] [dict get $f edge] [expr {$x + 23}] $reach
            rect metal2 $xa [expr {min($via_y, $y)}] $x [expr {max($via_y, $y)}]
        }
        set previous $tie
    }
}

# Pad bar, select tracks and rail beyond a row side
proc far_levels {row side tracks_from} {
    lassign [side_extent $row $side] far out
    set inner [expr {$far + $out * 145}]
    set levels [dict create]
    if {$tracks_from ne ""} {
        set first [expr {$tracks_from + $out * 100}]
        set second [expr {$first + $out * 136}]
        dict set levels tracks [list $first $second]
        set clear [expr {$second + $out * 70}]
        if {$out * ($clear - $inner) > 0} {set inner $clear}
    }
    dict set levels rail [expr {$inner + $out * 50}]
    return $levels
}

proc port_box {name layer box} {
    global line_ports
    dict set line_ports $name [list $layer {*}$box]
}

# Mux, five stages and regenerator. Row A carries the select inverters, the mux buffer, the two
# tristate pairs and stages 1 and 2. Row B, folded back under it, carries stages 3 to 5 and the
# regenerator, so that the regenerator sits under the mux and LINE crosses only the NMOS rows.
proc draw_line {} {
    global nlvt pfet line_ports finger_max sizes
    set line_ports [dict create]
    set tile [span [dict get [stage_specs] p]]
    if {[span [dict get [stage_specs] n]] > $tile} {set tile [span [dict get [stage_specs] n]]}
    foreach size {mux_tri_p mux_tri_n mux_sel_p mux_sel_n mux_out_p mux_out_n} count {2 2 1 1 1 1} {
        if {double([dict get $sizes $size W]) / $count > $finger_max} {error "$size is too wide for $count fingers"}
    }
    set unit [span [mux_specs p]]
    row_pair A 0 1
    set mid_a 0

    # row A: select inverters, mux buffer, tristate pairs, stages 1 and 2
    set sel1 [inverter sel1 A 0 mux_sel_p mux_sel_n 1 $pfet $nlvt]
    set sel2 [inverter sel2 A 288 mux_sel_p mux_sel_n 1 $pfet $nlvt]
    set buffer [inverter mux_out A 496 mux_out_p mux_out_n 1 $pfet $nlvt 1]
    set line_x [expr {496 + 44 + 200 + $unit / 2}]
    set line_unit [mux_unit mux_line A $line_x LINE SELD SELB]
    set x [expr {$line_x + $unit + 200}]
    set ref [mux_unit mux_ref A $x REFB SELB SELD]
    set x [expr {$x + $unit / 2 + 200 + $tile / 2}]
    set stages [dict create]
    dict set stages 1 [stage_tile stage1 A $x 1]
    dict set stages 2 [stage_tile stage2 A [expr {$x + $tile}] 1]

    # select, MUXB and LINE at the mux
    landing A [dict get $sel1 run] [dict get $sel1 left]
    port_box SEL metal1 [list [expr {[dict get $sel1 left] - 29}] -23 [expr {[dict get $sel1 left] + 29}] 23]
    landing A [dict get $sel2 run] [dict get $sel2 left]
    link_out A [lindex [dict get $sel1 outs] 0] [dict get $sel2 left]
    set refb_x [expr {[dict get [lindex [dict get $ref runs] 1 end] gate] + 66}]
    landing A [lindex [dict get $ref runs] 1] $refb_x
    port_box REFB metal1 [list [expr {$refb_x - 29}] -23 [expr {$refb_x + 29}] 23]
    set muxb_from [dict get $buffer right]
    set muxb_to [dict get $stages 1 input]
    landing A [dict get $buffer run] $muxb_from
    foreach x [list $muxb_from $muxb_to] {
        rect metal1 [expr {$x - 29}] -23 [expr {$x + 29}] 62
        via1 $x 30
    }
    foreach unit_out [list [dict get $ref out] [dict get $line_unit out]] {via1 $unit_out 30}
    rect metal2 [expr {$muxb_from - 32}] 4 [expr {$muxb_to + 32}] 56
    set mux_out [lindex [dict get $buffer outs] 0]
    port_box MUX metal1 [list [expr {$mux_out - 23}] -100 [expr {$mux_out + 23}] 100]
    port_box MUXB metal1 [list [expr {[dict get $ref out] - 23}] -100 [expr {[dict get $ref out] + 23}] 100]
    set line_land [expr {[dict get [lindex [dict get $line_unit runs] 1 end] gate] + 126}]
    landing A [lindex [dict get $line_unit runs] 1] $line_land -40
    rect metal1 [expr {$line_land - 29}] -107 [expr {$line_land + 29}] -17
    stack_via $line_land -75
    port_box LINE metal1 [list [expr {$line_land - 29}] -107 [expr {$line_land + 29}] -17]
    link_out A [dict get $stages 1 out] [dict get $stages 2 input]

    # far sides of row A, with two tracks of SELB and SELD beyond the mux's enable pads
    set top_pads [concat [far_pads [dict get $ref p] SELB] [far_pads [dict get $line_unit p] SELD]]
    set bottom_pads [concat [far_pads [dict get $ref n] SELD] [far_pads [dict get $line_unit n] SELB]]
    set top [far_levels A P [tcl::mathfunc::max [lindex $top_pads 3] [lindex $top_pads 7]]]
    set bottom [far_levels A N [tcl::mathfunc::min [lindex $bottom_pads 1] [lindex $bottom_pads 5]]]
    set vp_a [pad_bar A P VP]
    set vn_a [pad_bar A N VN]

    # SELB and SELD from the inverters to the enable pads, in metal4 beyond the pads so that LINE
    # can rise in metal3 under them
    foreach {net from p_cell p_track n_cell n_track} [list \
            SELB [lindex [dict get $sel1 outs] 0] $ref 0 $line_unit 0 \
            SELD [lindex [dict get $sel2 outs] 0] $line_unit 1 $ref 1] {
        set top_y [lindex [dict get $top tracks] $p_track]
        set bottom_y [lindex [dict get $bottom tracks] $n_track]
        set sel [expr {$net eq "SELB" ? $sel1 : $sel2}]
        foreach side {p n} track_y [list $top_y $bottom_y] cell [list $p_cell $n_cell] {
            set f [lindex [dict get $sel $side] 0]
            set from_y [expr {[dict get $f far] - [dict get $f out] * 32}]
            square viali $from $from_y 34
            via1 $from $from_y
            set to [dict get $cell out]
            lassign [far_pads [dict get $cell $side] $net] x1 y1 x2 y2
            set pad_y [expr {($y1 + $y2) / 2}]
            via1 $to $pad_y h
            foreach x [list $from $to] y [list $from_y $pad_y] {
                vwire metal2 $x $y $track_y 26
                via2 $x $track_y
                rect metal3 [expr {$x - 50}] [expr {$track_y - 50}] [expr {$x + 50}] [expr {$track_y + 50}]
                square via3 $x $track_y 64
            }
            hwire metal4 $from $to $track_y 34
        }
    }

    # row B under row A, stage 3 below stage 2
    set rail_vss [dict get $bottom rail]
    set height_n [expr {round(max(double([dict get $sizes stage_source_n W]) / [finger_count stage_source_n 2 4], \
        [dict get $sizes stage_switch_n W] / 2.0, double([dict get $sizes regen_n W]) / [finger_count regen_p 2 2]) * 200)}]
    set mid_b [expr {$rail_vss - 195 - 100 - $height_n}]
    row_pair B $mid_b -1
    set x3 [dict get $stages 2 out]
    foreach stage {3 4 5} {
        dict set stages $stage [stage_tile stage$stage B [expr {$x3 - ($stage - 3) * $tile}] -1]
    }
    set regen_count [finger_count regen_p 2 2]
    set regen_x [expr {[dict get $stages 5 out] - $tile / 2 - 200 - [finger_pitch [dict get $sizes regen_p L]] * $regen_count / 2}]
    set regen [inverter regen B $regen_x regen_p regen_n $regen_count $pfet $nlvt]
    foreach stage {3 4} {
        link_out B [dict get $stages $stage out] [dict get $stages [expr {$stage + 1}] input]
    }
    landing B [dict get $regen run] [dict get $regen right]
    link_out B [dict get $stages 5 out] [dict get $regen right]
    foreach stage {1 2 3 4 5} {
        set x [dict get $stages $stage out]
        set mid [row_mid [expr {$stage < 3 ? "A" : "B"}]]
        port_box S$stage metal1 [list [expr {$x - 23}] [expr {$mid - 100}] [expr {$x + 23}] [expr {$mid + 100}]]
    }

    # the fold from stage 2 down to stage 3, and LINE from the regenerator up to the mux
    set fold [dict get $stages 3 input]
    link_out A [dict get $stages 2 out] $fold
    stack_via $fold $mid_a
    vwire metal3 $fold $mid_a $mid_b 34
    stack_via $fold $mid_b
    set regen_out [lindex [dict get $regen outs] 0]
    stack_via $regen_out [expr {$mid_b + 60}]
    rect metal1 [expr {$regen_out - 26}] $mid_b [expr {$regen_out + 26}] [expr {$mid_b + 92}]
    set line_y [expr {$rail_vss - 100}]
    vwire metal3 $regen_out [expr {$mid_b + 60}] $line_y 34
    hwire metal3 $regen_out $line_land $line_y 34
    vwire metal3 $line_land $line_y -75 34

    # far sides of row B
    set bottom_b [far_levels B P ""]
    set vn_b [pad_bar B N VN]
    set vp_b [pad_bar B P VP]

    # rails, taps and wells
    set x1 -300
    set right [expr {[dict get $stages 2 out] + $tile / 2}]
    set join_vp [expr {$right + 300}]
    set join_vn [expr {$join_vp + 160}]
    set join_vdd [expr {$join_vn + 160}]
    set x2 [expr {$join_vdd + 200}]
    set rail_top [dict get $top rail]
    set rail_bottom [dict get $bottom_b rail]
    rail VDD $x1 $x2 $rail_top
    rail VSS $x1 $x2 $rail_vss
    rail VDD $x1 $x2 $rail_bottom
    rect nwell [expr {$x1 - 40}] $mid_a [expr {$x2 + 40}] [expr {$rail_top + 76}]
    rect nwell [expr {$x1 - 40}] [expr {$rail_bottom - 76}] [expr {$x2 + 40}] $mid_b
    rail_ties A P VDD $rail_top
    rail_ties A N VSS $rail_vss
    rail_ties B N VSS $rail_vss
    rail_ties B P VDD $rail_bottom

    # VP, VN and the two VDD rails joined right of the rows
    foreach net {VP VN} join [list $join_vp $join_vn] bar_a [list $vp_a $vn_a] bar_b [list $vp_b $vn_b] {
        set ys {}
        foreach bar [list $bar_a $bar_b] {
            lassign $bar bx1 by1 bx2 by2
            set y [expr {($by1 + $by2) / 2}]
            rect metal1 $bx2 $by1 [expr {$join + 32}] $by2
            via1 $join $y h
            via2 $join $y
            lappend ys $y
        }
        vwire metal3 $join {*}$ys 34
        port_box $net metal3 [list [expr {$join - 34}] [lindex $ys 1] [expr {$join + 34}] [lindex $ys 0]]
    }
    foreach y [list $rail_top $rail_bottom] {via2 $join_vdd $y}
    vwire metal3 $join_vdd $rail_top $rail_bottom 34
    port_box VDD metal2 [list $x1 [expr {$rail_top - 50}] [expr {$x1 + 200}] [expr {$rail_top + 50}]]
    port_box VSS metal2 [list $x1 [expr {$rail_vss - 50}] [expr {$x1 + 200}] [expr {$rail_vss + 50}]]
    return [dict create x1 $x1 x2 $x2 bottom [expr {$rail_bottom - 50}] top [expr {$rail_top + 50}] \
        rail_vss $rail_vss rail_bottom $rail_bottom join_vp $join_vp join_vn $join_vn \
        vp_y [expr {([lindex $vp_b 1] + [lindex $vp_b 3]) / 2}] \
        vn_y [expr {([lindex $vn_b 1] + [lindex $vn_b 3]) / 2}]]
}

# VCTRL branch with its band legs and their decode, NMOS above the channel and PMOS below
proc draw_branch {y_channel} {
    global nfet nlvt pfet plvt
    band branch $y_channel 29 VSS VDD
    tracks branch {N1A N2A N3A N5A} N1B G1 G2 G3 G4 G5 G6 G7 BAND0 VN BAND1 VA BAND2 VP \
        SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 {SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7} \
        SELB0 VDD SC VCTRL {N3B N5B N6A N7A} N7B

    # VCTRL device, degeneration and the fixed part of the branch current
    device branch_fixed_1 sky130_fd_pr__res_high_po_0p69 branch_fixed branch above {VA VSS}
    device branch_fixed_2 sky130_fd_pr__res_high_po_0p69 branch_fixed branch above {VA VSS}
    device branch_degen_1 sky130_fd_pr__res_high_po_0p69 branch_degen branch above {SC VSS}
    device branch_degen_2 sky130_fd_pr__res_high_po_0p69 branch_degen branch above {SC VSS}
    skip branch above 300
    device branch_vctrl $nfet branch_vctrl branch above {VCTRL SC VA}
    device branch_vn_diode $nfet branch_vn_diode branch above {VN VN VSS}
    device branch_vn_mirror $nfet branch_vn_mirror branch above {VN VSS VP}

    # Band legs in halves mirrored about the diode, so that every leg shares its centroid
    set order {7 6 5 4 3 2 1 0}
    device dummy_leg_left $plvt leg7 branch below {VDD VDD VDD} 0.5
    foreach half {a b} {
        if {$half eq "b"} {set order [lreverse $order]}
        if {$half eq "b"} {
            device branch_diode_b $plvt branch_diode branch below {VA VDD VA} 0.5
        }
        foreach leg $order {
            set gate [expr {$leg == 0 ? "VA" : "G$leg"}]
            device leg${leg}_$half $plvt leg$leg branch below [list $gate VDD VN] 0.5
        }
        if {$half eq "a"} {
            device branch_diode_a $plvt branch_diode branch below {VA VDD VA} 0.5
        }
    }
    device dummy_leg_right $plvt leg7 branch below {VDD VDD VDD} 0.5
    device branch_vp_diode $plvt branch_vp_diode branch below {VP VDD VP}

    # leg switches: pass device, pull-up and the bit inverter of each segment
    for {set leg 1} {$leg <= 7} {incr leg} {
        align branch
        device pass$leg $nlvt pass$leg branch above [list SEL$leg VA G$leg]
        device bit${leg}_n $nfet bit_n branch above [list SELB$leg VSS SEL$leg]
        device pullup$leg $pfet pullup branch below [list SEL$leg VDD G$leg]
        device bit${leg}_p $pfet bit_p branch below [list SELB$leg VDD SEL$leg]
    }

    # thermometer decode of BAND
    align branch
    foreach {name gate even odd} {
        decode_p10 BAND0 VDD N1A   decode_p11 BAND1 N1A N1B   decode_p12 BAND2 N1B SELB1
        decode_p20 BAND1 VDD N2A   decode_p21 BAND2 N2A SELB2
        decode_p30 BAND2 VDD N3A   decode_p31 BAND1 N3A SELB3   decode_p32 BAND0 N3A SELB3
        decode_p40 BAND2 VDD SELB4
        decode_p50 BAND2 VDD SELB5   decode_p51 BAND1 VDD N5A   decode_p52 BAND0 N5A SELB5
        decode_p60 BAND2 VDD SELB6   decode_p61 BAND1 VDD SELB6
        decode_p70 BAND2 VDD SELB7   decode_p71 BAND1 VDD SELB7   decode_p72 BAND0 VDD SELB7
    } {
        device $name $pfet logic branch below [list $gate $even $odd]
    }
    skip branch above 150
    foreach {name gate even odd} {
        decode_n0 VDD VSS SELB0
        decode_n10 BAND0 VSS SELB1   decode_n11 BAND1 VSS SELB1   decode_n12 BAND2 VSS SELB1
        decode_n20 BAND1 VSS SELB2   decode_n21 BAND2 VSS SELB2
        decode_n30 BAND2 VSS SELB3   decode_n31 BAND1 N3B SELB3   decode_n32 BAND0 VSS N3B
        decode_n40 BAND2 VSS SELB4
        decode_n50 BAND2 N5B SELB5   decode_n51 BAND1 VSS N5B   decode_n52 BAND0 VSS N5B
        decode_n60 BAND2 N6A SELB6   decode_n61 BAND1 VSS N6A
        decode_n70 BAND2 N7A SELB7   decode_n71 BAND1 N7B N7A   decode_n72 BAND0 VSS N7B
    } {
        device $name $nfet logic branch above [list $gate $even $odd]
    }
}

# Metal4 from a branch track up to the line's join of that net, right of the line
proc line_link {net x y} {
    global track_of track_points track_width
    set ty [track_y branch [dict get $track_of branch $net]]
    set half [expr {$track_width / 2}]
    rect metal4 [expr {$x - $half}] [expr {$ty - $half}] [expr {$x + $half}] [expr {$y + $half}]
    square via3 $x $ty 64
    square via3 $x $y 64
    rect metal3 [expr {$x - 50}] [expr {$ty - $half}] [expr {$x + 50}] [expr {$ty + $half}]
    rect metal3 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    dict lappend track_points branch,$net $x
}

proc line_labels {nets} {
    global line_ports
    foreach net $nets {
        port_label $net {*}[dict get $line_ports $net]
    }
}

if {$part eq "ac_ring"} {
    set top_cell ac_ring
    load $top_cell -force
    set line [draw_line]
    set line_bottom [dict get $line bottom]
    set resistor_height [expr {round((max([resistor_segment branch_fixed], [resistor_segment branch_degen]) + 7) * $um)}]
    draw_branch [expr {$line_bottom - 3 * $rail_gap - $rail_width - $resistor_height - 30 * $track_pitch}]
    if {[dict get $bands branch reach_above] > $line_bottom - $rail_gap - $rail_width - $rail_gap} {
        error "the branch rows reach into the delay line's rail"
    }
    set rail_right [expr {max([dict get $line x2] + 600, [dict get $bands branch x_above] + 300, \
        [dict get $bands branch x_below] + 300)}]

    # VP and VN up from the branch to the line's joins, VDD and VSS strapped on the right
    line_link VP [dict get $line join_vp] [dict get $line vp_y]
    line_link VN [dict get $line join_vn] [dict get $line vn_y]
    rail_drop branch below VDD [expr {$rail_right - 150}]
    finish_band branch
    check_drops
    foreach y [list [dict get $line rail_bottom] [dict get $line rail_vss]] {
        rect metal2 [dict get $line x2] [expr {$y - 50}] $rail_right [expr {$y + 50}]
    }
    lassign [rail_box branch below] x1 bottom_vdd_low x2 bottom_vdd_high
    lassign [rail_box branch above] x1 branch_vss_low x2 branch_vss_high
    foreach net {VDD VSS} strap_x [list [expr {$rail_right - 150}] [expr {$rail_right - 450}]] \
            from [list [expr {($bottom_vdd_low + $bottom_vdd_high) / 2}] [expr {($branch_vss_low + $branch_vss_high) / 2}]] \
            to [list [dict get $line rail_bottom] [dict get $line rail_vss]] {
        rect metal3 [expr {$strap_x - 100}] [expr {$from - 50}] [expr {$strap_x + 100}] [expr {$to + 50}]
        foreach y [list $from $to] {
            via2 [expr {$strap_x - 50}] $y
            via2 [expr {$strap_x + 50}] $y
        }
    }

    line_labels {MUX LINE REFB SEL VDD VSS}
    foreach net {VCTRL BAND0 BAND1 BAND2} {
        track_label branch $net [lindex [lsort -integer [dict get $track_points branch,$net]] 0]
    }
}

if {$part eq "line"} {
    set top_cell ac_ring_line
    load $top_cell -force
    draw_line
    line_labels {SEL REFB LINE MUX MUXB S1 S2 S3 S4 S5 VP VN VDD VSS}
}

select clear
save $top_cell
writeall force
gds write $top_cell.gds

# Magic's own rule check, for work on the drawing; signoff runs the kit's decks
if {[info exists env(RING_DRC)]} {
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    drc count total
    foreach {rule boxes} [drc listall why] {
        set places [lmap b [lrange $boxes 0 3] {lmap v $b {format %.3f [magic::i2u $v]}}]
        puts "DRC rule: $rule ([llength $boxes]) at $places um"
    }
}
quit -noprompt
