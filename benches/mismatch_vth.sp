mismatch bench check, threshold shift of delvtrand on every kit transistor flavour
.include header.spice
.include params.spice

* GATE SWEEP
* Each flavour is drawn twice, once with the offset. Drains sit at the full supply, pmos mirrored below ground.
vgate gate 0 0
egate gate_p 0 gate 0 -1
vdn_lvt50 dn_lvt50 0 {vdd}
vdn_lvt50_off dn_lvt50_off 0 {vdd}
vdn_lvt20 dn_lvt20 0 {vdd}
vdn_lvt20_off dn_lvt20_off 0 {vdd}
vdn_rvt20 dn_rvt20 0 {vdd}
vdn_rvt20_off dn_rvt20_off 0 {vdd}
vdn_slvt20 dn_slvt20 0 {vdd}
vdn_slvt20_off dn_slvt20_off 0 {vdd}
vdn_sram20 dn_sram20 0 {vdd}
vdn_sram20_off dn_sram20_off 0 {vdd}
vdp_lvt50 dp_lvt50 0 {-vdd}
vdp_lvt50_off dp_lvt50_off 0 {-vdd}
vdp_lvt20 dp_lvt20 0 {-vdd}
vdp_lvt20_off dp_lvt20_off 0 {-vdd}
vdp_rvt20 dp_rvt20 0 {-vdd}
vdp_rvt20_off dp_rvt20_off 0 {-vdd}
vdp_slvt20 dp_slvt20 0 {-vdd}
vdp_slvt20_off dp_slvt20_off 0 {-vdd}
vdp_sram20 dp_sram20 0 {-vdd}
vdp_sram20_off dp_sram20_off 0 {-vdd}
Nn_lvt50 dn_lvt50 gate 0 0 nmos_lvt l=50n nfin=2
Nn_lvt50_off dn_lvt50_off gate 0 0 nmos_lvt l=50n nfin=2 delvtrand={offset}
Nn_lvt20 dn_lvt20 gate 0 0 nmos_lvt l=20n nfin=2
Nn_lvt20_off dn_lvt20_off gate 0 0 nmos_lvt l=20n nfin=2 delvtrand={offset}
Nn_rvt20 dn_rvt20 gate 0 0 nmos_rvt l=20n nfin=2
Nn_rvt20_off dn_rvt20_off gate 0 0 nmos_rvt l=20n nfin=2 delvtrand={offset}
Nn_slvt20 dn_slvt20 gate 0 0 nmos_slvt l=20n nfin=2
Nn_slvt20_off dn_slvt20_off gate 0 0 nmos_slvt l=20n nfin=2 delvtrand={offset}
Nn_sram20 dn_sram20 gate 0 0 nmos_sram l=20n nfin=2
Nn_sram20_off dn_sram20_off gate 0 0 nmos_sram l=20n nfin=2 delvtrand={offset}
Np_lvt50 dp_lvt50 gate_p 0 0 pmos_lvt l=50n nfin=2
Np_lvt50_off dp_lvt50_off gate_p 0 0 pmos_lvt l=50n nfin=2 delvtrand={offset}
Np_lvt20 dp_lvt20 gate_p 0 0 pmos_lvt l=20n nfin=2
Np_lvt20_off dp_lvt20_off gate_p 0 0 pmos_lvt l=20n nfin=2 delvtrand={offset}
Np_rvt20 dp_rvt20 gate_p 0 0 pmos_rvt l=20n nfin=2
Np_rvt20_off dp_rvt20_off gate_p 0 0 pmos_rvt l=20n nfin=2 delvtrand={offset}
Np_slvt20 dp_slvt20 gate_p 0 0 pmos_slvt l=20n nfin=2
Np_slvt20_off dp_slvt20_off gate_p 0 0 pmos_slvt l=20n nfin=2 delvtrand={offset}
Np_sram20 dp_sram20 gate_p 0 0 pmos_sram l=20n nfin=2
Np_sram20_off dp_sram20_off gate_p 0 0 pmos_sram l=20n nfin=2 delvtrand={offset}

.dc vgate 0 {vdd} 1m

.control
run
wrdata vth.dat i(vdn_lvt50) i(vdn_lvt50_off) i(vdn_lvt20) i(vdn_lvt20_off) i(vdn_rvt20) i(vdn_rvt20_off)
+ i(vdn_slvt20) i(vdn_slvt20_off) i(vdn_sram20) i(vdn_sram20_off) i(vdp_lvt50) i(vdp_lvt50_off) i(vdp_lvt20)
+ i(vdp_lvt20_off) i(vdp_rvt20) i(vdp_rvt20_off) i(vdp_slvt20) i(vdp_slvt20_off) i(vdp_sram20)
+ i(vdp_sram20_off)
echo vth_done = 1
.endc
.end
