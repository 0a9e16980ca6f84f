mismatch bench check, threshold shift of delvtrand on each kit transistor flavour in the cells
.include header.spice
.include params.spice

* GATE SWEEP
* Each flavour is drawn twice, once with the offset. Drains sit at the full supply, pmos mirrored below ground.
vgate gate 0 0
egate gate_p 0 gate 0 -1
vdn_lvt dn_lvt 0 {vdd}
vdn_lvt_off dn_lvt_off 0 {vdd}
vdn_rvt dn_rvt 0 {vdd}
vdn_rvt_off dn_rvt_off 0 {vdd}
vdp_lvt dp_lvt 0 {-vdd}
vdp_lvt_off dp_lvt_off 0 {-vdd}
vdp_rvt dp_rvt 0 {-vdd}
vdp_rvt_off dp_rvt_off 0 {-vdd}
Nn_lvt dn_lvt gate 0 0 nmos_lvt l=50n nfin=2
Nn_lvt_off dn_lvt_off gate 0 0 nmos_lvt l=50n nfin=2 delvtrand={offset}
Nn_rvt dn_rvt gate 0 0 nmos_rvt l=20n nfin=2
Nn_rvt_off dn_rvt_off gate 0 0 nmos_rvt l=20n nfin=2 delvtrand={offset}
Np_lvt dp_lvt gate_p 0 0 pmos_lvt l=50n nfin=2
Np_lvt_off dp_lvt_off gate_p 0 0 pmos_lvt l=50n nfin=2 delvtrand={offset}
Np_rvt dp_rvt gate_p 0 0 pmos_rvt l=20n nfin=2
Np_rvt_off dp_rvt_off gate_p 0 0 pmos_rvt l=20n nfin=2 delvtrand={offset}

.dc vgate 0 {vdd} 1m

.control
run
wrdata vth.dat i(vdn_lvt) i(vdn_lvt_off) i(vdn_rvt) i(vdn_rvt_off) i(vdp_lvt) i(vdp_lvt_off) i(vdp_rvt) i(vdp_rvt_off)
echo vth_done = 1
.endc
.end
