# Phase mux and divider

The phase mux passes one of the DCO's ten phases to mux_out, and a rotation moves the selection to the next
earlier phase (ph[j] to ph[j-1], modulo 10) without a runt or a lost edge. div16 divides mux_out by 16 and marks
one mux_out cycle in each 16 with tc. Both cells are hand-drawn, mostly TSPC logic, with no kit cells.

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

phase_mux has 360 transistors and div16 has 56.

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
| sync1 | tc rising | rot | samples rot once per divided period, sense-amplifier flop |
| sync2 | tc falling | sync1 | second synchroniser flop, sense-amplifier flop, a mux cycle to resolve |
| shift1 | mux_out rising | sync2 and tc | high for the mux cycle after tc |
| shift2 | mux_out falling | shift1 | shift, high for one mux cycle between falling edges |

The latency is one reference cycle. rot as sampled in divided period n (div edge n to n+1) shortens divided
period n+1. In lock div rises with the reference, so rot set for reference cycle n shortens the divided period that
starts at the next reference edge.

## Synchroniser

sync1 and sync2 are sense-amplifier flops, so each holds a regenerative stage. While the clock is low both sides
of the sense amplifier are precharged high. When it rises, the input pair steers the tail current and the
cross-coupled inverters regenerate the difference until one side is at ground. An SR latch of two NAND gates
follows, and it keeps its old value for as long as both sides are high. A rot edge on the clock edge therefore
only delays the decision and never leaves a mid level at q. A weak always-on device joins the drains of the input
pair, so the low side stays driven when rot moves after the decision, and sync2 holds its decision through the
15 cycles that tc is low.

We swept the rot edge through the first tc window at ss, with the phases from kit inverters driven by sines, so
tc lands at the same time in every run and only rot moves. rot rises at the offset shown and falls 2 ns later,
away from the next tc edge. Every run checks the ten enables three mux cycles after each tc falling edge and at
the end, where exactly one must be above 0.9 vdd and the others below 0.1 vdd, and it reads both sync1 outputs
when tc falls. Seven coarse points bracket the critical point, and 13 bisection steps close in on it.

```
python3 -m hubrotor.benches.mux --sync-sweep
```

The command takes the corner's header and netlist as signoff gives them to a command bench. In the sign-off
configuration it is the bench mux_sync (`signoff sim signoff/hubrotor.toml mux_sync --corner ss`), which no row
reads, so CI never runs it. The sweep below took 1087 CPU s in such a run (20 runs and one run to find the tc edge,
schematic).

| rot edge after tc | sampled | sync1 q delay from tc | enable errors |
|---|---|---|---|
| -35.76 ps | 1 | 48.2 ps | 0 |
| -5.71 ps | 1 | 48.2 ps | 0 |
| +14.26 ps | 1 | 48.3 ps | 0 |
| +24.33 ps | 1 | 52.4 ps | 0 |
| +25.5951 ps | 1 | 66.8 ps | 0 |
| +25.6354 ps | 1 | 74.0 ps | 0 |
| +25.6455 ps | 1 | 83.2 ps | 0 |
| +25.6480 ps | 0 | | 0 |
| +25.6506 ps | 0 | | 0 |
| +25.6556 ps | 0 | | 0 |
| +25.6758 ps | 0 | | 0 |
| +26.90 ps | 0 | | 0 |
| +34.39 ps | 0 | | 0 |
| +314.18 ps | 0 | | 0 |

The table leaves out six of the 20 points, which lie between those shown and agree with them. The last two points
either side of the critical point are 2.4 fs apart in rot source time. The sampled 1 comes later as the edge
approaches that point, by 4 to 5 ps for each factor of e, and it is still more than 150 ps ahead of the tc falling
edge at which sync2 samples. A sampled 0 leaves q low throughout. Neither output of sync1 was further than 0.07 %
of vdd from its rail when tc fell, and every run left exactly one enable. Either outcome is therefore a clean
pointer, and only the cycle in which the request is taken depends on the edge. In lock rot is kept far from tc.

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

The divider bench drives phase_mux and div16 from kit inverters fed by sines 36 degrees apart, with rot held low,
at 4 GHz with every wire load doubled (rows divider_ratio_wire_load and divider_tc_wire_load). A version that also
carries the monitor counter and runs at 8.0 GHz at ff, above the fastest band, was built with the counter's new
synchroniser and is not in the product yet (doc/failures/moncount-enable-synchroniser.md).

## Reset

rst_n selects ph0 and clears every flop of the request path and the counter, whether the phases run or not. Every
flop is reset at stage 2, and those whose output resets low also at stage 3. Stage 2 needs the reset because a flop
whose clock is stopped high never precharges it, and such a flop would flip when reset is released. A TSPC node
left without clocks holds its level for about 1 us, so after the DCO has been stopped, reset is the way back to a
single enabled input. The logic holds rst_n low while the DCO is disabled.

