`timescale 1ns / 1ps

module cal_sequencer (
    input  logic clk,
    input  logic cal_rst_n,
    input  logic tx_en,
    output logic ring_en,
    output logic vi_en,
    output logic int_rst,
    output logic charge_en,
    output logic hold,
    output logic cal_done
);

  // gray order, so each step moves one state bit and the decodes below do not glitch
  typedef enum logic [1:0] {
    RESET = 2'b00,
    COUNT = 2'b01,
    HOLD  = 2'b11,
    DONE  = 2'b10
  } state_t;

  state_t state;
  logic [1:0] release_sync;
  logic [4:0] count;

  // standby holds the sequencer in RESET with the ring and the reference off, so the hold node sits at vss
  logic clear_n;
  assign clear_n = cal_rst_n & tx_en;

  // release synchroniser
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};

  // state and period count
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      state <= RESET;
      count <= 5'd0;
    end else begin
      case (state)
        RESET:
        if (release_sync[1]) begin
          if (count == 5'd1) begin
            state <= COUNT;
            count <= 5'd0;
          end else count <= count + 5'd1;
        end
        // hold waits for the edge after the sixteenth pulse has ended
        COUNT:
        if (charge_en) count <= count + 5'd1;
        else if (count == 5'd16) state <= HOLD;
        HOLD: state <= DONE;
        default: state <= DONE;
      endcase
    end

  // charge_en moves on the falling edge, so every phi1 pulse is a whole high phase
  always_ff @(negedge clk or negedge clear_n)
    if (!clear_n) charge_en <= 1'b0;
    else charge_en <= (state == COUNT) && (count != 5'd16);

  assign ring_en  = tx_en && (state != DONE);
  assign vi_en    = tx_en && (state != DONE);
  assign int_rst  = (state == RESET);
  assign hold     = state[1];
  assign cal_done = (state == DONE);

endmodule
