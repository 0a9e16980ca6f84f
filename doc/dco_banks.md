# DCO banks on 20 nm gates

This note describes a candidate for the DCO's two banks with every device at a 20 nm gate. The ring, its keepers
and the enable are the present ones (50 nm ring devices), and only the banks and their code drivers change. The
candidate is on its own branch and is not in the product. It has been run on the dco bench alone.

## Coarse bank

Every coarse weight is a count of one cell. A cell is a 16-fin nmos_lvt capacitor with its gate on a phase and
its source and drain on the drain of its own 2-fin nmos_slvt switch to vss. Bit k is 2^k cells on every phase,
drawn as one device pair with nf = 2^k, so the ten phases carry the same load at every code. The capacitor and
its switch share one diffusion, so the channel node is an inner node of the pair. We give it 0.02 fF a cell,
scaled by wfac and cfac like the wire loads.

With the switch closed the channel sits at vss and inverts while the phase is high. With the switch open the
channel node floats, the channel stops inverting after its first cycles, and the phase sees only the overlap
in series with the inner node. Because every weight is made of the same cell, a heavier load on the inner nodes
moves every weight by the same share.

We checked that the kit's BSIM-CMG card takes nf as an instance parameter: a device with nf = 2 gives exactly the
capacitance of two single devices at 0, 0.35 and 0.7 V, and a 4-finger cell matches four single cells on and
off in a transient to 0.1 %.

## Fine bank

The fine bank is made of pmos_lvt varactors with the gate on a phase and source and drain on a driven code line,
as in the varactor build of the third review, now at 20 nm throughout. A line at vdd puts its fins in circuit,
a line at vss takes them out. The LSB is five fins, so its weight is set by fin count alone:

| element | fins | placement |
|---|---|---|
| unit (seven, thermometer from fine[6:4]) | 80 | 8 on every phase |
| bit 3 | 40 | 4 on every phase |
| bit 2 | 20 | 2 on every phase |
| bit 1 | 10 | 1 on every phase |
| bit 0 | 5 | 1 on ph0, ph2, ph4, ph6 and ph8 |

The five even phases of bit 0 rise 50 ps apart over the whole period, so their coupling into the bit 0 line
cancels.

## Code drivers

Each coarse line drives 20 switch fins a cell on the ten phases, and its inverter has one fin for each cell a
phase (1 to 32 fins), so every coarse line has the same time constant, about 7 ps by estimate. The fine lines
are driven at about one fin for 20 varactor fins. The two lightest lines (bits 0 and 1) use stacked single-fin
inverters to come up to the others' time constant, and the seven decoder gates drive their 80 fins at three fins
of single-device drive. The line time constants are estimates from device sizes; the hop transient across a
carry has not been run.

Note that the coarse5 pin now loads its driver with a 32-fin inverter. The skew between code bits at the pins
is left to the logic's timing.

## Characterisation

We characterised one cell and one varactor fin in small decks of their own, with the phase driven by a 4 GHz
trapezoid from vss to vdd with 40 ps edges for 40 cycles. The capacitance is the charge into the gate over a
rising edge divided by vdd, read at cycles 2, 10 and 39. Every figure below settled by cycle 2 and moved under
1 % after it. These are schematic figures of the devices alone, not of the DCO.

| quantity, fF | tt | ss | ff | tt, wfac 2 | ss, wfac 2 | ff, wfac 2 |
|---|---|---|---|---|---|---|
| cell on | 0.737 | 0.630 | 0.896 | 0.737 | 0.630 | 0.896 |
| cell off | 0.038 | 0.042 | 0.036 | 0.054 | 0.059 | 0.049 |
| varactor fin in | 0.0476 | 0.0425 | 0.0563 | same | same | same |
| varactor fin out (fixed part) | 0.0226 | 0.0211 | 0.0240 | same | same | same |

| quantity | tt | ss | ff |
|---|---|---|---|
| switch on-resistance, 2 fins slvt | 2.47 kΩ | 3.30 kΩ | 1.96 kΩ |
| cell time constant (on-resistance times on capacitance) | 1.8 ps | 2.1 ps | 1.8 ps |

The same cell with its channel node as a routed net of 0.15 fF is 0.113 fF off at tt and 0.204 fF at ss with
doubled wire loads, three to four times the figure above.

We also measured the present ring with an ideal capacitor added on every phase (cell alone, the sweep deck's
lumped phase loads). The period is linear in that capacitance to within 0.7 ps over 0 to 100 fF:

| corner | period at no added load | period per fF a phase |
|---|---|---|
| tt | 140.6 ps | 4.01 ps |
| ss | 183.2 ps | 6.10 ps |
| ss, wfac 2 | 186.8 ps | 6.10 ps |
| ff | 116.5 ps | 2.67 ps |

## Sizing

The coarse cell and the fine LSB were sized from the tables above:

- At 4 GHz and tt, 4.01 ps/fF gives 64 MHz per fF on every phase. An LSB of 0.8 MHz is then 0.0125 fF a phase,
  or five fins of 0.025 fF in all.
- The fine range of 127 LSB is 63.5 fins a phase, which swings 1.59, 1.36 and 2.05 fF at tt, ss and ff.
- A 16-fin cell swings 0.70, 0.59 and 0.86 fF, which puts the fine range at 2.2 to 2.4 coarse steps at every
  corner and both wire loads, against 1.8 at ff. The overlap of adjacent bands is then about 55 %.
