module register_block (
    input  logic        clk,
    input  logic        reset_n,
    input  logic [3:0]  address,
    input  logic [7:0]  write_data,
    input  logic        write,
    input  logic        locked,
    input  logic        loss_of_lock,
    input  logic        no_band,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        cal_limit,
    input  logic        searching,
    input  logic        calibrating,
    input  logic        band_refused,
    input  logic        held,
    input  logic [1:0]  retries,
    input  logic [3:0]  band,
    input  logic [5:0]  offset,
    input  logic [1:0]  range,
    input  logic [7:0]  rounds,
    input  logic [39:0] codes,
    output logic        enable,
    output logic        hold_on_loss,
    output logic        manual_band,
    output logic        manual_codes,
    output logic        skip_calibration,
    output logic        restart,
    output logic        loss_clear,
    output logic [3:0]  band_value,
    output logic [5:0]  offset_value,
    output logic [1:0]  range_value,
    output logic [39:0] code_values,
    output logic [7:0]  read_data
);

    localparam logic [3:0] CONTROL = 4'h0;
    localparam logic [3:0] STATUS  = 4'h1;
    localparam logic [3:0] BAND    = 4'h2;
    localparam logic [3:0] OFFSET  = 4'h3;
    localparam logic [3:0] RANGE   = 4'h4;
    localparam logic [3:0] ROUNDS  = 4'h5;
    localparam logic [3:0] SEARCH  = 4'h6;

    logic       code_address;
    logic [2:0] code_index;
    logic       write_data_unused;

    assign code_address      = address[3];
    assign code_index        = address[2:0];
    assign write_data_unused = &write_data[7:6];

    // writes
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            enable           <= 1'b1;
            hold_on_loss     <= 1'b0;
            manual_band      <= 1'b0;
            manual_codes     <= 1'b0;
            skip_calibration <= 1'b0;
            restart          <= 1'b0;
            loss_clear       <= 1'b0;
            band_value       <= 4'd0;
            offset_value     <= 6'd32;
            range_value      <= 2'd0;
            code_values      <= {8{5'd16}};
        end else begin
            restart    <= write && address == CONTROL && write_data[2];
            loss_clear <= write && address == STATUS && write_data[1];
            if (write) begin
                case (address)
                    CONTROL: begin
                        enable           <= write_data[0];
                        hold_on_loss     <= write_data[1];
                        manual_band      <= write_data[3];
                        manual_codes     <= write_data[4];
                        skip_calibration <= write_data[5];
                    end
                    BAND:   band_value   <= write_data[3:0];
                    OFFSET: offset_value <= write_data[5:0];
                    RANGE:  range_value  <= write_data[1:0];
                    default:
                        if (code_address)
                            code_values[5*code_index +: 5] <= write_data[4:0];
                endcase
            end
        end
    end

    // reads
    always_comb begin
        case (address)
            CONTROL: read_data = {2'b00, skip_calibration, manual_codes, manual_band, 1'b0,
                                  hold_on_loss, enable};
            STATUS:  read_data = {cal_limit, calibrating, searching, cal_fail, cal_done, no_band,
                                  loss_of_lock, locked};
            BAND:    read_data = {4'd0, band};
            OFFSET:  read_data = {2'b00, offset};
            RANGE:   read_data = {6'd0, range};
            ROUNDS:  read_data = rounds;
            SEARCH:  read_data = {4'd0, retries, held, band_refused};
            default: read_data = code_address ? {3'b000, codes[5*code_index +: 5]} : 8'd0;
        endcase
    end

endmodule
