# Loop logic

The loop logic (`hubrotor_logic`) runs on the 250 MHz reference clock. Each cycle it takes the bang-bang decision, updates the PI filter and writes a dithered fine code to the DCO. It steps the triangular spread profile and its modulo-1000 rotation modulator, runs the frequency monitor and serves the register port. A sequencer brings the loop up, either from a cold start (band search and gain calibration) or from a warm start (band and fine code from registers), detects lock and loss of lock, and hops the coarse band when the ring drifts. The only logic outside the clk_ref domain is the monitor's upper counter, which is clocked by the falling edge of `mon_q[3]`.

Reset is asserted asynchronously and released through a two-flop synchroniser. Every flop has a reset value, and the reset test confirms that no output is unknown after reset.

| file | module | contents |
|---|---|---|
| rtl/hubrotor_logic.sv | hubrotor_logic | top level |
| rtl/hubrotor_reset_sync.sv | hubrotor_reset_sync | reset synchroniser |
| rtl/hubrotor_regs.sv | hubrotor_regs | register block, registered read data |
| rtl/hubrotor_sequencer.sv | hubrotor_sequencer | start-up, band search, gain calibration, lock, loss of lock, band hop, gains in use |
| rtl/hubrotor_lock_detect.sv | hubrotor_lock_detect | lock criterion and equal-decision run counter |
| rtl/hubrotor_gain_scaler.sv | hubrotor_gain_scaler | serial multiply and divide by the measured fine gain |
| rtl/hubrotor_pi_filter.sv | hubrotor_pi_filter | integrator, Ki rounding, Kp, feed-forward, dither, clamp, reload |
| rtl/hubrotor_profile.sv | hubrotor_profile | triangle profile and hold |
| rtl/hubrotor_modulator.sv | hubrotor_modulator | first-order delta-sigma, modulo 1000 |
| rtl/hubrotor_monitor.sv | hubrotor_monitor | monitor window shared by the port and the sequencer, upper counter, count capture |
| rtl/cosim/hubrotor_logic_cosim.sv | hubrotor_logic_cosim | d_cosim wrapper, not product RTL |

## Ports

Every output comes from a flop. coarse and fine change one clock-to-out after clk_ref falls, and the others after it rises.

| port | dir | width | meaning |
|---|---|---|---|
| clk_ref | in | 1 | 250 MHz reference |
| rst_n | in | 1 | asynchronous reset, synchronous release |
| early | in | 1 | bbpd decision (1 when div led ref), settled 0.45 to 1.35 ns after clk_ref rises, taken on clk_ref falling by the filter, which registers it there for the lock detector |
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

Registers are 16 bits wide in the clk_ref domain. Unlisted bits and addresses read 0, and writes to read-only registers are ignored. Q8 and Q16 gains are in fine LSB per decision.

