module trim_ctrl (clk,
    dac_code);
 input clk;
 output [1:0] dac_code;

 wire \state[0] ;

 // a buffer on an escaped net, a flop with its reset left open
 sg13g2_buf_1 \out$buf  (.A(\state[0] ),
    .X(dac_code[1]));
 sg13g2_dfrbpq_1 flop (.D(clk),
    .Q(\state[0] ),
    .CLK(clk));
 sg13g2_buf_1 low (.A(clk),
    .X(dac_code[0]));
endmodule
