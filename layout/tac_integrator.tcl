# tac_integrator layout

load tac_integrator
snap internal

# The guard ring sits 0.8 um above the gate, not at its minimum, so that the
# gate's via pad fits under it.
set guard_space 0.8
set ring_gap 2.4
set taps {}
set trunks {}

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# paint a via and its metals
proc via {level x y {size 0.2} {metal 0.4}} {
    set below [dict get {1 metal1 2 metal2 3 metal3 4 metal4 5 metal5 6 metal6} $level]
    set above [dict get {1 metal2 2 metal3 3 metal4 4 metal5 5 metal6 6 metal7} $level]
    set mh [expr {$metal / 2.0}]
    set vh [expr {$size / 2.0}]
    rect $below [expr {$x - $mh}] [expr {$y - $mh}] [expr {$x + $mh}] [expr {$y + $mh}]
    rect $above [expr {$x - $mh}] [expr {$y - $mh}] [expr {$x + $mh}] [expr {$y + $mh}]
    rect via$level [expr {$x - $vh}] [expr {$y - $vh}] [expr {$x + $vh}] [expr {$y + $vh}]
}

# stack vias between two metals
proc stack {x y from to} {
    set sizes {1 {0.2 0.4} 2 {0.2 0.3} 3 {0.2 0.4} 4 {0.2 0.4} 5 {0.8 1.8} 6 {1.9 2.4}}
    set low [expr {min($from, $to)}]
    set high [expr {max($from, $to)}]
    for {set level $low} {$level < $high} {incr level} {
        lassign [dict get $sizes $level] size metal
        via $level $x $y $size $metal
    }
}

# Every device comes from the kit's generators with its gate contact on top and
# a guard ring. Source, drain, gate and ring each leave the device as metal2
# columns, which end on metal3 bars in the channel above or below the row.
# Vertical metal4 trunks join a net's bars across channels.

# record a wire from a device to its bar
proc tap {row net layer x y dir} {
    lappend ::taps [list $row $net $layer $x $y $dir]
}

# place a MOS and record its taps
# The generator centres the device in its ring with the gate 0.095 um low (one
# poly contact, on top), and spaces the contact columns L + 0.38 um apart.
proc mos {row name model w l nf x y drain gate source sdir {flip 0}} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$model $name w $w l $l nf $nf topc 1 botc 0 \
        conn_gates 1 viagate 0 guard 1 set_y_to_guard $::guard_space
    if {$flip} {
        select cell $name
        sideways
    }
    lassign [instance list abutment $name] rx1 ry1 rx2 ry2
    set ox [expr {($rx1 + $rx2) / 2.0}]
    set oy [expr {($ry1 + $ry2) / 2.0}]
    set pitch [expr {$l + 0.38}]
    set top [expr {$oy - 0.095 + $w / 2.0}]
    set bottom [expr {$oy - 0.095 - $w / 2.0}]
    set ddir [expr {$sdir eq "up" ? "down" : "up"}]
    set sign [expr {$flip ? -1 : 1}]
    set bulk [expr {[string match *pmos $model] ? "vdda" : "vssa"}]

    # route source and drain columns
    set down_columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$ox + $sign * ($k - $nf / 2.0) * $pitch}]
        if {$k % 2 == 0} {
            set net $drain
            set dir $ddir
        } else {
            set net $source
            set dir $sdir
        }
        if {$dir eq "up"} {
            tap $row $net metal2 $cx [expr {$top - 0.2}] up
        } else {
            tap $row $net metal2 $cx [expr {$bottom + 0.2}] down
            lappend down_columns $cx
        }
    }

    # put the gate pad over a downward column
    set gx [lindex $down_columns [expr {[llength $down_columns] / 2}]]
    rect metal1 [expr {min($ox, $gx) - 0.15}] [expr {$top + 0.14}] [expr {max($ox, $gx) + 0.15}] [expr {$top + 0.30}]
    rect metal1 [expr {$gx - 0.15}] [expr {$top + 0.14}] [expr {$gx + 0.15}] [expr {$top + 0.70}]
    rect metal2 [expr {$gx - 0.15}] [expr {$top + 0.40}] [expr {$gx + 0.15}] [expr {$top + 0.70}]
    rect via1 [expr {$gx - 0.1}] [expr {$top + 0.45}] [expr {$gx + 0.1}] [expr {$top + 0.65}]
    tap $row $gate metal2 $gx [expr {$top + 0.55}] up

    # tap the ring on the source side
    set ry [expr {$sdir eq "up" ? $ry2 : $ry1}]
    rect metal1 [expr {$rx1 - 0.15}] [expr {$ry - 0.15}] [expr {$rx1 + 0.15}] [expr {$ry + 0.15}]
    rect metal2 [expr {$rx1 - 0.15}] [expr {$ry - 0.15}] [expr {$rx1 + 0.15}] [expr {$ry + 0.15}]
    rect via1 [expr {$rx1 - 0.1}] [expr {$ry - 0.1}] [expr {$rx1 + 0.1}] [expr {$ry + 0.1}]
    tap $row $bulk metal2 $rx1 $ry $sdir
}

