# FLOORPLAN
# Three rows: four flops on top, the standard cells in the middle, and the other three flops with the
# compare gates and the output driver at the bottom, to keep the look-ahead and next-state nets short. In each row every
# diffusion bottom sits on the row's baseline. Gate and cell input pins rise on metal2 to tracks of metal3
# above the row, and sources, drains and outputs drop to tracks below it. A net in more than one channel
# is joined by one vertical metal4 strap. Every pin of a row sits in its own column, so no two metal2
# risers meet.

set pdk $::env(PDK_ROOT)/sky130A
addpath $pdk/libs.ref/sky130_fd_sc_hd/mag
# Magic starts in the project root, and the layout and its device cells go to build/layout.
file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag] {file delete $old}
snap internal
drc off
load counter -silent

# Tracks sit 0.7 um apart and straps 1.4 um apart. At 1.0 and 2.0 um the counter took 30 % more area and
# miscounted the same codes at ss_hot.
set track_pitch 0.7
set upper_base 3.8
set lower_base -1.1
set strap_pitch 1.4
# Tracks of each row's channels, from the top row down.
set row_tracks {{upper 8 lower 6} {upper 6 lower 6} {upper 8 lower 6}}
set row_y 0.0
set row -1
set local_nets {}

proc tracks {side row} {
    global row_tracks
    if {$row >= [llength $row_tracks]} {return 0}
    return [dict get [lindex $row_tracks $row] $side]
}

