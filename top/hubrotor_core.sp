.subckt hubrotor_core vdd vss ref dco_en div_rst_n rot mon_en mon_clr
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ early q0 q1 q2 q3 clk_out

* OSCILLATOR
xdco vdd vss dco_en coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 dco

* ROTATION AND DIVIDER
xmux vdd vss div_rst_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 rot tc mux_out phase_mux
xdiv vdd vss div_rst_n mux_out div tc div16
xpd vdd vss ref div early bbpd

* OUTPUT AND MONITOR
xbuf vdd vss ph0 ph5 clk_out outbuf
xmon vdd vss ph3 mon_en mon_clr q0 q1 q2 q3 moncount

* PHASE LOAD BALANCE
* Every phase carries two inverter gates of the output buffer's input size: ph0 and ph5 one real and one
* dummy, ph3 the counter and one dummy, the rest two dummies.
xd0 vdd vss ph0 phase_dummy
xd1a vdd vss ph1 phase_dummy
xd1b vdd vss ph1 phase_dummy
xd2a vdd vss ph2 phase_dummy
xd2b vdd vss ph2 phase_dummy
xd3 vdd vss ph3 phase_dummy
xd4a vdd vss ph4 phase_dummy
xd4b vdd vss ph4 phase_dummy
xd5 vdd vss ph5 phase_dummy
xd6a vdd vss ph6 phase_dummy
xd6b vdd vss ph6 phase_dummy
xd7a vdd vss ph7 phase_dummy
xd7b vdd vss ph7 phase_dummy
xd8a vdd vss ph8 phase_dummy
xd8b vdd vss ph8 phase_dummy
xd9a vdd vss ph9 phase_dummy
xd9b vdd vss ph9 phase_dummy

* WIRES BETWEEN BLOCKS
cw_ph0 ph0 vss {0.5f*wfac*cfac}
cw_ph1 ph1 vss {0.5f*wfac*cfac}
cw_ph2 ph2 vss {0.5f*wfac*cfac}
cw_ph3 ph3 vss {0.5f*wfac*cfac}
cw_ph4 ph4 vss {0.5f*wfac*cfac}
cw_ph5 ph5 vss {0.5f*wfac*cfac}
cw_ph6 ph6 vss {0.5f*wfac*cfac}
cw_ph7 ph7 vss {0.5f*wfac*cfac}
cw_ph8 ph8 vss {0.5f*wfac*cfac}
cw_ph9 ph9 vss {0.5f*wfac*cfac}
cw_mux mux_out vss {0.5f*wfac*cfac}
cw_div div vss {0.5f*wfac*cfac}
cw_tc tc vss {0.5f*wfac*cfac}
cw_ref ref vss {0.5f*wfac*cfac}
cw_early early vss {0.5f*wfac*cfac}
cw_clk clk_out vss {0.5f*wfac*cfac}
cw_en dco_en vss {0.5f*wfac*cfac}
cw_rst div_rst_n vss {0.5f*wfac*cfac}
cw_rot rot vss {0.5f*wfac*cfac}
cw_mon_en mon_en vss {0.5f*wfac*cfac}
cw_mon_clr mon_clr vss {0.5f*wfac*cfac}
cw_q0 q0 vss {0.5f*wfac*cfac}
cw_q1 q1 vss {0.5f*wfac*cfac}
cw_q2 q2 vss {0.5f*wfac*cfac}
cw_q3 q3 vss {0.5f*wfac*cfac}
cw_c0 coarse0 vss {0.5f*wfac*cfac}
cw_c1 coarse1 vss {0.5f*wfac*cfac}
cw_c2 coarse2 vss {0.5f*wfac*cfac}
cw_c3 coarse3 vss {0.5f*wfac*cfac}
cw_c4 coarse4 vss {0.5f*wfac*cfac}
cw_c5 coarse5 vss {0.5f*wfac*cfac}
cw_f0 fine0 vss {0.5f*wfac*cfac}
cw_f1 fine1 vss {0.5f*wfac*cfac}
cw_f2 fine2 vss {0.5f*wfac*cfac}
cw_f3 fine3 vss {0.5f*wfac*cfac}
cw_f4 fine4 vss {0.5f*wfac*cfac}
cw_f5 fine5 vss {0.5f*wfac*cfac}
cw_f6 fine6 vss {0.5f*wfac*cfac}
.ends hubrotor_core
