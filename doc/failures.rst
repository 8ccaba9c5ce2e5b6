Design failures
===============

Each entry is a failure met while designing, with its cause and its fix. Figures are schematic unless a note says extracted. Those of the whole circuit come from the tx bench run by ``signoff sim``, and the others from block decks run while designing, which are not kept.

Sequencer held the sixteenth pulse short
----------------------------------------

The first sequencer moved to HOLD on the rising edge that began the sixteenth phi1 pulse, so hold asserted while that pulse was still charging Ch. The count had been taken on the edge that starts a pulse. The fix moves to HOLD on the rising edge after the sixteenth pulse has ended, and charge_en falls on the falling edge that ends it. The release-to-DONE time is then 22 ring periods, as planned.

Co-simulated vectors ran in reverse
-----------------------------------

d_cosim with Icarus maps the first node of a vector to the most significant bit of a descending Verilog range, so the sequencer first saw its clock on cal_rst_n. The co-simulation wrapper declares ascending ranges, which puts the first node on bit 0.

Output pair far too strong
--------------------------

The first pair (20 um wide, 0.2 pF gate coupling) gave -8 dBm at a bias of 0.2 V with the drain driven to 0 V. The driver swings nearly rail to rail and the pair gate is only 10 fF to 20 fF, so the coupling capacitor hardly divided the swing. The pair was cut to 6 um and the coupling capacitor to 25 fF, which puts -12 dBm at a bias of 0.295 V at tt.

No room for C2 at the tap
-------------------------

With the balun at 1 kohm, C1 alone makes most of the 14 times step, so C2 and the trap capacitors share about 0.7 pF at each tap. Large traps drove C2 below zero. A 400 nH tank, a 0.4 pF third-harmonic trap and 0.6 pF on each side of the common-mode trap fit.

Small common-mode trap raised h2
--------------------------------

With 0.2 pF trap capacitors and the capacitor corner at +10 %, a parallel resonance near 807 MHz gave h2 of -18 dBc, worse than no trap. The trap capacitors were raised to 0.6 pF each.

Wrong sign in the loop-break arithmetic
---------------------------------------

The first current-injection term of the driver loop bench had the wrong sign. The double-injection formula was checked on a loop of known gain before it went into the bench.

Reference over its power budget
-------------------------------

The first converter (mirror ratio 3, 2.5 uA reference branch, 5.8 uA in the opamp) drew 19 uW at tt and about 25 uW at ff. The ratio went to 4 and the opamp bias resistor from 1200 um to 1600 um, which gives 16.6 uW at tt. ff still drew 21.7 uW against the 20 uW budget of the plan. Rv was later cut to raise Iref (next entry), which adds about 1.7 uA more, so the budget is missed further at ff. The converter draws current only during calibration, so the transmitting supply power does not see it.

Calibrated bias short of the operating point
--------------------------------------------

With Iref at 7.5 uA the whole circuit held 0.249 V at tt, while the output pair needs 0.294 V for -12 dBm. Rv was cut from 108 kohm to 91 kohm (Iref 8.9 uA), which holds 0.294 V and gives -12.00 dBm at tt. Iref was chosen over a slower ring to keep the ring period in the middle of its window.

Sequencer saw two edges per clock edge
--------------------------------------

The first whole-circuit run counted 8 phi1 pulses and reached DONE after half the planned time. The adc_bridge passes an unknown while an input lies between its thresholds, and Verilog takes 0 to x and x to 1 as two rising edges. The co-simulation wrapper now takes an input as high only when it is a known 1.

A charge pulse during the supply ramp
-------------------------------------

The second whole-circuit run counted 17 pulses, one of them at 0.08 us while the supply was still ramping. The RTL's flops clear on the falling edge of cal_rst_n, but the pin is low from time zero, so nothing cleared them until the first ring edge, and charge_en came out of the bridge undefined. The silicon's reset is level-sensitive, so the wrapper's copy of cal_rst_n starts high and follows the pin 1 ns into the run, which resets the sequencer before the ring starts.

Non-overlap gap too short
-------------------------

