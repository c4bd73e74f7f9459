`timescale 1ps/1ps
// Reset bench of sabspread_logic: no output may be unknown from the moment reset is asserted.
module tb_reset;

    logic        clk_ref = 1'b0, clk_div = 1'b0, rst = 1'b0;
    logic        reg_we = 1'b0, early = 1'b0, cap = 1'b0;
    logic [3:0]  reg_addr = 4'h9;
    logic [23:0] reg_wdata = '0;

    logic [23:0]       reg_rdata;
    logic              bias_en, preset, preset_sel, pump_en, div_hold, sel, locked, cal_fail;
    logic [4:0]        band;
    logic [3:0]        p;
    logic [5:0]        cdac_code, cdac_gain;
    logic signed [5:0] bb_trim;

    sabspread_logic #(.DIV_LAT(2)) dut (
        .clk_ref(clk_ref), .clk_div(clk_div), .rst(rst), .reg_we(reg_we), .reg_addr(reg_addr),
        .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .early(early), .cap(cap), .bias_en(bias_en),
        .preset(preset), .preset_sel(preset_sel), .pump_en(pump_en), .div_hold(div_hold),
        .band(band), .p(p), .cdac_code(cdac_code), .cdac_gain(cdac_gain), .bb_trim(bb_trim),
        .sel(sel), .locked(locked), .cal_fail(cal_fail)
    );

    // every output of the logic, 59 bits (24 + 5 + 5 + 4 + 6 + 6 + 6 + 3)
    logic [58:0] outputs;
    assign outputs = {reg_rdata, bias_en, preset, preset_sel, pump_en, div_hold, band, p,
                      cdac_code, cdac_gain, bb_trim, sel, locked, cal_fail};

    int fails = 0, samples = 0;

    task automatic look(input string when);
        samples++;
        if ($isunknown(outputs)) begin
            if (fails < 10)
                $display("unknown output %s at %0t ps: %b", when, $time, outputs);
            fails++;
        end
    endtask

    // CLOCKS
    bit ref_on = 1'b0, div_on = 1'b0;

    always begin
        #4000;
        if (ref_on) clk_ref = ~clk_ref;
    end

    // fb about one ring period wide, wandering -700..+700 ps around the reference edge
    initial begin
        int j;
        j = 0;
        forever begin
            @(posedge clk_ref);
            if (div_on) begin
                #(1000 + ((j * 7919) % 15) * 100);
                clk_div = 1'b1;
                #330;
                clk_div = 1'b0;
                j++;
            end
        end
    end

    always @(posedge clk_ref) #1 look("after a reference edge");
    always @(negedge clk_ref) #1 look("after a reference falling edge");
    always @(posedge clk_div) #1 look("after a div edge");

    initial begin
        // asserted with no clock running
        #100;
        rst = 1'b1;
        #10;
        look("in reset, no clock");

        // reference running in reset, divider held
        ref_on = 1'b1;
        #80000;
        rst = 1'b0;
        #400000;

        // divider running, a sampler decision toggling, register writes
        div_on = 1'b1;
        repeat (2000) begin
            @(negedge clk_ref);
            early = ~early;
            cap = ~cap;
        end
        @(negedge clk_ref);
        reg_we = 1'b1; reg_addr = 4'h2; reg_wdata = 24'd1;
        @(negedge clk_ref);
        reg_we = 1'b0; reg_addr = 4'h9;
        repeat (2000) @(negedge clk_ref);

        // reset again in the middle of a run
        rst = 1'b1;
        #10;
        look("reset asserted while running");
        repeat (10) @(negedge clk_ref);
        rst = 1'b0;
        repeat (200) @(negedge clk_ref);

        $display("reset bench: %0d samples of %0d output bits, %0d with an unknown bit",
                 samples, $bits(outputs), fails);
        $display("FAILURES %0d", fails);
        $finish;
    end

endmodule