In the synchroniser, reset sets q_n of sync1, which clears q while tc is low and the sense amplifier is
precharged. sync2 has no reset device. The divider holds tc low in reset, so sync2 evaluates the cleared sync1 for
the whole reset and its q is low when reset is released.

We checked reset at tt with the DCO stopped and every internal node starting at 0 V, which enables all ten inputs.
Reset left exactly en0 set, and it stayed the only enable through a release before the DCO started and 28 cycles
after it (mux bench deck with en raised after rst_n, schematic).

## Verification

The mux bench runs the dco at the band and fine code nearest 4 GHz, with phase_mux and div16, through ten
rotations at density 0.8, so the pointer stops once at every input. The codes come from a dco run at both ends
of the fine code in the band expected at the corner, and the band moves by one until 4 GHz lies inside its range.
div clocks a five-flop ring in the bench that gives the first-order delta-sigma sequence at that density, so rot
moves just after div rises as it would after the locked reference.

The run starts from reset. en rises at 0.2 ns and reset is released at 2 ns. The ring starts at the accumulator
phase of reference cycle 1, whose carries run 1111 0 1111 0 11, so the ten rotations fit in twelve divided periods.
The first request is made in the first divided period after reset, which is not rotated and is the earlier
neighbour of the first four rotated ones. The run stops just past the div edge that ends the twelfth period, about
57 ns in all.

| figure | meaning |
|---|---|
| step_error_ps | worst distance of a divided period's shortening from T/10 if it was rotated, or from 0 if not |
| edge_errors | divided periods that do not hold exactly 16 sane mux_out cycles |
| rotations | rotated divided periods |
| pattern_errors | divided periods whose rotation differs from the requested sequence |
| enable_errors | divided periods without exactly one enable above 0.9 vdd and the other nine below 0.1 vdd |
| pointer_positions | inputs that held the pointer alone at a check |

The shortening is taken against the nearest unrotated divided period on each side. A mux_out cycle is sane when
its period lies between 0.75 T and 1.25 T and its high and low times are over 0.3 T. A divided period counts as
rotated when it is more than T/20 shorter than sixteen mean unrotated mux_out cycles. The bench fails if fewer
than twelve divided periods follow the first request or if fewer than ten are rotated. pattern_errors catches a
lost or extra rotation, which the step error alone would read as a correct unrotated period. It is reported but
not held to a limit.

The ten enables are checked at a quarter and at three quarters of every divided period, counted from div's
rising edge. A rotation moves the pointer near div's falling edge, half way, where two enables overlap for about
25 ps, so the checks stay four mux cycles clear of it. Two enables stuck high widen mux_out's high time but can
leave it over the 0.3 T floor of a sane cycle, so both rotation rows can pass, and only enable_errors sees them. The bench fails if
the pointer does not stand alone on each of the ten inputs at one check or more, so the run is known to pass
every pointer position.

The bench runs with a 3 ps step, because at 5 ps the trap error alone moved unrotated periods by up to 0.5 ps.
Only mux_out, div and the ten enables are saved.

## Results

| corner | band, fine | dco | rotations | step_error_ps | edge_errors | pattern_errors | enable_errors | pointer_positions | CPU | of which codes |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 42, 96 | 4.017 GHz | 10 | 0.611 | 0 | 0 | 0 | 10 | 254 s | 16 s |
| ss | 58, 98 | 4.021 GHz | 10 | 0.870 | 0 | 0 | 0 | 10 | 246 s | 15 s |
| ff | 12, 91 | 4.011 GHz | 10 | 0.410 | 0 | 0 | 0 | 10 | 281 s | 33 s |

The rows are `signoff sim` runs of the mux bench on the schematic at commit 81584b1, with every cell of the core in
the bench's netlist because the code runs are made in the core. At all three corners the pointer stood alone on
inputs 0, 9, 8, 7, 6, 5, 4, 3, 2, 1 and 0 again, one step down for each rotation, so the ten rotations pass every
pointer position. The codes are measured with the loop deck's settings, so the mux run, at its own step and
tolerance, lands about 0.5 % above 4 GHz. CPU is the bench's own cpu_s figure on a shared machine.

The first rows of this table, on an earlier DCO, took 508 s and 544 s at tt and ss with step errors of 0.564 and
0.864 ps. At ff the code run in the core then stopped with "timestep too small" at vdd in bands 11 and 12, and the
ff row (0.494 ps, 584 s) came from the bench command with band 12 and fine 64 given by hand. The note on the
bench's cost in the design failures gives the breakdown of those runs.

Before the synchroniser was changed, four runs of 25 rotations each took 5647 s of CPU at tt and 5009 s at ss and
gave step errors of 0.60 ps and 0.92 ps with no edge or pattern errors. Earlier short runs of three to five
rotations on that design gave 0.32 to 0.90 ps at tt, ss, ff and at ss with -20 C.
