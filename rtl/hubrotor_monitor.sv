// Frequency monitor window, upper counter and count capture, shared by the register port and the sequencer.
module hubrotor_monitor (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        user_go,             // one-cycle pulse from CTRL.mon_go
  input  logic [12:0] user_window,         // reference cycles, 4 to 4096
  input  logic        sequencer_go,        // level, a window starts whenever the monitor is free
  input  logic        sequencer_abort,     // drop a running sequencer window without a result
  input  logic [12:0] sequencer_window,
  input  logic [3:0]  mon_q,
  output logic        mon_en,
  output logic        mon_clr,
  output logic        user_done,           // level, cleared when the next user window starts
  output logic [19:0] user_count,
  output logic        sequencer_window_on, // mon_en of a sequencer window
  output logic        sequencer_done,      // one-cycle pulse
  output logic [19:0] sequencer_count
);

  typedef enum logic [1:0] {IDLE, CLEAR, RUN, SETTLE} state_t;

  localparam logic [12:0] CLEAR_CYCLES  = 13'd2;
  localparam logic [12:0] SETTLE_CYCLES = 13'd4;

  state_t      state;
  logic [12:0] timer;
  logic [12:0] window;
  logic        user_pending;
  logic        user_owner;
  logic [15:0] upper;
  logic        user_request;

  assign user_request = user_go || user_pending;

  // WINDOW
  // A register request starts at once when the monitor is free, as it did before the sequencer
  // shared it. Otherwise it waits for the running window and goes ahead of the sequencer's next one.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      timer           <= '0;
      window          <= '0;
      user_pending    <= 1'b0;
      user_owner      <= 1'b0;
      mon_en          <= 1'b0;
      mon_clr         <= 1'b0;
      user_done       <= 1'b0;
      user_count      <= '0;
      sequencer_done  <= 1'b0;
      sequencer_count <= '0;
    end else begin
      sequencer_done <= 1'b0;
      if (user_go) user_pending <= 1'b1;

      // A window of a sequence that was left is dropped, so its count never reaches the next one
      if (sequencer_abort && !user_owner && state != IDLE) begin
        state   <= IDLE;
        mon_en  <= 1'b0;
        mon_clr <= 1'b0;
      end else case (state)
        IDLE: if (user_request || sequencer_go) begin
          state      <= CLEAR;
          timer      <= CLEAR_CYCLES - 13'd1;
          mon_clr    <= 1'b1;
          user_owner <= user_request;
          window     <= user_request ? user_window : sequencer_window;
          if (user_request) begin
            user_pending <= 1'b0;
            user_done    <= 1'b0;
          end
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
          if (user_owner) begin
            user_count <= {upper, mon_q};
            user_done  <= 1'b1;
          end else begin
            sequencer_count <= {upper, mon_q};
            sequencer_done  <= 1'b1;
          end
        end else timer <= timer - 13'd1;
        default: state <= IDLE;
      endcase
    end
  end

  assign sequencer_window_on = mon_en && !user_owner;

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
