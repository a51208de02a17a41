#-------------------------------------------------------------------------------
# comparator.tcl                       Magic layout of the comparator
#-------------------------------------------------------------------------------
# Coordinates are in Magic's internal units of 5 nm. The cell is mirrored about
# x = 0, with the p side on the left. Each device row has a wiring channel
# below and above it. Terminals leave their devices on metal1 stubs and land on
# metal2 lanes that are listed here by hand, channel by channel. Lanes reach
# only as far as their own stubs, and nets that change channel do so on short
# metal3 risers beside their stubs. A source on the body net is tied to its
# guard ring, and each run of abutting rings has one stub.

set here [file dirname [file normalize [info script]]]
cd $here
foreach old [glob -nocomplain *.mag] { file delete $old }

proc um {value} { return [format %.3fum [expr {$value * 0.005}]] }

proc paint_rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

#-------------------------------------------------------------------------------
# Rules used by the wiring, internal units
#-------------------------------------------------------------------------------
set stub_half    17    ;# metal1 stub 0.17 um
set lane_half    26    ;# metal2 lane 0.26 um
set lane_pitch   110
set lane_margin  100
set riser_half   34    ;# metal3 0.34 um
set riser_space  160
set metal_space  28
set ring_gap     94    ;# rings of unequal height are not shared, their contacts would not line up
set well_gap     150   ;# n-well of a PMOS to the pwell and tap of an NMOS

#-------------------------------------------------------------------------------
# Device cells from the kit's generators
#-------------------------------------------------------------------------------
# Gates leave on the side named by dir, sources and drains on the other. The
# left and right sides of each guard ring carry metal1, the others none, so
# stubs cross the ring on locali.

proc read_rects {file} {
    set rects [dict create]
    set layer ""
    set handle [open $file]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        }
        if {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict set rects fixed [list [list $x1 $y1 $x2 $y2]]
        }
    }
    close $handle
    return $rects
}

proc mos {type w l nf dir} {
    global device
    set key "$type $w $l $nf $dir"
    if {[info exists device($key)]} { return $device($key) }
    set top [expr {$dir eq "up"}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_01v8 \
        w $w l $l nf $nf guard 1 topc $top botc [expr {!$top}] \
        viagb 0 viagt 0 viagr 100 viagl 100 viasrc 100 viadrn 100 viagate 100]
    load $cell
    save $cell
    set rects [read_rects $cell.mag]
    set tap [expr {$type eq "n" ? "psubdiff" : "nsubdiff"}]
    set ys {}
    foreach r [dict get $rects $tap] { lappend ys [lindex $r 1] [lindex $r 3] }
    set ys [lsort -integer $ys]
    set fixed [lindex [dict get $rects fixed] 0]
    set contacts [dict get $rects ${tap}cont]
    set ring [lindex [lsort -integer -index 0 $contacts] 0]
    set gx {}
    set gy {}
    foreach g [dict get $rects polycont] {
        lassign $g x1 y1 x2 y2
        if {($y1 > 0) != $top} { error "$cell has a gate contact on its diffusion side" }
        lappend gx [expr {$x1 - 12}] [expr {$x2 + 12}]
        lappend gy [expr {$y1 - 6}] [expr {$y2 + 6}]
    }
    set gx [lsort -integer $gx]
    set gy [lsort -integer $gy]
    dict set info cell     $cell
    dict set info type     $type
    dict set info pitch    [expr {[lindex $fixed 2] - [lindex $fixed 0]}]
    dict set info bottom   [lindex $ys 0]
    dict set info height   [expr {[lindex $ys end] - [lindex $ys 0]}]
    dict set info stripes  [lsort -integer -index 0 [dict get $rects ${type}diffc]]
    dict set info gate_bar [list [lindex $gx 0] [lindex $gy 0] [lindex $gx end] [lindex $gy end]]
    dict set info ring_x   [expr {([lindex $ring 0] + [lindex $ring 2]) / 2}]
    dict set info ring_in  [lindex $ring 2]
    set device($key) $info
    return $info
}

