#-------------------------------------------------------------------------------
# comparator.tcl                       Magic layout of the comparator
#-------------------------------------------------------------------------------
# Coordinates are in Magic's internal units of 5 nm. Every terminal leaves its
# device on a metal1 stub into the channel above or below its row, where each
# net has a metal2 track. Tracks in different channels are joined by metal3.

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
set track_half   26    ;# metal2 track 0.26 um
set track_pitch  110
set track_margin 100
set spine_half   34    ;# metal3 spine 0.34 um
set spine_pitch  160
set spine_gap    200   ;# rows to first spine
set metal_space  28
set capm_space   290   ;# capm.11, 1.34 um and a margin
set ring_gap     94    ;# rings of unequal height are not shared, their contacts would not line up

#-------------------------------------------------------------------------------
# Device cells from the kit's generators
#-------------------------------------------------------------------------------
# Gates leave on the side named by the row, sources and drains on the other.
# Only the left side of each guard ring carries metal1, so stubs cross the ring
# on locali.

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

proc mos {type w l nf gates} {
    global device
    set key "$type $w $l $nf $gates"
    if {[info exists device($key)]} { return $device($key) }
    set top [expr {$gates eq "up"}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_01v8 \
        w $w l $l nf $nf guard 1 topc $top botc [expr {!$top}] \
        viagb 0 viagt 0 viagr 0 viagl 100 viasrc 100 viadrn 100 viagate 100]
    load $cell
    save $cell
    set rects [read_rects $cell.mag]
    set tap [expr {$type eq "n" ? "psubdiff" : "nsubdiff"}]
    set ys {}
    foreach r [dict get $rects $tap] { lappend ys [lindex $r 1] [lindex $r 3] }
    set ys [lsort -integer $ys]
    set fixed [lindex [dict get $rects fixed] 0]
    set ring_contacts [lsort -integer -index 0 [dict get $rects ${tap}cont]]
    set ring [lindex $ring_contacts 0]
    dict set info cell    $cell
    dict set info pitch   [expr {[lindex $fixed 2] - [lindex $fixed 0]}]
    dict set info bottom  [lindex $ys 0]
    dict set info top     [lindex $ys end]
    dict set info stripes [lsort -integer -index 0 [dict get $rects ${type}diffc]]
    dict set info gates   [dict get $rects polycont]
    foreach g [dict get $rects polycont] {
        if {([lindex $g 1] > 0) != $top} { error "$cell has a gate contact on its diffusion side" }
    }
    dict set info ring_x  [expr {([lindex $ring 0] + [lindex $ring 2]) / 2}]
    set device($key) $info
    return $info
}

#-------------------------------------------------------------------------------
# Rows
#-------------------------------------------------------------------------------
# A device is {instance w l nf drain gate source}; w is per finger. Sources
# take the even contact stripes from the left, drains the odd ones. A net used
# by one terminal only is a trim unit's far node and gets no stub.

set rows {}
proc row {name type gates devices} {
    global rows
    lappend rows [dict create name $name type $type gates $gates devices $devices]
}

#-------------------------------------------------------------------------------
# Trim gates, NMOS
#-------------------------------------------------------------------------------
set gate_w  0.42
set gate_l  0.15
set sign_wn 0.42
set sign_wp 0.84

set devices {}
foreach k {3 2 1 0} {
    lappend devices [list xgp${k}d $gate_w $gate_l 1 nand_p$k trim4  vss]
    lappend devices [list xgp${k}c $gate_w $gate_l 1 gate_p$k trim$k nand_p$k]
}
lappend devices [list xm26 $sign_wn $gate_l 1 sign_b trim4 vss]
foreach k {0 1 2 3} {
    lappend devices [list xgn${k}c $gate_w $gate_l 1 nand_n$k trim$k gate_n$k]
    lappend devices [list xgn${k}d $gate_w $gate_l 1 vss sign_b nand_n$k]
}
row trim_nmos n up $devices

#-------------------------------------------------------------------------------
# Trim gates, PMOS
#-------------------------------------------------------------------------------
set devices {}
foreach k {3 2 1 0} {
    lappend devices [list xgp${k}a $gate_w $gate_l 1 gate_p$k trim$k vdd]
    lappend devices [list xgp${k}b $gate_w $gate_l 1 gate_p$k trim4  vdd]
}
lappend devices [list xm25 $sign_wp $gate_l 1 sign_b trim4 vdd]
foreach k {0 1 2 3} {
    lappend devices [list xgn${k}b $gate_w $gate_l 1 vdd sign_b gate_n$k]
    lappend devices [list xgn${k}a $gate_w $gate_l 1 vdd trim$k gate_n$k]
}
row trim_pmos p up $devices

