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
    input ko,
    input nko,
    input s0,
    input nsl,
    output done
);

    wire buffered0, buffered1, buffered2, buffered3, buffered4, buffered5, buffered6, buffered7;
    wire buffered8, buffered9, buffered10, buffered11, buffered12, buffered13, buffered14, buffered15;
    wire node0, node1, node2, node3, node4, node5, node6, node7;
    wire node8, node9, node10, node11, node12, node13, node14;
    wire ko_buffered, nko_buffered, s0_buffered, nsl_buffered, bit0, bit1, q0, q1;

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

    // Join pairs of nodes up to the root
    th22_x1 join8 (.A(node0), .B(node1), .Y(node8));
    th22_x1 join9 (.A(node2), .B(node3), .Y(node9));
    th22_x1 join10 (.A(node4), .B(node5), .Y(node10));
    th22_x1 join11 (.A(node6), .B(node7), .Y(node11));
    th22_x1 join12 (.A(node8), .B(node9), .Y(node12));
    th22_x1 join13 (.A(node10), .B(node11), .Y(node13));

    // Buffer the register controls
    sg13g2_buf_1 ko_buffer (.A(ko), .X(ko_buffered));
    sg13g2_buf_1 nko_buffer (.A(nko), .X(nko_buffered));
    sg13g2_buf_1 s0_buffer (.A(s0), .X(s0_buffered));
    sg13g2_buf_1 nsl_buffer (.A(nsl), .X(nsl_buffered));

    // Register the two halves of the tree as one dual-rail bit, then again with one rail cell each
    mtdreg2_x1 bit (.D0(node12), .D1(node13), .KO(ko_buffered), .NKO(nko_buffered), .S0(s0_buffered), .NSL(nsl_buffered),
                    .Q0(bit0), .Q1(bit1));
    mtdreg_x1 rail0 (.D(bit0), .KO(ko_buffered), .NKO(nko_buffered), .S0(s0_buffered), .NSL(nsl_buffered), .Q(q0));
    mtdreg_x1 rail1 (.D(bit1), .KO(ko_buffered), .NKO(nko_buffered), .S0(s0_buffered), .NSL(nsl_buffered), .Q(q1));

    // Join the bit's rails at the root
    th22_x1 join14 (.A(q0), .B(q1), .Y(node14));

    // Buffer the root
    sg13g2_buf_1 output_buffer (.A(node14), .X(done));

endmodule
