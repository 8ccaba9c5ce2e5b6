Real-number model
=================

model/regcpa_model.sv is a real-number SystemVerilog model of the calibration and the output stage, one module a block, run in Icarus Verilog 13 (-g2012) around the sequencer's own RTL (rtl/cal_sequencer.sv). It computes the held bias from the ring's charge time and the converter's current, and the output power and drain efficiency from the held bias. Its parameters are fitted at each corner to short runs of the blocks on their transistors, and its output power is held against the whole circuit's tx run at tt, ss and ff. The output stage models either range, the -12 dBm low range (pa_core) or the -2 dBm high range (pa_core_hi), while the calibration is the same for both.

Blocks
------

=====================  ===============================================  ==========================================
Module                 Ports                                            Block
=====================  ===============================================  ==========================================
``regcpa_ring``        ring_en, vddpa, temp_c in; clk out               ring_osc
``regcpa_converter``   vi_en, vddpa, temp_c in; iref_ua out              vi_conv
``regcpa_integrator``  clk, charge_en, int_rst, hold, iref_ua, vddpa,   noc_gen and integrator, with both cores'
                       temp_c in; vhold, t1_ns out                      bias inputs as load
``regcpa_output``      vbias, vddpa, temp_c in; pout_dbm,               pa_core and pa_network, or pa_core_hi and
                       drain_eff_pct out                                pa_network_hi (both extracted)
``regcpa_model``       plusargs                                         the top, with ``cal_sequencer``
=====================  ===============================================  ==========================================

vddpa, temp_c and the analog outputs are ``real``. clk rests high while ring_en is low, as the transistor ring does once its nodes have charged to vddpa. Each calibration follows the operating sequence: tx_en rises after 100 ns of standby with cal_rst_n low, and the reset is released 1 us later. The top runs one calibration at ``+vddpa=V +temp=C`` and prints ``model NAME = VALUE`` lines (held bias, Iref, t1, ring period, charge pulses, output power, efficiency). With ``+sweep_vddpa=first:last:step`` and ``+sweep_temp=first:last:step`` it calibrates at every point and prints one ``point`` line each, and ``+vbias=V`` holds the output stage's bias at V while the calibration still runs. ``+range=lo`` (the default) or ``+range=hi`` chooses the output stage, and the top prints it as ``model range_hi``. Any other value stops the model.

The parameters come from a text file given as ``+params=FILE``, one ``name value`` a line, with ``#`` starting a comment line. Every block reads its own, and a missing, repeated or unparsed parameter stops the model with a fatal error. The output stage reads only its range's parameters, so a file without the high range's still runs the low range.

Laws
----

The ring's node rises through Rd into C and falls through the NMOS pull-down. clk is high for two rises and one fall:

.. math::

   t_r = R_d C \, (1 + \alpha_{RC} \Delta T) \, \ln \frac{v_{ddpa}}{v_{ddpa} - V_{trip}}, \qquad
   V_{trip} = V_{t0} + a_V \Delta V + a_T \Delta T + a_{TT} \Delta T^2

.. math::

   t_f = t_{f0} \, e^{f_V \Delta V + f_{VV} \Delta V^2 + f_T \Delta T + f_{VT} \Delta V \Delta T}, \qquad
   T_{ring} = 3 (t_r + t_f), \qquad t_1 = 2 t_r + t_f - t_{gap}

with ΔV = vddpa - 1.2 V and ΔT = T - 27 C. The non-overlap gap is t_gap = t_g0 exp(g_V ΔV + g_T ΔT). The converter gives

.. math::

   I_{ref} = M \, \frac{V_{ref} - k \, (v_{ddpa} - V_{gs,d})}{R \, (1 + \alpha_R \Delta T)}, \qquad
   V_{ref} = V_{r0} + r_V \Delta V + r_T \Delta T

where V_ref is the regulated node at Rv's top. In the circuit it is vbg/3 + b V_gs,r, with V_gs,r the gate voltage of the replica diodes at the output pair's length, so it carries the corner in its level and falls with temperature (about -0.19 mV/K at tt) and slightly with the supply, since the replica is fed from the output mirror. Vgs,d (the tap diode and its enable switch) is a quadratic in ΔV with ΔT and ΔV ΔT terms, and R is Rv + Rth as the mirror sees it. Each phi1 pulse raises the held bias by

