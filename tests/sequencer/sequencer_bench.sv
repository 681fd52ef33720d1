// ===========================================================================
// sequencer_bench.sv  self-checking testbench of the sequencer RTL
// ===========================================================================

`timescale 1ns / 1ps

module sequencer_bench;

    localparam real PERIOD = 100.0;

    // -----------------------------------------------------------------------
    // Enable vector, in the order of the cosimulation vector
    // -----------------------------------------------------------------------

    localparam int S_N1    = 0;
    localparam int S_N23   = 1;
    localparam int S_P4    = 2;
    localparam int S_PR    = 3;
    localparam int S_MS    = 4;
    localparam int S_MRI_C = 5;
    localparam int S_MRI_F = 6;
    localparam int D_N1    = 7;
    localparam int D_N2    = 8;
    localparam int D_N3    = 9;
    localparam int D_P4    = 10;
    localparam int D_PR    = 11;
    localparam int D_IREF  = 12;
    localparam int C_MR    = 13;
    localparam int C_MS    = 14;
    localparam int C_PR    = 15;
    localparam int C_P4    = 16;
    localparam int I_MR    = 17;
    localparam int AZ      = 18;
    localparam int K_N1    = 19;
    localparam int K_N2    = 20;
    localparam int K_N3    = 21;
    localparam int K_P4    = 22;
    localparam int K_PR    = 23;
    localparam int K_MR    = 24;
    localparam int K_MS    = 25;
    localparam int K_IN    = 26;
    localparam int K_DB    = 27;
    localparam int O_MR    = 28;
    localparam int P_MR    = 29;
    localparam int P_MS    = 30;
    localparam int ENABLES = 31;

    string NAMES [0:ENABLES-1] = '{
        "s_n1", "s_n23", "s_p4", "s_pr", "s_ms", "s_mri_c", "s_mri_f",
        "d_n1", "d_n2", "d_n3", "d_p4", "d_pr", "d_iref",
        "c_mr", "c_ms", "c_pr", "c_p4", "i_mr", "az",
        "k_n1", "k_n2", "k_n3", "k_p4", "k_pr", "k_mr", "k_ms", "k_in", "k_db",
        "o_mr", "p_mr", "p_ms"};

    logic                 clk   = 1'b0;
    logic                 rst_n = 1'b0;
    logic                 start = 1'b0;
    logic                 cmp   = 1'b0;
    logic [ENABLES-1:0]   enables;
    logic [7:0]           code;
    logic                 valid;

    sequencer dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .cmp     (cmp),
        .s_n1    (enables[S_N1]),
        .s_n23   (enables[S_N23]),
        .s_p4    (enables[S_P4]),
        .s_pr    (enables[S_PR]),
        .s_ms    (enables[S_MS]),
        .s_mri_c (enables[S_MRI_C]),
        .s_mri_f (enables[S_MRI_F]),
        .d_n1    (enables[D_N1]),
        .d_n2    (enables[D_N2]),
        .d_n3    (enables[D_N3]),
        .d_p4    (enables[D_P4]),
        .d_pr    (enables[D_PR]),
        .d_iref  (enables[D_IREF]),
        .c_mr    (enables[C_MR]),
        .c_ms    (enables[C_MS]),
        .c_pr    (enables[C_PR]),
        .c_p4    (enables[C_P4]),
        .i_mr    (enables[I_MR]),
        .az      (enables[AZ]),
        .k_n1    (enables[K_N1]),
        .k_n2    (enables[K_N2]),
        .k_n3    (enables[K_N3]),
        .k_p4    (enables[K_P4]),
        .k_pr    (enables[K_PR]),
        .k_mr    (enables[K_MR]),
        .k_ms    (enables[K_MS]),
        .k_in    (enables[K_IN]),
        .k_db    (enables[K_DB]),
        .o_mr    (enables[O_MR]),
        .p_mr    (enables[P_MR]),
        .p_ms    (enables[P_MS]),
        .code    (code),
        .valid   (valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    integer     passed = 0;
    integer     failed = 0;
    integer     unknown = 0;
    bit         checked [0:255];
    integer     seed = 7;
    logic       strobe_seen;
    logic [7:0] strobe_code;
    bit         residue_selected = 0;
    bit         in_warm_up = 0;
    bit         residue_before = 0;

    task automatic expect_true(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // Every enable that differs is named, with the value expected and seen
    task automatic expect_enables(input logic [ENABLES-1:0] expected, input string where);
        if (enables === expected) begin
            passed++;
        end else begin
            failed++;
            for (int i = 0; i < ENABLES; i++)
                if (enables[i] !== expected[i])
                    $display("FAIL at %0.1f ns: %s, %s expected %b, seen %b",
                             $realtime, where, NAMES[i], expected[i], enables[i]);
        end
    endtask

    // -----------------------------------------------------------------------
    // Reference schedule
    // -----------------------------------------------------------------------

    // Park whatever is neither connected nor sampling. From the cycle after
    // the residue pair takes over, the photodiode pair is off until the
    // rounding division and precharged from there. Both pairs are
    // precharged in idle, and the residue pair through the warm-up.
    function automatic logic [ENABLES-1:0] with_parks(input logic [ENABLES-1:0] e,
                                                     input bit residue_pair, input bit in_bits = 0,
                                                     input bit idle = 0);
        e[K_N1] = !(e[D_N1] || e[S_N1]);
        e[K_N2] = !(e[D_N2] || e[S_N23]);
        e[K_N3] = !(e[D_N3] || e[S_N23]);
        e[K_P4] = !(e[D_P4] || e[C_P4] || e[S_P4]);
        e[K_PR] = !(e[D_PR] || e[C_PR] || e[S_PR]);
        e[K_MR] = !(e[C_MR] || e[I_MR]);
        e[K_MS] = !(e[C_MS] || e[S_MS]);
        e[K_IN] = !e[I_MR];
        e[K_DB] = !(e[D_N1] || e[D_N2] || e[D_N3] || e[D_P4] || e[D_PR] || e[D_IREF]);
        e[O_MR] = residue_pair && residue_before && in_bits;
        e[P_MR] = idle || (residue_pair && residue_before && !in_bits);
        e[P_MS] = idle || in_warm_up;
        return e;
    endfunction

    function automatic logic [ENABLES-1:0] parked(input bit residue_pair);
        return with_parks('0, residue_pair, 0, 1);
    endfunction

    function automatic logic [ENABLES-1:0] in_reset();
        logic [ENABLES-1:0] e;
        e = parked(0);
        e[P_MR] = 1;
        e[P_MS] = 1;
        return e;
    endfunction

    // The warm-up runs cycles 0 to 6 of this schedule
    function automatic logic [ENABLES-1:0] schedule(input int cycle, input bit subtract,
                                                   input bit residue_pair);
        logic [ENABLES-1:0] e;
        int bit_number, j, memory;
        e = '0;
        memory = residue_pair ? C_MS : C_MR;
        if (cycle == 0) begin
            e[S_MRI_C] = 1;  e[I_MR] = 1;
        end else if (cycle == 1) begin
            e[S_MRI_F] = 1;  e[I_MR] = 1;
        end else begin
            bit_number = (cycle - 2) / 9 + 1;
            j = (cycle - 2) % 9;
            case (j)
                0, 3: begin
                    e[S_N23] = 1;  e[D_N2] = 1;  e[D_N3] = 1;
                    if (bit_number == 1) e[D_IREF] = 1; else e[D_PR] = 1;
                    if (j == 3) e[D_N1] = 1;
                end
                1: begin e[S_P4] = 1;  e[D_P4] = 1;  e[D_N3] = 1; end
                2: begin e[S_N1] = 1;  e[D_N1] = 1;  e[D_P4] = 1;  e[D_N2] = 1; end
                4: begin e[S_PR] = 1;  e[D_PR] = 1;  e[D_N3] = 1;  e[AZ] = 1; end
                5: begin e[memory] = 1;  e[C_PR] = 1; end
                7: if (subtract) begin e[S_P4] = 1;  e[C_P4] = 1;  e[memory] = 1;  e[C_PR] = 1; end
                8: if (subtract) begin e[S_MS] = 1;  e[C_MS] = 1;  e[C_P4] = 1; end
                default: ;
            endcase
        end
        return with_parks(e, residue_pair, cycle < 74);
    endfunction

    // -----------------------------------------------------------------------
    // One conversion against a residue model
    // -----------------------------------------------------------------------

    // The input is in LSB. The bench answers the comparator only in
    // bit-cycle 5 and drives noise in every other cycle, so a second flop
    // that read cmp would break the code.
    task automatic convert(input real input_lsb, input bit keep_start, input bit pulse_midway);
        real residue, half;
        bit  decision, subtract, residue_pair;
        int  cycle, bit_number, j, truncated, first_one, first_sample, expected_sample;
        residue      = input_lsb;
        subtract     = 0;
        residue_pair = 0;
        first_sample = -1;
        for (cycle = 0; cycle < 80; cycle++) begin
            bit_number = (cycle - 2) / 9 + 1;
            j = (cycle - 2) % 9;
            residue_before = residue_pair;
            if (cycle >= 2 && j == 8 && subtract) residue_pair = 1;

            @(negedge clk);
            start = keep_start;
            if (pulse_midway && cycle == 30) start = 1;
            if (pulse_midway && cycle == 31) start = 0;
            expect_enables(schedule(cycle, subtract, residue_pair),
                           $sformatf("input %.2f LSB, cycle %0d", input_lsb, cycle));
            if (enables[S_MS] === 1'b1 && first_sample < 0) first_sample = cycle;
            if (cycle == 1) begin
                strobe_seen = valid;
                strobe_code = code;
            end else begin
                expect_true(valid === 1'b0, $sformatf("cycle %0d VALID", cycle));
            end

            cmp = $random(seed);
            if (cycle >= 2) begin
                half = 2.0 ** (8 - bit_number);
                if (j == 5) begin
                    decision = residue >= half;
                    cmp = decision;
                end
                if (j == 6) begin
                    subtract = decision;
                    if (decision) residue = residue - half;
                end
                if (j == 8) subtract = 0;
            end
        end
        residue_selected = residue_pair;
        residue_before   = residue_pair;

        // first residue sample, from the truncated input alone
        truncated = input_lsb >= 255.0 ? 255 : int'($floor(input_lsb));
        first_one = 0;
        for (int b = 8; b >= 1; b--)
            if (truncated[8 - b]) first_one = b;
        expected_sample = first_one == 0 ? -1 : 10 + 9 * (first_one - 1);
        expect_true(first_sample == expected_sample,
                    $sformatf("input %.2f LSB: first s_ms in cycle %0d, expected %0d",
                              input_lsb, first_sample, expected_sample));
    endtask

    // The two cycles after a conversion idle
    task automatic check_code(input real input_lsb, input string what);
        int ideal;
        ideal = int'($floor(input_lsb + 0.5));
        if (ideal > 255) ideal = 255;
        @(negedge clk);
        expect_true(valid === 1'b0, {what, ": VALID not before the end of the next cycle 0"});
        expect_enables(parked(residue_selected), {what, ": idle after the conversion"});
        @(negedge clk);
        expect_true(valid === 1'b1, {what, ": VALID"});
        expect_true(code === ideal[7:0], $sformatf("%s: code %0d, expected %0d", what, code, ideal));
        expect_enables(parked(residue_selected), {what, ": idle during the strobe"});
        if (code === ideal[7:0]) checked[ideal] = 1;
    endtask

    // -----------------------------------------------------------------------
    // Reset and warm-up
    // -----------------------------------------------------------------------

    // Output bits that are neither 0 nor 1
    task automatic count_unknown();
        logic [ENABLES+8:0] outputs;
        outputs = {enables, code, valid};
        for (int i = 0; i < ENABLES + 9; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
    endtask

    task automatic apply_reset(input string what);
        #(PERIOD * 0.2) rst_n = 0;
        #(PERIOD * 0.1);
        count_unknown();
        if (enables !== in_reset() || code !== 8'd0 || valid !== 1'b0)
            $display("after reset: enables %b code %0d valid %b", enables, code, valid);
        expect_true(enables === in_reset() && code === 8'd0 && valid === 1'b0 &&
                    (^{enables, code, valid}) !== 1'bx, what);
        residue_selected = 0;
    endtask

    // Release just after a falling edge, so the next falling edge is in
    // the first cycle of the warm-up
    task automatic release_reset();
        @(negedge clk);
        expect_enables(in_reset(), "held in reset");
        #(PERIOD * 0.2) rst_n = 1;
    endtask

    // START goes high in warm-up cycle start_cycle (or in every cycle),
    // and is sampled at the edge that ends that cycle
    task automatic warm_up(input int start_cycle, input bit hold_start, input int length);
        for (int cycle = 0; cycle < length; cycle++) begin
            @(negedge clk);
            start = hold_start || cycle == start_cycle;
            count_unknown();
            in_warm_up = 1;
            expect_enables(schedule(cycle, 0, 0), $sformatf("warm-up cycle %0d", cycle));
            in_warm_up = 0;
            expect_true(valid === 1'b0 && code === 8'd0, $sformatf("warm-up cycle %0d VALID", cycle));
            cmp = $random(seed);
        end
    endtask

    task automatic expect_idle(input int cycles, input string what);
        repeat (cycles) begin
            @(negedge clk);
            start = 0;
            cmp = $random(seed);
            expect_enables(parked(residue_selected), what);
            expect_true(valid === 1'b0, {what, ": VALID"});
        end
    endtask

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------

    // The first 1 bit of these inputs comes at every bit from 1 to 8, or never
    real inputs [0:15] = '{0.0, 0.49, 0.5, 127.49, 127.5, 174.7, 200.25, 254.5, 255.6, 300.0,
                           1.2, 2.7, 5.0, 9.9, 16.0, 47.5};
    int  warm_starts [0:2] = '{0, 3, 6};
    int  k, cycles;

    initial begin
        // reset, warm-up and idle
        #(PERIOD * 1.3);
        count_unknown();
        expect_true(enables === in_reset() && code === 8'd0 && valid === 1'b0, "outputs during reset");
        release_reset();
        warm_up(-1, 0, 7);
        expect_idle(20, "idle after the warm-up");

        // single conversions, START pulsed once
        for (k = 0; k < 16; k++) begin
            @(negedge clk);
            start = 1;
            convert(inputs[k], 0, k == 3);
            if (k == 0) expect_true(strobe_seen === 1'b0, "no VALID before the first result");
            check_code(inputs[k], $sformatf("input %.2f LSB", inputs[k]));
            @(negedge clk);
            expect_true(valid === 1'b0, "strobe lasts one cycle");
            expect_enables(parked(residue_selected), "idle after the strobe");
        end

        // back to back with START held, equal codes strobe every 80 cycles
        @(negedge clk);
        start = 1;
        convert(100.3, 1, 0);
        convert(100.3, 1, 0);
        expect_true(strobe_seen === 1'b1 && strobe_code === 8'd100, "strobe in cycle 1 of the second conversion");
        convert(100.3, 0, 0);
        expect_true(strobe_seen === 1'b1 && strobe_code === 8'd100, "equal code strobes again");
        check_code(100.3, "third back-to-back conversion");
        cycles = 0;
        repeat (100) begin
            @(negedge clk);
            if (valid) cycles++;
            expect_enables(parked(1), "residue pair selected in idle");
        end
        expect_true(cycles == 0, "no strobe in idle");

        // reset in the middle of a conversion, after the residue pair took over
        @(negedge clk);
        start = 1;
        cmp = 1;
        repeat (37) @(negedge clk);
        start = 0;
        expect_true(dut.residue === 1'b1, "residue pair selected before the reset");
        apply_reset("asynchronous reset mid-conversion");
        #(PERIOD * 2);
        release_reset();
        warm_up(-1, 0, 7);
        expect_idle(90, "idle after reset");

        // START pulsed in the warm-up, or high at its last edge
        for (k = 0; k < 3; k++) begin
            @(negedge clk);
            apply_reset("reset before a START in the warm-up");
            release_reset();
            warm_up(warm_starts[k], 0, 7);
            convert(37.6 + k, 0, 0);
            expect_true(strobe_seen === 1'b0, "no VALID before the first result");
            check_code(37.6 + k, $sformatf("START in warm-up cycle %0d", warm_starts[k]));
        end

        // START held through the reset release
        @(negedge clk);
        apply_reset("reset with START held");
        start = 1;
        release_reset();
        warm_up(-1, 1, 7);
        convert(200.25, 1, 0);
        expect_true(strobe_seen === 1'b0, "no VALID before the first result");
        convert(0.2, 0, 0);
        expect_true(strobe_seen === 1'b1 && strobe_code === 8'd200, "strobe after the held START's first conversion");
        check_code(0.2, "code 0 after a conversion on the residue pair");
        expect_idle(5, "photodiode pair selected in idle");

        // a kept START does not survive a reset in the warm-up
        @(negedge clk);
        apply_reset("reset before a warm-up");
        release_reset();
        warm_up(1, 0, 4);
        apply_reset("reset in the warm-up");
        release_reset();
        warm_up(-1, 0, 7);
        expect_idle(20, "idle after a reset in the warm-up");

        // every code once, each input 0.3 LSB above it
        for (k = 0; k < 256; k++) begin
            @(negedge clk);
            start = 1;
            convert(k + 0.3, 0, 0);
            check_code(k + 0.3, $sformatf("sweep input %0d.3 LSB", k));
            @(negedge clk);
        end

        cycles = 0;
        for (k = 0; k < 256; k++) cycles += checked[k];
        $display("sequencer: %0d passed, %0d failed", passed, failed);
        $display("failures = %0d", failed);
        $display("codes_checked = %0d", cycles);
        $display("unknown_after_reset = %0d", unknown);
        if (failed != 0) $fatal(1, "sequencer bench failed");
        $finish;
    end

endmodule
