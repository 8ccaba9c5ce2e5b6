`timescale 1ns / 1ps

// d_cosim takes one input vector and one output vector, first node first
module cal_sequencer_cosim (
    input  logic [0:2] in,
    output logic [0:5] out
);

  // the bridges pass an unknown while an input crosses between thresholds, and 0-x-1 would be two rising edges
  logic clk;
  assign clk = (in[0] === 1'b1);

  // The silicon's reset is level-sensitive, but here a pin held low from power-up needs a falling edge, so
  // the internal copies start high and first follow the pins 1 ns into the run.
  logic cal_rst_n = 1'b1;
  logic tx_en = 1'b1;
  initial #1 begin
    cal_rst_n = (in[1] === 1'b1);
    tx_en = (in[2] === 1'b1);
  end
  always @(in) begin
    cal_rst_n = (in[1] === 1'b1);
    tx_en = (in[2] === 1'b1);
  end

  cal_sequencer sequencer (
      .clk      (clk),
      .cal_rst_n(cal_rst_n),
      .tx_en    (tx_en),
      .ring_en  (out[0]),
      .vi_en    (out[1]),
      .int_rst  (out[2]),
      .charge_en(out[3]),
      .hold     (out[4]),
      .cal_done (out[5])
  );

endmodule
