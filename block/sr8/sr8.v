// sr8: 8-stage shift register of wordlatch wl_etl2_1 pulsed latches, din -> dout on the rising
// edge of clk. The cells are instantiated by name so synthesis keeps them as they are; the block
// flow adds kit cells only where timing needs them (hold buffers between the stages).
module sr8 (
    input  wire clk,
    input  wire din,
    output wire dout
);
    wire q0, q1, q2, q3, q4, q5, q6;

    wl_etl2_1 s0 (.CLK(clk), .D(din), .Q(q0));
    wl_etl2_1 s1 (.CLK(clk), .D(q0),  .Q(q1));
    wl_etl2_1 s2 (.CLK(clk), .D(q1),  .Q(q2));
    wl_etl2_1 s3 (.CLK(clk), .D(q2),  .Q(q3));
    wl_etl2_1 s4 (.CLK(clk), .D(q3),  .Q(q4));
    wl_etl2_1 s5 (.CLK(clk), .D(q4),  .Q(q5));
    wl_etl2_1 s6 (.CLK(clk), .D(q5),  .Q(q6));
    wl_etl2_1 s7 (.CLK(clk), .D(q6),  .Q(dout));
endmodule
