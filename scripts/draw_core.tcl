# ---------------------------------------------------------------------------
# draw_core.tcl   CRILA core layout from the kit's device generators
# ---------------------------------------------------------------------------

set out_dir build/layout
file mkdir $out_dir

# ---------------------------------------------------------------------------
# Wiring rules
# ---------------------------------------------------------------------------
# Stubs are metal2 from a device terminal to its net's metal3 track in the
# channel beside the row. A net that meets more than one channel, and every
# port, climbs to its own metal4 spine right of the rows.
#
# A gate whose track carries no diffusion of its net would collect the whole
# track's metal3 before the spine joins it to a driver, which breaks the
# antenna ratio. Such a gate jumps to its track on metal4 instead, so it meets
# the long metal only once the driver's junction is on it too. Gate-only
# ports get a kit diode as well.

set stub_width   0.26
set stub_clear   0.43
set track_width  0.34
set track_pitch  0.70
set spine_width  0.34
set spine_pitch  0.80
set channel_edge 0.80
set jump_step    0.60
set jump_width   0.30

# ---------------------------------------------------------------------------
# Primitives
# ---------------------------------------------------------------------------
# The layout is drawn twice. The first pass paints nothing and only learns
# which nets each channel carries, so the second knows every channel's height.

set painting 0

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    global painting
    if {!$painting} return
    set left   [grid [expr {min($x1, $x2)}]]
    set right  [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top    [grid [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 with its metal1 pad long in y (on a diffusion stripe or a gate
# contact) or in x (on a tap ring)
proc via1 {x y {pad_along y}} {
    square via1 $x $y 0.26
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    if {$pad_along eq "y"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    } else {
        rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }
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
    global painting
    if {!$painting} return
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    if {$orientation == 0} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
}

# ---------------------------------------------------------------------------
# Kit devices
# ---------------------------------------------------------------------------
# One generated cell for each size, placed as often as needed.

array set device_cells {}

proc device {model args} {
    global device_cells
    set key [join [list $model {*}$args] _]
    if {![info exists device_cells($key)]} {
        set device_cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$args]
    }
    return $device_cells($key)
}

# generated MOS: fingers side by side along x, gate contacts at both ends
proc finger_pitch {l} { return [expr {$l + 0.29}] }
proc diffusion_half {l nf} { return [expr {$nf * [finger_pitch $l] / 2.0 + 0.145}] }
proc gate_offset {model w} {
    set reach [expr {[string match p* $model] ? 0.32 : 0.275}]
    return [expr {$w / 2.0 + $reach + 0.1}]
}

# generated res_high_po: contact heads beyond each end of the body
proc res_reach {l} { return [expr {$l / 2.0 + 1.08}] }

# ---------------------------------------------------------------------------
# Channels
# ---------------------------------------------------------------------------
# A channel holds stubs {net x y} and gets one track per net, ordered top
# down with its first and last lists at the edges.

array set channel {}
set channels {}

# Channels that mix switching and signal nets, {top bottom} each, so that a
# rail track stands between the two kinds
array set channel_order {
    logic_sd    {{vdda} {vss inp_i inn_i dp_in dn_in}}
    ota_pmos_sd {{bias_en_b preset vdda} {vss}}
    ota_nmos_sd {{vss bias_en_b preset nbias vbp2 vbpc vccm vbn2} {}}
    ota_nmos_gn {{cm_en bias_en bias_en_b preset vss} {}}
}

proc channel_new {name {top_nets {}} {bottom_nets {}}} {
    global channel channels channel_order
    if {$name ni $channels} { lappend channels $name }
    if {[info exists channel_order($name)]} {
        lassign $channel_order($name) top_nets bottom_nets
    }
    set channel($name,stubs) {}
    set channel($name,top) $top_nets
    set channel($name,bottom) $bottom_nets
    set channel($name,y) {}
}

proc channel_order_of {name} {
    global channel_order
    if {[info exists channel_order($name)]} { return $channel_order($name) }
    return {{} {}}
}

proc stub {name net x y {kind diffusion}} {
    global channel
    lappend channel($name,stubs) [list $net $x $y $kind]
}

proc channel_nets {name} {
    global channel
    if {[info exists channel($name,learnt)]} { return $channel($name,learnt) }
    set used {}
    foreach item $channel($name,stubs) {
        if {[lindex $item 0] ni $used} { lappend used [lindex $item 0] }
    }
    set order {}
    foreach net $channel($name,top) {
        if {$net in $used && $net ni $order} { lappend order $net }
    }
    foreach net $used {
        if {$net ni $order && $net ni $channel($name,bottom)} { lappend order $net }
    }
    foreach net $channel($name,bottom) {
        if {$net in $used && $net ni $order} { lappend order $net }
    }
    return $order
}

# Lay the channel's tracks below y_top; returns its bottom
proc channel_at {name y_top} {
    global channel track_pitch channel_edge
    set channel($name,y) {}
    if {[llength [channel_nets $name]] == 0} { return $y_top }
    set y [expr {$y_top - $channel_edge - $track_pitch / 2.0}]
    foreach net [channel_nets $name] {
        dict set channel($name,y) $net [grid $y]
        set y [expr {$y - $track_pitch}]
    }
    return [expr {$y + $track_pitch / 2.0 - $channel_edge}]
}

# ---------------------------------------------------------------------------
# Tap rings
# ---------------------------------------------------------------------------
# Taps strapped in li and metal1 on the box's outline, tied to the rail at
# both ends by stubs into the channel below (side -1) or above (side 1)

proc outline {layer x1 y1 x2 y2 half inset} {
    rect $layer [expr {$x1 + $inset}] [expr {$y1 - $half}] [expr {$x2 - $inset}] [expr {$y1 + $half}]
    rect $layer [expr {$x1 + $inset}] [expr {$y2 - $half}] [expr {$x2 - $inset}] [expr {$y2 + $half}]
    rect $layer [expr {$x1 - $half}] [expr {$y1 + $inset}] [expr {$x1 + $half}] [expr {$y2 - $inset}]
    rect $layer [expr {$x2 - $half}] [expr {$y1 + $inset}] [expr {$x2 + $half}] [expr {$y2 - $inset}]
}

# contacts stop short of the corners, where their cuts would crowd
proc ring {kind x1 y1 x2 y2 rail tie_channel side} {
    set contact   [expr {$kind eq "p" ? "psc" : "nsc"}]
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    foreach {layer half inset} [list \
        $diffusion 0.085 -0.085 \
        $contact   0.085  0.4   \
        locali     0.085 -0.085 \
        mcon       0.085  0.4   \
        metal1     0.145 -0.145] {
        outline $layer $x1 $y1 $x2 $y2 $half $inset
    }
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    }
    ring_ties $x1 $x2 [expr {$side < 0 ? $y1 : $y2}] $rail $tie_channel
}

proc ring_ties {x1 x2 y rail tie_channel} {
    foreach tie_x [list [expr {$x1 + 0.6}] [expr {$x2 - 0.6}]] {
        via1 $tie_x $y x
        stub $tie_channel $rail $tie_x $y
    }
}

# ---------------------------------------------------------------------------
# MOS blocks
# ---------------------------------------------------------------------------
# A block is a PMOS row over an NMOS row. PMOS gates go to the channel above,
# NMOS gates to the one below, and both rows' sources and drains to the
# channel between them, with vdda's track on top and vss's at the bottom.
# Devices sit in columns {pmos nmos}, so a unit's two halves share their
# stubs' x. A device is {model w l nf source gate drain}, or "-" for none,
# and a block may have one row only.

set column_gap 0.80
set ring_room  1.20

proc column_half {column} {
    set half 0.0
    foreach device $column {
        if {$device eq "-"} continue
        lassign $device model w l nf
        set half [expr {max($half, [diffusion_half $l $nf])}]
    }
    return $half
}

proc row_reach {columns side} {
    set reach 0.0
    foreach column $columns {
        set device [lindex $column $side]
        if {$device eq "-"} continue
        lassign $device model w
        set reach [expr {max($reach, [gate_offset $model $w] + 0.2)}]
    }
    return $reach
}

# One MOS and its stubs; up is 1 when its gates face up
proc mos {device x y up gate_channel diffusion_channel} {
    lassign $device model w l nf source gate drain
    place [device $model w $w l $l nf $nf guard 0] $x $y
    set pitch [finger_pitch $l]
    for {set i 0} {$i <= $nf} {incr i} {
        set stripe [expr {$x + ($i - $nf / 2.0) * $pitch}]
        via1 $stripe $y y
        stub $diffusion_channel [expr {$i % 2 ? $drain : $source}] $stripe $y
    }
    # the far gate contact only gets metal1 enough for its minimum area
    set gate_y [expr {$y + $up * [gate_offset $model $w]}]
    set far_y  [expr {$y - $up * [gate_offset $model $w]}]
    for {set i 0} {$i < $nf} {incr i} {
        set finger [expr {$x + ($i + 0.5 - $nf / 2.0) * $pitch}]
        via1 $finger $gate_y y
        stub $gate_channel $gate $finger $gate_y gate
        rect metal1 [expr {$finger - 0.13}] [expr {$far_y - 0.18}] [expr {$finger + 0.13}] [expr {$far_y + 0.18}]
    }
}

# Lay a block from x_left with its top at y_top; returns {bottom right}
proc mos_block {name columns x_left y_top} {
    global column_gap ring_room
    channel_new ${name}_gp
    channel_new ${name}_sd {vdda} {vss}
    channel_new ${name}_gn

    set x [expr {$x_left + 0.6 + $ring_room}]
    set centres {}
    foreach column $columns {
        set half [column_half $column]
        lappend centres [expr {$x + $half}]
        set x [expr {$x + 2 * $half + $column_gap}]
    }
    set ring_left  [expr {$x_left + 0.6}]
    set ring_right [expr {$x - $column_gap + $ring_room}]

    set reach_p [row_reach $columns 0]
    set reach_n [row_reach $columns 1]
    set ring_p [expr {$reach_p + $ring_room}]
    set ring_n [expr {$reach_n + $ring_room}]
    set y [channel_at ${name}_gp $y_top]
    if {$reach_p > 0} {
        set y_p [expr {$y - $ring_p - 0.6}]
        set y [expr {$y_p - $ring_p - 0.6}]
        ring n $ring_left [expr {$y_p - $ring_p}] $ring_right [expr {$y_p + $ring_p}] vdda ${name}_sd -1
    }
    set y [channel_at ${name}_sd $y]
    if {$reach_n > 0} {
        set y_n [expr {$y - $ring_n - 0.6}]
        set y [expr {$y_n - $ring_n - 0.6}]
        ring p $ring_left [expr {$y_n - $ring_n}] $ring_right [expr {$y_n + $ring_n}] vss ${name}_sd 1
        # a vss track among the NMOS gates, where the order asks for one
        if {"vss" in [lindex [channel_order_of ${name}_gn] 0]} {
            ring_ties $ring_left $ring_right [expr {$y_n - $ring_n}] vss ${name}_gn
        }
    }
    set y_bottom [channel_at ${name}_gn $y]

    foreach column $columns centre $centres {
        lassign $column pmos nmos
        if {$pmos ne "-"} { mos $pmos $centre $y_p  1 ${name}_gp ${name}_sd }
        if {$nmos ne "-"} { mos $nmos $centre $y_n -1 ${name}_gn ${name}_sd }
    }
    return [list $y_bottom [expr {$ring_right + 0.6}]]
}

# a block of one row, for devices that pair with none
proc mos_row {name kind devices x_left y_top} {
    set columns {}
    foreach device $devices {
        lappend columns [expr {$kind eq "p" ? [list $device -] : [list - $device]}]
    }
    return [mos_block $name $columns $x_left $y_top]
}

# ---------------------------------------------------------------------------
# Spines
# ---------------------------------------------------------------------------

# Spines from left to right: the reference, gain and enable nets, vss, the
# signal path, vdda, then bias and the rest by name. A rail spine thus stands
# between every switching net and every signal net.

set spine_order {
    ref ref_b phi phi_n
    gain2 gain1 gain0
    dp_b2 dp_b2_n dn_b2 dn_b2_n dp_b1 dp_b1_n dn_b1 dn_b1_n dp_b0 dp_b0_n dn_b0 dn_b0_n
    bias_en bias_en_b cm_en preset
    vss
    inp_i inn_i dp_in dn_in dump tiap tian foldp foldn stagep stagen zp zn
    drvp drvn outp outn vcms
    vdda
}

array set spine_x {}
array set spine_reach {}

proc spines {x_left ports} {
    global channels channel spine_x spine_pitch spine_order
    array set count {}
    foreach name $channels {
        foreach net [channel_nets $name] { incr count($net) }
    }
    set x $x_left
    foreach net [concat $spine_order [lsort [array names count]]] {
        if {[info exists spine_x($net)] || ![info exists count($net)]} continue
        if {$net ni $ports && $count($net) < 2} continue
        set spine_x($net) $x
        set x [expr {$x + $spine_pitch}]
    }
    puts "spines: [lsort -command {apply {{a b} {
        global spine_x
        expr {$spine_x($a) < $spine_x($b) ? -1 : 1}
    }}} [array names spine_x]]"
    return $x
}

