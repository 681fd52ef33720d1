// ===========================================================================
// sequencer_bench.sv  self-checking testbench of the sequencer RTL
// ===========================================================================

`timescale 1ns / 1ps

module sequencer_bench;

    localparam real PERIOD = 100.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        cmp = 1'b0;
    logic [25:0] enables;
    logic [7:0]  code;
    logic        valid;

    sequencer dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .cmp     (cmp),
        .s_n1    (enables[0]),
        .s_n23   (enables[1]),
        .s_p4    (enables[2]),
        .s_pr    (enables[3]),
        .s_mr    (enables[4]),
        .s_mri_c (enables[5]),
        .s_mri_f (enables[6]),
        .d_n1    (enables[7]),
        .d_n2    (enables[8]),
        .d_n3    (enables[9]),
        .d_p4    (enables[10]),
        .d_pr    (enables[11]),
        .d_iref  (enables[12]),
        .c_mr    (enables[13]),
        .c_pr    (enables[14]),
        .c_p4    (enables[15]),
        .i_mr    (enables[16]),
        .az      (enables[17]),
        .k_n1    (enables[18]),
        .k_n2    (enables[19]),
        .k_n3    (enables[20]),
        .k_p4    (enables[21]),
        .k_pr    (enables[22]),
        .k_mr    (enables[23]),
        .k_in    (enables[24]),
        .k_db    (enables[25]),
        .code    (code),
        .valid   (valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    integer passed = 0;
    integer failed = 0;
    integer unknown = 0;
    bit     checked [0:255];
    integer seed = 7;
    logic   strobe_seen;
    logic [7:0] strobe_code;

    task automatic expect_true(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // -----------------------------------------------------------------------
    // Reference schedule
    // -----------------------------------------------------------------------

    localparam logic [25:0] PARKED = 26'h3fc0000;

    function automatic logic [25:0] schedule(input int cycle, input bit subtract);
        logic [25:0] e;
        int bit_number, j;
        e = '0;
        if (cycle == 0) begin
            e[5] = 1;  e[16] = 1;
        end else if (cycle == 1) begin
            e[6] = 1;  e[16] = 1;
        end else begin
            bit_number = (cycle - 2) / 9 + 1;
            j = (cycle - 2) % 9;
            case (j)
                0, 3: begin
                    e[1] = 1;  e[8] = 1;  e[9] = 1;
                    if (bit_number == 1) e[12] = 1; else e[11] = 1;
                    if (j == 3) e[7] = 1;
                end
                1: begin e[2] = 1;  e[10] = 1;  e[9] = 1; end
                2: begin e[0] = 1;  e[7] = 1;  e[10] = 1;  e[8] = 1; end
                4: begin e[3] = 1;  e[11] = 1;  e[9] = 1;  e[17] = 1; end
                5: begin e[13] = 1;  e[14] = 1; end
                7: if (subtract) begin e[2] = 1;  e[15] = 1;  e[13] = 1;  e[14] = 1; end
                8: if (subtract) begin e[4] = 1;  e[13] = 1;  e[15] = 1; end
                default: ;
            endcase
        end
        // park whatever is neither connected nor sampling
        e[18] = !(e[7] || e[0]);
        e[19] = !(e[8] || e[1]);
        e[20] = !(e[9] || e[1]);
        e[21] = !(e[10] || e[15] || e[2]);
        e[22] = !(e[11] || e[14] || e[3]);
        e[23] = !(e[13] || e[4] || e[16]);
        e[24] = !e[16];
        e[25] = !(e[7] || e[8] || e[9] || e[10] || e[11] || e[12]);
        return e;
    endfunction

    // -----------------------------------------------------------------------
    // One conversion against a residue model
    // -----------------------------------------------------------------------

    // The input is in LSB. The bench answers the comparator only in
    // bit-cycle 5 and drives noise in every other cycle, so a second flop
    // that read cmp would break the code.
    task automatic convert(input real input_lsb, input bit keep_start, input bit pulse_midway);
        real residue, half;
        bit  decision, subtract;
        int  cycle, bit_number, j, ideal;
        residue  = input_lsb;
        subtract = 0;
        for (cycle = 0; cycle < 80; cycle++) begin
            @(negedge clk);
            start = keep_start;
            if (pulse_midway && cycle == 30) start = 1;
            if (pulse_midway && cycle == 31) start = 0;
            expect_true(enables === schedule(cycle, subtract),
                        $sformatf("cycle %0d enables %b, expected %b", cycle, enables,
                                  schedule(cycle, subtract)));
            if (cycle == 1) begin
                strobe_seen = valid;
                strobe_code = code;
            end else begin
                expect_true(valid === 1'b0, $sformatf("cycle %0d VALID", cycle));
            end
            cmp = $random(seed);
            if (cycle >= 2) begin
                bit_number = (cycle - 2) / 9 + 1;
                j = (cycle - 2) % 9;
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
    endtask

    task automatic check_code(input real input_lsb, input string what);
        int ideal;
        ideal = int'($floor(input_lsb + 0.5));
        if (ideal > 255) ideal = 255;
        @(negedge clk);
        expect_true(valid === 1'b0, {what, ": VALID not before the end of the next cycle 0"});
        @(negedge clk);
        expect_true(valid === 1'b1, {what, ": VALID"});
        expect_true(code === ideal[7:0], $sformatf("%s: code %0d, expected %0d", what, code, ideal));
        if (code === ideal[7:0]) checked[ideal] = 1;
    endtask

    // Output bits that are neither 0 nor 1
    task automatic count_unknown();
        logic [34:0] outputs;
        outputs = {enables, code, valid};
        for (int i = 0; i < 35; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
    endtask

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------

    real inputs [0:9] = '{0.0, 0.49, 0.5, 127.49, 127.5, 174.7, 200.25, 254.5, 255.6, 300.0};
    int  k, cycles;

    initial begin
        // reset and idle
        #(PERIOD * 1.3);
        count_unknown();
        expect_true(enables === PARKED && code === 8'd0 && valid === 1'b0, "outputs during reset");
        rst_n = 1;
        repeat (3) @(negedge clk);
        expect_true(enables === PARKED && valid === 1'b0, "idle outputs");

        // single conversions, START pulsed once
        for (k = 0; k < 10; k++) begin
            @(negedge clk);
            start = 1;
            convert(inputs[k], 0, k == 3);
            check_code(inputs[k], $sformatf("input %.2f LSB", inputs[k]));
            @(negedge clk);
            expect_true(valid === 1'b0 && enables === PARKED, "strobe lasts one cycle, then idle");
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
        end
        expect_true(cycles == 0 && enables === PARKED, "no strobe in idle");

        // reset in the middle of a conversion
        @(negedge clk);
        start = 1;
        repeat (37) @(negedge clk);
        start = 0;
        #(PERIOD * 0.2) rst_n = 0;
        #(PERIOD * 0.1);
        count_unknown();
        if (enables !== PARKED || code !== 8'd0 || valid !== 1'b0)
            $display("after reset: enables %b code %0d valid %b", enables, code, valid);
        expect_true(enables === PARKED && code === 8'd0 && valid === 1'b0 &&
                    (^{enables, code, valid}) !== 1'bx,
                    "asynchronous reset mid-conversion");
        #(PERIOD * 2) rst_n = 1;
        repeat (90) begin
            @(negedge clk);
            expect_true(enables === PARKED && valid === 1'b0, "idle after reset");
        end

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
