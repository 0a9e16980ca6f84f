// d_cosim wrapper of the behavioural monitor counter.

module moncount_cosim (
    input  wire [2:0] din,    // {clr, en, clk}
    output wire [3:0] dout    // q[3:0]
);

    moncount counter (.clk(din[0]), .en(din[1]), .clr(din[2]), .q(dout));

endmodule