proc draw_channels {} {
    global channels channel spine_x spine_reach stub_width stub_clear track_width
    foreach name $channels {
        set tracks $channel($name,y)
        set stubs $channel($name,stubs)

        # stubs of two nets must be apart or not overlap in y
        foreach a $stubs {
            lassign $a net_a xa ya
            set ta [dict get $tracks $net_a]
            foreach b $stubs {
                lassign $b net_b xb yb
                if {$net_a eq $net_b || abs($xa - $xb) >= $stub_clear} continue
                set tb [dict get $tracks $net_b]
                if {max(min($ya, $ta), min($yb, $tb)) < min(max($ya, $ta), max($yb, $tb)) + 0.5} {
                    error "stubs of $net_a and $net_b collide in $name at x = $xa"
                }
            }
        }

        # nets whose track reaches a junction in this channel
        set tied {}
        foreach item $stubs {
            lassign $item net x y kind
            if {$kind ne "gate" && $net ni $tied} { lappend tied $net }
        }

        array unset span
        foreach item $stubs {
            lassign $item net x y kind
            set track_y [dict get $tracks $net]
            if {$kind eq "gate" && $net ni $tied} {
                jump $x $y $track_y
            } else {
                rect metal2 [expr {$x - $stub_width / 2}] $y [expr {$x + $stub_width / 2}] $track_y
                via2 $x $track_y
            }
            if {![info exists span($net)]} { set span($net) [list $x $x] }
            lassign $span($net) low high
            set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        }
        foreach net [array names span] {
            lassign $span($net) low high
            set track_y [dict get $tracks $net]
            set high [expr {max($high, $low + 0.6)}]
            if {[info exists spine_x($net)]} {
                set low  [expr {min($low, $spine_x($net))}]
                set high [expr {max($high, $spine_x($net))}]
                via3 $spine_x($net) $track_y
                lappend spine_reach($net) $track_y
            }
            rect metal3 [expr {$low - 0.2}] [expr {$track_y - $track_width / 2}] \
                [expr {$high + 0.2}] [expr {$track_y + $track_width / 2}]
        }
    }
}