.. math::

   \Delta V_{hold} = \frac{I_{ref} \, (t_1 + t_x) \, \left(1 - e^{(V_{hold} - V_c)/w}\right) - C_{in} V_{hold}}{C_h}

from zero at reset, and hold takes off the hold switch's step. t_x is the charge that the gap and the switches add to each pulse, counted as time. C_in is the charge shared with the current node, which sits at the dump resistor's voltage between pulses. V_c is the held voltage near which the charge path runs out of headroom, and w is fixed at 25 mV. Far from V_c and with C_in small this is the design law, V_hold = 16 I_ref (t_1 + t_x) / C_h.

The hold switch's gate is bootstrapped above the far node in RESET and COUNT, so the switch no longer limits the path, and V_c lies where the output mirror runs out of drain voltage, about 0.1 V below vddpa. The bootstrap capacitor is charged only during the reset, so V_c is taken from a transient (a reset, then the held voltage ramped from 0.2 V to vddpa in 2 us with phi1 on) as the held voltage where the current through the path has fallen to half. A DC sweep of the same path leaves the gate at no defined level, and at tt, 1.08 V, -20 C it put the cliff at 0.45 V (commit 96061d1), where a ramp on the same circuit put it at 0.97 V. At ss, 1.08 V, -20 C, where the held bias peaks at about 0.46 V, V_c is 0.92 V, so the share in the law above stays at 1 at every point of the sweep. The current through the path still falls 0.6 % to 0.7 % from 0.2 V to 0.5 V held at tt, which C_in takes up.

As hold rises, the bootstrapped gate falls from above vdd to vss, and its step on the held bias is 0.3 mV to 1.1 mV over the three corners.

The output stage's antenna amplitude has a soft threshold and a supply limit:

.. math::

   u = G \, s \, \ln\left(1 + e^{(V_{bias} - V_{th})/s}\right), \qquad
   A = \frac{u}{\left(1 + (u / A_{sat})^n\right)^{1/n}}, \qquad
   P_{out} = \frac{A^2}{2 \cdot 50 \, \Omega}

V_th, ln G and A_sat move linearly with supply and temperature about the corner's own point. The drain efficiency is η_k (A / vddpa) exp(η_b (V_bias - 0.3 V) + η_V ΔV + η_T ΔT).

The high range's stage follows the same law with parameters of its own, named out_hi_* in place of out_*. Both cores sit on the held bias, so the calibration's blocks are shared and only the output stage changes with the range.

Parameters
----------

=======================================  ======  ==================================================
Parameters                               Unit    Fitted to
=======================================  ======  ==================================================
ring_rc_ns, ring_rc_tc                   ns, /K  ring deck: rise times at 3 supplies and 3 temperatures
ring_vtrip_v, _dv, _tc, _tc2             V       ring deck, with the above
ring_fall_ns, _dv, _dv2, _tc, _dvtc      ns      ring deck: fall times
noc_gap_ns, _dv, _tc                     ns      ring deck: clk high time less the phi1 width
conv_mirror                                      design value, 4
conv_vref_v, _dv, _tc                    V       converter deck: regulated node at Rv's top
conv_vgs_v, _dv, _dv2, _tc, _dvtc        V       converter deck: drop from vddpa to the tap divider
conv_k, conv_r_kohm, conv_r_tc           kohm    converter deck: output current at 0.2 V
int_vc_v, int_vc_dv, int_vc_tc           V       converter deck: where the current through the charge
                                                 path halves on the ramp, at the corner and its slopes
int_ch_pf, int_extra_ns, int_cin_ff      pF, ns  integrator deck: held bias before every pulse
                                         fF      (int_vc_v too where the runs reach within 100 mV of it)
int_hold_mv                              mV      integrator deck: step as hold rises
int_vc_width_v                           V       fixed, 25 mV
int_ref_vddpa_v, int_ref_temp_c          V, C    the corner's own supply and temperature
out_vth_v, out_soft_v, out_gain,         V       core deck: 8 biases, 0.15 V to 0.5 V, at the corner
out_vsat_v, out_knee
out_vth_dv, _tc, out_gain_dv, _tc,               core deck: 4 biases at the other two supplies and
out_vsat_dv, _tc                                 the other two temperatures
out_eff_k, _bias, _dv, _tc                       core deck: every point
out_ref_vddpa_v, out_ref_temp_c          V, C    the corner's own supply and temperature
out_hi_vth_v to out_hi_eff_tc, and                as the out_* above, from the core deck of the
out_hi_ref_vddpa_v, out_hi_ref_temp_c             high range
=======================================  ======  ==================================================

