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


# one logic column: a pmos over an nmos, gates joined between them, drains turned to the right
proc column {name pw nw l x y_g} {
    lassign [mos sg13_lv_pmos $pw $l 1 {topc 0}] pcell pxs py1 py2 pg1 pg2
    lassign [mos sg13_lv_nmos $nw $l 1 {botc 0}] ncell nxs ny1 ny2 ng1 ng2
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
# sizes: {pmos nmos} widths of each column in that order; chain 1 takes the first inverter's output into
# the nand, chain 0 takes range_hi there and leaves the inverter's output free
proc decoder {x0 y_vss l sizes chain} {
    set pitch 1.8
    set names {inv nandb nanda en cascn casc}
    set drop 0
    foreach pair $sizes {
        lassign [mos sg13_lv_nmos [lindex $pair 1] $l 1 {botc 0}] - - ny1 - - ng2
        set drop [expr {max($drop, 0.4 + $ng2 - $ny1)}]
    }
    set y_g [expr {$y_vss + 0.95 + $drop}]
    set columns {}
    set k 0
    foreach name $names pair $sizes {
        lassign $pair width_p width_n
        dict set columns $name [column X$name $width_p $width_n $l [expr {$x0 + $k * $pitch}] $y_g]
        incr k
    }
    set ptop [tcl::mathfunc::max {*}[lmap name $names {dict get $columns $name ptop}]]
    set y_vdd [expr {$ptop + 0.95}]
    set x_left [expr {$x0 - 1.2}]
    set x_right [expr {$x0 + 5 * $pitch + 1.2}]

    # rails: an n tap on vdd inside the well, a p tap on vss
    one nwell [expr {$x_left - 0.3}] [expr {$y_g + 0.15}] [expr {$x_right + 0.3}] [expr {$y_vdd + 0.65}]
    one nsd [expr {$x_left}] [expr {$y_vdd - 0.25}] $x_right [expr {$y_vdd + 0.25}]
    one nsc [expr {$x_left + 0.15}] [expr {$y_vdd - 0.1}] [expr {$x_right - 0.15}] [expr {$y_vdd + 0.1}]
    one metal1 $x_left [expr {$y_vdd - 0.25}] $x_right [expr {$y_vdd + 0.25}]
    one psd $x_left [expr {$y_vss - 0.3}] $x_right [expr {$y_vss + 0.3}]
    one psc [expr {$x_left + 0.2}] [expr {$y_vss - 0.1}] [expr {$x_right - 0.2}] [expr {$y_vss + 0.1}]
    one metal1 $x_left [expr {$y_vss - 0.3}] $x_right [expr {$y_vss + 0.3}]

    # sources on the rails; the nand's tx_en nmos sits on the stack node instead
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
        set x_join [expr {[dict get $c x] + 0.8}]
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