# gate to track on metal4: the gate's metal2 pad steps off its via1 toward
# the track and climbs there. The metal3 pad is narrow enough for fingers
# 0.79 um apart.
proc jump {x y track_y} {
    global jump_step jump_width
    set step [expr {$track_y > $y ? $jump_step : -$jump_step}]
    set foot [expr {$y + $step}]
    rect metal2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] [expr {$foot + ($step > 0 ? 0.19 : -0.19)}]
    via2 $x $foot
    via3 $x $foot
    rect metal3 [expr {$x - 0.21}] [expr {$foot - 0.3}] [expr {$x + 0.21}] [expr {$foot + 0.3}]
    rect metal4 [expr {$x - $jump_width / 2}] $foot [expr {$x + $jump_width / 2}] $track_y
    via3 $x $track_y
}

proc draw_spines {y_top ports} {
    global spine_x spine_reach spine_width
    foreach net [array names spine_x] {
        if {![info exists spine_reach($net)]} continue
        set x $spine_x($net)
        set low [lindex [lsort -real $spine_reach($net)] 0]
        rect metal4 [expr {$x - $spine_width / 2}] [expr {$low - 0.2}] [expr {$x + $spine_width / 2}] $y_top
    }
    set index 0
    foreach net $ports {
        incr index
        if {![info exists spine_reach($net)]} continue
        set x $spine_x($net)
        box values [grid $x]um [grid [expr {$y_top - 0.2}]]um [grid $x]um [grid [expr {$y_top - 0.2}]]um
        label $net c metal4
        port make $index
    }
}

