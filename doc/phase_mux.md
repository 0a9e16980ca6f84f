# Phase mux and divider

The phase mux passes one of the DCO's ten phases to mux_out, and a rotation moves the selection to the next
earlier phase (ph[j] to ph[j-1], modulo 10) without a runt or a lost edge. div16 divides mux_out by 16 and marks
one mux_out cycle in each 16 with tc. Both cells are hand-drawn TSPC logic with no kit cells.

## Ports

| cell | port | dir | meaning |
|---|---|---|---|
| phase_mux | rst_n | in | asynchronous reset, active low, selects ph0 |
| phase_mux | ph0 ... ph9 | in | DCO phases, ph[k+5] the complement of ph[k] |
| phase_mux | rot | in | rotation request, one reference cycle long, clk_ref domain |
| phase_mux | tc | in | terminal count from div16 |
| phase_mux | mux_out | out | selected phase |
| div16 | rst_n | in | asynchronous reset, active low, count 0 |
| div16 | in | in | mux_out |
| div16 | div | out | divided clock, high for counts 8 to 15 |
| div16 | tc | out | high during count 15 |

phase_mux has 343 transistors and div16 has 56.

## Select and merge

Input j is an AND of ph[j] and its enable en[j]. Inputs j and j+5 share an AOI22, and a NAND5 merges the five AOI
outputs, so mux_out is the OR of the enabled phases. Every phase drives the same gates whatever is selected: one
select gate (2 n-fins, 2 p-fins) and the clock of one enable flop (7 fins), 11 fins in all.

The rising edge of mux_out is the counted edge, so every phase must reach it through the same path. Three things
make the paths equal:

- each AOI22 pairs complementary phases, so the partner edge is always simultaneous and opposite,
- each AOI22 pull-up is split into two stacks of opposite order,
- the NAND5 is five one-fin stacks with the inputs rotated, so every input sees the same stack nodes.

The delay from each phase to mux_out agrees within 0.03 ps in a test of the merge alone.

## Enable flops

Each input has its own TSPC enable flop, clocked by the complement of its phase (ph[j+5] for input j), so en[j]
only changes while ph[j] is low. The first stage of the flop chooses the next enable, en[j+1] while shift is high
and en[j] otherwise. A rotation from ph[j] to ph[j-1] therefore sets en[j-1] when ph[j-1] falls and clears en[j]
25 ps later when ph[j] falls. For that cycle both inputs are enabled, which is harmless in an OR because both
phases are low. mux_out then falls with ph[j] and rises with ph[j-1], 0.1 T early.

## Rotation request path

rot crosses into the mux_out domain through four flops:

| flop | clock | input | role |
|---|---|---|---|
| sync1 | tc rising | rot | samples rot once per divided period |
| sync2 | tc falling | sync1 | second synchroniser flop, a mux cycle to resolve |
| shift1 | mux_out rising | sync2 and tc | high for the mux cycle after tc |
| shift2 | mux_out falling | shift1 | shift, high for one mux cycle between falling edges |

The latency is one reference cycle. rot as sampled in divided period n (div edge n to n+1) shortens divided
period n+1. In lock div rises with the reference, so rot set for reference cycle n shortens the divided period that
starts at the next reference edge.

## Timing

Times below are relative to the fall of the selected phase ph[j] at t = 0, with T = 250 ps. The enable flops of
inputs j-1 and j are clocked at 0.9 T and T, and that of input j-2 at 1.8 T. shift rises t_rise after ph[j] falls
and falls t_fall after ph[j] falls a cycle later. Both are the merge delay, one flop and two inverters.

| rule | bound | reason |
|---|---|---|
| shift rises after the clock of flop j | t_rise > hold | flop j must not see shift in the cycle that launched it |
| shift rises before the clock of flop j-1 | t_rise < 0.9 T - setup | en[j-1] must be set in the next cycle |
| shift falls after the clock of flop j | t_fall > hold | en[j] must be cleared in the same cycle as en[j-1] is set |
| shift falls before the next clock of flop j-2 | t_fall < 0.8 T - setup | a second rotation must not follow |
| en[j-1] is valid before ph[j-1] rises | clock to en[j-1] < 0.5 T | both phases are low for 0.4 T after ph[j] falls |

If shift moved between the clocks of flops j-1 and j (0.9 T to T), the two flops would disagree. Moving in too early
clears en[j] with en[j-1] still low, so no input is enabled and an edge is lost. Moving out too early sets en[j-1]
and keeps en[j], so two inputs stay enabled. Note that flop j-2 is also clocked while shift is high (at 0.8 T), but
en[j-1] is still low then, so it samples a zero. The values below were measured for the rotation from ph0 to ph9
in short runs of the mux bench deck at 4.0 GHz (schematic):

| corner | t_rise | t_fall | clock to en[j-1] high | clock to en[j] low | en[j-1] ahead of ph[j-1] rising | ph[j] to mux_out |
|---|---|---|---|---|---|---|
| tt | 61 ps | 52 ps | 16 ps | 25 ps | 112 ps | 40 ps |
| ss | 82 ps | 69 ps | 19 ps | 33 ps | 110 ps | 56 ps |
| ff | 47 ps | 40 ps | 13 ps | 20 ps | 116 ps | 30 ps |
| ss, -20 C | 76 ps | 64 ps | 19 ps | 32 ps | 111 ps | 50 ps |

