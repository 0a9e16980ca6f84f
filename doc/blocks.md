# Detector, output buffer and monitor counter

The bang-bang detector compares the divided clock with the reference once a reference cycle, the output buffer
turns the DCO's complementary pair ph0 and ph5 into the serializer clock, and the monitor counter counts DCO cycles
over a window set by the logic. All three are hand-drawn transistor cells with no kit cells inside.

## Ports

| cell | port | dir | meaning |
|---|---|---|---|
| bbpd | ref | in | reference clock, 250 MHz |
| bbpd | div | in | divided clock from div16 |
| bbpd | early | out | decision, 1 when div led ref, settled 0.45 to 1.35 ns after ref rises and held for a cycle |
| outbuf | inp, inn | in | ph0 and ph5 |
| outbuf | clk_out | out | serializer clock, 40 fF load |
| moncount | clk | in | ph3 |
| moncount | en | in | count window from the logic, clk_ref domain |
| moncount | clr | in | clears the count while en is low |
| moncount | q0 ... q3 | out | low four bits of the count, q0 first |
| phase_dummy | in | in | a DCO phase, the load of one buffer input |

## Bang-bang detector

ref samples div in a TSPC flop. A keeper latch on its precharged node regenerates a decision taken near equal edges
to a rail, and because the latch starts from the precharged state every cycle it adds no memory of the last
decision. A second TSPC flop retimes the decision on ref delayed through three inverters, each a stack of five 20 nm
gates loaded by an idle 24-fin inverter, so early settles 0.45 to 1.35 ns after ref rises. The PI filter takes it on the falling edge of ref
and the rest of the logic on the next rising edge, and the delay is set by device geometry, so a doubled wire
load moves it little. A dummy of the chain's first stage on div keeps the two inputs' loads equal. Two small
inverters delay div by about the sampling flop's clock-to-evaluate time, which brings the offset near zero.

The testbench drives ref and div through kit buffers from 20 ps-edge sources, with div's period a little longer or
shorter than ref's, so the edge offset moves by a fixed step every cycle. A coarse ramp in 2 ps steps finds the
flip, and two fine ramps in 0.1 ps steps cross it from either side. The figures are:

- offset_ps, the mean of the two fine flips, div's edge against ref's,
- hysteresis_ps, the falling ramp's flip less the rising ramp's, so a detector that holds its last decision reads
  negative,
- mixed_band_ps, the width of offsets over which decisions are mixed,
- resolve_ok, 1 when the sampled node was within 10 % of a rail at every retiming edge and early was at a rail
  with the new decision at both of the logic's read edges (ref falling and the next ref rising),
- early_delay_min_ps and early_delay_max_ps, the earliest and latest change of early after its ref rise over the
  three ramps, against the logic's input delay of 0.45 to 1.35 ns, which holds 50 ps of skew between ref at the
  detector and clk_ref at the logic.

## Output buffer

The input stage is a pseudo-differential pair: an inverter from ph0 (main side) and one from ph5 (mirror side),
joined by a cross-coupled inverter pair of half their strength. Neither side switches alone, so the pair switches
near the point where ph0 and ph5 cross. The second stage repeats this with a taper of about 3, and a third stage
tapers by 3 again on both sides, so the main and mirror nodes carry equal loads up to the last stage. The output
stage (46 p-fins, 40 n-fins) drives the 40 fF serializer pin from the main side, and the mirror side's third
stage carries 3.8 fF, the output stage's gate capacitance, so that both sides see a load there too. Unloaded, that
node stopped the ff loop deck at trtol 7 (doc/failures/loop-ff-trtol7-stop.md); the capacitor adds about 7 uW.

Every device is slvt. With 10 mV on one device at a time, the buffer's own duty sigma at tt is 0.36 % with rvt
devices and 0.20 % with slvt (outbuf_offsets bench, schematic), because the same offset is a smaller share of the
overdrive. Larger third and output stages did not help, since their slower inputs made the earlier stages more
sensitive. Each buffer input is one 2-fin slvt inverter, and phase_dummy and the counter's clock input use the same
gate, so every phase carries the same load.

Neither phase is a 50 % clock. At tt ph0 is high for 47.7 % of the cycle and ph5 for 48.2 %, and ph5 falls 4.7 ps
before ph0 rises. clk_out sits within 0.15 % of 50 % at every corner, and its edges follow the crossing rather than
ph0: when ph5 alone is delayed, both clk_out edges move by 0.43 to 0.52 of the delay. A buffer that followed ph0
alone would read 0 and give about 48 %.

The testbench runs the DCO at a band near 4 GHz (band 42 at tt, 58 at ss, 11 at ff, fine code 64) with every phase
loaded as in the core: two gates of the buffer's input size on every phase, real or dummy, and a stand-in for the
phase mux's gates (6 n-fins, 5 p-fins), the same on every phase. The step is 1.25 ps (200 a cycle). Two more decks
use kit buffers as the phase drivers. One drives two buffers with the same ph0 and with ph5 8 ps apart and gives
ph5_share_rise and ph5_share_fall, the shift of each clk_out edge as a share of the delay. The other
(outbuf_offsets) runs one nominal copy of the buffer and one copy for each device with a 10 mV threshold offset on
that device alone, and sums the duty shifts in quadrature. That sum is an estimate of the buffer's part of the
mismatch row, and the bench does not replace it.

## Monitor counter

clk passes a 2-fin slvt inverter, the same gate as every phase dummy, and a second inverter that clocks the
synchroniser. en crosses into the DCO domain through two TSPC flops, and the synchronised enable (ens) gates the
count clock in a NAND. ens changes only while the inverted clock is low, so the gated clock is parked high with no
runt pulse. The four bits are TSPC toggle flops in a ripple chain, each clocked by the state of the bit below. clr
discharges every stage 2 node while the count clock is parked. The logic holds the upper count in q3's falling
edges.