#-------------------------------------------------------------------------------
# Mirror
#-------------------------------------------------------------------------------
# The n side is the p side with its nets exchanged. The trim sign reaches the
# p gates as trim4 and the n gates as sign_b.
proc mirror_net {net} {
    set swap {inp inn inn inp outp outn outn outp set_b reset_b reset_b set_b trim4 sign_b sign_b trim4}
    if {[dict exists $swap $net]} { return [dict get $swap $net] }
    if {[regsub {_p(\d*(_\d+)?)$} $net {_n\1} other]} { return $other }
    if {[regsub {_n(\d*(_\d+)?)$} $net {_p\1} other]} { return $other }
    return $net
}

#-------------------------------------------------------------------------------
# Rows, from the bottom
#-------------------------------------------------------------------------------
# A row lists its p-side devices from the outer end inwards, then the devices
# on the axis. A device is {name mirror type w l nf dir drain gate source},
# w per finger, dir the side its gate leaves on. Sources take the even contact
# stripes from the left, drains the odd ones. ring is the side the guard-ring
# stubs leave on.
set rows {}
proc row {name ring left centre} {
    global rows
    lappend rows [dict create name $name ring $ring left $left centre $centre]
}

# Trim drivers. The wide pull-downs of bits 2 and 3 are split into parallel
# devices of at most 1.68 um to keep the row low.
set gate_l 0.15
set left {}
foreach {k w count} {3 1.68 2 2 1.68 1 1 0.84 1 0 0.42 1} {
    for {set i 0} {$i < $count} {incr i} {
        lappend left [list xgp${k}d$i xgn${k}d$i n $w $gate_l 1 up nand_p$k trim4 vss]
    }
    for {set i 0} {$i < $count} {incr i} {
        lappend left [list xgp${k}c$i xgn${k}c$i n $w $gate_l 1 up far_p$k trim$k nand_p$k]
    }
}
row trim_nmos down $left [list [list xm26 - n 0.42 $gate_l 1 up sign_b trim4 vss]]

set left {}
foreach k {3 2 1 0} {
    lappend left [list xgp${k}b xgn${k}b p 0.42 $gate_l 1 down far_p$k trim4  vdd]
    lappend left [list xgp${k}a xgn${k}a p 0.42 $gate_l 1 down far_p$k trim$k vdd]
}
row trim_pmos up $left [list [list xm25 - p 0.84 $gate_l 1 down sign_b trim4 vdd]]

# Trim bank with its node capacitor and reset. The held-off unit ends the bank
# outside and a tied dummy inside, next to the node capacitor.
set unit_w 0.46
set unit_l 0.3
set left [list [list xdp xdn n $unit_w $unit_l 1 up vdd drain_p vdd]]
foreach {k count} {3 8 2 4 1 2 0 1} {
    for {set i 0} {$i < $count} {incr i} {
        lappend left [list xsp${k}_$i xsn${k}_$i n $unit_w $unit_l 1 up far_p$k drain_p far_p$k]
    }
}
lappend left [list xdb1 xdb2 n $unit_w $unit_l 1 up vss vss vss]
lappend left [list xc1  xc2  n 2.5 0.9  2 up vss drain_p vss]
lappend left [list xm4  xm5  p 1   0.15 1 down drain_p clk vdd]
row bank down $left {}

# Input pair in eight segments, B A A B on the p side, so the mirror completes
# a common centroid (B A A B tail A B B A). The second-stage inputs sit at the
# outer ends with their gates on the drain channel.
set pair_w   2
set pair_l   0.4
set second_w 2
set second_l 0.3
row input_pair up [list \
    [list xm11  xm12  n $second_w $second_l 4 down latch_p drain_p vss  ] \
    [list xdi1  xdi2  n $pair_w   $pair_l   1 up   vss     vss     vss  ] \
    [list xm2d  xm1d  n $pair_w   $pair_l   1 up   drain_n inn     tail1] \
    [list xm1c  xm2c  n $pair_w   $pair_l   1 up   drain_p inp     tail1] \
    [list xm1b  xm2b  n $pair_w   $pair_l   1 up   drain_p inp     tail1] \
    [list xm2a  xm1a  n $pair_w   $pair_l   1 up   drain_n inn     tail1]] \
    [list [list xm3 - n 1 0.15 1 up tail1 clk vss]]

