module tied(clk, q);
  input clk;
  output q;
  wire one;
  lib__tie t (
    .HI(one)
  );
  lib__dff r (
    .CLK(clk),
    .D(one),
    .Q(q)
  );
endmodule