| addr | name | access | bits | reset |
|---|---|---|---|---|
| 0x00 | CTRL | rw | [0] dco_en, [1] loop_en, [2] spread_en, [3] hold, [4] ff_en, [5] cal_en, [6] rot_unlocked, [7] mon_go (write 1 to request a window, reads 0) | 0x0000 |
| 0x01 | AMAX | rw | [9:0] profile peak A_max, saturates at 1000 on write | 800 |
| 0x02 | STEP | rw | [7:0] reference cycles per profile step, 0 acts as 1 | 5 |
| 0x03 | KP | rw | [15:0] tracking proportional gain, Q8, warm start | 51 |
| 0x04 | KI | rw | [15:0] tracking integral gain, Q16, warm start | 256 |
| 0x05 | COARSE | rw | [5:0] band for a warm start | 32 |
| 0x06 | FINE_PRESET | rw | [14:0] integrator preset for a warm start, Q7.8 | 0x4000 |
| 0x07 | FF_GAIN | rw | [15:0] feed-forward for a warm start, fine LSB per unit of A, Q16 | 1820 |
| 0x08 | MON_WIN | rw | [12:0] monitor window in reference cycles, saturates to 4..4096 on write | 64 |
| 0x09 | MON_COUNT_LO | ro | [15:0] count of the last window requested through CTRL, low half | 0 |
| 0x0A | MON_COUNT_HI | ro | [3:0] same count, bits 19:16 | 0 |
| 0x0B | STATUS | ro | [0] lock, [1] lol, [2] cal_done, [3] cal_fail, [4] mon_done, [10:5] band in use | 0 |
| 0x0C | INTEG | ro | [14:0] integrator, Q7.8 | 0 |
| 0x0D | FINE_GAIN | ro | [15:0] DCO cycles gained from fine 16 to 112 over 1024 reference cycles | 0 |
| 0x0E | COARSE_STEP | ro | [15:0] coarse step of the closed-loop step measurement in fine LSB, Q7.8 | 0 |
| 0x0F | A | ro | [9:0] current profile word A | 0 |
| 0x10 | KP_ACQ | rw | [15:0] acquisition proportional gain, Q8, warm start | 204 |
| 0x11 | KI_ACQ | rw | [15:0] acquisition integral gain, Q16, warm start | 4096 |
| 0x12 | ACQ_CYCLES | rw | [15:0] reference cycles with the acquisition gains after the loop closes and after each band hop, 0xFFFF keeps them | 0 |
| 0x13 | KP_HZ | rw | [15:0] tracking proportional gain for a cold start, 16 Hz a unit | 11250 (180 kHz) |
| 0x14 | KI_HZ | rw | [15:0] tracking integral gain for a cold start, Hz | 3600 |
| 0x15 | KP_ACQ_HZ | rw | [15:0] acquisition proportional gain for a cold start, 16 Hz a unit | 62500 (1 MHz) |
| 0x16 | KI_ACQ_HZ | rw | [15:0] acquisition integral gain for a cold start, Hz | 60000 |
| 0x17 | FF_HZ | rw | [15:0] feed-forward for a cold start, Hz per unit of A | 25000 |
| 0x18 | SEQUENCE | ro | [3:0] sequencer state (table below) | 0 |
| 0x19 | KP_CAL | ro | [15:0] KP_HZ scaled to Q8 | 0 |
| 0x1A | KI_CAL | ro | [15:0] KI_HZ scaled to Q16 | 0 |
| 0x1B | KP_ACQ_CAL | ro | [15:0] KP_ACQ_HZ scaled to Q8 | 0 |
| 0x1C | KI_ACQ_CAL | ro | [15:0] KI_ACQ_HZ scaled to Q16 | 0 |
| 0x1D | FF_CAL | ro | [15:0] FF_HZ scaled to Q16 | 0 |
| 0x1E | PRESET_CAL | ro | [14:0] calibrated integrator preset, Q7.8 | 0x4000 |

Note that the band reset value (32) shows in STATUS and on `coarse` once reset is released. ACQ_CYCLES resets to 0, so a warm start that writes only KP and KI behaves as before the acquisition gear was added. A cold start should write ACQ_CYCLES (the testbench uses 4096).

## Port timing

We keep the port simple and fully synchronous:

- A write is taken at the clk_ref rising edge where reg_we is high. The register holds the new value after that edge.
- Reset is released through two flops, so the first edge that takes a write is the third rising edge after rst_n rises. A write at either of the first two is lost, and the register keeps its reset value.
- reg_rdata is registered. It shows the register selected by reg_addr at the previous rising edge, so a read needs reg_addr stable for one edge.
- A CTRL field reaches its output one cycle after the write (dco_en, for example, rises at the edge after the write edge). div_rst_n rises 4 edges after dco_en.
- The bbpd retimes its decision on ref delayed through an inverter chain, so early changes 0.45 to 1.35 ns after clk_ref rises and then holds for a cycle. The filter takes it on the falling edge, half a cycle after the decision is taken, and registers it there (last_decision) for the dither residue and the lock detector, so early feeds only one multiplexer ahead of the falling-edge registers.
- coarse and fine leave on the falling edge, so a band hop and the filter's reload reach the DCO together.

## Sequences

The sequencer state reads in SEQUENCE.

