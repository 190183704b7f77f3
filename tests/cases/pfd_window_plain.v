// Stand-in for a vultar_pfd_1 model that clears both outputs at once and has no RESET_WINDOW.
`timescale 1ns / 1ps
module vultar_pfd_1 (UP, DN, REF, FB);
    output UP;
    output DN;
    input REF;
    input FB;

    reg IQU = 1'b0;
    reg IQD = 1'b0;
    wire RST = IQU & IQD;

    always @(posedge REF or posedge RST)
        if (RST) IQU <= 1'b0;
        else IQU <= 1'b1;

    always @(posedge FB or posedge RST)
        if (RST) IQD <= 1'b0;
        else IQD <= 1'b1;

    assign UP = IQU;
    assign DN = IQD;
endmodule