# size a MOS ring
proc ring_width {l nf} {
    return [expr {$nf * ($l + 0.38) + 1.02}]
}

proc ring_height {w} {
    return [expr {$w + 0.55 + 2 * $::guard_space}]
}

# place a group from x rightwards
proc group {row x yc items} {
    foreach item $items {
        lassign $item name model w l nf drain gate source sdir flip
        if {$flip eq ""} {set flip 0}
        set y [expr {$yc - [ring_height $w] / 2.0}]
        mos $row $name $model $w $l $nf $x $y $drain $gate $source $sdir $flip
        set x [expr {$x + [ring_width $l $nf] + $::ring_gap}]
    }
}

proc group_width {items} {
    set width [expr {-$::ring_gap}]
    foreach item $items {
        lassign $item name model w l nf
        set width [expr {$width + [ring_width $l $nf] + $::ring_gap}]
    }
    return $width
}

proc group_height {items} {
    set height 0
    foreach item $items {
        lassign $item name model w
        set height [expr {max($height, [ring_height $w])}]
    }
    return $height
}

# Devices by row, R1 at the top and R8 on the array
# Item fields: name model w l nf drain gate source source-side flip
set P sg13_hv_pmos
set N sg13_hv_nmos

set middle_rows [dict create \
    R6 [list [list d_m3 $P 10 1 1 dmir dmir vdda up] [list d_m4 $P 10 1 1 dump dmir vdda up]] \
    R7 [list \
        [list d_mt $N 10 1 1 dtail vbn vssa down] [list d_m1 $N 10 1 1 dmir vref dtail down] \
        [list d_m2 $N 10 1 1 dump dump dtail down]]]

set left_rows [dict create \
    R6 [list \
        [list s_r1d $P 3 0.4 1 intp spb intp up] [list s_r1 $P 8 0.4 2 intp sp i_pr up] \
        [list s_r2 $P 8 0.4 2 dump spb i_pr up]] \
    R7 [list \
        [list c_md5 $N 1 0.45 1 intp pd vssa down] [list s_n1 $N 6 0.45 1 vgp spb i_n down] \
        [list s_n2 $N 6 0.45 1 dump sp i_n down]] \
    R8 [list \
        [list r_pd1 $N 6.25 0.45 8 intp st intp down] [list r_p $N 7.14 0.45 14 intp stb vgp down] \
        [list r_pd2 $N 6.25 0.45 8 vgp st vgp down]]]

set right_rows [dict create \
    R6 [list [list s_p2 $P 7.5 0.4 2 dump spb i_p up] [list s_p1 $P 7.5 0.4 2 vgn sp i_p up]] \
    R7 [list \
        [list s_q2 $N 10 0.45 1 dump sp i_nr down] [list s_q1 $N 10 0.45 1 intn spb i_nr down] \
        [list s_q1d $N 1.5 0.45 1 intn sp intn down] [list c_md6 $N 1 0.45 1 intn pd vssa down]] \
    R8 [list \
        [list r_nd2 $N 6.25 0.45 8 vgn st vgn down] [list r_n $N 7.14 0.45 14 intn stb vgn down] \
        [list r_nd1 $N 6.25 0.45 8 intn st intn down]]]

