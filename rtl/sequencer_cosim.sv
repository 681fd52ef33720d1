// ===========================================================================
// sequencer_cosim.sv  sequencer with one input and one output vector
// ===========================================================================

// Separate ports would be reordered by the Verilated model, so d_cosim
// sees only these two vectors.
module sequencer_cosim (
    input  logic [3:0]  din,
    output logic [39:0] dout
);

    sequencer core (
        .clk     (din[0]),
        .rst_n   (din[1]),
        .start   (din[2]),
        .cmp     (din[3]),

        .s_n1    (dout[0]),
        .s_n23   (dout[1]),
        .s_p4    (dout[2]),
        .s_pr    (dout[3]),
        .s_ms    (dout[4]),
        .s_mri_c (dout[5]),
        .s_mri_f (dout[6]),
        .d_n1    (dout[7]),
        .d_n2    (dout[8]),
        .d_n3    (dout[9]),
        .d_p4    (dout[10]),
        .d_pr    (dout[11]),
        .d_iref  (dout[12]),
        .c_mr    (dout[13]),
        .c_ms    (dout[14]),
        .c_pr    (dout[15]),
        .c_p4    (dout[16]),
        .i_mr    (dout[17]),
        .az      (dout[18]),
        .k_n1    (dout[19]),
        .k_n2    (dout[20]),
        .k_n3    (dout[21]),
        .k_p4    (dout[22]),
        .k_pr    (dout[23]),
        .k_mr    (dout[24]),
        .k_ms    (dout[25]),
        .k_in    (dout[26]),
        .k_db    (dout[27]),
        .o_mr    (dout[28]),
        .p_mr    (dout[29]),
        .p_ms    (dout[30]),
        .code    (dout[38:31]),
        .valid   (dout[39])
    );

endmodule
