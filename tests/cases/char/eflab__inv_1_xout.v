// EFLAB test input (tests/test_char.tcl): a model of eflab__inv_1 whose output is never driven.
`timescale 1ns/1ps
module eflab__inv_1 (input A, output Y);
endmodule
