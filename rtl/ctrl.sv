// release is a keyword, so that port is an escaped identifier
module ctrl (
    input  logic clk,
    input  logic en,
    input  logic amp_ok,
    output logic bias_en,
    output logic \release ,
    output logic ready
);

    logic reset_meta;
    logic reset_n;
    logic clear_n;
    logic amp_sync;
    logic busy;
    logic count;

    assign bias_en = en;

    // reset synchroniser
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // en clears the outputs through one gate rather than through the synchroniser's clock-to-reset
    // delay. Their reset release is a two-cycle path, because amp_sync leaves reset at the same
    // edge and holds them in WAIT for one more edge.
    assign clear_n = en & reset_n;

    // the comparator's output latch is the first stage, so amp_ok takes one flop only
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) amp_sync <= 1'b0;
        else          amp_sync <= amp_ok;
    end

    // wake-up sequence, one gate ahead of each register: WAIT has busy low, COUNT has count high and
    // RUN has release high. busy follows amp_sync everywhere but in RUN, which only en leaves.
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            busy     <= 1'b0;
            count    <= 1'b0;
            \release <= 1'b0;
            ready    <= 1'b0;
        end else begin
            busy     <= amp_sync | \release ;
            count    <= amp_sync & !busy;
            \release <= \release  | (count & amp_sync);
            ready    <= \release  | (count & amp_sync);
        end
    end

endmodule
