`timescale 1ns / 1ps

module cal_sequencer_reset_tb;

  localparam realtime HALF_PERIOD = 12;
  localparam int CYCLES = 40;

  // Every net starts unknown. The idle copy never sees a clock edge, and the standby copy sees only tx_en
  // low, with its clock and reset left unknown.
  logic idle_clk, idle_rst_n, clk, cal_rst_n, tx_en, standby_clk, standby_rst_n, standby_en;
  logic [5:0] idle_outputs, outputs, standby_outputs;
  int unknowns = 0;

  // ports in order: clk, cal_rst_n, tx_en, then the outputs as in the vectors
  cal_sequencer idle (idle_clk, idle_rst_n, 1'b1, idle_outputs[5], idle_outputs[4], idle_outputs[3],
                      idle_outputs[2], idle_outputs[1], idle_outputs[0]);
  cal_sequencer clocked (clk, cal_rst_n, tx_en, outputs[5], outputs[4], outputs[3], outputs[2], outputs[1],
                         outputs[0]);
  cal_sequencer standby (standby_clk, standby_rst_n, standby_en, standby_outputs[5], standby_outputs[4],
                         standby_outputs[3], standby_outputs[2], standby_outputs[1], standby_outputs[0]);

  task automatic look(input string when, input logic [5:0] value);
    int count;
    count = 0;
    foreach (value[index]) if (value[index] === 1'bx || value[index] === 1'bz) count++;
    if (count > 0)
      $display("%0d unknown at %.1f ns, %s: ring_en vi_en int_rst charge_en hold cal_done = %b",
               count, $realtime, when, value);
    unknowns += count;
  endtask

  initial begin
    #(4 * HALF_PERIOD);
    forever #HALF_PERIOD clk = (clk === 1'b1) ? 1'b0 : 1'b1;
  end

  initial begin
    #(10 * HALF_PERIOD);
    idle_rst_n = 1'b0;
    cal_rst_n = 1'b0;
    tx_en = 1'b1;
    standby_en = 1'b0;
    #1;
    look("reset without a clock", idle_outputs);
    look("reset with a clock", outputs);
    look("standby with the reset unknown", standby_outputs);

    repeat (CYCLES) begin
      @(posedge clk) #1;
      look("reset held", outputs);
    end
    look("reset held without a clock", idle_outputs);

    @(negedge clk) #1 cal_rst_n = 1'b1;
    repeat (2 * CYCLES) begin
      @(clk) #1;
      look("after the release", outputs);
    end

    tx_en = 1'b0;
    #1;
    look("standby after a calibration", outputs);
    repeat (CYCLES) begin
      @(clk) #1;
      look("standby with a clock", outputs);
    end
    look("standby held", standby_outputs);

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
