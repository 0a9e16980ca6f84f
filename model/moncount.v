// Behavioural 4-bit monitor counter with a two-flop enable synchroniser.

module moncount (
    input  wire       clk,
    input  wire       en,
    input  wire       clr,
    output wire [3:0] q
);

    reg [1:0] en_sync;
    reg [3:0] count;

    initial begin
        en_sync = 2'b00;
        count   = 4'd0;
    end

    always @(posedge clk or posedge clr)
        if (clr)
            en_sync <= 2'b00;
        else
            en_sync <= {en_sync[0], en};

    always @(posedge clk or posedge clr)
        if (clr)
            count <= 4'd0;
        else if (en_sync[1])
            count <= count + 4'd1;

    assign q = count;

endmodule
