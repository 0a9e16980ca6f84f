// Single-vector wrapper of hubrotor_logic for ngspice d_cosim.
`timescale 1ns / 1ps

module hubrotor_logic_cosim (
  input  logic [29:0] din,
  output logic [38:0] dout
);

  hubrotor_logic logic_core (
    .clk_ref   (din[0]),
    .rst_n     (din[1]),
    .early     (din[2]),
    .mon_q     (din[6:3]),
    .reg_addr  (din[12:7]),
    .reg_wdata (din[28:13]),
    .reg_we    (din[29]),
    .coarse    (dout[5:0]),
    .fine      (dout[12:6]),
    .dco_en    (dout[13]),
    .div_rst_n (dout[14]),
    .rot       (dout[15]),
    .mon_en    (dout[16]),
    .mon_clr   (dout[17]),
    .lock      (dout[18]),
    .lol       (dout[19]),
    .cal_done  (dout[20]),
    .cal_fail  (dout[21]),
    .reg_rdata (dout[37:22])
  );

  assign dout[38] = 1'b0;

endmodule
