// First-order delta-sigma rotation modulator, modulo 1000.
module hubrotor_modulator (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic [9:0] a,            // at most 1000
  output logic       rot
);

  localparam logic [10:0] MODULUS = 11'd1000;
  localparam logic [9:0]  RESTART = 10'd500;

  // The accumulator restarts at half the modulus, so the rotation count stays within half a rotation of the
  // running sum of A. From zero the first carry came a cycle after the feed-forward had already slowed the
  // DCO, and hold entry stepped the divider back by a fifth of a DCO cycle.

  logic [9:0]  phase;
  logic [10:0] sum;

  assign sum = {1'b0, phase} + {1'b0, a};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= RESTART;
      rot   <= 1'b0;
    end else if (clear) begin
      phase <= RESTART;
      rot   <= 1'b0;
    end else if (sum >= MODULUS) begin
      phase <= 10'(sum - MODULUS);
      rot   <= 1'b1;
    end else begin
      phase <= sum[9:0];
      rot   <= 1'b0;
    end
  end

endmodule
