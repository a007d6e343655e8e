// SWALT first-five block: the first five cells of the request (TI-ST K5, TI-ST K1, the classical
// Schmitt trigger, inv_1 and the tap, which the flow places) as devices under test (DUTs) on their own
// supply VDD_DUT, beside a chain of eight swalt_inv_1 on the 1.8 V VPWR.
//
// Every instance is instantiated here (none is left to synthesis): the DUTs are buffers and inverters to
// the tools, tist_k5 and tist_k1 are dont_use at every block corner, and the flow must not remove or
// resize any of them (block/first5/floorplan_pre.tcl). Each DUT's input and output is a block pin of
// its own, so each can be driven and read on its own supply from outside the block. Instance names
// are plain (no escaped name reaches netgen); the DUT instances are the ones named dut_*.
module swalt_first5 (in, out, k5_a, k5_x, k1_a, k1_x, st6_a, st6_y, inv_a, inv_y);
  // logic region, VPWR: out = in after eight inversions
  input in;
  output out;
  // DUT region, VDD_DUT: one pin a DUT input or output
  input k5_a, k1_a, st6_a, inv_a;
  output k5_x, k1_x, st6_y, inv_y;
  wire n1, n2, n3, n4, n5, n6, n7;
  (* keep *) swalt_inv_1 u0 (.A(in), .Y(n1));
  (* keep *) swalt_inv_1 u1 (.A(n1), .Y(n2));
  (* keep *) swalt_inv_1 u2 (.A(n2), .Y(n3));
  (* keep *) swalt_inv_1 u3 (.A(n3), .Y(n4));
  (* keep *) swalt_inv_1 u4 (.A(n4), .Y(n5));
  (* keep *) swalt_inv_1 u5 (.A(n5), .Y(n6));
  (* keep *) swalt_inv_1 u6 (.A(n6), .Y(n7));
  (* keep *) swalt_inv_1 u7 (.A(n7), .Y(out));
  (* keep *) swalt_tist_k5 dut_k5 (.A(k5_a), .X(k5_x));
  (* keep *) swalt_tist_k1 dut_k1 (.A(k1_a), .X(k1_x));
  (* keep *) swalt_st6 dut_st6 (.A(st6_a), .Y(st6_y));
  (* keep *) swalt_inv_1 dut_inv (.A(inv_a), .Y(inv_y));
endmodule
