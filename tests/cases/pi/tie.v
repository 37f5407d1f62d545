// A tie cell, which has no timing arc, driving an inverter
module tie (y);
    output y;
    wire high;

    sky130_fd_sc_hd__conb_1 tie_cell (.HI(high), .LO());
    sky130_fd_sc_hd__inv_1 inverter (.A(high), .Y(y));
endmodule
