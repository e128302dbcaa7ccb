// EFLAB test input (tests/test_char.tcl): a wrong model of eflab__inv_1 (a buffer, Y = A).
`timescale 1ns/1ps
module eflab__inv_1 (input A, output Y);
    buf (Y, A);
endmodule
