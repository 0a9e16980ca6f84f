# hubrotor datasheet

hubrotor is a 4.0 GHz spread-spectrum clock generator IP. It makes the half-rate transmit clock of an 8 GT/s
PCIe Gen3 lane and carries its own frequency and spread monitor. It is an all-digital PLL with a bang-bang phase
detector, designed pre-layout on the ASAP7 predictive FinFET PDK for 0.7 V ±5 % and -20 to 100 °C. We spread the
clock by phase rotation. A first-order delta-sigma modulator picks which of the DCO's ten phases clocks the
divider, each rotation shortens one divided period by a tenth of a DCO cycle (25 ps), and the loop answers by
slowing the DCO.

## Features

- 4.000 GHz from a 250 MHz reference with a divider ratio of 16.
- Down-spread by phase rotation to 3.980 GHz (5000 ppm) under a 31.25 kHz triangle at the reset values. The output
  is 250 MHz × (16 - 0.1 · A/1000) for a profile word A.
- Profile fed forward into the fine code, so the loop corrects only the residue.
- Ring DCO of five pseudo-differential stages with ten phases, 64 switched-capacitor coarse bands and a 7-bit fine
  bank (three thermometer-coded MSBs, four binary LSBs).
- Glitch-free 10:1 phase-select mux, TSPC divide-by-16, bang-bang detector with a retiming flop, tapered CMOS
  output buffer and a 4-bit TSPC monitor counter, all hand-written transistor circuits.
- PI filter with a dithered fine LSB, acquisition and tracking gains.
- Cold start with band search and fine-gain calibration. Gains are programmed in Hz and scaled by the measured
  fine LSB, so the loop dynamics hold across corners. Band hops follow temperature and supply drift in lock, each
  reloading the loop by the measured step of the pair of bands that it crosses.
- Lock, loss of lock, calibration done and calibration failure on status pins and in a register.
- Frequency monitor that counts DCO cycles over 4 to 4096 reference cycles into a 20-bit count, with a Python
  readout of mean frequency, spread depth and modulation rate.
- 16-bit synchronous register port on the reference clock, 31 registers.

## Block diagram

```
             early                     coarse, fine                ph[9:0]
 ref ──► bbpd ──────► logic (clk_ref) ───────────────► dco ───────────────► phase_mux ──► div16 ──┐
          ▲            │  ▲        │                    │ ph[0], ph[5]          ▲  ▲ mux_out │      │
          │            │  │ q[3:0] │ rot                ├──────► outbuf ──► clk_out │  └──tc───┘      │
          │            │  │        └────────────────────┼───────────────────────┘                  │
          │            │  └──── moncount ◄── ph[3] ─────┘                                         │
          └────────────┼────────────────────────────────────────────── div ────────────────────────┘
                       └──► registers, status (lock, lol, cal_done, cal_fail)
```

The IP has two parts. The analog core (top/hubrotor_core.sp) holds the dco, phase_mux, div16, bbpd, outbuf and
moncount cells and 17 phase_dummy loads that give every phase the same load, 838 transistors in all. The logic
(rtl/hubrotor_logic.sv) runs on the reference clock and holds the sequencer, band search and gain calibration, PI
filter, profile and modulator, lock detection, register block and the monitor's upper counter. Only the upper
counter runs in another domain, clocked by the falling edge of the counter's bit 3.

## Pins

The IP's pins are those of the analog core and of the logic that do not join the two.

| pin | part | dir | meaning |
|---|---|---|---|
| vdd | core | supply | analog supply, 0.7 V ±5 % |
| vss | core | supply | analog ground |
| ref | core | in | 250 MHz reference to the bang-bang detector (div sampled on the rising edge, decision retimed about 0.85 ns later) |
| clk_ref | logic | in | 250 MHz reference clock of the logic, the same clock as ref |
| clk_out | core | out | DCO clock to the serializer (4.000 GHz with spread off), from the ph0/ph5 crossing |
| rst_n | logic | in | reset, active low, asserted asynchronously and released through a two-flop synchroniser |
| reg_addr[5:0] | logic | in | register address |
| reg_wdata[15:0] | logic | in | write data |
| reg_we | logic | in | write strobe, sampled on the rising edge of clk_ref |
| reg_rdata[15:0] | logic | out | read data of the address at the previous rising edge (registered) |
| lock | logic | out | loop in lock |
| lol | logic | out | loss of lock seen, held until lock is reached again |
| cal_done | logic | out | gain calibration complete |
| cal_fail | logic | out | calibration failed, the loop stays open |

The logic has no supply pins in the RTL, and the standard-cell flow connects its rows. The following nets join the
logic to the core inside the IP. Every logic output comes from a flop and changes one clock-to-output after
clk_ref rises.

| logic port | core pin | dir (logic) | meaning |
|---|---|---|---|
| coarse[5:0] | coarse5 ... coarse0 | out | DCO band, reset 32 |
| fine[6:0] | fine6 ... fine0 | out | DCO fine code, dithered in the LSB |
| dco_en | dco_en | out | DCO enable (ph0 held high and ph5 low while low) |
| div_rst_n | div_rst_n | out | reset of phase_mux and div16, released 4 reference cycles after dco_en rises |
| rot | rot | out | rotation request, at most one per reference cycle |
| mon_en | mon_en | out | monitor window, synchronised into the DCO domain by two TSPC flops |
| mon_clr | mon_clr | out | monitor clear, high for 2 cycles before each window |
| early | early | in | detector decision, 1 when div led ref |
| mon_q[3:0] | q3 ... q0 | in | monitor ripple count, `mon_q[3]` falling clocks the 16-bit upper counter |

## Register map

Registers are 16 bits wide in the clk_ref domain. A write is taken at a rising edge of clk_ref with reg_we high
and holds from that edge on. reg_rdata shows the register that reg_addr selected at the previous rising edge.
Unlisted bits and addresses read 0, and writes to read-only registers are ignored. The first write that is taken
is at the third rising edge after rst_n rises, because reset is released through two flops.

