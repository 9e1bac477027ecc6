# ---------------------------------------------------------------------------
# draw_transconductor.tcl   Transconductor layout from the kit's generators
# ---------------------------------------------------------------------------
# One side is drawn once as tc_side and placed twice, the plus side mirrored,
# so the halves are mirror images about Rdeg and the bias devices between
# them. Each side's nets have one metal3 column each in a bus at the side's
# inner edge. A row's devices reach the bus by metal2 lanes: gates and upper
# resistor heads by metal1 risers to lanes above the row, diffusions, taps
# and lower heads by risers to lanes below it.

set out_dir build/layout
file mkdir $out_dir

set lane_pitch   0.60
set column_pitch 0.80
set device_gap   1.40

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

proc via1 {x y} {
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.15}] [expr {$x + 0.18}] [expr {$y + 0.15}]
}

proc via2 {x y} {
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.19}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc place {cell x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
}

# vertical tap strip of kind p (to the p-well) or n (to the n-well)
proc tap {kind x y1 y2} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact   [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diffusion [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect $contact   [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
    rect locali     [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect mcon       [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
    rect metal1     [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
}

# ---------------------------------------------------------------------------
# Kit devices
# ---------------------------------------------------------------------------
# Generated MOS have their gate contacts on top only (botc 0), which leaves
# the space under the diffusion free for the risers. The generator then puts
# the diffusion's centre below the cell's origin.

array set generated {}

proc generated_cell {model args} {
    global generated
    set key [join [list $model {*}$args] _]
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$args]
    }
    return $generated($key)
}

proc is_pmos {model} { return [string match p* $model] }
proc diffusion_drop {model} { return [expr {[is_pmos $model] ? 0.18 : 0.155}] }
proc pad_reach {model} { return [expr {[is_pmos $model] ? 0.32 : 0.275}] }
proc finger_pitch {l} { return [expr {$l + 0.29}] }

# An item is a list whose first word is its kind:
#   mos MODEL W L NF SOURCE GATE DRAIN
#   res W L COUNT TOP BOTTOM       (COUNT series units, first unit's top head
#                                   on TOP, the string's other end on BOTTOM)
#   mim SIDE TOP BOTTOM
#   tap NET                        (a tap strip to the row's body)
#   well NET                       (the next MOS in its own deep n-well, body on NET)
#   space WIDTH

proc res_pitch {w} { return [expr {$w + 2.2}] }

proc item_width {item} {
    switch [lindex $item 0] {
        mos {
            lassign $item kind model w l nf
            return [expr {$nf * [finger_pitch $l] + 0.29}]
        }
        res {
            lassign $item kind w l count
            return [expr {($count - 1) * [res_pitch $w] + $w + 1.0}]
        }
        mim { return [expr {[lindex $item 1] + 1.9}] }
        tap { return 0.34 }
        well { return 4.2 }
        space { return [lindex $item 1] }
    }
}

proc item_height {item} {
    switch [lindex $item 0] {
        mos {
            lassign $item kind model w
            return [expr {$w + [pad_reach $model] + 0.12}]
        }
        res { return [expr {[lindex $item 2] + 4.3}] }
        mim { return [expr {[lindex $item 1] + 3.2}] }
        default { return 0.0 }
    }
}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
# A row is laid left to right from x_left with its top at y_top, its devices
# in the n-well (body p) or on the substrate or their own wells (body n). Each
# connection is {net x y side}: side 1 rises to the net's lane above the row,
# -1 drops to the one below. Lanes run to every column of their net in
# the columns dictionary. Returns the row's bottom.

proc lane_order {connections side} {
    set nets {}
    foreach connection $connections {
        lassign $connection net x y up
        if {$up == $side && $net ni $nets} { lappend nets $net }
    }
    return $nets
}

proc draw_row {body items x_left y_top columns {margin 1.0} {gate_columns {}}} {
    if {$gate_columns eq ""} { set gate_columns $columns }
    global lane_pitch device_gap

    # connections and heights first, at a provisional bottom of 0
    set x $x_left
    set height 0.0
    set placed {}
    set wells {}
    foreach item $items {
        set width [item_width $item]
        lappend placed [list $item $x]
        set height [expr {max($height, [item_height $item])}]
        set x [expr {$x + $width + $device_gap}]
    }
    set x_right [expr {$x - $device_gap}]

    set connections {}
    set well_net {}
    foreach entry $placed {
        lassign $entry item x
        switch [lindex $item 0] {
            mos {
                lassign $item kind model w l nf source gate drain
                if {$well_net ne ""} {
                    lappend connections [list $well_net [expr {$x + [item_width $item] + 0.7}] 0.0 -1]
                    set well_net {}
                }
                set pitch [finger_pitch $l]
                set centre [expr {$x + [item_width $item] / 2.0}]
                for {set i 0} {$i <= $nf} {incr i} {
                    set stripe [expr {$centre + ($i - $nf / 2.0) * $pitch}]
                    lappend connections [list [expr {$i % 2 ? $drain : $source}] $stripe 0.0 -1]
                }
                lappend connections [list $gate $centre [expr {$w + [pad_reach $model]}] 1]
            }
            res {
                lassign $item kind w l count top bottom
                set x0 [expr {$x + $w / 2.0 + 0.5}]
                set x1 [expr {$x0 + ($count - 1) * [res_pitch $w]}]
                lappend connections [list $top $x0 [expr {$l + 3.1}] 1]
                if {$count % 2} {
                    lappend connections [list $bottom $x1 1.2 -1]
                } else {
                    lappend connections [list $bottom $x1 [expr {$l + 3.1}] 1]
                }
            }
            mim {
                lassign $item kind side top bottom
                set centre [expr {$x + 0.95 + $side / 2.0}]
                lappend connections [list $top [expr {$centre - $side / 4.0}] [expr {$side + 2.4}] 1]
                lappend connections [list $bottom [expr {$centre + $side / 2.0 + 0.2}] 0.0 -1]
            }
            tap {
                lappend connections [list [lindex $item 1] [expr {$x + 0.17}] 0.0 -1]
            }
            well {
                lappend connections [list [lindex $item 1] [expr {$x + 0.35}] 0.0 -1]
                lappend connections [list [lindex $item 1] [expr {$x + 3.4}] 0.0 -1]
                set well_net [lindex $item 1]
            }
        }
    }

    set above [lane_order $connections 1]
    set below [lane_order $connections -1]
    set y_bottom_items [expr {$y_top - (([llength $above] + 1) * $lane_pitch) - $margin - $height}]

    # devices
    set well_body {}
    foreach entry $placed {
        lassign $entry item x
        set y $y_bottom_items
        switch [lindex $item 0] {
            mos {
                lassign $item kind model w l nf source gate drain
                set cell [generated_cell $model w $w l $l nf $nf guard 0 botc 0]
                set centre [expr {$x + [item_width $item] / 2.0}]
                place $cell $centre [expr {$y + $w / 2.0 + [diffusion_drop $model]}]
                if {$nf > 1} {
                    set pad_y [expr {$y + $w + [pad_reach $model]}]
                    set half [expr {$nf * [finger_pitch $l] / 2.0 - 0.29}]
                    rect metal1 [expr {$centre - $half}] [expr {$pad_y - 0.115}] \
                        [expr {$centre + $half}] [expr {$pad_y + 0.115}]
                }
                if {$well_body ne ""} {
                    deep_well $well_body [expr {$x - 4.2 - $::device_gap}] $y \
                        [expr {$x + [item_width $item]}] [expr {$y + $w + [pad_reach $model] + 0.2}]
                    set well_body {}
                }
            }
            res {
                lassign $item kind w l count
                set cell [generated_cell res_high_po_[string map {. p} [format %.2f $w]] w $w l $l guard 0]
                set x0 [expr {$x + $w / 2.0 + 0.5}]
                set centre_y [expr {$y + $l / 2.0 + 2.15}]
                for {set i 0} {$i < $count} {incr i} {
                    set xi [expr {$x0 + $i * [res_pitch $w]}]
                    place $cell $xi $centre_y
                    if {$i < $count - 1} {
                        set joint [expr {$centre_y + ($i % 2 ? 1 : -1) * ($l / 2.0 + 1.0)}]
                        rect metal1 [expr {$xi - 0.125}] [expr {$joint - 0.2}] \
                            [expr {$xi + [res_pitch $w] + 0.125}] [expr {$joint + 0.2}]
                    }
                }
            }
            mim {
                lassign $item kind side
                set centre [expr {$x + 0.95 + $side / 2.0}]
                set centre_y [expr {$y + 0.3 + $side / 2.0}]
                place [generated_cell cap_mim_m3_1 w $side l $side] $centre $centre_y
                # top plate tab, out past the bottom plate's metal3
                set tab_x [expr {$centre - $side / 4.0}]
                set tab_y [expr {$y + $side + 2.4}]
                rect metal4 [expr {$tab_x - 0.3}] [expr {$centre_y + $side / 2.0 - 1.0}] \
                    [expr {$tab_x + 0.3}] [expr {$tab_y + 0.2}]
                via3 $tab_x $tab_y
                via2 $tab_x $tab_y
                rect metal3 [expr {$tab_x - 0.3}] [expr {$tab_y - 0.3}] [expr {$tab_x + 0.3}] [expr {$tab_y + 0.3}]
                via1 $tab_x $tab_y
                # bottom plate, down to its lane by a metal3 strap
                set strap_x [expr {$centre + $side / 2.0 + 0.2}]
                rect metal3 [expr {$strap_x - 0.2}] $y [expr {$strap_x + 0.2}] [expr {$centre_y}]
                via2 $strap_x [expr {$y + 0.2}]
                via1 $strap_x [expr {$y + 0.2}]
            }
            tap {
                tap [expr {$body eq "p" ? "n" : "p"}] [expr {$x + 0.17}] $y [expr {$y + $height - 0.4}]
            }
            well { set well_body [list [lindex $item 1] $x] }
        }
    }
    if {$body eq "p"} {
        rect nwell [expr {$x_left - 1.0}] [expr {$y_bottom_items - 0.5}] [expr {$x_right + 1.0}] [expr {$y_bottom_items + $height + 0.3}]
    }

    # lanes and risers
    set lane_y(1) {}
    set y [expr {$y_top - $lane_pitch}]
    foreach net $above {
        dict set lane_y(1) $net $y
        set y [expr {$y - $lane_pitch}]
    }
    set lane_y(-1) {}
    set y [expr {$y_bottom_items - $margin - $lane_pitch}]
    foreach net $below {
        dict set lane_y(-1) $net $y
        set y [expr {$y - $lane_pitch}]
    }
    set row_bottom $y

    array unset span
    foreach connection $connections {
        lassign $connection net x offset side
        set y_lane [dict get $lane_y($side) $net]
        set y_from [expr {$y_bottom_items + $offset}]
        if {$side > 0} {
            rect metal1 [expr {$x - 0.115}] [expr {$y_from - 0.1}] [expr {$x + 0.115}] $y_lane
        } else {
            rect metal1 [expr {$x - 0.115}] $y_lane [expr {$x + 0.115}] [expr {$y_from + 0.1}]
        }
        via1 $x $y_lane
        lappend span($side,$net) $x
    }
    foreach key [array names span] {
        lassign [split $key ,] side net
        set y_lane [dict get $lane_y($side) $net]
        set table [expr {$side > 0 ? $gate_columns : $columns}]
        set reach [expr {[dict exists $table $net] ? [dict get $table $net] : {}}]
        set xs [concat $span($key) $reach]
        foreach column $reach { via2 $column $y_lane }
        set low  [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        rect metal2 [expr {$low - 0.2}] [expr {$y_lane - 0.15}] [expr {$high + 0.2}] [expr {$y_lane + 0.15}]
    }
    return $row_bottom
}

# isolated p-well: deep n-well, an n-well ring with its tap on the left, a
# p-tap beside the device, both tied to the body
proc deep_well {body x1 y1 x2 y2} {
    lassign $body net x_tap
    set left   [expr {$x1 - 0.3}]
    set right  [expr {$x2 + 3.2}]
    set bottom [expr {$y1 - 2.6}]
    set top    [expr {$y2 + 2.6}]
    rect dnwell $left $bottom $right $top
    foreach {a b c d} [list \
        [expr {$left - 0.4}] [expr {$bottom - 0.4}] [expr {$left + 1.5}] [expr {$top + 0.4}] \
        [expr {$right - 1.5}] [expr {$bottom - 0.4}] [expr {$right + 0.4}] [expr {$top + 0.4}] \
        [expr {$left - 0.4}] [expr {$bottom - 0.4}] [expr {$right + 0.4}] [expr {$bottom + 1.5}] \
        [expr {$left - 0.4}] [expr {$top - 1.5}] [expr {$right + 0.4}] [expr {$top + 0.4}]] {
        rect nwell $a $b $c $d
    }
    tap n [expr {$x_tap + 0.35}] $y1 $y2
    tap p [expr {$x_tap + 3.4}] $y1 $y2
    tap p [expr {$x2 + 0.7}] $y1 $y2
}

# ---------------------------------------------------------------------------
# One side
# ---------------------------------------------------------------------------
# Columns from the inner edge outward: supply, references and enable, vss,
# then the signal nets.

set side_nets {vdda vbp vbn vcp en_b en_q_b vcm_q vss vcm_in pin source sense
    drain gate mid vcas lift shift cascode hold hold_cut cascode_q hold_q
    hold_cut_q out outq}

set side_columns {}
set x 0.6
foreach net $side_nets {
    dict set side_columns $net [list $x]
    set x [expr {$x + $column_pitch}]
}
set bus_width $x
set rows_left [expr {$bus_width + 2.0}]

# PMOS source, I DC source and Q DC source in A B C C B A order, and M2
# with its I and Q copies likewise, with a tap at each group's centre to
# keep every n-diffusion within 15 um of one
set pmos_row {
    {tap vdda}
    {mos pfet_01v8_lvt 20    10 1 vdda vbp drain}
    {tap vdda}
    {mos pfet_01v8_lvt 20.38 10 1 vdda vbp hold}
    {tap vdda}
    {mos pfet_01v8_lvt 20.38 10 1 vdda vbp hold_q}
    {tap vdda}
    {mos pfet_01v8_lvt 20.38 10 1 vdda vbp hold_q}
    {tap vdda}
    {mos pfet_01v8_lvt 20.38 10 1 vdda vbp hold}
    {tap vdda}
    {mos pfet_01v8_lvt 20    10 1 vdda vbp drain}
    {tap vdda}
    {mos pfet_01v8_lvt 20    10 1 vdda vbp drain}
    {tap vdda}
    {mos pfet_01v8_lvt 20.38 10 1 vdda vbp hold}
    {tap vdda}
    {mos pfet_01v8_lvt 20.38 10 1 vdda vbp hold_q}
    {tap vdda}
    {mos pfet_01v8_lvt 20.38 10 1 vdda vbp hold_q}
    {tap vdda}
    {mos pfet_01v8_lvt 20.38 10 1 vdda vbp hold}
    {tap vdda}
    {mos pfet_01v8_lvt 20    10 1 vdda vbp drain}
    {tap vdda}
    {mos pfet_01v8_lvt 20    10 1 vdda vbp vcas}
    {tap vdda}
    {mos pfet_01v8     20   0.5 2 hold en_b hold_cut}
    {mos pfet_01v8_lvt 16  0.35 4 hold_cut vcp out}
    {tap vdda}
    {mos pfet_01v8     20   0.5 2 hold_q en_q_b hold_cut_q}
    {mos pfet_01v8_lvt 16  0.35 4 hold_cut_q vcp outq}
    {tap vdda}
}
set nmos_row {
    {tap vss}
    {mos nfet_01v8 30   3 1 vss gate source}
    {mos nfet_01v8 30.4 3 1 vss gate cascode}
    {mos nfet_01v8 30.4 3 1 vss gate cascode_q}
    {tap vss}
    {mos nfet_01v8 30.4 3 1 vss gate cascode_q}
    {mos nfet_01v8 30.4 3 1 vss gate cascode}
    {mos nfet_01v8 30   3 1 vss gate source}
    {tap vss}
    {mos nfet_01v8 30   3 1 vss gate source}
    {mos nfet_01v8 30.4 3 1 vss gate cascode}
    {mos nfet_01v8 30.4 3 1 vss gate cascode_q}
    {tap vss}
    {mos nfet_01v8 30.4 3 1 vss gate cascode_q}
    {mos nfet_01v8 30.4 3 1 vss gate cascode}
    {mos nfet_01v8 30   3 1 vss gate source}
    {tap vss}
    {mos nfet_01v8     2    2    2 vss vbn gate}
    {mos nfet_01v8     2    2    2 vss vbn shift}
    {mos nfet_01v8     0.42 0.15 1 vss en_b drain}
    {mos nfet_01v8     0.42 0.15 1 vss en_b gate}
    {mos nfet_01v8_lvt 1    0.5  1 vcm_in en_b pin}
    {tap vss}
    {mos nfet_01v8_lvt 20 1 1 gate sense vdda}
    {mos nfet_01v8_lvt 16 1 4 mid vcas drain}
    {mos nfet_01v8_lvt 16 1 1 lift vcas vcas}
    {tap vss}
}
set well_row {
    {well source}
    {mos nfet_01v8_lvt 16 3 4 source pin mid}
    {space 8}
    {well shift}
    {mos nfet_01v8_lvt 16 3 1 shift pin vdda}
    {space 8}
    {well cascode}
    {mos nfet_01v8_lvt 16 3 4 cascode vcm_in out}
    {space 8}
    {well cascode_q}
    {mos nfet_01v8_lvt 16 3 4 cascode_q vcm_q outq}
}
# Rb as 20 units of one width, which LVS merges into the schematic's one
set resistor_row {
    {res 0.35 51.5 20 pin vcm_in}
    {space 4}
    {res 0.35 32 2 lift shift}
    {tap vss}
}
set mim_row {
    {mim 25.92 drain vss}
    {mim 25.92 drain vss}
    {mim 25.92 drain vss}
    {mim 25.92 drain vss}
    {mim 25.92 drain vss}
}

# generate every device before drawing into a cell
foreach row [list $pmos_row $nmos_row $well_row] {
    foreach item $row {
        if {[lindex $item 0] eq "mos"} {
            lassign $item kind model w l nf
            generated_cell $model w $w l $l nf $nf guard 0 botc 0
        }
    }
}
generated_cell res_high_po_0p35 w 0.35 l 51.5 guard 0
generated_cell res_high_po_0p35 w 0.35 l 35 guard 0
generated_cell res_high_po_1p41 w 1.41 l 7.47 guard 0
generated_cell cap_mim_m3_1 w 25.92 l 25.92

load tc_side
set y -1.0
set y [draw_row p $pmos_row $rows_left $y $side_columns]
set y [draw_row n $nmos_row $rows_left [expr {$y - 1.0}] $side_columns 1.5]
set y [draw_row n $well_row $rows_left [expr {$y - 1.0}] $side_columns 4.0]
set y [draw_row n $resistor_row $rows_left [expr {$y - 1.0}] $side_columns]
set y [draw_row n $mim_row $rows_left [expr {$y - 1.0}] $side_columns]
set side_bottom $y
foreach net $side_nets {
    set x [dict get $side_columns $net]
    rect metal3 [expr {$x - 0.15}] $side_bottom [expr {$x + 0.15}] 0.0
}

# ---------------------------------------------------------------------------
# Bias devices and Rdeg between the sides
# ---------------------------------------------------------------------------

set bias_pmos_row {
    {tap vdda}
    {mos pfet_01v8_lvt 20 10 1 vdda vbp vbp}
    {tap vdda}
    {mos pfet_01v8_lvt 20 10 1 vdda vbp vbn}
    {tap vdda}
    {mos pfet_01v8_lvt 20 10 1 vdda vbp vbn}
    {tap vdda}
    {mos pfet_01v8_lvt 20 10 1 vdda vbp vbp}
    {tap vdda}
    {mos pfet_01v8_lvt 6  4    1 vdda vcp vcp}
    {mos pfet_01v8     0.84 0.15 1 vdda bias_en en_b}
    {mos pfet_01v8     1  0.15 1 vdda bias_en vbp}
    {tap vdda}
    {mos pfet_01v8     0.84 0.15 1 vdda bias_en_q en_q_b}
    {mos pfet_01v8     1  1    1 vcm_in en_q_b vcm_q}
    {tap vdda}
}
set bias_nmos_row {
    {tap vss}
    {mos nfet_01v8 2 2 1 vss vbn vbn}
    {mos nfet_01v8 2 2 1 vss vbn vcp}
    {mos nfet_01v8 2 2 1 vss vbn vbn}
    {mos nfet_01v8 0.42 0.15 1 vss bias_en en_b}
    {mos nfet_01v8 1    0.15 1 vss en_b vbn}
    {tap vss}
    {mos nfet_01v8 0.42 0.15 1 vss bias_en_q en_q_b}
    {mos nfet_01v8 1    1    1 vcm_in bias_en_q vcm_q}
    {mos nfet_01v8 0.42 1    1 vss en_q_b vcm_q}
    {tap vss}
}
foreach row [list $bias_pmos_row $bias_nmos_row] {
    foreach item $row {
        if {[lindex $item 0] eq "mos"} {
            lassign $item kind model w l nf
            generated_cell $model w $w l $l nf $nf guard 0 botc 0
        }
    }
}

set centre_width 90.0
set band_top 95.0
set x_plus  [expr {-$centre_width / 2.0}]
set x_minus [expr {$centre_width / 2.0}]

load crila_transconductor
box values [grid $x_minus]um 0um [grid $x_minus]um 0um
getcell tc_side child 0 0
box values [grid $x_plus]um 0um [grid $x_plus]um 0um
getcell tc_side h child 0 0

# each side's columns, in this cell's coordinates
set centre_columns {}
foreach net $side_nets {
    set local [lindex [dict get $side_columns $net] 0]
    set plus  [expr {$x_plus - $local}]
    set minus [expr {$x_minus + $local}]
    foreach x [list $plus $minus] {
        rect metal3 [expr {$x - 0.15}] -0.5 [expr {$x + 0.15}] $band_top
    }
    dict set centre_columns $net [list $plus $minus]
    dict set plus_column $net $plus
    dict set minus_column $net $minus
}
dict set centre_columns source_p [list [dict get $plus_column source]]
dict set centre_columns source_n [list [dict get $minus_column source]]
foreach net {pin sense drain gate mid vcas lift shift cascode hold hold_cut
        cascode_q hold_q hold_cut_q out outq source} {
    dict unset centre_columns $net
}
set enable_column [expr {$x_plus + 2.0}]
# The Q enable comes down beside the minus side, next to the Q inverter at
# the rows' right end, whose small gates a lane across the centre would
# take over the metal2 antenna ratio.
set enable_q_column [expr {$x_minus - 2.0}]
dict set centre_columns bias_en [list $enable_column]
dict set centre_columns bias_en_q [list $enable_q_column]

set left [expr {$x_plus + 4.0}]
set y [draw_row p $bias_pmos_row $left [expr {$band_top - 1.0}] $centre_columns]
# The row's gate lanes reach the plus side only: a lane across the whole
# centre to a 1 um gate alone breaks the metal2 antenna ratio.
set near_columns {}
dict for {net xs} $centre_columns { dict set near_columns $net [lrange $xs 0 0] }
set y [draw_row n $bias_nmos_row $left [expr {$y - 1.0}] $centre_columns 1.5 $near_columns]

# Rdeg on the axis of the mirror
set y [draw_row n {{res 1.41 7.47 1 source_p source_n}} [expr {-1.41 / 2.0 - 0.5}] [expr {$y - 1.0}] $centre_columns]

# vcm_in joins the sides below the bias rows
set y_link [expr {$y - 0.6}]
foreach net {vcm_in} {
    set a [dict get $plus_column $net]
    set b [dict get $minus_column $net]
    via2 $a $y_link
    via2 $b $y_link
    rect metal2 [expr {$a - 0.2}] [expr {$y_link - 0.15}] [expr {$b + 0.2}] [expr {$y_link + 0.15}]
}
if {$y_link < 1.0} { error "bias rows reach into the sides: band bottom $y_link" }
rect metal3 [expr {$enable_column - 0.15}] $y_link [expr {$enable_column + 0.15}] $band_top
rect metal3 [expr {$enable_q_column - 0.15}] $y_link [expr {$enable_q_column + 0.15}] $band_top

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

# in the schematic's order
set ports [list \
    vdda   [dict get $plus_column vdda]   \
    vss    [dict get $plus_column vss]    \
    inp    [dict get $plus_column pin]    \
    inn    [dict get $minus_column pin]   \
    vcm_in [dict get $plus_column vcm_in] \
    ibn_gm [dict get $plus_column vbp]    \
    bias_en $enable_column                \
    outp_i [dict get $plus_column out]    \
    outn_i [dict get $minus_column out]   \
    drainp [dict get $plus_column drain]  \
    sensep [dict get $plus_column sense]  \
    drainn [dict get $minus_column drain] \
    sensen [dict get $minus_column sense]  \
    bias_en_q $enable_q_column            \
    outqp_i [dict get $plus_column outq]  \
    outqn_i [dict get $minus_column outq]]

set index 0
foreach {port x} $ports {
    incr index
    rect metal3 [expr {$x - 0.15}] [expr {$band_top - 0.6}] [expr {$x + 0.15}] $band_top
    box values [grid [expr {$x - 0.15}]]um [grid [expr {$band_top - 0.6}]]um [grid [expr {$x + 0.15}]]um [grid $band_top]um
    label $port c metal3
    port make $index
}

select top cell
puts [format "crila_transconductor: %.1f x %.1f um" [expr {[box width] * 0.005}] [expr {[box height] * 0.005}]]
gds write $out_dir/crila_transconductor.gds
quit -noprompt
