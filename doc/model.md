# Behavioural model

The model is the loop in ngspice with the logic's own RTL. The DCO is a Verilog-A model compiled by OpenVAF, the phase mux, divider and monitor counter are behavioural Verilog, and the logic, mux, divider and counter run through d_cosim and Verilator. The bang-bang detector is two d_dff in the deck, as in the cell (a sampling flop on the reference's rising edge and a retiming flop on the reference delayed by a d_buffer of 0.85 ns, about the cell's inverter chain at tt). The mux model samples rot as tc rises and passes it on as tc falls, as the cell's synchroniser does, so a request sampled in one divided period shortens the next. An earlier model took rot within the same period, which put the hold entry one cycle ahead of the transistors (replay of loop_spread at tt: 23.5 ps at hold entry against 24.0 ps on transistors, and 46.5 against 43.4 ps a cycle later, once the model took the cell's timing). The model is noiseless. Random jitter comes from a separate budget, described below, and is always an estimate.

## DCO

OpenVAF has no events, so the DCO keeps two bounded states, a quadrature pair held on the unit circle by an amplitude loop. The pair turns in a frame that rotates at f_frame:

    dx/dt = -(en*w - wf)*y + a*(1 - x^2 - y^2)*x + 2a*(1 - en)*(cos(theta_rest - wf*t) - x)
    dy/dt =  (en*w - wf)*x + a*(1 - x^2 - y^2)*y + 2a*(1 - en)*(sin(theta_rest - wf*t) - y)
    X + jY = (x + jy) * exp(j*wf*t)
    ph[k] = vdd/2 * (1 + tanh(g*(Y*cos(pi*k/5) - X*sin(pi*k/5))))

Here w = 2*pi*f, wf = 2*pi*f_frame, a = 0.2*2*pi*f_band and g = 5, which gives edges of about 17 ps. ph[k] rises k*T/10 after ph[0]. While en is low the phasor rests at theta_rest.

The frequency follows the law of the fitted band:

    f = f_band + coarse_step*(coarse - band) + sum over fine bits i of bit_i * w_i

With no bit weights the fine term is k_fine*fine. k_fine is always the mean LSB, (f(127) - f(0))/127, and it scales the gains.

With f_frame = 0 the pair turns at the full DCO frequency. Trapezoidal integration then turns it by 2*atan(w*h/2) a step instead of w*h, so w is predistorted to (2/h)*tan(w*h/2) with h = tstep, the deck's maximum step. This holds only while every step is h long. The loop benches run this way at a 2.5 ps step, where the open-loop DCO matches its law within 1 ppm. The model bench runs at a 10 ps step with f_frame = 4.000 GHz. The pair then moves only at the offset from 4.000 GHz, the integration error falls below 1 ppm at any step, and the breakpoints of the code ramps no longer bias the frequency.

## Fit at each corner

The model bench fits the DCO at its own corner with the DCO bench's measure_codes, which runs the ring in the core with its own phase loads at the loop's time step and solver settings. The fine law uses the codes of measure_fine_law (fine 0 and each bit alone), measured in the same run as the bands around the guess.

| quantity | how it is measured |
|---|---|
| band | eight bands at fine 64 locate 4.000 GHz, then the guess and two bands on each side are measured at fine 64, and the band nearest 4.000 GHz is the one the band search will choose |
| f_band and w0 to w6 | frequency at fine 0 and with each fine bit alone, in that band (a third run only when the band is not the guess) |
| coarse_step | step at fine 64 from the chosen band to its neighbour on the side of 4.000 GHz |
| k_fine | sum of the seven weights over 127 |

Only the fitted band follows its measured law. The other bands are placed one coarse step apart, which keeps the band search in order but puts far bands at rough frequencies.

## Loop gains

A ±1 decision on a phase error with σ of Gaussian jitter at the detector has a mean slope of √(2/π)/σ per second of error. The first model used 1/(σ√(2π)), half of that. The gains are set in Hz and scaled by the fine LSB, in the register map's Hz registers for a cold start and by `default_gains(k_fine)` for a warm start.

| gain | value | register value at 1.46 MHz a LSB |
|---|---|---|
| KP_HZ, tracking | 180 kHz a decision | KP 32 (Q8) |
| KI_HZ, tracking | 3.6 kHz a decision | KI 162 (Q16) |
| KP_ACQ_HZ, acquisition | 1 MHz | KP_ACQ 175 |
| KI_ACQ_HZ, acquisition | 60 kHz | KI_ACQ 2693 |
| feed-forward | 25 kHz a unit of A | FF_GAIN 1122 |

The loop, linearised, has a gain a reference cycle of

    L(z) = Kd * (Kp + Ki/(1 - 1/z)) / (f_ref * f_dco) * 1/(1 - 1/z) * 1/z^2

A decision at edge n moves the fine code at edge n + 1, which moves the divider edge at n + 2. The bandwidth is the -3 dB point of L/(1 + L).

The tracking gains are the logic's register defaults, twice and four times those of a loop designed for 1.4 ps at the detector, which the logic bench chose for a DCO random walk of 0.63 ps a reference cycle. A linearised loop underestimates the jitter at the detector where the DCO walks further in a reference cycle than one proportional step. So we take σ from a time-domain run of the bang-bang loop, in Python, against the DCO's wander from the noise budget (65536 cycles, fixed seed), and linearise there.

At full depth the first-order modulator adds a deterministic pattern at the detector. With A = 800 the divider edge sits on five levels 5 ps apart, each a fifth of the time. The loop balances at the middle level, so only a fifth of the decisions fall near it, and the detector gain drops about five times. The bench computes the gain from the pattern and σ together and states the bandwidth at full depth beside the one with spread off.

## Noise budget

The budget follows the usual impulse-sensitivity method, with both halves on the transistor DCO of the corner:

- One transient of the DCO with 24 charge kicks of 2 fC into ph0, three cycles apart, walking 1.5 cycles through the cycle. A least-squares fit of every later ph0 edge gives the delay that each kick adds. The delay per unit charge against the kick's place in the cycle is the impulse sensitivity h (s/C).
- The ten phases are held at their voltages at 10 instants of one cycle through noiseless 1 Ω sense resistors, and .noise gives the noise current into ph0 at each bias point from 10 kHz to 1 GHz. Each spectrum is fitted with a white floor and a flicker corner. These runs use the default solver, because KLU breaks .noise.
- Every one of the ten phases is taken as ph0 moved in time, so the free-running DCO's time deviation has the one-sided spectrum

      S_x(f) = 10 * (mean(h^2 * S_white) + mean(h * sqrt(S_white * f_corner))^2 / f) / (2*pi*f)^2

- The loop leaves S_x(f)*|1/(1 + L(f))|^2 at the output, with L linearised at the detector jitter from the time-domain run. rj_ps is its integral from 100 kHz to 100 MHz. The time-domain run's own phase error, integrated over the same band, is printed beside it as a check.

The budget leaves out the reference, the detector's own noise, the supply and the other blocks, and it takes the ten nodes as uncorrelated. The phases carry one mux input each in the noise decks, not the core's own loads.

## Model bench

The bench `python3 -m hubrotor.benches.model` fits the DCO, runs the noise budget, and then runs the model from a cold start through two profile periods. The register port writes the Hz gains, ACQ_CYCLES = 2048 and MON_WIN = 512, then CTRL with dco_en, loop_en, ff_en and cal_en. spread_en follows 40 cycles later, after the band search has taken its target, so the calibration aims at 4.000 GHz and the profile starts by itself when lock is asserted. From cycle 10500 on, mon_go is written every 64 cycles, which keeps a register-port window running back to back, and the bus otherwise reads MON_COUNT_LO. The run ends 26700 cycles after reset, which leaves room for two profile periods after a lock at up to cycle 10500.

The reference is a sine through mid-rail at each reference edge, because a PWL source sets breakpoints that would cut the long steps short. Events fall on the 10 ps grid of the analog solver.

The monitor counter runs as XSPICE flops in this bench (`monitor="native"`: a two-flop synchroniser of mon_en and a 4-bit counter on p0, as model/moncount.v). Its d_cosim drops an input that follows an output-changing input within one analog step when the step reaches more than the instance's 8 ps delay past it, and at ff a mon_en fall in the same femtosecond as a p0 edge was lost that way, so the band search read 4095 counts for 4034 edges (failure note model-ff-band-search). The loop benches, at a 2.5 ps step, keep the d_cosim counter.

| figure | meaning |
|---|---|
| locked | lock asserted by the logic and never dropped, the last 32 reference edges before the profile each within ±40 ps of the divider edge with the DCO within 100 ppm of 4.000 GHz, and every edge of the two profile periods within ±40 ps |
| lock_time_us | time of the lock assertion from reset |
| peak_reduction_db | largest power in any 100 kHz band of the DCO's spectrum over the two periods, against a carrier of the same mean frequency, from the ph0 edges on a 100 ps grid |
| readout_error_pct | triangle fit of the port's monitor counts against 5000 ppm (readout_depth_ppm, readout_mean_ghz and readout_rate_khz beside it) |
| rj_ps | random jitter estimate, spread off, 100 kHz to 100 MHz |
| detector_jitter_ps | σ at the detector from the time-domain run |
| bandwidth_mhz, bandwidth_full_depth_mhz | -3 dB bandwidth, spread off and at full depth, and the peaking of each |

The spectrum is the periodogram of exp(j*2*pi*(cycles - mean frequency * t)) over the two whole profile periods, with no window, summed over a sliding 100 kHz band. Over whole periods the record is periodic, so the figure does not depend on where it starts (a Hann window moved it by up to 1.2 dB with the start, and read an ideal 5000 ppm, 31.25 kHz triangle at 19.0 to 19.5 dB where the rectangular window reads 20.26 dB at any start). An unspread 4.000 GHz carrier over the same grid gives the reference peak. The readout fits the counts of windows inside the two periods with

    count = f_top * (window length) * (1 - depth * mean of the triangle over the window)

by a grid over the rate (20 to 45 kHz) and the start of the profile, refined four times, with f_top and depth by least squares at each point.

## Results

The figures below are model figures from `signoff sim signoff/hubrotor.toml model --corner C` on the schematic netlists. rj_ps is an estimate from the transistor DCO of the corner. The first two columns are the last tt and ss runs, with the DCO whose top three fine bits drive seven thermometer unit cells. The other two ran on the earlier DCO with seven binary fine bits. Their noise and bandwidth rows were computed again from each run's own kick and noise outputs by the bench's functions, after the loop's latency was corrected from one edge to two. No ff figures exist yet, because the DCO bench's measure_codes stopped at ff with "timestep too small" at node vdd in the survey and in its retry at a 2 ps step.

| figure | tt | ss | tt, binary fine bank | ss, binary fine bank |
|---|---|---|---|---|
| locked | 1 | 1 | 0 | 0 |
| lock asserted at | 28.1 us | 27.0 us | 34.2 us | 38.4 us |
| lock at assertion (32 edges) | +65 ppm, 5 ps worst | -32 ppm, 5 ps worst | -32 ppm, 5 ps worst | |
| worst phase error in the two profile periods | 26 ps | 26 ps | 8385 ps, loss of lock at 48.8 us | |
| peak_reduction_db | 18.9 | 18.6 | 0.16 (not in lock) | not measured |
| readout_error_pct | 0.08 (4996 ppm, 3.99005 GHz, 31.20 kHz, 22 windows) | 1.09 (5055 ppm, 3.9901 GHz, 31.16 kHz, 22 windows) | 2654 (not in lock) | not measured |
| rj_ps (estimate) | 0.48 | 0.75 | 0.49 | 0.73 |
| rj from the time-domain run | 0.53 | 0.80 | 0.55 | 0.79 |
| free-running DCO, 100 kHz to 100 MHz | 3.6 ps | 4.7 ps | 3.8 ps | 4.7 ps |
| jitter at the detector | 0.54 ps | 0.82 ps | 0.55 ps | 0.80 ps |
| bandwidth, spread off | 21.6 MHz (0.6 dB peaking) | 11.2 MHz (0.8 dB) | 20.8 MHz (0.6 dB) | 11.5 MHz (0.8 dB) |
| bandwidth at full depth | 3.1 MHz (1.8 dB) | 2.2 MHz (2.4 dB) | 3.1 MHz (1.8 dB) | 2.3 MHz (2.4 dB) |
| fitted band, mean fine LSB, coarse step | 43, 1.39 MHz, 71 MHz | 58, 2.31 MHz, 105 MHz | 42, 1.38 MHz, 72 MHz | 58, 2.31 MHz, 105 MHz |
| step from fine 63 to 64 in the bit-weight law | 2.6 MHz (1.9 LSB) | 6.7 MHz (2.9 LSB) | 7.6 MHz (5.5 LSB) | 6.7 MHz (2.9 LSB) |
| band chosen by the logic | 43 | 59 | 42 | 59 |
| CPU | 961 s | 999 s | 982 s | 801 s |

At tt the cold start took 28.1 us: band search, gain calibration, acquisition, the closed-loop coarse step and lock. The two profile periods then ran with every edge within 26 ps, and the spectrum's peak is 18.9 dB below the carrier's. The monitor's counts give 4996 ppm against 5000 ppm. At ss the same holds (27.0 us, 26 ps, 18.6 dB, 5055 ppm), but in band 59, one above the fitted band, where the model's law is the fitted band's moved by one mean coarse step. That run was made before the fit took the measured step towards 4.000 GHz.

With the binary fine bank the tt run lost lock 3700 cycles into the profile, where the fine code crossed 64. The step from 63 to 64 was 5.5 LSB there, and the integrator could not take it up in time. At ss lock came at cycle 9600, too late for two profile periods before the run ended at cycle 25200, so the bench printed locked = 0 with no spectrum or readout. The logic chose band 59 where the fit had chosen 58. A later ss run shows the fine-law run only 0.33 MHz off the run that compared the bands, so the cause is the coarse step: the model placed band 59 one mean step (105 MHz) above band 58, nearer to 4.000 GHz than the measured step put it. The port's windows now start at cycle 10500, which the last ss run used, and the model takes the measured step towards 4.000 GHz, which no run has used yet. An earlier ss run, with an earlier fit, never locked: the loop stayed open at band 58 with the fine code at 70 and 71 from about cycle 6000 on.

The bandwidth with spread off comes out five to ten times the 2 MHz of the plan, because the DCO's wander in this budget leaves under 1 ps at the detector, where the tracking gains were chosen for about 2 ps. At tt the DCO's own noise is then raised by about 3 dB near 25 MHz. At full depth the rotation pattern brings the bandwidth to 2.3 to 3.1 MHz. If the budget holds, the tracking gains should come down by about four times at tt, which the logic's defaults and their bench would have to follow.

## CPU

The model bench took 961 CPU seconds in the last tt run and 999 in the last ss run, against a budget of 480 (8 minutes). Other benches shared the machine, so these are upper figures.

| stage | tt | ss | what it runs |
|---|---|---|---|
| DCO fit | 310 s | 363 s | three runs of the DCO in the core (survey, near bands, and the fine law of the chosen band, which was not the guess) |
| noise budget | 156 s | 146 s | kick transient and ten .noise points |
| model | 495 s | 490 s | 26700 reference cycles (106.8 us) of the loop deck at a 10 ps step |

The model deck costs about 5 ms of CPU a simulated ns at a 10 ps step, 9 ms at 5 ps and 15 ms at 2.5 ps. About half of it at 10 ps is the analog solution of the DCO, and the rest is event handling: removing the mux's d_cosim saves 15 % and the counter's 25 %. A 20 ps step saves a further 15 % but puts the detector's view of the phase on a 20 ps grid, so we keep 10 ps. The run is long because the cold start itself takes 7000 to 9600 reference cycles (28 to 38 us) before the two profile periods (64 us). The fit is now two runs of the DCO in the core where the guess is right. These are the levers left:

- start the port's monitor windows and end the run a fixed number of cycles after the lock assertion that the model reaches at each corner, which saves up to 1500 cycles,
- survey fewer bands where the band table is known to be smooth,
- run fewer bias points and kicks (the budget used 10 and 24).

None of them brings the bench under 8 minutes. That would need the profile in a run of its own, started warm from the codes that the cold start settled at, and we have not built that.

## Limits

- Edges move by up to one step, 10 ps in the model bench, so the detector sees the phase error in 10 ps steps. The model bench's phase figures are therefore coarser than the loop benches' replays at 2.5 ps.
- Only the fitted band has its measured law, and the bit-weight law cannot show the thermometer decoding of the top three fine bits, where code 96 is not bit 5 plus bit 6.
- The model is noiseless, so its lock and spectrum do not include the DCO's wander.
- The mux and divider still run through d_cosim with an 8 ps delay, shorter than the model bench's 10 ps step, so an input that follows an output-changing one within a step can be lost there too (rot at the mux is the exposed one). No run has shown it yet.