With 0.13 um delay inverters in noc_gen the gap was 0.17 ns at tt and 0.11 ns at ff, -20 C, below the 0.3 ns minimum. The feedback inverters were lengthened to 0.7 um, which gives 0.41 ns to 0.87 ns.

Hold switch starved at ss, 85 C
-------------------------------

At 0.5 um the hold switch, with Vgs near 0.68 V and 0.4 V of source bias, barely carried 7.5 uA. The far side rose 0.5 V above vhold and the mirror output reached 0.88 V at a 1.08 V supply. The switch was widened to 1 um (57 mV of drop, 18 pA of leakage at ff, 85 C) and the steering gates to 2 um and 1 um.

Dump level below the charge node
--------------------------------

With a 26 kohm dump resistor the dump node sat at 0.19 V, below the charge node late in COUNT at ss, so the mirror output stepped at every phi2. The resistor went to 39 kohm (0.29 V at tt).

Ring map failed to converge at ss, 1.32 V, -20 C
------------------------------------------------

The operating point stopped with 'timestep too small' after gmin and source stepping. The ring-map decks now ramp the supply from 0 V, as the benches do.

Balun detuned the two drains
----------------------------

A network held flat over the capacitor corner in a linear model, with the pair as ideal current sources, put 0.88 V on one drain and 0.41 V on the other at typical in transient, because only the summed transimpedance was held and the balun's arms lay far apart. The network was tuned again in transient with the pair, driver and wire loads in place, the drain balance held within 8 %, and both traps moved to the drains.

Bias resistor loaded the driver
-------------------------------

With a 200 fF gate coupling capacitor the 30 kohm bias resistor sat almost across the driver output, and with the driver's 31 kohm feedback resistor it tied the gate swing to the rppd corner (-0.26 dB at bcs, +0.20 dB at wcs at a fixed bias). The bias resistor went to 90 kohm and the feedback resistor to 62 kohm, which leaves -0.09 dB and +0.07 dB.

Extraction hung on a metal2 gap
-------------------------------

With 1 um pair fingers the layout script put the cascode drain via pads 0.03 um from the midpoint bus. Magic's metal2 sidewall model then gave an infinite capacitance, and ext2spice never finished writing it. The via rows are now placed from the pair's own stripe ends, the cascode drains leave below the pair, and the script stops when metal2 spacing cannot be kept.

Gate coupling capacitor's bottom plate on the gate
--------------------------------------------------

The first layout of the new output stage put the bottom plate of the 200 fF coupling capacitor on the pair gate, which added about 3 fF to vss there and cost 0.43 dB of output power at tt after extraction (core bench at 0.295 V). The capacitor was turned round, so the bottom plate sits on the driver output.

Opamp sized for matching went unstable
--------------------------------------

With the matched input pair (64 um x 4 um) and loads, keeping the output stage as two copies of the load and a 15 kohm nulling resistor gave phase margins of -3 to 16 degrees, because the large output gates pulled the output pole down and the zero stayed in the right half-plane. Short 0.5 um x 6 um output devices and a 215 kohm nulling resistor give 67 to 82 degrees.

Mirror of 8 um squares slowed start-up
--------------------------------------

The follower's 2.25 uA had to charge five 64 um2 gates, so Iref took about 1.05 us to settle at ss and 85 C. The mirror uses 6 um squares, about 0.3 % a unit.

Slow corner at high supply read low with the first law
------------------------------------------------------

At ss, 1.32 V, -20 C with wcs passives the first law held 0.269 V and gave -14.46 dBm, because the plain ring's supply gain over-corrected. The revised law carries the supply term apart.

Narrow ring devices stopped at the slow corner
----------------------------------------------

A ring of 0.5 um x 0.5 um pull-downs did not oscillate at ss, 1.08 V, -20 C, because its trip point came too close to the supply. The pull-downs are 4 um x 1 um at about 10 uA/um.

Ring mismatch from short channels
---------------------------------

