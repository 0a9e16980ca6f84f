# Monitor counter

The monitor counter counts DCO cycles on ph3 while the logic holds mon_en high. The logic reads q[3:0] after the
window has closed and keeps the upper count in q3's falling edges.

## Ports

| port | dir | meaning |
|---|---|---|
| clk | in | ph3 of the DCO |
| en | in | mon_en from the logic, in the reference domain |
| clr | in | mon_clr, clears every bit while the count clock is parked |
| q0 ... q3 | out | ripple count, q3's falling edge clocks the logic's upper counter |
| vdd, vss | supply | |

## Circuit

clk passes a 2-fin slvt inverter, the same gate as every phase dummy, and a 3-fin inverter that clocks the
synchroniser. en crosses into the DCO domain through three sense-amplifier flops of the kind that synchronises rot
in phase_mux, all clocked by the rising clock. The synchronised enable (ens) is a static inverter from the third
flop's SR latch, and it gates the count clock in a NAND. ens changes only while the inverted clock is low, so the
gated clock is parked high with no runt pulse.

An en edge on the sampling edge only delays sync1's decision. Its SR latch keeps the old value until one side of
the cross-coupled pair has fallen, so neither a flop's output nor ens rests at a mid level. A late decision still
reaches the next flop, and the third flop gives it a second whole cycle to die out in (see MTBF below). The first
build used two TSPC flops here. At ss a rising en 21.588 ps after the clock edge held the first flop at 0.35 to
0.55 vdd for a cycle, and a falling en at -1.611 ps dipped the count clock to 0.40 vdd
(doc/failures/moncount-enable-synchroniser.md).

The four bits are TSPC toggle flops in a ripple chain, each clocked by the state of the bit below. clr discharges
every stage 2 node while the count clock is parked.

While the count is held, a bit whose clock is high and whose state is low keeps its stored high on the stage 2
node, and its first stage floats low. Two leaks threaten the stored high at 100 °C. At ss an rvt pull-up stack
raised the floating first stage into the evaluate device, so both pmos of each first-stage pull-up are the kit's
high-threshold flavour (pmos_sram). At ff the node also leaked through its own off evaluate device, so each stage
2 node has a weak keeper gated by the bit's state. The keeper is two one-fin rvt pmos of 20 nm in series, each
inner node with 0.02 fF of its own diffusion. It replaces a single 40 nm device, a length that ASAP7's rules do not
allow. The keeper holds the node while state is low and lets go as soon as an evaluation pulls the node down and
state rises.

## Testbench

The counter bench first sweeps the en edges through the synchroniser's sampling window. Each sweep window raises
en at one offset from a clock edge and lowers it three clock edges later at another offset, and its count is read
five cycles later, with no clear between windows. Offsets are source edge against source edge, both through the
same kit buffer.

- A coarse run places the rising and falling edges at -60 to +80 ps, together with the two offsets that failed on
  the TSPC flops (+21.588 ps rising, -1.611 ps falling).
- A fine run steps both edges by 0.5 ps across the pair of coarse offsets where the sampled cycle changes.
- Nine short runs bisect each flip to about 1 fs.
- A regeneration run places both edges 80, 120, 200, 300, 500, 700 and 1000 fs ahead of their flips.

Every window's count must equal the clock edges seen while ens was high. A runt is a stay of the count clock, or
of sync1's output, between 20 and 80 % of vdd that returns to the rail it left or lasts longer than a quarter
period. The bench fails if either sampled cycle does not step exactly once by one across the offsets.
sweep_errors (runts and wrong window counts) is held to 0 by the row moncount_enable_sweep.

The same run as the coarse sweep then counts two windows of 24 and 41 clock edges, each after a 1 ns clear, with
the enable edges 100 and 130 ps after a clock edge. The count is read 2 ns after each window and again 64 ns (16
reference cycles) after the last one. The second window ends at 9 (1001), which leaves bits 0 and 3 with a
floating first stage through the hold. The clock runs at 4 GHz up to the last read and at 1 GHz during the hold.
The count clock stays parked through the hold, so the slower clock only saves steps while it keeps the
synchroniser refreshed.

The divider bench carries the counter too, on ph3 as in the core, and counts one window of 40 edges. Its fast run
drives phase_mux, div16 and the counter at 8.0 GHz, above the fastest band at ff (doc/phase_mux.md).

## Regeneration and MTBF

In the regeneration run sync1 decides in the early cycle, and its delay from the clock edge grows with the log of
the distance from the flip. The bench fits delay = t0 - tau ln(d / 1 ps) to the seven points, for the rising and
the falling edge apart, and prints tau with its standard error. The fit fails the bench unless it has four points
over at least a decade and the standard error stays under a quarter of tau. Nearer the flip than about 50 fs the
delays scatter by several ps, because a window's flip moves by some 10 to 20 fs with the time steps around it. A
first version of the run with points at 30 and 50 fs failed its own fit at ss for that reason.

A flop fails when its output has not crossed half vdd at the next clock edge. With period T, an en edge within
w = 2 ps exp((t0 - T) / tau) of the flip, on either side, makes sync1 fail. A late sync1 output then lands within
w of sync2's flip with a chance of w / tau, and we give sync2 the law fitted for sync1, since the two flops are
the same circuit. The three-flop chain fails when sync1 and sync2 both fail, so

MTBF = T / (r w) × tau / w

for r enable edges a second. The bench takes the worse of the two edge directions and gives it every edge, which
counts it twice. It also prints the figure that the same fit gives for a chain of two flops, MTBF = T / (r w).

