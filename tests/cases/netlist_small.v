// Gate-level netlist of made-up cells for the SPICE converter tests
module ctrl (CLK,
    Q,
    D);
 input CLK;
 output [1:0] Q;
 input D;

 wire \state[0] ;
 wire n1;
 wire hold;
 wire tie;

 lib__tie \tie$_1  (.HI(tie));
 lib__dff \state[0]$_DFF_  (.CLK(CLK),
    .D(D),
    .RESET_B(tie),
    .Q(\state[0] ));
 lib__inv _1_ (.A(\state[0] ),
    .Y(n1));
 lib__inv _2_ (.A(1'b0),
    .Y(hold));
 assign Q[1] = n1;
 assign Q[0] = \state[0] ;
endmodule
