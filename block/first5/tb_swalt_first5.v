// Testbench for the first5 block (block/scripts/sim.py --tb-top tb_swalt_first5, make first5-sim): the
// logic chain (out == in after eight inversions) and each device under test on its own pins
// (k5_x == k5_a, k1_x == k1_a, st6_y == !st6_a, inv_y == !inv_a), on the RTL and on the routed netlist.
//
// The cell models (views/verilog/swalt_cells.v) carry no supply: each states its cell's function in
// the operating range where the Liberty times the cell (tist_k5 and tist_k1 at tt_025C_0v06 with the
// reduced swing it states, where the 1.8 V corners call them stuck; st6 and inv_1 at 1.8 V). So this
// checks the block's wiring of each DUT against that function, not any supply level: VDD_DUT apart
// from VPWR is first5-supply's.
//
// Each input follows a fixed 32-bit pattern of its own (both edges, runs of three and more equal
// bits); any two patterns agree on some vectors and differ on others, so an output wired to another
// pin's input, or to its inverse, misses on some vector. Each vector is held 5 ns (the models' delays
// are under 1 ns) before every output is compared; the expected value is 0 or 1, so an X or a Z is a
// mismatch. Prints SWALT_SIM PASS|FAIL vectors=N mismatches=M (N input vectors, M output comparisons
// that failed) and calls $fatal on any mismatch, so the simulator's exit status tells too.
`timescale 1ns/1ps
module tb_swalt_first5;
  reg in, k5_a, k1_a, st6_a, inv_a;
  wire out, k5_x, k1_x, st6_y, inv_y;
  integer i, errors, checks;
  reg [31:0] p_in, p_k5, p_k1, p_st6, p_inv;
  swalt_first5 dut (.in(in), .out(out), .k5_a(k5_a), .k5_x(k5_x), .k1_a(k1_a), .k1_x(k1_x),
                    .st6_a(st6_a), .st6_y(st6_y), .inv_a(inv_a), .inv_y(inv_y));

  task check(input [8*6-1:0] name, input got, input want);
    if (got !== want) begin
      errors = errors + 1;
      $display("SWALT_SIM mismatch at vector %0d: %0s=%b, expected %b", i, name, got, want);
    end
  endtask

  initial begin
    errors = 0; checks = 0;
    p_in  = 32'hB5C3_96A1;
    p_k5  = 32'h3C6A_0F59;
    p_k1  = 32'hE1D2_4B87;
    p_st6 = 32'h5A0F_C3B4;
    p_inv = 32'h8E71_2DC6;
    for (i = 0; i < 32; i = i + 1) begin
      in = p_in[i]; k5_a = p_k5[i]; k1_a = p_k1[i]; st6_a = p_st6[i]; inv_a = p_inv[i];
      #5;
      checks = checks + 1;
      check("out", out, in);
      check("k5_x", k5_x, k5_a);
      check("k1_x", k1_x, k1_a);
      check("st6_y", st6_y, !st6_a);
      check("inv_y", inv_y, !inv_a);
    end
    if (errors == 0) $display("SWALT_SIM PASS vectors=%0d mismatches=0", checks);
    else begin
      $display("SWALT_SIM FAIL vectors=%0d mismatches=%0d", checks, errors);
      $fatal(1, "swalt_first5: an output differs from its cell's function");
    end
    $finish;
  end
endmodule
