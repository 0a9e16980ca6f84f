# Loop logic

The loop logic (`hubrotor_logic`) runs on the 250 MHz reference clock. Each cycle it takes the bang-bang decision, updates the PI filter and writes a dithered fine code to the DCO. It also steps the triangular spread profile and its modulo-1000 rotation modulator, runs the frequency monitor and serves the register port. The only logic outside the clk_ref domain is the monitor's upper counter, which is clocked by the falling edge of `mon_q[3]`.

Reset is asserted asynchronously and released through a two-flop synchroniser. Every flop has a reset value, and the reset test confirms that no output is unknown after reset.

| file | module | contents |
|---|---|---|
| rtl/hubrotor_logic.sv | hubrotor_logic | top level |
| rtl/hubrotor_reset_sync.sv | hubrotor_reset_sync | reset synchroniser |
| rtl/hubrotor_regs.sv | hubrotor_regs | register block, registered read data |
| rtl/hubrotor_sequencer.sv | hubrotor_sequencer | dco_en, div_rst_n, band, status bits |
| rtl/hubrotor_pi_filter.sv | hubrotor_pi_filter | integrator, Ki rounding, Kp, feed-forward, dither, clamp |
| rtl/hubrotor_profile.sv | hubrotor_profile | triangle profile and hold |
| rtl/hubrotor_modulator.sv | hubrotor_modulator | first-order delta-sigma, modulo 1000 |
| rtl/hubrotor_monitor.sv | hubrotor_monitor | monitor window, upper counter, count capture |
| rtl/cosim/hubrotor_logic_cosim.sv | hubrotor_logic_cosim | d_cosim wrapper, not product RTL |

## Ports

Every output comes from a flop, so it changes one clock-to-out after clk_ref rises.

| port | dir | width | meaning |
|---|---|---|---|
| clk_ref | in | 1 | 250 MHz reference |
| rst_n | in | 1 | asynchronous reset, synchronous release |
| early | in | 1 | bbpd decision (1 when div led ref), sampled on clk_ref rising |
| mon_q | in | 4 | moncount ripple count, `mon_q[3]` falling clocks the upper counter |
| reg_addr | in | 6 | register address |
| reg_wdata | in | 16 | write data |
| reg_we | in | 1 | write strobe, sampled on clk_ref rising |
| reg_rdata | out | 16 | read data of reg_addr, registered |
| coarse | out | 6 | DCO band |
| fine | out | 7 | DCO fine code |
| dco_en | out | 1 | DCO enable |
| div_rst_n | out | 1 | reset of phase_mux and div16, released 4 cycles after dco_en rises |
| rot | out | 1 | rotation request, at most one per reference cycle |
| mon_en | out | 1 | monitor window |
| mon_clr | out | 1 | monitor clear, 2 cycles before each window |
| lock, lol, cal_done, cal_fail | out | 1 each | status |

## Registers

Registers are 16 bits wide in the clk_ref domain. Unlisted bits and addresses read 0, and writes to read-only registers are ignored.

