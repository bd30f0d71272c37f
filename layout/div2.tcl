units internal
snap internal
load div2_build -silent

# GEOMETRY
# Every device is placed on its diffusion edge nearest the routing channel, so that all
# gate contacts of a row sit on one line. Columns are 1.1 um apart, and 1.3 um where
# lanes of two columns face each other (x and y between columns 2 and 3).
set nrow_top 3.0
set npad [expr {$nrow_top + 0.275}]
set track(x) 3.33
set track(y) 3.79
set track(qb) 4.25
set track(clk) 4.71
set ppad [expr {$track(clk) + 0.05}]
set prow_bottom [expr {$ppad + 0.32}]
set column 1.0
foreach {k step} {1 0 2 1.1 3 1.3 4 1.1 5 1.1 6 1.1 7 1.1 8 1.1} {
    set column [expr {$column + $step}]
    set c($k) $column
}
set left9 [expr {$c(8) + 1.3}]
set width [expr {$left9 + 3.17 + 0.6}]

proc um {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Via between a vertical metal1 and a horizontal metal2, with the extra enclosure drawn on
# the wire ends so that either wire may end on it.
proc via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc mcon {x y} {
    box values [um [expr {$x - 0.085}]] [um [expr {$y - 0.085}]] \
        [um [expr {$x + 0.085}]] [um [expr {$y + 0.085}]]
    sky130::mcon_draw
}

# Place a kit transistor so that its diffusion has its left edge at x and its channel-side
# edge at edge (bottom for a pfet, top for an nfet).
proc device {name type w nf x edge args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
        w $w l 0.15 nf $nf guard 0 {*}$args]
    pushstack $cell
    box values -100000 -100000 100000 100000
    select area [expr {$type eq "pfet" ? "pdiff" : "ndiff"}]
    set bbox [select bbox]
    select clear
    popstack
    set dx [expr {[um $x] - [lindex $bbox 0]}]
    if {$type eq "pfet"} {
        set dy [expr {[um $edge] - [lindex $bbox 1]}]
    } else {
        set dy [expr {[um $edge] - [lindex $bbox 3]}]
    }
    box values 0 0 0 0
    getcell $cell child 0 0 parent $dx $dy
    identify $name
}

proc pfet {name w column args} {
    global c prow_bottom
    device $name pfet $w 1 [expr {$c($column) - 0.365}] $prow_bottom topc 0 botc 1 {*}$args
}

proc nfet {name w column args} {
    global c nrow_top
    device $name nfet $w 1 [expr {$c($column) - 0.365}] $nrow_top topc 1 botc 0 {*}$args
}

# DEVICES
pfet xmp3 0.42 1
nfet xmn2 1 1
pfet xmp1 1.5 2
nfet xmn1 1 2
pfet xmp2 1.5 3
nfet xmn3 1.5 3
pfet xmp4 1.5 4
nfet xmn4 1.5 4
pfet xmp5 2 5
nfet xmn6 2 5
nfet xmn5 2 6
pfet xmp6 1 7
nfet xmn7 0.5 7
device xmp8 pfet 1.5 2 [expr {$c(8) - 0.385}] $prow_bottom viagate 0
nfet xmn9 1.5 8
device xmp10 pfet 1.5 6 $left9 $prow_bottom viagate 0
device xmn11 nfet 1.5 3 [expr {$left9 + 0.48}] $nrow_top viagate 0

# MULTI-FINGER GATES
# Short gates force the generator to alternate the gate contacts of a multi-finger device
# between both ends. A poly bar on the channel side joins every finger, and only the
# channel-side contacts get metal, so the source strips can run over the far ones to the rail.
set finger8 $c(8)
rect poly [expr {$finger8 - 0.075}] [expr {$prow_bottom - 0.28}] \
    [expr {$finger8 + 0.555}] [expr {$prow_bottom - 0.10}]
mcon $finger8 $ppad

set gate9 [expr {$left9 + 1.345}]
rect poly [expr {$left9 + 0.31}] [expr {$prow_bottom - 0.28}] \
    [expr {$left9 + 2.86}] [expr {$prow_bottom - 0.10}]
rect poly [expr {$left9 + 0.79}] [expr {$nrow_top + 0.10}] \
    [expr {$left9 + 1.9}] [expr {$nrow_top + 0.28}]
foreach finger {0 2 4} {
    mcon [expr {$left9 + 0.385 + 0.48 * $finger}] $ppad
}
rect metal1 [expr {$left9 + 0.24}] [expr {$ppad - 0.115}] [expr {$left9 + 2.45}] [expr {$ppad + 0.115}]
mcon $gate9 $npad