| addr | name | access | bits | reset | meaning |
|---|---|---|---|---|---|
| 0x00 | CTRL | rw | [7:0] | 0x0000 | enables and monitor request (table below) |
| 0x01 | AMAX | rw | [9:0] | 800 | profile peak A_max, rotation density A_max/1000. A write above 1000 is taken as 1000. |
| 0x02 | STEP | rw | [7:0] | 5 | reference cycles per profile step, 0 acts as 1 |
| 0x03 | KP | rw | [15:0] | 51 | tracking proportional gain for a warm start, fine LSB per decision, Q8 |
| 0x04 | KI | rw | [15:0] | 256 | tracking integral gain for a warm start, fine LSB per decision, Q16 |
| 0x05 | COARSE | rw | [5:0] | 32 | band for a warm start |
| 0x06 | FINE_PRESET | rw | [14:0] | 0x4000 | integrator preset for a warm start, fine LSB, Q7.8 (0x4000 is fine 64) |
| 0x07 | FF_GAIN | rw | [15:0] | 1820 | feed-forward for a warm start, fine LSB per unit of A, Q16 |
| 0x08 | MON_WIN | rw | [12:0] | 64 | monitor window W in reference cycles, 4 to 4096. A write outside that range is taken as the nearer end. |
| 0x09 | MON_COUNT_LO | ro | [15:0] | 0 | count of the last window requested through CTRL, bits 15:0 |
| 0x0A | MON_COUNT_HI | ro | [3:0] | 0 | the same count, bits 19:16 |
| 0x0B | STATUS | ro | [10:0] | 0x0400 | status and band in use (table below) |
| 0x0C | INTEG | ro | [14:0] | 0 | integrator, fine LSB, Q7.8. While the loop is open it holds the preset in use. |
| 0x0D | FINE_GAIN | ro | [15:0] | 0 | DCO cycles gained from fine 16 to fine 112 over 1024 reference cycles. One fine LSB is FINE_GAIN · 250 MHz / 98304. |
| 0x0E | COARSE_STEP | ro | [15:0] | 0 | coarse step of the closed-loop step measurement (the chosen band and its neighbour on the side of the operating point) in fine LSB, Q7.8 |
| 0x0F | A | ro | [9:0] | 0 | current profile word A |
| 0x10 | KP_ACQ | rw | [15:0] | 204 | acquisition proportional gain for a warm start, Q8 |
| 0x11 | KI_ACQ | rw | [15:0] | 4096 | acquisition integral gain for a warm start, Q16 |
| 0x12 | ACQ_CYCLES | rw | [15:0] | 0 | reference cycles with the acquisition gains after the loop closes and after each band hop. 0xFFFF keeps them for good, 0 uses the tracking gains alone. |
| 0x13 | KP_HZ | rw | [15:0] | 11250 | tracking proportional gain for a cold start, 16 Hz a unit (180 kHz) |
| 0x14 | KI_HZ | rw | [15:0] | 3600 | tracking integral gain for a cold start, 1 Hz a unit (3.6 kHz) |
| 0x15 | KP_ACQ_HZ | rw | [15:0] | 62500 | acquisition proportional gain for a cold start, 16 Hz a unit (1 MHz) |
| 0x16 | KI_ACQ_HZ | rw | [15:0] | 60000 | acquisition integral gain for a cold start, 1 Hz a unit (60 kHz) |
| 0x17 | FF_HZ | rw | [15:0] | 25000 | feed-forward for a cold start, Hz per unit of A (25 kHz is 250 MHz / 10 / 1000) |
| 0x18 | SEQUENCE | ro | [3:0] | 0 | sequencer state (table below) |
| 0x19 | KP_CAL | ro | [15:0] | 0 | KP_HZ scaled by the measured fine LSB, Q8 |
| 0x1A | KI_CAL | ro | [15:0] | 0 | KI_HZ scaled, Q16 |
| 0x1B | KP_ACQ_CAL | ro | [15:0] | 0 | KP_ACQ_HZ scaled, Q8 |
| 0x1C | KI_ACQ_CAL | ro | [15:0] | 0 | KI_ACQ_HZ scaled, Q16 |
| 0x1D | FF_CAL | ro | [15:0] | 0 | FF_HZ scaled, Q16 per unit of A |
| 0x1E | PRESET_CAL | ro | [14:0] | 0x4000 | calibrated integrator preset (the 4.000 GHz code), Q7.8 |

A gain in Hz is the DCO frequency step per decision. The calibrated values are KP_CAL = KP_HZ · 16 · 256 / LSB,
KI_CAL = KI_HZ · 65536 / LSB and FF_CAL = FF_HZ · 65536 / LSB, rounded and saturated to 16 bits, with LSB the
measured fine step in Hz. A cold start uses the *_HZ registers and a warm start uses KP, KI, KP_ACQ, KI_ACQ and
FF_GAIN as written. AMAX and MON_WIN compare the whole write data with their limits, so a read returns the value in
use.

**CTRL (0x00).** A write sets every field at once, so a monitor request must carry the enables that are in use.

| bit | field | reset | meaning |
|---|---|---|---|
| 0 | dco_en | 0 | runs the DCO and the sequencer. Clearing it stops the DCO and holds the mux and divider in reset. |
| 1 | loop_en | 0 | lets the sequencer close the loop |
| 2 | spread_en | 0 | runs the triangle profile once rotation is allowed |
| 3 | hold | 0 | holds A at AMAX (full depth) |
| 4 | ff_en | 0 | feeds the profile forward into the fine code, needed in every spread mode |
| 5 | cal_en | 0 | cold start (band search and gain calibration). Clear for a warm start from COARSE and FINE_PRESET. |
| 6 | rot_unlocked | 0 | allows the profile and rotation before lock, for a warm start from a state known to be locked |
| 7 | mon_go | 0 | write 1 to request a monitor window of MON_WIN cycles, reads 0 |

**STATUS (0x0B).**

| bit | field | reset | meaning |
|---|---|---|---|
| 0 | lock | 0 | as the lock pin |
| 1 | lol | 0 | as the lol pin |
| 2 | cal_done | 0 | as the cal_done pin |
| 3 | cal_fail | 0 | as the cal_fail pin |
| 4 | mon_done | 0 | the window requested through CTRL is counted and MON_COUNT holds it. Cleared when the next such window starts. |
| 10:5 | band | 32 | coarse band in use |

**SEQUENCE (0x18).**

| code | state | meaning |
|---|---|---|
| 0 | OFF | DCO stopped, mux and divider in reset |
| 1 | RELEASE | DCO running, divider released after 4 cycles |
| 2 | WARM | warm start, loop closed by loop_en |
| 3 | RESTART | div_rst_n low for 4 cycles before a recalibration |
| 4 | SETTLE | 64 cycles at coarse 32, fine 64 |
| 5 | SEARCH | band search |
| 6 | GAIN | fine gain and step windows |
| 7 | SCALE | gains, feed-forward and preset scaled by the fine gain |
| 8 | ACQUIRE | loop closed at the chosen band, waiting for the lock criterion |
| 9 | STEP_HOME | integrator averaged at the chosen band |
| 10 | STEP_ESTIMATE | reload for the neighbouring band |
| 11 | STEP_AWAY | lock criterion and integrator average in the neighbouring band |
| 12 | STEP_BACK | back at the chosen band, waiting for the lock criterion |
| 13 | LOCKED | lock asserted, tracking, band hops, monitor check |
| 14 | FAIL | calibration failed, loop open at the nearest band |