# Latch, buffers outside, cross-coupled pairs together on the axis. Devices
# wider than 2 um are split into parallel devices, since the generator puts
# the gate contacts of minimum-length fingers on alternate sides.
row latch up [list \
    [list xm14  xm16  n 0.5 0.15 1 down set_b   latch_p vss    ] \
    [list xm13  xm15  p 1   0.15 1 down set_b   latch_p vdd    ] \
    [list xm6a  xm6c  p 2   0.15 1 down tail2   clk_b   vdd    ] \
    [list xm6b  xm6d  p 2   0.15 1 down tail2   clk_b   vdd    ] \
    [list xm7a  xm8a  p 2   0.15 1 down latch_p latch_n tail2  ] \
    [list xm7b  xm8b  p 2   0.15 1 down latch_p latch_n tail2  ] \
    [list xm9a  xm10a n 2   0.15 1 down latch_p latch_n vss    ] \
    [list xm9b  xm10b n 2   0.15 1 down latch_p latch_n vss    ]] \
    [list [list xmc2 - n 1 0.15 1 down clk_b clk vss]]

# decision latch and the clock inverter's PMOS
row decision up [list \
    [list xm20  xm24  n 1 0.15 1 down stack_p outn  vss    ] \
    [list xm19  xm23  n 1 0.15 1 down outp    set_b stack_p] \
    [list xm18  xm22  p 1 0.15 1 down outp    outn  vdd    ] \
    [list xm17  xm21  p 1 0.15 1 down outp    set_b vdd    ]] \
    [list [list xmc1 - p 2 0.15 1 down clk_b clk vdd]]

#-------------------------------------------------------------------------------
# Lanes of each channel, from the bottom
#-------------------------------------------------------------------------------
# Channel c lies under row c. "a|b" shares a lane between nets on opposite
# sides, "-" leaves a lane empty, and a supply may have a second lane (vdd^)
# for the stubs from the row above, joined to the first at the spines.
set lanes(0) {vss nand_p3|nand_n3 nand_p2|nand_n2 nand_p1|nand_n1 nand_p0|nand_n0 far_p3|far_n3 far_p2|far_n2 far_p1|far_n1 far_p0|far_n0 sign_b}
set lanes(1) {trim4 sign_b trim3 trim2 trim1 trim0}
set lanes(2) {vdd sign_b far_p3|far_n3 far_p2|far_n2 far_p1|far_n1 far_p0|far_n0 clk vdd^ vss}
set lanes(3) {drain_p drain_n - - - tail1}
set lanes(4) {vss - inp inn - clk - latch_p latch_n - - clk_b}
set lanes(5) {vss vdd latch_p|latch_n tail2 clk_b set_b|reset_b outp outn clk}
set lanes(6) {outp|outn stack_p|stack_n clk_b vss vdd}

set ports {inp inn clk outp outn trim4 trim3 trim2 trim1 trim0 vdd vss}
set probes {drain_p drain_n latch_p latch_n}
set supplies {vss vdd}

#===============================================================================
# Placement
#===============================================================================

proc body {type} { return [expr {$type eq "n" ? "vss" : "vdd"}] }

# terminal uses, so a far node used once gets no stub
set uses [dict create]
foreach r $rows {
    foreach d [concat [dict get $r left] [dict get $r centre]] {
        foreach net [lrange $d 7 9] {
            dict incr uses $net
            if {[lindex $d 1] ne "-"} { dict incr uses [mirror_net $net] }
        }
    }
}

proc gap {a b} {
    global ring_gap well_gap
    if {[dict get $a type] ne [dict get $b type]} { return $well_gap }
    if {[dict get $a height] != [dict get $b height]} { return $ring_gap }
    return 0
}