# RAILS AND TAPS
set vss_top 0.48
set vdd_bottom [expr {$prow_bottom + 2.475}]
set ntap [expr {$vdd_bottom + 0.155}]
rect metal1 0 0 $width $vss_top
rect metal1 0 $vdd_bottom $width [expr {$vdd_bottom + 0.48}]
box values [um 0.4] [um 0.155] [um [expr {$width - 0.4}]] [um 0.325]
sky130::subconn_draw
rect psubdiff 0.28 0.095 [expr {$width - 0.28}] 0.385
box values [um 0.4] [um 0.155] [um [expr {$width - 0.4}]] [um 0.325]
sky130::mcon_draw

rect nwell 0.1 [expr {$ppad - 0.25}] [expr {$width - 0.1}] [expr {$ntap + 0.6}]
rect nsubdiff 0.3 [expr {$ntap - 0.06}] [expr {$width - 0.3}] [expr {$ntap + 0.23}]
rect nsubdiffcont 0.42 $ntap [expr {$width - 0.42}] [expr {$ntap + 0.17}]
rect locali 0.34 $ntap [expr {$width - 0.34}] [expr {$ntap + 0.17}]
box values [um 0.42] [um $ntap] [um [expr {$width - 0.42}]] [um [expr {$ntap + 0.17}]]
sky130::mcon_draw

proc to_vdd {x w} {
    global prow_bottom vdd_bottom
    rect metal1 [expr {$x - 0.115}] [expr {$prow_bottom + $w - 0.1}] [expr {$x + 0.115}] [expr {$vdd_bottom + 0.05}]
}

proc to_vss {x w} {
    global nrow_top vss_top
    rect metal1 [expr {$x - 0.115}] [expr {$vss_top - 0.05}] [expr {$x + 0.115}] [expr {$nrow_top - $w + 0.1}]
}

to_vdd [expr {$c(1) - 0.22}] 0.42
to_vdd [expr {$c(2) - 0.22}] 1.5
to_vdd [expr {$c(4) - 0.22}] 1.5
to_vdd [expr {$c(5) - 0.22}] 2
to_vdd [expr {$c(7) - 0.22}] 1
to_vdd [expr {$c(8) - 0.24}] 1.5
to_vdd [expr {$c(8) + 0.72}] 1.5
foreach strip {0 2 4 6} {
    to_vdd [expr {$left9 + 0.145 + 0.48 * $strip}] 1.5
}
to_vss [expr {$c(1) - 0.22}] 1
to_vss [expr {$c(4) + 0.22}] 1.5
to_vss [expr {$c(5) - 0.22}] 2
to_vss [expr {$c(7) - 0.22}] 0.5
to_vss [expr {$c(8) - 0.22}] 1.5
foreach strip {1 3} {
    to_vss [expr {$left9 + 0.625 + 0.48 * $strip}] 1.5
}

# SERIES NODES
# a, f, g and h join neighbouring strips on the rail side of the row, clear of the lanes.
rect metal1 [expr {$c(2) + 0.105}] [expr {$prow_bottom + 1.24}] [expr {$c(3) - 0.105}] [expr {$prow_bottom + 1.5}]
rect metal1 [expr {$c(1) + 0.105}] [expr {$nrow_top - 1.0}] [expr {$c(2) - 0.105}] [expr {$nrow_top - 0.74}]
rect metal1 [expr {$c(3) + 0.105}] [expr {$nrow_top - 1.5}] [expr {$c(4) - 0.105}] [expr {$nrow_top - 1.24}]
rect metal1 [expr {$c(5) + 0.105}] [expr {$nrow_top - 2.0}] [expr {$c(6) - 0.105}] [expr {$nrow_top - 1.74}]

# CHANNEL LANES
# Metal1 runs vertically in three lanes a column (gate in the middle, a strip on either
# side), metal2 horizontally on the four tracks.
proc lane {column side row target} {
    global c prow_bottom nrow_top
    set sign [expr {$side eq "right" ? 1 : -1}]
    set inner [expr {$c($column) + $sign * 0.105}]
    set near [expr {$c($column) + $sign * 0.30}]
    set far [expr {$c($column) + $sign * 0.56}]
    set x [expr {$c($column) + $sign * 0.43}]
    if {$row eq "p"} {
        rect metal1 [expr {min($inner, $far)}] $prow_bottom [expr {max($inner, $far)}] [expr {$prow_bottom + 0.26}]
        rect metal1 [expr {min($near, $far)}] [expr {$target - 0.18}] [expr {max($near, $far)}] [expr {$prow_bottom + 0.26}]
    } else {
        rect metal1 [expr {min($inner, $far)}] [expr {$nrow_top - 0.26}] [expr {max($inner, $far)}] $nrow_top
        rect metal1 [expr {min($near, $far)}] [expr {$nrow_top - 0.26}] [expr {max($near, $far)}] [expr {$target + 0.18}]
    }
    via $x $target
}

