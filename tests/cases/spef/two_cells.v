// Two cells joined by net trunk, for the SPEF files of this folder
module two_cells (in, out);
  input in;
  output out;
  wire trunk;
  sg13g2_buf_8 driver (.A(in), .X(trunk));
  sg13g2_buf_8 sink1 (.A(trunk), .X(out));
endmodule
