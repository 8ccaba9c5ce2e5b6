Design failures
===============

Each entry is a failure met while designing, with its cause and its fix. Figures are from schematic simulations unless an entry says otherwise.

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

The first converter (mirror ratio 3, 2.5 uA reference branch, 5.8 uA in the opamp) drew 19 uW at tt and about 25 uW at ff. The ratio went to 4 and the opamp bias resistor from 1200 um to 1600 um, which gives 16.6 uW at tt. ff still draws 21.7 uW against the 20 uW budget of the plan.
