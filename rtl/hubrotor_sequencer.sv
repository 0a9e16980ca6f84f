// Start-up, band search, gain calibration, lock, loss of lock and band hops of the loop.
module hubrotor_sequencer (
  input  logic        clk,
  input  logic        rst_n,

  // CONTROL
  input  logic        dco_en_reg,
  input  logic        loop_en_reg,
  input  logic        cal_en_reg,
  input  logic        spread_en_reg,
  input  logic        rot_unlocked_reg,
  input  logic [5:0]  coarse_reg,
  input  logic [14:0] fine_preset_reg,
  input  logic [15:0] kp_reg,
  input  logic [15:0] ki_reg,
  input  logic [15:0] kp_acq_reg,
  input  logic [15:0] ki_acq_reg,
  input  logic [15:0] acq_cycles_reg,
  input  logic [15:0] ff_gain_reg,
  input  logic [15:0] kp_hz_reg,
  input  logic [15:0] ki_hz_reg,
  input  logic [15:0] kp_acq_hz_reg,
  input  logic [15:0] ki_acq_hz_reg,
  input  logic [15:0] ff_hz_reg,

  // LOOP
  input  logic        last_decision, // early as the filter took it on the falling edge
  input  logic [14:0] integ,
  input  logic        saturated,
  input  logic        rot,
  output logic        dco_en,
  output logic        div_rst_n,
  output logic        loop_active,
  output logic        rot_allowed,
  output logic [5:0]  coarse,
  output logic [14:0] preset,
  output logic        load,
  output logic [14:0] load_value,
  output logic [15:0] kp,
  output logic [15:0] ki,
  output logic [15:0] ff_gain,

  // MONITOR
  input  logic        sequencer_done,
  input  logic [19:0] sequencer_count,
  input  logic        sequencer_window_on,
  output logic        sequencer_go,
  output logic        sequencer_abort,
  output logic [12:0] sequencer_window,

  // STATUS
  output logic        lock,
  output logic        lol,
  output logic        cal_done,
  output logic        cal_fail,
  output logic [3:0]  sequence_state,
  output logic [15:0] fine_gain,
  output logic [15:0] coarse_step,  // Q7.8
  output logic [15:0] kp_cal,
  output logic [15:0] ki_cal,
  output logic [15:0] kp_acq_cal,
  output logic [15:0] ki_acq_cal,
  output logic [15:0] ff_cal,
  output logic [14:0] preset_cal
);

  typedef enum logic [3:0] {
    OFF, RELEASE, WARM, RESTART, SETTLE, SEARCH, GAIN, SCALE,
    ACQUIRE, STEP_HOME, STEP_ESTIMATE, STEP_AWAY, STEP_BACK, LOCKED, FAIL
  } state_t;

  // Gains in Q8 and Q16 fine LSB are the register in Hz times these factors over FINE_GAIN.
  // FINE_GAIN counts the DCO cycles gained from fine 16 to 112 in 1024 reference cycles, so
  // one fine LSB is FINE_GAIN * 250 MHz / 98304.
  localparam logic [35:0] FACTOR_KP     = 36'd105553;         // 16 Hz units to Q8
  localparam logic [35:0] FACTOR_KI     = 36'd1688850;        // 1 Hz units to Q16
  localparam logic [35:0] FACTOR_CODES  = 36'd1610612736;     // 1024-cycle counts to Q8 fine codes

  localparam logic [1:0]  RELEASE_DELAY  = 2'd3;
  localparam logic [15:0] SETTLE_CYCLES  = 16'd64;
  localparam logic [15:0] PULSE_CYCLES   = 16'd4;
  localparam logic [15:0] AVERAGE_CYCLES = 16'd256;
  localparam logic [6:0]  HOP_CYCLES     = 7'd64;
  localparam logic [12:0] SEARCH_WINDOW  = 13'd64;
  localparam logic [12:0] NEIGHBOUR_WINDOW = 13'd256;
  localparam logic [12:0] GAIN_WINDOW    = 13'd1024;
  localparam logic [12:0] CHECK_WINDOW   = 13'd1024;
  localparam logic [15:0] TARGET_SEARCH  = 16'd1024;          // 4.000 GHz over 64 cycles
  localparam logic [15:0] TARGET_SEARCH_SPREAD = 16'd1021;    // 3.990 GHz
  localparam logic [15:0] TARGET_NEIGHBOUR = 16'd4096;        // 4.000 GHz over 256 cycles
  localparam logic [15:0] TARGET_NEIGHBOUR_SPREAD = 16'd4086; // 3.990 GHz
  localparam logic [19:0] TARGET_GAIN    = 20'd16384;         // 4.000 GHz over 1024 cycles
  localparam logic [19:0] TARGET_GAIN_SPREAD   = 20'd16343;   // 3.990 GHz
  localparam logic [14:0] FINE_MID       = 15'(64 << 8);
  localparam logic [14:0] FINE_LOW       = 15'(16 << 8);
  localparam logic [14:0] FINE_HIGH      = 15'(112 << 8);
  localparam logic [14:0] RELOAD_LOW     = 15'd3789;          // 14.8, lock range less 2 LSB
  localparam logic [14:0] RELOAD_HIGH    = 15'd28979;         // 113.2
  localparam logic [14:0] WAIT_LIMIT     = 15'h7FFF;          // cycles to reach the lock criterion
  localparam logic [14:0] INTEG_LOW      = 15'd3277;          // 12.8, outer 10 %
  localparam logic [14:0] INTEG_HIGH     = 15'd29491;         // 115.2
  localparam logic [14:0] INTEG_MAX      = 15'h7FFF;
  localparam int          BANDS          = 5;                // measured at calibration, home-2 to home+2
  localparam int          CARRIES        = 6;
  localparam logic [2:0]  NO_CARRY       = 3'd6;             // band 63 has no band above
  localparam logic signed [24:0] CHECK_EXPECTED  = 25'sd163840;     // 10 * 16 * 1024
  localparam logic signed [24:0] CHECK_TOLERANCE = 25'sd164;        // 0.1 %

  state_t      state;
  logic [1:0]  release_count;
  logic [15:0] timer;
  logic [3:0]  search_index;
  logic [5:0]  search_band;
  logic [5:0]  band;
  logic        spread_target;
  logic [15:0] count_below;
  logic [15:0] count_centre;
  logic [15:0] count_above;
  logic        below_valid;
  logic        above_valid;
  logic [19:0] count_fine_low;
  logic [1:0]  gain_phase;
  logic [5:0]  home_band;
  logic [15:0] band_counts [BANDS];  // 1024-cycle counts at fine 64, home-2 to home+2
  logic        band_valid [BANDS];
  logic [15:0] pair_scaled;
  logic [1:0]  pair_index;
  logic [1:0]  pair_pass;
  logic [2:0]  scale_index;
  logic        scale_started;
  logic        want_window;
  logic [22:0] integ_sum;
  logic [14:0] integ_home;
  logic        step_up;
  logic [6:0]  hop_count;
  logic        learn_pending;
  logic        learn_averaging;
  logic        learn_ready;
  logic        learn_up;
  logic [2:0]  learn_carry;
  logic [14:0] learn_before;
  logic [14:0] learn_average;
  logic [10:0] rotations;
  logic        warm_lock;
  logic        detector_restart;
  logic [15:0] acq_count;
  logic [14:0] wait_cycles;
  logic        wait_over;

  // DETECTORS
  logic in_lock;
  logic long_run;

  hubrotor_lock_detect lock_detect (
    .clk      (clk),
    .rst_n    (rst_n),
    .active   (loop_active),
    .restart  (detector_restart),
    .early    (last_decision),
    .integ    (integ),
    .in_lock  (in_lock),
    .long_run (long_run)
  );

  // GAIN SCALER
  logic        scaler_start;
  logic [15:0] scaler_divisor;          // fine_gain but for the pair steps' count ratios
  logic [15:0] scaler_operand;
  logic [35:0] scaler_factor;
  logic        scaler_done;
  logic [15:0] scaler_result;

  hubrotor_gain_scaler gain_scaler (
    .clk     (clk),
    .rst_n   (rst_n),
    .start   (scaler_start),
    .operand (scaler_operand),
    .factor  (scaler_factor),
    .divisor (scaler_divisor),
    .done    (scaler_done),
    .result  (scaler_result)
  );

  logic [19:0] preset_span;
  logic [16:0] preset_sum;
  logic [19:0] gain_counts;

  assign gain_counts = sequencer_count - count_fine_low;

  assign preset_sum = 17'(scaler_result) + 17'(FINE_LOW);

  // The profile starts from A = 0 after lock, so the preset is the 4.000 GHz code even with spread
  assign preset_span = TARGET_GAIN - count_fine_low;

  // PAIR STEPS
  // Scale index 5 takes the band pairs from c to c+1 in the order c = home-2, home+1, home-1, home, so that the
  // pairs next to the chosen band are written last and win their carry's entry. The ring's fine codes and bands
  // both move its period (the fine law at tt lies within 0.03 LSB of a straight period line), so a pair's step
  // in fine codes is N_home^2 * (1/N_c - 1/N_c+1) / G for counts N at fine 64 and G counts a code at home. Three
  // passes take the count difference times N_home/N_c and N_home/N_c+1, with four fraction bits, and then over
  // G. The count difference over G alone reads a pair above home 2 to 3 % long and one below as short.
  logic [2:0]  scale_pair;
  logic        scale_skip;
  logic        pair_scaling;
  logic [15:0] pair_low;
  logic [15:0] pair_high;
  logic [15:0] pair_difference;

  always_comb begin
    case (pair_index)
      2'd0:    scale_pair = 3'd0;
      2'd1:    scale_pair = 3'd3;
      2'd2:    scale_pair = 3'd1;
      default: scale_pair = 3'd2;
    endcase
  end

  assign pair_scaling    = scale_index == 3'd5;
  assign pair_low        = band_counts[scale_pair];
  assign pair_high       = band_counts[scale_pair + 3'd1];
  assign pair_difference = pair_high > pair_low ? pair_high - pair_low : 16'd0;
  assign scale_skip      = pair_scaling && !(band_valid[scale_pair] && band_valid[scale_pair + 3'd1]);

  always_comb begin
    scaler_operand = '0;
    scaler_factor  = FACTOR_KI;
    scaler_divisor = fine_gain;
    case (scale_index)
      3'd0: begin scaler_operand = kp_hz_reg;     scaler_factor = FACTOR_KP; end
      3'd1: begin scaler_operand = ki_hz_reg;     scaler_factor = FACTOR_KI; end
      3'd2: begin scaler_operand = kp_acq_hz_reg; scaler_factor = FACTOR_KP; end
      3'd3: begin scaler_operand = ki_acq_hz_reg; scaler_factor = FACTOR_KI; end
      3'd4: begin scaler_operand = ff_hz_reg;     scaler_factor = FACTOR_KI; end
      3'd5: begin
        case (pair_pass)
          2'd0: begin
            scaler_operand = pair_difference;
            scaler_factor  = {band_counts[2], 20'd0};
            scaler_divisor = pair_low;
          end
          2'd1: begin
            scaler_operand = pair_scaled;
            scaler_factor  = {4'd0, band_counts[2], 16'd0};
            scaler_divisor = pair_high;
          end
          default: begin
            scaler_operand = pair_scaled;
            scaler_factor  = FACTOR_CODES >> 4;
          end
        endcase
      end
      default: begin
        scaler_operand = |preset_span[19:16] ? 16'hFFFF : preset_span[15:0];
        scaler_factor  = FACTOR_CODES;
      end
    endcase
  end

  assign scaler_start = state == SCALE && !scale_started && !scale_skip;

  // STEP TABLE
  // The binary coarse bank's step from band c to c+1 depends mostly on its carry, the count of trailing ones
  // of c: the dco bench's band tables give steps 2 to 8 LSB shorter at carries of two bits or more than at
  // carries of none or one, and within about 2 LSB along the bands for each carry. Each entry holds the step of a
  // pair with that carry, measured open-loop at calibration, closed-loop for the pair of the step measurement, and
  // again after every hop across a pair of that carry. A carry never measured takes the step of its own class
  // (carries 0 and 1, or 2 and up), and failing that any measured step.
  localparam logic [1:0] QUALITY_NONE  = 2'd0;
  localparam logic [1:0] QUALITY_OTHER = 2'd1;
  localparam logic [1:0] QUALITY_CLASS = 2'd2;
  localparam logic [1:0] QUALITY_OWN   = 2'd3;

  logic [14:0] step_table [CARRIES];
  logic [1:0]  step_quality [CARRIES];

  function automatic logic [2:0] carry_of(input logic [5:0] lower);
    carry_of = NO_CARRY;
    for (int bit_index = 5; bit_index >= 0; bit_index--)
      if (!lower[bit_index]) carry_of = 3'(bit_index);
  endfunction

  function automatic logic [14:0] saturate_step(input logic [15:0] step);
    return step[15] ? INTEG_MAX : step[14:0];
  endfunction

  logic        step_write;            // a measured step for step_write_carry, from the sequence
  logic        step_clear;
  logic [2:0]  step_write_carry;
  logic [14:0] step_write_value;

  // SEARCH AND CHECK TARGETS
  logic [15:0] target_search;
  logic [15:0] target_neighbour;
  logic [19:0] target_gain;

  assign target_search    = spread_target ? TARGET_SEARCH_SPREAD : TARGET_SEARCH;
  assign target_neighbour = spread_target ? TARGET_NEIGHBOUR_SPREAD : TARGET_NEIGHBOUR;
  assign target_gain   = spread_target ? TARGET_GAIN_SPREAD : TARGET_GAIN;

  function automatic logic [15:0] distance(input logic [15:0] count, input logic [15:0] target);
    return count > target ? count - target : target - count;
  endfunction

  logic [15:0] window_count;
  logic [5:0]  search_result;

  assign window_count  = |sequencer_count[19:16] ? 16'hFFFF : sequencer_count[15:0];
  assign search_result = window_count <= target_search ? band : search_band;

  // Nearest of the band found and its neighbours, from the three search counts
  logic [5:0]  nearest_band;
  logic [15:0] distance_below;
  logic [15:0] distance_centre;
  logic [15:0] distance_above;

  assign distance_below  = distance(count_below, target_neighbour);
  assign distance_centre = distance(count_centre, target_neighbour);
  assign distance_above  = distance(count_above, target_neighbour);

  always_comb begin
    nearest_band = search_band;
    if (below_valid && distance_below < distance_centre)
      nearest_band = search_band - 6'd1;
    if (above_valid && distance_above < distance_centre && !(below_valid && distance_below <= distance_above))
      nearest_band = search_band + 6'd1;
  end

  // Integrator average over AVERAGE_CYCLES, valid in the last cycle of the average
  logic [22:0] integ_total;
  logic [14:0] integ_average;

  assign integ_total   = integ_sum + 23'(integ);
  assign integ_average = integ_total[22:8];

  // Distance of the average from integ_home
  // integ changes on the falling edge, half a cycle before this is taken. The sum's offset from
  // integ_home comes from rising-edge registers alone, so that integ passes a single subtractor:
  // integ_home - average = ceil((home_offset - integ) / 256), average - integ_home = floor((integ - home_offset) / 256).
  logic signed [24:0] home_offset;
  logic signed [24:0] step_below;
  logic signed [24:0] step_above;
  logic [15:0]        step_measured;

  assign home_offset   = $signed({2'b00, integ_home, 8'd0}) - $signed({2'b00, integ_sum});
  assign step_below    = home_offset + 25'sd255 - $signed({10'd0, integ});
  assign step_above    = $signed({10'd0, integ}) - home_offset;
  assign step_measured = step_above < 0 ? 16'(step_below >>> 8) : 16'(step_above >>> 8);

  // Step learned after a hop, from the integrator before it and its average once the loop holds again
  logic signed [15:0] learn_difference;
  logic [14:0]        learn_step;

  assign learn_difference = learn_up ? $signed({1'b0, learn_before}) - $signed({1'b0, learn_average})
                                     : $signed({1'b0, learn_average}) - $signed({1'b0, learn_before});
  assign learn_step       = learn_difference < 0 ? 15'd0 : learn_difference[14:0];

  // Monitor check net of the profile
  // Each rotation in the window takes a tenth of a DCO cycle off the count, so the check is
  // scaled by ten and uses the rotations that the modulator actually sent.
  logic signed [24:0] check_error;
  logic               check_failed;

  assign check_error  = CHECK_EXPECTED - $signed({1'b0, 24'(sequencer_count) * 24'd10}) -
                        $signed({14'd0, rotations});
  assign check_failed = check_error > CHECK_TOLERANCE || check_error < -CHECK_TOLERANCE;

  // Open-loop step of the pair of the step measurement and the predicted integrator in the neighbouring band
  logic [2:0]         step_carry;
  logic [14:0]        step_open_loop;
  logic signed [16:0] step_reload;

  assign step_carry     = carry_of(step_up ? home_band : home_band - 6'd1);
  assign step_open_loop = step_carry == NO_CARRY ? 15'd0 : step_table[step_carry];
  assign step_reload    = step_up ? $signed({2'b00, integ_home}) - $signed({2'b00, step_open_loop})
                                  : $signed({2'b00, integ_home}) + $signed({2'b00, step_open_loop});

  // Integrator reload of a band hop, by the step of the pair that it crosses
  logic [2:0]  carry_above;
  logic [2:0]  carry_below;
  logic [14:0] hop_step_up;
  logic [14:0] hop_step_down;
  logic [15:0] hop_up_value;
  logic [16:0] hop_down_value;

  assign carry_above    = carry_of(band);
  assign carry_below    = carry_of(band - 6'd1);
  assign hop_step_up    = carry_above == NO_CARRY ? 15'd0 : step_table[carry_above];
  assign hop_step_down  = carry_below == NO_CARRY ? 15'd0 : step_table[carry_below];
  assign hop_up_value   = {1'b0, integ} - {1'b0, hop_step_up};
  assign hop_down_value = {2'b00, integ} + {2'b00, hop_step_down};

  // SEQUENCE
  logic closed_state;
  logic loss;

  assign closed_state = state == WARM || state == ACQUIRE || state == STEP_HOME || state == STEP_ESTIMATE ||
                        state == STEP_AWAY || state == STEP_BACK || state == LOCKED;
  assign loop_active  = closed_state && loop_en_reg && div_rst_n;
  assign loss         = loop_active && (long_run || saturated);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= OFF;
      dco_en           <= 1'b0;
      div_rst_n        <= 1'b0;
      release_count    <= '0;
      timer            <= '0;
      search_index     <= '0;
      search_band      <= '0;
      band             <= 6'd32;
      spread_target    <= 1'b0;
      count_below      <= '0;
      count_centre     <= '0;
      count_above      <= '0;
      below_valid      <= 1'b0;
      above_valid      <= 1'b0;
      count_fine_low   <= '0;
      gain_phase       <= '0;
      home_band        <= 6'd32;
      pair_scaled      <= '0;
      pair_index       <= '0;
      pair_pass        <= '0;
      scale_index      <= '0;
      scale_started    <= 1'b0;
      want_window      <= 1'b0;
      integ_sum        <= '0;
      integ_home       <= '0;
      step_up          <= 1'b0;
      hop_count        <= '0;
      learn_pending    <= 1'b0;
      learn_averaging  <= 1'b0;
      learn_ready      <= 1'b0;
      learn_up         <= 1'b0;
      learn_carry      <= '0;
      learn_before     <= '0;
      learn_average    <= '0;
      step_write       <= 1'b0;
      step_clear       <= 1'b0;
      step_write_carry <= '0;
      step_write_value <= '0;
      rotations        <= '0;
      warm_lock        <= 1'b0;
      detector_restart <= 1'b0;
      load             <= 1'b0;
      load_value       <= '0;
      lol              <= 1'b0;
      cal_done         <= 1'b0;
      fine_gain        <= '0;
      coarse_step      <= '0;
      kp_cal           <= '0;
      ki_cal           <= '0;
      kp_acq_cal       <= '0;
      ki_acq_cal       <= '0;
      ff_cal           <= '0;
      preset_cal       <= FINE_MID;
    end else if (!dco_en_reg) begin
      // DCO DISABLE
      // The mux and divider stay in reset while the DCO is stopped, so the mux pointer is
      // reloaded every time the DCO restarts.
      state            <= OFF;
      dco_en           <= 1'b0;
      div_rst_n        <= 1'b0;
      release_count    <= '0;
      want_window      <= 1'b0;
      warm_lock        <= 1'b0;
      load             <= 1'b0;
      detector_restart <= 1'b0;
      cal_done         <= 1'b0;
      learn_pending    <= 1'b0;
      learn_averaging  <= 1'b0;
      learn_ready      <= 1'b0;
      step_write       <= 1'b0;
      step_clear       <= 1'b0;
    end else begin
      load             <= 1'b0;
      detector_restart <= 1'b0;
      step_write       <= 1'b0;
      step_clear       <= 1'b0;

      // Step learning runs in LOCKED alone, so every entry to LOCKED finds it idle
      if (state != LOCKED) begin
        learn_pending   <= 1'b0;
        learn_averaging <= 1'b0;
        learn_ready     <= 1'b0;
      end

      case (state)
        OFF: begin
          dco_en <= 1'b1;
          state  <= RELEASE;
        end

        // DIVIDER RELEASE
        RELEASE: begin
          if (release_count == RELEASE_DELAY) begin
            div_rst_n <= 1'b1;
            timer     <= SETTLE_CYCLES;
            if (cal_en_reg) begin
              state         <= SETTLE;
              band          <= 6'd32;
              spread_target <= spread_en_reg;
            end else state <= WARM;
          end else release_count <= release_count + 2'd1;
        end

        // WARM START
        // Loss of lock is flagged and rot stops, but the loop runs on from where it is.
        WARM: begin
          band <= coarse_reg;
          if (in_lock && loop_active) begin
            warm_lock <= 1'b1;
            lol       <= 1'b0;
          end else if (!loop_active) warm_lock <= 1'b0;
          if (warm_lock && loss) begin
            warm_lock <= 1'b0;
            lol       <= 1'b1;
          end
          if (cal_en_reg) begin
            state     <= RESTART;
            warm_lock <= 1'b0;
            div_rst_n <= 1'b0;
            timer     <= PULSE_CYCLES;
          end
        end

        // RECALIBRATION PULSE
        // div_rst_n drops for a few cycles, which leaves the mux with exactly one enable even
        // if a late rot edge cleared them all.
        RESTART: begin
          want_window <= 1'b0;
          cal_done    <= 1'b0;
          if (timer > 1) timer <= timer - 16'd1;
          else begin
            div_rst_n <= 1'b1;
            timer     <= SETTLE_CYCLES;
            if (cal_en_reg) begin
              state         <= SETTLE;
              band          <= 6'd32;
              spread_target <= spread_en_reg;
            end else state <= WARM;
          end
        end

        SETTLE: begin
          if (timer > 1) timer <= timer - 16'd1;
          else begin
            state        <= SEARCH;
            step_clear   <= 1'b1;
            search_index <= '0;
            search_band  <= '0;
            band         <= 6'd32;
            want_window  <= 1'b1;
          end
        end

        // BAND SEARCH
        // Six binary steps of 64 cycles find the highest band at or below the target. That band
        // and its two neighbours are measured again over 256 cycles, which resolves a coarse step
        // to about 1 MHz, and the nearest is kept.
        SEARCH: if (sequencer_done) begin
          case (search_index)
            4'd6: begin
              count_below  <= window_count;
              band         <= search_band;
              search_index <= 4'd7;
            end
            4'd7: begin
              count_centre <= window_count;
              above_valid  <= search_band != 6'd63;
              if (search_band == 6'd63) begin
                search_index <= 4'd9;
                want_window  <= 1'b0;
              end else begin
                band         <= search_band + 6'd1;
                search_index <= 4'd8;
              end
            end
            4'd8: begin
              count_above  <= window_count;
              search_index <= 4'd9;
              want_window  <= 1'b0;
            end
            default: begin
              search_band <= search_result;
              if (search_index != 4'd5) begin
                band         <= search_result | (6'd16 >> search_index);
                search_index <= search_index + 4'd1;
              end else if (search_result == 6'd0) begin
                below_valid  <= 1'b0;
                band         <= search_result;
                search_index <= 4'd7;
              end else begin
                below_valid  <= 1'b1;
                band         <= search_result - 6'd1;
                search_index <= 4'd6;
              end
            end
          endcase
        end else if (search_index == 4'd9) begin
          band        <= nearest_band;
          home_band   <= nearest_band;
          state       <= GAIN;
          gain_phase  <= '0;
          want_window <= 1'b1;
          for (int index = 0; index < BANDS; index++) band_valid[index] <= 1'b0;
        end

        // GAIN CALIBRATION
        // The fine gain comes from fine 16 and 112 in the chosen band. The bands from two below to two above
        // it are then measured at fine 64, which gives the open-loop steps of the four pairs around it: the
        // reload of the step measurement, and the first steps of the table that band hops reload by.
        GAIN: if (sequencer_done) begin
          case (gain_phase)
            2'd0: begin
              count_fine_low <= sequencer_count;
              gain_phase     <= 2'd1;
            end
            2'd1: begin
              fine_gain  <= sequencer_count <= count_fine_low ? 16'd0 :
                            |gain_counts[19:16] ? 16'hFFFF : gain_counts[15:0];
              step_up    <= home_band == 6'd0 ||
                            (home_band != 6'd63 && (preset_span << 1) >= sequencer_count - count_fine_low);
              gain_phase <= 2'd2;
              if (!(sequencer_count > count_fine_low && count_fine_low <= target_gain &&
                    target_gain <= sequencer_count)) begin
                state       <= FAIL;
                want_window <= 1'b0;
              end else band <= home_band < 6'd2 ? 6'd0 : home_band - 6'd2;
            end
            default: begin
              band_counts[3'(band - home_band + 6'd2)] <= window_count;
              band_valid[3'(band - home_band + 6'd2)]  <= 1'b1;
              if (band == 6'd63 || band == home_band + 6'd2) begin
                want_window   <= 1'b0;
                band          <= home_band;
                state         <= SCALE;
                scale_index   <= '0;
                scale_started <= 1'b0;
                pair_index    <= '0;
                pair_pass     <= '0;
              end else band <= band + 6'd1;
            end
          endcase
        end

        // GAIN SCALING
        SCALE: begin
          if (scaler_start) scale_started <= 1'b1;
          if (scale_skip) begin
            pair_index <= pair_index + 2'd1;
            if (pair_index == 2'd3) scale_index <= scale_index + 3'd1;
          end else if (scaler_done) begin
            scale_started <= 1'b0;
            if (!pair_scaling || (pair_pass == 2'd2 && pair_index == 2'd3)) scale_index <= scale_index + 3'd1;
            if (pair_scaling) begin
              pair_pass <= pair_pass == 2'd2 ? 2'd0 : pair_pass + 2'd1;
              if (pair_pass == 2'd2) pair_index <= pair_index + 2'd1;
            end
            case (scale_index)
              3'd0: kp_cal     <= scaler_result;
              3'd1: ki_cal     <= scaler_result;
              3'd2: kp_acq_cal <= scaler_result;
              3'd3: ki_acq_cal <= scaler_result;
              3'd4: ff_cal     <= scaler_result;
              3'd5: begin
                pair_scaled <= scaler_result;
                if (pair_pass == 2'd2) begin
                  step_write       <= 1'b1;
                  step_write_carry <= carry_of(home_band - 6'd2 + 6'(scale_pair));
                  step_write_value <= saturate_step(scaler_result);
                end
              end
              // The loop closes at once, so the preset goes in through the closed-loop load
              default: begin
                preset_cal <= preset_sum > 17'(INTEG_MAX) ? INTEG_MAX : preset_sum[14:0];
                load       <= 1'b1;
                load_value <= preset_sum > 17'(INTEG_MAX) ? INTEG_MAX : preset_sum[14:0];
                cal_done   <= 1'b1;
                state      <= ACQUIRE;
              end
            endcase
          end
        end

        // ACQUISITION
        // Pull-in from a large phase error gives long runs of equal decisions, so only a rail or
        // the wait limit restarts the calibration here.
        ACQUIRE: begin
          if ((loop_active && saturated) || wait_over) begin
            state     <= RESTART;
            lol       <= 1'b1;
            div_rst_n <= 1'b0;
            timer     <= PULSE_CYCLES;
          end else if (in_lock) begin
            state     <= STEP_HOME;
            timer     <= AVERAGE_CYCLES;
            integ_sum <= '0;
          end
        end

        // CLOSED-LOOP COARSE STEP
        // The integrator is averaged in lock at the chosen band and at one neighbour, and the
        // loop then returns to the chosen band with its own integrator value.
        STEP_HOME, STEP_AWAY: begin
          if (loss) begin
            state     <= RESTART;
            lol       <= 1'b1;
            div_rst_n <= 1'b0;
            timer     <= PULSE_CYCLES;
          end else if (wait_over) begin
            // The neighbouring band never met the lock criterion, so the open-loop step is kept
            coarse_step      <= {1'b0, step_open_loop};
            state            <= STEP_BACK;
            band             <= home_band;
            load             <= 1'b1;
            load_value       <= integ_home;
            detector_restart <= 1'b1;
          end else if (timer != AVERAGE_CYCLES || (in_lock && !detector_restart)) begin
            integ_sum <= integ_total;
            if (timer > 1) timer <= timer - 16'd1;
            else if (state == STEP_HOME) begin
              integ_home <= integ_average;
              state      <= STEP_ESTIMATE;
            end else begin
              coarse_step      <= step_measured;
              step_write       <= 1'b1;
              step_write_carry <= step_carry;
              step_write_value <= saturate_step(step_measured);
              state            <= STEP_BACK;
              band             <= home_band;
              load             <= 1'b1;
              load_value       <= integ_home;
              detector_restart <= 1'b1;
            end
          end
        end

        STEP_ESTIMATE: begin
          if (step_reload < $signed({2'b00, RELOAD_LOW}) || step_reload > $signed({2'b00, RELOAD_HIGH})) begin
            coarse_step <= {1'b0, step_open_loop};
            state       <= LOCKED;
            want_window <= 1'b1;
            rotations   <= '0;
            hop_count   <= '0;
            lol         <= 1'b0;
          end else begin
            state            <= STEP_AWAY;
            band             <= step_up ? home_band + 6'd1 : home_band - 6'd1;
            load             <= 1'b1;
            load_value       <= step_reload[14:0];
            detector_restart <= 1'b1;
            timer            <= AVERAGE_CYCLES;
            integ_sum        <= '0;
          end
        end

        STEP_BACK: begin
          if (loss || wait_over) begin
            state     <= RESTART;
            lol       <= 1'b1;
            div_rst_n <= 1'b0;
            timer     <= PULSE_CYCLES;
          end else if (in_lock && !detector_restart) begin
            state       <= LOCKED;
            want_window <= 1'b1;
            rotations   <= '0;
            hop_count   <= '0;
            lol         <= 1'b0;
          end
        end

        // TRACKING
        LOCKED: begin
          if (sequencer_window_on && rot) rotations <= rotations + 11'd1;
          if (sequencer_done) rotations <= '0;

          // Step learning
          // After a hop the integrator is averaged once the loop meets the lock criterion again, and the
          // difference from its value before the hop is the step of the pair crossed.
          learn_ready <= 1'b0;
          if (learn_pending) begin
            if (!learn_averaging) begin
              if (in_lock && !detector_restart) begin
                learn_averaging <= 1'b1;
                timer           <= AVERAGE_CYCLES;
                integ_sum       <= '0;
              end
            end else begin
              integ_sum <= integ_total;
              if (timer > 1) timer <= timer - 16'd1;
              else begin
                learn_average   <= integ_average;
                learn_ready     <= 1'b1;
                learn_pending   <= 1'b0;
                learn_averaging <= 1'b0;
              end
            end
          end

          // Band hop
          // The integrator is reloaded by the step of the pair crossed, and the lock detector and the
          // acquisition gear restart, so the acquisition gains take up what is left of the reload error.
          if (integ < INTEG_LOW || integ > INTEG_HIGH) begin
            if (hop_count != HOP_CYCLES) hop_count <= hop_count + 7'd1;
          end else hop_count <= '0;
          if (hop_count == HOP_CYCLES && loop_active) begin
            hop_count <= '0;
            if ((integ < INTEG_LOW && band != 6'd0) || (integ > INTEG_HIGH && band != 6'd63)) begin
              load             <= 1'b1;
              detector_restart <= 1'b1;
              learn_pending    <= 1'b1;
              learn_averaging  <= 1'b0;
              learn_ready      <= 1'b0;
              learn_before     <= integ;
            end
            if (integ < INTEG_LOW && band != 6'd0) begin
              band        <= band - 6'd1;
              load_value  <= hop_down_value > 17'(INTEG_MAX) ? INTEG_MAX : hop_down_value[14:0];
              learn_up    <= 1'b0;
              learn_carry <= carry_below;
            end else if (integ > INTEG_HIGH && band != 6'd63) begin
              band        <= band + 6'd1;
              load_value  <= hop_up_value[15] ? 15'd0 : hop_up_value[14:0];
              learn_up    <= 1'b1;
              learn_carry <= carry_above;
            end
          end

          if (loss || (sequencer_done && check_failed)) begin
            state       <= RESTART;
            lol         <= 1'b1;
            want_window <= 1'b0;
            div_rst_n   <= 1'b0;
            timer       <= PULSE_CYCLES;
          end
        end

        // Calibration failure: the loop stays open at the nearest band
        FAIL: ;

        default: state <= OFF;
      endcase

      // A calibrated start left by clearing cal_en continues as a warm start
      if (!cal_en_reg && state != OFF && state != RELEASE && state != WARM && state != RESTART) begin
        state       <= WARM;
        want_window <= 1'b0;
        div_rst_n   <= 1'b1;
      end
    end
  end

  // STEP TABLE WRITES
  // A measured step sets its own carry's entry, every entry of its class not measured yet, and any entry
  // still empty.
  logic        table_write;
  logic [2:0]  table_carry;
  logic [14:0] table_value;

  assign table_write = step_write || learn_ready;
  assign table_carry = step_write ? step_write_carry : learn_carry;
  assign table_value = step_write ? step_write_value : learn_step;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int carry = 0; carry < CARRIES; carry++) begin
        step_table[carry]   <= '0;
        step_quality[carry] <= QUALITY_NONE;
      end
    end else if (step_clear) begin
      for (int carry = 0; carry < CARRIES; carry++) step_quality[carry] <= QUALITY_NONE;
    end else if (table_write && table_carry != NO_CARRY) begin
      for (int carry = 0; carry < CARRIES; carry++) begin
        if (3'(carry) == table_carry) begin
          step_table[carry]   <= table_value;
          step_quality[carry] <= QUALITY_OWN;
        end else if (step_quality[carry] != QUALITY_OWN && (carry >= 2) == (table_carry >= 3'd2)) begin
          step_table[carry]   <= table_value;
          step_quality[carry] <= QUALITY_CLASS;
        end else if (step_quality[carry] == QUALITY_NONE) begin
          step_table[carry]   <= table_value;
          step_quality[carry] <= QUALITY_OTHER;
        end
      end
    end
  end

  // LOCK CRITERION WAIT
  logic waiting;

  assign waiting = loop_active &&
                   (state == ACQUIRE || state == STEP_BACK || (state == STEP_AWAY && timer == AVERAGE_CYCLES));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                                wait_cycles <= '0;
    else if (!waiting || detector_restart)     wait_cycles <= '0;
    else if (!wait_over)                       wait_cycles <= wait_cycles + 15'd1;
  end

  assign wait_over = wait_cycles == WAIT_LIMIT;

  // ACQUISITION GEAR
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                                   acq_count <= '0;
    else if (!loop_active || detector_restart)    acq_count <= '0;
    else if (acq_count != 16'hFFFF)               acq_count <= acq_count + 16'd1;
  end

  logic acquiring;

  assign acquiring = acq_cycles_reg == 16'hFFFF || acq_count < acq_cycles_reg;

  // GAINS AND CODES IN USE
  always_comb begin
    if (state == WARM || state == OFF || state == RELEASE) begin
      kp      = acquiring ? kp_acq_reg : kp_reg;
      ki      = acquiring ? ki_acq_reg : ki_reg;
      ff_gain = ff_gain_reg;
      preset  = fine_preset_reg;
    end else begin
      kp      = acquiring ? kp_acq_cal : kp_cal;
      ki      = acquiring ? ki_acq_cal : ki_cal;
      ff_gain = ff_cal;
      case (state)
        GAIN:    preset = gain_phase == 2'd0 ? FINE_LOW : gain_phase == 2'd1 ? FINE_HIGH : FINE_MID;
        ACQUIRE, STEP_HOME, STEP_ESTIMATE, STEP_AWAY, STEP_BACK, LOCKED: preset = preset_cal;
        default: preset = FINE_MID;
      endcase
    end
  end

  // STATUS AND BAND OUTPUTS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      coarse   <= 6'd32;
      lock     <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      coarse   <= state == WARM || state == OFF || state == RELEASE ? coarse_reg : band;
      lock     <= (state == WARM && warm_lock) || (state == LOCKED && loop_active);
      cal_fail <= state == FAIL;
    end
  end

  assign rot_allowed    = loop_active && (lock || rot_unlocked_reg);
  assign sequencer_go    = want_window && !sequencer_done;
  assign sequencer_abort = !want_window;
  assign sequencer_window = state == LOCKED                         ? CHECK_WINDOW :
                            state == GAIN                           ? GAIN_WINDOW :
                            state == SEARCH && search_index >= 4'd6 ? NEIGHBOUR_WINDOW : SEARCH_WINDOW;
  assign sequence_state = state;

endmodule