# PRIMITIVES
# Magic internal units are 5 nm.
proc u {v} {return [expr {int(round($v * 200.0))}]}
proc um {v} {return [expr {$v / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc centred {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Via1 with the extra enclosure along the riser.
proc via1 {x y {m1w 0.26} {m1h 0.32}} {
    centred metal1 $x $y $m1w $m1h
    centred metal2 $x $y 0.26 0.32
    centred via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    centred metal2 $x $y 0.28 0.37
    centred metal3 $x $y 0.33 0.33
    centred via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    centred metal3 $x $y 0.38 0.32
    centred metal4 $x $y 0.33 0.33
    centred via3 $x $y 0.32 0.32
}

# PINS
set pins {}

proc pin {net x y side} {
    global pins row
    lappend pins [list $net [format %.3f $x] $y $side$row]
}

# DEVICE CELLS
# Each size is generated once. The generator's w is the width of one finger.
proc device_cell {type w nf} {
    global device_cells device_names
    set key $type/$w/$nf
    if {[info exists device_cells($key)]} {return $device_cells($key)}
    if {$type == "n"} {
        set generator sky130::sky130_fd_pr__nfet_01v8
        set diff ndiff
    } else {
        set generator sky130::sky130_fd_pr__pfet_01v8
        set diff pdiff
    }
    set name [magic::gencell_makecell $generator w $w l 0.15 nf $nf guard 0 topc 1 botc 0 full_metal 1]
    load $name
    select top cell
    set cell_box [box values]
    select clear
    select area $diff
    set diff_box [select bbox]
    select clear
    select area ${diff}c
    set contact_box [select bbox]
    select clear
    select area polycont
    set poly_box [select bbox]
    select clear
    load counter
    lappend device_names $name
    set device_cells($key) [list $name $cell_box $diff_box $contact_box $poly_box]
    return $device_cells($key)
}

# DEVICES
# Places a device with its diffusion centred on x and its bottom on the baseline, and returns the
# diffusion's half width and the cell's box. Strips run drain, source for one finger and source, drain,
# source for two.
proc device {name type w nf x drain gate source} {
    global row_y local_nets local_strips local_gates centres device_strips
    set centres($name) $x
    lassign [device_cell $type $w $nf] cell cell_box diff_box contact_box poly_box
    lassign $cell_box cx1 cy1 cx2 cy2
    lassign $diff_box dx1 dy1 dx2 dy2
    lassign $contact_box kx1 ky1 kx2 ky2
    lassign $poly_box px1 py1 px2 py2
    set origin_x [expr {[u $x] - ($dx1 + $dx2) / 2}]
    set origin_y [expr {[u $row_y] - $dy1}]
    box values [expr {$origin_x + $cx1}] [expr {$origin_y + $cy1}] [expr {$origin_x + $cx1}] [expr {$origin_y + $cy1}]
    getcell $cell
    identify $name

    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [um [expr {$origin_x + $kx1 + 17 + $i * ($kx2 - $kx1 - 34) / $nf}]]
    }
    if {$nf == 1} {
        set nets [list $drain $source]
    } else {
        set nets [list $source $drain $source]
    }
    set y [expr {$row_y + 0.16}]
    set device_strips($name) $strips
    foreach strip $strips net $nets {
        if {[lsearch $local_nets $net] >= 0} {
            lappend local_strips($net) $strip
            continue
        }
        via1 $strip $y
        pin $net $strip $y lower
    }

    # GATE CONTACT
    set gate_y [um [expr {$origin_y + $py2 - 17}]]
    if {$nf == 1} {
        set gate_x [um [expr {$origin_x + ($px1 + $px2) / 2}]]
    } else {
        # Fingers are contacted alternately at the top and bottom, so a poly bar joins the first
        # finger to the second finger's top contact.
        set first [expr {([lindex $strips 0] + [lindex $strips 1]) / 2.0}]
        set gate_x [expr {([lindex $strips 1] + [lindex $strips 2]) / 2.0}]
        set diff_top [um [expr {$origin_y + $dy2}]]
        rect poly [expr {$first - 0.075}] [expr {$diff_top + 0.08}] [expr {$gate_x + 0.165}] [expr {$gate_y + 0.165}]
        centred metal1 $first [um [expr {$origin_y + $py1 + 17}]] 0.34 0.25
    }
    centred metal1 $gate_x [expr {$gate_y + 0.035}] 0.32 0.30
    if {[lsearch $local_nets $gate] >= 0} {
        lappend local_gates($gate) [list $gate_x $gate_y]
    } else {
        via1 $gate_x [expr {$gate_y + 0.05}] 0.32 0.26
        pin $gate $gate_x [expr {$gate_y + 0.05}] upper
    }

    set bottom [um [expr {$origin_y + $cy1}]]
    set top [um [expr {$origin_y + $cy2}]]
    return [list [um [expr {($dx2 - $dx1) / 2}]] [um [expr {$origin_x + $cx1}]] $bottom [um [expr {$origin_x + $cx2}]] $top]
}

# Substrate or well tap, tied down to its supply.
proc tap {type x} {
    global row_y
    if {$type == "n"} {
        set diff nsd
        set contact nsc
        set net vdd
    } else {
        set diff psd
        set contact psc
        set net vss
    }
    set y [expr {$row_y + 0.3}]
    rect $diff [expr {$x - 0.205}] [expr {$y - 0.3}] [expr {$x + 0.205}] [expr {$y + 0.3}]
    centred locali $x $y 0.17 0.41
    centred $contact $x $y 0.17 0.17
    centred metal1 $x $y 0.26 0.32
    centred mcon $x $y 0.17 0.17
    via1 $x $y
    pin $net $x $y lower
}

# ROWS
# A row starts at x with its baseline below the previous row's channels.
proc new_row {x} {
    global row row_y cursor previous row_tracks track_pitch upper_base lower_base
    if {$row >= 0} {
        set row_y [expr {$row_y + $lower_base - ([tracks lower $row] - 1) * $track_pitch \
            - $track_pitch - ([tracks upper [expr {$row + 1}]] - 1) * $track_pitch - $upper_base}]
    }
    incr row
    set cursor $x
    set previous start
}

proc gap_before {kind} {
    global previous
    switch -- $previous/$kind {
        start/p - start/n - start/cells {return 0.0}
        p/p - n/n - p/ntap - n/ptap {return 0.3}
        ntap/n {return 0.9}
        ptap/p - ptap/cells {return 0.9}
        cells/p {return 2.0}
    }
    error "no spacing from $previous to $kind"
}

# One device after the cursor. Returns what device gives: its half width and its box.
proc place {kind spec} {
    global cursor previous
    lassign $spec name w nf drain gate source extra
    if {$extra == ""} {set extra 0.0}
    set half [lindex [device_cell $kind $w $nf] 2]
    set half [um [expr {([lindex $half 2] - [lindex $half 0]) / 2}]]
    set x [expr {$cursor + [gap_before $kind] + $extra + $half}]
    set placed [device $name $kind $w $nf $x $drain $gate $source]
    set cursor [expr {$x + [lindex $placed 0]}]
    set previous $kind
    return $placed
}

# A group is its pfets in one n-well with a tap, then its nfets with a substrate tap.
proc group {pfets nfets} {
    global cursor previous row_y
    set well_x1 1e9
    set well_y1 [expr {$row_y - 0.18}]
    set well_y2 [expr {$row_y + 0.78}]
    foreach spec $pfets {
        lassign [place p $spec] half x1 y1 x2 y2
        if {$x1 < $well_x1} {set well_x1 $x1}
        if {$y1 < $well_y1} {set well_y1 $y1}
        if {$y2 > $well_y2} {set well_y2 $y2}
    }
    set x [expr {$cursor + [gap_before ntap] + 0.205}]
    tap n $x
    set cursor [expr {$x + 0.205}]
    set previous ntap
    rect nwell $well_x1 $well_y1 [expr {$cursor + 0.18}] $well_y2

    foreach spec $nfets {
        place n $spec
    }
    set x [expr {$cursor + [gap_before ptap] + 0.205}]
    tap p $x
    set cursor [expr {$x + 0.205}]
    set previous ptap
}

# TSPC FLOPS
# The input stage is a plain inverter for bit 0. The other flops clear through a last series input
# (clear), which for the reload flop is the upper half of the compare. The look-ahead flops take a list
# of inputs, nearest x first, and stack nfets of width input_w. A flop whose qb drives other blocks
# routes it through the channels like any other net.
proc flop {tag inputs clear output {options {}}} {
    global local_nets local_strips local_gates centres device_strips row_y
    set driver {2 1 1}
    set input_w 0.65
    set export_qb 0
    set inverted ""
    set inverter {1 0.5}
    set output_stage {1.5 1}
    dict with options {}
    lassign $driver pw pnf nw
    lassign $output_stage qb_pw y_nw
    set a a_$tag
    set x x_$tag
    set y y_$tag
    set qb qb_$tag
    set joined {}
    lappend local_nets $x
    if {!$export_qb} {lappend local_nets $qb}
    # The devices after xmp6 and before xmn7 leave room for the links of qb.
    set pfets [list [list xmp6_$tag $pw $pnf $output $qb vdd]]
    if {$inverted != ""} {
        lappend pfets [list xmp7_$tag [lindex $inverter 0] 1 $inverted $output vdd 0.12]
        lappend pfets [list xmp5_$tag 0.42 1 $qb rst_n vdd]
    } else {
        lappend pfets [list xmp5_$tag 0.42 1 $qb rst_n vdd 0.12]
    }
    lappend pfets \
        [list xmp4_$tag $qb_pw 1 $qb $y vdd] \
        [list xmp3_$tag 1 1 $y clk vdd]
    set input [lindex $inputs 0]
    if {$clear == ""} {
        lappend pfets \
            [list xmp1_$tag 1 1 $a $input vdd] \
            [list xmp2_$tag 1.5 1 $x clk $a]
        set nfets [list [list xmn1_$tag $input_w 1 $x $input vss]]
    } else {
        lappend pfets \
            [list xmp1_$tag 1.5 1 $x clk $a] \
            [list xmp8_$tag 1.5 1 $a $clear vdd]
        set names {xmp2 xmp9 xmp10}
        foreach net $inputs name [lrange $names 0 [expr {[llength $inputs] - 1}]] {
            lappend pfets [list ${name}_$tag 1.5 1 $a $net vdd]
        }
    }
    if {$clear != ""} {
        # The stack is placed from its ground end, so xmn1 sits next to xmn2 and the link of x.
        # Each device is turned so that its upper node faces the next one's, for a jumper.
        set nodes [list $x c_$tag f_$tag j_$tag]
        set names {xmn1 xmn10 xmn11}
        set stack {}
        set index 0
        foreach net $inputs name [lrange $names 0 [expr {[llength $inputs] - 1}]] {
            set stack [linsert $stack 0 [list ${name}_$tag $input_w 1 [lindex $nodes [expr {$index + 1}]] $net [lindex $nodes $index]]]
            incr index
        }
        set nfets [linsert $stack 0 [list xmn9_$tag $input_w 1 vss $clear [lindex $nodes $index]]]
        set joined [lrange $nodes 1 $index]
    }
    lappend nfets [list xmn2_$tag $y_nw 1 $y $x g_$tag 0.12]
    lappend nfets \
        [list xmn3_$tag $y_nw 1 g_$tag clk vss] \
        [list xmn4_$tag 2 1 $qb clk h_$tag] \
        [list xmn5_$tag 2 1 h_$tag $y k_$tag] \
        [list xmn6_$tag 2 1 k_$tag rst_n vss] \
        [list xmn7_$tag $nw 1 $output $qb vss 0.12]
    if {$inverted != ""} {
        lappend nfets [list xmn8_$tag [lindex $inverter 1] 1 $inverted $output vss]
    }
    lappend joined g_$tag h_$tag k_$tag
    foreach net $joined {lappend local_nets $net}
    group $pfets $nfets

    # LOCAL NODES
    # x and qb are the dynamic nodes of the flop, so they stay off the channels. Their drains meet on
    # metal1 bars under the row, x above qb, and metal1 links beside xmn1, xmp6 and xmn7 climb to the
    # gates they drive.
    local_net $x [expr {$row_y - 0.65}] [list [expr {[lindex $device_strips(xmn1_$tag) end] + 0.34}]]
    # The inner nodes of the nfet stacks join their neighbours' strips by a jumper under the row.
    foreach net $joined {
        local_net $net [expr {$row_y - 0.25}] {}
    }
    if {!$export_qb} {
        local_net $qb [expr {$row_y - 0.99}] [list [expr {[lindex $device_strips(xmp6_$tag) end] + 0.34}] \
            [expr {[lindex $device_strips(xmn7_$tag) 0] - 0.34}]]
    }
}

# Joins a local net's drains on a bar at lane and climbs at each link to the gate nearest it.
proc local_net {net lane links} {
    global local_strips local_gates row_y
    set ends $links
    foreach strip $local_strips($net) {
        rect metal1 [expr {$strip - 0.115}] [expr {$lane - 0.1}] [expr {$strip + 0.115}] $row_y
        lappend ends $strip
    }
    set ends [lsort -real $ends]
    rect metal1 [expr {[lindex $ends 0] - 0.115}] [expr {$lane - 0.1}] [expr {[lindex $ends end] + 0.115}] [expr {$lane + 0.1}]
    foreach link $links {
        set best ""
        foreach gate $local_gates($net) {
            if {$best == "" || abs([lindex $gate 0] - $link) < abs([lindex $best 0] - $link)} {set best $gate}
        }
        lassign $best gate_x gate_y
        rect metal1 [expr {$link - 0.07}] [expr {$lane - 0.1}] [expr {$link + 0.07}] [expr {$gate_y + 0.285}]
        if {$gate_x > $link} {
            rect metal1 [expr {$link - 0.07}] [expr {$gate_y + 0.085}] [expr {$gate_x + 0.16}] [expr {$gate_y + 0.285}]
        } else {
            rect metal1 [expr {$gate_x - 0.16}] [expr {$gate_y + 0.085}] [expr {$link + 0.07}] [expr {$gate_y + 0.285}]
        }
    }
}

# STANDARD CELLS
# Pin access points on each cell's li1, in cell units, chosen so that every pin has its own column and
# its metal1 pad clears the rails.
array set cell_pins {
    inv_1   {A {0.445 1.19 upper} Y {0.93 0.6 lower}}
    nor2_1  {A {1.12 1.2 upper} B {0.26 1.2 upper} Y {0.68 0.55 lower}}
    nor3_1  {A {1.6 1.2 upper} B {0.78 1.16 upper} C {0.26 1.16 upper} Y {0.22 0.52 lower}}
    or2_1   {A {1.14 1.2 upper} B {0.32 1.2 upper} X {1.9 0.55 lower}}
    xor2_1  {A {1.115 1.175 upper} B {0.55 1.22 upper} X {2.59 0.8 lower}}
    xnor2_1 {A {1.28 1.175 upper} B {0.55 1.22 upper} Y {2.975 0.6 lower}}
}
array set cell_widths {inv_1 1.38 nor2_1 1.38 nor3_1 1.84 or2_1 2.3 xor2_1 3.22 xnor2_1 3.22 tapvpwrvgnd_1 0.46}

proc cells {row} {
    global cursor previous cell_pins cell_widths row_y
    set cursor [expr {$cursor + [gap_before cells]}]
    foreach entry $row {
        lassign $entry name type connections
        box values [u $cursor] [u $row_y] [u $cursor] [u $row_y]
        getcell sky130_fd_sc_hd__$type
        if {$type == "tapvpwrvgnd_1"} {
            set x [expr {$cursor + 0.23}]
            via1 $x $row_y
            pin vss $x $row_y lower
            via1 $x [expr {$row_y + 2.72}]
            pin vdd $x [expr {$row_y + 2.72}] upper
        } else {
            identify $name
            foreach {port net} $connections {
                lassign [dict get $cell_pins($type) $port] px py side
                set x [expr {$cursor + $px}]
                set y [expr {$row_y + $py}]
                centred metal1 $x $y 0.34 0.26
                centred mcon $x $y 0.17 0.17
                centred metal2 $x $y 0.26 0.32
                centred via1 $x $y 0.26 0.26
                pin $net $x $y $side
            }
        }
        set cursor [expr {$cursor + $cell_widths($type)}]
    }
    set previous cells
}

# PLACEMENT
# q0n and q1 feed both look-ahead stacks, so bit 0 sits between e3 and e2.
new_row 0.0
flop q1 d1 rn q1 {driver {1.5 2 1.5}}
flop e3 {q0n q1 q2} rn e3 {input_w 1.3}
flop q0 q0n rn q0 {driver {1.5 2 2} output_stage {2.5 1.5} inverted q0n inverter {2 1} input_w 1}
flop e2 {q0n q1} rn e2 {input_w 1}

new_row 14.0
cells {
    {tap1 tapvpwrvgnd_1 {}}
    {xu13 xor2_1 {A q3 B m3 X k3}}
    {xu4 xor2_1 {A q3 B e3 X d3}}
    {xu12 xor2_1 {A q2 B m2 X k2}}
    {tap2 tapvpwrvgnd_1 {}}
    {xu3 xor2_1 {A q2 B e2 X d2}}
    {tap3 tapvpwrvgnd_1 {}}
    {xu2 xor2_1 {A q1 B q0 X d1}}
    {xu10 xor2_1 {A q0 B code0 X k0}}
    {xu11 xnor2_1 {A q1 B code1 Y k1}}
    {tap4 tapvpwrvgnd_1 {}}
    {xu9 xnor2_1 {A code3 B borrow Y m3}}
    {xu7 xnor2_1 {A code2 B code1 Y m2}}
    {tap5 tapvpwrvgnd_1 {}}
    {xu8 or2_1 {A code2 B code1 X borrow}}
    {tap6 tapvpwrvgnd_1 {}}
}

new_row 0.0
flop q3 d3 rn q3
flop q2 d2 rn q2

# COMPARE HALVES
group {
    {xmp13_low 2 1 p_low k0 vdd}
    {xmp14_low 2 1 match_low k1 p_low}
    {xmp13_high 2 1 p_high k2 vdd}
    {xmp14_high 2 1 match_high k3 p_high}
} {
    {xmn13_low 1 1 match_low k0 vss}
    {xmn14_low 1 1 match_low k1 vss}
    {xmn13_high 1 1 match_high k2 vss}
    {xmn14_high 1 1 match_high k3 vss}
}

flop r {match_low match_high} rn r {driver {1.5 2 1.5} input_w 1}

# OUTPUT DRIVER
group {
    {xmp20 2 2 rn r vdd}
    {xmp21 2 2 out rn vdd}
} {
    {xmn20 2 1 rn r vss}
    {xmn21 1 2 out rn vss}
}

# CHANNELS
# Each row has a channel of tracks above and below, and a net's pins in one channel share one track.
foreach entry $pins {
    lassign $entry net x y channel
    lappend columns($channel,$net) $x
    if {![info exists channels($net)] || [lsearch $channels($net) $channel] < 0} {
        lappend channels($net) $channel
    }
}

proc channel_extent {channel} {
    global row_tracks track_pitch upper_base lower_base rows_y
    regexp {^([a-z]+)([0-9]+)$} $channel all side index
    set y [lindex $rows_y $index]
    set depth [expr {([tracks $side $index] - 1) * $track_pitch}]
    if {$side == "upper"} {
        return [list [expr {$y + $upper_base - 0.4}] [expr {$y + $upper_base + $depth + 0.4}]]
    }
    return [list [expr {$y + $lower_base - $depth - 0.4}] [expr {$y + $lower_base + 0.4}]]
}

proc track_y {channel index} {
    global track_pitch upper_base lower_base rows_y
    regexp {^([a-z]+)([0-9]+)$} $channel all side row
    set y [lindex $rows_y $row]
    if {$side == "upper"} {
        return [expr {$y + $upper_base + $index * $track_pitch}]
    }
    return [expr {$y + $lower_base - $index * $track_pitch}]
}

set rows_y {}
set y 0.0
for {set index 0} {$index <= $row} {incr index} {
    lappend rows_y $y
    set y [expr {$y + $lower_base - ([tracks lower $index] - 1) * $track_pitch - $track_pitch \
        - ([tracks upper [expr {$index + 1}]] - 1) * $track_pitch - $upper_base}]
}

# STRAPS
# A strap sits near the middle of its net, clear of the net's own risers and of every strap that
# shares part of its height.
set straps {}
foreach net [lsort [array names channels]] {
    if {[llength $channels($net)] < 2} continue
    set all {}
    set low 1e9
    set high -1e9
    foreach channel $channels($net) {
        set all [concat $all $columns($channel,$net)]
        lassign [channel_extent $channel] y1 y2
        if {$y1 < $low} {set low $y1}
        if {$y2 > $high} {set high $y2}
    }
    set want [expr {round(50.0 * ([tcl::mathfunc::min {*}$all] + [tcl::mathfunc::max {*}$all])) / 100.0}]
    for {set step 0} {1} {incr step} {
        set x [expr {$want + (($step % 2) ? -1 : 1) * (($step + 1) / 2) * 0.05}]
        set free 1
        foreach strap $straps {
            lassign $strap other used y1 y2
            if {abs($used - $x) < $strap_pitch && $y1 < $high && $y2 > $low} {set free 0; break}
        }
        foreach column $all {
            if {abs($column - $x) < 0.5} {set free 0; break}
        }
        if {$free} break
    }
    lappend straps [list $net $x $low $high]
    foreach channel $channels($net) {
        lappend columns($channel,$net) $x
    }
}

# TRACKS
# Nets are packed in order of importance, each on the track nearest the row that is free along its
# length, so the nets that set the count's speed get the shortest risers. The clock takes the track
# next to the row, and the track beyond it stays empty along its length.
proc importance {net} {
    if {$net == "clk"} {return 0}
    if {[regexp {^(d[0-3]|de[23]|q[0-3]|q[12]n|e[23]|r|rn|match_low|match_high|k[0-3])$} $net]} {return 1}
    if {[regexp {^(x|y|qb)_} $net]} {return 2}
    return 3
}

set channel_names {}
foreach key [array names columns] {
    set channel [lindex [split $key ,] 0]
    if {[lsearch $channel_names $channel] < 0} {lappend channel_names $channel}
}
foreach channel [lsort $channel_names] {
    set spans {}
    foreach key [array names columns $channel,*] {
        set net [lindex [split $key ,] 1]
        set x1 [expr {[tcl::mathfunc::min {*}$columns($key)] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$columns($key)] + 0.3}]
        if {$x2 - $x1 < 1.0} {set x2 [expr {$x1 + 1.0}]}
        lappend spans [list [importance $net] [expr {$x1 - $x2}] $net $x1 $x2]
    }
    regexp {^([a-z]+)([0-9]+)$} $channel all side index
    set limit [tracks $side $index]
    set used {}
    for {set index 0} {$index < $limit} {incr index} {lappend used {}}
    foreach span [lsort -index 0 -integer [lsort -index 1 -real $spans]] {
        lassign $span rank length net x1 x2
        for {set index 0} {$index < $limit} {incr index} {
            set free 1
            foreach {a b} [lindex $used $index] {
                if {$x1 < $b + 0.5 && $x2 + 0.5 > $a} {set free 0; break}
            }
            if {$free} break
        }
        if {$index >= $limit} {error "channel $channel needs more than $limit tracks"}
        lset used $index [concat [lindex $used $index] $x1 $x2]
        if {$net == "clk"} {lset used [expr {$index + 1}] [concat [lindex $used [expr {$index + 1}]] $x1 $x2]}
        set y [track_y $channel $index]
        set track($channel,$net) [list $y $x1 $x2]
        rect metal3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    }
    set depth 0
    for {set index 0} {$index < $limit} {incr index} {
        if {[llength [lindex $used $index]]} {set depth [expr {$index + 1}]}
    }
    puts "counter: channel $channel uses $depth tracks"
}

# RISERS
foreach entry $pins {
    lassign $entry net x y channel
    set track_y [lindex $track($channel,$net) 0]
    if {[string match upper* $channel]} {
        rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $track_y
    } else {
        rect metal2 [expr {$x - 0.13}] $track_y [expr {$x + 0.13}] $y
    }
    via2 $x $track_y
}

foreach strap $straps {
    lassign $strap net x
    set ys {}
    foreach channel $channels($net) {
        lappend ys [lindex $track($channel,$net) 0]
    }
    set ys [lsort -real $ys]
    rect metal4 [expr {$x - 0.165}] [lindex $ys 0] [expr {$x + 0.165}] [lindex $ys end]
    foreach y $ys {
        via3 $x $y
    }
    set strap_of($net) [list $x [lindex $ys 0] [lindex $ys end]]
}

# LABELS
# Ports in the subcircuit's order, and every other net by name on one of its tracks. The clock port sits
# on its strap halfway between the two rows of flops.
set ports {clk code3 code2 code1 code0 rst_n out vdd vss}
foreach key [lsort [array names track]] {
    lassign [split $key ,] channel net
    if {[info exists labelled($net)]} continue
    set labelled($net) 1
    lassign $track($key) y x1 x2
    set x [expr {$x1 + 0.05}]
    set layer metal3
    if {$net == "clk" && [info exists strap_of(clk)]} {
        lassign $strap_of(clk) x y1 y2
        set y [expr {round(50.0 * ($y1 + $y2)) / 100.0}]
        set layer metal4
    }
    box values [u $x] [u $y] [u $x] [u $y]
    label $net c $layer
    set index [lsearch $ports $net]
    if {$index >= 0} {
        port make [expr {$index + 1}]
    }
}

# CHECK AND WRITE
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set errors [drc listall why]
puts "counter: [llength $pins] pins, [llength $straps] straps"
puts "counter: drc [drc list count total] errors"
foreach {why boxes} $errors {
    puts "  $why: [llength $boxes], first at [lindex $boxes 0]"
}
writeall force counter {*}$device_names
quit -noprompt