| code | state | what happens |
|---|---|---|
| 0 | OFF | DCO stopped, mux and divider in reset |
| 1 | RELEASE | DCO running, divider released after 4 cycles |
| 2 | WARM | warm start, loop closed by loop_en |
| 3 | RESTART | div_rst_n held low for 4 cycles before a recalibration |
| 4 | SETTLE | 64 cycles at coarse 32, fine 64 |
| 5 | SEARCH | band search |
| 6 | GAIN | fine gain and step windows |
| 7 | SCALE | gains, feed-forward and preset scaled by the fine gain |
| 8 | ACQUIRE | loop closed at the chosen band, waiting for the lock criterion |
| 9 | STEP_HOME | integrator averaged over 256 cycles at the chosen band |
| 10 | STEP_ESTIMATE | reload for the neighbouring band |
| 11 | STEP_AWAY | lock criterion and integrator average in the neighbouring band |
| 12 | STEP_BACK | back at the chosen band, waiting for the lock criterion |
| 13 | LOCKED | lock asserted, tracking, band hops, monitor check |
| 14 | FAIL | calibration failed, loop open at the nearest band |

### Cold start

A cold start is a write of CTRL with dco_en, loop_en and cal_en set. The sequencer enables the DCO at coarse 32 and fine 64, releases the divider 4 cycles later and waits 64 cycles.

- **Band search.** Six binary steps over the 64 bands, each a 64-cycle monitor window at fine 64, find the highest band whose count is at or below the target. The target is 1024 counts (4.000 GHz), or 1021 (3.990 GHz, the centre of the spread) when spread_en is set at the start. That band and its two neighbours are measured again over 256-cycle windows (target 4096 or 4086), and the one nearest the target is kept. The longer windows resolve about 1 MHz, because a 64-cycle count (3.9 MHz a count) often ties two bands at ff.
- **Gain calibration.** Open loop at the chosen band, 1024-cycle windows at fine 16 and 112 give FINE_GAIN. One fine LSB is FINE_GAIN · 250 MHz / 98304 (2543 Hz a count, 0.2 % at tt). The target must lie between the two counts, otherwise the calibration fails. Five more 1024-cycle windows at fine 64 measure the bands from two below to two above the chosen one (fewer at the ends of the range), which gives the steps of the four band pairs around it.
- **Scaling.** One serial multiply-divide unit computes KP_CAL, KI_CAL, KP_ACQ_CAL, KI_ACQ_CAL and FF_CAL from the Hz registers and FINE_GAIN, the four pair steps, and PRESET_CAL as the fine code that the two gain windows put on 4.000 GHz. The preset is the 4.000 GHz code even with spread, because the profile starts from A = 0 after lock. The unit takes about 70 cycles per value and three per pair step.
- **Pair steps.** The ring's fine codes and its bands both move its period (the fine law of the 4 GHz band at tt lies within 0.03 LSB of a straight period line), so the step from band c to c+1 in fine codes is N_home² · (1/N_c − 1/N_c+1) / G, for counts N at fine 64 and G counts a code at the chosen band. The unit forms it as the count difference times N_home/N_c and N_home/N_c+1, then over G. Taken in frequency alone, the step of a pair above the chosen band reads 2 to 3 % long and one below as short, 1 to 2 LSB.
- **Acquisition.** The loop closes with the integrator at PRESET_CAL and the acquisition gains for ACQ_CYCLES cycles. The lock criterion is both decisions in each of eight consecutive 8-cycle slices (64 cycles) with the integrator inside its middle 80 % (12.8 to 115.2). Pull-in from a large phase error gives long runs of equal decisions, so in this state only an integrator rail, or 32767 cycles without the lock criterion, restarts the calibration.
- **Closed-loop coarse step.** In lock, the integrator is averaged over 256 cycles. The loop then moves to the neighbour on the side of the operating point with the integrator reloaded by that pair's open-loop step, waits for the lock criterion again and averages once more. COARSE_STEP is the difference, it replaces the open-loop step of that pair's carry in the step table, and the loop returns to the chosen band with its own averaged integrator. The open-loop step, good to about 0.4 LSB, is kept instead when the reload would fall outside 14.8 to 113.2 (the lock range less 2 LSB), or when the neighbouring band does not meet the lock criterion within 32767 cycles. On the ff line below this happens whenever the operating point is near mid-range.
- **Lock.** lock and cal_done are asserted, lol is cleared, and the profile may start.