# x of every device, the centre group on the axis and the p side outwards
set row_count [llength $rows]
set half_width 0
for {set r 0} {$r < $row_count} {incr r} {
    set spec [lindex $rows $r]
    set centre {}
    set width 0
    set last ""
    foreach d [dict get $spec centre] {
        lassign $d name - type w l nf dir
        set info [mos $type $w $l $nf $dir]
        if {$last ne ""} { incr width [gap $last $info] }
        lappend centre [list $d $info $width]
        incr width [dict get $info pitch]
        set last $info
    }
    set placed {}
    foreach item $centre {
        lassign $item d info offset
        set x [expr {$offset - $width / 2 + [dict get $info pitch] / 2}]
        lappend placed [list [lindex $d 0] $info $x 0 [lrange $d 7 9] [lindex $d 6]]
    }
    set edge [expr {-$width / 2}]
    set inner [expr {[llength $centre] ? [lindex $centre 0 1] : ""}]
    foreach d [lreverse [dict get $spec left]] {
        lassign $d name other type w l nf dir drain gate source
        set info [mos $type $w $l $nf $dir]
        if {$inner ne ""} { set edge [expr {$edge - [gap $info $inner]}] }
        set x [expr {$edge - [dict get $info pitch] / 2}]
        lappend placed [list $name $info $x 0 [list $drain $gate $source] $dir]
        set nets {}
        foreach net [list $drain $gate $source] { lappend nets [mirror_net $net] }
        lappend placed [list $other $info [expr {-$x}] 1 $nets $dir]
        set edge [expr {$edge - [dict get $info pitch]}]
        set inner $info
    }
    set row_devices($r) [lsort -integer -index 2 $placed]
    set row_height($r) 0
    foreach item $placed {
        set h [dict get [lindex $item 1] height]
        if {$h > $row_height($r)} { set row_height($r) $h }
    }
    if {-$edge > $half_width} { set half_width [expr {-$edge}] }
}

# Stubs {net x y dir} with y from the row's bottom, and ties {x1 y1 x2 y2}
# from the outer stripes and tied gates to the ring.
for {set r 0} {$r < $row_count} {incr r} {
    set stubs {}
    set ties {}
    set ring_dir [dict get [lindex $rows $r] ring]
    set run_start 1
    set devices $row_devices($r)
    for {set n 0} {$n < [llength $devices]} {incr n} {
        lassign [lindex $devices $n] name info x0 flip nets dir
        lassign $nets drain gate source
        set sign [expr {$flip ? -1 : 1}]
        set bottom [dict get $info bottom]
        set diff_dir [expr {$dir eq "up" ? "down" : "up"}]
        set body [body [dict get $info type]]
        set stripes [dict get $info stripes]
        set last [expr {[llength $stripes] - 1}]
        set i 0
        foreach st $stripes {
            set net [expr {$i % 2 ? $drain : $source}]
            lassign $st x1 y1 x2 y2
            if {$net eq $body && ($i == 0 || $i == $last)} {
                set ring_in [dict get $info ring_in]
                if {$i == 0} {
                    set a $ring_in; set b $x2
                } else {
                    set a $x1; set b [expr {-$ring_in}]
                }
                lappend ties [list [expr {$x0 + min($sign * $a, $sign * $b)}] [expr {$y1 - $bottom}] \
                    [expr {$x0 + max($sign * $a, $sign * $b)}] [expr {$y2 - $bottom}]]
            } elseif {[dict get $uses $net] >= 2} {
                lappend stubs [list $net [expr {$x0 + $sign * ($x1 + $x2) / 2}] \
                    [expr {($y1 + $y2) / 2 - $bottom}] $diff_dir]
            }
            incr i
        }
        lassign [dict get $info gate_bar] x1 y1 x2 y2
        set gate_x [expr {$x0 + $sign * ($x1 + $x2) / 2}]
        if {$gate eq $body} {
            set a [dict get $info ring_in]
            lappend ties [list [expr {$x0 + min($sign * $a, $sign * $x2)}] [expr {$y1 - $bottom}] \
                [expr {$x0 + max($sign * $a, $sign * $x2)}] [expr {$y2 - $bottom}]]
        } else {
            lappend stubs [list $gate $gate_x [expr {($y1 + $y2) / 2 - $bottom}] $dir]
        }

        # one ring stub at the outer end of each run of shared rings
        set next [lindex $devices [expr {$n + 1}] 1]
        set run_end [expr {$next eq "" || [gap $info $next] != 0}]
        set ring_off [expr {abs([dict get $info ring_x])}]
        set ring_mid [expr {[dict get $info height] / 2}]
        if {$run_start && $x0 <= 0} {
            lappend stubs [list $body [expr {$x0 - $ring_off}] $ring_mid $ring_dir]
        }
        if {$run_end && $x0 >= 0} {
            lappend stubs [list $body [expr {$x0 + $ring_off}] $ring_mid $ring_dir]
        }
        set run_start $run_end
    }
    set row_stubs($r) $stubs
    set row_ties($r) $ties
}