# ---------------------------------------------------------------------------
# Dividers
# ---------------------------------------------------------------------------
# Both dividers share one pair of rows, their units alternately A B and B A
# so that the two ladders have one centroid, with a dummy at each end. A unit
# is an NMOS and a PMOS in parallel with their gates at the rails or the bit
# lines. Divider p (prefix dp_) feeds tiap from mixp, divider n tian.

set unit_n   {nfet_01v8_lvt 1.5 2.2 1}
set unit_p   {pfet_01v8_lvt 2   2.2 1}
set driver_n {nfet_01v8 0.42 0.15 1}
set driver_p {pfet_01v8 0.42 0.35 1}

proc ladder_units {d out} {
    set units {}
    foreach bit {2 1 0} node [list ${d}in ${d}n1 ${d}n0] {
        lappend units [list $node ${d}tap$bit vdda vss]
        lappend units [list ${d}tap$bit $out ${d}b$bit ${d}b${bit}_n]
        lappend units [list ${d}tap$bit dump ${d}b${bit}_n ${d}b$bit]
    }
    lappend units [list ${d}in ${d}n1 vdda vss] [list ${d}n1 ${d}n0 vdda vss]
    lappend units [list ${d}n0 ${d}t0 vdda vss] [list ${d}t0 dump vdda vss]
    return $units
}

