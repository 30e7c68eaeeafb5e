module top(a, y);
  input a;
  output y;
  lib__xor2 u1 (
    .A(a),
    .B(a),
    .X(y)
  );
endmodule
