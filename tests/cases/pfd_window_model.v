// Stand-in for a vultar_pfd_1 model whose clear holds RESET_WINDOW after both outputs are set.
`timescale 1ns / 1ps
module vultar_pfd_1 (UP, DN, REF, FB);
    parameter real RESET_WINDOW = 1.0;
    output UP;
    output DN;
    input REF;
    input FB;

    reg IQU = 1'b0;
    reg IQD = 1'b0;
    reg RST = 1'b0;
    wire both = IQU & IQD;

    always @(posedge REF)
        if (!RST) IQU <= 1'b1;

    always @(posedge FB)
        if (!RST) IQD <= 1'b1;

    always @(posedge both) begin
        RST = 1'b1;
        IQU <= 1'b0;
        IQD <= 1'b0;
        #(RESET_WINDOW) RST = 1'b0;
    end

    assign UP = IQU;
    assign DN = IQD;
endmodule
