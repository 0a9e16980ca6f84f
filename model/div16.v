// Behavioural divide-by-16 with a terminal-count flag.

module div16 (
    input  wire rst_n,
    input  wire in,
    output wire div,
    output wire tc
);

    reg [3:0] count;

    initial count = 4'd15;

    always @(posedge in or negedge rst_n)
        if (!rst_n)
            count <= 4'd15;
        else
            count <= count + 4'd1;

    assign div = ~count[3];
    assign tc  = (count == 4'd15);

endmodule
