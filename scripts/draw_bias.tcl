# ---------------------------------------------------------------------------
# draw_bias.tcl   CRILA bias block layout from the kit's generators
# ---------------------------------------------------------------------------

set out_dir build/layout
file mkdir $out_dir

cellname create crila_bias
load crila_bias

# ---------------------------------------------------------------------------
# Primitives
# ---------------------------------------------------------------------------

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square via1 $x $y 0.26
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    square via2 $x $y 0.28
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    square via3 $x $y 0.32
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    square metal4 $x $y 0.33
}

proc place {cell x y {orientation 0}} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    if {$orientation == 0} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
}

array set device_cells {}

proc device {model args} {
    global device_cells
    set key [join [list $model {*}$args] _]
    if {![info exists device_cells($key)]} {
        set device_cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$args]
    }
    return $device_cells($key)
}

# Horizontal tap strip, li and metal1 over the contacts
proc tap {kind x1 x2 y} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact   [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diffusion $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.4}] [expr {$y - 0.085}] [expr {$x2 - 0.4}] [expr {$y + 0.085}]
    rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.4}] [expr {$y - 0.085}] [expr {$x2 - 0.4}] [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
}

# ---------------------------------------------------------------------------
# Channels
# ---------------------------------------------------------------------------
# Each channel is a stack of metal3 tracks in the order given. A stub is
# metal2 from a via1 on a terminal to its net's track. Nets that reach more
# than one channel, and the ports, join on metal4 spines right of the rows.

set track_pitch 0.70
set track_width 0.34
set stub_width  0.26
set stub_clear  0.43
set spine_pitch 0.80
set spine_width 0.34
set rails       {vdda vss}

array set track {}
array set stubs {}
set channel_names {}

# tracks below y_top; returns the channel's bottom
proc channel {name y_top nets} {
    global track track_pitch stubs channel_names channel_edges
    lappend channel_names $name
    if {![info exists stubs($name)]} { set stubs($name) {} }
    set y [expr {$y_top - 0.8 - $track_pitch / 2.0}]
    foreach net $nets {
        set track($name,$net) $y
        set y [expr {$y - $track_pitch}]
    }
    set bottom [expr {$y + $track_pitch / 2.0 - 0.8}]
    set channel_edges($name) [list $y_top $bottom]
    return $bottom
}

proc stub {name net x y {landing 1}} {
    global stubs
    if {$landing} { via1 $x $y }
    lappend stubs($name) [list $net $x $y]
}

# A gate-only track that runs to a distant spine collects too much metal3
# for its gate, so a metal2 riser through a gap in the row between two
# channels ties it to the same net's track beside the driving diffusion.
proc riser {net x upper lower} {
    global channel_edges stub_width
    set from [lindex $channel_edges($upper) 1]
    set to   [lindex $channel_edges($lower) 0]
    stub $upper $net $x $from 0
    stub $lower $net $x $to 0
    rect metal2 [expr {$x - $stub_width / 2}] $to [expr {$x + $stub_width / 2}] $from
}

proc draw_channels {x_left spine_nets} {
    global channel_names stubs track track_width stub_width stub_clear spine_x rails spine_ends
    set collisions {}
    foreach name $channel_names {
        foreach item $stubs($name) {
            set net [lindex $item 0]
            if {![info exists track($name,$net)]} { error "no track $net in channel $name" }
        }
        foreach a $stubs($name) {
            lassign $a net_a xa ya
            set ta $track($name,$net_a)
            foreach b $stubs($name) {
                lassign $b net_b xb yb
                if {$net_a eq $net_b || abs($xa - $xb) >= $stub_clear} continue
                set tb $track($name,$net_b)
                if {max(min($ya, $ta), min($yb, $tb)) < min(max($ya, $ta), max($yb, $tb)) + 0.5} {
                    lappend collisions "$name $net_a/$net_b at x = [grid $xa]"
                }
            }
        }
    }
    if {[llength $collisions]} { error "stubs collide: [join [lsort -unique $collisions] {; }]" }
    foreach name $channel_names {
        array unset span
        foreach item $stubs($name) {
            lassign $item net x y
            set track_y $track($name,$net)
            rect metal2 [expr {$x - $stub_width / 2}] $y [expr {$x + $stub_width / 2}] $track_y
            via2 $x $track_y
            if {![info exists span($net)]} { set span($net) [list $x $x] }
            lassign $span($net) low high
            set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        }
        foreach key [array names track $name,*] {
            set net [lindex [split $key ,] 1]
            set track_y $track($key)
            if {$net in $rails} {
                set span($net) [list $x_left $x_left]
            }
            if {![info exists span($net)]} continue
            lassign $span($net) low high
            set high [expr {max($high, $low + 0.6)}]
            if {$net in $spine_nets} {
                set high [expr {max($high, $spine_x($net))}]
                via3 $spine_x($net) $track_y
                lappend spine_ends($net) $track_y
            }
            rect metal3 [expr {$low - 0.2}] [expr {$track_y - $track_width / 2}] \
                [expr {$high + 0.2}] [expr {$track_y + $track_width / 2}]
        }
    }
}