| addr | name | access | bits | reset |
|---|---|---|---|---|
| 0x00 | CTRL | rw | [0] dco_en, [1] loop_en, [2] spread_en, [3] hold, [4] ff_en, [5] cal_en, [7] mon_go (write 1 to start a window, reads 0) | 0x0000 |
| 0x01 | AMAX | rw | [9:0] profile peak A_max, saturates at 1000 on write | 800 |
| 0x02 | STEP | rw | [7:0] reference cycles per profile step, 0 acts as 1 | 5 |
| 0x03 | KP | rw | [15:0] proportional gain, fine LSB per decision, Q8 | 51 |
| 0x04 | KI | rw | [15:0] integral gain, fine LSB per decision, Q16 | 256 |
| 0x05 | COARSE | rw | [5:0] band for a warm start | 32 |
| 0x06 | FINE_PRESET | rw | [14:0] integrator preset, Q7.8 | 0x4000 |
| 0x07 | FF_GAIN | rw | [15:0] feed-forward, fine LSB per unit of A, Q16 | 1820 |
| 0x08 | MON_WIN | rw | [12:0] monitor window in reference cycles, saturates to 16..4096 on write | 64 |
| 0x09 | MON_COUNT_LO | ro | [15:0] last monitor count, low half | 0 |
| 0x0A | MON_COUNT_HI | ro | [3:0] last monitor count, bits 19:16 | 0 |
| 0x0B | STATUS | ro | [0] lock, [1] lol, [2] cal_done, [3] cal_fail, [4] mon_done, [10:5] band in use | 0 |
| 0x0C | INTEG | ro | [14:0] integrator, Q7.8 | 0 |
| 0x0D | FINE_GAIN | ro | [15:0] calibrated fine gain, reads 0 for now | 0 |
| 0x0E | COARSE_STEP | ro | [15:0] measured coarse step, reads 0 for now | 0 |
| 0x0F | A | ro | [9:0] current profile word A | 0 |

Note that the band reset value (32) shows in STATUS and on `coarse` once reset is released.

## Port timing

We keep the port simple and fully synchronous:

- A write is taken at the clk_ref rising edge where reg_we is high. The register holds the new value after that edge.
- reg_rdata is registered. It shows the register selected by reg_addr at the previous rising edge, so a read needs reg_addr stable for one edge.
- A CTRL field reaches its output one cycle after the write (dco_en, for example, rises at the edge after the write edge). div_rst_n rises 4 edges after dco_en.
- early goes straight into the integrator and fine flops, so fine answers a decision at the same edge that samples it. The bbpd retimes early on the falling edge of ref, which leaves half a cycle for this path.

## Loop filter

The integrator I is Q7.8 and saturates at 0 and 127.996. The loop is closed while loop_en is set and div_rst_n has been released. While it is open, I is loaded with FINE_PRESET every cycle, so closing the loop starts from the preset.

Each closed-loop cycle the decision e is +1 when early is 1 (the DCO is fast) and -1 otherwise. The filter computes:

- the integral step KI' in Q8, with the low byte of KI accumulated in its own residue register so that the mean step keeps the full Q16 precision,
- I(n) = sat(I(n-1) - e·KI'),
- the code P = I(n) - e·KP in Q8, using the updated integrator,
- with ff_en, the code P - round(A·FF_GAIN / 256), also in Q8,
- fine = the integer part of the code plus the carry of a first-order error-feedback accumulator on its eight fraction bits, clamped to 0..127.

The mean of fine over 256 cycles equals the Q8 code exactly. Codes raise the frequency as they rise, so an early decision lowers fine.

## Profile and modulator

The profile word A rises from 0 to AMAX by one every STEP cycles and falls back, so a period is 2·AMAX·STEP cycles (8000 cycles, 31.25 kHz, at the reset values). The modulator adds A to a phase modulo 1000 each cycle, and rot is the carry, so the carry density is exactly A/1000. The fine code and the modulator take the same A register at the same edge.

- The profile runs while spread_en and loop_en are both set and the loop is closed, starting from A = 0.
- When spread_en is cleared, A keeps falling at the profile slope to 0, and rot stops by itself.
- hold sets A = AMAX at once while the loop is closed. The rotation density and the feed-forward both change at the same edge. Clearing hold lets A run down to 0 (or continue the triangle when spread_en is set).
- The feed-forward needs ff_en in every mode, including hold.

## Monitor

Writing CTRL with bit 7 set starts a window. mon_clr is high for 2 cycles, then mon_en is high for exactly MON_WIN cycles. Four cycles after mon_en falls the count {upper, mon_q} is captured into MON_COUNT and mon_done is set. mon_done is cleared when the next window starts, and a mon_go during a window is ignored.

The upper counter (16 bits) counts falling edges of `mon_q[3]` and is cleared asynchronously by mon_clr. The count is therefore 20 bits, which covers a 4096-cycle window at any band. The capture of the upper counter and mon_q has no synchroniser. The counter has stopped several reference cycles before it is read, so the flow must treat these paths as false paths, and `mon_q[3]` needs its own clock definition (up to DCO/16).

## Cosim library

`make cosim` builds build/cosim/hubrotor_logic_cosim.so with `ngspice vlnggen` from the wrapper and rtl/*.sv, in about 11 s of wall time. The wrapper packs the ports into `din[29:0]` and `dout[38:0]`.

| vector | bits |
|---|---|
| din | [0] clk_ref, [1] rst_n, [2] early, [6:3] mon_q, [12:7] reg_addr, [28:13] reg_wdata, [29] reg_we |
| dout | [5:0] coarse, [12:6] fine, [13] dco_en, [14] div_rst_n, [15] rot, [16] mon_en, [17] mon_clr, [18] lock, [19] lol, [20] cal_done, [21] cal_fail, [37:22] reg_rdata, [38] spare (0) |

A deck must respect the following:

- d_cosim takes each vector MSB first. The first input node is `din[29]` (reg_we) and the last is `din[0]` (clk_ref). The first output node is `dout[38]` and the last is `dout[0]`.
- d_cosim delays every output by its `delay` parameter, which is 1 ns when not given. Set it to the clock-to-out that the bench wants (`delay=20p`, for example), because 1 ns is a quarter of the reference period.
- The stock shim that vlnggen compiles tests output bits with a 32-bit shift, which corrupts `dout[31]` and above. The Makefile builds from a corrected copy in the build folder, so a library built by hand with plain `ngspice vlnggen` will show wrong reg_rdata[15:9].

## Not built yet

The band search, gain calibration, lock detection and loss-of-lock detection are not built. Until they are:

- lock, lol, cal_done and cal_fail are driven low, and STATUS reads them as 0,
- cal_en is stored and read back but has no effect, so every start is a warm start from COARSE and FINE_PRESET,
- FINE_GAIN and COARSE_STEP read 0, and the gains are used as written (not scaled by a measured fine gain),
- the profile starts on spread_en with the loop closed instead of after lock, and nothing stops rot on a loss of lock,
- coarse follows the COARSE register, with no band hop.

## Verification

`make lint` runs Verilator lint with -Wall on the product RTL and on the wrapper. `make reset-test` and `make logic-test` run the Icarus benches in tests/logic. The self-check compares every figure with an exact expected value.

| check | case | expected |
|---|---|---|
| carry count | A = 1, 333, 800, 999, 1000, hold, 1000 to 100000 cycles | floor((phase + N·A) / 1000) |
| triangle period | AMAX·STEP = 800·5, 37·3, 5·1 | 2·AMAX·STEP cycles |
| spread off | after a period | A runs down to 0, then rot stays low |
| hold entry | preset 120, FF_GAIN 0x2000, AMAX 800 | fine steps to 20 at the edge where the modulator first adds 800 |
| dither mean | loop open, loop closed with Kp, hold with feed-forward | sum of 256 fine codes equals the Q8 code |
| monitor | windows of 16, 64 and 4096 cycles, behavioural counter at 4.0 to 4.2 GHz | MON_COUNT equals the edges counted, mon_done set |
| div_rst_n | whole run | never high while dco_en is low, released after 4 cycles |
| loop sign | KI = 0x4000, 40 cycles each way | early lowers fine, late raises it |
| registers | reset values, FF_GAIN = 0xFC07 | read back |

Yosys with read_slang synthesises rtl/ without warnings to 2600 generic cells (259 flops). Mapped to the ASAP7 RVT libraries it comes to about 2300 cells and 270 µm², which is inside the 2,000 to 4,000 cell budget. The 10 by 16 bit feed-forward multiplier is the largest single block.
