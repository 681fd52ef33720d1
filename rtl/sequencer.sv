// ===========================================================================
// sequencer.sv  conversion sequencer of firm-halver
// ===========================================================================

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,

    output logic       s_n1,
    output logic       s_n23,
    output logic       s_p4,
    output logic       s_pr,
    output logic       s_ms,
    output logic       s_mri_c,
    output logic       s_mri_f,
    output logic       d_n1,
    output logic       d_n2,
    output logic       d_n3,
    output logic       d_p4,
    output logic       d_pr,
    output logic       d_iref,
    output logic       c_mr,
    output logic       c_ms,
    output logic       c_pr,
    output logic       c_p4,
    output logic       i_mr,
    output logic       az,
    output logic       k_n1,
    output logic       k_n2,
    output logic       k_n3,
    output logic       k_p4,
    output logic       k_pr,
    output logic       k_mr,
    output logic       k_ms,
    output logic       k_in,
    output logic       k_db,
    output logic       o_mr,
    output logic       p_mr,
    output logic       p_ms,

    output logic [7:0] code,
    output logic       valid
);

    // -----------------------------------------------------------------------
    // Slots and steps
    // -----------------------------------------------------------------------

    // Slot 0 is the input sampling (steps 0 and 1), slots 1 to 8 are the
    // bits and slot 9 is the rounding division (steps 0 to 5).
    localparam logic [3:0] SLOT_INPUT    = 4'd0;
    localparam logic [3:0] SLOT_FIRST    = 4'd1;
    localparam logic [3:0] SLOT_ROUNDING = 4'd9;

    logic       busy;
    logic [3:0] slot;
    logic [3:0] step;

    logic       last_cycle;
    logic       busy_next;
    logic [3:0] slot_next;
    logic [3:0] step_next;

    assign last_cycle = busy && slot == SLOT_ROUNDING && step == 4'd5;

    // -----------------------------------------------------------------------
    // Warm-up after reset
    // -----------------------------------------------------------------------

    // Every hold capacitor is empty after reset. The first seven cycles
    // after it run the input sample and bit 1's division without a
    // decision, so that every cell holds a level from a real transfer
    // before the first conversion. A START during the warm-up is kept and
    // starts the conversion right after it.
    logic warm_due;
    logic warming;
    logic start_held;
    logic warm_end;

    assign warm_end = busy && warming && slot == SLOT_FIRST && step == 4'd4;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            warm_due   <= 1'b1;
            warming    <= 1'b0;
            start_held <= 1'b0;
        end else begin
            warm_due <= 1'b0;
            if (warm_due)
                warming <= 1'b1;
            else if (warm_end)
                warming <= 1'b0;
            if (warm_end)
                start_held <= 1'b0;
            else if ((warm_due || warming) && start)
                start_held <= 1'b1;
        end
    end

    // -----------------------------------------------------------------------
    // Cycle counter
    // -----------------------------------------------------------------------

    always_comb begin
        busy_next = busy;
        slot_next = slot;
        step_next = step;
        if (!busy || last_cycle || warm_end) begin
            busy_next = warm_due || start || start_held;
            slot_next = SLOT_INPUT;
            step_next = 4'd0;
        end else if ((slot == SLOT_INPUT && step == 4'd1) || step == 4'd8) begin
            slot_next = slot + 4'd1;
            step_next = 4'd0;
        end else begin
            step_next = step + 4'd1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy <= 1'b0;
            slot <= SLOT_INPUT;
            step <= 4'd0;
        end else begin
            busy <= busy_next;
            slot <= slot_next;
            step <= step_next;
        end
    end

    // -----------------------------------------------------------------------
    // Decision flop
    // -----------------------------------------------------------------------

    // The comparator reaches this flop and no other. It latches at the edge
    // that ends bit-cycle 5, and every use of the decision reads it a cycle
    // later, so a marginal CMPO cannot be read two ways.
    logic decision;
    logic decide;

    assign decide = busy && !warming && slot != SLOT_INPUT && step == 4'd5;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            decision <= 1'b0;
        else if (decide)
            decision <= cmp;
    end

    // -----------------------------------------------------------------------
    // Bit register and result
    // -----------------------------------------------------------------------

    logic [7:0] bits;
    logic       result_due;
    logic       store_bit;
    logic [2:0] bit_position;
    logic [7:0] rounded;

    assign store_bit    = busy && slot != SLOT_INPUT && slot != SLOT_ROUNDING && step == 4'd6;
    assign bit_position = 3'(4'd8 - slot);
    assign rounded      = (bits == 8'hff) ? bits : bits + {7'd0, decision};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            bits <= 8'd0;
        else if (store_bit)
            bits[bit_position] <= decision;
    end

    // The result of a conversion goes out at the edge that ends the next
    // cycle, whether that cycle starts a conversion or idles.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            result_due <= 1'b0;
            code       <= 8'd0;
            valid      <= 1'b0;
        end else begin
            result_due <= last_cycle;
            valid      <= result_due;
            if (result_due)
                code <= rounded;
        end
    end

    // -----------------------------------------------------------------------
    // Switch enables of the next cycle
    // -----------------------------------------------------------------------

    logic in_bits, first_bit, take, starting;
    logic j0, j1, j2, j3, j4, j5, j7, j8;
    logic mri_c, mri_f;
    logic n_s_n1, n_s_n23, n_s_p4, n_s_pr, n_s_ms;
    logic n_d_n1, n_d_n2, n_d_n3, n_d_p4, n_d_pr, n_d_iref;
    logic n_c_mr, n_c_ms, n_c_pr, n_c_p4, n_i_mr, n_az;
    logic residue, residue_next;

    assign in_bits   = busy_next && slot_next != SLOT_INPUT;
    assign first_bit = slot_next == SLOT_FIRST;
    assign take      = decision && !warming;
    assign starting  = busy_next && slot_next == SLOT_INPUT && step_next == 4'd0;

    assign j0 = in_bits && step_next == 4'd0;
    assign j1 = in_bits && step_next == 4'd1;
    assign j2 = in_bits && step_next == 4'd2;
    assign j3 = in_bits && step_next == 4'd3;
    assign j4 = in_bits && step_next == 4'd4;
    assign j5 = in_bits && step_next == 4'd5;
    assign j7 = in_bits && step_next == 4'd7;
    assign j8 = in_bits && step_next == 4'd8;

    assign mri_c = starting;
    assign mri_f = busy_next && slot_next == SLOT_INPUT && step_next == 4'd1;

    // MR's residue pair takes over with the first residue sample and keeps
    // the residue to the end of the conversion. From the cycle after, once
    // its bus switch has opened, the photodiode pair is switched off until
    // the rounding division, and precharged from there until it samples
    // again. The residue pair holds its gates when it is not selected.
    // Both pairs are precharged in reset and whenever the sequencer idles,
    // so that no held gate drifts far over a long idle, and the residue
    // pair through the warm-up, because it first samples in the first
    // conversion.
    logic n_o_mr;

    assign residue_next = (residue || (j8 && take)) && !starting;
    assign n_o_mr       = residue && residue_next && busy_next && slot_next != SLOT_ROUNDING;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            residue <= 1'b0;
        else
            residue <= residue_next;
    end

    assign n_s_n23  = j0 || j3;
    assign n_s_p4   = j1 || (j7 && take);
    assign n_s_n1   = j2;
    assign n_s_pr   = j4;
    assign n_s_ms   = j8 && take;

    assign n_d_iref = (j0 || j3) && first_bit;
    assign n_d_pr   = ((j0 || j3) && !first_bit) || j4;
    assign n_d_n1   = j2 || j3;
    assign n_d_n2   = j0 || j2 || j3;
    assign n_d_n3   = j0 || j1 || j3 || j4;
    assign n_d_p4   = j1 || j2;

    assign n_c_mr   = !residue_next && (j5 || (j7 && take));
    assign n_c_ms   = residue_next && (j5 || ((j7 || j8) && take));
    assign n_c_pr   = j5 || (j7 && take);
    assign n_c_p4   = (j7 || j8) && take;
    assign n_i_mr   = mri_c || mri_f;
    assign n_az     = j4;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {s_n1, s_n23, s_p4, s_pr, s_ms, s_mri_c, s_mri_f} <= '0;
            {d_n1, d_n2, d_n3, d_p4, d_pr, d_iref}            <= '0;
            {c_mr, c_ms, c_pr, c_p4, i_mr, az}                <= '0;
            {k_n1, k_n2, k_n3, k_p4, k_pr, k_mr, k_ms, k_in, k_db} <= '1;
            o_mr                                              <= 1'b0;
            {p_mr, p_ms}                                      <= '1;
        end else begin
            s_n1    <= n_s_n1;
            s_n23   <= n_s_n23;
            s_p4    <= n_s_p4;
            s_pr    <= n_s_pr;
            s_ms    <= n_s_ms;
            s_mri_c <= mri_c;
            s_mri_f <= mri_f;

            d_n1    <= n_d_n1;
            d_n2    <= n_d_n2;
            d_n3    <= n_d_n3;
            d_p4    <= n_d_p4;
            d_pr    <= n_d_pr;
            d_iref  <= n_d_iref;

            c_mr    <= n_c_mr;
            c_ms    <= n_c_ms;
            c_pr    <= n_c_pr;
            c_p4    <= n_c_p4;
            i_mr    <= n_i_mr;
            az      <= n_az;

            // parked exactly when neither connected nor sampling
            k_n1    <= !(n_s_n1 || n_d_n1);
            k_n2    <= !(n_s_n23 || n_d_n2);
            k_n3    <= !(n_s_n23 || n_d_n3);
            k_p4    <= !(n_s_p4 || n_d_p4 || n_c_p4);
            k_pr    <= !(n_s_pr || n_d_pr || n_c_pr);
            k_mr    <= !(n_c_mr || n_i_mr);
            k_ms    <= !(n_s_ms || n_c_ms);
            k_in    <= !n_i_mr;
            k_db    <= !(n_d_n1 || n_d_n2 || n_d_n3 || n_d_p4 || n_d_pr || n_d_iref);

            o_mr    <= n_o_mr;
            p_mr    <= (residue && residue_next && !n_o_mr) || !busy_next;
            p_ms    <= warm_due || (warming && !warm_end) || !busy_next;
        end
    end

endmodule