Model bench
-----------

The ``model`` bench of signoff/regcpa.toml (python/regcpa/model_bench.py) runs at the corner it is given, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, in the low range. The ``model`` bench of signoff/high_range.toml runs the same bench with ``--range hi``. The decks are:

- ring deck: ring_osc with noc_gen, the integrator's switches and the sequencer's input buffer as loads, at 1.08 V, 1.2 V and 1.32 V and -20 C, 27 C and 85 C. The fifth period after the ring starts is measured, because the first four are still settling (at tt the second high phase is 0.7 ns short).
- converter deck: vi_conv into 0.2 V at the same nine points (operating point), and at each a transient of a second vi_conv through the integrator's charge path into a held voltage: 200 ns of reset, then 0.2 V held for 100 ns and ramped to vddpa over 2 us with phi1 on. The ramp lasts about as long as the slowest count (22 periods at ss, 1.9 us), because at 85 C the headroom shrinks with the time since the reset, as the bootstrapped gate leaks. At ff, 1.08 V, 85 C the cliff lay at 0.86 V after a 4 us ramp and at 0.92 V after a 2 us one, against 0.97 V at 27 C for both (commit f1e5d30), and the 4 us ramp left the linear law 31 mV off.
- integrator deck: vi_conv, noc_gen, integrator and both cores (carrier off) with an ideal clock on the sequencer's timeline at the corner's supply and temperature, twice, with clk high for 0.9 and 1.1 times the ring's high time. Both cores hang on the hold node in either range, so both load it here, with range_hi selecting pa_core in the low range and pa_core_hi in the high range while the other stands idle.
- core decks: the range's core and network into 50 ohm from their operating point, one deck a point, with the top level's wire loads as the kit's parasitic capacitors, the carrier from 5 ns and the spectrum over 16 periods from 165 ns. The other range's core and network stand idle on the same antenna, deselected by range_hi as in the top level. Left out, the idle high range raised the low range's output at tt and 0.22 V of bias by 0.25 dB and its efficiency by 1.2 points, which the model then carried into its agreement with the tx bench (scratch runs of the deck at commit 3a73cb4, extracted cores at the sizes of commit 3768cb3). The window's delay after the carrier's start is read from the whole circuit's post step (post.tx or post.tx_hi, 160 ns in both), so both take the output at the same point of the gate bias's settling. Run from a supply ramp instead, the drivers' self-bias has not settled by then. A plain 30 fF capacitor at each drain, which ignores the capacitor corner, moved the output at ss by 0.12 dB.

A run holds at most two ngspice processes, and signoff counts it as one core. The whole circuit's deck starts first, the ring, converter and integrator decks follow one another, and the core points take whichever of the two is free. Every core point runs at reltol 1e-3. The carrier's ring-up runs at the steps that the truncation error allows, and the last 25 ns before the window and the window itself at steps of up to 25 ps, where the step limit and not the truncation error sets the step: 50 ps steps throughout moved the low range's output by 0.05 dB, 100 ps by 0.35 dB, and trtol 30 through a ring-up that ended 15 ns before the window by 0.018 dB. Side by side with points at 25 ps throughout (scratch runs at tt, 1.2 V, 27 C of the decks and extracted netlist of the clean-clone run at commit 33d545c), the low range, whose points ran at the header's reltol of 1e-4 before, moved by +0.002 dB at 0.15 V of bias and -0.001 dB at 0.4 V in 0.56 and 0.51 of the CPU time, and the high range by at most 0.001 dB in 0.71 and 0.81. pa_core_hi's 144 extracted fingers take most of a point's time, idle in the low range or driving in the high range.

