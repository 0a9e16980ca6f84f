// Serial multiply and divide that scales a register by the measured fine gain.
module hubrotor_gain_scaler (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] operand,
  input  logic [35:0] factor,       // Q16
  input  logic [15:0] divisor,
  output logic        done,         // one-cycle pulse with result valid
  output logic [15:0] result        // round(operand * factor / divisor / 65536), saturated
);

  typedef enum logic [1:0] {IDLE, MULTIPLY, ROUND, DIVIDE} state_t;

  state_t      state;
  logic [51:0] accumulator;
  logic [15:0] operand_bits;
  logic [15:0] remainder;
  logic [5:0]  count;

  // DIVISION STEP
  logic [16:0] trial;
  logic        quotient_bit;

  assign trial        = {remainder, accumulator[51]};
  assign quotient_bit = trial >= {1'b0, divisor};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      accumulator  <= '0;
      operand_bits <= '0;
      remainder    <= '0;
      count        <= '0;
      done         <= 1'b0;
      result       <= '0;
    end else begin
      done <= 1'b0;
      case (state)
        IDLE: if (start) begin
          state        <= MULTIPLY;
          accumulator  <= '0;
          operand_bits <= operand;
          count        <= 6'd15;
        end

        // Most significant operand bit first
        MULTIPLY: begin
          accumulator  <= (accumulator << 1) + (operand_bits[15] ? 52'(factor) : 52'd0);
          operand_bits <= operand_bits << 1;
          if (count == 0) state <= ROUND;
          else            count <= count - 6'd1;
        end

        ROUND: begin
          accumulator <= accumulator + (52'(divisor) << 15);
          remainder   <= '0;
          count       <= 6'd51;
          state       <= DIVIDE;
        end

        DIVIDE: begin
          remainder   <= quotient_bit ? 16'(trial - {1'b0, divisor}) : trial[15:0];
          accumulator <= {accumulator[50:0], quotient_bit};
          if (count == 0) state <= IDLE;
          else            count <= count - 6'd1;
          if (count == 0) begin
            done   <= 1'b1;
            result <= |accumulator[50:31] ? 16'hFFFF : accumulator[30:15];
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
