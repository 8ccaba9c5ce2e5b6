The held bias is the product of three factors, so its mismatch splits by sample. A copy of the cal bench with a 0 V probe between vi_conv and the integrator measures, in one run, the sixteen phi1 widths, the mean converter current during COUNT and the held bias. The table gives the sigma over 20 fixed-seed samples at tt, 1.2 V, 27 C (schematic, ``signoff sim --samples 20``, scratch bench not kept), before and after the clock buffer of the ring was resized.

==========================================  ===================  ===================
Figure                                      Small clock buffer   Long, wide buffer
==========================================  ===================  ===================
sum of the phi1 widths (t1)                 0.87 %               0.63 %
converter current during COUNT (Iref)       0.65 %               0.65 %
held bias over 16 Iref t1 / Ch              0.06 %               0.04 %
correlation of t1 with Iref                 0.24                 0.13
held bias                                   1.16 % (3.57 mV)     0.93 % (2.86 mV)
==========================================  ===================  ===================

The integrator adds almost nothing. The ring's share was traced with the kit's per-device mismatch switch (mm_ok) in ring_osc and noc_gen alone, 20 samples each (scratch decks of the ring map, not kept). The charge time's sigma was 0.68 % with every device drawing, 0.70 % with only the pull-downs, 0.25 % with only the resistors, 0.64 % with only the clock buffer and the enable delay, and under 0.1 % for noc_gen, the enable switches or the capacitors. Twenty samples fix a sigma only to about 16 %, so these shares do not add exactly. The buffer reads the fourth stage's node xb, which falls as slowly as the third node rises, so the trip mismatch of its first inverter (1 um / 0.13 um and 0.5 um / 0.13 um) moved the clock's falling edge. It is now 16 um / 1 um and 2 um / 1 um, with the same trip point within 0.2 % of t1 at tt, and the ring's sigma fell to 0.49 % in the same 20 samples.

The converter's 0.65 % comes from the opamp's offset (0.27 mV, scripts/converter_mismatch.py), Rv, the tap divider and the mirror's 6 um squares, each a separate instance.