At ss the latest shift edge still leaves 132 ps before the clock of flop j-2, and at ff the earliest leaves 40 ps
after the clock of flop j. The new enable is valid 19 ps after ph[j-1] falls, well inside the 100 ps that both
phases stay low after ph[j] falls.

We place the sampling of rot far from the reference edge. tc rises seven mux cycles after div rises, less the
ripple delay of the divider, which puts it 1.72 ns after the div edge at tt and ss and 1.74 ns after it at ff. In
lock, rot must therefore be stable from 1.5 ns to 1.9 ns after the reference edge. The logic changes rot one clock-to-output after clk_ref rises, which
leaves more than a nanosecond either side.

## Divider

div16 is a ripple counter of four TSPC toggle flops. Each stage is clocked by the inverted output of the one
before, so only bit 0 runs at the DCO rate. A rotated mux_out cycle is 225 ps with a low time near 100 ps, and bit
0 must count it at ss. div is the inverted bit 3, so it rises four flop delays after the mux_out edge that starts
count 8 (54 ps at tt, 76 ps at ss and 41 ps at ff). tc is a NOR4 of the inverted bits. It rises and falls with bit
0 only, because the other bits are stable around count 15, so it is one clean mux cycle wide.

## Reset

rst_n selects ph0 and clears every flop of the request path and the counter, whether the phases run or not. Every
flop is reset at stage 2, and those whose output resets low also at stage 3. Stage 2 needs the reset because a flop
whose clock is stopped high never precharges it, and such a flop would flip when reset is released. A TSPC node
left without clocks holds its level for about 1 us, so after the DCO has been stopped, reset is the way back to a
single enabled input. The logic holds rst_n low while the DCO is disabled.

We checked reset at tt with the DCO stopped and every internal node starting at 0 V, which enables all ten inputs.
Reset left exactly en0 set, and it stayed the only enable through a release before the DCO started and 28 cycles
after it (mux bench deck with en raised after rst_n, schematic).

## Verification

The mux bench runs the dco at the band and fine code nearest 4 GHz, with phase_mux and div16, through at least
100 rotations at density 0.8. The codes are found once, by a short dco sweep, and every run uses them. div clocks
a five-flop ring in the bench that gives the first-order delta-sigma sequence at that density, so rot moves just
after div rises as it would after the locked reference.

The 100 rotations are split into four runs of 25 that start together, each from reset in its own folder with one
thread. Each run sets its ring to the accumulator phase where the run before it ended. Counted from an empty
accumulator, the runs start at reference cycles 0, 32, 63 and 94, so together they cover the first 125 cycles of
the full-depth sequence. Reset is released 4 ns after en and the first request follows one divided period later.
One unrotated divided period is therefore measured ahead of the first rotated one, and it is the neighbour that the
first shortening is taken against.

| figure | meaning | across runs |
|---|---|---|
| step_error_ps | worst distance of a divided period's shortening from T/10 if it was rotated, or from 0 if not | worst |
| edge_errors | divided periods that do not hold exactly 16 sane mux_out cycles | sum |
| rotations | rotated divided periods | sum |
| pattern_errors | divided periods whose rotation differs from the requested sequence | sum |

The shortening is taken against the nearest unrotated divided period on each side. A mux_out cycle is sane when
its period lies between 0.75 T and 1.25 T and its high and low times are over 0.3 T. A divided period counts as
rotated when it is more than T/20 shorter than sixteen mean unrotated mux_out cycles. The bench fails if a run finds
fewer than 25 rotated periods, if fewer divided periods follow its first request than its share of the
sequence holds, or if any run fails.
pattern_errors catches a lost or extra rotation, which the step error alone would read as a correct unrotated
period. It is reported but not held to a limit.

The bench runs with a 3 ps step, because at 5 ps the trap error alone moved unrotated periods by up to 0.5 ps.

## Results

| run | corner | band, fine | dco | rotations | step_error_ps | edge_errors | pattern_errors | CPU | wall time |
|---|---|---|---|---|---|---|---|---|---|
| full, four runs | tt | 42, 44 | 3.972 GHz | 103 | 0.60 | 0 | 0 | 5647 s | 25.3 min |
| full, four runs | ss | 58, 51 | 3.953 GHz | 103 | 0.92 | 0 | 0 | 5009 s | 21.9 min |

The full runs went through signoff on the schematic. The ff corner has not been run in full yet. Each of the four
runs simulates about 148 ns and took 1372 s to 1472 s of CPU at tt and 1221 s to 1289 s at ss, about 9.5 and 8.3
CPU seconds per simulated nanosecond. The four runs end within two minutes of each other, so a corner needs a time-out
of 40 minutes.

Earlier short runs of the same deck with fewer periods (tt at a 2 ps step, the others at 3 ps) gave these figures.
The slow-cold crossing is ss at 0.665 V and -20 C with the ss passives.

| run | corner | rotations | step_error_ps | edge_errors | CPU |
|---|---|---|---|---|---|
| short | tt | 3 | 0.65 | 0 | 530 s |
| short | ss | 3 | 0.32 | 0 | 340 s |
| short | ff | 3 | 0.90 | 0 | 355 s |
| short | ss, -20 C | 5 | 0.66 | 0 | 443 s |
