module lost_latch (
    input  logic clk,
    input  logic lost,
    input  logic clear,
    output logic latched
);

    // lost sets the flop without a clock edge, because clk_logic stops with the reference.
    // the clear is synchronous and is held high during reset, so it never races the set.
    always_ff @(posedge clk or posedge lost) begin
        if (lost) begin
            latched <= 1'b1;
        end else if (clear) begin
            latched <= 1'b0;
        end
    end

endmodule