# ---------------------------------------------------------------------------
# MOS rows
# ---------------------------------------------------------------------------
# A device is {model w l nf stripes gate}: one net for each diffusion stripe
# from the left, "-" for an inner node of a series string, and the gate of
# every finger. Gates face the channel on side gate_side (1 up, -1 down),
# diffusion stubs the other one. The fingers' gate contacts are joined in
# metal1 and reach the channel by one stub.

proc finger_pitch {l} { return [expr {$l + 0.29}] }
proc gate_reach {model w} {
    return [expr {$w / 2.0 + ([string match p* $model] ? 0.32 : 0.275)}]
}
proc device_width {device} {
    lassign $device model w l nf
    return [expr {$nf * [finger_pitch $l] + 0.29}]
}

proc mos {device x y gate_side gate_channel stripe_channel} {
    lassign $device model w l nf stripes gate
    place [device $model w $w l $l nf $nf guard 0] $x $y
    set pitch [finger_pitch $l]
    set i 0
    foreach net $stripes {
        set stripe [expr {$x + ($i - $nf / 2.0) * $pitch}]
        if {$net ne "-"} { stub $stripe_channel $net $stripe $y }
        incr i
    }
    set reach [gate_reach $model $w]
    set gate_y [expr {$y + $gate_side * $reach}]
    set far_y  [expr {$y - $gate_side * ($reach + 0.1)}]
    set half [expr {max($l / 2.0 - 0.02, 0.23)}]
    set first [expr {$x + (0.5 - $nf / 2.0) * $pitch}]
    set last  [expr {$x + ($nf - 0.5 - $nf / 2.0) * $pitch}]
    rect metal1 [expr {$first - $half}] [expr {$gate_y - 0.115}] [expr {$last + $half}] [expr {$gate_y + 0.115}]
    stub $gate_channel $gate $first [expr {$gate_y + $gate_side * 0.1}]
    for {set i 0} {$i < $nf} {incr i} {
        set finger [expr {$first + $i * $pitch}]
        rect metal1 [expr {$finger - 0.13}] [expr {$far_y - 0.18}] [expr {$finger + 0.13}] [expr {$far_y + 0.18}]
    }
}

