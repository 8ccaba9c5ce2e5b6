proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc at {x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
}

proc one {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

# the p half is drawn left of x = 0, and every shape is mirrored into the n half
set mirror 1

proc both {layer x1 y1 x2 y2} {
    one $layer $x1 $y1 $x2 $y2
    if {$::mirror} {
        one $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
    }
}

# shared parts, drawn once without their mirror image
proc alone {script} {
    set ::mirror 0
    uplevel 1 $script
    set ::mirror 1
}

proc hwire {layer width y x1 x2} {
    both $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer width x y1 y2} {
    both $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc square {layer x y half} {
    both $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vias from metal bottom up to metal top on one point
proc stack {bottom top x y} {
    for {set level $bottom} {$level <= $top} {incr level} {
        if {$level == 6} {
            square metal6 $x $y 0.82
        } elseif {$level == 5 && $top == 6} {
            square metal5 $x $y 0.41
        } else {
            square metal$level $x $y 0.25
        }
    }
    for {set level $bottom} {$level < $top} {incr level} {
        square via$level $x $y [expr {$level == 5 ? 0.31 : 0.1}]
    }
}

# one via1 inside a 0.26 um source or drain stripe, or on up to metal3
proc cut {x y} {
    square via1 $x $y 0.1
}

proc cut3 {x y} {
    both metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    square via1 $x $y 0.1
    square via2 $x $y 0.1
}

proc pin {name layer x1 y1 x2 y2} {
    one $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc pins {names layer x1 y1 x2 y2} {
    pin [lindex $names 0] $layer $x1 $y1 $x2 $y2
    pin [lindex $names 1] $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

# a generated cell with its origin on (x, y), and its mirror image
proc place {name cell x y {flip {}}} {
    if {!$::mirror} {
        box 0 0 0 0
        getcell $cell {*}$flip child 0 0 parent [snap $x]um [snap $y]um
        identify $name
        return
    }
    box 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify ${name}p
    box 0 0 0 0
    getcell $cell h child 0 0 parent [snap [expr {-$x}]]um [snap $y]um
    identify ${name}n
}

# bounding box of one layer in a generated cell, in the cell's own coordinates
# the cells are measured rather than assumed, because the generator recentres a device that has gate
# contacts on one side only
proc extent {cell layer} {
    load $cell
    select top cell
    select clear
    select area $layer
    set found [select bbox]
    select clear
    load $::top
    return $found
}

proc even {items} {
    return [lmap {item -} $items {set item}]
}

proc odd {items} {
    return [lrange [lmap {- item} $items {set item}] 0 [expr {[llength $items] / 2 - 1}]]
}

# a MOS cell and where its stripes and gate contacts lie: x of each stripe (drain first), stripe bottom
# and top, gate contact bottom and top
proc mos {type w l ng {extra {}}} {
    set cell [magic::gencell_makecell sg13g2::$type w [expr {double($w) / $ng}] l $l nf $ng \
        guard 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1 doports 0 {*}$extra]
    lassign [extent $cell [string index $type end-3]diffc] x1 y1 x2 y2
    lassign [extent $cell polycont] - g1 - g2
    set pitch [expr {($x2 - $x1 - 0.16) / $ng}]
    set xs {}
    for {set k 0} {$k <= $ng} {incr k} {
        lappend xs [expr {$x1 + 0.08 + $k * $pitch}]
    }
    return [list $cell $xs $y1 $y2 $g1 $g2 [expr {$x2 - $x1 + 0.1}]]
}

# a MIM cell and the half sizes of its bottom plate and its top plate contact
proc mim {w l} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l doports 0]
    lassign [extent $cell metal5] - - x y
    lassign [extent $cell mimcc] - - cx cy
    return [list $cell $x $y $cx $cy]
}

# an rppd cell and the distance of its metal2 ends from its centre
proc rppd {w l} {
    set cell [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 0 doports 0]
    lassign [extent $cell metal2] - - - y
    return [list $cell [expr {$y - 0.185}]]
}

# a resistor as equal straight segments in series, one column each from x0 in steps of dx, all hanging
# from y_top, joined at the bottom and the top in turn
# the generator's snake geometry is not used, because Magic extracts it at half its width with both ends
# on one net
proc fold {name cell count x0 dx y_top end} {
    set y_bottom [expr {$y_top - 2 * $end}]
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$x0 + $k * $dx}]
        place $name$k $cell $x [expr {$y_top - $end}]
        if {$k > 0} {
            hwire metal2 0.3 [expr {$k % 2 ? $y_bottom : $y_top}] [expr {$x - $dx}] $x
        }
    }
}


proc contact {l} {
    return [expr {$l < 0.5 ? {} : {conn_gates 0}}]
}