# stubs by channel
for {set c 0} {$c <= $row_count} {incr c} { set channel_stubs($c) {} }
for {set r 0} {$r < $row_count} {incr r} {
    foreach s $row_stubs($r) {
        set c [expr {[lindex $s 3] eq "up" ? $r + 1 : $r}]
        lappend channel_stubs($c) [concat $s $r]
    }
}
for {set c 0} {$c <= $row_count} {incr c} {
    set upper [regexp -all -inline {\S+\^} $lanes($c)]
    set stubs {}
    foreach s $channel_stubs($c) {
        if {[lindex $s 3] eq "down" && "[lindex $s 0]^" in $upper} { lset s 0 "[lindex $s 0]^" }
        lappend stubs $s
    }
    set channel_stubs($c) $stubs
}

# lane index of every net in every channel
for {set c 0} {$c <= $row_count} {incr c} {
    set lane_of($c) [dict create]
    set i 0
    foreach entry $lanes($c) {
        foreach net [split $entry |] {
            if {$net ne "-"} { dict set lane_of($c) $net $i }
        }
        incr i
    }
    foreach s $channel_stubs($c) {
        if {![dict exists $lane_of($c) [lindex $s 0]]} {
            error "channel $c has no lane for [lindex $s 0]"
        }
    }
}

# channel and row heights
set y 0
for {set c 0} {$c <= $row_count} {incr c} {
    set channel_y($c) $y
    set y [expr {$y + 2 * $lane_margin + ([llength $lanes($c)] - 1) * $lane_pitch}]
    if {$c < $row_count} {
        set row_y($c) [expr {$y + 40}]
        set y [expr {$y + $row_height($c) + 80}]
    }
}
set top_y $y

proc lane_y {c net} {
    global channel_y lane_of lane_margin lane_pitch
    return [expr {$channel_y($c) + $lane_margin + [dict get $lane_of($c) $net] * $lane_pitch}]
}

set spine_x(vss) [expr {-$half_width - 200}]
set spine_x(vdd) [expr {$spine_x(vss) - $riser_space}]

#-------------------------------------------------------------------------------
# Risers
#-------------------------------------------------------------------------------
# A net on lanes in more than one channel gets one metal3 riser through them,
# at one of its own stubs, the p-side net on the left and its mirror on the
# right. clk rises on the axis and clk_b on both sides of it, so both couple
# alike to the two halves.
set channels_of [dict create]
for {set c 0} {$c <= $row_count} {incr c} {
    dict for {net i} $lane_of($c) {
        if {[string trimright $net ^] ni $supplies} { dict lappend channels_of $net $c }
    }
}
set risers {}
proc riser_free {x y1 y2} {
    global risers riser_space
    foreach r $risers {
        lassign $r - other low high
        if {abs($x - $other) < $riser_space && $y1 < $high + $riser_space && $low < $y2 + $riser_space} { return 0 }
    }
    return 1
}
proc riser_span {net} {
    global channels_of
    set ys {}
    foreach c [dict get $channels_of $net] { lappend ys [lane_y $c $net] }
    set ys [lsort -integer $ys]
    return [list [lindex $ys 0] [lindex $ys end]]
}
set riser_x [dict create clk 0 clk_b {-220 220}]
set done {}
dict for {net chans} $channels_of {
    if {[llength $chans] < 2 || $net in $done} { continue }
    set other [mirror_net $net]
    lassign [riser_span $net] y1 y2
    if {[dict exists $riser_x $net]} {
        foreach x [dict get $riser_x $net] {
            if {![riser_free $x $y1 $y2]} { error "the riser of $net at [um $x] meets another" }
            lappend risers [list $net $x $y1 $y2]
        }
        lappend done $net
        continue
    }
    if {$other ne $net && [dict exists $channels_of $other] && [dict get $channels_of $other] eq $chans} {
        # the p net decides, its mirror follows
        set p [expr {[regexp {_n\d*$|^inn$|^outn$|^reset_b$|^sign_b$} $net] ? $other : $net}]
        set n [mirror_net $p]
    } else {
        set p $net
        set n ""
    }
    set xs {}
    foreach s [concat $channel_stubs([lindex $chans 0]) $channel_stubs([lindex $chans end])] {
        if {[lindex $s 0] eq $p} { lappend xs [lindex $s 1] }
    }
    if {$n ne ""} {
        set xs [lmap x $xs { expr {$x > 0 ? -$x : $x} }]
    }
    set want [lindex [lsort -integer $xs] [expr {[llength $xs] / 2}]]
    set found ""
    for {set step 0} {$step < 4000} {incr step 10} {
        foreach x [list [expr {$want - $step}] [expr {$want + $step}]] {
            if {$n ne "" && $x > -$riser_space / 2} { continue }
            if {[riser_free $x $y1 $y2] && ($n eq "" || [riser_free [expr {-$x}] $y1 $y2])} {
                set found $x
                break
            }
        }
        if {$found ne ""} { break }
    }
    if {$found eq ""} { error "no room for the riser of $p" }
    dict set riser_x $p $found
    lappend risers [list $p $found $y1 $y2]
    lappend done $p
    if {$n ne ""} {
        dict set riser_x $n [expr {-$found}]
        lappend risers [list $n [expr {-$found}] $y1 $y2]
        lappend done $n
    }
}

