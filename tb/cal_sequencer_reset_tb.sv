`timescale 1ns / 1ps

module cal_sequencer_reset_tb;

  localparam realtime HALF_PERIOD = 12;
  localparam int CYCLES = 40;

  // every net starts unknown; the idle copy never sees a clock edge
  logic idle_clk, idle_rst_n, clk, cal_rst_n;
  logic [5:0] idle_outputs, outputs;
  int unknowns = 0;

  // ports in order: clk, cal_rst_n, then the outputs as in the vectors
  cal_sequencer idle (idle_clk, idle_rst_n, idle_outputs[5], idle_outputs[4], idle_outputs[3],
                      idle_outputs[2], idle_outputs[1], idle_outputs[0]);
  cal_sequencer clocked (clk, cal_rst_n, outputs[5], outputs[4], outputs[3], outputs[2], outputs[1], outputs[0]);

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
    #1;
    look("reset without a clock", idle_outputs);
    look("reset with a clock", outputs);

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

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
