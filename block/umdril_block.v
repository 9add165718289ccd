// Umdril routed block

module umdril_block (
    input in0,
    input in1,
    input in2,
    input in3,
    input in4,
    input in5,
    input in6,
    input in7,
    input in8,
    input in9,
    input in10,
    input in11,
    input in12,
    input in13,
    input in14,
    input in15,
    input ko1,
    input nko1,
    input s01,
    input nsl1,
    input ko2,
    input nko2,
    input s02,
    input nsl2,
    output done
);

    wire buffered0, buffered1, buffered2, buffered3, buffered4, buffered5, buffered6, buffered7;
    wire buffered8, buffered9, buffered10, buffered11, buffered12, buffered13, buffered14, buffered15;
    wire node0, node1, node2, node3, node4, node5, node6, node7;
    wire node8, node9, node10, node11, node12, node13, node14;
    wire rank1_0_0, rank1_0_1, rank1_1_0, rank1_1_1, rank1_2_0, rank1_2_1, rank1_3_0, rank1_3_1;
    wire rank2_0_0, rank2_0_1, rank2_1_0, rank2_1_1, rank2_2_0, rank2_2_1, rank2_3_0, rank2_3_1;
    wire ko1_buffered, nko1_buffered, s01_buffered, nsl1_buffered;
    wire ko2_buffered, nko2_buffered, s02_buffered, nsl2_buffered;

    // Buffer the inputs
    sg13g2_buf_1 input_buffer0 (.A(in0), .X(buffered0));
    sg13g2_buf_1 input_buffer1 (.A(in1), .X(buffered1));
    sg13g2_buf_1 input_buffer2 (.A(in2), .X(buffered2));
    sg13g2_buf_1 input_buffer3 (.A(in3), .X(buffered3));
    sg13g2_buf_1 input_buffer4 (.A(in4), .X(buffered4));
    sg13g2_buf_1 input_buffer5 (.A(in5), .X(buffered5));
    sg13g2_buf_1 input_buffer6 (.A(in6), .X(buffered6));
    sg13g2_buf_1 input_buffer7 (.A(in7), .X(buffered7));
    sg13g2_buf_1 input_buffer8 (.A(in8), .X(buffered8));
    sg13g2_buf_1 input_buffer9 (.A(in9), .X(buffered9));
    sg13g2_buf_1 input_buffer10 (.A(in10), .X(buffered10));
    sg13g2_buf_1 input_buffer11 (.A(in11), .X(buffered11));
    sg13g2_buf_1 input_buffer12 (.A(in12), .X(buffered12));
    sg13g2_buf_1 input_buffer13 (.A(in13), .X(buffered13));
    sg13g2_buf_1 input_buffer14 (.A(in14), .X(buffered14));
    sg13g2_buf_1 input_buffer15 (.A(in15), .X(buffered15));

    // Join pairs of inputs
    th22_x1 join0 (.A(buffered0), .B(buffered1), .Y(node0));
    th22_x1 join1 (.A(buffered2), .B(buffered3), .Y(node1));
    th22_x1 join2 (.A(buffered4), .B(buffered5), .Y(node2));
    th22_x1 join3 (.A(buffered6), .B(buffered7), .Y(node3));
    th22_x1 join4 (.A(buffered8), .B(buffered9), .Y(node4));
    th22_x1 join5 (.A(buffered10), .B(buffered11), .Y(node5));
    th22_x1 join6 (.A(buffered12), .B(buffered13), .Y(node6));
    th22_x1 join7 (.A(buffered14), .B(buffered15), .Y(node7));

    // Buffer the controls of each rank
    sg13g2_buf_1 ko1_buffer (.A(ko1), .X(ko1_buffered));
    sg13g2_buf_1 nko1_buffer (.A(nko1), .X(nko1_buffered));
    sg13g2_buf_1 s01_buffer (.A(s01), .X(s01_buffered));
    sg13g2_buf_1 nsl1_buffer (.A(nsl1), .X(nsl1_buffered));
    sg13g2_buf_1 ko2_buffer (.A(ko2), .X(ko2_buffered));
    sg13g2_buf_1 nko2_buffer (.A(nko2), .X(nko2_buffered));
    sg13g2_buf_1 s02_buffer (.A(s02), .X(s02_buffered));
    sg13g2_buf_1 nsl2_buffer (.A(nsl2), .X(nsl2_buffered));

    // Register the eight nodes as a 4-bit dual-rail word
    mtdreg2_x1 rank1_bit0 (.D0(node0), .D1(node1), .KO(ko1_buffered), .NKO(nko1_buffered), .S0(s01_buffered),
                          .NSL(nsl1_buffered), .Q0(rank1_0_0), .Q1(rank1_0_1));
    mtdreg2_x1 rank1_bit1 (.D0(node2), .D1(node3), .KO(ko1_buffered), .NKO(nko1_buffered), .S0(s01_buffered),
                          .NSL(nsl1_buffered), .Q0(rank1_1_0), .Q1(rank1_1_1));
    mtdreg2_x1 rank1_bit2 (.D0(node4), .D1(node5), .KO(ko1_buffered), .NKO(nko1_buffered), .S0(s01_buffered),
                          .NSL(nsl1_buffered), .Q0(rank1_2_0), .Q1(rank1_2_1));
    mtdreg2_x1 rank1_bit3 (.D0(node6), .D1(node7), .KO(ko1_buffered), .NKO(nko1_buffered), .S0(s01_buffered),
                          .NSL(nsl1_buffered), .Q0(rank1_3_0), .Q1(rank1_3_1));

    // Register the word again with one rail cell for each rail
    mtdreg_x1 rank2_bit0_rail0 (.D(rank1_0_0), .KO(ko2_buffered), .NKO(nko2_buffered), .S0(s02_buffered), .NSL(nsl2_buffered),
                                .Q(rank2_0_0));
    mtdreg_x1 rank2_bit0_rail1 (.D(rank1_0_1), .KO(ko2_buffered), .NKO(nko2_buffered), .S0(s02_buffered), .NSL(nsl2_buffered),
                                .Q(rank2_0_1));
    mtdreg_x1 rank2_bit1_rail0 (.D(rank1_1_0), .KO(ko2_buffered), .NKO(nko2_buffered), .S0(s02_buffered), .NSL(nsl2_buffered),
                                .Q(rank2_1_0));
    mtdreg_x1 rank2_bit1_rail1 (.D(rank1_1_1), .KO(ko2_buffered), .NKO(nko2_buffered), .S0(s02_buffered), .NSL(nsl2_buffered),
                                .Q(rank2_1_1));
    mtdreg_x1 rank2_bit2_rail0 (.D(rank1_2_0), .KO(ko2_buffered), .NKO(nko2_buffered), .S0(s02_buffered), .NSL(nsl2_buffered),
                                .Q(rank2_2_0));
    mtdreg_x1 rank2_bit2_rail1 (.D(rank1_2_1), .KO(ko2_buffered), .NKO(nko2_buffered), .S0(s02_buffered), .NSL(nsl2_buffered),
                                .Q(rank2_2_1));
    mtdreg_x1 rank2_bit3_rail0 (.D(rank1_3_0), .KO(ko2_buffered), .NKO(nko2_buffered), .S0(s02_buffered), .NSL(nsl2_buffered),
                                .Q(rank2_3_0));
    mtdreg_x1 rank2_bit3_rail1 (.D(rank1_3_1), .KO(ko2_buffered), .NKO(nko2_buffered), .S0(s02_buffered), .NSL(nsl2_buffered),
                                .Q(rank2_3_1));

    // Join the registered rails up to the root
    th22_x1 join8 (.A(rank2_0_0), .B(rank2_0_1), .Y(node8));
    th22_x1 join9 (.A(rank2_1_0), .B(rank2_1_1), .Y(node9));
    th22_x1 join10 (.A(rank2_2_0), .B(rank2_2_1), .Y(node10));
    th22_x1 join11 (.A(rank2_3_0), .B(rank2_3_1), .Y(node11));
    th22_x1 join12 (.A(node8), .B(node9), .Y(node12));
    th22_x1 join13 (.A(node10), .B(node11), .Y(node13));
    th22_x1 join14 (.A(node12), .B(node13), .Y(node14));

    // Buffer the root
    sg13g2_buf_1 output_buffer (.A(node14), .X(done));

endmodule