Ring pull-downs of 1 um x 0.13 um gave a 2.4 % sigma on the charge time in 10 samples at tt, almost all from the NMOS. Longer, wider devices (4 um x 1 um) and 1 um wide resistors bring it near 1 %.

Coarse steps during the count moved the held bias
-------------------------------------------------

A 71 ns maximum step during the count moved the held bias by 0.22 mV, since the summed phi1 time grew by 0.08 %. The tx bench then kept 25 ps through the count and the carrier. It now steps the count at up to 400 ps (see below).

A resume after the end reran the whole transient
------------------------------------------------

In ngspice a resume after the transient has ended starts it again, and a stop set for a time already passed is ignored. Each resume in the tx bench first checks the last time point.

Converter tap too small for the locked corners
----------------------------------------------

With the tap at 0.13 of vddpa less the diode, the cal map (schematic) held the slow corner about 43 mV below its need (-1.3 dB) and the fast corner up to 49 mV above (+1.7 dB), a locked spread near 3 dB, because the ring's process gain is smaller than the pair's. The tap went to 0.16 and then 0.17, which brought the locked spread to 1.14 dB on the extracted core and left the crossing at ss, 1.32 V, -20 C low.

Droop read as a unit slip
-------------------------

With the new held level the droop at ff, 85 C fell to 0.094 mV over 100 us, which signoff takes for a figure missing its unit prefix. The slope of the held voltage in hold.dat gave the same 0.094 mV, so the figure is listed in the hold bench's as_printed.

Clock buffer mismatch on a slow edge
------------------------------------

The held bias's mismatch sigma was 4.09 mV in the sign-off run at commit 0f3d509 against a 3.6 mV target, while the ring and converter block runs explained only 2.7 mV. The first inverter of the ring's clock buffer (1 um / 0.13 um over 0.5 um / 0.13 um) reads a node that falls as slowly as the ring's own stages rise, so its trip mismatch moved the end of every charge phase. A 16 um / 1 um over 2 um / 1 um inverter keeps the same trip point and brought the held-bias sigma from 3.57 mV to 2.86 mV over 20 samples of the calibration alone. The ten samples of the sign-off run at commit 234e490 give 3.66 mV.

Clock constraint longer than the ring's low phase
-------------------------------------------------

The first SDC of the sequencer's flow set a 20 ns clock high for 15 ns, taking the ring's high phase as three quarters of its period. The ring's phases are closer to equal (22.0 ns high and 23.2 ns low at ff, 1.32 V, -20 C on the ring_osc schematic, a scratch ngspice run), so a high phase of 15 ns could have been longer than the ring's at its fastest. The clock is now 16 ns, high for 10 ns and low for 6 ns, which is shorter than a 24 ns ring in both phases for any high share from 42 % to 75 %.

Flow dropped the clock's waveform after global routing
------------------------------------------------------

The stock flow redefines the clock after global routing to write a reference SDC, and leaves it without its waveform. Detailed routing and the final report then timed the falling-edge paths against half the period, and the flow's own final report gave 5 ns more setup slack than OpenSTA with the SDC. flow/post_grt.tcl sources the SDC again at that point, and the slack figures are taken from OpenSTA with the SDC.

Testbench hung on a clock that never started
--------------------------------------------

The testbench was tried on edited copies of the RTL. In one whose state register had lost its asynchronous reset, ring_en stayed unknown, the model's ring never started, and the testbench waited for a clock edge for ever without printing a count. Every wait in the testbench now has a 5 us time-out that counts as a failure.

Model's ring measured in its first periods
------------------------------------------

The first periods after ring_en rises are shorter than the steady ones (at tt the second high phase is 31.24 ns against 31.92 ns), because the stages start from vddpa. Fitted to them, the model's charge time was 0.6 ns short and its held bias 5 mV low. The ring deck of the model bench measures the fifth period.

Core deck read before the drivers settled
-----------------------------------------

Started from a supply ramp, the self-biased drivers of pa_core had not settled within the 150 ns of a core run, so the model's output stage read away from the tx bench. The core deck starts from its operating point, which lands within 0.03 dB of the tx bench at the same held bias.

