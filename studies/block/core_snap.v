// One inv_2, the least design that OpenROAD links, for studies/block/core_snap.tcl.
module core_snap (input a, output y);
  inv_2 u0 (.A(a), .Y(y));
endmodule
