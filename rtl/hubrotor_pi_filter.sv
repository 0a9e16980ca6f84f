// Proportional-integral loop filter with a dithered fine code and profile feed-forward.
//
// TIMING
// The detector retimes its decision on ref delayed by about a nanosecond, so early settles 0.5 to 1.3 ns
// after ref rises. The filter's state and the fine code change on the falling edge, half a cycle after the
// decision is taken, which halves the loop's decision-to-code delay against a code register on the next
// rising edge. At 40 % reference duty that edge comes only 1.6 ns after the rise. The inputs from the
// rising-edge logic are first held in falling-edge stage registers, so every adder of the filter has a full
// cycle; early only chooses between the two next states computed for either decision (a carry-select on
// the decision), which leaves it a single multiplexer before the registers. The integrator, the rail flag
// and the dither residue keep both next values, and the registered decision picks one after the registers.
// The lock detector reads that registered decision too, so early drives only the selects of the seven fine
// code flops and one flop, which keeps its buffer tree short on this half-cycle path.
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
  output logic        saturated,    // the integrator met a rail at its last update
  output logic        last_decision // early as taken on the last falling edge
);

  localparam logic signed [16:0] INTEG_MAX = 17'sd32767;

  // FEED-FORWARD PRODUCT (rising edge)
  // The product of A takes a full cycle on the rising edge. The code takes the mean of the last two
  // products, so a step of A reaches the DCO as two half steps a cycle apart, on falling edges; their sum
  // acts as one step on the rising edge between them, where the rotation that A asks for shortens its
  // divided period (the logic delays rot by a cycle for it).
  logic [25:0] ff_product;
  logic [17:0] ff_now;
  logic [17:0] ff_last;
  logic [17:0] ff_mean;

  assign ff_product = a * ff_gain;
  assign ff_now     = ff_en ? 18'((ff_product + 26'd128) >> 8) : 18'd0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ff_last <= '0;
      ff_mean <= '0;
    end else begin
      ff_last <= ff_now;
      ff_mean <= 18'(({1'b0, ff_now} + {1'b0, ff_last} + 19'd1) >> 1);
    end
  end

  // STAGE REGISTERS (falling edge)
  // Data registers without reset except the loop's state flags.
  logic        active_s;
  logic        load_s;
  logic [14:0] load_value_s;
  logic [14:0] preset_s;
  logic [15:0] kp_s;
  logic [15:0] ki_s;
  logic [17:0] ff_s;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active_s <= 1'b0;
      load_s   <= 1'b0;
    end else begin
      active_s <= active;
      load_s   <= load;
    end
  end

  always_ff @(negedge clk) begin
    load_value_s <= load_value;
    preset_s     <= preset;
    kp_s         <= kp;
    ki_s         <= ki;
    ff_s         <= ff_mean;
  end

  // INTEGRAL STEP ROUNDING
  logic [7:0]  ki_residue;
  logic [7:0]  dither_residue;
  logic [7:0]  dither_after [2];    // the residue after either decision
  logic [14:0] integ_after [2];     // the integrator after either decision
  logic        saturated_after [2];
  logic [8:0] ki_sum;
  logic [8:0] ki_step;

  assign ki_sum  = {1'b0, ki_residue} + {1'b0, ki_s[7:0]};
  assign ki_step = {1'b0, ki_s[15:8]} + {8'd0, ki_sum[8]};

  // NEXT STATE FOR EITHER DECISION
  // Index 1 is the next state after an early decision, index 0 after a late one. The keep attributes hold
  // both next states as nets, so synthesis leaves early's multiplexer last before the registers. Without
  // them ABC folded early into the rounding and clamp, three gates deep on the half-cycle path.
  (* keep *) logic [14:0] integ_next [2];
  (* keep *) logic        saturated_next [2];
  (* keep *) logic [6:0]  fine_next [2];
  logic [7:0]  dither_next [2];

  for (genvar d = 0; d < 2; d++) begin : decision
    logic signed [16:0] integ_moved;
    logic signed [21:0] proportional;
    logic signed [21:0] code;
    logic [8:0]         dither_sum;
    logic signed [13:0] code_integer;
    logic signed [14:0] code_rounded;

    assign integ_moved = d == 1 ? $signed({2'b00, integ}) - $signed({8'd0, ki_step})
                                : $signed({2'b00, integ}) + $signed({8'd0, ki_step});

    always_comb begin
      saturated_next[d] = 1'b0;
      if (!active_s)                    integ_next[d] = preset_s;
      else if (load_s)                  integ_next[d] = load_value_s;
      else if (integ_moved < 0) begin
        integ_next[d]     = '0;
        saturated_next[d] = 1'b1;
      end else if (integ_moved > INTEG_MAX) begin
        integ_next[d]     = '1;
        saturated_next[d] = 1'b1;
      end else                          integ_next[d] = integ_moved[14:0];
    end

    assign proportional = !active_s ? 22'sd0
                        : d == 1    ? -$signed({6'd0, kp_s})
                        :             $signed({6'd0, kp_s});

    assign code = $signed({7'd0, integ_next[d]}) + proportional - $signed({4'd0, ff_s});

    // DITHER AND CLAMP
    // First-order error feedback on the eight fraction bits, so the mean of fine equals code.
    // The integer part is taken with an arithmetic shift, because a part-select of a signed
    // vector is unsigned and would turn a negative code into a large positive one.
    assign dither_sum   = {1'b0, dither_residue} + {1'b0, code[7:0]};
    assign code_integer = 14'(code >>> 8);
    assign code_rounded = 15'(code_integer) + $signed({14'd0, dither_sum[8]});
    assign dither_next[d] = dither_sum[7:0];

    always_comb begin
      if (code_rounded < 0)         fine_next[d] = '0;
      else if (code_rounded > 127)  fine_next[d] = 7'd127;
      else                          fine_next[d] = code_rounded[6:0];
    end
  end

  // STATE (falling edge)
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ_after[0]     <= '0;
      integ_after[1]     <= '0;
      saturated_after[0] <= 1'b0;
      saturated_after[1] <= 1'b0;
      fine               <= '0;
      last_decision      <= 1'b0;
      dither_after[0]    <= '0;
      dither_after[1]    <= '0;
      ki_residue         <= '0;
    end else begin
      integ_after[0]     <= integ_next[0];
      integ_after[1]     <= integ_next[1];
      saturated_after[0] <= saturated_next[0];
      saturated_after[1] <= saturated_next[1];
      fine               <= early ? fine_next[1] : fine_next[0];
      last_decision      <= early;
      dither_after[0]    <= dither_next[0];
      dither_after[1]    <= dither_next[1];
      ki_residue         <= active_s ? ki_sum[7:0] : 8'd0;
    end
  end

  assign integ          = last_decision ? integ_after[1] : integ_after[0];
  assign saturated      = last_decision ? saturated_after[1] : saturated_after[0];
  assign dither_residue = last_decision ? dither_after[1] : dither_after[0];

endmodule