Drain wire loads that ignored the capacitor corner
--------------------------------------------------

The model bench's core deck first loaded the drains with plain 30 fF capacitors, while the top level uses the kit's parasitic capacitor, which moves with the cap corner. At ss the output read 0.12 dB off. The deck now uses the same parasitic capacitor as the top level.

Charge path out of headroom at ss, 1.08 V, -20 C
------------------------------------------------

At the slow corner the held bias (0.44 V) comes within about 30 mV of the level where the phi1 switch and the mirror run out of headroom, and the last pulses lose up to 9 % of their charge. A model law linear in the charge time left its held bias 5 mV low there. The integrator law in the model now carries a headroom limit taken from a DC sweep of the charge path. The circuit keeps this thin margin.

Model's ring unloaded by the integrator
---------------------------------------

An unloaded noc_gen gave phi1 pulses 0.13 ns longer than in the whole circuit. The model bench's ring deck carries the integrator's switches, the sequencer's input buffer and the wire loads.

Temperature lost on reset in ngspice
------------------------------------

An ``option temp`` set before ``reset`` in an ngspice control block is lost, because reset reads .temp again. The model bench's decks set the temperature after each reset.

Driver feedback resistor that slowed the self-bias
--------------------------------------------------

A 104 kohm feedback resistor in pa_driver gained about 2 mV of needed bias at ss, but the drivers' self-bias was still settling through the core bench's 110 ns to 150 ns window, and core_pout at ss read -27.47 dBm on the extracted core, below its -27 dBm floor (the schematic gave -25.93 dBm against -21.29 dBm with 62 kohm). The resistor stays at 62 kohm. The needed-bias map made with 104 kohm was run again on the drivers as built.

Via on the enable NMOS drain
----------------------------

The 0.3 um wide enable NMOS of pa_driver has one small drain contact, and a via placed on it broke the Metal1 minimum area and the Via1 enclosure rules in each half of pa_core. A short Metal1 extension below the contact now carries the via.

Standby bench with two calibrations
-----------------------------------

The first standby bench ran a calibration, 2 ms of standby, the wake and a second calibration, and took 5.4 CPU minutes a corner point, because the co-simulated sequencer keeps the time steps short while the ring runs. The standby bench now ends 0.2 us after the release that follows the wake, and the calibrate, standby, wake and calibrate cycle runs in the hold bench at ff alone.

Count on truncation error alone
-------------------------------

With the count left to truncation error at trtol 1 the summed phi1 time grew 0.12 % and the held bias rose 0.36 mV, and at trtol 7 it grew 0.47 % (+1.36 mV, +0.043 dB). The count keeps trtol 1 with steps of at most 400 ps, which leaves 0.02 mV to 0.1 mV.

Harmonics and coarse carrier steps
----------------------------------

With the carrier at trtol 7 up to the window, h3 moved 2.1 dB and h2 0.45 dB, and with trtol 30 up to the window h2 moved 0.7 dB and the stress 5 mV. The tx bench runs trtol 30 only through the carrier's first 90 ns, then 7, and 1 from 20 ns before the window.

Ring held at its balance point by long steps
--------------------------------------------

At trtol 100 through the power-up the ring stayed at its balance point at ff, because gear damps the ring's growth over long steps, and cal_done never rose (the post step failed). The power-up runs at trtol 30.

Long step across the carrier's start
------------------------------------

Without a stop at 3.38 us a long step of the held-bias phase crossed 3.4 us, and vhold_v read 0.125 mV high. The held-bias phase stops at 3.38 us.

trtol given as a fraction
-------------------------

ngspice takes xtrtol as an integer, so 0.5 became 0 and the run made no progress. Only whole values are used.

Slow converter start with the replica
-------------------------------------

The whole-grid law first fed its replica from four more mirror units, which put nine 6 um / 6 um units on the mirror's gate, and the larger Rv cut the current that slews it. The first charge pulses carried 12 % to 70 % of their charge when COUNT began 0.36 us after vi_en. The replica is fed from one mirror unit.

