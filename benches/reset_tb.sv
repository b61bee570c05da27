`timescale 1ns / 1ps

module reset_tb;

    logic        clk_logic = 1'b0;
    logic        rst_n     = 1'b0;
    logic        late;
    logic        window    = 1'b0;
    logic        lost      = 1'b0;
    logic        decision  = 1'b0;
    logic [3:0]  reg_addr  = 4'h0;
    logic [7:0]  reg_wdata = 8'h00;
    logic        reg_write = 1'b0;

    wire  [7:0]  reg_rdata;
    wire         en;
    wire         arm;
    wire         pfd_en;
    wire         hold_fast;
    wire         hold_slow;
    wire  [3:0]  band;
    wire  [39:0] codes;
    wire         apply;
    wire         align;
    wire  [1:0]  select;
    wire  [1:0]  mode;
    wire         detector_resetb;
    wire         charge_selected;
    wire         charge_mean;
    wire         strobe;
    wire  [1:0]  range;
    wire  [5:0]  offset;
    wire         locked;
    wire         loss_of_lock;
    wire         no_band;
    wire         cal_done;
    wire         cal_fail;

    sendclock_logic dut (.*);

    // bands 8 to 15 and the slow level read late, so the search settles on band 7
    assign late = hold_slow || band[3];

    // 250 MHz logic clock, stopped with the reference
    logic clock_running = 1'b1;
    always #2 if (clock_running) clk_logic = ~clk_logic;

    wire [79:0] outputs = {
        reg_rdata, en, arm, pfd_en, hold_fast, hold_slow, band, codes, apply, align, select, mode,
        detector_resetb, charge_selected, charge_mean, strobe, range, offset,
        locked, loss_of_lock, no_band, cal_done, cal_fail
    };

    logic [79:0] unknown = '0;

    // the trim registers reset to mid-code, so the staged codes must match them with apply low
    int wrong_values = 0;

    task automatic check_code_reset;
        if (apply !== 1'b0)
            wrong_values++;
        if (codes !== {8{5'd16}})
            wrong_values++;
    endtask

    task automatic check_outputs;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
    endtask

    task automatic check_all_addresses;
        for (int address = 0; address < 16; address++) begin
            reg_addr = address[3:0];
            #0.5 check_outputs();
        end
        reg_addr = 4'h0;
    endtask

    function automatic int unknown_count;
        int total = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (unknown[i])
                total++;
        return total;
    endfunction

    int unknown_before;
    int known_forced;

    // stopped reference: clk_logic stops low and ref_monitor raises lost about 4 ns after the last edge
    int stopped_checks = 0;
    int stop_errors = 0;

    task automatic wait_for_lock;
        for (int cycle = 0; cycle < 400 && locked !== 1'b1; cycle++)
            @(posedge clk_logic);
        @(negedge clk_logic) if (locked !== 1'b1)
            stop_errors++;
    endtask

    task automatic stop_reference;
        @(negedge clk_logic) clock_running = 1'b0;
        #4 lost = 1'b1;
        for (int step = 0; step < 10; step++) begin
            #12 check_all_addresses();
            stopped_checks++;
            if (locked !== 1'b0 || loss_of_lock !== 1'b1 || pfd_en !== 1'b0 || hold_fast !== 1'b1)
                stop_errors++;
        end
        lost = 1'b0;
        #2 clock_running = 1'b1;
    endtask

    initial begin
        // reset with the clock running
        repeat (8) @(posedge clk_logic);
        @(negedge clk_logic) check_all_addresses();
        check_code_reset();

        @(negedge clk_logic) rst_n = 1'b1;
        repeat (20) @(posedge clk_logic);
        @(negedge clk_logic) check_all_addresses();
        check_code_reset();

        // lock, stop the reference for 200 ns, and lock again after the search it starts
        window = 1'b1;
        wait_for_lock();
        stop_reference();
        repeat (4) @(posedge clk_logic);
        @(negedge clk_logic) check_all_addresses();
        wait_for_lock();
        check_all_addresses();

        $display("outputs_checked = %0d", $bits(outputs));
        $display("unknown_outputs = %0d", unknown_count());
        $display("code_reset_errors = %0d", wrong_values);
        $display("stopped_checks = %0d", stopped_checks);
        $display("stop_errors = %0d", stop_errors);

        // counter self-test: a forced X and a forced Z must each be counted once
        if ($test$plusargs("inject")) begin
            unknown_before = unknown_count();
            known_forced   = int'(strobe === 1'b0 || strobe === 1'b1)
                             + int'(hold_slow === 1'b0 || hold_slow === 1'b1);
            force strobe    = 1'bx;
            force hold_slow = 1'bz;
            #0.5 check_outputs();
            $display("injected_expected = %0d", known_forced);
            $display("injected_counted = %0d", unknown_count() - unknown_before);

            release strobe;
            release hold_slow;
            force apply = 1'b1;
            wrong_values = 0;
            check_code_reset();
            $display("injected_code_errors = %0d", wrong_values);
        end
        $finish;
    end

endmodule
