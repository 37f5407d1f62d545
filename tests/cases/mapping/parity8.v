// 8-input parity tree for the mapping test
module parity8 (
    input  wire [7:0] d,
    output wire       y
);
    assign y = ^d;
endmodule
