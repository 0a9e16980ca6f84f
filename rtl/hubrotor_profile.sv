// Triangular spread profile with hold at full depth.
module hubrotor_profile (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,        // rotation stopped, A back to zero at once
  input  logic       run,          // spread on and rotation allowed
  input  logic       hold,
  input  logic [9:0] amax,
  input  logic [7:0] step,         // reference cycles per step, 0 counts as 1
  output logic [9:0] a
);

  logic       rising;
  logic [7:0] step_count;
  logic       tick;

  assign tick = step_count + 8'd1 >= step;

  // Once spread is turned off, A keeps falling at the profile slope until it reaches zero.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      a          <= '0;
      rising     <= 1'b1;
      step_count <= '0;
    end else if (clear) begin
      a          <= '0;
      rising     <= 1'b1;
      step_count <= '0;
    end else if (hold) begin
      a          <= amax;
      rising     <= 1'b0;
      step_count <= '0;
    end else if (!run && a == 0) begin
      rising     <= 1'b1;
      step_count <= '0;
    end else if (!tick) begin
      step_count <= step_count + 8'd1;
    end else begin
      step_count <= '0;
      if (rising && run) begin
        if (a < amax)       a <= a + 10'd1;
        if (a + 1 >= amax)  rising <= 1'b0;
      end else if (a > 1) begin
        a <= a - 10'd1;
      end else begin
        a      <= '0;
        rising <= 1'b1;
      end
    end
  end

endmodule