# one logic column: a pmos over an nmos, gates joined between them, drains turned to the right
# a long gate keeps its contact's metal1 to the contact, because joined gate metal on a narrow device
# comes within 0.18 um of its own stripes
proc column {name pw nw pl nl x y_g} {
    lassign [mos sg13_lv_pmos $pw $pl 1 [list topc 0 {*}[contact $pl]]] pcell pxs py1 py2 pg1 pg2
    lassign [mos sg13_lv_nmos $nw $nl 1 [list botc 0 {*}[contact $nl]]] ncell nxs ny1 ny2 ng1 ng2
    set yp [expr {$y_g + 0.4 - $pg1}]
    set yn [expr {$y_g - 0.4 - $ng2}]
    place ${name}_p $pcell $x $yp h
    place ${name}_n $ncell $x $yn h
    one metal1 [expr {$x - 0.15}] [expr {$yn + $ng2 - 0.05}] [expr {$x + 0.15}] [expr {$yp + $pg1 + 0.05}]
    return [dict create x $x \
        pd [expr {$x - [lindex $pxs 0]}] ps [expr {$x - [lindex $pxs 1]}] \
        nd [expr {$x - [lindex $nxs 0]}] ns [expr {$x - [lindex $nxs 1]}] \
        py [expr {$yp + ($py1 + $py2) / 2.0}] ptop [expr {$yp + $py2}] \
        ny [expr {$yn + ($ny1 + $ny2) / 2.0}] nbottom [expr {$yn + $ny1}] \
        pbottom [expr {$yp + $pg1}]]
}

# range decode, drawn once on the centre line
# columns from the left: the range_hi inverter, the two halves of the nand (second input, then tx_en),
# the enable inverter, and the two inverters that drive the cascode gates
# sizes holds the pmos and nmos widths of each column in that order, then their lengths where they are
# not l. With chain set, the first inverter's output drives the nand, and otherwise it is left free.
proc decoder {x0 y_vss l sizes chain} {
    set names {inv nandb nanda en cascn casc}
    set drop 0
    set halves {}
    set sizes [lmap size $sizes {lassign $size pw nw pl nl; list $pw $nw [expr {$pl eq "" ? $l : $pl}] [expr {$nl eq "" ? $l : $nl}]}]
    foreach size $sizes {
        lassign [mos sg13_lv_pmos [lindex $size 0] [lindex $size 2] 1 [list topc 0 {*}[contact [lindex $size 2]]]] - pxs
        lassign [mos sg13_lv_nmos [lindex $size 1] [lindex $size 3] 1 [list botc 0 {*}[contact [lindex $size 3]]]] \
            - nxs ny1 - - ng2
        set drop [expr {max($drop, 0.4 + $ng2 - $ny1)}]
        lappend halves [expr {max(abs([lindex $pxs 0]), abs([lindex $nxs 0]))}]
    }
    set y_g [expr {$y_vss + 0.95 + $drop}]

    # a long device pushes its drain join and the next column outward
    set columns {}
    set x $x0
    foreach name $names size $sizes half $halves {
        lassign $size width_p width_n length_p length_n
        set x [expr {$x + $half - 0.255}]
        dict set columns $name [column X$name $width_p $width_n $length_p $length_n $x $y_g]
        dict set columns $name reach [expr {$x + $half + 0.545}]
        set x [expr {$x + $half + 1.545}]
    }
    set ptop [tcl::mathfunc::max {*}[lmap name $names {dict get $columns $name ptop}]]
    set y_vdd [expr {$ptop + 0.95}]
    set x_left [expr {$x0 - 1.2}]
    set x_right [expr {[dict get $columns casc reach] + 0.6}]

    # rails: an n tap on vdd inside the well, a p tap on vss
    one nwell [expr {$x_left - 0.3}] [expr {$y_g + 0.15}] [expr {$x_right + 0.3}] [expr {$y_vdd + 0.65}]
    one nsd [expr {$x_left}] [expr {$y_vdd - 0.25}] $x_right [expr {$y_vdd + 0.25}]
    one nsc [expr {$x_left + 0.15}] [expr {$y_vdd - 0.1}] [expr {$x_right - 0.15}] [expr {$y_vdd + 0.1}]
    one metal1 $x_left [expr {$y_vdd - 0.25}] $x_right [expr {$y_vdd + 0.25}]
    one psd $x_left [expr {$y_vss - 0.3}] $x_right [expr {$y_vss + 0.3}]
    one psc [expr {$x_left + 0.2}] [expr {$y_vss - 0.1}] [expr {$x_right - 0.2}] [expr {$y_vss + 0.1}]
    one metal1 $x_left [expr {$y_vss - 0.3}] $x_right [expr {$y_vss + 0.3}]

    # sources on the rails, but the nand's tx_en nmos sits on the stack node
    foreach name $names {
        set c [dict get $columns $name]
        set x [dict get $c ps]
        one metal1 [expr {$x - 0.13}] [dict get $c py] [expr {$x + 0.13}] $y_vdd
        if {$name ne "nanda"} {
            set x [dict get $c ns]
            one metal1 [expr {$x - 0.13}] $y_vss [expr {$x + 0.13}] [dict get $c ny]
        }
    }

    # drains joined on the right of each column but the nand's second half
    foreach name $names {
        if {$name eq "nandb"} continue
        set c [dict get $columns $name]
        set x_join [dict get $c reach]
        dict set columns $name join $x_join
        one metal1 [dict get $c pd] [expr {[dict get $c py] - 0.1}] $x_join [expr {[dict get $c py] + 0.1}]
        one metal1 [dict get $c nd] [expr {[dict get $c ny] - 0.1}] $x_join [expr {[dict get $c ny] + 0.1}]
        one metal1 [expr {$x_join - 0.13}] [expr {[dict get $c ny] - 0.35}] [expr {$x_join + 0.13}] [expr {[dict get $c py] + 0.1}]
    }

    # stack node of the nand, below the gates
    set b [dict get $columns nandb]
    set a [dict get $columns nanda]
    one metal1 [dict get $b nd] [expr {[dict get $b ny] - 0.1}] [dict get $a ns] [expr {[dict get $b ny] + 0.1}]

    # second nand pmos drain over to the output in metal2
    set y_over [expr {$y_vdd - 0.6}]
    set x [dict get $b pd]
    one metal1 [expr {$x - 0.13}] [dict get $b py] [expr {$x + 0.13}] [expr {$y_over + 0.15}]
    set x_join [dict get $a join]
    one metal1 [expr {$x_join - 0.13}] [dict get $a py] [expr {$x_join + 0.13}] [expr {$y_over + 0.15}]
    cut $x $y_over
    cut $x_join $y_over
    one metal2 [expr {$x - 0.15}] [expr {$y_over - 0.15}] [expr {$x_join + 0.15}] [expr {$y_over + 0.15}]

    # outputs into the next gates along the gate line
    set chained {nanda en en cascn cascn casc}
    if {$chain} {
        lappend chained inv nandb
    }
    foreach {from to} $chained {
        one metal1 [dict get $columns $from join] [expr {$y_g - 0.13}] [dict get $columns $to x] [expr {$y_g + 0.13}]
    }

    return [dict merge $columns [dict create y_g $y_g y_vdd $y_vdd y_vss $y_vss x_left $x_left x_right $x_right]]
}

