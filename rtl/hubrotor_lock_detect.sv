// Lock criterion and equal-decision run counter of the bang-bang loop.
module hubrotor_lock_detect (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        active,       // loop closed, the counts restart when low
  input  logic        restart,
  input  logic        early,
  input  logic [14:0] integ,        // Q7.8
  output logic        in_lock,      // both decisions in each of the last eight slices, integrator in range
  output logic        long_run      // 1024 equal decisions in a row
);

  localparam logic [14:0] INTEG_LOW  = 15'd3277;     // 12.8, 10 % of the range
  localparam logic [14:0] INTEG_HIGH = 15'd29491;    // 115.2, 90 % of the range
  localparam logic [3:0]  GOOD_SLICES = 4'd8;
  localparam logic [10:0] RUN_LIMIT   = 11'd1024;

  logic [2:0]  slice_cycle;
  logic        seen_early;
  logic        seen_late;
  logic [3:0]  good_slices;
  logic        last_early;
  logic [10:0] run_length;

  // SLICES OF EIGHT DECISIONS
  logic slice_good;

  assign slice_good = (seen_early || early) && (seen_late || !early);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slice_cycle <= '0;
      seen_early  <= 1'b0;
      seen_late   <= 1'b0;
      good_slices <= '0;
    end else if (!active || restart) begin
      slice_cycle <= '0;
      seen_early  <= 1'b0;
      seen_late   <= 1'b0;
      good_slices <= '0;
    end else begin
      slice_cycle <= slice_cycle + 3'd1;
      if (slice_cycle == 3'd7) begin
        seen_early <= 1'b0;
        seen_late  <= 1'b0;
        if (!slice_good)                good_slices <= '0;
        else if (good_slices != GOOD_SLICES) good_slices <= good_slices + 4'd1;
      end else begin
        seen_early <= seen_early || early;
        seen_late  <= seen_late || !early;
      end
    end
  end

  assign in_lock = good_slices == GOOD_SLICES && integ >= INTEG_LOW && integ <= INTEG_HIGH;

  // EQUAL DECISIONS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_early <= 1'b0;
      run_length <= '0;
    end else if (!active || restart) begin
      last_early <= 1'b0;
      run_length <= '0;
    end else begin
      last_early <= early;
      if (run_length == 0 || early != last_early) run_length <= 11'd1;
      else if (run_length != RUN_LIMIT)           run_length <= run_length + 11'd1;
    end
  end

  assign long_run = run_length == RUN_LIMIT;

endmodule
