module calibrator (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        locked,
    input  logic        allowed,
    input  logic        clear,
    input  logic        closing,
    input  logic [3:0]  band,
    input  logic        decision,
    output logic        align,
    output logic [1:0]  select,
    output logic [1:0]  mode,
    output logic        detector_resetb,
    output logic        charge_selected,
    output logic        charge_mean,
    output logic        strobe,
    output logic [1:0]  range,
    output logic [5:0]  offset,
    output logic [39:0] next_codes,
    output logic [7:0]  rounds,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        cal_limit,
    output logic        calibrating
);

    localparam logic [4:0] CODE_START   = 5'd16;
    localparam logic [5:0] OFFSET_START = 6'd32;
    localparam logic [2:0] ZERO_LAST    = 3'd5;
    localparam logic [2:0] ROUND_LAST   = 3'd7;
    localparam logic [7:0] ROUNDS_LAST  = 8'd41;
    localparam logic [6:0] RISE_SUM_LOW  = 7'd60;
    localparam logic [6:0] RISE_SUM_HIGH = 7'd68;
    localparam logic [8:0] RISE_MOVES   = 9'b010101010;
    localparam logic [1:0] MODE_PERIOD  = 2'd0;
    localparam logic [1:0] MODE_ZERO    = 2'd2;

    typedef enum logic [1:0] {
        IDLE,
        ALIGN,
        ZERO,
        ROUND
    } state_t;

    function automatic logic [4:0] step_code(input logic [4:0] code, input logic down);
        if (down)
            step_code = (code == 5'd0) ? code : code - 5'd1;
        else
            step_code = (code == 5'd31) ? code : code + 5'd1;
    endfunction

    state_t      state;
    logic [39:0] codes;
    logic [2:0]  slot;
    logic [1:0]  phase;
    logic        tail;
    logic        locked_before;
    logic [5:0]  trial;
    logic [3:0]  period;
    logic [2:0]  duty;
    logic        calibrated;
    logic [3:0]  calibrated_band;
    logic        keep;

    // own moves of the last round, bit n - 1 for tap n and bit 8 for the offset
    logic [8:0]  up_last;
    logic [8:0]  down_last;
    logic        agree_last;

    // decision slots
    // slot i precharges in its phase 0, integrates in phases 1 and 2 and strobes in phase 3.
    // strobe stays high through the next phase 0 while the synchronizer samples, and the
    // synchronized decision of slot i is read in phase 1 of slot i + 1 or of the tail.
    state_t     next_state;
    logic [2:0] next_slot;
    logic [1:0] next_phase;
    logic       next_tail;
    logic       running;
    logic       next_running;
    logic [2:0] last_slot;
    logic       capture;
    logic [2:0] captured_slot;
    logic       start;
    logic       round_end;

    assign running       = state == ZERO || state == ROUND;
    assign next_running  = next_state == ZERO || next_state == ROUND;
    assign last_slot     = (state == ZERO) ? ZERO_LAST : ROUND_LAST;
    assign capture       = running && phase == 2'd1 && (tail || slot != 3'd0);
    assign captured_slot = tail ? last_slot : slot - 3'd1;
    assign start         = locked && !locked_before && allowed;
    assign calibrating   = state != IDLE;

    // codes calibrated on the band that the loop closes on are kept, others go back to mid-code
    assign keep          = calibrated && calibrated_band == band;

    // the last duty decision is used as it arrives, so the round closes in its tail
    assign round_end     = state == ROUND && tail && phase == 2'd1;

    // round arithmetic
    logic [3:0]  duty_round;
    logic        agree;
    logic        offset_down;
    logic        offset_up;
    logic [39:0] stepped;
    logic [8:0]  up_now;
    logic [8:0]  down_now;
    logic [6:0]  rise_sum;
    logic        centre_down;
    logic        centre_up;
    logic [39:0] centred;
    logic [8:0]  up_record;
    logic [8:0]  down_record;
    logic [8:0]  judged;
    logic [8:0]  above_middle;
    logic [39:0] middle;
    logic        settled;
    logic        at_end;
    logic [5:0]  offset_stepped;

    assign duty_round  = {decision, duty[2:0]};
    assign agree       = period == 4'b1111 || period == 4'b0000;
    assign offset_down = period == 4'b1111 && offset != 6'd0;
    assign offset_up   = period == 4'b0000 && offset != 6'd63;

    always_comb begin
        stepped  = codes;
        up_now   = 9'd0;
        down_now = 9'd0;

        // rise m (tap 2m + 2) closes cycle m - 1 and opens cycle m
        for (int m = 0; m < 4; m++) begin
            if (period[(m+3)%4] != period[m]) begin
                stepped[10*m+5 +: 5] = step_code(codes[10*m+5 +: 5], period[(m+3)%4]);
                up_now[2*m+1]   = period[m];
                down_now[2*m+1] = period[(m+3)%4];
            end
        end

        // fall k (tap 2k + 3, wrapping to tap 1) splits cycle k
        for (int k = 0; k < 4; k++) begin
            stepped[10*((k+1)%4) +: 5] = step_code(codes[10*((k+1)%4) +: 5], duty_round[k]);
            up_now[2*((k+1)%4)]   = !duty_round[k];
            down_now[2*((k+1)%4)] = duty_round[k];
        end

        up_now[8]   = offset_up;
        down_now[8] = offset_down;
    end

    // re-centring moves every code alike, so it is left out of the settle test
    assign rise_sum    = {2'b00, stepped[5 +: 5]} + {2'b00, stepped[15 +: 5]}
                         + {2'b00, stepped[25 +: 5]} + {2'b00, stepped[35 +: 5]};
    assign centre_down = rise_sum > RISE_SUM_HIGH;
    assign centre_up   = rise_sum < RISE_SUM_LOW;

    always_comb begin
        centred = stepped;
        for (int n = 0; n < 8; n++)
            if (centre_down || centre_up)
                centred[5*n +: 5] = step_code(stepped[5*n +: 5], centre_down);
    end

    assign offset_stepped = offset_down ? offset - 6'd1 : offset_up ? offset + 6'd1 : offset;

    // settle test, lower value of each dither
    // a round whose period decisions agree moves no rise code, so it keeps the rise record of the
    // round before for the next round to be judged against. Two agreeing rounds in a row have moved
    // no rise code at all.
    assign up_record    = agree ? (up_now & ~RISE_MOVES) | (up_last & RISE_MOVES) : up_now;
    assign down_record  = agree ? (down_now & ~RISE_MOVES) | (down_last & RISE_MOVES) : down_now;
    assign judged       = (agree && agree_last) ? ~RISE_MOVES : 9'h1ff;
    assign above_middle = down_last & up_now;

    always_comb begin
        settled = rounds != 8'd0 && (((up_now ^ down_last) | (down_now ^ up_last)) & judged) == 9'd0;
        middle  = centred;
        for (int n = 0; n < 8; n++)
            if (above_middle[n])
                middle[5*n +: 5] = centred[5*n +: 5] - 5'd1;

        at_end = 1'b0;
        for (int n = 0; n < 8; n++) begin
            at_end = at_end || centred[5*n +: 5] == 5'd0 || centred[5*n +: 5] == 5'd31;
            if (settled)
                at_end = at_end || middle[5*n +: 5] == 5'd0;
        end
    end

    // staged in the same edge as the calibrator's own codes, so apply rises in the tail's last cycle
    always_comb begin
        next_codes = codes;
        if (closing && !keep)
            next_codes = {8{CODE_START}};
        if (round_end)
            next_codes = (settled && !at_end) ? middle : centred;
    end

    // next state
    always_comb begin
        next_state = state;
        next_slot  = slot;
        next_phase = phase;
        next_tail  = tail;
        case (state)
            IDLE:
                if (start)
                    next_state = ALIGN;
            ALIGN: begin
                next_state = ZERO;
                next_slot  = 3'd0;
                next_phase = 2'd0;
                next_tail  = 1'b0;
            end
            ZERO, ROUND: begin
                next_phase = phase + 2'd1;
                if (!tail && phase == 2'd3) begin
                    if (slot == last_slot)
                        next_tail = 1'b1;
                    else
                        next_slot = slot + 3'd1;
                end
                // a round's tail keeps one more cycle, in which the trim lines take the new codes
                if (tail && (phase == 2'd2 || (phase == 2'd1 && state == ZERO))) begin
                    next_state = ROUND;
                    next_slot  = 3'd0;
                    next_phase = 2'd0;
                    next_tail  = 1'b0;
                end
                if (round_end && (at_end || settled || rounds == ROUNDS_LAST))
                    next_state = IDLE;
            end
            default:
                next_state = IDLE;
        endcase
        if (!locked) begin
            next_state = IDLE;
            next_slot  = 3'd0;
            next_phase = 2'd0;
            next_tail  = 1'b0;
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state           <= IDLE;
            slot            <= 3'd0;
            phase           <= 2'd0;
            tail            <= 1'b0;
            locked_before   <= 1'b0;
            align           <= 1'b0;
            select          <= 2'd0;
            mode            <= MODE_PERIOD;
            detector_resetb <= 1'b0;
            charge_selected <= 1'b0;
            charge_mean     <= 1'b0;
            strobe          <= 1'b0;
            range           <= 2'd0;
            offset          <= OFFSET_START;
            trial           <= 6'd0;
            codes           <= {8{CODE_START}};
            calibrated      <= 1'b0;
            calibrated_band <= 4'd0;
            up_last         <= 9'd0;
            down_last       <= 9'd0;
            agree_last      <= 1'b0;
            period          <= 4'd0;
            duty            <= 3'd0;
            rounds          <= 8'd0;
            cal_done        <= 1'b0;
            cal_fail        <= 1'b0;
            cal_limit       <= 1'b0;
        end else begin
            state         <= next_state;
            slot          <= next_slot;
            phase         <= next_phase;
            tail          <= next_tail;
            locked_before <= locked;
            codes         <= next_codes;
            if (closing && !keep)
                calibrated <= 1'b0;

            // detector controls, registered from the next state
            align           <= next_state == ALIGN;
            detector_resetb <= next_running && !next_tail && next_phase != 2'd0;
            charge_selected <= next_running && !next_tail && next_phase == 2'd1;
            charge_mean     <= next_running && !next_tail && next_phase == 2'd2;
            strobe          <= next_running && ((!next_tail && next_phase == 2'd3)
                               || (next_phase == 2'd0 && (next_tail || next_slot != 3'd0)));
            if (!next_running) begin
                select <= 2'd0;
                mode   <= MODE_PERIOD;
            end else if (!next_tail && next_phase == 2'd0) begin
                select <= (next_state == ZERO) ? 2'd0 : next_slot[1:0];
                mode   <= (next_state == ZERO) ? MODE_ZERO : {1'b0, next_slot[2]};
            end

            if (clear) begin
                cal_done  <= 1'b0;
                cal_fail  <= 1'b0;
                cal_limit <= 1'b0;
            end

            // start, range for the rate
            if (state == IDLE && start) begin
                range      <= 2'd3 - band[3:2];
                offset     <= OFFSET_START;
                trial      <= OFFSET_START;
                up_last    <= 9'd0;
                down_last  <= 9'd0;
                agree_last <= 1'b0;
                rounds     <= 8'd0;
                cal_done   <= 1'b0;
                cal_fail   <= 1'b0;
                cal_limit  <= 1'b0;
            end

            // zero calibration by successive approximation
            // the next trial is set in phase 2 of the following slot, one cycle before its strobe
            if (state == ZERO && capture) begin
                offset <= ((decision ? offset & ~trial : offset)) | (trial >> 1);
                trial  <= trial >> 1;
            end

            if (state == ROUND && capture) begin
                if (!captured_slot[2])
                    period[captured_slot[1:0]] <= decision;
                else if (captured_slot[1:0] != 2'd3)
                    duty[captured_slot[1:0]] <= decision;
            end

            // round steps, all from one set of codes
            if (round_end) begin
                if (rounds != 8'd255)
                    rounds <= rounds + 8'd1;
                up_last    <= up_record;
                down_last  <= down_record;
                agree_last <= agree;
                if (at_end) begin
                    offset   <= offset_stepped;
                    cal_fail <= 1'b1;
                end else if (settled) begin
                    offset   <= above_middle[8] ? offset_stepped - 6'd1 : offset_stepped;
                    cal_done <= 1'b1;
                end else begin
                    offset <= offset_stepped;
                    if (rounds == ROUNDS_LAST) begin
                        cal_done  <= 1'b1;
                        cal_limit <= 1'b1;
                    end
                end
                if (at_end) begin
                    calibrated <= 1'b0;
                end else if (settled || rounds == ROUNDS_LAST) begin
                    calibrated      <= 1'b1;
                    calibrated_band <= band;
                end
            end
        end
    end

endmodule
