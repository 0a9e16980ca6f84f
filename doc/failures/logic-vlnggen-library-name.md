# vlnggen writes a library named .so

The first `make cosim` ended without hubrotor_logic_cosim.so. vlnggen names its output after the first source whose name ends in .v, and with only .sv sources it produced a file named `.so` in an object folder named `_obj_dir`.

The Makefile now links the wrapper into the build folder as hubrotor_logic_cosim.v and passes it first. Verilator still parses it as SystemVerilog, and its timescale then covers every module.
