// Loop logic of the hubrotor ADPLL on the reference clock.
module hubrotor_logic (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        early,
  input  logic [3:0]  mon_q,
  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic [5:0]  coarse,
  output logic [6:0]  fine,
  output logic        dco_en,
  output logic        div_rst_n,
  output logic        rot,
  output logic        mon_en,
  output logic        mon_clr,
  output logic        lock,
  output logic        lol,
  output logic        cal_done,
  output logic        cal_fail
);

  logic        rst_sync_n;

  logic        dco_en_reg;
  logic        loop_en;
  logic        spread_en;
  logic        hold;
  logic        ff_en;
  logic        cal_en;
  logic        mon_go;
  logic [9:0]  amax;
  logic [7:0]  step;
  logic [15:0] kp;
  logic [15:0] ki;
  logic [5:0]  coarse_reg;
  logic [14:0] fine_preset;
  logic [15:0] ff_gain;
  logic [12:0] mon_win;

  logic        loop_active;
  logic        mon_done;
  logic [19:0] mon_count;
  logic [14:0] integ;
  logic [9:0]  a;

  // RESET
  hubrotor_reset_sync reset_sync (
    .clk        (clk_ref),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  // REGISTERS
  hubrotor_regs regs (
    .clk         (clk_ref),
    .rst_n       (rst_sync_n),
    .addr        (reg_addr),
    .wdata       (reg_wdata),
    .we          (reg_we),
    .rdata       (reg_rdata),
    .dco_en      (dco_en_reg),
    .loop_en     (loop_en),
    .spread_en   (spread_en),
    .hold        (hold),
    .ff_en       (ff_en),
    .cal_en      (cal_en),
    .mon_go      (mon_go),
    .amax        (amax),
    .step        (step),
    .kp          (kp),
    .ki          (ki),
    .coarse      (coarse_reg),
    .fine_preset (fine_preset),
    .ff_gain     (ff_gain),
    .mon_win     (mon_win),
    .lock        (lock),
    .lol         (lol),
    .cal_done    (cal_done),
    .cal_fail    (cal_fail),
    .mon_done    (mon_done),
    .band        (coarse),
    .mon_count   (mon_count),
    .integ       (integ),
    .fine_gain   (16'd0),
    .coarse_step (16'd0),
    .a           (a)
  );

  // SEQUENCER
  hubrotor_sequencer sequencer (
    .clk         (clk_ref),
    .rst_n       (rst_sync_n),
    .dco_en_reg  (dco_en_reg),
    .loop_en_reg (loop_en),
    .cal_en_reg  (cal_en),
    .coarse_reg  (coarse_reg),
    .dco_en      (dco_en),
    .div_rst_n   (div_rst_n),
    .loop_active (loop_active),
    .coarse      (coarse),
    .lock        (lock),
    .lol         (lol),
    .cal_done    (cal_done),
    .cal_fail    (cal_fail)
  );

  // LOOP FILTER
  hubrotor_pi_filter pi_filter (
    .clk     (clk_ref),
    .rst_n   (rst_sync_n),
    .active  (loop_active),
    .early   (early),
    .ff_en   (ff_en),
    .kp      (kp),
    .ki      (ki),
    .ff_gain (ff_gain),
    .preset  (fine_preset),
    .a       (a),
    .fine    (fine),
    .integ   (integ)
  );

  // PROFILE AND MODULATOR
  hubrotor_profile profile (
    .clk   (clk_ref),
    .rst_n (rst_sync_n),
    .run   (spread_en && loop_active),
    .hold  (hold && loop_active),
    .amax  (amax),
    .step  (step),
    .a     (a)
  );

  hubrotor_modulator modulator (
    .clk   (clk_ref),
    .rst_n (rst_sync_n),
    .a     (a),
    .rot   (rot)
  );

  // MONITOR
  hubrotor_monitor monitor (
    .clk     (clk_ref),
    .rst_n   (rst_sync_n),
    .go      (mon_go),
    .window  (mon_win),
    .mon_q   (mon_q),
    .mon_en  (mon_en),
    .mon_clr (mon_clr),
    .done    (mon_done),
    .count   (mon_count)
  );

endmodule