# capacitor units in columns from (x, y) away from the centre line and in rows upward, bottom plates
# joined in metal5 and top plates in metal6 across the gaps
proc array {name cell cols rows x y pitch} {
    set half [expr {($pitch - $::gap_cap) / 2.0}]
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            set xc [expr {$x - $col * $pitch}]
            set yc [expr {$y + $row * $pitch}]
            place $name$row$col $cell $xc $yc
            if {$col > 0} {
                hwire metal5 2.0 $yc [expr {$xc + $half - 0.2}] [expr {$xc + $pitch - $half + 0.2}]
                hwire metal6 1.64 $yc $xc [expr {$xc + $pitch}]
            }
            if {$row > 0} {
                vwire metal5 2.0 $xc [expr {$yc - $half + 0.2}] [expr {$yc - $pitch + $half - 0.2}]
                vwire metal6 1.64 $xc $yc [expr {$yc - $pitch}]
            }
        }
    }
}

# save the top cell with its generated cells, and write the GDS
proc finish {} {
    save $::top
    catch {cellname delete (UNNAMED)}
    writeall force
    gds write $::top
    quit -noprompt
}

cellname create $top
load $top

lassign [mos sg13_lv_nmos $pair_w $pair_l $pair_ng {botc 0}] cell_pair pair_xs pair_y1 pair_y2 pair_g1 pair_g2 w_pair
lassign [mos sg13_lv_nmos $casc_w $casc_l $casc_ng {topc 0}] cell_casc casc_xs casc_y1 casc_y2 casc_g1 casc_g2 w_casc
lassign [mos sg13_lv_nmos [expr {double($pair_w) / $pair_ng}] $pair_l 1] \
    cell_dummy dummy_xs dummy_y1 dummy_y2 dummy_g1 dummy_g2 w_dummy

lassign [mos sg13_lv_pmos $drvp_w $drvp_l $drvp_ng {botc 0}] cell_drvp drvp_xs drvp_y1 drvp_y2 drvp_g1 drvp_g2 w_drvp
lassign [mos sg13_lv_nmos $drvn_w $drvn_l $drvn_ng {botc 0}] cell_drvn drvn_xs drvn_y1 drvn_y2 drvn_g1 drvn_g2 w_drvn
lassign [mos sg13_lv_pmos $hdr_w $hdr_l $hdr_ng {botc 0}] cell_hdr hdr_xs hdr_y1 hdr_y2 hdr_g1 hdr_g2 w_hdr
lassign [mos sg13_lv_nmos $park_w $park_l $park_ng {botc 0}] cell_park park_xs park_y1 park_y2 park_g1 park_g2 w_park
lassign [mos sg13_lv_pmos $invp_w $inv_l $invp_ng {botc 0}] cell_invp invp_xs invp_y1 invp_y2 invp_g1 invp_g2 w_invp
lassign [mos sg13_lv_nmos $invn_w $inv_l $invn_ng {botc 0}] cell_invn invn_xs invn_y1 invn_y2 invn_g1 invn_g2 w_invn
lassign [mim $cin_w $cin_l] cell_cin cin_x cin_y cin_cx cin_cy
lassign [mim $cc_w $cc_l] cell_cc cc_x cc_y cc_cx cc_cy
lassign [mim $c1_w $c1_l] cell_c1 c1_x c1_y c1_cx c1_cy
lassign [mim $c2_w $c2_l] cell_c2 c2_x c2_y c2_cx c2_cy
lassign [mim $ccasc_w $ccasc_l] cell_ccasc ccasc_x ccasc_y ccasc_cx ccasc_cy
lassign [mos sg13_lv_nmos $tap_w $tap_l $tap_ng {botc 0}] cell_tap tap_xs tap_y1 tap_y2 tap_g1 tap_g2 w_tap
lassign [rppd $rb_w [expr {double($rb_l) / $rb_n}]] cell_rb rb_end
lassign [rppd $drvr_w [expr {double($drvr_l) / $drvr_n}]] cell_drvr drvr_end
if {$rb_n % 2 || !($drvr_n % 2)} {
    error "Rb must end at the top, next to the gate, and R1 at the bottom"
}

