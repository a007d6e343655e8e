// SWALT test block: a chain of eight swalt_inv_1; out = in after eight inversions.
// Structural on purpose (a behavioural chain would be optimised into a wire); plain instance
// names u0..u7 so that no escaped name reaches netgen.
module inv_chain (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5, n6, n7;
  (* keep *) swalt_inv_1 u0 (.A(in), .Y(n1));
  (* keep *) swalt_inv_1 u1 (.A(n1), .Y(n2));
  (* keep *) swalt_inv_1 u2 (.A(n2), .Y(n3));
  (* keep *) swalt_inv_1 u3 (.A(n3), .Y(n4));
  (* keep *) swalt_inv_1 u4 (.A(n4), .Y(n5));
  (* keep *) swalt_inv_1 u5 (.A(n5), .Y(n6));
  (* keep *) swalt_inv_1 u6 (.A(n6), .Y(n7));
  (* keep *) swalt_inv_1 u7 (.A(n7), .Y(out));
endmodule
