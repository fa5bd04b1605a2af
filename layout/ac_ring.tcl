# Delay line of annularclock drawn in Magic from the kit's device cells

# Sizes in um, as in the ring's leaves (W is the whole width, split over nf fingers)
set sizes {
    stage_source_p   {W 13    L 0.5  nf 3}
    stage_switch_p   {W 6     L 0.15 nf 2}
    stage_switch_n   {W 3     L 0.15 nf 2}
    stage_source_n   {W 5.2   L 0.3  nf 2}
    mux_sel_p        {W 0.84  L 0.15 nf 1}
    mux_sel_n        {W 0.42  L 0.15 nf 1}
    mux_tri_p        {W 6     L 0.15 nf 2}
    mux_tri_n        {W 3     L 0.15 nf 2}
    mux_out_p        {W 2     L 0.15 nf 1}
    mux_out_n        {W 1     L 0.15 nf 1}
    regen_p          {W 10    L 0.15 nf 2}
    regen_n          {W 5     L 0.15 nf 2}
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

# Nets carried on tracks between a row and its rail, so they stay out of the channel
set far_of [dict create]
set far_drops {}
set far_points [dict create]
set via2_at [dict create]
proc far_tracks {band_name side args} {
    global far_of
    set index 0
    foreach group $args {
        foreach net $group {
            dict set far_of $band_name,$side $net $index
        }
        incr index
    }
}

proc is_far {band_name side net} {
    global far_of
    return [expr {[dict exists $far_of $band_name,$side] && [dict exists [dict get $far_of $band_name,$side] $net]}]
}

proc far_count {band_name side} {
    global far_of
    if {![dict exists $far_of $band_name,$side]} {return 0}
    return [expr {[tcl::mathfunc::max {*}[dict values [dict get $far_of $band_name,$side]]] + 1}]
}

proc far_y {band_name side net} {
    global bands far_of track_pitch
    set out [expr {$side eq "above" ? 1 : -1}]
    set index [dict get $far_of $band_name,$side $net]
    return [expr {[dict get $bands $band_name reach_$side] + $out * (170 + $index * $track_pitch)}]
}

# Via at a far end, its metal2 drawn once the row's reach is known
proc far_drop {band_name side net x y {along v}} {
    global far_drops
    via1 $x $y $along
    lappend far_drops [list $band_name $side $net $x $y]
}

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
    global sizes bands device_gap wells far_drops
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
    set gate_far [expr {!$is_res && ([is_far $band_name $side [lindex $nets 0]] || [lindex $nets 0] eq $rail)}]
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
    set far_count [llength $far_drops]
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
        guard_ties $band_name $side $gx1 $gx2 $gy {}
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
        } elseif {[is_far $band_name $side $net]} {
            far_drop $band_name $side $net $cx $far_end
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
    } elseif {$gate_far} {
        far_drop $band_name $side $gate $gate_x $far_y h
    } else {
        drop $band_name $gate $gate_x $near_y h
    }
    guard_ties $band_name $side $gx1 $gx2 $gy [lrange $far_drops $far_count end]
}

# Guard ring to the rail at its two ends, moved inward clear of the device's far drops
proc guard_ties {band_name side gx1 gx2 gy device_far_drops} {
    set xs [lmap d $device_far_drops {lindex $d 3}]
    foreach {start step} [list [expr {$gx1 + 40}] 20 [expr {$gx2 - 40}] -20] {
        for {set x $start} {$x >= $gx1 + 40 && $x <= $gx2 - 40} {incr x $step} {
            set clear 1
            foreach fx $xs {
                if {abs($fx - $x) < 100} {set clear 0}
            }
            if {$clear} {
                tie $band_name $side $x $gy
                break
            }
        }
    }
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
    global track_pitch
    set count [far_count $band_name $side]
    set clearance [expr {$count > 0 ? 170 + ($count - 1) * $track_pitch + 40 + $rail_gap : $rail_gap}]
    if {$side eq "above"} {
        set y1 [expr {[dict get $bands $band_name reach_above] + $clearance}]
        return [list $x1 $y1 $x2 [expr {$y1 + $rail_width}]]
    }
    set y2 [expr {[dict get $bands $band_name reach_below] - $clearance}]
    return [list $x1 [expr {$y2 - $rail_width}] $x2 $y2]
}