# columns, from the centre line outward: bias resistors, output row with Cc above it, drivers,
# then the inp trunk and the driver resistors
# the long runs are on inp, which Cin holds at a low impedance
set ring 0.6
set pitch_res 1.2
set x_vbias -1.0
set x_rb [expr {$x_vbias - ($rb_n - 1) * $pitch_res}]
set x_tie [expr {$x_rb - 0.7}]
set x_in [expr {$x_rb - 1.2}]
set gap_row 0.5
set gap_tap 2.8
set gap_cap 1.2
set pitch_cin [expr {2 * $cin_x + $gap_cap}]
set pitch_cc [expr {2 * $cc_x + $gap_cap}]
set pitch_c1 [expr {2 * $c1_x + $gap_cap}]
set pitch_c2 [expr {2 * $c2_x + $gap_cap}]
set pitch_ccasc [expr {2 * $ccasc_x + $gap_cap}]
set x_dummy_in [expr {$x_in - $w_dummy / 2.0}]
set x_pair [expr {$x_in - $w_dummy - $gap_row - $w_pair / 2.0}]
set x_casc [expr {$x_pair - $w_pair / 2.0 - $gap_row - $w_casc / 2.0}]
set x_dummy_out [expr {$x_casc - $w_casc / 2.0 - $gap_row - $w_dummy / 2.0}]
set x_cc [expr {min($x_pair, $x_in + 0.6 - $cc_x)}]
set x_cc_far [expr {$x_cc - ($cc_cols - 1) * $pitch_cc}]
set x_drv_cc [expr {min($x_cc_far - $cc_x, $x_dummy_out - $w_dummy / 2.0) - 1.0}]
set x_tie_out $x_dummy_out
if {$x_cc - $cc_x - 0.6 < $x_dummy_out} {
    set x_tie_out [expr {min($x_cc - $cc_x - 0.6, $x_dummy_out - $w_dummy / 2.0 - 0.4)}]
}
# driver row, from Cc outward: header, inverter pmos, the enable inverter's pmos in the same well, then
# the inverter nmos, the enable inverter's nmos and the parking nmos
set gap_drv 0.6
set x_hdr [expr {$x_drv_cc - 1.0 - $w_hdr / 2.0}]
set x_drvp [expr {$x_hdr - $w_hdr / 2.0 - $gap_drv - $w_drvp / 2.0}]
set x_invp [expr {$x_drvp - $w_drvp / 2.0 - $gap_drv - $w_invp / 2.0}]
set x_drvn [expr {$x_invp - $w_invp / 2.0 - 2.0 - $w_drvn / 2.0}]
set x_invn [expr {$x_drvn - $w_drvn / 2.0 - $gap_drv - $w_invn / 2.0}]
set x_park [expr {$x_invn - $w_invn / 2.0 - $gap_drv - $w_park / 2.0}]
set x_cin [expr {$x_in - $cin_x}]
set x_c1 [expr {$x_in - $c1_x}]
set x_c1_far [expr {$x_c1 - ($c1_cols - 1) * $pitch_c1}]
set x_c2 [expr {$x_c1_far - $c1_x - $gap_tap - $c2_x}]
set x_c2_far [expr {$x_c2 - ($c2_cols - 1) * $pitch_c2}]
set x_cin_far [expr {$x_cin - ($cin_cols - 1) * $pitch_cin}]
set x_out [expr {min($x_park - $w_park / 2.0 - 1.0, $x_cin_far - $cin_x, $x_c2_far - $c2_x)}]
set x_stack [expr {$x_out - 0.9}]
set x_trunk [expr {$x_stack - 1.2}]
set pitch_drvr [expr {$pitch_res - 0.5 + $drvr_w}]
set x_drvr [expr {$x_trunk - 1.35 - $drvr_w / 2.0}]
set x_fb [expr {$x_drvr - ($drvr_n - 1) * $pitch_drvr}]
set x_ring [expr {$x_fb - 1.55 - $drvr_w / 2.0}]

