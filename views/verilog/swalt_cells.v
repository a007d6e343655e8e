// SWALT cell models. Made by characterisation/verilog.py from cells/cells.toml, the CDLs and
// swalt_tt_025C_1v80: do not edit, regenerate.
// Specify delays are cell_rise / cell_fall at one point of each table, rounded to 1 ps.
// Power pins appear only with USE_POWER_PINS, as in the sky130 cell libraries.
`timescale 1ns / 1ps
`default_nettype none

// inverter, the unit devices of the library.
// Specify delays (ns): cell_rise / cell_fall of swalt_tt_025C_1v80 at input slew 0.15 ns, load 0.002 pF.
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
        (A => Y) = (0.113, 0.055);
    endspecify
endmodule

// non-inverting buffer, output stage twice the unit.
// Specify delays (ns): cell_rise / cell_fall of swalt_tt_025C_1v80 at input slew 0.15 ns, load 0.002 pF.
module swalt_buf_2 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR,
`endif
    input  A,
    output X
);
    assign X = A;
    specify
        (A => X) = (0.148, 0.211);
    endspecify
endmodule

// two-input NAND; A drives the NMOS next to Y, B the one next to VGND.
// Specify delays (ns): cell_rise / cell_fall of swalt_tt_025C_1v80 at input slew 0.15 ns, load 0.002 pF.
module swalt_nand2_1 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR,
`endif
    input  A,
    input  B,
    output Y
);
    assign Y = ~(A & B);
    specify
        (A => Y) = (0.120, 0.074);
        (B => Y) = (0.143, 0.078);
    endspecify
endmodule

// two-input NOR; A drives the PMOS next to VPWR, B the one next to Y.
// Specify delays (ns): cell_rise / cell_fall of swalt_tt_025C_1v80 at input slew 0.15 ns, load 0.0013 pF.
module swalt_nor2_1 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR,
`endif
    input  A,
    input  B,
    output Y
);
    assign Y = ~(A | B);
    specify
        (A => Y) = (0.164, 0.068);
        (B => Y) = (0.142, 0.056);
    endspecify
endmodule

// three-inverter Schmitt trigger, K = 5, non-inverting (TI-ST paper, Fig. 2).
// No specify: swalt_tt_025C_1v80 gives no timing (dont_use), the cell does not switch there:
// stuck: window wider than the supply, unbounded in the sweeps at 1.8 V: both levels of X hold for every A from 0 to 1.8 V (A thresholds: up 2.32 V, down none down to -1.8 V)
module swalt_tist_k5 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR,
`endif
    input  A,
    output X
);
    assign X = A;
endmodule

// three-inverter Schmitt trigger, K = 1, non-inverting.
// No specify: swalt_tt_025C_1v80 gives no timing (dont_use), the cell does not switch there:
// stuck at X = VDD once there: the down threshold lies past the 0 V rail (window unbounded in the sweeps at 1.8 V; A thresholds: up 1.22 V, down none down to -1.8 V)
module swalt_tist_k1 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR,
`endif
    input  A,
    output X
);
    assign X = A;
endmodule

// three-inverter Schmitt trigger, K = 1/5, non-inverting.
// Specify delays (ns): cell_rise / cell_fall of swalt_tt_025C_1v80 at input slew 0.15 ns, load 0.002 pF.
module swalt_tist_k1o5 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR,
`endif
    input  A,
    output X
);
    assign X = A;
    specify
        (A => X) = (0.186, 0.243);
    endspecify
endmodule

// classical six-transistor inverting Schmitt trigger (TI-ST paper, Fig. 1).
// Specify delays (ns): cell_rise / cell_fall of swalt_tt_025C_1v80 at input slew 0.15 ns, load 0.00122 pF.
module swalt_st6 (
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
        (A => Y) = (0.317, 0.178);
    endspecify
endmodule

// well tie to VPWR, substrate tie to VGND; no devices.
module swalt_tap (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VPWR
`endif
);
endmodule

// ring oscillator of the unit inverters with an enable: a NAND2 stage (EN, the last node), then unit inverters, an odd number of inverting stages in all (cells/ring.cdl says how many and why), and an output inverter; EN = 0 holds every node at a rail.
// An oscillator: EN = 1 toggles Y every HALF_PERIOD_NS; at !EN Y = 0; EN X or Z gives Y = X.
// No specify block: Y is an unclocked source with no timing arcs (swalt_tt_025C_1v80: oscillator: an unclocked source, no timing arcs (make oscillators gives its frequency)).
// HALF_PERIOD_NS = 1 unless set: a figure for simulation, not a measurement; the measured frequency against
// VDD at tt, ss and ff (1 / (2 HALF_PERIOD_NS)) is in oscillators/report.md (make oscillators).
module swalt_ring (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR,
`endif
    input  EN,
    output Y
);
    parameter real HALF_PERIOD_NS = 1.000;
    reg osc;
    assign Y = osc;
    always begin : run
        if (EN === 1'b1) begin
            osc = 1'b0;
            fork : toggle
                forever #(HALF_PERIOD_NS) osc = ~osc;
                @(EN) disable toggle;
            join
        end else begin
            osc = (EN === 1'b0) ? 1'b0 : 1'bx;
            @(EN);
        end
    end
endmodule

// relaxation oscillator of the three-inverter Schmitt trigger paper (Section IV, Fig. 14): a TI-ST, a two-inverter current source and an on-cell MOS capacitor, the current source enabled through a NAND2; EN = 0 holds the capacitor at 0.
// An oscillator: EN = 1 toggles Y every HALF_PERIOD_NS; at !EN Y = 0; EN X or Z gives Y = X.
// No specify block: Y is an unclocked source with no timing arcs (swalt_tt_025C_1v80: oscillator: an unclocked source, no timing arcs (make oscillators gives its frequency)).
// HALF_PERIOD_NS = 1 unless set: a figure for simulation, not a measurement; the measured frequency against
// VDD at tt, ss and ff (1 / (2 HALF_PERIOD_NS)) is in oscillators/report.md (make oscillators).
module swalt_relosc (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR,
`endif
    input  EN,
    output Y
);
    parameter real HALF_PERIOD_NS = 1.000;
    reg osc;
    assign Y = osc;
    always begin : run
        if (EN === 1'b1) begin
            osc = 1'b0;
            fork : toggle
                forever #(HALF_PERIOD_NS) osc = ~osc;
                @(EN) disable toggle;
            join
        end else begin
            osc = (EN === 1'b0) ? 1'b0 : 1'bx;
            @(EN);
        end
    end
endmodule

`default_nettype wire
