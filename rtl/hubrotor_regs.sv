// Register block of the loop logic on the reference clock.
module hubrotor_regs (
  input  logic        clk,
  input  logic        rst_n,

  // PORT
  input  logic [5:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,        // registered, one cycle after addr

  // CONTROL
  output logic        dco_en,
  output logic        loop_en,
  output logic        spread_en,
  output logic        hold,
  output logic        ff_en,
  output logic        cal_en,
  output logic        rot_unlocked,
  output logic        mon_go,       // one-cycle pulse
  output logic [9:0]  amax,
  output logic [7:0]  step,
  output logic [15:0] kp,
  output logic [15:0] ki,
  output logic [5:0]  coarse,
  output logic [14:0] fine_preset,
  output logic [15:0] ff_gain,
  output logic [12:0] mon_win,
  output logic [15:0] kp_acq,
  output logic [15:0] ki_acq,
  output logic [15:0] acq_cycles,
  output logic [15:0] kp_hz,        // 16 Hz a unit
  output logic [15:0] ki_hz,
  output logic [15:0] kp_acq_hz,    // 16 Hz a unit
  output logic [15:0] ki_acq_hz,
  output logic [15:0] ff_hz,        // per unit of A

  // STATUS
  input  logic        lock,
  input  logic        lol,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic        mon_done,
  input  logic [5:0]  band,
  input  logic [19:0] mon_count,
  input  logic [14:0] integ,
  input  logic [15:0] fine_gain,
  input  logic [15:0] coarse_step,
  input  logic [9:0]  a,
  input  logic [3:0]  sequence_state,
  input  logic [15:0] kp_cal,
  input  logic [15:0] ki_cal,
  input  logic [15:0] kp_acq_cal,
  input  logic [15:0] ki_acq_cal,
  input  logic [15:0] ff_cal,
  input  logic [14:0] preset_cal
);

  localparam logic [5:0] ADDR_CTRL         = 6'h00;
  localparam logic [5:0] ADDR_AMAX         = 6'h01;
  localparam logic [5:0] ADDR_STEP         = 6'h02;
  localparam logic [5:0] ADDR_KP           = 6'h03;
  localparam logic [5:0] ADDR_KI           = 6'h04;
  localparam logic [5:0] ADDR_COARSE       = 6'h05;
  localparam logic [5:0] ADDR_FINE_PRESET  = 6'h06;
  localparam logic [5:0] ADDR_FF_GAIN      = 6'h07;
  localparam logic [5:0] ADDR_MON_WIN      = 6'h08;
  localparam logic [5:0] ADDR_MON_COUNT_LO = 6'h09;
  localparam logic [5:0] ADDR_MON_COUNT_HI = 6'h0A;
  localparam logic [5:0] ADDR_STATUS       = 6'h0B;
  localparam logic [5:0] ADDR_INTEG        = 6'h0C;
  localparam logic [5:0] ADDR_FINE_GAIN    = 6'h0D;
  localparam logic [5:0] ADDR_COARSE_STEP  = 6'h0E;
  localparam logic [5:0] ADDR_A            = 6'h0F;
  localparam logic [5:0] ADDR_KP_ACQ       = 6'h10;
  localparam logic [5:0] ADDR_KI_ACQ       = 6'h11;
  localparam logic [5:0] ADDR_ACQ_CYCLES   = 6'h12;
  localparam logic [5:0] ADDR_KP_HZ        = 6'h13;
  localparam logic [5:0] ADDR_KI_HZ        = 6'h14;
  localparam logic [5:0] ADDR_KP_ACQ_HZ    = 6'h15;
  localparam logic [5:0] ADDR_KI_ACQ_HZ    = 6'h16;
  localparam logic [5:0] ADDR_FF_HZ        = 6'h17;
  localparam logic [5:0] ADDR_SEQUENCE     = 6'h18;
  localparam logic [5:0] ADDR_KP_CAL       = 6'h19;
  localparam logic [5:0] ADDR_KI_CAL       = 6'h1A;
  localparam logic [5:0] ADDR_KP_ACQ_CAL   = 6'h1B;
  localparam logic [5:0] ADDR_KI_ACQ_CAL   = 6'h1C;
  localparam logic [5:0] ADDR_FF_CAL       = 6'h1D;
  localparam logic [5:0] ADDR_PRESET_CAL   = 6'h1E;

  localparam logic [9:0]  AMAX_LIMIT = 10'd1000;
  localparam logic [12:0] WIN_MIN    = 13'd4;
  localparam logic [12:0] WIN_MAX    = 13'd4096;

  logic [6:0] ctrl;

  assign {rot_unlocked, cal_en, ff_en, hold, spread_en, loop_en, dco_en} = ctrl;

  // WRITES
  // AMAX and MON_WIN saturate on write, so a read returns the value in use.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl        <= '0;
      mon_go      <= 1'b0;
      amax        <= 10'd800;
      step        <= 8'd5;
      kp          <= 16'd51;
      ki          <= 16'd256;
      coarse      <= 6'd32;
      fine_preset <= 15'(64 << 8);
      ff_gain     <= 16'd1820;
      mon_win     <= 13'd64;
      kp_acq      <= 16'd204;
      ki_acq      <= 16'd4096;
      acq_cycles  <= 16'd0;
      kp_hz       <= 16'd11250;
      ki_hz       <= 16'd3600;
      kp_acq_hz   <= 16'd62500;
      ki_acq_hz   <= 16'd60000;
      ff_hz       <= 16'd25000;
    end else begin
      mon_go <= we && addr == ADDR_CTRL && wdata[7];
      if (we) begin
        case (addr)
          ADDR_CTRL:        ctrl        <= wdata[6:0];
          ADDR_AMAX:        amax        <= wdata > 16'(AMAX_LIMIT) ? AMAX_LIMIT : wdata[9:0];
          ADDR_STEP:        step        <= wdata[7:0];
          ADDR_KP:          kp          <= wdata;
          ADDR_KI:          ki          <= wdata;
          ADDR_COARSE:      coarse      <= wdata[5:0];
          ADDR_FINE_PRESET: fine_preset <= wdata[14:0];
          ADDR_FF_GAIN:     ff_gain     <= wdata;
          ADDR_KP_ACQ:      kp_acq      <= wdata;
          ADDR_KI_ACQ:      ki_acq      <= wdata;
          ADDR_ACQ_CYCLES:  acq_cycles  <= wdata;
          ADDR_KP_HZ:       kp_hz       <= wdata;
          ADDR_KI_HZ:       ki_hz       <= wdata;
          ADDR_KP_ACQ_HZ:   kp_acq_hz   <= wdata;
          ADDR_KI_ACQ_HZ:   ki_acq_hz   <= wdata;
          ADDR_FF_HZ:       ff_hz       <= wdata;
          ADDR_MON_WIN: begin
            if (wdata < 16'(WIN_MIN))      mon_win <= WIN_MIN;
            else if (wdata > 16'(WIN_MAX)) mon_win <= WIN_MAX;
            else                            mon_win <= wdata[12:0];
          end
          default: ;
        endcase
      end
    end
  end

  // READS
  logic [15:0] read_value;

  always_comb begin
    case (addr)
      ADDR_CTRL:         read_value = {9'd0, ctrl};
      ADDR_AMAX:         read_value = {6'd0, amax};
      ADDR_STEP:         read_value = {8'd0, step};
      ADDR_KP:           read_value = kp;
      ADDR_KI:           read_value = ki;
      ADDR_COARSE:       read_value = {10'd0, coarse};
      ADDR_FINE_PRESET:  read_value = {1'b0, fine_preset};
      ADDR_FF_GAIN:      read_value = ff_gain;
      ADDR_MON_WIN:      read_value = {3'd0, mon_win};
      ADDR_MON_COUNT_LO: read_value = mon_count[15:0];
      ADDR_MON_COUNT_HI: read_value = {12'd0, mon_count[19:16]};
      ADDR_STATUS:       read_value = {5'd0, band, mon_done, cal_fail, cal_done, lol, lock};
      ADDR_INTEG:        read_value = {1'b0, integ};
      ADDR_FINE_GAIN:    read_value = fine_gain;
      ADDR_COARSE_STEP:  read_value = coarse_step;
      ADDR_A:            read_value = {6'd0, a};
      ADDR_KP_ACQ:       read_value = kp_acq;
      ADDR_KI_ACQ:       read_value = ki_acq;
      ADDR_ACQ_CYCLES:   read_value = acq_cycles;
      ADDR_KP_HZ:        read_value = kp_hz;
      ADDR_KI_HZ:        read_value = ki_hz;
      ADDR_KP_ACQ_HZ:    read_value = kp_acq_hz;
      ADDR_KI_ACQ_HZ:    read_value = ki_acq_hz;
      ADDR_FF_HZ:        read_value = ff_hz;
      ADDR_SEQUENCE:     read_value = {12'd0, sequence_state};
      ADDR_KP_CAL:       read_value = kp_cal;
      ADDR_KI_CAL:       read_value = ki_cal;
      ADDR_KP_ACQ_CAL:   read_value = kp_acq_cal;
      ADDR_KI_ACQ_CAL:   read_value = ki_acq_cal;
      ADDR_FF_CAL:       read_value = ff_cal;
      ADDR_PRESET_CAL:   read_value = {1'b0, preset_cal};
      default:           read_value = '0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rdata <= '0;
    else        rdata <= read_value;
  end

endmodule