While the count is held, a bit whose clock is high and whose state is low keeps its stored high on the stage 2
node, and its first stage floats low. Two leaks threaten the stored high at 100 °C. At ss an rvt pull-up stack
raised the floating first stage into the evaluate device, which pulled the node down to 0.34 V within the 64 ns
hold, so both pmos of each first-stage pull-up are the kit's high-threshold flavour (pmos_sram). At ff the node
also leaked through its own off evaluate device, so each stage 2 node has a weak keeper (one fin, 40 nm) gated by
the bit's state. The keeper holds the node while state is low and lets go as soon as an evaluation pulls the node
down and state rises.

The testbench counts two windows of 24 and 41 clock edges, each after a 1 ns clear, with the enable edges 100 and
130 ps after a clock edge. The count is read 2 ns after each window and again 64 ns (16 reference cycles) after the
last one. The second window ends at 9 (1001), which leaves bits 0 and 3 with a floating first stage through the
hold. The clock runs at 4 GHz up to the last read and at 1 GHz during the hold. The count clock is parked and
driven high through the hold, so the clock rate does not reach the held bits, and the slower clock saves steps
while still refreshing the synchroniser. The figures are the count error of each window against the clock edges
seen while ens is high, the latency from en to ens in clock cycles, the change of the count over the hold, and the
largest droop of a stored high stage 2 node over the hold.

## Simulation settings

The default chgtol of 10 fC is far above the charge of any node in these cells, so the truncation error never
shortened the step at an edge, and at ff a fixed step landing across a fast edge stopped the transient. The bbpd
and moncount decks set chgtol (1e-17 and 1e-16 C) with reltol=1e-4, so the step is set by the truncation error at
every edge and by tmax (20 ps and 10 ps) elsewhere. The outbuf deck keeps a fixed 1.25 ps step with reltol=1e-4,
the setting of the loop's transistor deck.

## Results

Schematic, noiseless, from `signoff sim BENCH --corner C` on the cells as committed. CPU seconds are user time of
the whole bench command on a shared machine. The bbpd rows come from the three-stage retiming chain with the wider fine
ramps (the tree after commit c3bb281).

| bench | figure | tt | ss | ff |
|---|---|---|---|---|
| bbpd | offset_ps | 0.578 | -0.872 | 1.466 |
| bbpd | hysteresis_ps | -0.2 | -0.2 | -0.3 |
| bbpd | mixed_band_ps | 0 | 0 | 0 |
| bbpd | resolve_ok | 1 | 1 | 1 |
| bbpd | early_delay_min_ps, early_delay_max_ps | 832, 841 | 1094, 1109 | 677, 684 |
| bbpd | CPU s | 89 | 72 | 100 |
| moncount | count_error (24 and 41 edges) | 0 | 0 | 0 |
| moncount | latency_cycles | 2 | 2 | 2 |
| moncount | retention_error | 0 | 0 | 0 |
| moncount | retention_droop_mv | 0 | 0.01 | 0 |
| moncount | power_mw | 0.0114 | 0.0102 | 0.0132 |
| moncount | CPU s | 100 | 108 | 113 |
| outbuf | duty_pct | 50.007 | 49.869 | 50.083 |
| outbuf | ph0_duty_pct, ph5_duty_pct | 47.77, 48.20 | 47.91, 48.44 | 47.99, 48.38 |
| outbuf | ph5_fall_to_ph0_rise_ps | 4.67 | 4.13 | 4.19 |
| outbuf | delay_rise_ps, delay_fall_ps | 32.00, 32.54 | 40.99, 41.34 | 26.06, 26.69 |
| outbuf | ph5_share_rise, ph5_share_fall | 0.435, 0.523 | 0.429, 0.519 | 0.437, 0.520 |
| outbuf | frequency_ghz | 3.947 | 3.902 | 3.937 |
| outbuf | rise_ps, fall_ps (20 to 80 %) | 12.65, 11.82 | 18.25, 15.96 | 9.22, 9.03 |
| outbuf | power_mw | 0.116 | 0.103 | 0.134 |
| outbuf | CPU s | 47 | 56 | 49 |
| outbuf_offsets | offset_duty_sigma_pct | 0.204 | 0.301 | 0.151 |
| outbuf_offsets | offset_worst_shift_pct (N21) | 0.093 | 0.137 | 0.067 |
| outbuf_offsets | CPU s | 60 | 97 | 67 |

The crossings outside the locked corners were run the same way with `--at`:

| bench | corner | figures |
|---|---|---|
| bbpd | ff, 100 °C, 0.665 V | offset 1.83 ps, hysteresis -0.3 ps, mixed band 0, resolve_ok 1, early 958 to 967 ps |
| bbpd | ss, -20 °C, 0.735 V | offset -0.81 ps, hysteresis -0.2 ps, mixed band 0, resolve_ok 1, early 770 to 781 ps |
| bbpd | ss, wfac = 2 | offset -4.47 ps, hysteresis -0.2 ps, mixed band 0, resolve_ok 1, early 1185 to 1206 ps |
| moncount | ff, 100 °C, 0.735 V | count errors 0, retention error 0, droop 0.07 mV |
| moncount | ss, -20 °C, 0.665 V | count errors 0, retention error 0, droop 0 |

Before the keeper and the high-threshold pull-ups, the counter's droop was 316 mV at ss (rvt, a window ending at 8)
and 235 mV at ff, 100 °C (pull-ups only). Before the slvt change the buffer gave 50.17, 50.05 and 50.22 % duty at
tt, ss and ff, with ph5 shares of 0.52 to 0.58, and an outbuf_offsets sigma of 0.361 % at tt.