proc unit_column {unit} {
    global unit_n unit_p
    lassign $unit a b gn gp
    return [list [concat $unit_p [list $a $gp $b]] [concat $unit_n [list $a $gn $b]]]
}

proc dummy_column {} {
    global unit_n unit_p
    return [list [concat $unit_p {vdda vdda vdda}] [concat $unit_n {vss vss vss}]]
}

set ladder_p [ladder_units dp_ tiap]
set ladder_n [ladder_units dn_ tian]
set divider_columns [list [dummy_column]]
foreach first $ladder_p second $ladder_n {
    if {[llength $divider_columns] % 4 == 1} {
        lappend divider_columns [unit_column $first] [unit_column $second]
    } else {
        lappend divider_columns [unit_column $second] [unit_column $first]
    }
}
lappend divider_columns [dummy_column]

# ---------------------------------------------------------------------------
# Gate drivers and mixer
# ---------------------------------------------------------------------------

set inverter_n {nfet_01v8 0.84 0.15 1}
set inverter_p {pfet_01v8 3.36 0.35 1}
set switch_n   {nfet_01v8_lvt 0.42 0.15 1}
set switch_p   {pfet_01v8_lvt 0.55 0.35 1}

proc inverter {n p in out} {
    return [list [concat $p [list vdda $in $out]] [concat $n [list vss $in $out]]]
}

set logic_columns {}
foreach d {dp_ dn_} {
    foreach bit {2 1 0} {
        lappend logic_columns [inverter $driver_n $driver_p gain$bit ${d}b${bit}_n]
        lappend logic_columns [inverter $driver_n $driver_p ${d}b${bit}_n ${d}b$bit]
    }
}
lappend logic_columns [inverter $inverter_n $inverter_p ref ref_b]
lappend logic_columns [inverter $inverter_n $inverter_p ref_b phi]
lappend logic_columns [inverter $inverter_n $inverter_p phi phi_n]

# a shorted dummy on the rails keeps the last phase apart from the inputs
lappend logic_columns [list [concat $switch_p {vdda vdda vdda}] [concat $switch_n {vss vss vss}]]
foreach {a b gn gp} {
    inp_i dp_in phi   phi_n
    inn_i dn_in phi   phi_n
    inp_i dn_in phi_n phi
    inn_i dp_in phi_n phi
} {
    lappend logic_columns [list [concat $switch_p [list $a $gp $b]] [concat $switch_n [list $a $gn $b]]]
}

# ---------------------------------------------------------------------------
# OTA
# ---------------------------------------------------------------------------
# Nets as the core names them: inputs tiap and tian, output stages drvp and
# drvn, CMFB sense outp and outn. A device is {model w l nf} with w a finger;
# the row lists give drain, gate and source as in the schematic.

set bias_p         {pfet_01v8_lvt 6 20 1}
set bias_n         {nfet_01v8 4 4 1}
set enable_n       {nfet_01v8 0.42 0.5 1}
set enable_p       {pfet_01v8 0.42 0.5 1}
set preset_n       {nfet_01v8 0.42 0.15 1}
set preset_p       {pfet_01v8 0.42 0.15 1}
set load_ref       {pfet_01v8_lvt 2 2 1}
set replica_n      {nfet_01v8_lvt 1.5 0.5 1}
set cascode_bias_p {pfet_01v8_lvt 8 2 2}
set cascode_bias_n {nfet_01v8 8 1 4}
set input_half     {nfet_01v8_lvt 16 4 6}
set input_dummy    {nfet_01v8_lvt 16 4 1}
set cascode_p      {pfet_01v8_lvt 8 2 1}
set cascode_n      {nfet_01v8 8 1 2}
set cm_switch      {pfet_01v8 2 1 1}
set cm_pair        {nfet_01v8_lvt 4 16 1}
set cm_cascode     {nfet_01v8_lvt 4 0.5 2}
set cm_mirror      {pfet_01v8_lvt 0.5 2 1}
set cm_tail        {nfet_01v8 4 4 1}
set cm_enable      {nfet_01v8 2 0.5 1}
set output_n       {nfet_01v8_lvt 5 0.5 4}
set output_p       {pfet_01v8_lvt 6 2 4}

