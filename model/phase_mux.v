// Behavioural glitch-free 10:1 phase select with rotation to the next earlier phase.

module phase_mux (
    input  wire       rst_n,
    input  wire [9:0] ph,
    input  wire       rot,
    input  wire       tc,
    output wire       mux_out
);

    reg [3:0] select;
    reg       rot_sampled;
    reg       rot_taken;
    reg       armed;

    // The cell takes an enable only while its phase is low, so after reset the output starts on a
    // whole pulse. The initial values stand for the reset state, which has no edge at time zero.
    initial begin
        select      = 4'd0;
        rot_sampled = 1'b0;
        rot_taken   = 1'b0;
        armed       = 1'b0;
    end

    assign mux_out = armed & ph[select];

    // ROT SYNCHRONISER
    // As in the cell, rot is sampled as tc rises and passed on as it falls, so a request sampled in one
    // divided period shortens the next.
    always @(posedge tc or negedge rst_n)
        if (!rst_n)
            rot_sampled <= 1'b0;
        else
            rot_sampled <= rot;

    always @(negedge tc or negedge rst_n)
        if (!rst_n)
            rot_taken <= 1'b0;
        else
            rot_taken <= rot_sampled;

    // ENABLE AFTER RESET
    always @(negedge ph[0] or negedge rst_n)
        if (!rst_n)
            armed <= 1'b0;
        else
            armed <= 1'b1;

    // POINTER
    // The select moves while the old and the new phase are both low, so mux_out never glitches.
    always @(negedge mux_out or negedge rst_n)
        if (!rst_n)
            select <= 4'd0;
        else if (tc && rot_taken)
            select <= (select == 4'd0) ? 4'd9 : select - 4'd1;

endmodule
