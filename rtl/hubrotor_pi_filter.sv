// Proportional-integral loop filter with a dithered fine code and profile feed-forward.
module hubrotor_pi_filter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        active,       // loop closed
  input  logic        early,
  input  logic        ff_en,
  input  logic [15:0] kp,           // Q8
  input  logic [15:0] ki,           // Q16
  input  logic [15:0] ff_gain,      // Q16 per unit of A
  input  logic [14:0] preset,       // Q7.8, loaded while the loop is open
  input  logic        load,         // closed-loop reload of the integrator
  input  logic [14:0] load_value,   // Q7.8
  input  logic [9:0]  a,
  output logic [6:0]  fine,
  output logic [14:0] integ,        // Q7.8
  output logic        saturated     // the integrator met a rail this cycle
);

  localparam logic signed [16:0] INTEG_MAX = 17'sd32767;

  logic [7:0] ki_residue;
  logic [7:0] dither_residue;

  // INTEGRAL STEP ROUNDING
  logic [8:0] ki_sum;
  logic [8:0] ki_step;

  assign ki_sum  = {1'b0, ki_residue} + {1'b0, ki[7:0]};
  assign ki_step = {1'b0, ki[15:8]} + {8'd0, ki_sum[8]};

  // INTEGRATOR
  logic signed [16:0] integ_moved;
  logic [14:0]        integ_next;

  assign integ_moved = early ? $signed({2'b00, integ}) - $signed({8'd0, ki_step})
                             : $signed({2'b00, integ}) + $signed({8'd0, ki_step});

  always_comb begin
    saturated = 1'b0;
    if (!active)                      integ_next = preset;
    else if (load)                    integ_next = load_value;
    else if (integ_moved < 0) begin
      integ_next = '0;
      saturated  = 1'b1;
    end else if (integ_moved > INTEG_MAX) begin
      integ_next = '1;
      saturated  = 1'b1;
    end else                          integ_next = integ_moved[14:0];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ      <= '0;
      ki_residue <= '0;
    end else begin
      integ      <= integ_next;
      ki_residue <= active ? ki_sum[7:0] : 8'd0;
    end
  end

  // PROPORTIONAL PATH AND FEED-FORWARD
  logic [25:0]        ff_product;
  logic [17:0]        ff_q8;
  logic signed [21:0] proportional;
  logic signed [21:0] code;

  assign ff_product = a * ff_gain;
  assign ff_q8      = ff_en ? 18'((ff_product + 26'd128) >> 8) : 18'd0;

  always_comb begin
    if (!active)    proportional = '0;
    else if (early) proportional = -$signed({6'd0, kp});
    else            proportional = $signed({6'd0, kp});
  end

  assign code = $signed({7'd0, integ_next}) + proportional - $signed({4'd0, ff_q8});

  // DITHER AND CLAMP
  // First-order error feedback on the eight fraction bits, so the mean of fine equals code.
  // The integer part is taken with an arithmetic shift, because a part-select of a signed
  // vector is unsigned and would turn a negative code into a large positive one.
  logic [8:0]         dither_sum;
  logic signed [13:0] code_integer;
  logic signed [14:0] code_rounded;

  assign dither_sum   = {1'b0, dither_residue} + {1'b0, code[7:0]};
  assign code_integer = 14'(code >>> 8);
  assign code_rounded = 15'(code_integer) + $signed({14'd0, dither_sum[8]});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fine           <= '0;
      dither_residue <= '0;
    end else begin
      dither_residue <= dither_sum[7:0];
      if (code_rounded < 0)         fine <= '0;
      else if (code_rounded > 127)  fine <= 7'd127;
      else                          fine <= code_rounded[6:0];
    end
  end

endmodule