# OTA devices, each drawn as two halves, with % for the side (p or n)
set ota_devices [dict create \
    m0 [list $N 7.5 1 6 tail% vbn vssa up] \
    m1 [list $N 8 0.6 4 f1% vref tail% down] \
    m2 [list $N 8 0.6 4 f2% vg%_amp tail% down] \
    m3 [list $P 7.8 1 10 f1% ib vdda up] \
    m4 [list $P 7.8 1 10 f2% ib vdda up] \
    m5 [list $P 8 0.5 4 x% vbpc f1% up] \
    m6 [list $P 8 0.5 4 int% vbpc f2% up] \
    m7 [list $N 7.2 1.2 5 x% vbnc y1% down] \
    m8 [list $N 7.2 1.2 5 int% vbnc y2% down] \
    m9 [list $N 7.2 0.6 5 y1% x% vssa down] \
    m10 [list $N 7.2 0.6 5 y2% x% vssa down]]

# Left half of each OTA row, from the row's end to its centre. The right half
# repeats it in reverse, so every device of both OTAs has its centroid on the
# centre line. The OTA that takes the outer place alternates from row to row,
# which evens out the wiring capacitance of the two sides' nets.
set ota_order [dict create \
    R1 {n_m3 p_m3 p_m4 n_m4} \
    R2 {p_m5 n_m5 n_m6 p_m6} \
    R3 {n_m7 p_m7 p_m8 n_m8} \
    R4 {p_m9 n_m9 n_m10 p_m10} \
    R5 {p_m0 n_m0 p_m1 n_m1 n_m2 p_m2}]

# bias devices at the ends of R1 and R3
set bias_ends [dict create \
    R1 [list \
        [list [list b_md1 $P 2 0.4 1 ib pdb vdda up] [list b_mb4 $P 6 1 2 vbn ib vdda up] \
            [list b_mb1 $P 6 1 2 ib ib vdda up]] \
        [list [list b_mb6 $P 6 1 2 vbnc ib vdda up] [list b_md2 $P 2 0.4 1 vbpc pdb vdda up] \
            [list b_mb2 $P 2.2 1 1 vbpc vbpc vdda up]]] \
    R3 [list \
        [list [list b_mb5 $N 10 1 1 vbn vbn vssa down] [list b_mb3 $N 10 1 1 vbpc vbn vssa down]] \
        [list [list b_mb7 $N 1.8 2 1 vbnc vbnc vssa down] [list b_md3 $N 2 0.45 1 vbn pd vssa down] \
            [list b_md4 $N 2 0.45 1 vbnc pd vssa down]]]]

# build one half of an OTA row
# Odd-finger halves on the right are flipped, so that drains and sources mirror too.
proc ota_half {keys half} {
    set result {}
    if {$half eq "b"} {set keys [lreverse $keys]}
    foreach key $keys {
        lassign [split $key _] side device
        lassign [dict get $::ota_devices $device] model w l nf
        set nets [string map [list % $side] [lrange [dict get $::ota_devices $device] 4 end]]
        set flip [expr {$half eq "b" && $nf % 2}]
        lappend result [list $key$half $model $w $l $nf {*}$nets $flip]
    }
    return $result
}

foreach row [dict keys $ota_order] {
    lassign {{} {}} left_end right_end
    if {[dict exists $bias_ends $row]} {lassign [dict get $bias_ends $row] left_end right_end}
    dict set left_rows $row [concat $left_end [ota_half [dict get $ota_order $row] a]]
    dict set right_rows $row [concat [ota_half [dict get $ota_order $row] b] $right_end]
}
set rows {R8 R7 R6 R5 R4 R3 R2 R1}

# list each side's own nets
foreach side {p n} {
    set side_nets($side) [list int$side vg$side]
    foreach fields [dict values $ota_devices] {
        foreach net [lrange $fields 4 6] {
            if {[string match *%* $net]} {lappend side_nets($side) [string map [list % $side] $net]}
        }
    }
}

