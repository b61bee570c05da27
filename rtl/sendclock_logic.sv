module sendclock_logic (
    input  logic        clk_logic,
    input  logic        rst_n,
    input  logic        late,
    input  logic        window,
    // lost both sets the latch and passes a synchronizer
    /* verilator lint_off SYNCASYNCNET */
    input  logic        lost,
    /* verilator lint_on SYNCASYNCNET */
    input  logic        decision,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_write,
    output logic [7:0]  reg_rdata,
    output logic        en,
    output logic        arm,
    output logic        pfd_en,
    output logic        hold_fast,
    output logic        hold_slow,
    output logic [3:0]  band,
    output logic [39:0] codes,
    output logic        apply,
    output logic        align,
    output logic [1:0]  select,
    output logic [1:0]  mode,
    output logic        detector_resetb,
    output logic        charge_selected,
    output logic        charge_mean,
    output logic        strobe,
    output logic [1:0]  range,
    output logic [5:0]  offset,
    output logic        locked,
    output logic        loss_of_lock,
    output logic        no_band,
    output logic        cal_done,
    output logic        cal_fail
);

    logic        reset_n;
    logic        late_sync;
    logic        window_sync;
    logic        lost_sync;
    logic        decision_sync;
    logic        lost_latched;
    logic        lost_latched_sync;
    logic        lost_clear;

    logic        enable;
    logic        hold_on_loss;
    logic        manual_band;
    logic        manual_codes;
    logic        skip_calibration;
    logic        restart;
    logic        loss_clear;
    logic [3:0]  band_value;
    logic [5:0]  offset_value;
    logic [1:0]  range_value;
    logic [39:0] code_values;

    logic        pfd_enable;
    logic        hold_fast_level;
    logic        hold_slow_level;
    logic        locked_state;
    logic        loss_state;
    logic        searching;
    logic        closing;
    logic        band_refused;
    logic        held;
    logic [1:0]  retries;

    logic [1:0]  calibrated_range;
    logic [5:0]  calibrated_offset;
    logic [39:0] calibrated_codes;
    logic [39:0] code_target;
    logic [7:0]  rounds;
    logic        cal_limit;
    logic        calibrating;

    // reset and synchronizers
    reset_synchronizer reset_sync (
        .clk(clk_logic), .rst_n(rst_n), .reset_n(reset_n)
    );

    synchronizer late_synchronizer (
        .clk(clk_logic), .reset_n(reset_n), .d(late), .q(late_sync)
    );

    synchronizer window_synchronizer (
        .clk(clk_logic), .reset_n(reset_n), .d(window), .q(window_sync)
    );

    synchronizer lost_synchronizer (
        .clk(clk_logic), .reset_n(reset_n), .d(lost), .q(lost_sync)
    );

    synchronizer decision_synchronizer (
        .clk(clk_logic), .reset_n(reset_n), .d(decision), .q(decision_sync)
    );

    lost_latch reference_lost (
        .clk(clk_logic), .lost(lost), .clear(lost_clear),
        .latched(lost_latched)
    );

    synchronizer latch_synchronizer (
        .clk(clk_logic), .reset_n(reset_n), .d(lost_latched), .q(lost_latched_sync)
    );

    // registers
    register_block registers (
        .clk(clk_logic), .reset_n(reset_n),
        .address(reg_addr), .write_data(reg_wdata), .write(reg_write),
        .locked(locked), .loss_of_lock(loss_of_lock), .no_band(no_band),
        .cal_done(cal_done), .cal_fail(cal_fail), .cal_limit(cal_limit), .searching(searching),
        .calibrating(calibrating), .band_refused(band_refused), .held(held), .retries(retries),
        .band(band), .offset(offset), .range(range), .rounds(rounds), .codes(codes),
        .enable(enable), .hold_on_loss(hold_on_loss), .manual_band(manual_band),
        .manual_codes(manual_codes), .skip_calibration(skip_calibration),
        .restart(restart), .loss_clear(loss_clear),
        .band_value(band_value), .offset_value(offset_value), .range_value(range_value),
        .code_values(code_values), .read_data(reg_rdata)
    );

    // start-up, band search and lock
    sequencer control (
        .clk(clk_logic), .reset_n(reset_n),
        .enable(enable), .hold_on_loss(hold_on_loss), .restart(restart),
        .manual_band(manual_band), .manual_band_value(band_value), .loss_clear(loss_clear),
        .late(late_sync), .window(window_sync), .lost(lost_sync),
        .lost_latched(lost_latched_sync),
        .en(en), .arm(arm), .pfd_en(pfd_enable), .hold_fast(hold_fast_level),
        .hold_slow(hold_slow_level), .band(band), .locked(locked_state),
        .loss_of_lock(loss_state), .no_band(no_band), .band_refused(band_refused), .held(held),
        .retries(retries), .searching(searching), .closing(closing), .lost_clear(lost_clear)
    );

    // cycle calibration
    calibrator calibration (
        .clk(clk_logic), .reset_n(reset_n),
        .locked(locked_state), .allowed(!skip_calibration && !manual_codes),
        .clear(searching), .closing(closing), .band(band), .decision(decision_sync),
        .align(align), .select(select), .mode(mode),
        .detector_resetb(detector_resetb), .charge_selected(charge_selected),
        .charge_mean(charge_mean), .strobe(strobe),
        .range(calibrated_range), .offset(calibrated_offset), .next_codes(calibrated_codes),
        .rounds(rounds), .cal_done(cal_done), .cal_fail(cal_fail), .cal_limit(cal_limit),
        .calibrating(calibrating)
    );

    // the raw latch gates these pins so that they act with the reference stopped
    assign pfd_en       = pfd_enable && !lost_latched;
    assign hold_fast    = hold_fast_level || lost_latched;
    assign hold_slow    = hold_slow_level && !lost_latched;
    assign locked       = locked_state && !lost_latched;
    assign loss_of_lock = loss_state || lost_latched;

    // manual overrides
    assign range  = manual_codes ? range_value : calibrated_range;
    assign offset = manual_codes ? offset_value : calibrated_offset;
    assign code_target = manual_codes ? code_values : calibrated_codes;

    // code staging and apply for the trim registers
    code_stage staging (
        .clk(clk_logic), .reset_n(reset_n), .target(code_target), .running(en),
        .codes(codes), .apply(apply)
    );

endmodule