# Devices from x_left on centre line y, with a tap strip on the diffusion
# side tied to its rail in the diffusion channel; returns {right tap_y}
proc mos_row {devices x_left y gate_side gate_channel stripe_channel kind rail {gate_tap 0}} {
    global gaps
    set half 0.0
    foreach device $devices {
        lassign $device model w
        set half [expr {max($half, [gate_reach $model $w] + 0.28)}]
    }
    set x $x_left
    foreach device $devices {
        set width [device_width $device]
        mos $device [expr {$x + $width / 2.0}] $y $gate_side $gate_channel $stripe_channel
        set x [expr {$x + $width + 1.0}]
        lappend gaps($stripe_channel,$gate_channel) [expr {$x - 0.5}]
    }
    set right [expr {$x - 1.0}]
    set tap_y [expr {$y - $gate_side * ($half + 0.6)}]
    tap $kind [expr {$x_left - 0.6}] [expr {$right + 0.6}] $tap_y
    foreach stub_x [list [expr {$x_left - 0.3}] [expr {$right + 0.3}]] {
        stub $stripe_channel $rail $stub_x $tap_y
    }
    # tall devices also need a tap on the gate side for latch-up spacing
    if {$gate_tap} {
        set gate_tap_y [expr {$y + $gate_side * ($half + 0.6)}]
        tap $kind [expr {$x_left - 0.6}] [expr {$right + 0.6}] $gate_tap_y
        foreach stub_x [list [expr {$x_left - 0.3}] [expr {$right + 0.3}]] {
            stub $gate_channel $rail $stub_x $gate_tap_y
        }
    }
    return [list $right $tap_y $half]
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# PMOS row, vdda well. xm3 and xm4 interleave as A B B A in one
# diffusion; the followers' four units share theirs.
set pmos_row {
    {pfet_01v8_lvt 1    4    4 {keep_bottom vcm_in keep_bottom vcm_in keep_bottom} keep_down}
    {pfet_01v8_lvt 1    4    1 {keep_mid keep_down} keep_down}
    {pfet_01v8     2    0.15 1 {vdda keep_top} bias_on}
    {pfet_01v8     4    0.5  2 {vdda vin_top vdda} bias_en_b}
    {pfet_01v8     4    0.5  2 {vdda vcm_top vdda} bias_en_b}
    {pfet_01v8_lvt 4    2    8 {vdda vbn vdda vbp vdda vbp vdda vbn vdda} vbp}
    {pfet_01v8     0.42 20   2 {vdda - st} bias_en_b}
    {pfet_01v8     1    0.5  1 {vdda vbp} bias_on}
    {pfet_01v8     2    0.5  1 {vdda bias_on} bias_en_b}
    {pfet_01v8     2    0.5  1 {vdda bias_en_b} bias_en}
    {pfet_01v8     0.42 0.5  1 {vdda bias_en_q_b} bias_en_q}
    {pfet_01v8     0.42 0.5  1 {vdda bias_q_on} bias_en_q_b}
}

set nmos_row {
    {nfet_01v8_lvt 1    4    4 {keep_top vcm_in keep_top vcm_in keep_top} keep_up}
    {nfet_01v8_lvt 1    4    1 {keep_mid keep_up} keep_up}
    {nfet_01v8     1    8    2 {keep_ref vss keep_down} keep_ref}
    {nfet_01v8     1    0.15 1 {vss keep_bottom} bias_en_b}
    {nfet_01v8     2    0.5  1 {vss vin_bot} bias_on}
    {nfet_01v8     0.42 0.5  1 {vss vcm} bias_en_b}
    {nfet_01v8     2    0.5  1 {vss vcm_bot} bias_on}
    {nfet_01v8     0.42 1    1 {vss vbp} st}
    {nfet_01v8_lvt 4    1    1 {vss st} vbn}
    {nfet_01v8     0.42 0.5  1 {vss st} bias_en_b}
    {nfet_01v8     1    0.5  1 {vss vbn} bias_en_b}
    {nfet_01v8     1    0.5  1 {vss bias_on} bias_en_b}
    {nfet_01v8     1    0.5  1 {vss bias_en_b} bias_en}
    {nfet_01v8     0.42 0.5  1 {vss bias_en_q_b} bias_en_q}
    {nfet_01v8     0.42 0.5  1 {vss bias_q_on} bias_en_q_b}
}

# Beta multiplier and outputs as D O B B A B B O Q D, one finger of the
# schematic's width each, because the LVT model's narrow-width shift moves
# the current by 3 % at four fingers of 4 um. A is xm1, B the four xm2, O
# the outputs, Q the Q core's sink beside the I core's in the same
# orientation, and D a dummy. The Q sink's drain switch follows the row.
set unit_a     {nfet_01v8_lvt 16 4 1 {vss vbn} vbn}
set unit_b     {nfet_01v8_lvt 16 4 1 {nr vbp} vbn}
set unit_gm    {nfet_01v8_lvt 16 4 1 {vss ibn_gm} vbn}
set unit_ota   {nfet_01v8_lvt 16 4 1 {ibn_ota vss} vbn}
set unit_q     {nfet_01v8_lvt 16 4 1 {ibn_q_sink vss} vbn}
set unit_dummy {nfet_01v8_lvt 16 4 1 {vss vss} vss}
set switch_q   {nfet_01v8     2  0.5 1 {ibn_q_sink ibn_ota_q} bias_q_on}
set mirror_row [list $unit_dummy $unit_gm $unit_b $unit_b $unit_a $unit_b $unit_b $unit_ota $unit_q \
    $unit_dummy $switch_q]

# Divider units as V I V V I V, so both strings share one centroid, then xrs
# {w l left right}
set resistors {
    0.69 211   vcm_top vcm_a
    0.69 211   vin_top vcm_in
    0.69 211   vcm     vcm_a
    0.69 211   vcm     vcm_b
    0.69 211   vin_bot vcm_in
    0.69 211   vcm_bot vcm_b
    1.41 56.86 nr      vss
}

# ---------------------------------------------------------------------------
# Keeper strings
# ---------------------------------------------------------------------------
# Twelve fingers of 0.42/20 in one diffusion make twelve units in series;
# only the end stripes are wired. The two 24-unit strings fold at the right
# end into the row below. The upper rows share one vdda well with its tap
# strip on top, and the lower half has its own well at keep_mid.

set string_l     20
set string_pitch [finger_pitch $string_l]
set string_x     3.0
set string_right [expr {$string_x + 12 * $string_pitch}]
set string_cell  [device pfet_01v8_lvt w 0.42 l $string_l nf 12 guard 0]
set row_pitch    1.8

set y_top      0.0
set y_feed_b   -2.0
set y_feed_a   [expr {$y_feed_b - $row_pitch}]
set y_high     [expr {$y_feed_a - $row_pitch}]
set y_copy_a   [expr {$y_high - $row_pitch}]
set y_copy_b   [expr {$y_copy_a - $row_pitch}]
set y_low      [expr {$y_copy_b - 3.4}]
set y_low_tap  [expr {$y_low - 1.6}]

set x_vdda     [expr {$string_x - 2.0}]
set x_low_vss  [expr {$string_x - 1.0}]
set x_mid      [expr {$string_right + 1.0}]
set gate_lo    [expr {$string_x + 0.31}]

foreach y [list $y_feed_b $y_feed_a $y_high $y_copy_a $y_copy_b] {
    place $string_cell [expr {$string_x + 6 * $string_pitch}] $y
    rect metal1 $gate_lo [expr {$y + 0.415}] [expr {$x_mid + 0.15}] [expr {$y + 0.645}]
}
place $string_cell [expr {$string_x + 6 * $string_pitch}] $y_low
rect metal1 [expr {$x_low_vss - 0.15}] [expr {$y_low + 0.415}] [expr {$string_right - 0.31}] [expr {$y_low + 0.645}]

# wells and taps
rect nwell [expr {$string_x - 0.9}] [expr {$y_copy_b - 0.9}] [expr {$string_right + 0.9}] [expr {$y_feed_b + 2.0}]
tap n [expr {$string_x - 0.5}] [expr {$string_right + 0.3}] [expr {$y_feed_b + 1.6}]
rect metal1 [expr {$x_vdda - 0.15}] [expr {$y_feed_b + 1.455}] [expr {$string_x - 0.5}] [expr {$y_feed_b + 1.745}]
rect nwell [expr {$string_x - 0.9}] [expr {$y_low_tap - 0.6}] [expr {$string_right + 0.9}] [expr {$y_low + 1.0}]
tap n [expr {$string_x - 0.5}] [expr {$string_right + 0.5}] $y_low_tap
rect metal1 [expr {$string_right + 0.5}] [expr {$y_low_tap - 0.145}] [expr {$x_mid + 0.15}] [expr {$y_low_tap + 0.145}]

# vdda ends of the feed, upper half and copy strings
rect metal1 [expr {$x_vdda - 0.15}] [expr {$y_copy_a - 0.13}] [expr {$x_vdda + 0.15}] [expr {$y_feed_b + 1.745}]
foreach y [list $y_feed_a $y_high $y_copy_a] {
    rect metal1 [expr {$x_vdda - 0.15}] [expr {$y - 0.13}] [expr {$string_x + 0.1}] [expr {$y + 0.13}]
}

# keep_mid: gates of the upper rows, the upper half's end, the lower
# half's source and its well
rect metal1 [expr {$x_mid - 0.15}] [expr {$y_low_tap - 0.145}] [expr {$x_mid + 0.15}] [expr {$y_feed_b + 0.645}]
foreach y [list $y_high $y_low] {
    rect metal1 [expr {$string_right - 0.1}] [expr {$y - 0.13}] [expr {$x_mid + 0.15}] [expr {$y + 0.13}]
}

# lower half's gates and drain end to vss
rect metal1 [expr {$x_low_vss - 0.15}] [expr {$y_low - 0.13}] [expr {$string_x + 0.1}] [expr {$y_low + 0.13}]
rect metal1 [expr {$x_low_vss - 0.15}] [expr {$y_low - 0.13}] [expr {$x_low_vss + 0.15}] [expr {$y_low + 0.645}]

# folds of the feed and copy strings
foreach {upper lower} [list $y_feed_b $y_feed_a $y_copy_a $y_copy_b] {
    via1 $string_right $upper
    via1 $string_right $lower
    rect metal2 [expr {$string_right - 0.13}] $lower [expr {$string_right + 0.13}] $upper
}

# keep_ref leaves by a jog clear of keep_up's stub
set x_ref [expr {$string_x + 0.7}]
rect metal1 [expr {$string_x - 0.1}] [expr {$y_copy_b - 0.13}] [expr {$x_ref + 0.13}] [expr {$y_copy_b + 0.13}]

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------
# From the top: keeper strings, PMOS gates, PMOS row, diffusion channel,
# NMOS row, gate channel, mirror row, its channel, divider resistors.
# Enables and references keep a rail between them and the signal nets.

set spine_nets {
    bias_en bias_en_b bias_on bias_en_q bias_en_q_b bias_q_on vss vbp vbn st
    keep_mid keep_up keep_ref keep_down vdda vcm_top vin_top vcm_bot vin_bot vcm
    vcm_in ibn_gm ibn_ota ibn_ota_q
}
set ports {vdda vss bias_en vcm vcm_in ibn_gm ibn_ota bias_en_q ibn_ota_q}

set y [channel gates_p [expr {$y_low_tap - 0.6}] \
    {vdda keep_ref keep_up keep_mid keep_down vbp vss bias_en_b bias_on bias_en
     bias_en_q_b bias_en_q}]

set x_rows 3.0
set reach_p 0.0
foreach device $pmos_row { lassign $device model w; set reach_p [expr {max($reach_p, [gate_reach $model $w] + 0.28)}] }
set y_p [expr {$y - 0.6 - $reach_p}]
lassign [mos_row $pmos_row $x_rows $y_p 1 gates_p diffusion n vdda] right_p tap_p
rect nwell [expr {$x_rows - 1.0}] [expr {$tap_p - 0.6}] [expr {$right_p + 1.0}] [expr {$y_p + $reach_p + 0.4}]

set y [channel diffusion [expr {$tap_p - 0.5}] \
    {bias_en_q_b bias_q_on bias_en_b bias_on vdda vbp vbn st keep_mid keep_bottom keep_top
     keep_down keep_up keep_ref vcm_top vin_top vcm vcm_in vcm_bot vin_bot vss}]

set reach_n 0.0
foreach device $nmos_row { lassign $device model w; set reach_n [expr {max($reach_n, [gate_reach $model $w] + 0.28)}] }
set y_n [expr {$y - 0.5 - 0.6 - $reach_n}]
lassign [mos_row $nmos_row $x_rows $y_n -1 gates_n diffusion p vss] right_n

set y [channel gates_n [expr {$y_n - $reach_n - 0.6}] {bias_en_q bias_en_q_b bias_q_on bias_en bias_en_b bias_on vss st keep_up keep_ref vbn}]

set reach_m [expr {[gate_reach nfet_01v8_lvt 16] + 0.28}]
set y_m [expr {$y - 1.2 - $reach_m}]
lassign [mos_row $mirror_row [expr {$x_rows + 43.0}] $y_m 1 gates_n mirror p vss 1] right_m tap_m

set y [channel mirror [expr {$tap_m - 0.5}] \
    {ibn_gm ibn_ota ibn_q_sink ibn_ota_q vbn vbp nr vss vcm_a vcm_b vcm_top vcm_bot vin_top
     vin_bot vcm vcm_in}]

# resistors, each shifted right of the one above so that end stubs pass clear
set y [expr {$y - 2.0}]
set x_centre [expr {$x_rows + 2.0 + 211 / 2.0 + 1.08}]
set right_r 0.0
foreach {w l left right} $resistors {
    if {$w > 1.0} { set y [expr {$y - 1.0}] }
    set reach [expr {$l / 2.0 + 1.08}]
    place [device res_high_po_[string map {. p} [format %.2f $w]] w $w l $l guard 0] $x_centre $y 90
    stub mirror $left  [expr {$x_centre - $reach}] $y
    stub mirror $right [expr {$x_centre + $reach}] $y
    set right_r [expr {max($right_r, $x_centre + $reach + 1.1)}]
    set x_centre [expr {$x_centre + 1.0}]
    set y [expr {$y - 2.2}]
}
set y_bottom [expr {$y + 1.0}]

# string exits into the PMOS gate channel
via1 $x_vdda $y_copy_a
stub gates_p vdda $x_vdda $y_copy_a 0
via1 $x_low_vss $y_low
stub gates_p vss $x_low_vss $y_low 0
via1 $string_x $y_feed_b
stub gates_p keep_up $string_x $y_feed_b 0
via1 $x_ref $y_copy_b
stub gates_p keep_ref $x_ref $y_copy_b 0
via1 $x_mid $y_low_tap
stub gates_p keep_mid $x_mid $y_low_tap 0

# risers beside xcp (bias_on), xsk (st) and the Q buffers (bias_en_q_b)
riser bias_on [lindex $gaps(diffusion,gates_p) 7] gates_p diffusion
riser st [lindex $gaps(diffusion,gates_n) 7] diffusion gates_n
riser bias_en_q_b [lindex $gaps(diffusion,gates_p) 10] gates_p diffusion
riser bias_en_q_b [lindex $gaps(diffusion,gates_n) 13] diffusion gates_n

# bias_en_q meets only the two minimum gates of its inverter, too little
# for its tracks, so it gets the smallest kit diode right of the NMOS row.
set x_diode [expr {$right_n + 2.0}]
place [device diode_pw2nd_05v5 w 0.45 l 0.45] $x_diode $y_n
via1 $x_diode $y_n
stub gates_n bias_en_q $x_diode $y_n 0

# ---------------------------------------------------------------------------
# Spines and ports
# ---------------------------------------------------------------------------

set x_spines [expr {max($x_mid, $right_p, $right_n, $right_m, $right_r) + 3.0}]
array set spine_x {}
array set spine_ends {}
set x $x_spines
foreach net $spine_nets {
    set spine_x($net) $x
    set x [expr {$x + $spine_pitch}]
}
set x_right [expr {$x + 1.0}]

draw_channels 1.0 $spine_nets

set y_port [expr {$y_top + 1.0}]
set index 0
foreach net $spine_nets {
    set ends [lsort -real $spine_ends($net)]
    set top [expr {$net in $ports ? $y_port : [lindex $ends end] + 0.2}]
    rect metal4 [expr {$spine_x($net) - $spine_width / 2}] [expr {[lindex $ends 0] - 0.2}] \
        [expr {$spine_x($net) + $spine_width / 2}] $top
}
foreach net $ports {
    incr index
    box values [grid $spine_x($net)]um [grid [expr {$y_port - 0.2}]]um [grid $spine_x($net)]um [grid [expr {$y_port - 0.2}]]um
    label $net c metal4
    port make $index
}

select top cell
puts [format "crila_bias: %.1f x %.1f um" [expr {[box width] * 0.005}] [expr {[box height] * 0.005}]]
gds write $out_dir/crila_bias.gds
quit -noprompt