Bootstrap overstress
--------------------

In the first bootstrap cell the boost node fell to -0.70 V at a second reset and the far node to -0.40 V on entering HOLD, which put 2.02 V across MP8 and MP9 and 1.72 V across MP4. MP8 is now 2 um / 0.13 um and 80 fF hold the far node.

Law calculator that read the opamp's resistors
----------------------------------------------

scripts/law_map.py parsed the opamp's R1 and R2 as the converter's, because the netlist holds both subcircuits, and reported b = 0.37. It now reads the vi_conv subcircuit alone.

Law calculator above the whole circuit
--------------------------------------

The first fit of the law predicted held biases 0.6 % to 1.5 % above the whole circuit's, because the calculator leaves out the iin node's exchange and the far node's 80 fF. The constants were refitted with the measured ratio, and the cal map of the whole circuit confirms it.

Converter reference no longer vbg/3
-----------------------------------

With the replica summed into the reference, the voltage at the top of Rv is 0.27 V to 0.32 V over the corners, and the vi_rv row, which held it at vbg/3 within 2 %, failed by design. The vi_loop bench now prints the loop's error against the summed reference, and vi_rv holds that within the same 4 mV.

Model converter with a fixed reference
--------------------------------------

After the whole-grid law the model's converter law, with a fixed mean reference, missed the current by 1.23 % at tt, because the reference now follows the replica (about -0.19 mV/K). The model carries the reference as a linear law of supply and temperature, fitted from the converter deck's regulated node.

Charge-path headroom from a DC sweep
------------------------------------

With the bootstrapped hold switch, the model bench's DC sweep of the charge path put the headroom limit at 0.45 V (tt, 1.08 V, -20 C), because the switch's gate sits at no defined level in DC. A transient ramp of the held voltage after a reset puts it at 0.97 V, and the bench takes it from there.

Headroom that shrinks with the time since the reset
---------------------------------------------------

With a 4 us ramp the headroom limit at ff, 1.08 V, 85 C fell to 0.86 V (0.92 V after 2 us, 0.97 V at 27 C), and the fit missed a point by 31 mV. The bootstrapped gate most likely leaks back when hot, which was not probed directly. The ramp lasts 2 us, about the slowest count.

Core deck window behind the tx bench
------------------------------------

The tx bench's window moved to 160 ns after the carrier's start while the model bench's core deck still read it at 100 ns. The deck now takes the delay from the tx post step, and a test pins it.

Stop on a vector that was not saved
-----------------------------------

The standby bench's first phase stopped on v(xdut.charge_en), which its .save line left out, so ngspice reported no such node at every step and the run gave no figure. The deck now saves charge_en.

Ten drivers drawn as one
------------------------

The first pa_core_hi drew the ten pa_driver cells of a side as one set of devices with ten times the fingers. LVS refused it, because each pa_driver has its own rail and off nodes, so only M1 and R1 are truly in parallel. Every driver is now drawn with its own devices, well, rail and off bus, repeated outward from Cc.

Feedback resistors drawn at a tenth of the length
-------------------------------------------------

The ten parallel R1 of a side were first drawn as one 0.5 um resistor of 12 um. LVS merges the parallel resistors of the schematic into one of W = 5 um and L = 120 um and compares that size. R1 is now one resistor of 5 um width and 120 um length in three segments.

Tap switch tie across the driver resistor
-----------------------------------------

The p tap that ties the tap switches' sources ran its pSD out to the ring across R1, which split each resistor in two (eight rppd against four) and broke the salicide block spacing. The pSD now stops beside the switch, and metal1 alone crosses the resistor.

C2 ground on the far end of R1
------------------------------

In pa_core_hi the metal1 line that took the bottom plate of C2 to the ring crossed the far terminal of R1 and shorted inp to vss. The bottom plate of C2 now drops to the switches' tie line next to C2.

Tap switch on the Cin array
---------------------------

The tap switch was centred between C2 and the top of the first row of Cin, which with two rows of Cin put it on the second row, and LVS found the taps on the substrate. The switch is now placed between C2 and the top of the whole array.

