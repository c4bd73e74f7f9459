`timescale 1ps/1ps
// Replays measured edges of fb and hold, and a placed reference, into the race block.
module tb_race_replay;

    logic clk_ref = 1'b0, clk_div = 1'b0, rst = 1'b0, hold = 1'b0;
    logic decided, fast;

    race dut (
        .clk_ref(clk_ref), .clk_div(clk_div), .rst(rst), .hold(hold), .decided(decided),
        .fast(fast)
    );

    // EVENT CODES
    localparam int RST = 0, HOLD = 1, REF = 2, FB = 3, CASE = 4;

    int     which = -1;                  // case being replayed
    int     decisions = 0;

    // One line of the events file is "time_ps code value", in time order.
    initial begin
        string  path;
        int     fd, fields, code, value, lines;
        longint when;

        if (!$value$plusargs("events=%s", path)) begin
            $display("ERROR no +events= file");
            $finish;
        end
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("ERROR cannot open %s", path);
            $finish;
        end

        lines = 0;
        while (!$feof(fd)) begin
            fields = $fscanf(fd, "%d %d %d\n", when, code, value);
            if (fields != 3) begin
                $display("ERROR line %0d of %s unread", lines + 1, path);
                $finish;
            end
            lines++;
            if (when < $time) begin
                $display("ERROR line %0d goes back in time", lines);
                $finish;
            end
            #(when - $time);
            case (code)
                RST:  rst     = value[0];
                HOLD: hold    = value[0];
                REF:  clk_ref = value[0];
                FB:   clk_div = value[0];
                CASE: which   = value;
                default: begin
                    $display("ERROR line %0d: code %0d", lines, code);
                    $finish;
                end
            endcase
        end
        $fclose(fd);
        #1000;
        $display("END lines %0d decisions %0d", lines, decisions);
        $finish;
    end

    // DECISIONS
    always @(negedge clk_ref) begin
        if (decided) begin
            $display("DECISION case %0d fast %0d", which, fast);
            decisions++;
        end
    end

endmodule
