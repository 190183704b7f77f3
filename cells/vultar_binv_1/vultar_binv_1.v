// Full-swing BiCMOS inverter, Y = !A.
`timescale 1ns / 1ps
`celldefine
module vultar_binv_1 (Y, A);
    output Y;
    input A;

    not (Y, A);
endmodule
`endcelldefine
