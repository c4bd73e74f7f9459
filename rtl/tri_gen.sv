// Triangular down-spread of the fractional word, stepped once a division.
`timescale 1ps/1ps
module tri_gen (
    input  logic        clk,             // div clock
    input  logic        rst,             // asynchronous, active high
    input  logic        ssc_en,
    input  logic        run,             // reference domain: spread running (else parked)
    input  logic [23:0] frac,
    input  logic [23:0] top,
    input  logic [23:0] bottom,
    input  logic [15:0] step,
    output logic [23:0] k                // fractional word to the modulator
);

    // RUN SYNCHRONISER
    logic run_meta, run_sync;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            run_meta <= 1'b0;
            run_sync <= 1'b0;
        end else begin
            run_meta <= run;
            run_sync <= run_meta;
        end
    end

    // TRIANGLE
    // At either end the step folds back, so the profile is an exact reflection of a ramp.
    logic        rising;                 // 1 while k moves up toward top
    logic [23:0] mid;
    logic signed [25:0] up_next, down_next;

    assign mid       = 24'(({1'b0, top} + {1'b0, bottom}) >> 1);
    assign up_next   = $signed({2'b00, k}) + $signed({10'd0, step});
    assign down_next = $signed({2'b00, k}) - $signed({10'd0, step});

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            k      <= '0;
            rising <= 1'b0;
        end else if (!ssc_en) begin
            k      <= frac;
            rising <= 1'b0;
        end else if (!run_sync) begin
            k      <= mid;
            rising <= 1'b0;
        end else if (rising) begin
            if (up_next >= $signed({2'b00, top})) begin
                k      <= 24'($signed({1'b0, top, 1'b0}) - up_next);
                rising <= 1'b0;
            end else begin
                k      <= up_next[23:0];
            end
        end else begin
            if (down_next <= $signed({2'b00, bottom})) begin
                k      <= 24'($signed({1'b0, bottom, 1'b0}) - down_next);
                rising <= 1'b1;
            end else begin
                k      <= down_next[23:0];
            end
        end
    end

endmodule