- With every cell in circuit, 63 cells and the fine bank load a phase with 60 fF at ff, for an estimated slowest
  band of 3.62 GHz against 3.8. At ss the same load gives 2.27 GHz, so ten cycles fit in about 4.4 ns.

## Dead load and fmax at ss

The load that never switches sets the fastest band. With every cell and fin out, a phase carries 63 open cells
and 63.5 fins out:

| corner | open cells | fins out | total | estimated fmax |
|---|---|---|---|---|
| ss, wfac 1 | 2.62 fF | 1.34 fF | 3.96 fF | 4.84 GHz |
| ss, wfac 2 | 3.74 fF | 1.34 fF | 5.08 fF | 4.60 GHz |

With routed channel nodes the open cells would add 63 × 0.20 fF at ss with doubled wire loads, 13.9 fF in all,
and fmax at ss would fall to about 3.7 GHz, or 4.17 GHz with single wire loads. Both miss 4.2 GHz, so the cell
must keep its channel node on the shared diffusion (failure note "coarse cell with a routed channel node").

## Results on the dco bench

The figures below are `signoff sim` runs of the dco bench on the schematic, tree of commit 27292a2, one corner
at a time.

| figure | limit | tt | ss | ff | tt, wfac 2 | ss, wfac 2 | ff, wfac 2 |
|---|---|---|---|---|---|---|---|
| fmin_ghz | ≤ 3.8 | 3.004 | 2.285 | 3.716 | 2.986 | 2.266 | 3.701 |
| fmax_ghz | ≥ 4.2 | 6.415 | 4.843 | 7.901 | 6.182 | 4.609 | 7.703 |
| overlap_min_pct | ≥ 30 | 57.6 | 56.9 | 60.7 | 58.3 | 58.2 | 61.3 |
| overlap_min_mhz | ≥ 20 | 57.4 | 70.7 | 52.5 | 59.1 | 74.7 | 52.6 |
| startup_ns | ≤ 5 | 3.55 | 4.67 | 2.87 | 3.57 | 4.71 | 2.88 |
| startup_reset_ns | ≤ 5 | 2.58 | 3.41 | 2.08 | 2.62 | 3.49 | 2.11 |
| fine_dnl_lsb | ≤ 0.5 | 0.14 | 0.19 | **0.69** | 0.31 | **0.78** | **0.85** |
| fine_dnl_weights_lsb | | 0.14 | 0.09 | 0.69 | 0.31 | 0.78 | 0.85 |
| fine_dnl_boundary_lsb | | 0.11 | 0.19 | 0.21 | 0.07 | 0.11 | 0.30 |
| fine_range_steps | ≥ 1.7 | 2.33 | 2.34 | 2.53 | 2.43 | 2.48 | 2.47 |
| fine_excess_mhz | ≥ 20 | 61.2 | 76.8 | 56.4 | 63.0 | 81.9 | 58.7 |
| band_4g, fine_4g | | 29, 47 | 51, 81 | 7, 70 | 30, 69 | 54, 69 | 8, 50 |
| fine_lsb_mhz | | 0.836 | 1.048 | 0.730 | 0.828 | 1.051 | 0.735 |
| phase_spacing_max_ps | | 0.12 | 0.17 | 0.13 | 0.13 | 0.19 | 0.12 |
| core_power_mw | | 1.89 | 1.18 | 3.06 | 1.91 | 1.21 | 3.08 |
| bench CPU, s | | 313 | 350 | 383 | 306 | 369 | 324 |

Every row of the DCO is met at every corner and both wire loads except fine_dnl_lsb at ff and at ss with doubled
wire loads. Start-up at ss is 4.67 ns, where the capacitor banks of the product read 8.05 ns: the slowest band
now moves by 1.63 between ss and ff, against 2.64.

The DNL misses come from the weight law, which adds single-element readings and carries code 0 four times. The
adjacent codes read directly at every thermometer boundary stay within 0.30 LSB everywhere. With an LSB half as
wide as before, the same reading error weighs twice as much in LSB (the design review, P4).

To tell the reading from the bank, we measured the same cell at ff (band 7) and at ss with doubled wire loads
(band 54) in a deck of its own with the sweep deck's lumped phase loads, ten periods a code after 0.4 ns of
settling, with each window's two halves compared. The halves agree within 0.05 MHz. Read so, every binary
carry and thermometer boundary lies within 0.06 LSB of the mean step at ff and within 0.13 LSB at ss with
doubled wire loads (step 0 to 1, 0.87 LSB, where code 0 was read first after en and its window's halves
differed by 0.05 MHz; read again later in the run it gives 0.92 LSB). The single weights also add up there: at
ff the four LSBs together move the frequency by 10.67 MHz against 10.61 MHz for the sum of their single
readings, where the bench's reading differs by 0.24 MHz. The bank meets the DNL limit, and the bench's weight
law does not resolve it at this LSB (failure note "fine DNL from the weight law at a 0.8 MHz LSB").

## Not run

- The loop, loop_spread, mux, model and mismatch benches, and the corner crossings. The model's fit and the mux
  bench's code search start from the product's band table, and the bands that serve 4 GHz have moved (band 29 at
  tt, 51 at ss and 7 at ff).
- A hop transient across a coarse carry, so the line time constants above are estimates.
- Mismatch of the banks. The mismatch bench deals one offset to each device, so a bit of nf = 2^k cells gets a
  single offset, which overstates the mismatch of the large bits.