#-------------------------------------------------------------------------------
# Trim banks
#-------------------------------------------------------------------------------
# Units of one geometry in two rows, bit 3 in the upper one, a dummy at each
# end of every bank. The n bank mirrors the p bank, so its near node is the
# left stripe.
set unit_w 0.42
set unit_l 0.15

proc bank {units} {
    global unit_w unit_l
    set dummy [list $unit_w $unit_l 1 vdd vdd vdd]
    set bank_p [list [concat xdp_[llength $units] $dummy]]
    set bank_n [list [concat xdn_[llength $units] $dummy]]
    foreach {k count} $units {
        for {set i 0} {$i < $count} {incr i} {
            lappend bank_p [list xsp${k}_$i $unit_w $unit_l 1 drain_p gate_p$k cap_p$k]
            set bank_n [linsert $bank_n 0 [list xsn${k}_$i $unit_w $unit_l 1 cap_n$k gate_n$k drain_n]]
        }
    }
    lappend bank_p [concat xdp_[llength $units]b $dummy]
    set bank_n [linsert $bank_n 0 [concat xdn_[llength $units]b $dummy]]
    return [concat $bank_p $bank_n]
}
row trim_banks_low  p down [bank {2 4 1 2 0 1}]
row trim_banks_high p down [bank {3 8}]

#-------------------------------------------------------------------------------
# Input pair and tail
#-------------------------------------------------------------------------------
# Common centroid, each side in two halves of two fingers (ABBA) with the tail
# at the centre and a dummy at each end.
set pair_w  6.2
set pair_l  0.3
set pair_nf 2
set tail_w  1
set tail_l  0.15

set finger [expr {$pair_w / 2 / $pair_nf}]
row input_pair n up [list \
    [list xdi1 $finger $pair_l $pair_nf vss     vss vss  ] \
    [list xm1a $finger $pair_l $pair_nf drain_p inp tail1] \
    [list xm2a $finger $pair_l $pair_nf drain_n inn tail1] \
    [list xm3  $tail_w $tail_l 1        tail1   clk vss  ] \
    [list xm2b $finger $pair_l $pair_nf drain_n inn tail1] \
    [list xm1b $finger $pair_l $pair_nf drain_p inp tail1] \
    [list xdi2 $finger $pair_l $pair_nf vss     vss vss  ]]

#-------------------------------------------------------------------------------
# Latch with buffers and decision latch, NMOS
#-------------------------------------------------------------------------------
set clkinv_wp 2
set clkinv_wn 1
set reset_w   1
set reset_l   0.15
set latch_w   4
set latch_l   0.15
set latch_tail_w 8
set buffer_wn 0.5
set buffer_wp 1
set decide_w  1

row latch_nmos n down [list \
    [list xm14 $buffer_wn 0.15     1 set_b   latch_p vss    ] \
    [list xm19 $decide_w  0.15     1 outp    set_b   stack_p] \
    [list xm20 $decide_w  0.15     1 stack_p outn    vss    ] \
    [list xm11 $latch_w   $latch_l 1 latch_p drain_p vss    ] \
    [list xm9  $latch_w   $latch_l 1 latch_p latch_n vss    ] \
    [list xmc2 $clkinv_wn 0.15     1 clk_b   clk     vss    ] \
    [list xm10 $latch_w   $latch_l 1 vss     latch_p latch_n] \
    [list xm12 $latch_w   $latch_l 1 vss     drain_n latch_n] \
    [list xm24 $decide_w  0.15     1 vss     outp    stack_n] \
    [list xm23 $decide_w  0.15     1 stack_n reset_b outn   ] \
    [list xm16 $buffer_wn 0.15     1 vss     latch_n reset_b]]