proc gate {column from to} {
    global c
    set x $c($column)
    rect metal1 [expr {$x - 0.145}] [expr {min($from, $to)}] [expr {$x + 0.145}] [expr {max($from, $to)}]
}

proc track {net x1 x2} {
    global track
    rect metal2 $x1 [expr {$track($net) - 0.13}] $x2 [expr {$track($net) + 0.13}]
}

# x
lane 1 right p $track(x)
lane 2 right n $track(x)
lane 3 right p $track(x)
gate 3 $npad [expr {$track(x) + 0.18}]
via $c(3) $track(x)
track x [expr {$c(1) + 0.25}] [expr {$c(3) + 0.61}]

# y
lane 3 left n $track(y)
lane 4 right p $track(y)
gate 5 $npad $ppad
via $c(5) $track(y)
track y [expr {$c(3) - 0.61}] [expr {$c(5) + 0.18}]

# qb
gate 2 $npad $ppad
via $c(2) $track(qb)
lane 5 right p $track(qb)
lane 6 right n $track(qb)
gate 7 $npad $ppad
via $c(7) $track(qb)
track qb [expr {$c(2) - 0.18}] [expr {$c(7) + 0.18}]

# clk
gate 3 $ppad [expr {$track(clk) - 0.18}]
via $c(3) $track(clk)
gate 4 $npad $ppad
via $c(4) $track(clk)
gate 6 $npad [expr {$track(clk) + 0.18}]
via $c(6) $track(clk)
track clk 0.3 [expr {$c(6) + 0.18}]

# rst_n
gate 1 $npad $ppad

# o1
set o1 [expr {$c(7) + 0.43}]
rect metal1 [expr {$o1 - 0.13}] [expr {$nrow_top - 0.26}] [expr {$o1 + 0.13}] [expr {$prow_bottom + 0.26}]
rect metal1 [expr {$c(7) + 0.105}] $prow_bottom [expr {$c(7) + 0.56}] [expr {$prow_bottom + 0.26}]
rect metal1 [expr {$c(7) + 0.105}] [expr {$nrow_top - 0.26}] [expr {$c(7) + 0.56}] $nrow_top
gate 8 $npad $ppad
rect metal1 $o1 [expr {$track(y) - 0.13}] $c(8) [expr {$track(y) + 0.13}]

# o2
set prow_end [expr {$prow_bottom + 0.18}]
set nrow_end [expr {$nrow_top - 0.18}]
via [expr {$c(8) + 0.24}] $prow_end
via [expr {$c(8) + 0.22}] $nrow_end
rect metal2 [expr {$c(8) + 0.09}] [expr {$nrow_end - 0.13}] [expr {$c(8) + 0.37}] [expr {$prow_end + 0.13}]
rect metal1 [expr {$gate9 - 0.145}] $npad [expr {$gate9 + 0.145}] $ppad
via $gate9 $track(qb)
rect metal2 [expr {$c(8) + 0.09}] [expr {$track(qb) - 0.13}] [expr {$gate9 + 0.18}] [expr {$track(qb) + 0.13}]

# q
set q_drop [expr {$left9 + 2.545}]
foreach strip {1 3 5} {
    via [expr {$left9 + 0.145 + 0.48 * $strip}] $prow_end
}
foreach x [list [expr {$left9 + 0.625}] [expr {$left9 + 1.585}]] {
    via $x $nrow_end
}
rect metal2 [expr {$left9 + 0.445}] [expr {$prow_end - 0.13}] [expr {$q_drop + 0.13}] [expr {$prow_end + 0.13}]
rect metal2 [expr {$left9 + 0.445}] [expr {$nrow_end - 0.13}] [expr {$q_drop + 0.13}] [expr {$nrow_end + 0.13}]
rect metal2 [expr {$q_drop - 0.13}] [expr {$nrow_end - 0.13}] [expr {$q_drop + 0.13}] [expr {$prow_end + 0.13}]

# FLATTEN AND LABEL
flatten div2
load div2
cellname delete div2_build

proc pin {name index layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

pin clk 1 metal2 0.3 [expr {$track(clk) - 0.13}] 0.8 [expr {$track(clk) + 0.13}]
pin rst_n 2 metal1 [expr {$c(1) - 0.145}] 3.8 [expr {$c(1) + 0.145}] 4.2
pin q 3 metal2 [expr {$q_drop - 0.13}] 3.8 [expr {$q_drop + 0.13}] 4.2
pin vdd 4 metal1 0 $vdd_bottom 1.0 [expr {$vdd_bottom + 0.48}]
pin vss 5 metal1 0 0 1.0 $vss_top

# WRITE
# Magic names a cell after the path it is saved under, so the files are written from their folder.
file mkdir build/layout
cd build/layout
save div2
gds write div2
cd ../..
quit -noprompt