# Conversion capacitor array
# Two core rows of six units in a checkerboard, ringed by dummy units. The
# top plates leave through channels above and below the core on metal6 and
# meet metal7 tracks; the bottom plates meet metal4 tracks.
set unit 31.0
set unit_gap 3.0
set channel 12.0
set columns 8
set array_width [expr {$columns * $unit + ($columns - 1) * $unit_gap}]
set xa [expr {-$array_width / 2.0}]
set ya [expr {-(4 * $unit + 2 * $channel + $unit_gap)}]
set row_bottom [list $ya [expr {$ya + $unit + $channel}] \
    [expr {$ya + 2 * $unit + $channel + $unit_gap}] [expr {$ya + 3 * $unit + 2 * $channel + $unit_gap}]]

proc unit_x {column} {
    return [expr {$::xa + $column * ($::unit + $::unit_gap)}]
}

# place every unit
puts "tac_integrator: drawing the capacitor array"
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        box [snap [unit_x $c]]um [snap [lindex $row_bottom $r]]um [snap [unit_x $c]]um [snap [lindex $row_bottom $r]]um
        magic::gencell sg13g2::cap_cmim cap_${r}_$c w 29.8 l 29.8
    }
}

# tab the core units: row 2 up into channel A, row 1 down into channel C
# The near tracks carry intp in channel A and intn in channel C, so that each
# side has one channel where its tabs are the short ones.
set channel_a [expr {[lindex $row_bottom 2] + $unit}]
set channel_c [lindex $row_bottom 1]
set left_edge [expr {$xa - 9.0}]
set right_edge [expr {-$xa + 9.0}]
set reach [dict create]
foreach r {1 2} {
    for {set j 0} {$j < 6} {incr j} {
        set cx [expr {[unit_x [expr {$j + 1}]] + $unit / 2.0}]
        if {$r == 2} {
            set side [expr {$j % 2 ? "n" : "p"}]
            set plate [expr {$channel_a - 1.0}]
            set dir 1
            set near [expr {$side eq "p"}]
        } else {
            set side [expr {$j % 2 ? "p" : "n"}]
            set plate [expr {$channel_c + 1.0}]
            set dir -1
            set near [expr {$side eq "n"}]
        }
        set base [expr {$r == 2 ? $channel_a : $channel_c}]
        set track [expr {$base + $dir * ($near ? 3.1 : 8.6)}]
        rect metal6 [expr {$cx - 9.0}] $plate [expr {$cx - 7.0}] [expr {$track + $dir * 1.2}]
        stack [expr {$cx - 8.0}] $track 6 7
        rect metal5 [expr {$cx + 7.0}] $plate [expr {$cx + 9.0}] [expr {$track + $dir * 0.6}]
        stack [expr {$cx + 8.0}] $track 4 5
        dict lappend reach $side,$r $cx
    }
}

# draw each side's tracks out to its edge
foreach r {1 2} {
    set base [expr {$r == 2 ? $channel_a : $channel_c}]
    set dir [expr {$r == 2 ? 1 : -1}]
    foreach side {p n} {
        set near [expr {($r == 2) == ($side eq "p")}]
        set track [expr {$base + $dir * ($near ? 3.1 : 8.6)}]
        set xs [dict get $reach $side,$r]
        if {$side eq "p"} {
            set top_from $left_edge
            set top_to [expr {[tcl::mathfunc::max {*}$xs] - 6.6}]
            set bottom_from [expr {$xa - 5.0}]
            set bottom_to [expr {[tcl::mathfunc::max {*}$xs] + 9.0}]
        } else {
            set top_from [expr {[tcl::mathfunc::min {*}$xs] - 9.4}]
            set top_to $right_edge
            set bottom_from [expr {[tcl::mathfunc::min {*}$xs] + 7.0}]
            set bottom_to [expr {-$xa + 5.0}]
        }
        rect metal7 $top_from [expr {$track - 1.2}] $top_to [expr {$track + 1.2}]
        rect metal4 $bottom_from [expr {$track - 0.5}] $bottom_to [expr {$track + 0.5}]
    }
}