# rows from the bottom of Cin up, raised as far as the resistors need
proc rows {y0} {
    uplevel 1 [list set y0 $y0]
    uplevel 1 {
        set y_cin [expr {$y0 + $cin_y}]
        set y_cin_top [expr {$y0 + $cin_rows * $pitch_cin - $gap_cap}]
        # C1 and C2 hang from one line, with the tap switches below C2
        set y_c_top [expr {$y_cin_top + 1.0 + max(2 * $c1_y, 2 * $c2_y + $tap_g2 - $tap_y1 + 2.75)}]
        set y_c1 [expr {$y_c_top - $c1_y}]
        set y_c2 [expr {$y_c_top - $c2_y}]
        set y_drain [expr {$y_c_top + 1.1}]
        set y_vddl [expr {$y_drain + 1.0}]
        set y_row [expr {$y_vddl + 0.5 - min($pair_g1, $casc_g1)}]
        set y_gatel [expr {$y_row + max($pair_g2, $casc_g2) + 0.45}]
        # room for the metal5 landing of the gate stack below the bottom plate of Cc
        set y_cc [expr {$y_gatel + 0.7 + $cc_y}]
        set y_drvp [expr {$y_vddl + 0.9 - $drvp_y1}]
        set y_gate [expr {$y_drvp + ($drvp_g1 + $drvp_g2) / 2.0}]
        set y_drvn [expr {$y_gate - ($drvn_g1 + $drvn_g2) / 2.0}]
        set y_drvline [expr {$y_drvn + ($drvn_y1 + $drvn_y2) / 2.0}]
        set y_hdr [expr {$y_gate - ($hdr_g1 + $hdr_g2) / 2.0}]
        set y_invp [expr {$y_gate - ($invp_g1 + $invp_g2) / 2.0}]
        set y_invn [expr {$y_gate - ($invn_g1 + $invn_g2) / 2.0}]
        set y_park [expr {$y_drvline - ($park_y1 + $park_y2) / 2.0}]
        set y_inp [expr {$y_gate + 0.6}]
        set y_en [expr {$y_inp + 0.7}]
        set y_off [expr {$y_en + 0.8}]
        set y_rb_foot [expr {$y_gatel - 2 * $rb_end}]
        set y_fb [expr {$y_drvline - 2 * $drvr_end}]
    }
}
rows 0
rows [expr {max($ring + 1.6, $ring + 1.2 - min($y_rb_foot, $y_fb))}]
if {abs($x_casc - $x_c1) > $c1_cx - 1.5} {
    error "C1 is too narrow to take the cascode drains on its top plate"
}
set y_rung [expr {max($y_cc + $cc_y + 1.0, $y_off + 1.0) + 0.3}]

# via rows on the output devices
# the 1 um pair fingers hold only the source and midpoint buses, so the cascode drains are taken below
# them on the longer cascode stripes
# metal2 must keep its 0.21 um spacing here, because a gap near 0.03 um gives Magic an infinite
# sidewall capacitance and ext2spice then never ends
set y_low [expr {$y_row + max($pair_y1, $casc_y1) + 0.15}]
set y_mid [expr {$y_row + min($pair_y2, $casc_y2) - 0.15}]
set y_sink [expr {$y_low - 0.65}]
if {$y_mid - $y_low < 0.51} {
    error "the pair fingers are too short for the source and midpoint buses"
}
if {$y_sink < $y_row + $casc_y1 + 0.15} {
    error "the cascode fingers are too short to take the drains below the pair"
}

place Mp1 $cell_pair $x_pair $y_row
place Mp2 $cell_casc $x_casc $y_row
place Mpd1 $cell_dummy $x_dummy_in $y_row
place Mpd2 $cell_dummy $x_dummy_out $y_row
array Cc $cell_cc $cc_cols 1 $x_cc $y_cc $pitch_cc
fold Rb $cell_rb $rb_n $x_rb $pitch_res $y_gatel $rb_end
array C1 $cell_c1 $c1_cols 1 $x_c1 $y_c1 $pitch_c1
array C2 $cell_c2 $c2_cols 1 $x_c2 $y_c2 $pitch_c2
array Cin $cell_cin $cin_cols $cin_rows $x_cin $y_cin $pitch_cin
fold xdrv_R1 $cell_drvr $drvr_n $x_drvr -$pitch_drvr $y_drvline $drvr_end

# dummies: every terminal on the ring, clear of the plate of Cc
foreach {x tie} [list $x_dummy_in $x_tie $x_dummy_out $x_tie_out] {
    both metal1 [expr {$x - $w_dummy / 2.0}] [expr {$y_row + $dummy_g1}] \
        [expr {$x + $w_dummy / 2.0}] [expr {$y_row + $dummy_g2}]
    hwire metal1 0.6 $y_row $x $tie
    vwire metal1 0.3 $tie [expr {$y_row - 0.3}] $y_rung
}

# pair sources to the inner dummy
set xs [lmap x [odd $pair_xs] {expr {$x_pair + $x}}]
foreach x [concat $xs $x_dummy_in] {
    cut $x $y_low
}
hwire metal2 0.3 $y_low [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$x_dummy_in + 0.15}]

# cascode midpoint
set xs [concat [lmap x [even $pair_xs] {expr {$x_pair + $x}}] [lmap x [odd $casc_xs] {expr {$x_casc + $x}}]]
foreach x $xs {
    cut $x $y_mid
}
hwire metal2 0.3 $y_mid [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]

# cascode drains down to the top plate of C1
set xs [lmap x [even $casc_xs] {expr {$x_casc + $x}}]
foreach x $xs {
    cut3 $x $y_sink
}
set x_drain [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
hwire metal3 0.3 $y_sink [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}]
vwire metal3 0.3 $x_drain $y_drain $y_sink
stack 3 6 $x_drain $y_drain
both metal6 [expr {$x_drain - 0.82}] [expr {$y_c_top - 1.6}] [expr {$x_drain + 0.82}] $y_drain
pins {drainp drainn} metal6 [expr {$x_drain - 0.82}] [expr {$y_drain - 0.82}] [expr {$x_drain + 0.82}] [expr {$y_drain + 0.82}]

# cascode gates, joined across the centre below the vdd line
set y_cg [expr {$y_vddl - 0.7}]
vwire metal1 0.3 $x_casc [expr {$y_cg - 0.15}] [expr {$y_row + $casc_g1 + 0.05}]
cut $x_casc $y_cg
hwire metal2 0.3 $y_cg [expr {$x_casc - 0.15}] 0