Output row of the high range too far from a tie
-----------------------------------------------

The pair and cascodes of pa_core_hi lay more than 20 um from any p tap (LU.b). The metal1 line that takes the driver nmos sources to vss is now a p tap from the bias resistors to the last driver, in both cores.

Standby count with long steps
-----------------------------

With the standby bench's count moved to trtol 30 and to the long steps of the standby, ngspice stopped with a timestep too small at 1.32 us, where the count starts (tt), and the later resumes added no time point, so the post step found no calibration. The cause was not probed beyond the step limit. The calibration and the wake now run at trtol 100 with steps of at most 2 ns, and only the standby itself takes long steps.

Hold bench's first calibration on coarse power-up steps
-------------------------------------------------------

With the hold bench's power-up at trtol 30 and long steps, the first held bias at ff rose by 0.034 mV while the second and third moved by 0.003 mV, so recal_diff_mv and cycle_diff_mv fell by 0.037 mV and 0.032 mV. Slow nodes are most likely still moving after the power-up when the first count starts, and the coarse steps shifted their path (not probed node by node). The power-up and the first count then kept the fine steps, and only the stretches before the later calibrations ran coarse. That run took 887 CPU s at ff and timed out under load, so the power-up now runs at trtol 30 with steps of up to 2 ns and all three counts alike at trtol 3. Against the fine steps this took 0.64 of the CPU (hand runs of the clean-clone decks at commit 33d545c, extracted core) and moved the first held bias by 0.2 mV, recal_diff_mv from 0.733 mV to 0.682 mV and cycle_diff_mv from 0.619 mV to 0.556 mV, step error well inside their rows of 5 mV and 2 mV.


High-range balun scaled like the tank
-------------------------------------

The first pa_network_hi took every element of pa_network at a tenth of its impedance, with the balun's arms at 1/sqrt(10) because the antenna stays at 50 ohm. The lattice's resistance at its taps scales with the square of the arm reactance but its off-centre reactance only with the reactance, so this balun is sqrt(10) broader than the low range's and cannot be staggered against the tank. Centred 6 % above the carrier as in pa_network, it detuned the tank, put 0.37 V on the taps and ran the high range 1.2 dB hotter than ten times the low range. The balun is now centred on the carrier and the tank retuned without the drain capacitor. The high range still loses about 0.5 dB against the low range at each capacitor corner, where pa_network is flat (core bench at tt with bcs and wcs capacitors, scratch decks).

Unbalanced lattice that matched the drain impedance
---------------------------------------------------

A search over the lattice's series and shunt arms, C1, C2 and a drain capacitor matched ten times the high range's drain impedance to the low range's within 4 % at the three capacitor corners. It did so with a tap-side shunt capacitor of 0.38 pF against 2.7 pF in the series arm, which raised the taps to 0.49 V. The active core's off tap switches then took 45 uW and h2 rose to -28 dBc at tt. The lattice stays balanced.

Idle high-range balun loads the low range
-----------------------------------------

With its taps shorted, the idle high-range balun presents its two 124 ohm arms in parallel at ant, resonant at the carrier, with the inductor's series resistance and both tap switches' on-resistance in series. At tt and the needed bias it takes 3.8 uW of the low range's 56 uW, and the low range lost 0.4 dB and 3 points of efficiency at a fixed bias of 0.295 V against the core bench before the change. C2 moves the power by only 0.01 dB/fF. The low pair was widened from 2 um to 2.1 um and its coupling capacitor from 11.5 um to 11.9 um, which brings the core bench to -12.71 dBm at tt against -12.67 dBm before; the efficiency stays 2 points lower. Even with ideal switches the inductor alone would take 1.3 %.

Off tap switches at a fixed bias on the fast corner
---------------------------------------------------

At ff, 1.32 V, 85 C and the core bench's fixed 0.295 V, the low range's taps reach -0.44 V, so the two 12 um tap switches of the active low core conduct 22 uW of a 91 uW output. The core bench reads 0.86 dB and 7.5 points of efficiency below its figure before the change there. At the needed bias (0.194 V) the taps reach 0.36 V and the same switches take 5.4 uW (9 %).

