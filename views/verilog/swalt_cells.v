// SWALT cell models. Made by characterisation/verilog.py: do not edit, regenerate.
// Specify delays (ns) from swalt_tt_025C_1v80: cell_rise / cell_fall at input slew 0.15 ns, load 0.002 pF.
// Power pins appear only with USE_POWER_PINS, as in the sky130 cell libraries.
`timescale 1ns / 1ps
`default_nettype none

module swalt_inv_1 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR,
`endif
    input  A,
    output Y
);
    assign Y = ~A;
    specify
        (A => Y) = (0.115, 0.057);
    endspecify
endmodule

// Well and substrate tie: no logic.
module swalt_tap (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VPWR
`endif
);
endmodule

`default_nettype wire