The enable rate follows the monitor's sequence in the logic. A window spends 2 reference cycles in clear, its W
cycles with en high and 4 in settle, and the monitor idles one cycle before the next window, so a window of W
cycles takes W + 7 cycles of 4 ns and carries two en edges.

| case | window | en edges a second |
|---|---|---|
| locked, sequencer check windows back to back | 1024 cycles | 4.85e5 |
| band search at start-up | 64 cycles | 7.04e6 |
| register port, shortest windows back to back | 4 cycles | 4.55e7 |

The fits and the MTBF come from `signoff sim signoff/hubrotor.toml moncount --corner C` on the schematic, tree of
commit c052765 (a snapshot of the branch moncount-sync). The MTBF is in years at 4 GHz.

| corner | wfac | tau rise | t0 rise | tau fall | t0 fall | MTBF, three flops, locked | MTBF, three flops, port | same fit, two flops, port |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 2.96 ± 0.06 ps | 31.2 ps | 1.57 ± 0.12 ps | 49.3 ps | 2e53 | 3e51 | 1e19 |
| ss | 1 | 3.91 ± 0.27 ps | 46.7 ps | 2.77 ± 0.18 ps | 73.6 ps | 3e34 | 3e32 | 4e9 |
| ff | 1 | 2.00 ± 0.06 ps | 21.9 ps | 1.75 ± 0.08 ps | 35.0 ps | 1e88 | 1e86 | 3e36 |
| ss | 2 | 6.15 ± 0.26 ps | 67.1 ps | 2.57 ± 0.36 ps | 105.7 ps | 2e15 | 2e13 | 0.8 |
| ff, 100 °C, 0.735 V | 1 | 2.23 ± 0.05 ps | 25.4 ps | 0.82 ± 0.08 ps | 39.0 ps | 3e76 | 3e74 | 5e30 |

The rising edge sets every figure. With every wire load doubled at ss, tau grows to 6.15 ps, and two flops would
fail about once a year at the port's shortest windows and once in 60 years in lock. That is short for a block that
ships in many parts, so the chain has a third flop. With it the same case gives 2e13 years. The coarse override can
also run the DCO at its fastest band, 4.75 GHz at ss. There the three-flop figure at ss with doubled wire loads is
4e7 years at the port's rate and 3e8 years through a band search, from the same fit. At the fastest bands of tt
(6.35 GHz) and ff (7.89 GHz) with single wire loads the port's rate gives 1e24 and 2e32 years.

The law is extrapolated far below the 80 fs of the nearest point, as any such figure is. The regenerating pair is
the same at every distance, so we expect the slope to hold, but the decades quoted are not measured.

## Results

Schematic, noiseless, `signoff sim signoff/hubrotor.toml BENCH --corner C [--at ...]`, tree of commit c052765,
on a machine shared with other runs. CPU seconds are user time of the whole bench
command.

| bench | figure | tt | ss | ff | ss, wfac = 2 |
|---|---|---|---|---|---|
| moncount | count_error (24 and 41 edges) | 0 | 0 | 0 | 0 |
| moncount | latency_cycles | 3 | 3 | 3 | 3 |
| moncount | retention_error | 0 | 0 | 0 | 0 |
| moncount | retention_droop_mv | 0 | 0.02 | 0 | 0.01 |
| moncount | sweep_errors (47 sweep windows) | 0 | 0 | 0 | 0 |
| moncount | sweep_mid_stay_max_ps | 6.47 | 9.41 | 4.85 | 11.81 |
| moncount | flip_rise_ps, flip_fall_ps | 12.483, 14.483 | 17.427, 19.927 | 9.375, 11.125 | 22.338, 27.000 |
| moncount | sync1_delay_max_ps | 53.9 | 87.4 | 41.7 | 132.5 |
| moncount | power_mw | 0.0171 | 0.0157 | 0.0193 | 0.0221 |
| moncount | CPU s | 216 | 222 | 218 | 206 |

At ff, 100 °C and 0.735 V the counter reads no count, retention or sweep error, and the droop is 0.11 mV against
0.07 mV with the single 40 nm keeper, so the stack keeps the keeper's weak role. The keeper must also stay weak
enough for an evaluation to win, which the count and sweep rows show at every corner. The crossing at ss, -20 °C
was not run again on this cell. On the TSPC cell with the 40 nm keepers it read no count or retention error and
no droop.

The divider runs carry the counter on ph3 (tree of c052765):

| bench | corner | wfac | clock | divided periods | period_errors | tc_errors | count_error | lowest high level | CPU |
|---|---|---|---|---|---|---|---|---|---|
| divider | tt | 2 | 4 GHz | 3 | 0 | 0 | 0 | 99.4 % | 51 s |
| divider | ss | 2 | 4 GHz | 3 | 0 | 0 | 0 | 98.6 % | 51 s |
| divider | ff | 2 | 4 GHz | 3 | 0 | 0 | 0 | 99.3 % | 58 s |
| divider_fast | ff | 1 | 8 GHz | 2 | 0 | 0 | 0 | 99.0 % | 33 s |
| divider_fast | ff | 2 | 8 GHz | 2 | 0 | 0 | 0 | 99.3 % | 35 s |

The third flop adds 18 devices and one DCO cycle of latency at both ends of a window, which moves no count. The
cell holds 122 devices against 82 with the TSPC synchroniser. The behavioural counters of the model (model/moncount.v and the model bench's XSPICE flops) have the same
three-flop latency.
