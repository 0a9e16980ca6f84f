outbuf duty shift from a threshold offset on each device in turn
.include header.spice
.include params.spice
.include kit.spice
.include cells.spice
.include offsets.spice
.option klu reltol=1e-4

* SUPPLIES
vbench bench 0 {vdd}
vsupply supply 0 {vdd}
rsupply supply vdd 0.25
cdecouple vdd 0 200p

* PHASE PAIR SOURCES
* offsets.spice holds the buffer copies, each with its own kit drivers from these sources, phase dummies and
* serializer load, and the control block that writes every copy's clk_out.
vph0 source0 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
vph5 source5 0 pulse(0 {vdd} {1.5*period} {edge} {edge} {period/2-edge} {period})

.tran {step} {cycles*period} 0 {step} uic

.end
