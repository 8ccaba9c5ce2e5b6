Calibration sequencer
=====================

cal_sequencer (rtl/cal_sequencer.sv) runs one calibration each time cal_rst_n is released. It is clocked by the ring oscillator's buffered output and stops that ring when it is done, so it has no clock while the carrier is on. cal_rst_n forces RESET asynchronously, which sets ring_en again, so a sequencer stopped in DONE restarts without a clock edge. The release of cal_rst_n passes a two-stage synchroniser before it takes effect.

tx_en low is standby. It clears the registers as cal_rst_n does and also gates ring_en and vi_en, so the sequencer sits in RESET with the ring and the reference off, int_rst high and hold low, which holds the hold node at vss whatever cal_rst_n does. The operating sequence raises tx_en with cal_rst_n low and releases cal_rst_n once the drivers have woken, so a calibration always runs with the drivers in their transmitting state.

Ports
-----

=========  =========  ==========================================================
Port       Direction  Description
=========  =========  ==========================================================
clk        input      buffered output of the ring oscillator
cal_rst_n  input      starts a calibration, active low, asynchronous
tx_en      input      transmit enable, active high, asynchronous; low is standby
ring_en    output     runs the ring oscillator
vi_en      output     enables the voltage-to-current converter
int_rst    output     resets the integrator's hold capacitor
charge_en  output     lets noc_gen pass phi1 pulses to the integrator
hold       output     opens the hold switch
cal_done   output     high once the bias is held and the ring has stopped
=========  =========  ==========================================================

States
------

=======  =======  =====  =======  =========  ====  ========  ===============================================
State    ring_en  vi_en  int_rst  charge_en  hold  cal_done  Leaves after
=======  =======  =====  =======  =========  ====  ========  ===============================================
standby  0        0      1        0          0     0         tx_en high (to RESET)
RESET    1        1      1        0          0     0         2 periods after the synchronised release
COUNT    1        1      0        1          0     0         exactly 16 phi1 pulses
HOLD     1        1      0        0          1     0         1 period
DONE     0        0      0        0          1     1         cal_rst_n low
=======  =======  =====  =======  =========  ====  ========  ===============================================

Standby is RESET with tx_en low, not a state of its own. tx_en low in any state leads there at once.

The state register is Gray coded, so every step changes one bit and the output decodes do not glitch. charge_en is a register on the falling edge of clk, so it is high from the first falling edge in COUNT to the falling edge that ends the sixteenth high phase. A phi1 pulse (clk high while charge_en is high) is therefore always a whole high phase, and no runt is counted. HOLD begins on the next rising edge, so hold rises after charge_en has fallen and one period before vi_en and ring_en fall.

Counting rising edges of clk from the release of cal_rst_n, the sequence is:

=====  =======================================================
Edge   Event
=====  =======================================================
1, 2   synchroniser takes the release
4      COUNT, charge_en rises at the following falling edge
5-20   the 16 phi1 pulses begin
21     HOLD
22     DONE, the ring stops with clk high
=====  =======================================================

The release falls anywhere in a period, so DONE comes at most 22 periods after it.

Testbench
---------

tb/cal_sequencer_tb.sv runs the RTL in Icarus Verilog (-g2012) with the model's ring (regcpa_ring in model/regcpa_model.sv) as its clock. The ring runs only while ring_en is high and rests with clk high when stopped. The testbench follows the edge sequence above from its own count of clock edges and holds the outputs to the state table 0.1 ns after every edge and after every assertion of cal_rst_n. It also checks that

- exactly 16 phi1 pulses reach each DONE,
- charge_en never moves while clk is high with cal_rst_n released,
- charge_en is low when hold rises, and hold is high before vi_en and ring_en fall,
- DONE comes at most 22 periods after the release, and clk does not move while cal_done is high,
- RESET is reached from DONE before any clock edge,
- with tx_en low the outputs match the standby row whatever cal_rst_n does, and clk stops within 200 ns.

Each run goes through five calibrations. The first starts from power-up and completes. The second starts from DONE with the ring stopped and is reset in a low phase after its seventh pulse. The third is reset in a high phase during its twelfth pulse, which cuts that pulse while int_rst clears the integrator. The fourth completes with a fresh count of 16, and the fifth again starts from DONE without a clock and completes. The sixth starts from a standby entered from DONE, and the seventh from a standby that cuts COUNT after its ninth pulse. Each standby lasts 3 us, with cal_rst_n high for the first half, then low, high again and low, and each wake raises tx_en with cal_rst_n low. The run itself starts in standby. cal_rst_n is held low for 1 us after every wake and for every reset. Every wait has a 5 us time-out that counts as a failure, so a sequencer that never starts its ring still ends the run with a count.

