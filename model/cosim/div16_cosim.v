// d_cosim wrapper of the behavioural divider.

module div16_cosim (
    input  wire [1:0] din,    // {in, rst_n}
    output wire [1:0] dout    // {tc, div}
);

    div16 divider (.rst_n(din[0]), .in(din[1]), .div(dout[0]), .tc(dout[1]));

endmodule