# join the dummy ring and short its plates
set ring {}
for {set c 0} {$c < $columns} {incr c} {lappend ring [list 3 $c]}
foreach r {2 1 0} {lappend ring [list $r [expr {$columns - 1}]]}
for {set c [expr {$columns - 2}]} {$c >= 0} {incr c -1} {lappend ring [list 0 $c]}
foreach r {1 2 3} {lappend ring [list $r 0]}
for {set i 0} {$i < [llength $ring] - 1} {incr i} {
    lassign [lindex $ring $i] r1 c1
    lassign [lindex $ring [expr {$i + 1}]] r2 c2
    set x1 [expr {[unit_x $c1] + $unit / 2.0}]
    set y1 [expr {[lindex $row_bottom $r1] + $unit / 2.0}]
    set x2 [expr {[unit_x $c2] + $unit / 2.0}]
    set y2 [expr {[lindex $row_bottom $r2] + $unit / 2.0}]
    if {$y1 == $y2} {
        rect metal5 [expr {min($x1, $x2)}] [expr {$y1 - 3.0}] [expr {max($x1, $x2)}] [expr {$y1 + 3.0}]
        rect metal6 [expr {min($x1, $x2)}] [expr {$y1 - 3.0}] [expr {max($x1, $x2)}] [expr {$y1 + 3.0}]
        via 5 [expr {($x1 + $x2) / 2.0}] $y1 0.8 1.8
    } else {
        rect metal5 [expr {$x1 - 3.0}] [expr {min($y1, $y2)}] [expr {$x1 + 3.0}] [expr {max($y1, $y2)}]
        rect metal6 [expr {$x1 - 3.0}] [expr {min($y1, $y2)}] [expr {$x1 + 3.0}] [expr {max($y1, $y2)}]
    }
}
set array_top [expr {[lindex $row_bottom 3] + $unit}]
set ring_tie [expr {[lindex $row_bottom 3] + $unit / 2.0}]

# join each side's tracks at the array's edge
foreach sign {-1 1} {
    set outer [expr {$sign * ($xa - 8.0)}]
    set inner [expr {$sign * ($xa - 4.5)}]
    set lowest [expr {$channel_c - 9.8}]
    rect metal7 [expr {$outer - 1.0}] $lowest [expr {$outer + 1.0}] [expr {$array_top + 4.2}]
    stack $outer [expr {$array_top + 3.0}] 4 7
    rect metal4 [expr {$inner - 0.5}] [expr {$channel_c - 9.1}] [expr {$inner + 0.5}] [expr {$array_top + 3.0}]
}

# Rows
# A row's gate, up-going source or drain and ring taps end on bars in the
# channel above it, the rest in the channel below.
proc row_nets {row dir} {
    set nets {}
    foreach rowset {left_rows middle_rows right_rows} {
        if {![dict exists [set ::$rowset] $row]} continue
        foreach item [dict get [set ::$rowset] $row] {
            lassign $item name model w l nf drain gate source sdir
            set bulk [expr {$model eq $::P ? "vdda" : "vssa"}]
            if {$dir eq "up"} {lappend nets $gate}
            if {$sdir eq $dir} {lappend nets $source $bulk} else {lappend nets $drain}
        }
    }
    if {$row eq "R8"} {lappend nets [expr {$dir eq "up" ? "dump" : "vssa"}]}

    # keep the two sides' bars apart, in mirror order about the shared nets
    # The sides swap ends between up and down channels, so that where two
    # channels meet, the bars on either side of the join are the same side's.
    set sides [expr {$dir eq "up" ? {p n} : {n p}}]
    set first {}
    set shared {}
    set last {}
    foreach net [lsort -unique $nets] {
        if {$net in $::side_nets([lindex $sides 0])} {
            lappend first $net
        } elseif {$net in $::side_nets([lindex $sides 1])} {
            lappend last $net
        } else {
            lappend shared $net
        }
    }
    return [concat $first $shared [lreverse $last]]
}

proc bar_width {net} {
    return [expr {$net in {vdda vssa} ? 1.0 : 0.5}]
}

