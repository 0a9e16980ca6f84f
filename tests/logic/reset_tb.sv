`timescale 1ns / 1ps

module reset_tb;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b1;
  logic        early = 1'bx;
  logic [3:0]  mon_q = 4'bx;
  logic [5:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;

  logic [15:0] reg_rdata;
  logic [5:0]  coarse;
  logic [6:0]  fine;
  logic        dco_en, div_rst_n, rot, mon_en, mon_clr, lock, lol, cal_done, cal_fail;

  integer unknown = 0;

  hubrotor_logic dut (.*);

  always #2 clk_ref = ~clk_ref;

  task automatic check_outputs(input string when);
    logic [49:0] outputs;
    outputs = {reg_rdata, coarse, fine, dco_en, div_rst_n, rot, mon_en, mon_clr,
               lock, lol, cal_done, cal_fail};
    for (int bit_index = 0; bit_index < 50; bit_index++) begin
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown++;
    end
    if ($isunknown(outputs)) $display("unknown output bits %s: %b", when, outputs);
  endtask

  initial begin
    // Asynchronous assertion before any clock edge
    #0.5 rst_n = 1'b0;
    #0.5 check_outputs("at reset assertion");

    // Held in reset with a running clock and unknown loop inputs
    repeat (4) @(posedge clk_ref);
    #0.5 check_outputs("during reset");

    // Release and settle
    @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (6) @(posedge clk_ref);
    #0.5 check_outputs("after release");

    early = 1'b0;
    mon_q = 4'd0;
    repeat (4) @(posedge clk_ref);
    #0.5 check_outputs("with known inputs");

    $display("reset_unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
