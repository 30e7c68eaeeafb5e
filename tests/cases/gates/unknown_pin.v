module top(a, y);
  input a;
  output y;
  lib__inv u1 (
    .A(a),
    .Z(y)
  );
endmodule