# stack a channel's bars from y
proc channel_bars {key nets y} {
    foreach net $nets {
        set width [bar_width $net]
        dict set ::bars $key,$net [expr {$y + $width / 2.0}]
        set y [expr {$y + $width + 0.5}]
    }
    return $y
}

proc row_height {row} {
    set height 0
    foreach rowset {left_rows middle_rows right_rows} {
        if {[dict exists [set ::$rowset] $row]} {
            set height [expr {max($height, [group_height [dict get [set ::$rowset] $row]])}]
        }
    }
    return [expr {$row eq "R8" ? max($height, 27.0) : $height}]
}

puts "tac_integrator: placing the rows"
set bars [dict create]
set row_center [dict create]
set y [channel_bars R8,down [row_nets R8 down] [expr {$array_top + 6.0}]]
foreach row $rows next [lrange $rows 1 end] {
    set height [row_height $row]
    dict set row_center $row [expr {$y + 1.0 + $height / 2.0}]
    set y [expr {$y + $height + 2.0}]
    set y [channel_bars $row,up [row_nets $row up] $y]
    if {$next ne ""} {
        set y [channel_bars $next,down [row_nets $next down] [expr {$y + 0.5}]]
    }
}

# place the groups, the reset switches at the array's corners
# The two halves of an OTA row meet at the centre line, and the steering
# switches keep 20 um from the dump follower between them.
foreach row $rows {
    set yc [dict get $row_center $row]
    set gap [expr {[dict exists $middle_rows $row] ? 20.0 : $ring_gap / 2.0}]
    if {[dict exists $left_rows $row]} {
        set items [dict get $left_rows $row]
        if {$row eq "R8"} {
            group $row [expr {$xa + 6.0}] $yc $items
        } else {
            group $row [expr {-$gap - [group_width $items]}] $yc $items
        }
    }
    if {[dict exists $middle_rows $row]} {
        set items [dict get $middle_rows $row]
        group $row [expr {-[group_width $items] / 2.0}] $yc $items
    }
    if {[dict exists $right_rows $row]} {
        set items [dict get $right_rows $row]
        if {$row eq "R8"} {
            group $row [expr {-$xa - 6.0 - [group_width $items]}] $yc $items
        } else {
            group $row $gap $yc $items
        }
    }
}

# dump capacitor between the reset switches
set yc [dict get $row_center R8]
box [snap -13.5]um [snap [expr {$yc - 13.5}]]um [snap -13.5]um [snap [expr {$yc - 13.5}]]um
magic::gencell sg13g2::cap_cmim c_dump w 25.8 l 25.8
tap R8 dump metal6 -6.0 [expr {$yc + 12.0}] up
tap R8 vssa metal5 6.0 [expr {$yc - 13.0}] down

# Trunks
# Fixed trunks first: the array's edge connections and the supplies. The dump
# capacitor's via stacks at x = -6 and 6 um keep other trunks away.
proc trunk {net x {width 0.44}} {
    lappend ::trunks [list $net $x $width]
}
trunk intp [expr {$xa - 8.0}]
trunk vgp [expr {$xa - 4.5}] 1.0
trunk intn [expr {-$xa + 8.0}]
trunk vgn [expr {-$xa + 4.5}] 1.0
trunk vssa 0.0 2.0
foreach x {-17.0 17.0} {trunk vdda $x 2.0}
set reserved {-6.0 6.0}

