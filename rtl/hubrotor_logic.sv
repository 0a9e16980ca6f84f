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
  logic        rot_unlocked;
  logic        mon_go;
  logic [9:0]  amax;
  logic [7:0]  step;
  logic [15:0] kp_reg;
  logic [15:0] ki_reg;
  logic [5:0]  coarse_reg;
  logic [14:0] fine_preset;
  logic [15:0] ff_gain_reg;
  logic [12:0] mon_win;
  logic [15:0] kp_acq_reg;
  logic [15:0] ki_acq_reg;
  logic [15:0] acq_cycles;
  logic [15:0] kp_hz;
  logic [15:0] ki_hz;
  logic [15:0] kp_acq_hz;
  logic [15:0] ki_acq_hz;
  logic [15:0] ff_hz;

  logic        loop_active;
  logic        rot_allowed;
  logic [14:0] preset;
  logic        load;
  logic [14:0] load_value;
  logic [15:0] kp;
  logic [15:0] ki;
  logic [15:0] ff_gain;
  logic [14:0] integ;
  logic        saturated;
  logic        last_decision;  // early as the filter took it on the falling edge
  logic [9:0]  a;
  logic        hold_from_rest; // the edge at which hold lifts A from 0 to AMAX
  logic        rot_request;    // the modulator's rotation, a cycle before the mux takes it
  logic [5:0]  band;           // the sequencer's band on the rising edge

  logic        mon_done;
  logic [19:0] mon_count;
  logic        sequencer_go;
  logic        sequencer_abort;
  logic [12:0] sequencer_window;
  logic        sequencer_window_on;
  logic        sequencer_done;
  logic [19:0] sequencer_count;

  logic [3:0]  sequence_state;
  logic [15:0] fine_gain;
  logic [15:0] coarse_step;
  logic [15:0] kp_cal;
  logic [15:0] ki_cal;
  logic [15:0] kp_acq_cal;
  logic [15:0] ki_acq_cal;
  logic [15:0] ff_cal;
  logic [14:0] preset_cal;

  // RESET
  hubrotor_reset_sync reset_sync (
    .clk        (clk_ref),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  // REGISTERS
  hubrotor_regs regs (
    .clk            (clk_ref),
    .rst_n          (rst_sync_n),
    .addr           (reg_addr),
    .wdata          (reg_wdata),
    .we             (reg_we),
    .rdata          (reg_rdata),
    .dco_en         (dco_en_reg),
    .loop_en        (loop_en),
    .spread_en      (spread_en),
    .hold           (hold),
    .ff_en          (ff_en),
    .cal_en         (cal_en),
    .rot_unlocked   (rot_unlocked),
    .mon_go         (mon_go),
    .amax           (amax),
    .step           (step),
    .kp             (kp_reg),
    .ki             (ki_reg),
    .coarse         (coarse_reg),
    .fine_preset    (fine_preset),
    .ff_gain        (ff_gain_reg),
    .mon_win        (mon_win),
    .kp_acq         (kp_acq_reg),
    .ki_acq         (ki_acq_reg),
    .acq_cycles     (acq_cycles),
    .kp_hz          (kp_hz),
    .ki_hz          (ki_hz),
    .kp_acq_hz      (kp_acq_hz),
    .ki_acq_hz      (ki_acq_hz),
    .ff_hz          (ff_hz),
    .lock           (lock),
    .lol            (lol),
    .cal_done       (cal_done),
    .cal_fail       (cal_fail),
    .mon_done       (mon_done),
    .band           (band),
    .mon_count      (mon_count),
    .integ          (integ),
    .fine_gain      (fine_gain),
    .coarse_step    (coarse_step),
    .a              (a),
    .sequence_state (sequence_state),
    .kp_cal         (kp_cal),
    .ki_cal         (ki_cal),
    .kp_acq_cal     (kp_acq_cal),
    .ki_acq_cal     (ki_acq_cal),
    .ff_cal         (ff_cal),
    .preset_cal     (preset_cal)
  );

  // SEQUENCER
  hubrotor_sequencer sequencer (
    .clk                 (clk_ref),
    .rst_n               (rst_sync_n),
    .dco_en_reg          (dco_en_reg),
    .loop_en_reg         (loop_en),
    .cal_en_reg          (cal_en),
    .spread_en_reg       (spread_en),
    .rot_unlocked_reg    (rot_unlocked),
    .coarse_reg          (coarse_reg),
    .fine_preset_reg     (fine_preset),
    .kp_reg              (kp_reg),
    .ki_reg              (ki_reg),
    .kp_acq_reg          (kp_acq_reg),
    .ki_acq_reg          (ki_acq_reg),
    .acq_cycles_reg      (acq_cycles),
    .ff_gain_reg         (ff_gain_reg),
    .kp_hz_reg           (kp_hz),
    .ki_hz_reg           (ki_hz),
    .kp_acq_hz_reg       (kp_acq_hz),
    .ki_acq_hz_reg       (ki_acq_hz),
    .ff_hz_reg           (ff_hz),
    .last_decision       (last_decision),
    .integ               (integ),
    .saturated           (saturated),
    .rot                 (rot),
    .dco_en              (dco_en),
    .div_rst_n           (div_rst_n),
    .loop_active         (loop_active),
    .rot_allowed         (rot_allowed),
    .coarse              (band),
    .preset              (preset),
    .load                (load),
    .load_value          (load_value),
    .kp                  (kp),
    .ki                  (ki),
    .ff_gain             (ff_gain),
    .sequencer_done      (sequencer_done),
    .sequencer_count     (sequencer_count),
    .sequencer_window_on (sequencer_window_on),
    .sequencer_go        (sequencer_go),
    .sequencer_abort     (sequencer_abort),
    .sequencer_window    (sequencer_window),
    .lock                (lock),
    .lol                 (lol),
    .cal_done            (cal_done),
    .cal_fail            (cal_fail),
    .sequence_state      (sequence_state),
    .fine_gain           (fine_gain),
    .coarse_step         (coarse_step),
    .kp_cal              (kp_cal),
    .ki_cal              (ki_cal),
    .kp_acq_cal          (kp_acq_cal),
    .ki_acq_cal          (ki_acq_cal),
    .ff_cal              (ff_cal),
    .preset_cal          (preset_cal)
  );

  // LOOP FILTER
  hubrotor_pi_filter pi_filter (
    .clk        (clk_ref),
    .rst_n      (rst_sync_n),
    .active     (loop_active),
    .early      (early),
    .ff_en      (ff_en),
    .kp         (kp),
    .ki         (ki),
    .ff_gain    (ff_gain),
    .preset     (preset),
    .load       (load),
    .load_value (load_value),
    .a          (a),
    .fine       (fine),
    .integ      (integ),
    .saturated  (saturated),
    .last_decision (last_decision)
  );

  // BAND TO THE DCO
  // The band leaves on the falling edge with the fine code, so a hop's band and the filter's reload reach
  // the DCO on the same edge.
  always_ff @(negedge clk_ref or negedge rst_sync_n) begin
    if (!rst_sync_n) coarse <= 6'd32;
    else             coarse <= band;
  end

  // PROFILE AND MODULATOR
  // Without ROT_UNLOCKED, rotation waits for lock and stops at once when lock is lost.
  hubrotor_profile profile (
    .clk   (clk_ref),
    .rst_n (rst_sync_n),
    .clear (!rot_allowed),
    .run   (spread_en),
    .hold  (hold),
    .amax  (amax),
    .step  (step),
    .a     (a)
  );

  // The accumulator restarts on the edge at which hold lifts A from 0, so the rotations in hold are centred on
  // the divider phase that the loop settled to. From a running profile it is kept, because its content is then
  // the rotation residue that the loop has been averaging, and a restart would move the divider by up to half a
  // rotation.
  assign hold_from_rest = hold && a == '0;

  hubrotor_modulator modulator (
    .clk   (clk_ref),
    .rst_n (rst_sync_n),
    .clear (!rot_allowed || hold_from_rest),
    .a     (a),
    .rot   (rot_request)
  );

  // ROTATION TIMING
  // The mux takes a rotation in the divided period after the one in which rot is set. The filter's
  // feed-forward reaches the DCO as two half steps on the third and fourth falling edges after A changes,
  // which act as one step on the third rising edge; rot is held back a cycle so that the rotation shortens
  // the divided period that starts there.
  always_ff @(posedge clk_ref or negedge rst_sync_n) begin
    if (!rst_sync_n)       rot <= 1'b0;
    else if (!rot_allowed) rot <= 1'b0;
    else                   rot <= rot_request;
  end

  // MONITOR
  hubrotor_monitor monitor (
    .clk                 (clk_ref),
    .rst_n               (rst_sync_n),
    .user_go             (mon_go),
    .user_window         (mon_win),
    .sequencer_go        (sequencer_go),
    .sequencer_abort     (sequencer_abort),
    .sequencer_window    (sequencer_window),
    .mon_q               (mon_q),
    .mon_en              (mon_en),
    .mon_clr             (mon_clr),
    .user_done           (mon_done),
    .user_count          (mon_count),
    .sequencer_window_on (sequencer_window_on),
    .sequencer_done      (sequencer_done),
    .sequencer_count     (sequencer_count)
  );

endmodule
