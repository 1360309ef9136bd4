module tiny (input clk, input a, output q);
  wire n1, n2, n3, n4, m;
  lib__inv_1 i1 (.A(a), .Y(n1));
  lib__inv_1 i2 (.A(n1), .Y(n2));
  lib__inv_1 i3 (.A(n2), .Y(n3));
  lib__inv_1 i4 (.A(n3), .Y(n4));
  lib__dff_1 r1 (.CLK(clk), .D(n4), .Q(m));
  lib__dff_1 r2 (.CLK(clk), .D(m), .Q(q));
endmodule