# give every other net that spans two channels a trunk
# Each starts at the net's leftmost tap and steps right past any trunk it would touch.
set bar_keys [dict create]
foreach key [dict keys $bars] {
    lassign [split $key ,] row dir net
    dict lappend bar_keys $net $key
}
proc trunk_span {net} {
    set ys {}
    foreach key [dict get $::bar_keys $net] {lappend ys [dict get $::bars $key]}
    return [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}
proc crowded {x net} {
    lassign [trunk_span $net] y1 y2
    foreach x0 $::reserved {
        if {abs($x - $x0) < 2.0} {return 1}
    }
    foreach entry $::trunks {
        lassign $entry other x0 width
        if {abs($x - $x0) > $width / 2.0 + 0.8} continue
        lassign [trunk_span $other] o1 o2
        if {$y1 <= $o2 + 1.0 && $o1 <= $y2 + 1.0} {return 1}
    }
    return 0
}
set fixed [lsort -unique [lmap entry $trunks {lindex $entry 0}]]
foreach net [lsort [dict keys $bar_keys]] {
    if {$net in $fixed || [llength [dict get $bar_keys $net]] < 2} continue
    set xs {}
    foreach entry $taps {
        if {[lindex $entry 1] eq $net} {lappend xs [lindex $entry 3]}
    }
    set x [tcl::mathfunc::min {*}$xs]
    while {[crowded $x $net]} {set x [expr {$x + 0.8}]}
    trunk $net $x
}

# draw the taps
puts "tac_integrator: wiring [llength $taps] taps"
set spans [dict create]
foreach entry $taps {
    lassign $entry row net layer x y dir
    set bar [dict get $bars $row,$dir,$net]
    set end [expr {$bar + ($dir eq "up" ? 0.15 : -0.15)}]
    switch $layer {
        metal2 {
            rect metal2 [expr {$x - 0.1}] [expr {min($y, $end)}] [expr {$x + 0.1}] [expr {max($y, $end)}]
            via 2 $x $bar 0.2 0.3
        }
        metal5 {
            rect metal5 [expr {$x - 1.0}] [expr {min($y, $bar)}] [expr {$x + 1.0}] [expr {max($y, $bar)}]
            stack $x $bar 5 3
        }
        metal6 {
            rect metal6 [expr {$x - 0.9}] [expr {min($y, $bar)}] [expr {$x + 0.9}] [expr {max($y, $bar)}]
            stack $x $bar 6 3
        }
    }
    dict lappend spans $net,$row,$dir $x
}

# draw the bars out to their trunks
foreach key [dict keys $bars] {
    lassign [split $key ,] row dir net
    set y [dict get $bars $key]
    set xs [dict get $spans $net,$row,$dir]
    foreach entry $trunks {
        if {[lindex $entry 0] eq $net} {lappend xs [lindex $entry 1]}
    }
    set half [expr {[bar_width $net] / 2.0}]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - $half}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + $half}]
}

# draw the trunks and their vias
foreach entry $trunks {
    lassign $entry net x width
    lassign [trunk_span $net] y1 y2

    # reach down to the array's edge and to the dummy ring
    switch $net {
        intp - intn {set y1 [expr {$array_top + 3.0}]}
        vgp - vgn {set y1 [expr {$array_top + 3.0}]}
        vssa {set y1 [expr {$ring_tie - 2.0}]}
    }
    set half [expr {$width / 2.0}]
    rect metal4 [expr {$x - $half}] [expr {$y1 - 0.3}] [expr {$x + $half}] [expr {$y2 + 0.3}]
    foreach key [dict get $bar_keys $net] {
        via 3 $x [dict get $bars $key] 0.2 0.4
    }
}

# tie the dummy ring to vssa
via 4 0.0 [expr {$ring_tie - 2.0}] 0.2 0.4

# label the ports on their trunks or bars
puts "tac_integrator: labelling ports"
set ports {vdda vssa vref st stb sp spb i_p i_n i_pr i_nr ib pd pdb intp intn vgp vgp_amp vgn vgn_amp}
set index 0
foreach net $ports {
    incr index
    set found 0
    foreach entry $trunks {
        lassign $entry name x width
        if {$name ne $net} continue
        lassign [trunk_span $net] y1 y2
        box [snap [expr {$x - 0.1}]]um [snap [expr {$y2 - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y2 + 0.1}]]um
        label $net c metal4
        set found 1
        break
    }
    if {!$found} {
        set key [lindex [dict get $bar_keys $net] 0]
        lassign [split $key ,] row dir
        set x [tcl::mathfunc::min {*}[dict get $spans $net,$row,$dir]]
        set y [dict get $bars $key]
        box [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
        label $net c metal3
    }
    select area label
    port make $index
}

# write the GDS
select top cell
puts "tac_integrator: [box values]"
gds write tac_integrator.gds
quit -noprompt
