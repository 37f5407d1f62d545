// One and2_0 for the seed's A to X arc
// B is tied high so that OpenSTA disables the B arc and the slew on X is the A arc's alone.
module and2_arc (a, x);
    input a;
    output x;

    sky130_fd_sc_hd__and2_0 u1 (.A(a), .B(1'b1), .X(x));
endmodule