#-------------------------------------------------------------------------------
# Lane spans
#-------------------------------------------------------------------------------
for {set c 0} {$c <= $row_count} {incr c} {
    set spans [dict create]
    foreach s $channel_stubs($c) { dict lappend spans [lindex $s 0] [lindex $s 1] }
    dict for {net i} $lane_of($c) {
        set supply [string trimright $net ^]
        if {$supply in $supplies} {
            dict lappend spans $net $spine_x($supply) [expr {-$spine_x($supply)}]
        }
        if {[dict exists $riser_x $net]} {
            foreach x [dict get $riser_x $net] { dict lappend spans $net $x }
        }
    }
    set lane_span($c) [dict create]
    dict for {net xs} $spans {
        set xs [lsort -integer $xs]
        dict set lane_span($c) $net [list [expr {[lindex $xs 0] - 38}] [expr {[lindex $xs end] + 38}]]
    }
    # nets sharing a lane must not meet
    foreach entry $lanes($c) {
        set nets [split $entry |]
        if {[llength $nets] < 2} { continue }
        lassign [dict get $lane_span($c) [lindex $nets 0]] a1 a2
        lassign [dict get $lane_span($c) [lindex $nets 1]] b1 b2
        if {$a1 < $b2 + $metal_space && $b1 < $a2 + $metal_space} { error "lane $entry in channel $c overlaps" }
    }
}

#===============================================================================
# Drawing
#===============================================================================
load comparator
box values 0 0 0 0

# devices, gate bars and wells
for {set r 0} {$r < $row_count} {incr r} {
    set wells {}
    foreach item [lsort -real -index 2 $row_devices($r)] {
        lassign $item name info x0 flip
        set y0 [expr {$row_y($r) - [dict get $info bottom]}]
        box values 0 0 0 0
        if {$flip} {
            getcell [dict get $info cell] h child 0 0 parent [um $x0] [um $y0]
        } else {
            getcell [dict get $info cell] child 0 0 parent [um $x0] [um $y0]
        }
        identify $name
        set sign [expr {$flip ? -1 : 1}]
        lassign [dict get $info gate_bar] x1 y1 x2 y2
        paint_rect metal1 [expr {$x0 + min($sign * $x1, $sign * $x2)}] [expr {$y0 + $y1}] \
            [expr {$x0 + max($sign * $x1, $sign * $x2)}] [expr {$y0 + $y2}]
        if {[dict get $info type] eq "p"} {
            set half [expr {[dict get $info pitch] / 2}]
            set top [expr {$row_y($r) + [dict get $info height]}]
            if {[llength $wells] && [lindex $wells end 1] >= $x0 - $half - $well_gap + 1} {
                lset wells end 1 [expr {$x0 + $half}]
                lset wells end 2 [expr {max([lindex $wells end 2], $top)}]
            } else {
                lappend wells [list [expr {$x0 - $half}] [expr {$x0 + $half}] $top]
            }
        }
    }
    foreach tie $row_ties($r) {
        lassign $tie x1 y1 x2 y2
        paint_rect metal1 $x1 [expr {$row_y($r) + $y1}] $x2 [expr {$row_y($r) + $y2}]
    }
    foreach well $wells {
        lassign $well x1 x2 top
        paint_rect nwell [expr {$x1 - 60}] [expr {$row_y($r) - 40}] [expr {$x2 + 60}] [expr {$top + 40}]
    }
}

