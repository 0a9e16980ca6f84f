`timescale 1ns / 1ps

module logic_tb;

  localparam int ADDR_CTRL         = 'h00;
  localparam int ADDR_AMAX         = 'h01;
  localparam int ADDR_STEP         = 'h02;
  localparam int ADDR_KP           = 'h03;
  localparam int ADDR_KI           = 'h04;
  localparam int ADDR_FINE_PRESET  = 'h06;
  localparam int ADDR_FF_GAIN      = 'h07;
  localparam int ADDR_MON_WIN      = 'h08;
  localparam int ADDR_MON_COUNT_LO = 'h09;
  localparam int ADDR_MON_COUNT_HI = 'h0A;
  localparam int ADDR_STATUS       = 'h0B;
  localparam int ADDR_A            = 'h0F;
  localparam int ADDR_KP_ACQ       = 'h10;
  localparam int ADDR_KI_ACQ       = 'h11;
  localparam int ADDR_ACQ_CYCLES   = 'h12;

  localparam int DCO_EN    = 1 << 0;
  localparam int LOOP_EN   = 1 << 1;
  localparam int SPREAD_EN = 1 << 2;
  localparam int HOLD      = 1 << 3;
  localparam int FF_EN     = 1 << 4;
  localparam int ROT_FREE  = 1 << 6;
  localparam int MON_GO    = 1 << 7;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic        early = 1'b0;
  logic [3:0]  mon_q;
  logic [5:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;

  logic [15:0] reg_rdata;
  logic [5:0]  coarse;
  logic [6:0]  fine;
  logic        dco_en, div_rst_n, rot, mon_en, mon_clr, lock, lol, cal_done, cal_fail;

  int passed = 0;
  int failed = 0;

  hubrotor_logic dut (.*);

  always #2 clk_ref = ~clk_ref;

  // BEHAVIOURAL MONCOUNT
  // Ripple counter on a DCO phase, enable synchronised by two DCO flops, cleared by mon_clr.
  real  dco_period = 0.2439;
  logic dco = 1'b0;
  logic [1:0] enable_sync = '0;
  logic [3:0] ripple = '0;
  int   dco_edges = 0;

  logic dco_run = 1'b0;

  always begin
    wait (dco_run);
    #(dco_period / 2) dco = ~dco;
  end

  always @(posedge dco or posedge mon_clr) begin
    if (mon_clr) begin
      enable_sync <= '0;
      ripple      <= '0;
    end else begin
      enable_sync <= {enable_sync[0], mon_en};
      if (enable_sync[1]) begin
        ripple    <= ripple + 4'd1;
        dco_edges <= dco_edges + 1;
      end
    end
  end

  assign mon_q = ripple;

  // HELPERS
  task automatic check(input string name, input logic condition);
    if ($test$plusargs("verbose")) $display("%0t %s: %0d", $time, name, condition);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  task automatic write_reg(input int addr, input int data);
    @(negedge clk_ref);
    reg_addr  = addr[5:0];
    reg_wdata = data[15:0];
    reg_we    = 1'b1;
    @(negedge clk_ref);
    reg_we    = 1'b0;
  endtask

  task automatic read_reg(input int addr, output int data);
    @(negedge clk_ref);
    reg_addr = addr[5:0];
    @(negedge clk_ref);
    data = int'(reg_rdata);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk_ref);
  endtask

  // The detector's decision settles about 1 ns after ref rises
  task automatic set_early(input logic value);
    @(posedge clk_ref);
    #1 early = value;
  endtask

  // Fine and coarse change on the falling edge that follows the next rising edge
  task automatic code_edge;
    @(posedge clk_ref);
    @(negedge clk_ref);
    #0.1;
  endtask

  task automatic restart;
    rst_n = 1'b0;
    cycles(2);
    @(negedge clk_ref) rst_n = 1'b1;
    cycles(3);
  endtask

  // DIVIDER RESET WATCH
  int div_rst_errors = 0;

  always @(posedge clk_ref) begin
    #0.1;
    if (!dco_en && div_rst_n) div_rst_errors++;
  end

  // TESTS
  task automatic test_register_defaults;
    int value;
    read_reg(ADDR_AMAX, value);
    check("AMAX default 800", value == 800);
    read_reg(ADDR_FINE_PRESET, value);
    check("FINE_PRESET default 64<<8", value == (64 << 8));
    read_reg(ADDR_FF_GAIN, value);
    check("FF_GAIN default 1820", value == 1820);
    write_reg(ADDR_FF_GAIN, 'hfc07);
    read_reg(ADDR_FF_GAIN, value);
    check("FF_GAIN read back all bits", value == 'hfc07);
    read_reg(ADDR_ACQ_CYCLES, value);
    check("ACQ_CYCLES default 0", value == 0);
    write_reg(ADDR_MON_WIN, 1);
    read_reg(ADDR_MON_WIN, value);
    check("MON_WIN saturates at 4", value == 4);
    write_reg(ADDR_MON_WIN, 8192);
    read_reg(ADDR_MON_WIN, value);
    check("MON_WIN saturates at 4096 above its field", value == 4096);
    write_reg(ADDR_AMAX, 1024);
    read_reg(ADDR_AMAX, value);
    check("AMAX saturates at 1000 above its field", value == 1000);
    write_reg(ADDR_AMAX, 800);
    write_reg(ADDR_MON_WIN, 64);
    write_reg(ADDR_CTRL, ROT_FREE);
    read_reg(ADDR_CTRL, value);
    check("CTRL bit 6 read back", value == ROT_FREE);
    write_reg(ADDR_CTRL, 0);
  endtask

  // Writes after reset release: lost at the first two edges, taken from the third
  task automatic test_write_after_reset;
    int value;
    rst_n = 1'b0;
    cycles(2);
    @(negedge clk_ref);
    rst_n     = 1'b1;
    reg_we    = 1'b1;
    reg_addr  = ADDR_KP;
    reg_wdata = 11;
    @(negedge clk_ref) reg_addr = ADDR_KI;
    reg_wdata = 22;
    @(negedge clk_ref) reg_addr = ADDR_AMAX;
    reg_wdata = 33;
    @(negedge clk_ref) reg_we = 1'b0;
    read_reg(ADDR_KP, value);
    check($sformatf("write at the first edge lost, KP %0d", value), value == 51);
    read_reg(ADDR_KI, value);
    check($sformatf("write at the second edge lost, KI %0d", value), value == 256);
    read_reg(ADDR_AMAX, value);
    check($sformatf("write at the third edge taken, AMAX %0d", value), value == 33);
    write_reg(ADDR_AMAX, 800);
  endtask

  // Acquisition gains for ACQ_CYCLES cycles after the loop closes, then the tracking gains
  task automatic test_gear(input int acq_cycles, input int run);
    int acquiring;
    write_reg(ADDR_KP, 0);
    write_reg(ADDR_KI, 0);
    write_reg(ADDR_KP_ACQ, 'h200);
    write_reg(ADDR_KI_ACQ, 0);
    write_reg(ADDR_ACQ_CYCLES, acq_cycles);
    write_reg(ADDR_FINE_PRESET, 64 << 8);
    set_early(1'b1);
    write_reg(ADDR_CTRL, DCO_EN | LOOP_EN);
    wait (div_rst_n);
    acquiring = 0;
    repeat (run) begin
      code_edge;
      acquiring += fine == 62;
    end
    check($sformatf("acquisition gain for %0d cycles, expected %0d", acquiring,
                    acq_cycles == 'hffff ? run : acq_cycles), acquiring == (acq_cycles == 'hffff ? run : acq_cycles));
    write_reg(ADDR_CTRL, 0);
    set_early(1'b0);
    write_reg(ADDR_ACQ_CYCLES, 0);
    write_reg(ADDR_KP, 51);
    write_reg(ADDR_KI, 256);
  endtask

  task automatic test_div_reset;
    int cycle_count;
    write_reg(ADDR_CTRL, DCO_EN);
    @(posedge dco_en);
    cycle_count = 0;
    while (!div_rst_n) begin
      @(posedge clk_ref);
      #0.1;
      cycle_count++;
    end
    check("div_rst_n released 4 cycles after dco_en", cycle_count == 4);
    write_reg(ADDR_CTRL, 0);
    cycles(3);
    check("div_rst_n low with dco_en low", !dco_en && !div_rst_n);
  endtask

  task automatic test_loop_sign;
    int fine_start;
    write_reg(ADDR_KI, 'h4000);
    write_reg(ADDR_CTRL, DCO_EN | LOOP_EN);
    wait (div_rst_n);
    set_early(1'b1);
    cycles(2);
    fine_start = fine;
    cycles(40);
    check("early lowers fine", fine <= fine_start - 9);
    set_early(1'b0);
    cycles(2);
    fine_start = fine;
    cycles(40);
    check("late raises fine", fine >= fine_start + 9);
    write_reg(ADDR_CTRL, 0);
    write_reg(ADDR_KI, 256);
  endtask

  // Exact carry count over a long run at a constant A, with rot a cycle behind the modulator's carry
  task automatic test_density(input int amax, input int run);
    int phase_start, carries, expected;
    write_reg(ADDR_AMAX, amax);
    write_reg(ADDR_CTRL, DCO_EN | LOOP_EN | HOLD | ROT_FREE);
    wait (dut.a == amax[9:0]);
    @(negedge clk_ref);
    phase_start = int'(dut.modulator.phase);
    @(posedge clk_ref);
    carries = 0;
    repeat (run) begin
      @(posedge clk_ref);
      #0.1;
      carries += rot;
    end
    expected = (phase_start + run * amax) / 1000;
    check($sformatf("carry count %0d at A=%0d over %0d cycles, expected %0d", carries, amax, run, expected),
          carries == expected);
    write_reg(ADDR_CTRL, 0);
    cycles(2);
  endtask

  // Cycles between successive rises of A from 0
  task automatic test_period(input int amax, input int step);
    int start, period, value;
    write_reg(ADDR_AMAX, amax);
    write_reg(ADDR_STEP, step);
    write_reg(ADDR_CTRL, DCO_EN | LOOP_EN | SPREAD_EN | ROT_FREE);
    repeat (2) begin
      wait (dut.a == 0);
      wait (dut.a == 1);
    end
    start = $time;
    wait (dut.a == 0);
    wait (dut.a == 1);
    period = ($time - start) / 4;
    check($sformatf("triangle period %0d, expected %0d", period, 2 * amax * step), period == 2 * amax * step);
    wait (dut.a == amax / 2 + 1);
    read_reg(ADDR_A, value);
    check("A readable", value == amax / 2 + 1 || value == amax / 2 + 2);

    // Spread off runs A down to zero before rot stops
    write_reg(ADDR_CTRL, DCO_EN | LOOP_EN | ROT_FREE);
    wait (dut.a == 0);
    cycles(2 * step + 1010);
    check("A stays at zero after spread off", dut.a == 0);
    cycles(2);
    check("rot stops after spread off", rot == 1'b0);
    write_reg(ADDR_CTRL, 0);
    write_reg(ADDR_STEP, 5);
  endtask

  // Hold entry: the first rotation two edges after A = AMAX. The feed-forward reaches fine as two half
  // steps on the falling edges of that cycle and the next, which act as one step on the rising edge
  // between them, where the divided period that the rotation shortens begins.
  task automatic test_hold;
    int a_edge, rot_edge, half_edge, ff_edge;
    write_reg(ADDR_AMAX, 800);
    write_reg(ADDR_KP, 0);
    write_reg(ADDR_KI, 0);
    write_reg(ADDR_FINE_PRESET, 120 << 8);
    write_reg(ADDR_FF_GAIN, 'h2000);
    write_reg(ADDR_CTRL, DCO_EN | LOOP_EN | FF_EN | ROT_FREE);
    wait (div_rst_n);
    cycles(4);
    check("fine at preset before hold", fine == 120);
    @(negedge clk_ref);
    reg_addr  = ADDR_CTRL;
    reg_wdata = DCO_EN | LOOP_EN | FF_EN | HOLD | ROT_FREE;
    reg_we    = 1'b1;
    @(negedge clk_ref) reg_we = 1'b0;
    a_edge = -1;
    rot_edge = -1;
    half_edge = -1;
    ff_edge = -1;
    for (int edge_count = 0; edge_count < 6; edge_count++) begin
      @(posedge clk_ref);
      #0.1;
      if (dut.a == 800 && a_edge < 0) a_edge = edge_count;
      if (rot && rot_edge < 0) rot_edge = edge_count;
      @(negedge clk_ref);
      #0.1;
      if (ff_edge < 0) begin
        if (fine == 70 && half_edge < 0) half_edge = edge_count;
        else if (fine == 20 && half_edge >= 0) ff_edge = edge_count;
        else if (fine != 120 && !(fine == 70 && half_edge >= 0)) ff_edge = -2;
      end
    end
    check($sformatf("hold: A at edge %0d, first rotation at %0d", a_edge, rot_edge),
          a_edge >= 0 && rot_edge == a_edge + 2);
    check($sformatf("hold: feed-forward half steps at falling edges %0d and %0d", half_edge, ff_edge),
          half_edge == rot_edge && ff_edge == half_edge + 1);

    // Spread off from full depth runs down with its feed-forward
    write_reg(ADDR_CTRL, DCO_EN | LOOP_EN | FF_EN | ROT_FREE);
    cycles(5 * 400);
    check("feed-forward follows A on the way down", fine == 120 - dut.a / 8 || fine == 120 - (dut.a + 1) / 8);
    write_reg(ADDR_CTRL, 0);
    write_reg(ADDR_KP, 51);
    write_reg(ADDR_KI, 256);
    write_reg(ADDR_FF_GAIN, 1820);
  endtask

  // Hold entered from A = 0 after a spread run restarts the accumulator at 500 on the edge at which A reaches
  // AMAX, whatever the run left in it, and the carries then follow floor((500 + n * AMAX) / 1000)
  task automatic test_hold_from_rest;
    int left, restarted, carries, expected, misses;
    write_reg(ADDR_AMAX, 800);
    write_reg(ADDR_STEP, 1);
    write_reg(ADDR_CTRL, DCO_EN | LOOP_EN | SPREAD_EN | ROT_FREE);
    cycles(123);
    write_reg(ADDR_CTRL, DCO_EN | LOOP_EN | ROT_FREE);
    wait (dut.a == 0);
    cycles(3);
    left = int'(dut.modulator.phase);
    // From 400 to 599 the carries at 800 would match a restart's, and the test could not tell
    check($sformatf("spread run left the accumulator at %0d, outside 400 to 599", left), left < 400 || left >= 600);
    write_reg(ADDR_CTRL, DCO_EN | LOOP_EN | HOLD | ROT_FREE);
    wait (dut.a == 800);
    @(negedge clk_ref);
    restarted = int'(dut.modulator.phase);
    check($sformatf("hold from rest: accumulator %0d at A = AMAX, expected 500", restarted), restarted == 500);
    carries = 0;
    misses = 0;
    for (int n = 1; n <= 20; n++) begin
      @(posedge clk_ref);
      #0.1;
      expected = (500 + (n - 1) * 800) / 1000;
      if (carries + rot != expected) misses++;
      carries += rot;
    end
    check($sformatf("hold from rest: %0d of 20 rotation counts off floor((500 + n * 800) / 1000)", misses),
          misses == 0);
    write_reg(ADDR_CTRL, 0);
    write_reg(ADDR_STEP, 5);
  endtask

  // Mean fine over 256 cycles equals the Q8 code
  task automatic test_dither(input string name, input int control, input int preset, input int code_q8);
    int sum;
    write_reg(ADDR_KI, 0);
    write_reg(ADDR_FINE_PRESET, preset);
    write_reg(ADDR_CTRL, control);
    cycles(20);
    wait (control == 0 || dut.a == dut.amax || !(control & HOLD));
    cycles(4);
    sum = 0;
    repeat (256) begin
      @(posedge clk_ref);
      #0.1;
      sum += fine;
    end
    check($sformatf("dither mean %s: %0d/256, expected %0d/256", name, sum, code_q8), sum == code_q8);
    write_reg(ADDR_CTRL, 0);
    write_reg(ADDR_KI, 256);
  endtask

  // Monitor count against the edges that the behavioural counter saw
  task automatic test_monitor(input int window, input real period_ns);
    int low, high, status, count, mon_en_cycles;
    dco_period = period_ns;
    write_reg(ADDR_MON_WIN, window);
    write_reg(ADDR_CTRL, MON_GO);
    @(posedge mon_clr);
    dco_edges = 0;
    @(posedge mon_en);
    mon_en_cycles = 0;
    while (mon_en) begin
      @(posedge clk_ref);
      #0.1;
      mon_en_cycles++;
    end
    check($sformatf("mon_en high for %0d cycles", window), mon_en_cycles == window);
    cycles(8);
    read_reg(ADDR_MON_COUNT_LO, low);
    read_reg(ADDR_MON_COUNT_HI, high);
    read_reg(ADDR_STATUS, status);
    count = high * 65536 + low;
    check($sformatf("monitor count %0d, counter saw %0d", count, dco_edges), count == dco_edges);
    check("mon_done set", status[4] == 1'b1);
  endtask

  // Fine code clamp at both ends of the range, from codes well outside it
  task automatic test_clamp;
    int fine_low, fine_high, fine_small;
    write_reg(ADDR_KI, 0);
    write_reg(ADDR_KP, 0);
    write_reg(ADDR_AMAX, 800);
    write_reg(ADDR_FF_GAIN, 'h2000);
    write_reg(ADDR_FINE_PRESET, 10 << 8);
    write_reg(ADDR_CTRL, DCO_EN | LOOP_EN | FF_EN | HOLD | ROT_FREE);
    wait (div_rst_n);
    wait (dut.a == 800);
    cycles(4);
    fine_low = fine;
    check($sformatf("code 10 - 100 clamps to fine 0, got %0d", fine_low), fine_low == 0);
    write_reg(ADDR_CTRL, 0);

    write_reg(ADDR_FINE_PRESET, 0);
    write_reg(ADDR_KP, 'h100);
    set_early(1'b1);
    write_reg(ADDR_CTRL, DCO_EN | LOOP_EN);
    wait (div_rst_n);
    cycles(3);
    fine_small = fine;
    check($sformatf("code -1 clamps to fine 0, got %0d", fine_small), fine_small == 0);
    write_reg(ADDR_CTRL, 0);

    write_reg(ADDR_FINE_PRESET, (127 << 8) + 255);
    write_reg(ADDR_KP, 'h800);
    set_early(1'b0);
    write_reg(ADDR_CTRL, DCO_EN | LOOP_EN);
    wait (div_rst_n);
    cycles(3);
    fine_high = fine;
    check($sformatf("code 136 clamps to fine 127, got %0d", fine_high), fine_high == 127);
    write_reg(ADDR_CTRL, 0);
    write_reg(ADDR_KP, 51);
    write_reg(ADDR_KI, 256);
    write_reg(ADDR_FF_GAIN, 1820);
    write_reg(ADDR_FINE_PRESET, 64 << 8);
  endtask

  // Without ROT_UNLOCKED the profile and rot wait for lock
  task automatic test_rotation_waits_for_lock;
    int rotations;
    write_reg(ADDR_CTRL, DCO_EN | LOOP_EN | SPREAD_EN | HOLD | FF_EN);
    wait (div_rst_n);
    rotations = 0;
    repeat (200) begin
      @(posedge clk_ref);
      #0.1;
      rotations += rot;
    end
    check("no rotation and A = 0 before lock", rotations == 0 && dut.a == 0 && lock == 1'b0);
    write_reg(ADDR_CTRL, 0);
  endtask

  initial begin
    restart;
    test_register_defaults;
    restart;
    test_div_reset;
    test_loop_sign;

    test_density(800, 100000);
    test_density(1, 30011);
    test_density(333, 77777);
    test_density(999, 5003);
    test_density(1000, 1000);

    test_period(800, 5);
    test_period(37, 3);
    test_period(5, 1);

    restart;
    test_hold;
    test_hold_from_rest;

    test_write_after_reset;

    restart;
    test_gear(10, 40);
    test_gear(1, 40);
    test_gear('hffff, 300);

    restart;
    test_clamp;
    test_rotation_waits_for_lock;

    restart;
    test_dither("open loop", DCO_EN, (64 << 8) + 77, (64 << 8) + 77);
    test_dither("with Kp", DCO_EN | LOOP_EN, (40 << 8) + 3, (40 << 8) + 3 + 51);
    test_dither("with hold feed-forward", DCO_EN | LOOP_EN | HOLD | FF_EN | ROT_FREE, (90 << 8) + 200,
                (90 << 8) + 200 + 51 - ((800 * 1820 + 128) >> 8));

    restart;
    dco_run = 1'b1;
    test_monitor(64, 0.2500);
    test_monitor(16, 0.2439);
    test_monitor(4096, 0.2381);
    test_monitor(4, 0.2500);

    check("div_rst_n never high while dco_en low", div_rst_errors == 0);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "%0d checks failed", failed);
    $finish;
  end

endmodule
