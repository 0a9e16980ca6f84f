// Start-up control of the DCO and divider, warm start only.
module hubrotor_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dco_en_reg,
  input  logic       loop_en_reg,
  input  logic       cal_en_reg,
  input  logic [5:0] coarse_reg,
  output logic       dco_en,
  output logic       div_rst_n,
  output logic       loop_active,
  output logic [5:0] coarse,
  output logic       lock,
  output logic       lol,
  output logic       cal_done,
  output logic       cal_fail
);

  localparam logic [1:0] RELEASE_DELAY = 2'd3;

  logic [1:0] release_count;

  // DCO ENABLE AND DIVIDER RESET
  // The divider and mux stay in reset while the DCO is stopped, so the mux pointer is
  // reloaded every time the DCO restarts.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dco_en        <= 1'b0;
      div_rst_n     <= 1'b0;
      release_count <= '0;
    end else if (!dco_en_reg) begin
      dco_en        <= 1'b0;
      div_rst_n     <= 1'b0;
      release_count <= '0;
    end else begin
      dco_en <= 1'b1;
      if (dco_en) begin
        if (release_count == RELEASE_DELAY) div_rst_n <= 1'b1;
        else                                release_count <= release_count + 2'd1;
      end
    end
  end

  assign loop_active = loop_en_reg && div_rst_n;

  // BAND
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) coarse <= 6'd32;
    else        coarse <= coarse_reg;
  end

  // STATUS
  // Band search, gain calibration and lock detection are not built yet. cal_en is accepted
  // and the start is always warm, from COARSE and FINE_PRESET.
  /* verilator lint_off UNUSEDSIGNAL */
  logic cal_request;
  assign cal_request = cal_en_reg;
  /* verilator lint_on UNUSEDSIGNAL */

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock     <= 1'b0;
      lol      <= 1'b0;
      cal_done <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      lock     <= 1'b0;
      lol      <= 1'b0;
      cal_done <= 1'b0;
      cal_fail <= 1'b0;
    end
  end

endmodule
