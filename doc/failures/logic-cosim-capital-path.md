# Cosim library built with the stock shim

In a folder path with capitals the cosim build linked the stock verilator_shim.cpp, whose 32-bit output shift corrupts reg_rdata above bit 8. The patched shim was put on vlnggen's sourcepath through a .spiceinit line, and ngspice lowercases that line, so the path was lost without a message. A failed build also removed the previous library first and could leave a partial one.

The patched shim now sits in vlnggen's working folder, which is first on its default sourcepath, and the build checks in the vlnggen log that this copy was compiled. The library is built in build/cosim/work, copied next to its final name and renamed, so a failed build leaves the old library and a reader never sees a partial file. `make build` was run in /tmp/LogicCaps/HubRotor and produced a library from the patched shim.
