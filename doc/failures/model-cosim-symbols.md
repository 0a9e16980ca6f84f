# Model: Verilated libraries ran each other's code

With the logic, the mux, the divider and the counter each in its own d_cosim library, the mux and the divider gave no output at all. ngspice opens every d_cosim library with RTLD_GLOBAL, and vlnggen gives every Verilated model the same class name (Vlng). The first library loaded therefore supplied the model code for all the later ones.

The fix is in the model's build. Each behavioural library is relinked with a version script that exports Cosim_setup alone, so its own calls bind inside it. The logic's library may keep its exported symbols, because only one library in the deck then exports Vlng.