tb/cal_sequencer_reset_tb.sv powers up three copies of the sequencer with every net unknown. One gets cal_rst_n with its clock held unknown and tx_en high, one a 24 ns clock running, and one only tx_en low, with its clock and cal_rst_n left unknown. Every output of both must be 0 or 1 at 1 ns after the assertion. The idle copy is looked at again at the end of the reset, and the clocked one 1 ns after each rising edge through 40 cycles of reset and after each edge through 40 cycles following the release, which takes it to DONE. The clocked copy then goes to standby and is looked at after 40 more cycles, and so is the standby copy.

tb/run.sh compiles both, runs the testbench with the model's parameter files (model/params/tt.txt, ss.txt and ff.txt) at the points below, and runs the reset test. It prints ``failures`` (the sum over the points) and ``reset_unknowns``, and exits non-zero when a compilation or a run fails or a count is missing. It works in $SIGNOFF_DIR under signoff, and in build/logic from ``make logic``.

==========  ==========  ===============
Parameters  vddpa (V)   Temperature (C)
==========  ==========  ===============
tt          1.20        27
ss          1.08        -20, 85
ff          1.32        -20, 85
==========  ==========  ===============

The bench ``logic`` in signoff/regcpa.toml runs tb/run.sh once, and the rows logic_failures and logic_reset hold both counts to zero. The planted fault tests/faults/count_fifteen.patch ends COUNT after fifteen pulses, and must fail logic_failures.

Place and route
---------------

flow/run.sh runs the stock OpenROAD flow scripts of $FLOW_HOME on rtl/cal_sequencer.sv (Yosys with the slang front end) for ihp-sg13g2, with its work folder in $SIGNOFF_DIR under signoff and in build/flow from ``make flow``. flow/config.mk holds the settings:

========================  =====================================  ==============================================
Setting                   Value                                  Reason
========================  =====================================  ==============================================
CORNERS                   slow fast                              repair sees slow setup and fast hold paths
SLOW_LIB_FILES            sg13g2_stdcell_slow_1p08V_125C.lib
FAST_LIB_FILES            sg13g2_stdcell_fast_1p32V_m40C.lib
DIE_AREA, CORE_AREA       120 um square, 60 um core              the power rings need about 30 um
PLACE_DENSITY             0.5
CTS_CLUSTER_SIZE          8                                      Liberty's fanout limit of 8
CTS_BUF_DISTANCE          100 um
MAKE_TRACKS               0.48 um in x, 0.42 um in y, Metal1-5   the platform's tracks miss the cell grid
FASTROUTE_TCL             layer adjustment 0.3
FILL_CELLS                sg13g2_fill_1, sg13g2_fill_2           decap cells break detailed routing
HOLD_SLACK_MARGIN         0.2 ns
POST_GLOBAL_ROUTE_TCL     sources the SDC again                  see below
========================  =====================================  ==============================================

flow/constraint.sdc sets a 16 ns clock, high for 10 ns and low for 6 ns, against a ring whose shortest period is 45 ns (doc/map/ring_map.rst, fast silicon with bcs passives at 1.32 V and -20 C). Both phases would stay shorter than the ring's for any high share from 42 % to 75 % of a period as short as 24 ns. The falling-edge paths through charge_en are thus timed against a low phase no longer than the ring's. Every output is captured at its port by the next rising edge (output delay 0), which is the condition that charge_en settles while clk is low. A 5 % derate applies at both corners (late 1.05, early 0.95), with 0.2 ns of clock uncertainty. The inputs are driven by sg13g2_buf_1 and each output carries 5 fF, as in the co-simulation wrapper. The paths from cal_rst_n and tx_en are false, because their release reaches the state, count and charge_en registers while the synchroniser still holds zero, so only the synchroniser's first stage can go metastable. tx_en also gates ring_en and vi_en, whose loads are not clocked.

The flow redefines the clock after global routing and drops its waveform, so the later stages and the flow's own final report would time the falling-edge paths against half the period. flow/post_grt.tcl sources the SDC again at that point. The flow's make lvs fails as installed and is not used.

flow/run.sh then prints ``route_violations``, the detailed router's rule violations plus its antenna violations, and runs OpenSTA (flow/sta.tcl) on the final database with the flow's RC extraction at each corner of CORNERS. ``setup_slack_ns`` and ``hold_slack_ns`` are the worst over both corners. A missing report, metric or slack fails the run, and so does an infinite slack.

Results
-------

``flow/run.sh`` (``make flow``) on the sequencer with tx_en, at commit 30d57d4, gave:

=======================  ==========  ==========
Figure                   Slow        Fast
=======================  ==========  ==========
route violations         0
setup slack              3.390 ns    4.804 ns
hold slack               0.832 ns    0.212 ns
=======================  ==========  ==========

so route_violations is 0, setup_slack_ns 3.390 and hold_slack_ns 0.212. The worst setup path runs from charge_en, launched on the falling edge, to the count register within the 6 ns low phase. Synthesis gives 47 cells, 10 of them registers, and placement and clock-tree repair add 2 input buffers, 6 output buffers and 22 buffers for hold, in a 120 um by 120 um die.