proc devices {table} {
    set list {}
    foreach {size drain gate source} $table {
        global $size
        lappend list [concat [set $size] [list $drain $gate $source]]
    }
    return $list
}

# folding sources in two A B B A groups
set ota_folding [devices {
    bias_p foldp ibn_ota vdda   bias_p foldn ibn_ota vdda
    bias_p foldn ibn_ota vdda   bias_p foldp ibn_ota vdda
    bias_p foldp ibn_ota vdda   bias_p foldn ibn_ota vdda
    bias_p foldn ibn_ota vdda   bias_p foldp ibn_ota vdda
}]

set ota_pmos [devices {
    bias_p         ibn_ota   ibn_ota   vdda
    bias_p         ibn_ota   ibn_ota   vdda
    bias_p         nbias     ibn_ota   vdda
    bias_p         vbnc      ibn_ota   vdda
    bias_p         vccm      ibn_ota   vdda
    load_ref       vbp2      vbp2      vdda
    load_ref       vbn2      vbp2      vdda
    cascode_bias_p bpc2      vbpc      vbpc
    cascode_p      stagep    vbpc      foldp
    cascode_p      stagen    vbpc      foldn
    cm_switch      pcm       bias_en_b vdda
    cm_mirror      dcm       dcm       pcm
    cm_mirror      vctrl     dcm       pcm
    enable_p       bias_en_b bias_en   vdda
    enable_p       preset    cm_en     vdda
    enable_p       ibn_ota   bias_en   vdda
    enable_p       vbp2      bias_en   vdda
    preset_p       vbpc      cm_en     vdda
    output_p       drvp      vbp2      vdda
    output_p       drvn      vbp2      vdda
}]

# input pair as A B B A between the tail units, with a shorted dummy finger
# at each end
set ota_pair [devices {
    bias_n         tail      nbias     vss
    bias_n         tail      nbias     vss
    bias_n         tail      nbias     vss
    input_dummy    vss       vss       vss
    input_half     foldp     tiap      tail
    input_half     foldn     tian      tail
    input_half     foldn     tian      tail
    input_half     foldp     tiap      tail
    input_dummy    vss       vss       vss
    bias_n         tail      nbias     vss
    bias_n         tail      nbias     vss
    bias_n         tail      nbias     vss
    cascode_n      stagep    vbnc      sinkp
    cascode_n      stagen    vbnc      sinkn
    bias_n         sinkp     vctrl     vss
    bias_n         sinkn     vctrl     vss
    cascode_bias_n vbnc      vbnc      bnc1
}]

set ota_nmos [devices {
    bias_n         nbias     nbias     vss
    bias_n         vbp2      nbias     vss
    bias_n         vbpc      nbias     vss
    bias_n         vccm      vccm      vss
    replica_n      vbn2      vbn2      vss
    cm_pair        cma       vcms      tailcm
    cm_pair        cmb       vcm       tailcm
    cm_cascode     vctrl     vcm       cma
    cm_cascode     dcm       vcm       cmb
    cm_tail        tailcm    nbias     tailsw
    cm_enable      tailsw    cm_en     vss
    enable_n       bias_en_b bias_en   vss
    enable_n       preset    cm_en     vss
    enable_n       nbias     bias_en_b vss
    enable_n       vbn2      bias_en_b vss
    enable_n       stagep    bias_en_b vss
    enable_n       stagen    bias_en_b vss
    enable_n       vctrl     bias_en_b vss
    preset_n       vbnc      preset    vss
    preset_n       stagep    preset    vbn2
    preset_n       stagen    preset    vbn2
    preset_n       vctrl     preset    nbias
    preset_n       rcm1      preset    vccm
    output_n       drvp      stagep    vss
    output_n       drvn      stagen    vss
}]

# ---------------------------------------------------------------------------
# Passives
# ---------------------------------------------------------------------------
# Rf and the OTA's zero resistors are serpentines of one unit joined on
# metal1, both ends on one side. The long resistors lie across the core,
# each shifted right of the one above so that their end stubs pass clear.
# MIM units lie in rows, each with a metal4 tab from its top plate and a
# metal3 tab from its bottom plate up into the channel above.

set unit_w      1.41
set unit_l      7.47
set unit_pitch  2.41
set rf_units    50
set rz_units    8
set long_pitch  2.2
set long_shift  1.6
set mim_gap     4.0
set cf_side     22.4
set cs_side     27
set cc_side     27.5
set ccm_side    30
set ccm_units   9