#-------------------------------------------------------------------------------
# Latch, resets, buffers and decision latch, PMOS
#-------------------------------------------------------------------------------
set tail_half [expr {$latch_tail_w / 2}]
row latch_pmos p up [list \
    [list xm13 $buffer_wp 0.15     1 set_b   latch_p vdd    ] \
    [list xm17 $decide_w  0.15     1 outp    set_b   vdd    ] \
    [list xm18 $decide_w  0.15     1 outp    outn    vdd    ] \
    [list xm4  $reset_w   $reset_l 1 drain_p clk     vdd    ] \
    [list xm7  $latch_w   $latch_l 1 latch_p latch_n tail2  ] \
    [list xm6a $tail_half 0.15     1 tail2   clk_b   vdd    ] \
    [list xmc1 $clkinv_wp 0.15     1 clk_b   clk     vdd    ] \
    [list xm6b $tail_half 0.15     1 vdd     clk_b   tail2  ] \
    [list xm8  $latch_w   $latch_l 1 tail2   latch_p latch_n] \
    [list xm5  $reset_w   $reset_l 1 vdd     clk     drain_n] \
    [list xm22 $decide_w  0.15     1 vdd     outp    outn   ] \
    [list xm21 $decide_w  0.15     1 vdd     reset_b outn   ] \
    [list xm15 $buffer_wp 0.15     1 vdd     latch_n reset_b]]

#-------------------------------------------------------------------------------
# Nets
#-------------------------------------------------------------------------------
set ports   {inp inn clk outp outn trim4 trim3 trim2 trim1 trim0 vdd vss}
set right   {drain_n latch_n reset_b outn gate_n0 gate_n1 gate_n2 gate_n3}
set supplies {vss vdd}
set pairs   {drain_p drain_n latch_p latch_n set_b reset_b}

#-------------------------------------------------------------------------------
# Integration capacitors
#-------------------------------------------------------------------------------
set cap_w 6.5
set cap_l 6.5
set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_w l $cap_l nx 1 ny 1]
load $cap_cell
save $cap_cell
set cap_rects [read_rects $cap_cell.mag]

#===============================================================================
# Placement
#===============================================================================

# terminal uses, for the far nodes
set uses [dict create]
foreach r $rows {
    foreach d [dict get $r devices] {
        foreach net [lrange $d 4 6] { dict incr uses $net }
    }
}

# device cells and row widths
set half_width 0
set row_index 0
foreach r $rows {
    set placed {}
    set width 0
    set height 0
    set last 0
    foreach d [dict get $r devices] {
        lassign $d name w l nf
        set info [mos [dict get $r type] $w $l $nf [dict get $r gates]]
        set h [expr {[dict get $info top] - [dict get $info bottom]}]
        set gap [expr {$last && $h != $last ? $ring_gap : 0}]
        lappend placed [list $d $info $gap]
        incr width [expr {[dict get $info pitch] + $gap}]
        if {$h > $height} { set height $h }
        set last $h
    }
    set x [expr {-$width / 2}]
    set stubs {}
    foreach item $placed {
        lassign $item d info gap
        incr x $gap
        lassign $d name w l nf drain gate source
        set x0 [expr {$x + [dict get $info pitch] / 2}]
        dict set info x $x0
        set gate_dir [dict get $r gates]
        set diff_dir [expr {$gate_dir eq "up" ? "down" : "up"}]
        set i 0
        foreach s [dict get $info stripes] {
            set net [expr {$i % 2 ? $drain : $source}]
            incr i
            if {[dict get $uses $net] < 2} { continue }
            lassign $s x1 y1 x2 y2
            lappend stubs [list $net [expr {$x0 + ($x1 + $x2) / 2}] \
                [expr {($y1 + $y2) / 2 - [dict get $info bottom]}] $diff_dir]
        }
        set body [expr {[dict get $r type] eq "n" ? "vss" : "vdd"}]
        set ring_y [expr {([dict get $info top] + [dict get $info bottom]) / 2 - [dict get $info bottom]}]
        lappend stubs [list $body [expr {$x0 + [dict get $info ring_x]}] $ring_y $diff_dir]
        set gx {}
        set gy {}
        foreach g [dict get $info gates] {
            lassign $g x1 y1 x2 y2
            lappend gx [expr {$x1 - 12}] [expr {$x2 + 12}]
            lappend gy [expr {$y1 - 6}] [expr {$y2 + 6}]
        }
        set gx [lsort -integer $gx]
        set gy [lsort -integer $gy]
        dict set info gate_bar [list [lindex $gx 0] [lindex $gy 0] [lindex $gx end] [lindex $gy end]]
        lappend stubs [list $gate [expr {$x0 + ([lindex $gx 0] + [lindex $gx end]) / 2}] \
            [expr {([lindex $gy 0] + [lindex $gy end]) / 2 - [dict get $info bottom]}] $gate_dir]
        dict set info name $name
        lappend cells $info
        incr x [dict get $info pitch]
    }
    set row_cells($row_index) $cells
    unset cells
    set row_stubs($row_index) $stubs
    set row_height($row_index) $height
    if {$width / 2 > $half_width} { set half_width [expr {$width / 2}] }
    incr row_index
}
set row_count $row_index

