// Testbench for the SWALT test block: out must equal in (eight inversions) after each change,
// and must not be X or Z. Prints SWALT_SIM PASS/FAIL with the number of vectors and mismatches;
// $fatal on any mismatch so that the simulator's exit status also tells.
`timescale 1ns/1ps
module tb_inv_chain;
  reg in;
  wire out;
  integer i, errors, checks;
  reg [31:0] seq;
`ifdef USE_POWER_PINS
  supply1 VPWR;
  supply0 VGND;
`endif
  inv_chain dut (.in(in), .out(out));
  initial begin
    errors = 0; checks = 0;
    seq = 32'hB5C3_96A1;           // fixed pattern: both edges, runs of equal bits
    for (i = 0; i < 32; i = i + 1) begin
      in = seq[i];
      #5;
      checks = checks + 1;
      if (out !== in) begin
        errors = errors + 1;
        $display("SWALT_SIM mismatch at vector %0d: in=%b out=%b", i, in, out);
      end
    end
    if (errors == 0) $display("SWALT_SIM PASS vectors=%0d mismatches=0", checks);
    else begin
      $display("SWALT_SIM FAIL vectors=%0d mismatches=%0d", checks, errors);
      $fatal(1, "inv_chain: out != in");
    end
    $finish;
  end
endmodule