# {w l first second}
set long_resistors {
    0.35 215 dump     vcm_in
    0.69 215 vdda     bpc1
    0.69 215 bpc1     bpc2
    0.69 215 bnc1     vss
    0.69 215 outp     rsp1
    0.69 215 rsp1     vcms
    0.69 215 outn     rsn1
    0.69 215 rsn1     vcms
    0.69 150 vctrl    rcm1
}

# Each array has rows of its own, {side top bottom} a unit, and the p and n
# units of a pair alternate A B B A in every row, so both sides share one
# centroid.
proc abba {side a_top a_bottom b_top b_bottom} {
    return [list $side $a_top $a_bottom  $side $b_top $b_bottom \
                 $side $b_top $b_bottom  $side $a_top $a_bottom]
}

set mim_rows [list \
    [abba $cf_side tiap outn tian outp] \
    [abba $cs_side vcms outp vcms outn] \
    [abba $cc_side zp drvp zn drvn] \
    [abba $cc_side zp drvp zn drvn]]
set ccm_row {}
for {set i 0} {$i < $ccm_units} {incr i} {
    lappend ccm_row $ccm_side rcm1 vccm
    if {[llength $ccm_row] == 15 || $i == $ccm_units - 1} {
        lappend mim_rows $ccm_row
        set ccm_row {}
    }
}

# string of count units from x_left on centre line y, ends facing side
# (1 up, -1 down); returns its right end
proc serpentine {x_left y count a b side channel_name} {
    global unit_w unit_l unit_pitch
    set cell [device res_high_po_1p41 w $unit_w l $unit_l guard 0]
    set reach [res_reach $unit_l]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x_left + $i * $unit_pitch}]
        place $cell $x $y
        if {$i < $count - 1} {
            set joint_y [expr {$y + ($i % 2 ? $side : -$side) * $reach}]
            rect metal1 [expr {$x - 0.4}] [expr {$joint_y - 0.25}] [expr {$x + $unit_pitch + 0.4}] [expr {$joint_y + 0.25}]
        }
    }
    set end_y [expr {$y + $side * $reach}]
    set x_right [expr {$x_left + ($count - 1) * $unit_pitch}]
    foreach x [list $x_left $x_right] net [list $a $b] {
        via1 $x $end_y y
        stub $channel_name $net $x $end_y
    }
    return $x_right
}

proc mim {x y side top_net bottom_net channel_name} {
    place [device cap_mim_m3_1 w $side l $side] $x $y
    set tab_y [expr {$y + $side / 2.0 + 1.9}]
    set top_x [expr {$x - $side / 4.0}]
    rect metal4 [expr {$top_x - 0.3}] [expr {$y + $side / 2.0 - 1.5}] [expr {$top_x + 0.3}] [expr {$tab_y + 0.2}]
    via3 $top_x $tab_y
    via2 $top_x $tab_y
    square metal3 $top_x $tab_y 0.6
    stub $channel_name $top_net $top_x $tab_y
    set bottom_x [expr {$x + $side / 4.0}]
    rect metal3 [expr {$bottom_x - 0.3}] [expr {$y + $side / 2.0 - 0.5}] [expr {$bottom_x + 0.3}] [expr {$tab_y + 0.2}]
    via2 $bottom_x $tab_y
    stub $channel_name $bottom_net $bottom_x $tab_y
}

# Rf and rz strings in two rows, p side above n side
proc strings {x_left y_top} {
    global unit_l unit_pitch rf_units rz_units
    channel_new strings_top
    channel_new strings_bottom
    set head [expr {[res_reach $unit_l] + 1.08}]
    set y_p [expr {[channel_at strings_top $y_top] - $head - 1.6}]
    set y_n [expr {$y_p - 2 * $head - 1.0}]
    set x [expr {$x_left + 2.0}]
    set x_rz [expr {$x + $rf_units * $unit_pitch + 2.0}]
    serpentine $x $y_p $rf_units outn tiap 1 strings_top
    serpentine $x $y_n $rf_units outp tian -1 strings_bottom
    serpentine $x_rz $y_p $rz_units stagep zp 1 strings_top
    set right [serpentine $x_rz $y_n $rz_units stagen zn -1 strings_bottom]
    ring p [expr {$x - 1.6}] [expr {$y_n - $head - 0.8}] [expr {$right + 1.6}] [expr {$y_p + $head + 0.8}] vss strings_top 1
    set y_bottom [channel_at strings_bottom [expr {$y_n - $head - 1.6}]]
    return [list $y_bottom [expr {$right + 2.2}]]
}