# channels: channel c lies under row c, with the stubs from below ending on
# its lower tracks and the stubs from above on its upper tracks
set net_groups [dict create]
for {set c 0} {$c <= $row_count} {incr c} {
    foreach group {below above} { set stub_xs($group) [dict create] }
    if {$c > 0} {
        foreach s $row_stubs([expr {$c - 1}]) {
            if {[lindex $s 3] eq "up"} { dict lappend stub_xs(below) [lindex $s 0] [lindex $s 1] }
        }
    }
    if {$c < $row_count} {
        foreach s $row_stubs($c) {
            if {[lindex $s 3] eq "down"} { dict lappend stub_xs(above) [lindex $s 0] [lindex $s 1] }
        }
    }
    foreach group {below above} {
        set channel_xs($c,$group) $stub_xs($group)
        foreach net [dict keys $stub_xs($group)] { dict incr net_groups $net }
    }
}

# supply spines at both sides
set spine_x [dict create]
set k 0
foreach net $supplies {
    dict set spine_x $net,left  [expr {-$half_width - $spine_gap - $k * $spine_pitch}]
    dict set spine_x $net,right [expr {$half_width + $spine_gap + $k * $spine_pitch}]
    incr k
}
set left_edge  [expr {-$half_width - $spine_gap - ($k - 1) * $spine_pitch - $spine_half}]
set right_edge [expr {-$left_edge}]

# risers: a metal3 riser near its stubs for every other net that reaches more
# than one group, mirrored for the p and n nets
set reach [dict create]
set stub_x [dict create]
for {set c 0} {$c <= $row_count} {incr c} {
    foreach group {below above} {
        dict for {net list} $channel_xs($c,$group) {
            dict lappend reach $net $c
            foreach x $list { dict lappend stub_x $net $x }
        }
    }
}
proc mirror_net {net} {
    if {[regsub {_p(\d*)$} $net {_n\1} other]} { return $other }
    if {[regsub {_n(\d*)$} $net {_p\1} other]} { return $other }
    return [dict get {set_b reset_b reset_b set_b outp outn outn outp inp inn inn inp} $net]
}
proc riser_free {x channels} {
    global risers spine_pitch
    foreach r $risers {
        lassign $r other_x low high
        if {abs($x - $other_x) < $spine_pitch &&
            [lindex $channels 0] <= $high && $low <= [lindex $channels end]} { return 0 }
    }
    return 1
}
set risers {}
set riser_nets {}
dict for {net count} $net_groups {
    if {($count > 1 || $net in {drain_p drain_n}) && $net ni $supplies} { lappend riser_nets $net }
}
foreach net [lsort $riser_nets] {
    if {[dict exists $spine_x $net,riser]} { continue }
    set channels [lsort -integer [dict get $reach $net]]
    set xs [lsort -integer [dict get $stub_x $net]]
    set want [lindex $xs [expr {[llength $xs] / 2}]]
    set other ""
    catch { set other [mirror_net $net] }
    if {$other ne "" && $other in $riser_nets} {
        if {$net in $right} {
            set swap $net
            set net $other
            set other $swap
        }
        set channels [lsort -integer [concat $channels [dict get $reach $other]]]
        if {$want > 0} { set want [expr {-$want}] }
        if {$want > -$spine_pitch} { set want [expr {-$spine_pitch}] }
        set x $want
        while {![riser_free $x $channels] || ![riser_free [expr {-$x}] $channels]} { incr x -20 }
        dict set spine_x $net,riser $x
        dict set spine_x $other,riser [expr {-$x}]
        lappend risers [list $x [lindex $channels 0] [lindex $channels end]]
        lappend risers [list [expr {-$x}] [lindex $channels 0] [lindex $channels end]]
    } else {
        for {set step 0} {1} {incr step 20} {
            if {[riser_free [expr {$want + $step}] $channels]} { set x [expr {$want + $step}]; break }
            if {[riser_free [expr {$want - $step}] $channels]} { set x [expr {$want - $step}]; break }
        }
        dict set spine_x $net,riser $x
        lappend risers [list $x [lindex $channels 0] [lindex $channels end]]
    }
}

