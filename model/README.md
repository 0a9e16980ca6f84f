# Behavioural loop model

The model closes the loop in ngspice with the logic's own RTL. The DCO is a Verilog-A model compiled by OpenVAF. The phase mux, the divider and the monitor counter are behavioural Verilog, and they run with the logic through d_cosim and Verilator. The reference and the bang-bang detector are in the deck itself. Its figures are model figures, and the deck is noiseless.

## DCO

OpenVAF has no events, so the DCO keeps two bounded states instead of a phase that grows. They are a quadrature pair held on the unit circle by an amplitude loop:

    dx/dt = -w*en*y + a*(1 - x^2 - y^2)*x + 2a*(1 - en)*(cos(theta_rest) - x)
    dy/dt =  w*en*x + a*(1 - x^2 - y^2)*y + 2a*(1 - en)*(sin(theta_rest) - y)
    ph[k] = vdd/2 * (1 + tanh(g*(y*cos(pi*k/5) - x*sin(pi*k/5))))

Here a = 0.2*2*pi*f_band and g = 5, which gives edges of about 17 ps. ph[k] rises k*T/10 after ph[0]. While en is low the pair rests at theta_rest, and it starts from there when en rises.

The frequency follows the fitted law of one band:

    f = f_band + coarse_step*(coarse - band) + k_fine*fine

The codes arrive as one voltage a bit through dac_bridge, so a code change passes through its intermediate values during the 10 ps ramp. Trapezoidal integration makes a rotation slow by about (w*h)^2/12, which is 330 ppm at 100 steps a cycle. The model therefore predistorts w to (2/h)*tan(w*h/2) with h given as tstep. tstep must equal the deck's maximum step. The open-loop frequency then matches the law within 1 ppm.

| parameter | meaning | default |
|---|---|---|
| f_band | frequency of the fitted band at fine 0 | 3.9424 GHz |
| k_fine | Hz per fine LSB | 0.9 MHz |
| coarse_step | Hz per band, for other bands | 67 MHz |
| band | fitted band | 32 |
| vdd, vlogic | output high level, code input high level | 0.7 V |
| theta_rest | phase held while en is low | 0.157 rad |
| tstep | maximum time step, for the predistortion (0 turns it off) | 0 |

## Behavioural blocks

| block | behaviour | d_cosim vectors (bit 0 first) | delay |
|---|---|---|---|
| phase_mux | mux_out = ph[select]. The select moves to the next earlier phase on mux_out falling, when tc and rot (two mux_out flops) are high. After rst_n rises, the output starts at the first falling edge of ph[0] | in: rst_n, ph[9:0], rot, tc. out: mux_out | 8 ps |
| div16 | 4-bit counter on in rising, reset to 15. div = ~count[3], tc = (count == 15) | in: rst_n, in. out: div, tc | 8 ps |
| moncount | counts clk rising edges while en, after two clk flops. clr is asynchronous | in: clk, en, clr. out: q[3:0] | 8 ps |

A rotation requested in one reference cycle shortens the divided period that ends at the next reference edge. The bbpd is two d_dff: div sampled on clk_ref rising, then retimed on clk_ref falling. The logic's outputs have 30 ps of delay.

## Running it

`make model` builds build/model/dco.osdi and the three behavioural libraries, and `make cosim` builds the logic's library. `python3 -m hubrotor.model` runs the deck in a scratch folder and prints its figures. The loop benches call `run_model(folder, fit, spread=False)`.

The run is a warm start. The register port writes KP, KI, COARSE, FINE_PRESET (from the fit at 4.000 GHz), FF_GAIN and MON_WIN, and then CTRL = dco_en|loop_en|ff_en. Twelve cycles later the reference is moved once, in a low half-cycle, so that the divider lags it by 10 ps. A warm start alone cannot give so small an error, because the mux starts on a whole pulse after div_rst_n rises. A 64-cycle monitor window is run before the end of the lock phase. With spread the deck then writes CTRL = dco_en|loop_en|spread_en|hold|ff_en (or runs the triangle without hold). At the end it reads INTEG and MON_COUNT_LO through the register port.

The gains are set in Hz and scaled by the fitted fine gain. KP is 179.3 kHz a decision (51 in Q8 at 0.9 MHz a LSB), and KI is 3.516 kHz a decision (256 in Q16). The feed-forward is f_ref/10/1000 = 25 kHz per unit of A (1820 in Q16).

| figure | meaning |
|---|---|
| locked | each of the last 32 reference edges within 40 ps of its divider edge, and the mean DCO frequency over them within 100 ppm of the target (profile runs check the phase over the whole profile) |
| frequency_hz, frequency_ppm | mean DCO frequency over those edges, against 4.000 GHz or 3.980 GHz in hold mode |
| phase_error_ps | mean of divider edge less reference edge over those edges |
| settled_fine, settled_integ | mean fine code over 64 cycles at the end, and INTEG read at the end |
| monitor_count | MON_COUNT_LO after the window, expected 1024 |
| lock_time_ns, settle_time_ns | time from the first compared edge to the last edge outside 40 ps and 5 ps |

## Gains

KP stays at 0.2 LSB. A proportional step moves the divider by 0.18 ps a cycle. Linearised at 1.4 ps rms of detector jitter, that gives 2 MHz of bandwidth. KI was chosen by running a 30 ps start error in the model:

| KI (Q16) | first zero crossing (cycles) | overshoot | last edge outside 5 ps (cycles) |
|---|---|---|---|
| 128 | 102 | 1.1 ps | 83 |
| 256 | 82 | 3.6 ps | 67 |
| 512 | 63 | 8.6 ps | 141 |

KI = 256 gives a damping of about 0.8 in the linearised loop, and the shortest settling. Large steps overshoot more in this noiseless model, because the loop slews and the integrator winds up (38 % from 100 ps).

## Results

These are model figures from `python3 -m hubrotor.model` with the default fit (band 32, f_band 3.9424 GHz, k_fine 0.9 MHz, preset 64), on the logic's RTL without lock detection. CPU time is ngspice's, on one thread.

| run | simulated | locked | frequency | phase error (mean, worst) | settled code | CPU |
|---|---|---|---|---|---|---|
| lock from 10 ps, spread off (`--lock-cycles 500`) | 2.1 us | 1 | 4.00006 GHz (+16 ppm) | -0.06 ps, 1 ps | fine 63.97, INTEG 63.98 | 34 s |
| hold mode (`--spread --lock-cycles 300`) | 2.4 us | 1 | 3.98000 GHz (+0.7 ppm) | 0.3 ps, 11 ps | fine 41.72, INTEG 63.96 | 43 s |
| two profile periods (`--spread --lock-cycles 200 --profile-cycles 16000`) | 65 us | 1 | 4.000 to 3.980 GHz | worst 26 ps over the profile | INTEG 64.14 | 1141 s |

The monitor window of 64 cycles counted 1024 DCO edges in the first two runs, as expected. From 10 ps the phase error stays within 5 ps after 72 ns. In hold mode the first-order modulator leaves a phase pattern of about 25 ps peak-to-peak, so the 5 ps settling figure does not apply there.

## Limits

- Digital events fall on analog time points, so every edge through adc_bridge moves by up to one step (2.5 ps). The detector sees this as jitter, and the phase error reads in 2.5 ps steps.
- The deck needs each d_cosim instance on its own irreversible rank, and the behavioural libraries must export Cosim_setup alone. ngspice 45 crashes or mixes up the models otherwise.
- Analog vectors are kept on a 1 ns grid (`.options interp`). The figures come from events written by eprvcd.
