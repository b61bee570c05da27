module code_stage (
    input  logic        clk,
    input  logic        reset_n,
    input  logic [39:0] target,
    input  logic        running,
    output logic [39:0] codes,
    output logic        apply
);

    localparam logic [4:0] CODE_RESET = 5'd16;

    logic pending;
    logic running_before;
    logic retry;
    logic ready;

    // codes hold on the edges that raise and drop apply
    assign ready = !pending && !apply;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            codes          <= {8{CODE_RESET}};
            apply          <= 1'b0;
            pending        <= 1'b0;
            running_before <= 1'b0;
            retry          <= 1'b0;
        end else begin
            running_before <= running;
            apply          <= pending;
            pending        <= 1'b0;

            // the trim registers are clocked by their own outputs, so a pulse is taken only if the
            // lines launched through it and the cycle before, and a missed pulse is repeated later
            if (apply && !(running && running_before))
                retry <= 1'b1;

            // staging
            if (ready) begin
                codes <= target;
                if (target != codes) begin
                    pending <= 1'b1;
                    retry   <= 1'b0;
                end else if (retry && running) begin
                    pending <= 1'b1;
                    retry   <= 1'b0;
                end
            end
        end
    end

endmodule