# track spans, with the spine ends and balanced pairs
proc partner {net} {
    global pairs
    set i [lsearch $pairs $net]
    if {$i < 0} { return "" }
    return [lindex $pairs [expr {$i ^ 1}]]
}
for {set c 0} {$c <= $row_count} {incr c} {
    foreach group {below above} {
        set spans [dict create]
        dict for {net list} $channel_xs($c,$group) {
            foreach side {left right riser} {
                if {[dict exists $spine_x $net,$side]} { lappend list [dict get $spine_x $net,$side] }
            }
            set list [lsort -integer $list]
            dict set spans $net [list [lindex $list 0] [lindex $list end]]
        }
        dict for {net span} $spans {
            set other [partner $net]
            if {$other ne "" && [dict exists $spans $other]} {
                set reach 0
                foreach v [concat $span [dict get $spans $other]] {
                    if {abs($v) > $reach} { set reach [expr {abs($v)}] }
                }
                dict set spans $net [list [expr {-$reach}] $reach]
            }
        }
        set channel_spans($c,$group) $spans
    }
}

# tracks: in a group that holds a balanced pair, each pair gets two adjacent
# lanes between vss shields over the whole width; the rest are packed
proc pack {lanes net x1 x2} {
    upvar $lanes group_lanes
    global metal_space
    set x1 [expr {$x1 - 40 - $metal_space}]
    set x2 [expr {$x2 + 40 + $metal_space}]
    set i 0
    foreach lane $group_lanes {
        set free 1
        foreach span $lane {
            if {!($x2 < [lindex $span 0] || $x1 > [lindex $span 1])} { set free 0 }
        }
        if {$free} {
            lset group_lanes $i [concat $lane [list [list $x1 $x2]]]
            return $i
        }
        incr i
    }
    lappend group_lanes [list [list $x1 $x2]]
    return $i
}
set shield_x1 [dict get $spine_x vss,left]
set shield_x2 [dict get $spine_x vss,right]
for {set c 0} {$c <= $row_count} {incr c} {
    set lanes 0
    foreach group {below above} {
        set spans $channel_spans($c,$group)
        set group_lanes {}
        set track_lane [dict create]
        set balanced {}
        foreach {a b} $pairs {
            if {[dict exists $spans $a] || [dict exists $spans $b]} { lappend balanced $a $b }
        }
        if {[llength $balanced]} {
            dict set spans vss [list $shield_x1 $shield_x2]
            lappend group_lanes {{-1000000 1000000}}
            dict set track_lane vss 0
            set shield 0
            foreach {a b} $balanced {
                foreach net [list $a $b] {
                    lappend group_lanes {{-1000000 1000000}}
                    if {[dict exists $spans $net]} {
                        dict set track_lane $net [expr {[llength $group_lanes] - 1}]
                    }
                }
                incr shield
                lappend group_lanes {{-1000000 1000000}}
                dict set spans vss#$shield [list $shield_x1 $shield_x2]
                dict set track_lane vss#$shield [expr {[llength $group_lanes] - 1}]
            }
        }
        foreach net [lsort [dict keys $spans]] {
            if {[dict exists $track_lane $net]} { continue }
            lassign [dict get $spans $net] x1 x2
            dict set track_lane $net [pack group_lanes $net $x1 $x2]
        }
        dict for {net lane} $track_lane { dict set track_lane $net [expr {$lane + $lanes}] }
        set channel_spans($c,$group) $spans
        set channel_track($c,$group) $track_lane
        incr lanes [llength $group_lanes]
    }
    set channel_lanes($c) $lanes
}

# heights
set y 0
for {set c 0} {$c <= $row_count} {incr c} {
    set channel_y($c) $y
    if {$channel_lanes($c) > 0} {
        set y [expr {$y + 2 * $track_margin + ($channel_lanes($c) - 1) * $track_pitch}]
    }
    if {$c < $row_count} {
        set well [expr {[dict get [lindex $rows $c] type] eq "p" ? 40 : 0}]
        set row_y($c) [expr {$y + $well}]
        set y [expr {$y + $row_height($c) + 2 * $well}]
    }
}
set top_y $y

proc track_y {c group net} {
    global channel_y channel_track track_margin track_pitch
    return [expr {$channel_y($c) + $track_margin + [dict get $channel_track($c,$group) $net] * $track_pitch}]
}

