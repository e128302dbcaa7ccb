// EFLAB test input (tests/test_liberty.tcl): the model of eflab__inv_1 without the specify markers.
`timescale 1ns/1ps
module eflab__inv_1 (input A, output Y);
    not (Y, A);
endmodule