proc finish_band {band_name} {
    global bands track_points track_of track_width via_size rails wells far_drops far_points drops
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
    # far drops and their tracks
    foreach far $far_drops {
        lassign $far far_band side net x y
        if {$far_band ne $band_name} continue
        set ty [far_y $band_name $side $net]
        rect metal2 [expr {$x - 26}] $y [expr {$x + 26}] $ty
        via2 $x $ty
        lappend drops [list $net [expr {$x - 26}] [expr {min($y, $ty) - 32}] [expr {$x + 26}] [expr {max($y, $ty) + 40}]]
        dict lappend far_points $band_name,$side,$net $x
    }
    foreach key [dict keys $far_points $band_name,*] {
        lassign [split $key ,] far_band side net
        set xs [dict get $far_points $key]
        set ty [far_y $band_name $side $net]
        set left [expr {[tcl::mathfunc::min {*}$xs] - $track_width / 2}]
        set right [expr {max([tcl::mathfunc::max {*}$xs] + $track_width / 2, $left + 160)}]
        rect metal3 $left [expr {$ty - $track_width / 2}] $right [expr {$ty + $track_width / 2}]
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

# Metal4 from one band's track to another's, left of the rows, so that it crosses the other tracks
proc link {net band_a band_b x} {
    global track_of track_points track_width
    set ya [track_y $band_a [dict get $track_of $band_a $net]]
    set yb [track_y $band_b [dict get $track_of $band_b $net]]
    set half [expr {$track_width / 2}]
    rect metal4 [expr {$x - $half}] [expr {min($ya, $yb) - $half}] [expr {$x + $half}] [expr {max($ya, $yb) + $half}]
    foreach y [list $ya $yb] {
        square via3 $x $y 64
        rect metal3 [expr {$x - 50}] [expr {$y - $half}] [expr {$x + 50}] [expr {$y + $half}]
    }
    dict lappend track_points $band_a,$net $x
    dict lappend track_points $band_b,$net $x
}

# The same from a far track
proc link_far {net band_a side_a band_b x} {
    global track_of far_points track_points track_width
    set ya [far_y $band_a $side_a $net]
    set yb [track_y $band_b [dict get $track_of $band_b $net]]
    set half [expr {$track_width / 2}]
    rect metal4 [expr {$x - $half}] [expr {min($ya, $yb) - $half}] [expr {$x + $half}] [expr {max($ya, $yb) + $half}]
    foreach y [list $ya $yb] {
        square via3 $x $y 64
        rect metal3 [expr {$x - 50}] [expr {$y - $half}] [expr {$x + 50}] [expr {$y + $half}]
    }
    dict lappend far_points $band_a,$side_a,$net $x
    dict lappend track_points $band_b,$net $x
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

# Injection mux, five stages and regenerator, PMOS above their channel and NMOS below
set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt

proc draw_line {} {
    global nfet nlvt pfet plvt
    band line 0 7 VDD VSS
    tracks line {S1 S3 S5 SEL} {S2 S4 SELB} SELD REFB MUX MUXB LINE

    # bias and the stack nodes between row and rail, so the channel holds only what switches
    far_tracks line above {PS1 PS2 PS3 PS4 PS5 PL PR} VP
    far_tracks line below {NS1 NS2 NS3 NS4 NS5 NL NR} VN

    # dummies at the row ends, so the mux and regenerator see the same neighbours as the stages
    device dummy_line_p_left $pfet stage_switch_p line above {VDD VDD VDD}
    device dummy_line_n_left $nlvt stage_switch_n line below {VSS VSS VSS}
    align line

    # select inverters, then the LINE and REFB tristates with their data devices at the rails
    device mux_sel_p_1 $pfet mux_sel_p line above {SEL VDD SELB}
    device mux_sel_n_1 $nlvt mux_sel_n line below {SEL VSS SELB}
    device mux_sel_p_2 $pfet mux_sel_p line above {SELB VDD SELD}
    device mux_sel_n_2 $nlvt mux_sel_n line below {SELB VSS SELD}
    align line
    device mux_data_line_p $pfet mux_tri_p line above {LINE VDD PL}
    device mux_enable_line_p $pfet mux_tri_p line above {SELD PL MUXB}
    device mux_enable_ref_p $pfet mux_tri_p line above {SELB PR MUXB}
    device mux_data_ref_p $pfet mux_tri_p line above {REFB VDD PR}
    skip line below 100
    device mux_data_line_n $nlvt mux_tri_n line below {LINE VSS NL}
    device mux_enable_line_n $nlvt mux_tri_n line below {SELB NL MUXB}
    device mux_enable_ref_n $nlvt mux_tri_n line below {SELD NR MUXB}
    device mux_data_ref_n $nlvt mux_tri_n line below {REFB VSS NR}
    align line
    device mux_out_p $pfet mux_out_p line above {MUXB VDD MUX}
    device mux_out_n $nlvt mux_out_n line below {MUXB VSS MUX}

    # five equal stages
    set input MUXB
    for {set stage 1} {$stage <= 5} {incr stage} {
        align line
        device stage${stage}_source_p $plvt stage_source_p line above [list VP VDD PS$stage]
        device stage${stage}_switch_p $pfet stage_switch_p line above [list $input PS$stage S$stage]
        device stage${stage}_switch_n $nlvt stage_switch_n line below [list $input NS$stage S$stage]
        device stage${stage}_source_n $nfet stage_source_n line below [list VN VSS NS$stage]
        set input S$stage
    }

    align line
    device regen_p $pfet regen_p line above {S5 VDD LINE}
    device regen_n $nlvt regen_n line below {S5 VSS LINE}
    align line
    device dummy_line_p_right $pfet stage_switch_p line above {VDD VDD VDD}
    device dummy_line_n_right $nlvt stage_switch_n line below {VSS VSS VSS}
}

# VCTRL branch with its band legs and their decode, NMOS above the channel and PMOS below
proc draw_branch {y_channel} {
    global nfet nlvt pfet plvt
    band branch $y_channel 29 VSS VDD
    tracks branch {N1A N2A N3A N5A} N1B G1 G2 G3 G4 G5 G6 G7 VN VA VP BAND0 BAND1 BAND2 \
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

if {$part eq "ac_ring"} {
    set top_cell ac_ring
    load $top_cell -force
    draw_line
    lassign [rail_box line below] x1 line_vss_bottom x2 y2
    set resistor_height [expr {round((max([resistor_segment branch_fixed], [resistor_segment branch_degen]) + 7) * $um)}]
    draw_branch [expr {$line_vss_bottom - 3 * $rail_gap - $rail_width - $resistor_height - 30 * $track_pitch}]
    if {[dict get $bands branch reach_above] > $line_vss_bottom - $rail_gap - $rail_width - $rail_gap} {
        error "the branch rows reach into the delay line's rail"
    }
    set rail_right [expr {max([dict get $bands line x_above], [dict get $bands line x_below], \
        [dict get $bands branch x_above], [dict get $bands branch x_below]) + 300}]

    # VP and VN down the left side, VDD tied across on the right, the two VSS rails merged
    link_far VP line above branch -640
    link_far VN line below branch -500
    rail_drop branch below VDD [expr {$rail_right - 150}]
    finish_band line
    finish_band branch
    check_drops
    lassign [rail_box branch above] x1 y1 x2 branch_vss_top
    rect metal2 -400 $branch_vss_top $rail_right $line_vss_bottom
    lassign [rail_box line above] x1 top_vdd_low x2 top_vdd_high
    lassign [rail_box branch below] x1 bottom_vdd_low x2 bottom_vdd_high
    set strap_x [expr {$rail_right - 150}]
    rect metal3 [expr {$strap_x - 100}] [expr {$bottom_vdd_low}] [expr {$strap_x + 100}] $top_vdd_high
    foreach y [list [expr {($top_vdd_low + $top_vdd_high) / 2}] [expr {($bottom_vdd_low + $bottom_vdd_high) / 2}]] {
        via2 [expr {$strap_x - 50}] $y
        via2 [expr {$strap_x + 50}] $y
    }

    foreach net {MUX LINE REFB SEL} {
        track_label line $net [lindex [lsort -integer [dict get $track_points line,$net]] 0]
    }
    foreach net {VCTRL BAND0 BAND1 BAND2} {
        track_label branch $net [lindex [lsort -integer [dict get $track_points branch,$net]] 0]
    }
    rail_label line above VDD
    rail_label line below VSS
}

if {$part eq "line"} {
    set top_cell ac_ring_line
    load $top_cell -force
    draw_line
    finish_band line
    check_drops
    foreach net {SEL REFB LINE MUX MUXB S1 S2 S3 S4 S5} {
        track_label line $net [lindex [lsort -integer [dict get $track_points line,$net]] 0]
    }
    foreach {net side} {VP above VN below} {
        set x [lindex [lsort -integer [dict get $far_points line,$side,$net]] 0]
        set y [far_y line $side $net]
        port_label $net metal3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    }
    rail_label line above VDD
    rail_label line below VSS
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
        puts "DRC rule: $rule ([llength $boxes]) at [lrange $boxes 0 8]"
    }
}
quit -noprompt
