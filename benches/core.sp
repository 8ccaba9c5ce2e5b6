core: pa_core and pa_network into 50 ohm at a fixed gate bias
.include ../spice/pa_network.spice

* supplies ramp together; vddpa feeds the tank apart to measure the pair
vsupply vdd 0 pwl(0 0 5n {vdd})
vsupplypa vddpa 0 pwl(0 0 5n {vdd})

* fixed gate bias from 1 kohm
vbias bias 0 0.295
rbias bias vbias 1k

* carrier from 5 ns, 200 mV peak each side from 50 ohm
vcarrierp carrierp 0 sin(0 0.2 403.5meg 5n 0 0)
vcarriern carriern 0 sin(0 0.2 403.5meg 5n 0 180)
rcarrierp carrierp rfinp 50
rcarriern carriern rfinn 50

* tx_en tied to vdd, so the drivers wake with the supply
xcore rfinp rfinn vbias drainp drainn tapp tapn vdd vdd 0 pa_core
xnetwork drainp drainn tapp tapn ant vddpa 0 pa_network
rantenna ant 0 50

* wiring out to the network, as in the top level
xcwire_drainp drainp 0 cparasitic c=30f
xcwire_drainn drainn 0 cparasitic c=30f
xcwire_tapp tapp 0 cparasitic c=30f
xcwire_tapn tapn 0 cparasitic c=30f

.save v(ant) v(vddpa) i(vsupplypa)

.control
tran 10p 150n 0 25p
wrdata core.dat v(ant) v(vddpa) i(vsupplypa)
.endc
.end