# stubs and their vias
set metal1_shapes {}
proc check_metal1 {net x1 y1 x2 y2} {
    global metal1_shapes metal_space
    set net [string trimright $net ^]
    foreach shape $metal1_shapes {
        lassign $shape other a1 b1 a2 b2
        if {$other eq $net} { continue }
        if {$x1 < $a2 + $metal_space && $a1 < $x2 + $metal_space &&
            $y1 < $b2 + $metal_space && $b1 < $y2 + $metal_space} {
            global clashes
            lappend clashes "metal1 of $net at [um $x1] [um $y1] meets $other"
        }
    }
    lappend metal1_shapes [list $net $x1 $y1 $x2 $y2]
}
for {set c 0} {$c <= $row_count} {incr c} {
    foreach s $channel_stubs($c) {
        lassign $s net x y dir r
        set yt [lane_y $c $net]
        set ys [expr {$row_y($r) + $y}]
        paint_rect metal1 [expr {$x - $stub_half}] [expr {min($ys, $yt)}] [expr {$x + $stub_half}] [expr {max($ys, $yt)}]
        if {$dir eq "up"} {
            check_metal1 $net [expr {$x - 26}] [expr {$row_y($r) + $row_height($r)}] [expr {$x + 26}] [expr {$yt + 36}]
        } else {
            check_metal1 $net [expr {$x - 26}] [expr {$yt - 36}] [expr {$x + 26}] $row_y($r)
        }
        paint_rect via1   [expr {$x - 26}] [expr {$yt - 26}] [expr {$x + 26}] [expr {$yt + 26}]
        paint_rect metal1 [expr {$x - 26}] [expr {$yt - 36}] [expr {$x + 26}] [expr {$yt + 36}]
        paint_rect metal2 [expr {$x - 36}] [expr {$yt - 26}] [expr {$x + 36}] [expr {$yt + 26}]
    }
}

if {[info exists clashes]} { error [join $clashes "\n"] }

# lanes and labels
set labelled {}
for {set c 0} {$c <= $row_count} {incr c} {
    dict for {net span} $lane_span($c) {
        lassign $span x1 x2
        set yt [lane_y $c $net]
        paint_rect metal2 $x1 [expr {$yt - $lane_half}] $x2 [expr {$yt + $lane_half}]
        if {$net ni $labelled && ($net in $ports || $net in $probes)} {
            set xm [expr {$net in $supplies ? $x1 + 40 : ($x1 + $x2) / 2}]
            box values [um [expr {$xm - 10}]] [um [expr {$yt - 10}]] [um [expr {$xm + 10}]] [um [expr {$yt + 10}]]
            label $net c metal2
            set index [lsearch $ports $net]
            if {$index >= 0} { port make [expr {$index + 1}] }
            lappend labelled $net
        }
    }
}

# risers, and the supply spines over the whole height
proc via2_at {x y} {
    paint_rect via2   [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    paint_rect metal2 [expr {$x - 38}] [expr {$y - 28}] [expr {$x + 38}] [expr {$y + 28}]
    paint_rect metal3 [expr {$x - 34}] [expr {$y - 38}] [expr {$x + 34}] [expr {$y + 38}]
}
foreach r $risers {
    lassign $r net x y1 y2
    paint_rect metal3 [expr {$x - $riser_half}] [expr {$y1 - 38}] [expr {$x + $riser_half}] [expr {$y2 + 38}]
    foreach c [dict get $channels_of $net] { via2_at $x [lane_y $c $net] }
}
foreach net $supplies {
    foreach x [list $spine_x($net) [expr {-$spine_x($net)}]] {
        paint_rect metal3 [expr {$x - $riser_half}] 0 [expr {$x + $riser_half}] $top_y
        for {set c 0} {$c <= $row_count} {incr c} {
            foreach lane [list $net $net^] {
                if {[dict exists $lane_of($c) $lane]} { via2_at $x [lane_y $c $lane] }
            }
        }
    }
}

#-------------------------------------------------------------------------------
# Ports and probe labels
#-------------------------------------------------------------------------------
foreach net [concat $ports $probes] {
    if {$net ni $labelled} { error "$net has no lane" }
}

select top cell
save comparator
quit -noprompt
