// Frequency monitor window, upper counter and count capture.
module hubrotor_monitor (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        go,
  input  logic [12:0] window,       // reference cycles, 16 to 4096
  input  logic [3:0]  mon_q,
  output logic        mon_en,
  output logic        mon_clr,
  output logic        done,
  output logic [19:0] count
);

  typedef enum logic [1:0] {IDLE, CLEAR, RUN, SETTLE} state_t;

  localparam logic [12:0] CLEAR_CYCLES  = 13'd2;
  localparam logic [12:0] SETTLE_CYCLES = 13'd4;

  state_t      state;
  logic [12:0] timer;
  logic [15:0] upper;

  // WINDOW
  // A go during a window is ignored.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= IDLE;
      timer   <= '0;
      mon_en  <= 1'b0;
      mon_clr <= 1'b0;
      done    <= 1'b0;
      count   <= '0;
    end else begin
      case (state)
        IDLE: if (go) begin
          state   <= CLEAR;
          timer   <= CLEAR_CYCLES - 13'd1;
          mon_clr <= 1'b1;
          done    <= 1'b0;
        end
        CLEAR: if (timer == 0) begin
          state   <= RUN;
          timer   <= window - 13'd1;
          mon_clr <= 1'b0;
          mon_en  <= 1'b1;
        end else timer <= timer - 13'd1;
        RUN: if (timer == 0) begin
          state  <= SETTLE;
          timer  <= SETTLE_CYCLES - 13'd1;
          mon_en <= 1'b0;
        end else timer <= timer - 13'd1;
        SETTLE: if (timer == 0) begin
          state <= IDLE;
          count <= {upper, mon_q};
          done  <= 1'b1;
        end else timer <= timer - 13'd1;
        default: state <= IDLE;
      endcase
    end
  end

  // UPPER COUNTER
  // Clocked by the falling edge of mon_q[3] and cleared asynchronously by mon_clr. The
  // capture above crosses from this domain without a synchroniser, which is safe because
  // the counter has been stopped for several reference cycles when it is read.
  logic upper_clear;

  assign upper_clear = mon_clr || !rst_n;

  always_ff @(negedge mon_q[3] or posedge upper_clear) begin
    if (upper_clear) upper <= '0;
    else             upper <= upper + 16'd1;
  end

endmodule