# vdd: the pmos well, joined across the centre
hwire metal2 0.3 $y_vddl [expr {$x_drvp - 0.15}] 0
pin vdd metal2 -0.5 [expr {$y_vddl - 0.15}] 0.5 [expr {$y_vddl + 0.15}]

# gate: the pair, the top plate of Cc just above it, and the bias resistor
# the pair is contacted from the top only and kept next to Cc and Rb, because every fF on the gate
# lowers the output power. For the same reason the gate takes the top plate of Cc, and the bottom plate
# with its larger capacitance to the substrate is driven from the driver output.
if {$x_pair - 0.82 < $x_cc - $cc_cx || $x_pair + 0.82 > $x_cc + $cc_cx} {
    error "the gate does not rise under the top plate of Cc"
}
vwire metal1 0.3 $x_pair [expr {$y_row + $pair_g2 - 0.05}] $y_gatel
stack 1 6 $x_pair $y_gatel
vwire metal6 1.64 $x_pair $y_gatel [expr {$y_cc - $cc_cy + 0.9}]
hwire metal2 0.3 $y_gatel $x_pair $x_rb

# bias resistors meet in the centre
hwire metal2 0.3 $y_gatel $x_vbias 0
pin vbias metal2 -0.5 [expr {$y_gatel - 0.15}] 0.5 [expr {$y_gatel + 0.15}]

# tap: bottom plate of C1 up to the top plate of C2, level with the middle of the smaller one
set x_c1_edge [expr {$x_c1_far - $c1_x}]
set x_tap [expr {$x_c1_edge - 1.75}]
set y_tap [expr {$y_c_top - min($c1_y, $c2_y)}]
stack 5 6 $x_tap $y_tap
hwire metal5 0.82 $y_tap $x_tap [expr {$x_c1_edge + 0.2}]
both metal6 [expr {$x_c2 + $c2_cx - 0.9}] [expr {$y_tap - 0.82}] $x_tap [expr {$y_tap + 0.82}]
pins {tapp tapn} metal6 [expr {$x_c2 + $c2_cx - 0.9}] [expr {$y_tap - 0.82}] [expr {$x_c2 + $c2_x}] [expr {$y_tap + 0.82}]

# rf inputs on the top plates of Cin
pins {rfinp rfinn} metal6 [expr {$x_cin - 0.82}] [expr {$y_cin - 0.82}] [expr {$x_cin + 0.82}] [expr {$y_cin + 0.82}]

# driver input: a trunk down to the bottom plate of Cin, and the feedback resistor
hwire metal2 0.3 $y_inp [expr {$x_drvp + 0.15}] $x_trunk
stack 2 3 $x_trunk $y_inp
set y_tab [expr {$y_cin + $cin_y - 1.5}]
stack 3 5 $x_stack $y_tab
hwire metal5 0.5 $y_tab $x_stack [expr {$x_cin_far - $cin_x + 0.2}]
hwire metal3 0.5 $y_tab $x_stack $x_trunk
# the far end of R1 reaches the trunk in metal3, over the metal2 jumper of its first two segments
stack 2 3 $x_fb $y_fb
hwire metal3 0.5 $y_fb $x_fb $x_trunk
vwire metal3 0.5 $x_trunk [expr {min($y_fb, $y_tab)}] $y_inp

# driver output: the feedback resistor and the bottom plate of Cc
hwire metal2 0.3 $y_drvline $x_drvr $x_drv_cc
stack 2 3 $x_drv_cc $y_drvline
vwire metal3 0.5 $x_drv_cc $y_drvline $y_cc
stack 3 5 $x_drv_cc $y_cc
hwire metal5 0.5 $y_cc $x_drv_cc [expr {$x_cc_far - $cc_x + 0.2}]

# driver supplies: nmos sources on a line to the ring
set y_tie [expr {$y_c_top + 0.45}]
# the line is a p tap below the output row and the drivers, which sit too far from the ring in the
# high range
hwire metal1 0.5 $y_tie [expr {$x_rb - 1.0}] [expr {$x_ring + $ring / 2.0}]
hwire psd 0.5 $y_tie [expr {$x_rb - 1.0}] [expr {$x_out + 0.5}]
hwire psc 0.16 $y_tie [expr {$x_rb - 1.2}] [expr {$x_out + 0.7}]

# enable: a metal2 line from the decoder over the enable inverters' gates
hwire metal2 0.3 $y_en [expr {$x_invn - 0.15}] 0

# driver, with one rail and one off node a side
place xdrv_M2 $cell_drvp $x_drvp $y_drvp
place xdrv_M1 $cell_drvn $x_drvn $y_drvn
place xdrv_M3 $cell_hdr $x_hdr $y_hdr
place xdrv_M4 $cell_park $x_park $y_park
place xdrv_M5 $cell_invp $x_invp $y_invp
place xdrv_M6 $cell_invn $x_invn $y_invn

# gates on inp, drains on the driver output
foreach x [list $x_drvp $x_drvn] {
    vwire metal1 0.3 $x [expr {$y_gate - 0.05}] [expr {$y_inp + 0.15}]
    cut $x $y_inp
}
foreach x [concat [lmap x [even $drvp_xs] {expr {$x_drvp + $x}}] [lmap x [even $drvn_xs] {expr {$x_drvn + $x}}]] {
    cut $x $y_drvline
}

