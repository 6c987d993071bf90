// One buffer between two ports

module buffer_path (a, y);
  input a;
  output y;

  sg13g2_buf_1 drive (.A(a), .X(y));
endmodule