## Operating modes

### Spread off

In lock with spread off, A is 0, rot stays low and the output is 16 · 250 MHz = 4.000 GHz. The PI filter runs
with the tracking gains once ACQ_CYCLES reference cycles have passed since the loop closed. Each cycle the
decision moves the integrator by the integral step and adds the proportional step to the code, and the fine code
is the Q8 code with a first-order dither of its fraction bits, clamped to 0 and 127. An early decision (DCO fast)
lowers the fine code. While locked the sequencer runs 1024-cycle monitor windows back to back and checks each
count against 16 · 1024, less a tenth of the rotations sent in the window.

### Triangle profile

With spread_en set, the profile starts from A = 0 once lock is asserted. A rises by one every STEP reference
cycles to AMAX and falls back, so a period is 2 · AMAX · STEP cycles (8000 cycles, 31.25 kHz, at the reset
values). The modulator accumulates A modulo 1000 and sends a rotation on each carry, so the rotation density is
exactly A/1000 and the spread depth is AMAX · 6.25 ppm (5000 ppm at 800). With AMAX at 800, only STEP = 5 gives a
rate inside the specification's 30 to 33 kHz (STEP = 4 gives 39.1 kHz and 6 gives 26.0 kHz). The feed-forward
slows the DCO by FF_CAL (or FF_GAIN) per unit of A, which needs ff_en, and the integrator holds only the loop's
residue. AMAX above 800 asks for more spread than the fine range was sized for and has not been run.

When spread_en is cleared, A runs down at the profile slope to 0 and rot then stops by itself. At the reset
values this takes up to 4000 cycles (16 µs).

### Hold at full depth

Setting hold puts A at AMAX at once, so the output steps to 3.980 GHz at AMAX = 800. The modulator takes the new A
on the next edge and the feed-forward an edge later, because the mux takes a request in the divided period after
the one in which rot was set. The feed-forward then slows the DCO in exactly the period that the first rotation
shortens. When hold is set with A at 0, the modulator restarts at half its modulus on that edge, so the rotations
in hold are centred on the phase that the loop held before, whatever an earlier spread run left in the
accumulator. When hold is set with the triangle running, the accumulator is kept. Clearing hold lets A run down
to 0, or continue the triangle when spread_en is set. Without rot_unlocked, hold has no effect until lock is
asserted.

### Calibration

A cold start is a write of CTRL with dco_en, loop_en and cal_en set. The sequencer enables the DCO at coarse 32 and
fine 64, releases the mux and divider 4 cycles later and waits 64 cycles. It then runs the following steps, each
on the monitor:

- **Band search.** Six binary steps over the 64 bands, each a 64-cycle window at fine 64, find the highest band
  whose count is at or below the target. That band and its two neighbours are measured again over 256-cycle
  windows, and the nearest is kept. The target is 4.000 GHz, or 3.990 GHz (the centre of the spread) when
  spread_en is already set as the divider is released.
- **Gain calibration.** With the loop still open, 1024-cycle windows at fine 16 and fine 112 in the chosen band
  give FINE_GAIN (61 ppm a count). Five more 1024-cycle windows at fine 64 measure the bands from two below to
  two above the chosen one, which give the steps of the four pairs of bands around it.