# nmos sources down to the tie line, the header and the enable pmos up to vdd, the well on vdd
foreach {x0 xs y} [list $x_drvn $drvn_xs [expr {$y_drvn + $drvn_y1}] $x_invn $invn_xs [expr {$y_invn + $invn_y1}] \
        $x_park $park_xs [expr {$y_park + $park_y1}]] {
    foreach x [odd $xs] {
        vwire metal1 0.26 [expr {$x0 + $x}] $y_tie [expr {$y + 0.1}]
    }
}
set x_well1 [expr {$x_invp - $w_invp / 2.0 - 0.6}]
set x_well2 [expr {$x_hdr + $w_hdr / 2.0 + 0.6}]
both nwell $x_well1 [expr {$y_vddl - 0.65}] $x_well2 [expr {$y_gate + 0.6}]
both nsd [expr {$x_well1 + 0.3}] [expr {$y_vddl - 0.25}] [expr {$x_well2 - 0.3}] [expr {$y_vddl + 0.25}]
both nsc [expr {$x_well1 + 0.45}] [expr {$y_vddl - 0.1}] [expr {$x_well2 - 0.45}] [expr {$y_vddl + 0.1}]
both metal1 [expr {$x_well1 + 0.3}] [expr {$y_vddl - 0.25}] [expr {$x_well2 - 0.3}] [expr {$y_vddl + 0.25}]
foreach {x0 xs y} [list $x_hdr $hdr_xs [expr {$y_hdr + $hdr_y1}] $x_invp $invp_xs [expr {$y_invp + $invp_y1}]] {
    foreach x [odd $xs] {
        vwire metal1 0.26 [expr {$x0 + $x}] $y_vddl [expr {$y + 0.1}]
    }
}
cut $x_drvp $y_vddl

