// release is a keyword, so that port is an escaped identifier
module ctrl (
    input  logic clk,
    input  logic en,
    input  logic pon,
    input  logic amp_ok,
    output logic bias_en,
    output logic \release
);

    logic reset_meta;
    logic reset_n;
    logic en_meta;
    logic en_sync;
    logic count;
    logic arm;
    logic hold;

    assign bias_en = en;

    // reset synchroniser
    always_ff @(posedge clk or negedge pon) begin
        if (!pon) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // en synchroniser, released with pon so that it fills while the reset is still held
    always_ff @(posedge clk or negedge pon) begin
        if (!pon) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end
    end

    // wake-up sequence: WAIT has count and release low, COUNT has count high, RUN has release
    // high. amp_ok comes from the comparator's output latch, which is clocked by clk, so count is
    // its only flop; count stays high in RUN, where it is not used. Every step needs en_sync, and
    // en_sync low returns to WAIT from any state.
    // amp_ok arrives late in the cycle, so it enters the last gate before the flop
    assign arm  = en_sync & count;
    assign hold = en_sync & \release ;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            count    <= 1'b0;
            \release <= 1'b0;
        end else begin
            count    <= en_sync & amp_ok;
            \release <= hold | (arm & amp_ok);
        end
    end

endmodule
