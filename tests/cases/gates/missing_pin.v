module top(a, y);
  input a;
  output y;
  lib__nand2 u1 (
    .A(a),
    .Y(y)
  );
endmodule