- **Scaling.** A serial multiply-divide unit computes the *_CAL gains, the four pair steps (taken as changes of
  the ring's period, three passes each) and PRESET_CAL, about 70 cycles a pass.
- **Acquisition.** The loop closes at PRESET_CAL with the acquisition gains, and waits for the lock criterion.
- **Closed-loop coarse step.** The integrator is averaged over 256 cycles in the chosen band and again in the
  neighbouring band on the side of the operating point, and COARSE_STEP is the difference, which then stands for
  that pair. Its open-loop step is kept when the reload would fall outside 14.8 to 113.2 LSB or the neighbour does
  not meet the lock criterion.

cal_done rises at the end of scaling. In the Verilator logic bench (RTL, doc/logic.md) the whole sequence takes
about 10,500 to 12,000 reference cycles (42 to 48 µs), most of it fixed by the windows.

| phase | reference cycles (logic bench) |
|---|---|
| release and settle | 68 |
| binary search, 6 windows of 64 | about 430 |
| neighbour check, 3 windows of 256 | about 790 |
| gain and step windows, 7 of 1024 | about 7220 |
| scaling | about 1280 |
| acquisition with the acquisition gains | about 500 to 2000 |
| closed-loop step | about 650 to 900 |

**Calibration failure.** The calibration fails when the target does not lie between the fine-16 and fine-112
counts of the chosen band. cal_fail is then asserted, the loop stays open at that band with fine 64, and lock is
never asserted. The FAIL state is left by clearing dco_en (a new start when it is set again) or cal_en (a warm
start). In the logic bench a DCO whose whole range lies under 2.9 GHz ends in FAIL at band 63 with fine 64.

### Lock and loss of lock

Lock is asserted when both decisions appear in each of eight consecutive 8-cycle slices (64 cycles) with the
integrator inside its middle 80 % (12.8 to 115.2 LSB). After a cold start the sequencer meets this criterion in
ACQUIRE and again during the closed-loop coarse step, and it asserts lock (with lol cleared) only on entering
LOCKED. Loss of lock is flagged on any of:

- a 1024-cycle monitor count off its target, net of the profile, by more than 0.1 % (16 counts),
- 1024 equal decisions in a row,
- the integrator meeting a rail.

A short run of equal decisions never counts, because DCO noise gives runs of 32 every microsecond or two. On a loss
rot stops and A returns to 0 at once, lol is set, lock falls one cycle later and the sequencer recalibrates. The
recalibration starts with div_rst_n low for 4 cycles, which leaves the mux with exactly one enabled input even if
a late rot edge cleared them all. During acquisition only a rail, or 32767 cycles (131 µs) without the lock
criterion, restarts the calibration, because pull-in from a large phase error gives long one-sided runs.

### Band hop

When the integrator stays in its outer 10 % (under 12.8 or over 115.2 LSB) for 64 cycles in LOCKED, the band moves
by one towards the operating point, and in the same cycle the integrator is reloaded by the step of the pair of
bands that the hop crosses. The integrator holds the loop's code net of the feed-forward, so the profile alone
never causes a hop. The fine range of at least 1.7 coarse steps keeps hops from chattering. A hop also restarts
the acquisition gear, so the acquisition gains take up what is left of the reload error for ACQ_CYCLES cycles.

The binary coarse bank's steps differ from pair to pair, most at its carries: in the dco bench's band tables a
pair whose lower band ends in two or more ones steps 2 to 8 LSB shorter than the others. The sequencer keeps one
step for each carry (the trailing ones of the lower band). Calibration measures the four pairs around the chosen
band, the closed-loop step measurement refines its own pair, and every hop measures the step it crossed once the
loop holds again and keeps it. A carry not yet measured takes the step of its class (carries 0 and 1, or 2 and up).

In the Verilator logic bench (RTL, behavioural loop on the dco bench's band tables at tt, ss and ff, tree of
34b13ce):

| case | loss-of-lock events | reload error | worst phase error |
|---|---|---|---|
| 24 single hops onto either neighbour of the chosen band, also with its steps 10 % longer and 8 % shorter | 0 | -0.29 to 0.39 LSB | 13.5 ps |
| 43 hops in runs of up to eight in a row, each way at every corner | 0 | | 15.5 ps, but 110 ps at the first crossing of carry 4 at tt (47 to 48) and 56 and 72 ps at two no-carry pairs at ss |

A hop onto a neighbour of the chosen band therefore holds lock within the ±40 ps window. Further from it, the
first crossing of a carry that calibration did not measure moves the phase by up to about 110 ps and then holds
lock, and the step learned there serves the next crossing of that carry. These are logic bench figures; no
transistor or model run has made a hop.

### Warm start

With cal_en clear, the band comes from COARSE, the integrator preset from FINE_PRESET, and the loop closes when
loop_en is set. KP, KI, KP_ACQ, KI_ACQ, ACQ_CYCLES and FF_GAIN are used as written, and lock is asserted on the
same criterion. A loss of lock clears lock and sets lol, but the loop runs on with no recalibration and no band
hop. Setting cal_en during a warm start starts a recalibration, and clearing cal_en during a cold start continues
it as a warm start. The transistor benches use a warm start with rot_unlocked.

### DCO disable and re-enable

Clearing dco_en stops the DCO (ph0 high, ph5 low), holds the mux and divider in reset, returns the sequencer to
OFF and clears lock and cal_done. lol keeps its value. When dco_en is set again, the divider is released 4 cycles
after dco_en rises and the selected start runs from the beginning. The reset puts the mux pointer back on ph0,
whatever state its dynamic nodes were left in.

### Cold start programming

1. Release rst_n. The first write is taken at the third rising edge of clk_ref after that.
2. Write ACQ_CYCLES (0x12), for example 4096 (logic bench) or 2048 (model bench). At its reset value of 0 the
   tracking gains alone pull the loop in, which takes several thousand cycles longer.
3. Write KP_HZ, KI_HZ, KP_ACQ_HZ, KI_ACQ_HZ and FF_HZ (0x13 to 0x17) if other than the reset values, and AMAX, STEP
   and MON_WIN as needed.
4. Write CTRL = 0x0033 (dco_en, loop_en, ff_en, cal_en).
5. About 40 reference cycles later, write CTRL = 0x0037 to add spread_en. The calibration then aims at 4.000 GHz
   and the profile starts by itself at lock, as in the model bench. Setting spread_en in the first write makes
   the band search aim at 3.990 GHz instead, which only the logic bench covers.
6. Poll STATUS (0x0B) until lock (bit 0) or cal_fail (bit 3) is set. Hold at full depth is CTRL = 0x003F.

## Electrical characteristics

The table below is generated from the sign-off report of the run that it names, which includes the stock flow of
the logic (routed layout) and the timing of its synthesised netlist.

<!-- RESULTS TABLE -->
Figures of the CI run of 4388bdd (generated by `python3 -m hubrotor.results` from its spec/values.csv).

| row | figure | unit | limit | tt | ss | ff | bench, source |
|---|---|---|---|---|---|---|---|
| dco_fmin | DCO lowest frequency, slowest band and fine code | GHz | at most 3.8 | 2.19 | 1.32 | 3.49 | dco, schematic |
| dco_fmax | DCO highest frequency, fastest band and fine code | GHz | at least 4.2 | 6.35 | 4.75 | 7.89 | dco, schematic |
| dco_band_overlap | least overlap of adjacent coarse bands, share of band width | % | at least 30 | 56.2 | 56.3 | 54 | dco, schematic |
| dco_band_overlap_spread | least overlap of adjacent bands in 3.8 to 4.2 GHz, which must hold the 5000 ppm spread | MHz | at least 20 | 86.1 | 156 | 45.8 | dco, schematic |
| dco_startup | time from enable to the tenth full-swing cycle, slowest and fastest bands | ns | at most 5 | 4.87 | 8.05 (unmet) | 3.05 | dco, schematic |
| rotation_step | worst error of a rotated divided period against T/10, rotations at full depth through every pointer position | ps | at most 2.5 | 0.536 | 0.849 | 0.448 | mux, schematic |
| rotation_edges | divider edges that differ from 16 mux cycles (runts or lost edges), rotations through every pointer position | edges | at most 0 | 0 | 0 | 0 | mux, schematic |
| phase_spacing | ten-phase spacing error at 3 sigma, untrimmed | ps | at most 3 | 2.32 | 2.39 | 2.13 | mismatch, schematic |
| duty_low | output duty cycle, mean less 3 sigma, untrimmed | % | at least 48 | 48.8 | 48.6 | 49 | mismatch, schematic |
| duty_high | output duty cycle, mean plus 3 sigma, untrimmed | % | at most 52 | 51.3 | 51.3 | 51.2 | mismatch, schematic |
| lock_typical | lock on transistors at typical, from preset codes with a phase error |  | at least 1 | 1 |  |  | loop, schematic and model |
| lock_corners | lock on transistors at every corner, from preset codes with a phase error |  | at least 1 | 1 | 1 | 1 | loop, schematic and model |
| jitter_spread_off | deterministic peak-to-peak period jitter, spread off | ps | at most 4 | 0.394 | 0.357 | 0.517 | loop, schematic and model |
| lock_full_depth | lock on transistors with the modulator held at full depth |  | at least 1 | 1 | 1 | 1 | loop_spread, schematic and model |
| jitter_full_depth | deterministic peak-to-peak period jitter, modulator held at full depth | ps | at most 4 | 0.34 | 0.361 | 0.388 | loop_spread, schematic and model |
| monitor_count | monitor count against the DCO edges counted by the testbench | counts | at most 1 | 0 | 0 | 0 | loop, schematic and model |
| power | supply power of the closed loop at typical | mW | at most 15 | 1.88 |  |  | loop, schematic and model |
| agree_phase_step | model against transistors, response to a reference phase step | % | at most 20 | 13.8 | 5.62 | 8.94 | loop, schematic and model |
| agree_frequency_step | model against transistors, frequency step when rotation starts | % | at most 20 | 5.56 | 8.11 | 5.25 | loop_spread, schematic and model |
| model_lock | cold start, band calibration and lock in the model |  | at least 1 | 1 | 1 | 1 | model, model |
| random_jitter | random jitter estimate, spread off, 100 kHz to 100 MHz | ps | at most 5 | 0.42 | 0.737 | 0.317 | model, model |
| random_jitter_stretch | random jitter estimate, stretch goal | ps | at most 4 (goal) | 0.42 | 0.737 | 0.317 | model, model |
| peak_reduction | spectral peak reduction at full spread, 100 kHz resolution bandwidth | dB | at least 15 | 20.3 | 20.3 | 20.2 | model, model |
| peak_reduction_stretch | spectral peak reduction, stretch goal | dB | at least 18 (goal) | 20.3 | 20.3 | 20.2 | model, model |
| loop_bandwidth_spread_off | jitter-transfer bandwidth, spread off | MHz | 2 to 4 | not run | not run | not run | model, model |
| loop_bandwidth_full_depth | jitter-transfer bandwidth, modulator at full depth | MHz | 2 to 4 | not run | not run | not run | model, model |
| loop_peaking_spread_off | jitter-transfer peaking, spread off: largest gain over the tones against the lowest tone's | dB | at most 2 | not run | not run | not run | model, model |
| loop_peaking_full_depth | jitter-transfer peaking, modulator at full depth: largest gain over the tones against the lowest tone's | dB | at most 2 | not run | not run | not run | model, model |
| spread_readout | monitor's spread readout against 5000 ppm | % | at most 10 | 0.373 | 0.547 | 0.831 | model, model |
| logic_bench | self-checking logic bench around the behavioural loop, failed checks |  | at most 0 | 0 |  |  | logic, RTL |
| logic_cases | logic bench cases run, calibration failure among them |  | at least 8 | 18 |  |  | logic, RTL |
| logic_calibration_failure | a calibration that cannot succeed is flagged and never reports lock |  | at least 1 | 1 |  |  | logic, RTL |
| logic_reset | outputs unknown after reset |  | at most 0 | 0 |  |  | logic, RTL |
| flow_setup_slack | worst setup slack, slow and fast corners, 5 % derate | ns | at least 0 | 0.0708 |  |  | flow, stock flow, routed logic |
| flow_hold_slack | worst hold slack, slow and fast corners, 5 % derate | ns | at least 0 | 0.0285 |  |  | flow, stock flow, routed logic |
| flow_derate | on-chip variation derate applied in the flow's timing | % | at least 5 | 5 |  |  | flow, stock flow, routed logic |
| flow_route | violations after detailed routing |  | at most 0 | 0 |  |  | flow, stock flow, routed logic |
| dco_fine_dnl | worst fine step against the mean step, in the band that serves 4 GHz | LSB | at most 0.5 | 0.0776 | 0.393 | 0.392 | dco, schematic |
| dco_fine_range | fine range over the larger coarse step near 4 GHz |  | at least 1.7 | 2.17 | 2.21 | 2.21 | dco, schematic |
| dco_fine_excess | fine range less one coarse step near 4 GHz | MHz | at least 20 | 93.9 | 168 | 49.9 | dco, schematic |
| dco_startup_reset | en to the tenth full-swing cycle at the sequencer's reset code, coarse 32 and fine 64 | ns | at most 5 | 3.25 | 5.13 (unmet) | 2.19 | dco, schematic |
| divider_ratio_wire_load | divided periods that are not 16 mux cycles, every wire load doubled | periods | at most 0 | 0 | 0 | 0 | divider, schematic |
| divider_tc_wire_load | divided periods without exactly one tc pulse, every wire load doubled | periods | at most 0 | 0 | 0 | 0 | divider, schematic |
| rotation_enables | divided periods without exactly one mux enable, ten rotations through every pointer position | periods | at most 0 | 0 | 0 | 0 | mux, schematic |
| bbpd_offset | detector decision offset, div edge against ref edge | ps | -2 to 2 | 0.611 | -0.793 | 1.52 | bbpd, schematic |
| bbpd_hysteresis | falling-ramp flip less rising-ramp flip | ps | -0.5 to 0.5 | -0.2 | -0.2 | -0.2 | bbpd, schematic |
| bbpd_resolution | width of offsets with mixed decisions on 0.1 ps ramps | ps | at most 0.5 | 0 | 0 | 0 | bbpd, schematic |
| bbpd_regeneration | sampled node and early at a rail at every retiming and read edge |  | at least 1 | 1 | 1 | 1 | bbpd, schematic |
| bbpd_early_delay_max | latest change of early after ref rises; the filter takes it on ref falling, 1.6 ns after the rise at 40 % duty (SDC input delay, with the 50 ps skew of ref) | ps | at most 1300 | 861 | 1156 | 681 | bbpd, schematic |
| bbpd_early_delay_min | earliest change of early after ref rises (SDC input delay, with the 50 ps skew of ref) | ps | at least 500 | 851 | 1141 | 674 | bbpd, schematic |
| moncount_count | window count against the clock edges seen while the synchronised enable is high | counts | 0 to 0 | 0 | 0 | 0 | moncount, schematic |
| moncount_retention | count change over a 64 ns hold | counts | 0 to 0 | 0 | 0 | 0 | moncount, schematic |
| moncount_droop | largest fall of a stored high over the hold | mV | at most 100 | 0 | 0.01 | 0 | moncount, schematic |
| outbuf_duty | nominal clk_out duty with the DCO driving the buffer | % | 49.5 to 50.5 | 50 | 49.9 | 50.1 | outbuf, schematic |
| outbuf_crossing_rise | rising clk_out edge shift over a ph5-only delay, as a share of the delay |  | 0.35 to 0.65 | 0.439 | 0.433 | 0.441 | outbuf, schematic |
| outbuf_crossing_fall | falling clk_out edge shift over a ph5-only delay, as a share of the delay |  | 0.35 to 0.65 | 0.528 | 0.524 | 0.525 | outbuf, schematic |
| outbuf_rise | clk_out 20 to 80 % rise into 40 fF | ps | at most 25 | 12.7 | 18.2 | 9.22 | outbuf, schematic |
| outbuf_fall | clk_out 80 to 20 % fall into 40 fF | ps | at most 25 | 11.8 | 15.9 | 9.02 | outbuf, schematic |
| mismatch_offset | delvtrand moves the threshold of every kit flavour by the set 10 mV | mV | 9.8 to 10.2 | 10 | 10 | 10 | mismatch, schematic |
| bbpd_offset_mismatch | detector decision offset at 3 sigma over the mismatch seeds, |mean| + 3 sigma, a magnitude | ps | at most 2 | 2.73 (unmet) | 3.24 (unmet) | 3.21 (unmet) | mismatch, schematic |
| loop_start_error | open-loop DCO frequency at the locked run's preset against 4.000 GHz, from the whole codes held in the phase run | ppm | -50 to 50 | 0.623 | 0.792 | -0.194 | loop, schematic and model |
| loop_spread_start_error | the same in loop_spread, before hold | ppm | -50 to 50 | 0.623 | 0.792 | -0.194 | loop_spread, schematic and model |
| timing_derate | on-chip variation derate applied in the synthesised netlist's timing | % | at least 5 | 5 |  |  | timing, schematic |
| timing_setup_slack_duty40 | worst setup slack of the sized netlist with clk_ref at 40 % duty, slow and fast corners, 5 % derate | ns | at least 0 | 0.0358 |  |  | timing, schematic |
| timing_setup_slack_duty60 | worst setup slack of the sized netlist with clk_ref at 60 % duty, slow and fast corners, 5 % derate | ns | at least 0 | 0.092 |  |  | timing, schematic |
| timing_hold_slack_duty40 | worst hold slack of the sized netlist with clk_ref at 40 % duty, slow and fast corners, 5 % derate | ns | at least 0 | 0.0072 |  |  | timing, schematic |
| timing_hold_slack_duty60 | worst hold slack of the sized netlist with clk_ref at 60 % duty, slow and fast corners, 5 % derate | ns | at least 0 | 0.0072 |  |  | timing, schematic |
| flow_setup_slack_duty40 | worst setup slack of the routed block with clk_ref at 40 % duty, slow and fast corners, 5 % derate | ns | at least 0 | 0.26 |  |  | flow, stock flow, routed logic |
| flow_setup_slack_duty60 | worst setup slack of the routed block with clk_ref at 60 % duty, slow and fast corners, 5 % derate | ns | at least 0 | 0.0708 |  |  | flow, stock flow, routed logic |
| flow_hold_slack_duty40 | worst hold slack of the routed block with clk_ref at 40 % duty, slow and fast corners, 5 % derate | ns | at least 0 | 0.0285 |  |  | flow, stock flow, routed logic |
| flow_hold_slack_duty60 | worst hold slack of the routed block with clk_ref at 60 % duty, slow and fast corners, 5 % derate | ns | at least 0 | 0.0285 |  |  | flow, stock flow, routed logic |
| logic_hop_lock_losses | loss-of-lock events over every band hop case on uneven coarse steps |  | at most 0 | 0 |  |  | logic, RTL |
| logic_hop_phase_error | worst phase error from each single hop onto a neighbour of the chosen band to 20000 cycles after it | ps | at most 40 | 13.5 |  |  | logic, RTL |
| logic_hop_run_phase_error | worst phase error in the 3000 cycles after each hop of the runs of hops in a row | ps | at most 40 | 110 (unmet) |  |  | logic, RTL |
| model_lock_typical | cold start, band calibration and lock in the model at typical |  | at least 1 | 1 |  |  | model, model |
<!-- END RESULTS TABLE -->

## Plots

Each plot is made by `make plots` (hubrotor/plots.py) from the bench folders of the CI run of 4388bdd, and the routed
logic by flow/plot_routed.py from the same run's GDS.

![DCO tuning, every band at tt, ss and ff](plots/dco_tuning.png)

![Model cold start at tt with the transistor window](plots/lock_transient.png)

![Spread spectrum against an ideal 4.000 GHz carrier](plots/spread_spectrum.png)

![Phase noise by source, an estimate](plots/phase_noise.png)

![Jitter transfer from the reference, spread off and at full depth, an estimate from the linearised loop](plots/jitter_transfer.png)

![Routed logic](plots/flow_routed.png)

## Power

The analog blocks draw the following supply power in the closed loop, spread off, over the 12-cycle window of the
loop bench on transistors (CI run of 1a42278, schematic, noiseless). The figure includes clk_out driving
its 40 fF load. loop_spread, at full depth, gives the same figures to 0.01 mW. The specification's limit is 15 mW
at typical.

| supply | tt | ss | ff | source |
|---|---|---|---|---|
| analog blocks (mW) | 1.91 | 1.19 | 3.04 | loop bench, CI run of 1a42278, schematic |

No per-block split of the closed-loop power was measured. The block benches give 0.116 mW for the output buffer
and 0.011 mW for the monitor counter at tt (outbuf and moncount benches, CI run of a4dd222, schematic). The
logic's power comes from the stock OpenROAD flow for ASAP7:

| supply | slow library | fast library | source |
|---|---|---|---|
| logic (mW) | 1.38 | 2.21 | stock flow's report_power on the routed logic, 250 MHz, OpenSTA's default activity (doc/flow.md) |

With the analog blocks at tt, the whole IP comes to about 1.90 + 2.21 = 4.1 mW, taking the logic at its fast
library as the bound, against the specification's 15 mW. The power row of the sign-off reads the analog blocks
alone, because the logic is simulated as RTL in the loop bench.

## Area estimate

The analog blocks are not drawn on ASAP7, so their area is an estimate and not a layout figure. It was made from
the device counts of cells/*.sp with these assumptions:

- A device is split into fingers of at most three fins, as in the kit's 7.5-track standard cells.
- A finger takes one contacted gate pitch (54 nm at the 20 nm gate, L + 34 nm for the 50 nm ring devices) by half
  of the 270 nm cell height, which is 0.0073 µm² at 20 nm.
- The finger area is doubled for diffusion breaks, wells, taps and local wiring. The kit's DFFHQNx1_ASAP7_75t_R
  (24 devices on 1.08 µm × 0.27 µm) has 1.7 times its finger area.
- The kit has no capacitor device and gives no capacitor density. The DCO's switched capacitors (808 fF nominal
  over the coarse and fine banks) are taken at an assumed 2 fF/µm² for a metal finger capacitor. This is the
  least certain term, and the area scales inversely with the density.
- Wire loads are parasitics and take no area. The supply decoupling (200 pF in the benches) belongs to the SoC and
  is not counted.

| block | transistors | fins | fingers | transistor area (µm², estimate) | capacitor area (µm², estimate) |
|---|---|---|---|---|---|
| dco | 252 | 5804 | 2057 | 41 | 404 |
| phase_mux | 360 | 503 | 361 | 5.3 | |
| div16 | 56 | 85 | 56 | 0.8 | |
| bbpd | 32 | 68 | 34 | 0.5 | |
| outbuf | 22 | 176 | 68 | 1.0 | |
| moncount | 82 | 162 | 82 | 1.2 | |
| phase_dummy (17) | 34 | 68 | 34 | 0.5 | |
| analog core | 838 | 6866 | 2692 | 50 | 404 |

The analog core thus comes to about 450 µm² by this estimate, nine tenths of it the DCO's capacitors. Before
placement, Yosys and ABC map the logic to 7436 ASAP7 RVT cells and 896 µm² against the TT libraries (mapping
recorded in doc/logic.md). The placed area of the logic comes from the stock OpenROAD flow:

The stock flow places 10,815 cells on 1249 µm² at 49 % utilisation (doc/flow.md, routed layout), so the logic
takes about three times the analog core's estimated area.

## Integration notes

**Supply.** The core runs from 0.7 V ±5 %. Every transistor figure was made with the IP fed from its supply
through 0.25 Ω with 200 pF of decoupling, and the SoC's supply network must be at least as stiff. The ring runs
straight from vdd, so supply noise moves the clock. The review of the built design measured 5.8 MHz/mV of pushing
at tt at the 4 GHz code (band 43, fine 64). A locked transistor run at tt with a 1 mV step on the supply, 4.25
reference cycles after the loop closed (`loop_supply` bench, schematic, tree of commit b1b85da, at the bench's
acquisition gains of 3 MHz and 0.15 MHz a decision, which are stronger than the product's tracking gains), moved
the phase error from -11.0 ps before the step to -36.7 ps nine cycles later, -28.0 ps per mV with the loop still
slewing. That sets what the SoC must hold. To keep the supply's share of the phase error within the 1 ps of
the jitter budget over a few reference cycles, noise at the IP's vdd must stay near 0.04 mV inside the loop
bandwidth, and a 1 mV step is already more than the loop corrects in ten cycles. Such a supply needs a regulator
for the ring, which is not part of this IP yet.

**Reference.** The reference is 250 MHz and must drive both ref (core) and clk_ref (logic), as one clock. Every
figure was made with ref driven by a kit buffer (BUFx2_ASAP7_75t_R) from a 50 % source with 20 ps edges. The
detector samples div on the rising edge of ref and retimes its decision on ref delayed through its own inverter
chain, so early settles 0.45 to 1.35 ns after the rising edge (0.67 to 1.16 ns at tt, ss and ff and 1.25 ns at ss
with doubled wire loads, bbpd bench of commit 2f224c4, schematic). The PI filter takes it on the falling edge of clk_ref, so the
high half of the reference must last at least 1.6 ns, and the benches drove ref at 50 % duty only. The reference's
duty must therefore stay between 40 and 60 % (the low half bounds the filter's paths back to the rising-edge
logic in the same way). The logic's timing
closes at 40 and at 60 % duty with 50 ps of skew between ref at the detector and clk_ref at the logic and 20 ps of
reference jitter (doc/flow.md), so the SoC must hold that skew. The transistor benches drive both from one net.

**Reference jitter.** The random jitter estimate leaves the reference out. The reference's own jitter reaches
clk_out through the jitter transfer (Plots), flat up to the loop bandwidth, and adds to the DCO's share in
quadrature. The specification's 5 ps random-jitter limit, less the DCO's largest share (0.66 ps at ss, model
estimate, CI run of a4dd222), leaves about 4.9 ps rms from 100 kHz to 100 MHz for the reference after that
transfer. A reference
with 1 ps rms in that band keeps the total within the 4 ps stretch goal at every corner.

**Loop bandwidth.** The architecture plan (Frequency plan) aims at about 2 MHz. The linearised bandwidth that the
model bench prints in the CI run of a4dd222 (model, from the noise budget, an estimate) is 21.6 MHz at tt, 13.2 MHz at ss
and 40.2 MHz at ff with spread off, with 0.6, 0.7 and 1.1 dB of peaking, and 3.1, 2.4 and 4.5 MHz at full depth,
with 1.8, 2.2 and 1.4 dB. The jitter transfer plot shows both modes at tt. It is higher than planned with spread off because the
DCO's wander in the noise budget leaves under 1 ps of jitter at the detector, where the tracking gains were chosen
for about 2 ps.

**Clock load.** clk_out drives the serializer's clock input, taken as 40 fF plus 0.5 fF of wire. Into that load
the outbuf bench gives rise and fall times (20 to 80 %) of 12.7 and 11.8 ps at tt, 18.3 and 16.0 ps at ss and 9.2
and 9.0 ps at ff (outbuf bench recorded in doc/blocks.md, schematic). A heavier load is not characterised. clk_out
is static while the DCO is disabled and runs at whatever the current code gives during calibration, so the
serializer must not use it before lock.

**Reset and start-up.** rst_n is asserted asynchronously and released through two flops. After reset the DCO is
off, the mux and divider are in reset and the band is 32. The DCO reaches ten full-swing cycles at the reset code
in 3.20 ns at tt, 5.02 ns at ss and 2.17 ns at ff (dco bench, CI run of a4dd222, schematic), well inside the
4 reference cycles before the divider is released. In the CI run of 4388bdd, whose calibration measures five
bands for the hop steps, the model's cold start asserted lock at 47.9 µs at tt, 42.6 µs at ss and 42.9 µs at ff
(model, one start state a corner); an earlier run at tt with two such bands took 62.8 µs, so the lock time
depends on the start state. Software should therefore wait for lock or cal_fail rather
than for a fixed time.

**Reading the monitor.**

1. Write MON_WIN with the window W (4 to 4096 reference cycles).
2. Write CTRL with bit 7 set and the enables in use (0x00B7 in lock with spread on, for example).
3. Wait for STATUS.mon_done, then read MON_COUNT_LO and MON_COUNT_HI. The count is HI · 65536 + LO.

When the monitor is free, mon_en rises three cycles after the write edge and stays high for exactly W cycles, and
MON_COUNT and mon_done follow four cycles after the window closes. The count is the number of DCO cycles in the
window, so the mean frequency is count · 250 MHz / W, with a resolution of 250 MHz / W (61 kHz or 15 ppm at
W = 4096). Each rotation removes a tenth of a DCO cycle, so the count over a window with spread also gives the
window's mean frequency directly. While the loop is locked the sequencer runs its own 1024-cycle windows. A request
then waits for the running window and goes ahead of the sequencer's next one. A request written while a register
window runs is kept, so register windows follow one another every W + 7 cycles (W counted, 7 for capture and
clear). While they do, the sequencer's frequency check does not run, and loss of lock rests on the decision run
and the integrator rail alone.

Spread depth and modulation rate come from a series of windows over at least one profile period, for example
W = 512 with a request every 64 cycles as in the model bench. `hubrotor.readout.fit_triangle(counts, starts,
stops)` takes the counts and each window's start and stop time in seconds, at least 8 windows. It fits

    count = f_top · (window length) · (1 - depth · mean of the triangle over the window)

over a grid of rates from 20 to 45 kHz and of profile phases, refined four times, with f_top and the drop from a
least-squares fit at each point. It returns the mean frequency (f_top less half the drop), the depth in ppm, the
rate, f_top and the RMS residual in counts. It raises `ReadoutError` on fewer than 8 windows, a count or time that
is not a number, an empty window or a fit whose drop is negative or not below f_top. Only the relative times of the
windows matter, because the fit searches the profile's phase. `monitor_windows` in the same module extracts the
port's windows and counts from a model run's events. In the CI run of a4dd222 the readout gave 4987, 4975 and 5011 ppm
at tt, ss and ff (0.26, 0.51 and 0.22 % from 5000 ppm) and 31.30, 31.17 and 31.25 kHz, each from 29 windows of
512 cycles over two profile periods (model).

**What the SoC must constrain.** The logic's timing budget rests on the following:

- clk_ref is a 4 ns clock. `mon_q[3]` is a clock of its own, up to 1.8 ns period (a DCO at 8.9 GHz, above the
  fastest band at ff, because COARSE can select any band), asynchronous to clk_ref. The count is read only after
  the counter has stopped for several reference cycles, so no path between the two domains is timed.
- coarse and fine must settle within 1 ns of the falling edge of clk_ref, and dco_en within 1 ns of the rising
  edge, because the DCO takes them with no clock.
- rot must settle within 1.5 ns and stay stable to 1.9 ns after the reference edge, because the mux samples it at
  tc, 1.72 ns after the reference edge at tt and ss and 1.74 ns at ff.
- early changes 0.45 to 1.35 ns after the rising edge of ref and is taken on the falling edge of clk_ref.
- The register port, status outputs, div_rst_n, mon_en, mon_clr and mon_q each have half the reference period. The
  release of rst_n is bounded by half a period, and its hold is not timed.
- In the benches every logic output reaches its core pin through a kit INVx1, and early and q3 to q0 each drive a
  kit BUFx2 input. Nets between blocks carry 0.5 fF of wire each. The SoC's drivers, loads and wires should be
  alike, and the wire-load study shows what doubling the wires does.

## Not yet met

The CI run of commit 4388bdd ended SIGNOFF OPEN with 65 of its 73 specification items met. Every item that is
not met stands in `signoff/pending` with its figure and reason, and the following are open. Figures below that
name an older run were not measured again.

- **Phase error after a run of band hops (project row).** 110 ps at the first crossing of carry 4 at tt against
  the 40 ps lock window, with no loss of lock in 43 hops (logic bench, RTL, CI run of 4388bdd). A carry that
  calibration did not measure is first crossed with its class's step; single hops onto a neighbour of the chosen
  band stay within 13.5 ps.

- **DCO start-up at the slowest and fastest bands.** 7.97 ns at ss against the specification's 5 ns (4.82 ns at
  tt, 3.03 ns at ff, dco bench, schematic). With the capacitor banks the slowest band must sit near 1.33 GHz at ss
  to stay under 3.8 GHz at ff, and ten cycles of it take 7.5 ns alone. The varactor banks read 4.31 ns at ss
  (doc/failures/dco-startup-slow-band.md) but are not in the product yet (below).
- **DCO start-up at the reset code (project row).** 5.02 ns at ss against 5 ns, 3.20 ns with the varactor banks.
- **Phase-step agreement of model and transistors.** 28.3 % at tt and ss against 20 % (7.9 % at ff, loop bench,
  model and schematic, tree of commit da3912a). The RMS difference over a 10 ps step measures where the two limit
  cycles happen to be, and the plan's response figures are not built yet.
- **Detector offset under mismatch (project row).** 2.73, 3.24 and 3.21 ps at 3 sigma at tt, ss and ff against
  2 ps (mismatch bench, 60 seeds, CI run of 1a42278). The detector symmetric by construction replaces the matched delay, but waits
  with the varactor banks.
- **Jitter-transfer bandwidth and peaking (four rows).** Not built: they need the loop logic's gain calibration,
  gear ladder and dithers. The model's linearised figures are in the integration notes.
- **The varactor banks, the symmetric detector and the counter's new synchroniser.** Each met its own bench's
  rows, except the symmetric detector's offset under mismatch at ss (2.23 ps at 3 sigma against 2 ps), and with the
  model's fit mended the model locks with the varactor banks at every corner, but with the one-cycle decision
  delay the transistor loop missed lock at three of six windows by a turn of the bang-bang limit cycle
  (doc/failures/dco-varactor-model-lock.md). The half-cycle delay is now built with the capacitor banks and the
  first detector, and these blocks are still to be run in the loop with it.
- **The detector's threshold in the loop.** The loop's own decisions bracket the detector's threshold at -2.57 ps
  at ss, where the detector bench reads -0.79 ps, and at -4.19 and -7.78 ps at tt and ss with doubled wire loads;
  lock on transistors holds at every corner, but its margin needs the symmetric detector (signoff/pending).
- **Logic size.** The stock flow places 10,815 cells against the architecture plan's budget of 2,000 to 4,000,
  and its power (2.21 mW at the fast library) is above the plan's 1 mW (doc/flow.md).
- **Wire loads doubled and corner crossings.** Fine DNL, detector offset and lock with every wire load doubled,
  and the start-up when cold or with the passives low, miss their limits in the last study (a clone of 890ac61,
  outside CI); the study was not run again since.
- **DCO disable and re-enable on transistors.** The case with a corrupted mux pointer has not been run on
  transistors. The logic bench holds it on the behavioural loop.
- **Cost of CI.** Over 200 CPU minutes (doc/cpu_time.md), and the loop at ff is the longest single bench.
