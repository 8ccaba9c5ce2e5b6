# sizes from xschem/pa_core_hi.sch and xschem/pa_driver_hi.sch, in um (a MOS w is the total over its ng fingers)
set cin_w 28.82            ;# Cinp1 to Cinp8, Cinn1 to Cinn8
set cin_l 28.82
set cin_cols 4
set cin_rows 2
set cc_w 23.06             ;# Ccp1 Ccp2, Ccn1 Ccn2
set cc_l 23.06
set cc_cols 2
set c1_w 20.41             ;# C1p1 C1p2, C1n1 C1n2
set c1_l 20.41
set c1_cols 2
set c2_w 9.57              ;# C2p1 C2p2, C2n1 C2n2
set c2_l 9.57
set c2_cols 2
set rb_w 0.5               ;# Rbp Rbn
set rb_l 23.03
set rb_n 2                 ;# segments
set pair_w 16              ;# Mp1 Mn1
set pair_l 0.13
set pair_ng 16
set casc_w 48              ;# Mp2 Mn2
set casc_l 0.13
set casc_ng 16
set tap_w 75               ;# Mptap Mntap
set tap_l 0.13
set tap_ng 8
set ccasc_w 30             ;# Ccasc1 to Ccasc6
set ccasc_l 30
set ccasc_cols 6
set ccasc_rows 1

# one pa_driver_hi a side
set drvp_w 60              ;# M2
set drvp_l 0.3
set drvp_ng 6
set drvn_w 24              ;# M1
set drvn_l 0.3
set drvn_ng 3
set hdr_w 120              ;# M3
set hdr_l 0.13
set hdr_ng 12
set park_w 5               ;# M4
set park_l 0.13
set park_ng 1
set invp_w 2               ;# M5
set invp_ng 1
set invn_w 1.2             ;# M6
set invn_ng 1
set inv_l 0.13
set drvr_w 5               ;# R1
set drvr_l 120
set drvr_n 3               ;# segments

# range decode: pmos and nmos width of each column, then lengths other than logic_l
set logic_l 0.13
set logic_w {
    {1 0.5}
    {0.3 0.3}
    {0.3 0.3}
    {2 1}
    {0.3 0.15}
    {4 0.3 0.13 0.35}
}                          ;# Midle, Mnand_pb Mnand_nb, Mnand_pa Mnand_na, Men, Mcasc_np Mcasc_nn, Mcasc
set nand_takes_inverter 0  ;# Mnand_pb Mnand_nb on range_hi

set top pa_core_hi
source [file join [file dirname [info script]] core.tcl]

# range_hi into the inverter and the nand, and the tap switches on the inverter's output, idle
alone {
    set x_nandb [dict get $logic nandb x]
    cut $x_inv $y_g
    cut $x_nandb $y_g
    one metal2 [expr {$x_inv - 0.25}] [expr {$y_g - 0.25}] [expr {$x_nandb + 0.15}] [expr {$y_g + 0.15}]
    pin range_hi metal2 [expr {$x_inv - 0.25}] [expr {$y_g - 0.25}] [expr {$x_inv + 0.25}] [expr {$y_g + 0.25}]

    set x_idle [dict get $logic inv join]
    cut3 $x_idle [dict get $logic inv ny]
    vwire metal3 0.3 $x_idle $y_rh [expr {[dict get $logic inv ny] + 0.25}]
    stack 2 3 $x_idle $y_rh
}
hwire metal2 0.3 $y_rh [expr {$x_sw - 0.15}] 0

finish
