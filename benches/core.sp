core: pa_core and pa_network into 50 ohm at a fixed gate bias, with the idle high range on the same antenna
.include ../spice/pa_network.spice
.include ../spice/pa_network_hi.spice

* supplies ramp together; vddpa feeds both tanks apart to measure the pairs
vsupply vdd 0 pwl(0 0 5n {vdd})
vsupplypa vddpa 0 pwl(0 0 5n {vdd})

* fixed gate bias from 1 kohm, shared by both cores as in the top level
vbias bias 0 0.295
rbias bias vbias 1k

* carrier from 5 ns, 200 mV peak each side from 50 ohm
vcarrierp carrierp 0 sin(0 0.2 403.5meg 5n 0 0)
vcarriern carriern 0 sin(0 0.2 403.5meg 5n 0 180)
rcarrierp carrierp rfinp 50
rcarriern carriern rfinn 50

* tx_en tied to vdd, so the drivers wake with the supply; range_hi low
xcore rfinp rfinn vbias drainp drainn tapp tapn vdd 0 vdd 0 pa_core
xnetwork drainp drainn tapp tapn ant vddpa 0 pa_network
xcore_hi rfinp rfinn vbias drainp_hi drainn_hi tapp_hi tapn_hi vdd 0 vdd 0 pa_core_hi
xnetwork_hi drainp_hi drainn_hi tapp_hi tapn_hi ant vddpa 0 pa_network_hi
rantenna ant 0 50

* wiring out to the networks, as in the top level
xcwire_drainp drainp 0 cparasitic c=30f
xcwire_drainn drainn 0 cparasitic c=30f
xcwire_tapp tapp 0 cparasitic c=30f
xcwire_tapn tapn 0 cparasitic c=30f
xcwire_drainp_hi drainp_hi 0 cparasitic c=60f
xcwire_drainn_hi drainn_hi 0 cparasitic c=60f
xcwire_tapp_hi tapp_hi 0 cparasitic c=60f
xcwire_tapn_hi tapn_hi 0 cparasitic c=60f

.save v(ant) v(vddpa) i(vsupplypa) v(vdd) i(vsupply)
.save v(drainp) v(drainn) v(xcore.midp) v(xcore.midn) v(xcore.gatep) v(xcore.gaten) v(xcore.casc)
.save v(drainp_hi) v(drainn_hi) v(xcore_hi.midp) v(xcore_hi.midn) v(xcore_hi.gatep) v(xcore_hi.gaten) v(xcore_hi.casc)

.control
tran 10p 150n 0 25p
wrdata core.dat v(ant) v(vddpa) i(vsupplypa)
wrdata core_pair.dat v(vdd) i(vsupply) v(drainp) v(drainn) v(xcore.midp) v(xcore.midn) v(xcore.gatep) v(xcore.gaten) v(xcore.casc) v(drainp_hi) v(drainn_hi) v(xcore_hi.midp) v(xcore_hi.midn) v(xcore_hi.gatep) v(xcore_hi.gaten) v(xcore_hi.casc)
.endc
.end