#===============================================================================
# Drawing
#===============================================================================
load comparator
box values 0 0 0 0

# devices, gate bars and wells
for {set r 0} {$r < $row_count} {incr r} {
    set x_min 0
    set x_max 0
    set y_max $row_y($r)
    foreach info $row_cells($r) {
        set x0 [dict get $info x]
        set y0 [expr {$row_y($r) - [dict get $info bottom]}]
        box values 0 0 0 0
        getcell [dict get $info cell] child 0 0 parent [um $x0] [um $y0]
        identify [dict get $info name]
        lassign [dict get $info gate_bar] x1 y1 x2 y2
        paint_rect metal1 [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]
        set half [expr {[dict get $info pitch] / 2}]
        if {$x0 - $half < $x_min} { set x_min [expr {$x0 - $half}] }
        if {$x0 + $half > $x_max} { set x_max [expr {$x0 + $half}] }
        set top [expr {$row_y($r) + [dict get $info top] - [dict get $info bottom]}]
        if {$top > $y_max} { set y_max $top }
    }
    if {[dict get [lindex $rows $r] type] eq "p"} {
        paint_rect nwell [expr {$x_min - 60}] [expr {$row_y($r) - 40}] [expr {$x_max + 60}] [expr {$y_max + 40}]
    }
}