The sequence takes about 10,500 to 12,000 reference cycles (42 to 48 µs) in the logic bench, and most of it is fixed by the windows.

| phase | reference cycles |
|---|---|
| release and settle | 68 |
| binary search, 6 windows of 64 | about 430 |
| neighbour check, 3 windows of 256 | about 790 |
| gain and step windows, 7 of 1024 | about 7220 |
| scaling, 5 gains, 4 pair steps and the preset | about 1280 |
| acquisition | about 500 to 2000 in the bench, with the acquisition gear |
| closed-loop step | about 650 to 900 |

### Tracking and loss of lock

While locked, the sequencer runs 1024-cycle monitor windows back to back and checks each count against 16 · 1024 less a tenth of the rotations sent during the window. Loss of lock is flagged on any of:

- a window count off its target by more than 0.1 % (16 counts),
- 1024 equal decisions in a row,
- the integrator meeting a rail.

DCO noise gives runs of 32 equal decisions every microsecond or two (the bench sees runs over 80 at tt), so a short run never counts as a loss. The same three rules apply during the step measurement, and the return to the chosen band also restarts the calibration when it does not meet the lock criterion within 32767 cycles. On a loss, rot stops and the profile returns to A = 0 at once, lol is set and lock falls one cycle later, and the sequencer recalibrates from RESTART. The recalibration starts with div_rst_n low for 4 cycles, which gives the mux exactly one enable again even if a late rot edge left it with none.

A **band hop** is made when the integrator stays in its outer 10 % for 64 cycles. The integrator holds the loop's code net of the feed-forward, so the profile alone never causes a hop. The band moves by one and the integrator is reloaded in the same cycle by the step of the pair that the hop crosses. The lock detector and the acquisition gear restart with it, so the acquisition gains hold for ACQ_CYCLES cycles and take up what is left of the reload error (with ACQ_CYCLES at 0 a hop stays at the tracking gains).

The binary coarse bank's step between two bands depends mostly on the carry, the number of trailing ones of the lower band. In the dco bench's band tables a pair with a carry of two bits or more steps 2 to 8 LSB shorter than one with a carry of none or one, and pairs with the same carry lie within about 2 LSB of each other along the bands. The sequencer therefore keeps one step for each carry, 0 to 5:

- calibration writes the four pairs around the chosen band, the two next to it last, so that their own steps stand,
- the closed-loop step measurement overwrites its pair's carry,
- after every hop the integrator is averaged over 256 cycles once the loop meets the lock criterion again, and its distance from the integrator before the hop is written back as the step of the carry crossed,
- a carry not yet measured takes a measured step of its class (carries 0 and 1, or 2 and up), or any measured step when its class has none.

The steps next to the chosen band are exact to the open-loop windows, so a hop onto either neighbour of any chosen band reloads within about 0.4 LSB. A carry that calibration did not reach (3, 4 or 5 for most bands) is first crossed with its class's step, and then relearned.

### Warm start

With cal_en clear, the start works as before the sequencer was added: coarse comes from COARSE, the integrator preset from FINE_PRESET, and the loop closes when loop_en is set. KP, KI, KP_ACQ, KI_ACQ, ACQ_CYCLES and FF_GAIN are used as written. Lock is asserted on the same criterion. A loss of lock clears lock and sets lol, but the loop runs on from where it is, with no recalibration and no band hop. Setting cal_en during a warm start starts a recalibration.

### Spread, hold and rotation

Without rot_unlocked, rot is held low and A held at 0 until lock is asserted, and both return there at once on a loss of lock. With rot_unlocked (a warm start from a state known to be locked, as in the transistor benches) the profile and rotation run as soon as the loop is closed.