proc long_resistors {x_left y_top} {
    global long_resistors long_pitch long_shift
    channel_new long_top
    set y [expr {[channel_at long_top $y_top] - 1.5}]
    set longest 0.0
    foreach {w l first second} $long_resistors { set longest [expr {max($longest, $l)}] }
    set x_centre [expr {$x_left + [res_reach $longest] + 2.0}]
    set right 0.0
    foreach {w l first second} $long_resistors {
        set reach [res_reach $l]
        set cell [device res_high_po_[string map {. p} [format %.2f $w]] w $w l $l guard 0]
        place $cell $x_centre $y 90
        foreach end {-1 1} net [list $first $second] {
            set x [expr {$x_centre + $end * $reach}]
            via1 $x $y y
            stub long_top $net $x $y
        }
        set right [expr {max($right, $x_centre + $reach + 1.08)}]
        set x_centre [expr {$x_centre + $long_shift}]
        set y [expr {$y - $long_pitch}]
    }
    return [list [expr {$y + $long_pitch - 1.5}] [expr {$right + 1.0}]]
}

proc mims {x_left y_top} {
    global mim_rows mim_gap
    set row 0
    set right 0.0
    foreach units $mim_rows {
        channel_new mims_$row
        set largest 0.0
        foreach {side top bottom} $units { set largest [expr {max($largest, $side)}] }
        set y [expr {[channel_at mims_$row $y_top] - 2.5 - $largest / 2.0}]
        set x [expr {$x_left + 1.0}]
        foreach {side top bottom} $units {
            mim [expr {$x + $side / 2.0}] [expr {$y + ($largest - $side) / 2.0}] $side $top $bottom mims_$row
            set x [expr {$x + $side + $mim_gap}]
        }
        set right [expr {max($right, $x)}]
        set y_top [expr {$y - $largest / 2.0 - 1.5}]
        incr row
    }
    return [list $y_top $right]
}

# ---------------------------------------------------------------------------
# Antenna diodes
# ---------------------------------------------------------------------------
# Ports that meet only gates inside the core, each with one kit diode in a
# row of its own above the dividers

set diode_nets {ref gain2 gain1 gain0 bias_en cm_en}
set diode_pitch 5.0

proc diodes {x_left y_top} {
    global diode_nets diode_pitch
    channel_new diodes
    set cell [device diode_pw2nd_05v5 w 0.45 l 0.45]
    set y [expr {[channel_at diodes $y_top] - 2.6}]
    set x [expr {$x_left + 3.0}]
    foreach net $diode_nets {
        place $cell $x $y
        via1 $x $y y
        stub diodes $net $x $y
        set x [expr {$x + $diode_pitch}]
    }
    return [list [expr {$y - 2.6}] $x]
}

# ---------------------------------------------------------------------------
# Core
# ---------------------------------------------------------------------------

set ports {vdda vss ref inp_i inn_i drvp drvn outp outn gain2 gain1 gain0 vcm vcm_in ibn_ota bias_en cm_en}

# Parts from the top down; returns where the spines may start. The long
# resistors are left out of that, since they may run under the spines.
proc core {} {
    global divider_columns logic_columns ota_folding ota_pmos ota_pair ota_nmos
    set y 0.0
    set right 0.0
    foreach part [list \
        [list diodes] \
        [list mos_block div $divider_columns] \
        [list mos_block logic $logic_columns] \
        [list mos_row ota_folding p $ota_folding] \
        [list mos_row ota_pmos p $ota_pmos] \
        [list mos_row ota_pair n $ota_pair] \
        [list mos_row ota_nmos n $ota_nmos] \
        [list strings] \
        [list mims] \
        [list long_resistors]] {
        lassign [{*}$part 0.0 $y] y part_right
        set y [expr {$y - 1.0}]
        if {[lindex $part 0] ne "long_resistors"} {
            set right [expr {max($right, $part_right)}]
        }
    }
    return $right
}

cellname create crila_core
load crila_core

core
foreach name $channels { set channel($name,learnt) [channel_nets $name] }

set painting 1
set x_rows [core]
spines [expr {$x_rows + 3.0}] $ports
draw_channels
draw_spines 1.5 $ports

select top cell
puts [format "crila_core: %.1f x %.1f um" [expr {[box width] * 0.005}] [expr {[box height] * 0.005}]]
gds write $out_dir/crila_core.gds
quit -noprompt