Longer tap switches leak more
-----------------------------

A tap switch of 0.2 um to 0.5 um length, at the same width and with the tap swinging 0.34 V below vss at ff, 85 C, conducted 2.5 to 3 times the power of one at 0.13 um, while its on-resistance rose with the length. The switches stay at 0.13 um.

Idle low pair rings in the high range
-------------------------------------

In the high range the idle low core's taps carry 40 mV of ripple from the current in the idle balun's arms through the 12 um switches, and the idle drains, whose tank still resonates near the carrier, swing 0.28 V about vddpa. With the cascode gate at vss the upper device then sees 1.60 V from drain to gate at ff, 1.32 V, 85 C, inside the 1.65 V row. The tap switch cannot be widened much because its off capacitance is taken out of the low range's 15 fF C2.

Cascode gate ripple on four capacitor units
-------------------------------------------

Four 30 um units (5.4 pF) held the high core's cascode gate to 14 mV peak to peak at ff, 1.32 V, 85 C, over 1 % of vdd. The ripple comes from the second and fourth harmonics and from the balun's unequal loading of the two drains. Six units (8.1 pF) hold it to about 5 mV. This was the only change to the first cut's device list.

Operating point lost in a scratch capacitance deck
--------------------------------------------------

An AC run at 1 MHz into vbias of the earlier pa_core failed to converge at its operating point and fell back to a transient one with the drivers off, which gave 39 fF against 439 fF. The capacitance on vbias was taken from a 10 mV charge step after a supply ramp instead, which agrees with the AC run within 1.3 % where the AC operating point converges.

Gate current of the high pair on the hold node
----------------------------------------------

With the carrier off at ff, 1.32 V, 85 C and 0.19 V on vbias, the two 16 um lower devices of the active high pair draw 61 pA through their bias resistors, against the 20 pA aimed for both cores together (the low range draws 6.7 pA). The current is gate-drain tunnelling with the cascode midpoints at 1.04 V, so it scales with the pair's width. It adds 0.6 mV of droop over 100 us on the 10.45 pF hold node. The pair stays at L = 0.13 um.

High range's needed bias off at the locked corners
--------------------------------------------------

The high range's needed bias for -2 dBm follows the low range's for -12 dBm within 3 mV of its typical offset (-2.7 mV) over the process corners at 1.2 V and 27 C, over 1.08 V to 1.32 V and over -20 C to 85 C. At the locked corners it needs 14.7 mV more at ss, 1.08 V, -20 C with wcs passives and 23.1 mV more at ff, 1.32 V, 85 C with bcs passives (scripts/needed_bias.py with --range lo and --range hi, schematic). The broad high-range balun (first note of the high range) leaves the high range about 0.5 dB down at either capacitor corner, where the staggered pa_network holds the low range flat, and the high range's off tap switches add to it at ff. A drain capacitor of 120 fF with 64 nH, in place of none with 68.5 nH, moved the error from ss to ff (5 mV and 27 mV) without shrinking it.

Tap switch fingers off the drawing grid
---------------------------------------

The high range's 75 um tap switch in eight fingers asks for fingers of 9.375 um, which lie off Magic's 5 nm grid. The generator draws 9.38 um, so each switch is 75.04 um wide in the layout and in the extracted netlist. The 0.05 % is inside the 1 % that LVS allows, and the layout keeps the schematic's eight fingers. Six or ten fingers would put the switch on the grid exactly.

Tap gate fault out of step with the schematic
---------------------------------------------

After the high range was resized, the schematic hunk of the tap gate fault still carried the 100 um, 34-finger switch in its context, and patch applied it only with fuzz 2 and 126 lines away. Both planted layout faults had also drifted by a few lines. The hunks were rebuilt from the present schematic and scripts, so every hunk applies without offset or fuzz.

Ten drivers a side slowed every whole-circuit run
-------------------------------------------------

