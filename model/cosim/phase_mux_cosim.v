// d_cosim wrapper of the behavioural phase mux.

module phase_mux_cosim (
    input  wire [12:0] din,   // {tc, rot, ph[9:0], rst_n}
    output wire [0:0]  dout   // mux_out
);

    phase_mux mux (.rst_n(din[0]), .ph(din[10:1]), .rot(din[11]), .tc(din[12]), .mux_out(dout[0]));

endmodule