# rail: header drains to the inverter pmos source, low on the stripes
set y_rail [expr {$y_drvp + $drvp_y1 + 0.4}]
if {abs(($y_hdr + $hdr_y1) - ($y_drvp + $drvp_y1)) > 0.2} {
    error "the header and the inverter pmos do not start level"
}
set xs [concat [lmap x [odd $drvp_xs] {expr {$x_drvp + $x}}] [lmap x [even $hdr_xs] {expr {$x_hdr + $x}}]]
foreach x $xs {
    cut $x $y_rail
}
hwire metal2 0.3 $y_rail [expr {[lindex $xs 0] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]

# parking nmos drain on the driver output
foreach x [even $park_xs] {
    cut [expr {$x_park + $x}] $y_drvline
}

# enable inverter gates
foreach {x g2} [list $x_invp [expr {$y_invp + $invp_g2}] $x_invn [expr {$y_invn + $invn_g2}]] {
    vwire metal1 0.3 $x [expr {$g2 - 0.05}] [expr {$y_en + 0.15}]
    cut $x $y_en
}

# off: the inverter drains rise in metal3 to a bus that takes the header and parking gates
# the nmos drain has a single contact, too small to hold a via, so the via sits on a metal1 drop below it
set y_invp_d [expr {$y_invp + ($invp_y1 + $invp_y2) / 2.0}]
set y_invn_d [expr {$y_invn + ($invn_y1 + $invn_y2) / 2.0}]
foreach x [even $invn_xs] {
    vwire metal1 0.26 [expr {$x_invn + $x}] [expr {$y_invn_d - 0.5}] $y_invn_d
}
foreach {x y} [concat {*}[lmap x [even $invp_xs] {list [expr {$x_invp + $x}] $y_invp_d}] \
        {*}[lmap x [even $invn_xs] {list [expr {$x_invn + $x}] [expr {$y_invn_d - 0.35}]}]] {
    cut3 $x $y
    vwire metal3 0.3 $x [expr {$y - 0.15}] [expr {$y_off + 0.15}]
}
if {$y_invn_d - 0.6 < $y_drvline + 0.15 + 0.21} {
    error "the enable nmos drain via is too close to the driver output"
}
foreach {x g2} [list $x_hdr [expr {$y_hdr + $hdr_g2}] $x_park [expr {$y_park + $park_g2}]] {
    vwire metal1 0.3 $x [expr {$g2 - 0.05}] [expr {$y_off + 0.15}]
    cut3 $x $y_off
}
hwire metal3 0.3 $y_off [expr {min($x_park, $x_invn + [lindex $invn_xs 0]) - 0.15}] [expr {$x_hdr + 0.15}]

# tap switches below C2, their sources on a p tap out to the ring
set x_sw [expr {($x_c2 + $x_c2_far) / 2.0}]
set y_sw [expr {($y_cin_top + $y_c2 - $c2_y) / 2.0 - ($tap_g2 + $tap_y1) / 2.0}]
set y_rh [expr {$y_sw + $tap_g2 + 0.45}]
set y_swv [expr {$y_sw + $tap_y1 - 0.7}]
set y_bus [expr {$y_sw + ($tap_y1 + $tap_y2) / 2.0}]
if {$y_swv - 0.3 < $y_cin_top + 0.3 || $y_rh + 0.3 > $y_c2 - $c2_y - 0.3} {
    error "the tap switch does not fit between Cin and C2"
}
place Mtap $cell_tap $x_sw $y_sw
foreach x [odd $tap_xs] {
    vwire metal1 0.26 [expr {$x_sw + $x}] $y_swv [expr {$y_sw + $tap_y1 + 0.1}]
}
set x_swv [expr {$x_sw - $w_tap / 2.0 - 1.5}]
hwire metal1 0.5 $y_swv [expr {$x_sw + [lindex $tap_xs end]}] [expr {$x_ring + $ring / 2.0}]
hwire psd 0.5 $y_swv [expr {$x_sw + [lindex $tap_xs end]}] $x_swv
hwire psc 0.16 $y_swv [expr {$x_sw + [lindex $tap_xs end] - 0.2}] [expr {$x_swv + 0.2}]

# bottom plate of C2 down to the switches' tie line, clear of the far end of R1
set x_c2_gnd [expr {min($x_c2_far - $c2_x, $x_sw - $w_tap / 2.0) - 1.0}]
stack 1 5 $x_c2_gnd $y_swv
vwire metal5 0.5 $x_c2_gnd $y_swv $y_c2
hwire metal5 0.5 $y_c2 $x_c2_gnd [expr {$x_c2_far - $c2_x + 0.2}]

set xs [lmap x [even $tap_xs] {expr {$x_sw + $x}}]
foreach x $xs {
    cut $x $y_bus
}
hwire metal2 0.3 $y_bus [expr {[lindex $xs 0] - 0.15}] $x_tap
stack 2 5 $x_tap $y_bus
vwire metal5 0.5 $x_tap $y_bus $y_tap

# switch gates up to their line, which each core's script ties to its own selection
vwire metal1 0.3 $x_sw [expr {$y_sw + $tap_g2 - 0.05}] [expr {$y_rh + 0.15}]
cut $x_sw $y_rh

# decoder on the rung, with Ccasc above it
alone {
    set logic [decoder -4.5 $y_rung $logic_l $logic_w $nand_takes_inverter]
    set y_g [dict get $logic y_g]
    set y_vdd [dict get $logic y_vdd]
    set x_inv [dict get $logic inv x]
    set x_en [dict get $logic en join]
    set x_cg [dict get $logic casc join]
    set x_vdd [expr {[dict get $logic x_left] + 0.3}]

    cut [dict get $logic nanda x] $y_g
    pin tx_en metal2 [expr {[dict get $logic nanda x] - 0.25}] [expr {$y_g - 0.25}] \
        [expr {[dict get $logic nanda x] + 0.25}] [expr {$y_g + 0.25}]

    cut3 $x_en [dict get $logic en ny]
    vwire metal3 0.3 $x_en $y_en [expr {[dict get $logic en ny] + 0.25}]
    stack 2 3 $x_en $y_en

    stack 1 3 $x_vdd $y_vdd
    vwire metal3 0.3 $x_vdd $y_vddl $y_vdd
    stack 2 3 $x_vdd $y_vddl

    set y_ccasc [expr {$y_vdd + 0.65 + 2.5 + $ccasc_y}]
    set y_cs [expr {$y_ccasc - $ccasc_y - 1.2}]
    set x_ccasc [expr {($ccasc_cols - 1) * $pitch_ccasc / 2.0}]
    array Ccasc $cell_ccasc $ccasc_cols $ccasc_rows $x_ccasc $y_ccasc $pitch_ccasc
    cut3 $x_cg [dict get $logic casc ny]
    vwire metal3 0.3 $x_cg $y_cg $y_cs
    stack 2 3 $x_cg $y_cg
    stack 3 6 $x_cg $y_cs
    vwire metal6 1.64 $x_cg $y_cs [expr {$y_ccasc - $ccasc_cy + 0.9}]
}
set x_unit [expr {$x_ccasc - round(($x_ccasc - $x_cg) / $pitch_ccasc) * $pitch_ccasc}]
if {abs($x_cg - $x_unit) > $ccasc_cx - 1.0 || abs($x_cg) > abs($x_casc)} {
    error "the cascode gate line misses Ccasc or the cascode row"
}
set y_ccasc_top [expr {$y_ccasc + ($ccasc_rows - 1) * $pitch_ccasc + $ccasc_y}]
set y_top [expr {$y_ccasc_top + 1.0}]

# substrate ring, with a rung under the decoder
set xr [expr {-$x_ring}]
set yr [expr {$y_top + $ring}]
foreach {x1 y1 x2 y2} [list -$xr 0 $xr $ring  -$xr $y_top $xr $yr \
        -$xr 0 [expr {$ring - $xr}] $yr  [expr {$xr - $ring}] 0 $xr $yr] {
    one psd $x1 $y1 $x2 $y2
    one metal1 $x1 $y1 $x2 $y2
    one psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}
pin vss metal1 -1 0 1 $ring

hwire metal1 0.6 $y_rung $x_ring 0
hwire psd 0.6 $y_rung $x_ring 0
hwire psc 0.2 $y_rung [expr {$x_ring + 0.2}] 0

# bottom plate of Ccasc up to the ring
alone {
    stack 1 5 $x_ccasc [expr {$y_top + $ring / 2.0}]
    vwire metal5 0.5 $x_ccasc [expr {$y_ccasc_top - 0.2}] [expr {$y_top + $ring / 2.0}]
}