- The profile starts from A = 0 after lock and rises by one every STEP cycles to AMAX and back, so a period is 2 · AMAX · STEP cycles (8000 cycles, 31.25 kHz, at the reset values).
- When spread_en is cleared, A falls at the profile slope to 0, and rot stops by itself.
- hold sets A = AMAX at once. The modulator takes it on the next edge, and rot follows a cycle later. The feed-forward reaches fine as two half steps on the falling edges of that cycle and the next, which act as one step on the rising edge between them. The mux samples rot at tc and shortens the divided period after the one in which rot was set, which is the period that starts on that edge. Clearing hold lets A run down to 0, or continue the triangle when spread_en is set.
- The modulator restarts at half its modulus (500) whenever rotation is stopped, so the count of rotations stays within half a rotation of the running sum of A from the first cycle.
- The modulator also restarts at 500 on the edge at which hold lifts A from 0. A spread run that has ended leaves the accumulator anywhere, and at A = 800 that would move the mean of the rotation residue in hold by up to 0.4 of a rotation (10 ps) from the phase the loop held before. When hold is set with the profile running, the accumulator is kept. Its content is then the residue that the loop has been averaging, so a restart would move the divider by up to half a rotation.
- The loop_spread bench sets rot_unlocked in the same write as hold, so the accumulator is held at 500 up to that edge and the restart changes nothing there. loop_spread at tt on the schematic gave the same waveforms and figures with the logic of a6fdb0e as with that of 67bf349. The restart itself is checked only in the logic benches.
- The feed-forward needs ff_en in every mode.

### DCO disable

Clearing dco_en stops the DCO and holds the mux and divider in reset, and the sequencer returns to OFF. When dco_en is set again, the divider is released 4 cycles after dco_en rises and the chosen start runs again from the beginning.

## Loop filter

The integrator I is Q7.8 and saturates at 0 and 127.996. While the loop is open, I is loaded with the preset of the current state every cycle. The sequencer can also load I in a closed loop (at the close of a cold start, on a band hop and during the step measurement).

Each closed-loop cycle the decision e is +1 when early is 1 (the DCO is fast) and -1 otherwise. The filter computes:

- the integral step KI' in Q8, with the low byte of KI accumulated in its own residue register so that the mean step keeps the full Q16 precision,
- I(n) = sat(I(n-1) - e·KI'),
- the code P = I(n) - e·KP in Q8, using the updated integrator,
- with ff_en, the code P less the mean of round(A·FF / 256) over the last two cycles, also in Q8,
- fine = the integer part of the code, taken with an arithmetic shift, plus the carry of a first-order error-feedback accumulator on its eight fraction bits, clamped to 0..127.

The mean of fine over 256 cycles equals the Q8 code exactly. Codes raise the frequency as they rise, so an early decision lowers fine.

### Timing

The filter's state (I, both residues and the rail flag) and fine are registered on the falling edge of clk_ref, so a decision changes fine half a cycle after the reference edge at which it was taken. Its inputs from the rising-edge logic (loop closed, load, load value, preset, KP, KI and the feed-forward) are first held in falling-edge stage registers, which gives every adder a full cycle. The next state is computed for both decisions. early selects between them only for the seven fine bits, before their registers; the integrator, the rail flag and the dither residue register both and take the registered decision after the registers, so early loads eight flops in all. A load or gain change made on a rising edge therefore reaches fine on the falling edge a cycle and a half later.

The product A·FF is registered on the rising edge, and the code takes the mean of the last two products. A step of A reaches fine as two half steps on the third and fourth falling edges after A changes, which act as one step on the third rising edge. rot is held a cycle after the modulator, so the rotation shortens the divided period that starts on that edge.

The sequencer reads I half a cycle after it changes. The closed-loop step is therefore formed from the distance between integ_home and the running sum, which comes from rising-edge registers, so that I passes a single subtractor on its way to COARSE_STEP.

### Gains

The cold-start gains are given in Hz and scaled by the measured fine LSB: KP_CAL = KP_HZ · 16 · 256 / LSB and KI_CAL = KI_HZ · 65536 / LSB, rounded and saturated to 16 bits. The feed-forward is FF_HZ · 65536 / LSB, where 25 kHz per unit of A is a tenth of 250 MHz over 1000.

The default tracking gains (180 kHz and 3.6 kHz) are twice and four times the values derived from a detector gain of √(2/π)/σ with σ = 1.4 ps. With the DCO random walk of the budget (0.63 ps a reference cycle), 90 kHz lets the phase error grow to 4.6 ps rms in the logic bench, which lowers the detector gain and takes the loop to about 0.6 MHz. At 180 kHz the bench measures about 2 ps rms (1.9 ps in its noise case), which gives about 2.3 MHz. The acquisition gains (1 MHz and 60 kHz) bring the loop from its preset to the lock criterion in about 1000 cycles in the bench. With ACQ_CYCLES at 0 the tracking gains alone take several thousand cycles, which the bench also covers.

## Monitor

Writing CTRL with bit 7 set requests a window of MON_WIN cycles. mon_clr is high for 2 cycles, then mon_en is high for exactly the window. Four cycles after mon_en falls the count {upper, mon_q} is captured and the window is done. Windows requested through CTRL set mon_done and MON_COUNT. mon_done is cleared when the next such window starts.

The sequencer uses the same monitor for its own windows (64, 256 and 1024 cycles). A request through CTRL starts at once when the monitor is free, with the same timing as before the sequencer shared it. Otherwise it waits for the running window to end and goes ahead of the sequencer's next one, so register windows back to back are served without a gap while the loop is locked. A sequencer window is dropped without a result when the sequence that asked for it is left, so that a stale count never reaches the next search.

The upper counter (16 bits) counts falling edges of `mon_q[3]` and is cleared asynchronously by mon_clr. The count is therefore 20 bits, which covers a 4096-cycle window at any band. The capture of the upper counter and mon_q has no synchroniser. The counter has stopped several reference cycles before it is read, so the flow must treat these paths as false paths, and `mon_q[3]` needs its own clock definition (up to DCO/16).

## Cosim library

`make cosim` builds build/cosim/hubrotor_logic_cosim.so with `ngspice vlnggen` from the wrapper and rtl/*.sv, in about 11 s of wall time. The wrapper packs the ports into `din[29:0]` and `dout[38:0]`.

| vector | bits |
|---|---|
| din | [0] clk_ref, [1] rst_n, [2] early, [6:3] mon_q, [12:7] reg_addr, [28:13] reg_wdata, [29] reg_we |
| dout | [5:0] coarse, [12:6] fine, [13] dco_en, [14] div_rst_n, [15] rot, [16] mon_en, [17] mon_clr, [18] lock, [19] lol, [20] cal_done, [21] cal_fail, [37:22] reg_rdata, [38] spare (0) |

The library is built in build/cosim/work and copied into place under a temporary name, then renamed, so a reader never sees a partial file and a failed build leaves the previous library. The stock shim that vlnggen compiles tests output bits with a 32-bit shift, which corrupts `dout[31]` and above. The build writes a corrected copy into the working folder, which vlnggen searches first, and checks in its log that this copy was compiled. A sourcepath in .spiceinit is not used, because ngspice lowercases that line and a path with capitals would be lost. A library built by hand with plain `ngspice vlnggen` will show wrong reg_rdata[15:9].

A deck must respect the following:

- d_cosim takes each vector MSB first. The first input node is `din[29]` (reg_we) and the last is `din[0]` (clk_ref). The first output node is `dout[38]` and the last is `dout[0]`.
- d_cosim delays every output by its `delay` parameter, which is 1 ns when not given. Set it to the clock-to-out that the bench wants (`delay=20p`, for example), because 1 ns is a quarter of the reference period.

## Verification

`make lint` runs Verilator lint with -Wall on the product RTL and on the wrapper, with no warning. `make reset-test` and `make logic-test` run the Icarus benches in tests/logic, and the self-check compares every figure with an exact expected value. The testbench drives early 1 ns after clk_ref rises, as the detector does, and reads fine after the falling edge.

| check | case | expected |
|---|---|---|
| carry count | A = 1, 333, 800, 999, 1000, hold, 1000 to 100000 cycles | floor((phase + N·A) / 1000) rotations on rot, a cycle behind the modulator |
| triangle period | AMAX·STEP = 800·5, 37·3, 5·1 | 2·AMAX·STEP cycles |
| spread off | after a period | A runs down to 0, then rot stays low |
| hold entry | preset 120, FF_GAIN 0x2000, AMAX 800 | the first rotation two edges after A = 800 |
| hold entry from rest | spread run at AMAX 800 and STEP 1 run down to A = 0, then hold | accumulator 500 at A = 800 whatever the run left, rotation count floor((500 + n·800) / 1000) over 20 cycles |
| feed-forward half steps | as hold entry | fine 70 on the falling edge of the first rotation's cycle and 20 on the next, with no other value |
| dither mean | loop open, loop closed with Kp, hold with feed-forward | sum of 256 fine codes equals the Q8 code |
| clamp | codes 10 - 100, -1 and 136 | fine 0, 0 and 127 |
| acquisition gear | ACQ_CYCLES 10, 1 and 0xFFFF | acquisition gain for exactly that many cycles |
| rotation before lock | spread and hold without rot_unlocked | no rot, A = 0 |
| monitor | windows of 4, 16, 64 and 4096 cycles, behavioural counter at 4.0 to 4.2 GHz | MON_COUNT equals the edges counted, mon_done set |
| div_rst_n | whole run | never high while dco_en is low, released after 4 cycles |
| loop sign | KI = 0x4000, 40 cycles each way | early lowers fine, late raises it |
| registers | reset values, FF_GAIN = 0xFC07, MON_WIN = 1, CTRL bit 6 | read back |
| write after reset | writes at the first three edges after rst_n rises | first two lost, third taken |

The clamp cases fail on the unsigned part-select that the filter used before (both low cases gave 127).

### Loop bench

`make build` builds the Verilator bench tests/verilator/logic_bench.cpp, and the logic bench command runs it with the Icarus reset test. The bench closes the loop around a behavioural DCO, mux, divider, counter and detector, advanced in eight slices a reference cycle. The DCO's period is linear in both codes, as the ring's is (its fine law lies within 0.03 LSB of a straight period line at tt, and a band's step in period is the same at fine 0 and 127 to about half an LSB). The DCO of every case is a table of each band's frequency at fine 0 and 127. Each line below gives the frequency at fine 0 of one band, the step to the next band and the fine LSB there, from which the bench makes its table, and its checks take the step in codes and the LSB that calibration sees from the same law. The hop cases use the dco bench's band tables instead (tests/cases/logic, generated by `make hop-tables` from the dco bench at tt, ss and ff on the tree of 760d877), with the period linear in the fine code between fine 0 and 127 of each band. The DCO carries a random walk of 0.63 ps a reference cycle, which is L(1 MHz) = -88 dBc/Hz at 4 GHz (the ss budget), and the detector sees 1 ps rms of white jitter, both from fixed seeds. The decision taken at a reference edge is presented to the logic 1 ns later and held until 1 ns after the next edge, as the detector's retiming gives it, and the DCO takes fine and coarse from the falling edge on. A rotation shortens the divided period after the one in which rot is set, as in the phase_mux cell. `hubrotor_logic_bench trace` prints every state change.

| line | f_band at band | step | fine LSB | source |
|---|---|---|---|---|
| tt | 3.8874 GHz at 42 | 68.59 MHz | 1.467 MHz | model fit of the loop bench at tt |
| ss | 3.872 GHz at 30 | 64.0 MHz | 2.56 MHz | fine LSB of the plan, fine range 5.1 steps |
| ff | 3.9475 GHz at 52 | 56.0 MHz | 0.75 MHz | fine LSB of the plan, fine range 1.7 steps |

The results below are from the bench built on the tree of 34b13ce (RTL, behavioural loop). A case passes when every check in it holds. "In lock" below means every reference edge within ±40 ps of its divider edge, the mean frequency within 100 ppm of (16 - 0.1·density) · 250 MHz, and neither a drop of lock nor lol.

| case | checks | result |
|---|---|---|
| cold start, tt line | lock, nearest band, FINE_GAIN within 2 %, COARSE_STEP within 1 LSB, in lock for 4000 cycles | lock after 10936 cycles, 1.5386 MHz (line 1.5412), 45.96 LSB (line 45.94) |
| cold start, ss line | as above | 11096 cycles, 2.7008 MHz (2.7017), 24.58 LSB (24.59) |
| cold start, ff line | as above, step from the open-loop windows | 11925 cycles, 0.7680 MHz (0.7686), 73.95 LSB (73.62) |
| warm start | band from COARSE, lock, in lock for 4000 cycles | pass |
| cold start with spread | band nearest 3.990 GHz, A = 0 at lock, in lock for 17000 cycles with rotation | pass |
| target midway between bands | lock in either band, in lock | pass |
| target across a coarse step | 16 places a line at all three lines, a third with spread, a fifth with ACQ_CYCLES 0, a quarter without noise: lock, COARSE_STEP within 1 LSB, in lock for 2000 cycles | pass, 48 cold starts |
| calibration that cannot succeed (whole range under 2.9 GHz) | cal_fail, never lock, band 63, fine 64, STATUS | pass, cal_fail_flagged = 1 |
| DCO noise | 20000 cycles in lock, no lol, runs of 32 equal decisions do occur | 2.0 ps rms, 11.8 ps worst, longest run 94 |
| profile | both turn-arounds at A_max and 0, in lock, rot stops after A reaches 0 | pass |
| hold at full depth | A = A_max a cycle after the write, in lock in hold and after exit | pass |
| hold entry from rest | after a spread run, A = 0 and the accumulator set to 0, 100, ..., 900, no noise: mean phase error over the first ten edges with feed-forward and rotation within 2.5 ps of the mean over the 20 edges before the write, lock held | largest step 0.03 ps, and -9.55 to 9.67 ps with the logic of 67bf349, which kept the accumulator (on the straight frequency lines of that time) |
| forced band hop with spread on | ring slows by one step over 60000 cycles, exactly one hop up, reload within 1 LSB of COARSE_STEP, in lock | one hop 42 to 43, reload 45.89 LSB |
| single hops on the band tables | 24 cold starts on the dco bench's band tables at tt, ss and ff and on copies with steps 10 % longer and 8 % shorter either side of the chosen band, 4.000 GHz at fine 46 or 82, spread off, ACQ_CYCLES 2048; every band scaled until one hop up or down, the last 0.4 MHz at 300 ppm/ms; 20000 cycles after the hop | exactly one hop each; 0 loss-of-lock events, reload errors -0.29 to 0.39 LSB, worst phase error 13.5 ps |
| hops in a row on the band tables | one run each way at tt, ss and ff from 4.000 GHz at fine 64, up to eight hops, the last 0.4 MHz of each and 3000 cycles after it at 60 Hz a cycle | 43 hops, 0 loss-of-lock events; worst phase error 15.5 ps but at three hops: 110 ps at tt 47 to 48 (carry 4, first crossed), 56 and 72 ps at ss 57 to 56 and 55 to 54 (carry 0, table steps 1.7 LSB off the one learned two bands away) |
| DCO disable and re-enable, pointer corrupted | outputs off, release 4 cycles after dco_en, mux restored, lock again | pass |
| mux with no enable | lol after more than 32 equal decisions, rot and lock low a cycle later, div_rst_n pulse, lock again | pass |
| reset in every sequencer state | each of the 15 states reached, reset values on every output, OFF after release, lock again after a reset in LOCKED | pass |

The whole bench runs in about 19 s of CPU time, 15 s of it in the hop cases. The fault tests/logic/faults/short_equal_run.patch (loss of lock after 32 equal decisions) makes 102 checks fail and gives 197 loss-of-lock events in the hop cases. The fault tests/logic/faults/hop_single_step.patch (every hop reloads by COARSE_STEP) fails no check of the other cases and gives 7 loss-of-lock events, up to 4028 ps after a single hop, which the row logic_hop_lock_losses catches.

### Synthesis

Yosys with read_slang synthesises rtl/ without warnings. Mapped by Yosys and ABC to the ASAP7 RVT TT libraries (no placement) it comes to 7436 cells and 896 µm², with 951 flops. Before the sequencer it was about 2300 cells and 270 µm². This is over the plan's budget of 2,000 to 4,000 cells. The largest parts are the register file (about 250 flops), the 10 by 16 bit feed-forward multiplier and the 52-bit scaler.
