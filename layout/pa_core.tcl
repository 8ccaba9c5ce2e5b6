# sizes from xschem/pa_core.sch and xschem/pa_driver.sch, in um (a MOS w is the total over its ng fingers)
set cin_w 25.77            ;# Cinp Cinn
set cin_l 25.77
set cin_cols 1
set cin_rows 1
set cc_w 11.9              ;# Ccp Ccn
set cc_l 11.9
set cc_cols 1
set c1_w 9.1               ;# C1p C1n
set c1_l 9.1
set c1_cols 1
set c2_w 2.06              ;# C2p C2n
set c2_l 2.06
set c2_cols 1
set rb_w 0.5               ;# Rbp Rbn
set rb_l 174
set rb_n 4                 ;# segments
set pair_w 2.1             ;# Mp1 Mn1
set pair_l 0.13
set pair_ng 2
set casc_w 6.3             ;# Mp2 Mn2
set casc_l 0.13
set casc_ng 2
set tap_w 12               ;# Mptap Mntap
set tap_l 0.13
set tap_ng 4
set ccasc_w 25             ;# Ccasc
set ccasc_l 25
set ccasc_cols 1
set ccasc_rows 1

# one pa_driver a side
set drvp_w 6               ;# M2
set drvp_l 0.3
set drvp_ng 1
set drvn_w 2.4             ;# M1
set drvn_l 0.3
set drvn_ng 1
set hdr_w 12               ;# M3
set hdr_l 0.13
set hdr_ng 2
set park_w 0.5             ;# M4
set park_l 0.13
set park_ng 1
set invp_w 0.5             ;# M5
set invp_ng 1
set invn_w 0.3             ;# M6
set invn_ng 1
set inv_l 0.13
set drvr_w 0.5             ;# R1
set drvr_l 120
set drvr_n 3               ;# segments

# range decode: pmos and nmos width of each column, then lengths other than logic_l
set logic_l 0.13
set logic_w {
    {0.3 0.15}
    {0.3 0.3}
    {0.3 0.3}
    {0.6 0.3}
    {0.3 0.15}
    {1 0.15 0.13 1}
}                          ;# Msel, Mnand_pb Mnand_nb, Mnand_pa Mnand_na, Men, Mcasc_np Mcasc_nn, Mcasc
set nand_takes_inverter 1  ;# Mnand_pb Mnand_nb on select

set top pa_core
source [file join [file dirname [info script]] core.tcl]

# tap switches on range_hi, taken down from the decoder's input
alone {
    cut3 $x_inv $y_g
    vwire metal3 0.3 $x_inv $y_rh [expr {$y_g + 0.25}]
    stack 2 3 $x_inv $y_rh
}
hwire metal2 0.3 $y_rh [expr {$x_sw - 0.15}] 0
pin range_hi metal2 -0.5 [expr {$y_rh - 0.15}] 0.5 [expr {$y_rh + 0.15}]

finish