It writes the parameter file, with the range's own output parameters (out_* or out_hi_*), and runs one calibration of the model at the corner's vddpa and temperature with ``+range`` set. The whole circuit's deck (benches/tx.sp in the low range and benches/tx_hi.sp in the high range, over spice/regcpa.spice's levels with every cell from the netlist, so its cores are those of the block decks) and its post step need nothing from the block decks, so they run beside them from the start. At tt on the extracted cores (``signoff sim`` of the decks of commit 37fbf41, the other blocks on their schematics, the low range still on three processes) a run took 26.5 CPU minutes in the low range and 30.5 in the high range, against 39.1 and 43.7 in the clean-clone run at commit 33d545c. In the high range the core points took 1,319 s of ngspice time in all, the tx_hi deck 263 s, the ring 119 s, the converter 20 s and the integrator 119 s. The model's figures moved by at most 0.003 dB: model_agree read 0.033 dB and 0.130 dB, and model_pout -12.22 dBm. It prints the model's figures, the transistors' (tx_pout_dbm, tx_vhold_v, tx_drain_eff_pct), pout_error_db (the magnitude of model minus transistors), vhold_error_mv, the wall time of each run and cpu_min, and exits non-zero when a run, a fit or a parse fails.

Agreement
---------

The tables are from the model bench runs that the sweep below reads, named above each table. The CPU time is each run's own on a shared machine. The model_agree rows of both configurations allow 0.5 dB. In the low range:

.. include:: sweep/agreement.rst

In the high range, against the tx_hi deck:

.. include:: sweep/agreement_hi.rst

In the high range the model lies 0.04 dB to 0.11 dB below the tx_hi deck. At tt its held bias is 2.3 mV below that of the deck's second calibration, which lands 3.1 mV above the first one in the low range. The integrator deck starts from its operating point in the range it models, so it does not see the range change.

Sweep
-----

``make sweep`` runs the model bench of both configurations at tt, ss and ff, one run at a time, and keeps one parameter file a corner as model/params/tt.txt, ss.txt and ff.txt. Each holds the low range's run whole (ring, converter, integrator and out_*) and the out_hi_* parameters of the high range's run. It then runs the model alone from 1.08 V to 1.32 V in 10 mV steps and from -20 C to 85 C in 5 C steps at each corner and in each range, calibrated and with the bias frozen at the model's calibrated value at tt, 1.2 V and 27 C. The spread is the highest minus the lowest output power over the points named. In the low range:

.. include:: sweep/spread.rst

Slow silicon reaches the lowest point, -12.64 dBm hot and near 1.1 V, and fast silicon the highest, -11.40 dBm cold at 1.08 V. The plots are from the same runs. The model's parameters at ss were fitted with the ss corner's wcs passives and those at ff with bcs, so the ss points at 1.32 V and the ff points at 1.08 V stand for the crossings of signoff/crossings.toml.

.. image:: sweep/pout_supply.png

.. image:: sweep/pout_temp.png

In the high range:

.. include:: sweep/spread_hi.rst

Slow silicon is lowest in the high range as well, down to -2.98 dBm hot near 1.09 V, and typical silicon highest, -1.67 dBm cold. The high range's calibrated spread of 1.31 dB is 0.07 dB wider than the low range's.

.. image:: sweep/pout_supply_hi.png

.. image:: sweep/pout_temp_hi.png

What the model leaves out
-------------------------

- Mismatch. The model has no random terms.
- The integrator deck runs at the corner's own supply and temperature only. Away from it, C_h, t_x and C_in are held, and V_c moves with the ramp's slopes.
- The output stage's supply and temperature terms rest on four biases at each of four points. In the low range's fits of the runs in the agreement tables they missed those points by up to 0.15 dB at tt, 0.23 dB at ss and 0.05 dB at ff, while the bias law missed its eight points at the corner by up to 0.02 dB at tt, 0.09 dB at ss (at 0.2 V, far below the held bias) and 0.01 dB at ff. In the high range the side points were missed by up to 0.09 dB at tt and ff and 0.20 dB at ss, and the bias law's points by up to 0.02 dB at tt and ff and 0.06 dB at ss.
- The ring's first periods after it starts. The model's clk runs at its steady period from the first edge.
- The converter's start-up and the loop's settling, the carrier's effect on the held bias, droop, harmonics, device stress, and the drivers' supply current.
- Process and passive corners other than the one the parameters were fitted at. A parameter file serves one corner.
