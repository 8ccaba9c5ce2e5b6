regcpa startup: driver self-bias and current reference from a supply ramp
.include ../spice/regcpa.spice

vsupply vdd 0 pwl(0 0 0.1u {vdd})
vbandgap bandgap 0 pwl(0 0 0.1u 0.6)
rbandgap bandgap vbg 1k

* the sequencer's reset state, from kit cells: reference on, Ch cleared, current to the dump
rhigh vdd tiehigh 10k
rlow tielow 0 10k
xvien vi_en tiehigh vdd 0 sg13g2_buf_2
xintrst int_rst tiehigh vdd 0 sg13g2_buf_2
xhold hold tielow vdd 0 sg13g2_buf_2
xphi1 phi1 tielow vdd 0 sg13g2_buf_2
xphi1b phi1b tiehigh vdd 0 sg13g2_buf_2
xphi2 phi2 tiehigh vdd 0 sg13g2_buf_2
xphi2b phi2b tielow vdd 0 sg13g2_buf_2

* transmit enabled from the supply ramp
xtxen tx_en tiehigh vdd 0 sg13g2_buf_2

* carrier sources idle, 50 ohm each side
rcarrierp rfinp 0 50
rcarriern rfinn 0 50

xref vbg vi_en iref amp amp vdd 0 vdd vi_conv
xint iref phi1 phi1b phi2 phi2b int_rst hold vhold vdd 0 integrator
xcore rfinp rfinn vhold drainp drainn tapp tapn tx_en tielow vdd 0 pa_core

xnetwork drainp drainn tapp tapn ant vdd 0 pa_network
rantenna ant 0 50

.save v(xcore.drvp) v(xcore.drvn) v(xref.mirror)

.control
tran 1n 4u 0 2n
wrdata startup.dat v(xcore.drvp) v(xcore.drvn) v(xref.mirror)
.endc
.end
