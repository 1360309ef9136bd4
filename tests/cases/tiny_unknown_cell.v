module tiny (input a, input b, output y);
  lib__nand2_1 g1 (.A(a), .B(b), .Y(y));
endmodule