The first pa_core_hi drove each side with ten pa_driver cells, 140 more transistors in every deck that holds the top level, since the idle core is always there. A low-range tx run at tt took 220 s of CPU against 129 s with one driver a side (same deck and load, schematic), and the extracted core held 304 transistor fingers. pa_driver_hi, pa_driver ten times as wide in wide fingers, now drives each side. At a fixed 0.295 V bias (core_hi bench, schematic) the output moved from -2.68 dBm to -2.38 dBm at tt and stayed at -0.48 dBm at ff, and a core_hi run took 32 s against 78 s. The extracted core holds 144 fingers.

High-range pair in wide fingers
-------------------------------

Drawing the high range's pair and cascodes in 4 um and 8 um fingers, in place of the low range's 1 um and 3 um, raised the output by 0.37 dB at ff (core_hi bench at a fixed bias, schematic), since the kit's models move with the finger's width and its distance to the isolation. The pair keeps the low range's finger widths, so that its corners follow the low range's.

Model bench of the high range past its time-out
-----------------------------------------------

The first model bench of the high range ran its 24 core points in one deck, each with pa_core_hi selected and pa_core idle on the antenna. A point took about 130 s of CPU, most of it in pa_core_hi's devices, so the core deck alone would have run for about 55 minutes against the bench's 30. A smaller step limit saved nothing, since the step was already set by the truncation error. The core points now run one deck each on two workers beside the calibration's decks, and the high range's at reltol 1e-3, which moved the output at tt and 0.3 V by 0.003 dB and cut a point to 82 s.

Low range's model off by the idle high range
--------------------------------------------

To save time, the low range's core deck was first run without the idle high range, which costs 82 s a point against 11 s. The model then missed the tx bench by 0.28 dB at tt and 0.94 dB at ff, past the model_agree row's 0.5 dB (make sweep on commit 3a73cb4, extracted cores at the sizes of commit 3768cb3, where the held bias had fallen to 0.22 V at tt and 0.15 V at ff). The idle range's network at ant took 0.25 dB off the output at tt and 0.22 V. The low range's core deck now carries the idle high range as the tx bench does.

Ring held still at reltol 1e-3
------------------------------

With the tx and tx_hi decks at reltol 1e-3 and the power-up on its long steps, the ring never started at ss, 85 C and at ff, 1.08 V, 85 C, so no charge pulse came and cal_done stayed low (clean-clone run at commit 5638362, extracted cores). Gear damps the ring's growth over long steps, as trtol 100 had done at ff before. The power-up now keeps steps of up to 400 ps, and the rest of the run keeps its stepping at reltol 1e-3.

Model and hold benches timed out beside the other configurations
----------------------------------------------------------------

In the clean-clone run at commit 5638362 the three long configurations ran at once, with scratch runs beside them, and the load reached about 27 on 8 cores. The low range's model bench passed its 30 minute limit at every corner and the hold bench its 20 minute limit at ff, so model_agree, model_pout, droop, recal and standby_cycle gave no figure. Single runs afterwards took 19 minutes (model, 50.5 CPU minutes) and 16 minutes (hold, 887 CPU s) on a lighter load. The limits are now 60 minutes for the model benches, 40 for hold and 30 for tx, and no row or step was changed for it. In the clean-clone run at commit 33d545c, with no scratch runs beside it and a load of about 20, the model benches finished within their 60 minutes, but the hold bench at ff still reached its 40 minutes during its third calibration, so droop, recal and standby_cycle again gave no figure. Each configuration had taken every core, and each model run three ngspice processes beside it. make test now runs crossings alone and then high_range beside regcpa on half the cores each, a model run holds two ngspice processes, and the hold deck and the model's core points step more cheaply (Hold bench's first calibration on coarse power-up steps above, and Real-number model, Model bench).


CI printed no CPU time
----------------------

``.ci/run`` piped bash's ``times`` into awk, so ``times`` ran in the pipe's subshell, which had waited for no process, and the clean-clone run at commit 57851af printed 0.0 CPU minutes. ``times`` now writes to a file from the script's own shell, and awk reads the file.
