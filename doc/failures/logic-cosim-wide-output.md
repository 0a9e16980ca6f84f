# Cosim library reads back wrong upper register bits

The first d_cosim check wrote 0xFC07 to FF_GAIN and read back 0x8207. The bits of reg_rdata above bit 9 copied coarse and fine instead. The shim that `ngspice vlnggen` compiles tests each output bit with `(1 << i)` on an int. Because dout has 39 bits, bits 31 to 38 are shifted out of range and alias bits 0 to 6.

We kept the fixed 39-bit interface and changed the build instead. The Makefile writes a copy of the installed shim with `1ULL` into build/cosim/shim and puts that folder first on vlnggen's sourcepath through a local .spiceinit. The build checks that the copy was used. After the change the deck read 0xFC07.