# stubs and their vias
set metal1_shapes {}
proc check_metal1 {net x1 y1 x2 y2} {
    global metal1_shapes metal_space
    foreach shape $metal1_shapes {
        lassign $shape other a1 b1 a2 b2
        if {$other eq $net} { continue }
        if {$x1 < $a2 + $metal_space && $a1 < $x2 + $metal_space &&
            $y1 < $b2 + $metal_space && $b1 < $y2 + $metal_space} {
            error "metal1 of $net at [um $x1] [um $y1] meets $other"
        }
    }
    lappend metal1_shapes [list $net $x1 $y1 $x2 $y2]
}
set track_x [dict create]
for {set r 0} {$r < $row_count} {incr r} {
    foreach s $row_stubs($r) {
        lassign $s net x y dir
        if {$dir eq "up"} {
            set yt [track_y [expr {$r + 1}] below $net]
        } else {
            set yt [track_y $r above $net]
        }
        set ys [expr {$row_y($r) + $y}]
        set y1 [expr {min($ys, $yt)}]
        set y2 [expr {max($ys, $yt)}]
        paint_rect metal1 [expr {$x - $stub_half}] $y1 [expr {$x + $stub_half}] $y2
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

# tracks and labels
set labelled {}
set spine_ys [dict create]
foreach key [array names channel_spans] {
    lassign [split $key ,] c group
    dict for {net span} $channel_spans($key) {
        lassign $span x1 x2
        set yt [track_y $c $group $net]
        paint_rect metal2 [expr {$x1 - 38}] [expr {$yt - $track_half}] [expr {$x2 + 38}] [expr {$yt + $track_half}]
        set net [lindex [split $net #] 0]
        foreach side {left right riser} {
            if {![dict exists $spine_x $net,$side]} { continue }
            set xs [dict get $spine_x $net,$side]
            paint_rect via2   [expr {$xs - 28}] [expr {$yt - 28}] [expr {$xs + 28}] [expr {$yt + 28}]
            paint_rect metal2 [expr {$xs - 38}] [expr {$yt - 28}] [expr {$xs + 38}] [expr {$yt + 28}]
            paint_rect metal3 [expr {$xs - 33}] [expr {$yt - 38}] [expr {$xs + 33}] [expr {$yt + 38}]
            dict lappend spine_ys $net,$side $yt
        }
        if {$net ni $labelled} {
            set xm [expr {($x1 + $x2) / 2}]
            box values [um [expr {$xm - 10}]] [um [expr {$yt - 10}]] [um [expr {$xm + 10}]] [um [expr {$yt + 10}]]
            label $net c metal2
            set index [lsearch $ports $net]
            if {$index >= 0} { port make [expr {$index + 1}] }
            lappend labelled $net
        }
    }
}

# spines, the supplies over the whole height
dict for {key ys} $spine_ys {
    lassign [split $key ,] net side
    set xs [dict get $spine_x $key]
    set ys [lsort -integer $ys]
    set y1 [lindex $ys 0]
    set y2 [lindex $ys end]
    if {$net in {vdd vss}} { set y1 0; set y2 $top_y }
    paint_rect metal3 [expr {$xs - $spine_half}] [expr {$y1 - 38}] [expr {$xs + $spine_half}] [expr {$y2 + 38}]
    dict set spine_span $key [list $y1 $y2]
}

#-------------------------------------------------------------------------------
# Integration capacitors, mirrored outside the spines
#-------------------------------------------------------------------------------
# The top plate is reached on metal4 from the inner side, the bottom plate by
# its own metal4 strip on the outer side, so no metal3 comes near capm.
set capm_x1 1000000; set capm_x2 -1000000; set capm_y1 1000000; set capm_y2 -1000000
foreach r [dict get $cap_rects mimcap] {
    lassign $r x1 y1 x2 y2
    set capm_x1 [expr {min($capm_x1, $x1)}]
    set capm_x2 [expr {max($capm_x2, $x2)}]
    set capm_y1 [expr {min($capm_y1, $y1)}]
    set capm_y2 [expr {max($capm_y2, $y2)}]
}
set strip_x1 1000000; set strip_x2 -1000000; set strip_y1 0
foreach r [dict get $cap_rects via3] {
    lassign $r x1 y1 x2 y2
    set strip_x1 [expr {min($strip_x1, $x1)}]
    set strip_x2 [expr {max($strip_x2, $x2)}]
    set strip_y1 [expr {min($strip_y1, $y1)}]
}
set bottom_y1 1000000
foreach r [dict get $cap_rects metal3] { set bottom_y1 [expr {min($bottom_y1, [lindex $r 1])}] }

foreach {net side flip} {drain_p left -1 drain_n right 1} {
    lassign [dict get $spine_span drain_p,riser] y1 y2
    lassign [dict get $spine_span drain_n,riser] y3 y4
    set cy [expr {(min($y1, $y3) + max($y2, $y4)) / 2}]
    if {$side eq "left"} {
        set edge [expr {$left_edge - 40}]
        set cx [expr {$edge - $capm_space + $capm_x1}]
        box values 0 0 0 0
        getcell $cap_cell h child 0 0 parent [um $cx] [um $cy]
    } else {
        set edge [expr {$right_edge + 40}]
        set cx [expr {$edge + $capm_space - $capm_x1}]
        box values 0 0 0 0
        getcell $cap_cell child 0 0 parent [um $cx] [um $cy]
    }
    identify [expr {$net eq "drain_p" ? "xc1" : "xc2"}]

    # top plate to its spine
    set xs [dict get $spine_x $net,riser]
    set plate [expr {$cx + $flip * ($capm_x1 + 60)}]
    paint_rect via3   [expr {$xs - 32}] [expr {$cy - 32}] [expr {$xs + 32}] [expr {$cy + 32}]
    paint_rect metal3 [expr {$xs - 42}] [expr {$cy - 32}] [expr {$xs + 42}] [expr {$cy + 32}]
    paint_rect metal4 [expr {min($xs - 40, $plate)}] [expr {$cy - 40}] [expr {max($xs + 40, $plate)}] [expr {$cy + 40}]

    # bottom plate strip to the vss spine, under the capacitor
    set vs [dict get $spine_x vss,$side]
    set strip_outer [expr {$cx + $flip * $strip_x2}]
    set strip_inner [expr {$cx + $flip * $strip_x1}]
    set yb [expr {$cy + $bottom_y1 - 60 - 40}]
    paint_rect metal4 [expr {min($strip_outer, $strip_inner)}] [expr {$yb - 40}] [expr {max($strip_outer, $strip_inner)}] [expr {$cy + $strip_y1}]
    paint_rect metal4 [expr {min($vs - 40, $strip_outer)}] [expr {$yb - 40}] [expr {max($vs + 40, $strip_outer)}] [expr {$yb + 40}]
    paint_rect via3   [expr {$vs - 32}] [expr {$yb - 32}] [expr {$vs + 32}] [expr {$yb + 32}]
    paint_rect metal3 [expr {$vs - 42}] [expr {$yb - 32}] [expr {$vs + 42}] [expr {$yb + 32}]
}

#-------------------------------------------------------------------------------
# Ports and probe labels
#-------------------------------------------------------------------------------
foreach net $ports {
    if {$net ni $labelled} { error "port $net has no track" }
}

select top cell
save comparator
quit -noprompt
