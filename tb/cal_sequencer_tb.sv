`timescale 1ns / 1ps

module cal_sequencer_tb;

  localparam int SYNC_EDGES = 2;
  localparam int RESET_PERIODS = 2;
  localparam int PULSES = 16;
  localparam int MAX_PERIODS = 22;

  // rising edges after the release at which each state begins
  localparam int COUNT_EDGE = SYNC_EDGES + RESET_PERIODS;
  localparam int HOLD_EDGE = COUNT_EDGE + PULSES + 1;
  localparam int DONE_EDGE = HOLD_EDGE + 1;

  localparam realtime RESET_TIME = 1000;
  localparam realtime STOPPED_TIME = 1000;
  localparam realtime TIMEOUT = 5000;
  localparam realtime SETTLE = 0.1;
  localparam realtime STOP_TIME = 200;
  localparam realtime STANDBY_TIME = 3000;
  localparam int SHOWN = 20;

  typedef enum {
    STANDBY,
    RESET,
    COUNT,
    HOLD,
    DONE
  } state_t;

  real vddpa = 1.2;
  real temp_c = 27;
  logic cal_rst_n, tx_en;
  logic clk, ring_en, vi_en, int_rst, charge_en, hold, cal_done;

  regcpa_ring ring (
      .ring_en(ring_en),
      .vddpa  (vddpa),
      .temp_c (temp_c),
      .clk    (clk)
  );

  cal_sequencer sequencer (
      .clk      (clk),
      .cal_rst_n(cal_rst_n),
      .tx_en    (tx_en),
      .ring_en  (ring_en),
      .vi_en    (vi_en),
      .int_rst  (int_rst),
      .charge_en(charge_en),
      .hold     (hold),
      .cal_done (cal_done)
  );

  int failures = 0;
  int calibrations = 0;
  int edges = 0;
  int pulses = 0;
  logic charge_expected = 1'b0;
  realtime release_time = 0, last_rise = 0, last_edge = 0, period = 0, hold_rise = 0, standby_time = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= SHOWN) $display("FAIL at %.2f ns: %s", $realtime, message);
  endtask

  // state table: ring_en, vi_en, int_rst, hold, cal_done
  function automatic logic [4:0] table_row(input state_t state);
    case (state)
      STANDBY: return 5'b00100;
      RESET:   return 5'b11100;
      COUNT:   return 5'b11000;
      HOLD:    return 5'b11010;
      default: return 5'b00011;
    endcase
  endfunction

  function automatic logic released();
    return cal_rst_n === 1'b1 && tx_en === 1'b1;
  endfunction

  function automatic state_t expected_state();
    if (tx_en !== 1'b1) return STANDBY;
    if (cal_rst_n !== 1'b1 || edges < COUNT_EDGE) return RESET;
    if (edges < HOLD_EDGE) return COUNT;
    if (edges < DONE_EDGE) return HOLD;
    return DONE;
  endfunction

  task automatic check(input string when);
    state_t state;
    logic [5:0] expected, actual;
    state = expected_state();
    expected = {table_row(state), charge_expected};
    actual = {ring_en, vi_en, int_rst, hold, cal_done, charge_en};
    if (actual !== expected)
      fail($sformatf("%s in %s: ring_en vi_en int_rst hold cal_done charge_en = %b, expected %b",
                     when, state.name(), actual, expected));
  endtask

  // expected schedule
  always @(posedge clk) begin
    if (last_rise > 0) period = $realtime - last_rise;
    last_rise = $realtime;
    if (released()) begin
      edges++;
      if (charge_en === 1'b1) pulses++;
    end
    #SETTLE check("after a rising edge");
  end

  always @(negedge clk)
    if (released()) begin
      charge_expected = edges >= COUNT_EDGE && edges < COUNT_EDGE + PULSES;
      #SETTLE check("after a falling edge");
    end

  always @(clk) begin
    last_edge = $realtime;
    if (cal_done === 1'b1) fail("clk moved while cal_done was high");
    if (tx_en === 1'b0 && ring_en === 1'b0 && $realtime - standby_time > STOP_TIME) fail("clk moved in standby");
  end

  always @(negedge cal_rst_n or negedge tx_en) begin
    edges = 0;
    pulses = 0;
    charge_expected = 1'b0;
    #SETTLE check("after cal_rst_n or tx_en fell");
  end

  always @(negedge tx_en) standby_time = $realtime;

  // cal_rst_n toggled in standby must leave the ring and the reference off
  always @(cal_rst_n) if (tx_en === 1'b0) #SETTLE check("after cal_rst_n moved in standby");

  always @(posedge cal_rst_n or posedge tx_en) if (released()) release_time = $realtime;

  // charge pulses are whole high phases; a reset may cut one, since int_rst rises with it
  always @(charge_en) if (released() && clk !== 1'b0) fail("charge_en moved while clk was high");

  always @(posedge hold) begin
    hold_rise = $realtime;
    if (charge_en !== 1'b0) fail("hold rose while charge_en was high");
  end

  // outside standby the reference and the ring stop only once the held node is isolated
  always @(negedge vi_en)
    if (tx_en === 1'b1 && (hold !== 1'b1 || hold_rise >= $realtime)) fail("vi_en fell before hold rose");

  always @(negedge ring_en)
    if (tx_en === 1'b1 && (hold !== 1'b1 || hold_rise >= $realtime)) fail("ring_en fell before hold rose");

  always @(posedge cal_done) begin
    calibrations++;
    $display("calibration %0d: %0d charge pulses, DONE %.2f periods of %.2f ns after the release",
             calibrations, pulses, ($realtime - release_time) / period, period);
    if (pulses != PULSES) fail($sformatf("%0d charge pulses, expected %0d", pulses, PULSES));
    if ($realtime - release_time > MAX_PERIODS * period)
      fail($sformatf("DONE more than %0d periods after the release", MAX_PERIODS));
  end

  // a clock that never starts must fail the run, not hang it
  task automatic await_edge(input bit rising);
    fork
      if (rising) @(posedge clk);
      else @(negedge clk);
      #TIMEOUT fail("no clock edge");
    join_any
    disable fork;
  endtask

  task automatic release_reset(input bit high_phase);
    await_edge(high_phase);
    #1 cal_rst_n = 1'b1;
  endtask

  task automatic reset_for(input realtime length);
    cal_rst_n = 1'b0;
    #length;
  endtask

  // standby with the reset high and then held low, toggled once in between, and the wake with it held
  task automatic standby_and_wake(input bit high_phase);
    tx_en = 1'b0;
    #(STANDBY_TIME / 2);
    cal_rst_n = 1'b0;
    #(STANDBY_TIME / 4);
    cal_rst_n = 1'b1;
    #(STANDBY_TIME / 8);
    cal_rst_n = 1'b0;
    #(STANDBY_TIME / 8);
    tx_en = 1'b1;
    #RESET_TIME;
    release_reset(high_phase);
  endtask

  task automatic await_done();
    realtime deadline;
    deadline = $realtime + TIMEOUT;
    while (cal_done !== 1'b1 && $realtime < deadline) #1;
    if (cal_done !== 1'b1) fail("no DONE after the release");
  endtask

  task automatic await_pulses(input int count);
    realtime deadline;
    deadline = $realtime + TIMEOUT;
    while (pulses < count && $realtime < deadline) #1;
    if (pulses < count) fail($sformatf("fewer than %0d charge pulses", count));
  endtask

  // restart from DONE; the check after cal_rst_n fell must see no clock edge
  task automatic restart_stopped(input bit high_phase);
    realtime stopped_edge;
    stopped_edge = last_edge;
    cal_rst_n = 1'b0;
    #SETTLE;
    if (last_edge != stopped_edge) fail("clk moved before RESET was checked");
    #(RESET_TIME - SETTLE);
    release_reset(high_phase);
  endtask

  initial begin
    void'($value$plusargs("vddpa=%f", vddpa));
    void'($value$plusargs("temp=%f", temp_c));

    // power-up: standby, then the wake with the reset held
    tx_en = 1'b0;
    cal_rst_n = 1'b1;
    #STANDBY_TIME;
    tx_en = 1'b1;
    reset_for(RESET_TIME);
    release_reset(1'b0);
    await_done();
    #STOPPED_TIME;

    // from DONE, then a reset in a low phase of COUNT
    restart_stopped(1'b1);
    await_pulses(7);
    await_edge(1'b0);
    #1 reset_for(RESET_TIME);
    release_reset(1'b0);

    // a reset in a high phase of COUNT, cutting a charge pulse
    await_pulses(11);
    await_edge(1'b1);
    #1 reset_for(RESET_TIME);
    release_reset(1'b1);
    await_done();
    #STOPPED_TIME;

    restart_stopped(1'b0);
    await_done();
    #STOPPED_TIME;

    // standby from DONE, and standby that cuts COUNT
    standby_and_wake(1'b0);
    await_pulses(9);
    await_edge(1'b1);
    #1 standby_and_wake(1'b1);
    await_done();
    #STOPPED_TIME;

    if (calibrations != 4) fail($sformatf("%0d calibrations reached DONE, expected 4", calibrations));
    $display("vddpa %.2f V, %.0f C, ring period %.2f ns", vddpa, temp_c, period);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
