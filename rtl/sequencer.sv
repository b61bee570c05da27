module sequencer (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       enable,
    input  logic       hold_on_loss,
    input  logic       restart,
    input  logic       manual_band,
    input  logic [3:0] manual_band_value,
    input  logic       loss_clear,
    input  logic       late,
    input  logic       window,
    input  logic       lost,
    input  logic       lost_latched,
    output logic       en,
    output logic       arm,
    output logic       pfd_en,
    output logic       hold_fast,
    output logic       hold_slow,
    output logic [3:0] band,
    output logic       locked,
    output logic       loss_of_lock,
    output logic       no_band,
    output logic       band_refused,
    output logic       held,
    output logic [1:0] retries,
    output logic       searching,
    output logic       closing,
    output logic       lost_clear
);

    // 12 cycles give at least 30 ns after a hold change at the fastest logic clock (313 MHz)
    localparam logic [3:0] SETTLE_CYCLES = 4'd12;
    localparam logic [3:0] LAUNCH_CYCLES = 4'd4;
    localparam logic [3:0] RACE_CYCLES   = 4'd4;
    localparam logic [6:0] LOCK_CYCLES   = 7'd64;
    localparam logic [1:0] LOSS_CYCLES   = 2'd3;
    localparam logic [7:0] TIMEOUT_LAST  = 8'd255;
    localparam logic [1:0] CLEAR_MASK    = 2'd3;

    // twice the lock count, so a window that comes back early in the hold can still be counted to lock
    localparam logic [7:0] HOLD_LAST     = 8'd127;

    // three more searches 256 cycles apart ride out a start-up transient of about 2.5 us
    localparam logic [1:0] RETRY_COUNT   = 2'd3;
    localparam logic [7:0] RETRY_LAST    = 8'd255;

    typedef enum logic [3:0] {
        DISABLED,
        SETTLE,
        TEST_EMPTY,
        TEST_FIRE,
        CLOSE_EMPTY,
        CLOSE_LAUNCH,
        CLOSE_RELEASE,
        LOCK_WAIT,
        LOCKED,
        HELD,
        STOPPED,
        LOST
    } state_t;

    state_t     state;
    logic [3:0] count;
    logic [3:0] result;
    logic [3:0] trial_bit;
    logic       testing_zero;
    logic       testing_slow;
    logic       testing_manual;
    logic       testing_next;
    logic       search_done;
    logic       retried;
    logic       refused;
    logic [3:0] refused_band;
    logic [6:0] in_window;
    logic [1:0] out_window;
    logic [7:0] timeout;
    logic [1:0] lost_mask;

    // events
    // the synchronized latch still reads high for three cycles after a clear, so it is masked
    logic       lost_event;
    logic       lock_lost;
    logic       hold_over;
    logic       retry;
    logic       manual_change;
    logic       begin_search;
    logic       count_done;
    logic       relock;
    logic [3:0] found;
    logic       single;
    logic       stepping;
    logic       last_trial;
    logic       to_slow;
    logic       test_passed;
    logic       test_failed;

    assign band_refused  = manual_band && refused && refused_band == manual_band_value;
    assign lost_event    = lost_latched && lost_mask == 2'd0 && state != LOST;
    assign lock_lost     = state == LOCKED && !window && out_window == LOSS_CYCLES;
    assign hold_over     = state == HELD && timeout == HOLD_LAST;
    assign retry         = state == STOPPED && retries != 2'd0 && timeout == RETRY_LAST;
    assign manual_change = manual_band && !band_refused && band != manual_band_value
                           && (state == LOCKED || state == HELD);
    assign begin_search  = restart || state == DISABLED || (state == LOST && !lost)
                           || (lock_lost && !hold_on_loss) || hold_over || retry || manual_change;
    assign count_done    = count == 4'd0;
    assign relock        = window && in_window == LOCK_CYCLES - 7'd1;
    assign found         = late ? result : band;

    // race test outcomes
    assign single        = !testing_slow && (testing_zero || testing_manual || testing_next);
    assign stepping      = !testing_slow && !single && trial_bit != 4'b0001;
    assign last_trial    = !testing_slow && !single && trial_bit == 4'b0001;
    assign to_slow       = (single && !late) || (last_trial && found != 4'd0);
    assign test_passed   = testing_slow && late;
    assign test_failed   = (testing_slow && !late) || (single && late);

    assign searching = state == SETTLE || state == TEST_EMPTY || state == TEST_FIRE
                       || state == CLOSE_EMPTY || state == CLOSE_LAUNCH
                       || state == CLOSE_RELEASE || state == LOCK_WAIT;
    assign closing   = searching && search_done;
    assign held      = state == HELD;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state          <= SETTLE;
            count          <= SETTLE_CYCLES - 4'd1;
            en             <= 1'b0;
            arm            <= 1'b0;
            pfd_en         <= 1'b0;
            hold_fast      <= 1'b1;
            hold_slow      <= 1'b0;
            band           <= 4'd0;
            result         <= 4'd0;
            trial_bit      <= 4'b1000;
            testing_zero   <= 1'b0;
            testing_slow   <= 1'b0;
            testing_manual <= 1'b0;
            testing_next   <= 1'b0;
            search_done    <= 1'b0;
            retried        <= 1'b0;
            refused        <= 1'b0;
            refused_band   <= 4'd0;
            retries        <= RETRY_COUNT;
            in_window      <= 7'd0;
            out_window     <= 2'd0;
            timeout        <= 8'd0;
            locked         <= 1'b0;
            loss_of_lock   <= 1'b0;
            no_band        <= 1'b0;
            lost_clear     <= 1'b1;
            lost_mask      <= CLEAR_MASK;
        end else begin
            lost_clear <= 1'b0;
            if (lost_mask != 2'd0)
                lost_mask <= lost_mask - 2'd1;
            if (!count_done)
                count <= count - 4'd1;

            // sticky loss of lock, set wins over the write to clear
            if (loss_clear)
                loss_of_lock <= 1'b0;
            if (lost_event || lock_lost)
                loss_of_lock <= 1'b1;

            if (!enable) begin
                state     <= DISABLED;
                en        <= 1'b0;
                arm       <= 1'b0;
                pfd_en    <= 1'b0;
                hold_fast <= 1'b0;
                hold_slow <= 1'b1;
                locked    <= 1'b0;
            end else if (lost_event) begin
                state     <= LOST;
                en        <= 1'b0;
                arm       <= 1'b0;
                pfd_en    <= 1'b0;
                hold_fast <= 1'b1;
                hold_slow <= 1'b0;
                locked    <= 1'b0;
            end else if (begin_search) begin
                state          <= SETTLE;
                count          <= SETTLE_CYCLES - 4'd1;
                en             <= 1'b0;
                arm            <= 1'b0;
                pfd_en         <= 1'b0;
                hold_fast      <= 1'b1;
                hold_slow      <= 1'b0;
                locked         <= 1'b0;
                result         <= 4'd0;
                trial_bit      <= 4'b1000;
                testing_zero   <= 1'b0;
                testing_slow   <= 1'b0;
                testing_manual <= 1'b0;
                testing_next   <= 1'b0;
                search_done    <= 1'b0;
                retried        <= 1'b0;
                retries        <= retry ? retries - 2'd1 : RETRY_COUNT;
                if (restart || state == DISABLED)
                    refused <= 1'b0;
                if (!lost) begin
                    lost_clear <= 1'b1;
                    lost_mask  <= CLEAR_MASK;
                end
            end else begin
                case (state)
                    SETTLE:
                        if (count_done) begin
                            if (search_done) begin
                                state <= CLOSE_EMPTY;
                            end else if (testing_slow || testing_next) begin
                                state <= TEST_EMPTY;
                            end else if (manual_band && !band_refused) begin
                                band           <= manual_band_value;
                                testing_manual <= 1'b1;
                                state          <= TEST_EMPTY;
                            end else begin
                                band  <= result | trial_bit;
                                state <= TEST_EMPTY;
                            end
                        end

                    // race test of one band
                    TEST_EMPTY: begin
                        en    <= 1'b1;
                        arm   <= 1'b1;
                        count <= RACE_CYCLES - 4'd1;
                        state <= TEST_FIRE;
                    end

                    // a band is closed on only if it reads early at the test level and late at the slow level
                    TEST_FIRE:
                        if (count_done) begin
                            en    <= 1'b0;
                            arm   <= 1'b0;
                            state <= TEST_EMPTY;
                            if (stepping) begin
                                result    <= found;
                                trial_bit <= trial_bit >> 1;
                                band      <= found | (trial_bit >> 1);
                            end
                            if (last_trial) begin
                                band         <= found;
                                testing_zero <= found == 4'd0;
                            end
                            if (to_slow || test_passed || test_failed) begin
                                testing_zero <= 1'b0;
                                testing_next <= 1'b0;
                                testing_slow <= to_slow;
                                hold_fast    <= !to_slow;
                                hold_slow    <= to_slow;
                                count        <= SETTLE_CYCLES - 4'd1;
                                state        <= SETTLE;
                            end
                            if (test_passed) begin
                                search_done <= 1'b1;
                                if (testing_manual)
                                    refused <= 1'b0;
                            end
                            if (test_failed) begin
                                if (testing_manual) begin
                                    refused        <= 1'b1;
                                    refused_band   <= band;
                                    testing_manual <= 1'b0;
                                end else begin
                                    no_band <= 1'b1;
                                    timeout <= 8'd0;
                                    state   <= STOPPED;
                                end
                            end
                        end

                    // closing from the test level
                    CLOSE_EMPTY: begin
                        en    <= 1'b1;
                        count <= LAUNCH_CYCLES - 4'd1;
                        state <= CLOSE_LAUNCH;
                    end

                    CLOSE_LAUNCH:
                        if (count_done) begin
                            hold_fast <= 1'b0;
                            count     <= SETTLE_CYCLES - 4'd1;
                            state     <= CLOSE_RELEASE;
                        end

                    CLOSE_RELEASE:
                        if (count_done) begin
                            pfd_en    <= 1'b1;
                            timeout   <= 8'd0;
                            in_window <= 7'd0;
                            state     <= LOCK_WAIT;
                        end

                    // lock count and timeout
                    LOCK_WAIT: begin
                        in_window <= window ? in_window + 7'd1 : 7'd0;
                        timeout   <= timeout + 8'd1;
                        if (relock) begin
                            locked     <= 1'b1;
                            no_band    <= 1'b0;
                            retries    <= RETRY_COUNT;
                            out_window <= 2'd0;
                            state      <= LOCKED;
                        end else if (timeout == TIMEOUT_LAST) begin
                            en        <= 1'b0;
                            pfd_en    <= 1'b0;
                            hold_fast <= 1'b1;
                            count     <= SETTLE_CYCLES - 4'd1;
                            state     <= SETTLE;
                            if (testing_manual) begin
                                refused        <= 1'b1;
                                refused_band   <= band;
                                testing_manual <= 1'b0;
                                search_done    <= 1'b0;
                            end else if (retried || band == 4'd15) begin
                                no_band <= 1'b1;
                                timeout <= 8'd0;
                                state   <= STOPPED;
                            end else begin
                                // the next band is closed on only if it passes both race tests
                                retried      <= 1'b1;
                                band         <= band + 4'd1;
                                search_done  <= 1'b0;
                                testing_next <= 1'b1;
                            end
                        end
                    end

                    // with hold on loss the pump is frozen from the first sample out of the window
                    LOCKED: begin
                        out_window <= window ? 2'd0 : out_window + 2'd1;
                        pfd_en     <= window || !hold_on_loss;
                        if (lock_lost) begin
                            locked    <= 1'b0;
                            pfd_en    <= 1'b0;
                            timeout   <= 8'd0;
                            in_window <= 7'd0;
                            state     <= HELD;
                        end
                    end

                    HELD: begin
                        in_window <= window ? in_window + 7'd1 : 7'd0;
                        timeout   <= timeout + 8'd1;
                        if (relock) begin
                            locked     <= 1'b1;
                            pfd_en     <= 1'b1;
                            out_window <= 2'd0;
                            state      <= LOCKED;
                        end
                    end

                    STOPPED:
                        timeout <= timeout + 8'd1;

                    default: ;
                endcase
            end
        end
    end

endmodule
