`timescale 1ps/1ps
// tb_mash: bench of mash111 + residue, for Icarus (iverilog -g2012) and Verilator
// (--binary --timing). Plain constructs only: tasks, longint, fixed arrays, $fwrite.
//
// Clocks: reference 125 MHz (rising edges at 4 ns + n*8 ns); div clock at the same rate, each
// rising edge placed -800..+800 ps from a reference rising edge (fb leading or lagging as in a
// locked fractional loop), so div edge m and the reference edge beside it share a PFD cycle;
// the reference-domain outputs are read 100 ps after the div edge.
//
// Each input set: reset for 3 div cycles with the set's inputs applied, release, then NCYC div
// edges. After div edge m (m >= 1) one trace line holds index k = m - 1 of the div-domain
// outputs and the reference-domain outputs of the cycle of fb edge n = m:
//   D k y p p_sat dith r_div d_div | n d sgn small
// A set starts with  S id n_int frac0 frac_step enable dither ncyc div_lat  (frac[k] =
// frac0 + k*frac_step). tb/check_mash.py compares every word with the Python MASH.
//
// Self-checks (each failed check adds one to `fails`, printed as "FAILURES n"):
//   y_range     y in -3..+4
//   p_map       p = clamp(n_int + y - 16, 0, 15) and p_sat = (clamped)
//   r_sum       r_div = sum_{j<=k} (2^24 y[j] - frac[j] - dith[j])   (the residue's definition)
//   r_bound     |r| < 2 periods, d in 0..63, |(d-32) LSB - r| <= LSB  (requantiser within 1 LSB)
//   cdc         reference-domain d, sgn, small of fb edge n = div-domain values of index
//               n - 1 - DIV_LAT (the index convention of residue.sv)
//   flags       sgn = sign(r), small = (|r| < 1/64)
//   mean        per enabled set (2^16 cycles for 24.1, 23.9952, 26.4 and the ramp):
//               |sum(2^24 y) - sum(frac)| <= 2^25 + ncyc,
//               i.e. mean(y) = frac / 2^24 within 2/ncyc + 2^-24 (printed as a ratio)
//   int_mode    enable = 0: y = 0, p = n_int - 16, d = 32 (div and ref domains)
//   zero_frac   frac = 0, dither off, enabled: y = 0 and d = 32 on every cycle
//   sat_seen    the clamp set (n_int = 16, ratio 16.1) must clamp p at least once
module tb_mash;
    parameter int DIV_LAT = 1;
    parameter TRACE = "mash_trace.txt";

    localparam longint M     = longint'(1) << 24;
    localparam longint LSB   = longint'(5) << 18;
    localparam longint SMALL = longint'(1) << 18;   // 1/64 period
    localparam int     NMAX = 65536;

    logic        clk_div = 1'b0, clk_ref = 1'b0;
    logic        rst = 1'b1, enable = 1'b0, dither_en = 1'b0;
    logic [4:0]  n_int = 5'd24;
    logic [23:0] frac = '0;

    logic signed [3:0]  y;
    logic [3:0]         p;
    logic               p_sat, dith;
    logic [23:0]        q3;
    logic signed [25:0] r_div;
    logic [5:0]         d_div, d;
    logic signed [1:0]  r_sgn;
    logic               r_small;

    mash111 u_mash (
        .clk(clk_div), .rst(rst), .enable(enable), .dither_en(dither_en),
        .n_int(n_int), .frac(frac), .y(y), .p(p), .p_sat(p_sat), .dith(dith), .q3(q3)
    );

    // The summed-residue sign is the LMS's; this bench does not check it.
    /* verilator lint_off PINCONNECTEMPTY */
    residue #(.DIV_LAT(DIV_LAT)) u_res (
        .clk_div(clk_div), .clk_ref(clk_ref), .rst(rst), .enable(enable), .q3(q3), .bb_trim(6'sd0),
        .r_div(r_div), .d_div(d_div), .d(d), .r_sgn(r_sgn), .r_small(r_small), .r_sum()
    );
    /* verilator lint_on PINCONNECTEMPTY */

    initial begin
        #4000;
        forever begin
            clk_ref = 1'b1;
            #4000;
            clk_ref = 1'b0;
            #4000;
        end
    end

    // div edge j rises at ref rising edge j + skew, skew in -800..+800 ps (a locked fractional
    // loop puts fb within +-2.5 VCO periods of ref, plus the retimer): fb leads or lags ref.
    initial begin
        int j;
        j = 0;
        forever begin
            @(negedge clk_ref);
            /* verilator lint_off ZERODLY */
            #(4000 + ((j * 7919) % 17 - 8) * 100);      // never zero: 3200..4800 ps
            /* verilator lint_on ZERODLY */
            clk_div = 1'b1;
            #2000;
            clk_div = 1'b0;
            j++;
        end
    end

    int fd;
    int fails = 0;
    int f_y_range = 0, f_p_map = 0, f_r_sum = 0, f_r_bound = 0, f_cdc = 0, f_flags = 0;
    int f_mean = 0, f_int_mode = 0, f_zero_frac = 0, f_sat_seen = 0;

    // div-domain words of each index, for the crossing check
    int d_hist [NMAX];
    int s_hist [NMAX];
    int m_hist [NMAX];

    task automatic run_set(input int id, input int ni, input longint f0, input longint fstep,
                           input bit en, input bit dth, input int ncyc);
        longint acc, sum_y, sum_f, fk, rk, dr;
        int     k, n, pexp, nsat, yv, dv, sv, mv, src;
        bit     sat_exp;
        $fwrite(fd, "S %0d %0d %0d %0d %0d %0d %0d %0d\n", id, ni, f0, fstep, en, dth, ncyc,
                DIV_LAT);
        @(posedge clk_div);
        #100;
        rst       = 1'b1;
        enable    = en;
        dither_en = dth;
        n_int     = 5'(ni);
        frac      = 24'(f0);
        repeat (3) @(posedge clk_div);
        #100;
        rst = 1'b0;
        acc = 0; sum_y = 0; sum_f = 0; nsat = 0;
        for (int m = 0; m <= ncyc; m++) begin
            @(posedge clk_div);
            #100;
            frac = 24'(f0 + (longint'(m) + 1) * fstep);
            if (m == 0) continue;
            k  = m - 1;
            n  = m;
            fk = f0 + k * fstep;
            yv = int'(y);
            rk = longint'(r_div);
            dv = int'(d_div);
            // ---- y_range, p_map
            if (yv < -3 || yv > 4) f_y_range++;
            pexp = ni + yv - 16;
            sat_exp = (pexp < 0) || (pexp > 15);
            if (pexp < 0) pexp = 0;
            if (pexp > 15) pexp = 15;
            if (int'(p) != pexp || p_sat != sat_exp) f_p_map++;
            if (p_sat) nsat++;
            // ---- r_sum: the residue is the running sum of (N - N_mean)
            if (en) acc = acc + M * longint'(yv) - fk - longint'(dith);
            if (rk != acc) f_r_sum++;
            // ---- r_bound
            dr = longint'(dv) * LSB - 32 * LSB - rk;
            if (rk >= 2 * M || rk <= -2 * M || dr > LSB || dr < -LSB) f_r_bound++;
            // ---- flags are checked in the reference domain against the stored index
            d_hist[k] = dv;
            s_hist[k] = (rk > 0) ? 1 : ((rk < 0) ? -1 : 0);
            m_hist[k] = (rk < SMALL && rk > -SMALL) ? 1 : 0;
            // ---- cdc: the code of fb edge n is that of index n - 1 - DIV_LAT
            src = n - 1 - DIV_LAT;
            dv  = (src >= 0) ? d_hist[src] : 32;
            sv  = (src >= 0) ? s_hist[src] : 0;
            mv  = (src >= 0) ? m_hist[src] : 1;
            if (int'(d) != dv) f_cdc++;
            if (int'(r_sgn) != sv || int'(r_small) != mv) f_flags++;
            // ---- int_mode and zero_frac
            if (!en && (yv != 0 || int'(p) != ni - 16 || d_div != 6'd32 || d != 6'd32))
                f_int_mode++;
            if (en && f0 == 0 && fstep == 0 && !dth && (yv != 0 || d_div != 6'd32))
                f_zero_frac++;
            sum_y = sum_y + M * longint'(yv);
            sum_f = sum_f + fk;
            $fwrite(fd, "D %0d %0d %0d %0d %0d %0d %0d | %0d %0d %0d %0d\n", k, yv, p, p_sat,
                    dith, rk, d_div, n, d, int'(r_sgn), r_small);
        end
        if (en) begin
            if (sum_y - sum_f > 2 * M + longint'(ncyc) || sum_f - sum_y > 2 * M + longint'(ncyc))
                f_mean++;
            $display("set %0d: n_int %0d mean ratio %0.9f programmed %0.9f over %0d cycles",
                     id, ni, ni + real'(sum_y) / real'(M) / ncyc,
                     ni + real'(sum_f) / real'(M) / ncyc, ncyc);
        end
        if (ni == 16 && f0 != 0 && nsat == 0) f_sat_seen++;
    endtask

    initial begin
        fd = $fopen(TRACE, "w");
        if (fd == 0) begin
            $display("cannot open %s", TRACE);
            $display("FAILURES 1");
            $finish;
        end
        //       id n_int frac0     step en dither cycles
        run_set(0, 24, 1677722,  0,   1'b1, 1'b1, NMAX);   // 24.1
        run_set(1, 23, 16696685, 0,   1'b1, 1'b1, NMAX);   // 23.9952
        run_set(2, 26, 6710886,  0,   1'b1, 1'b1, NMAX);   // 26.4
        run_set(3, 20, 0,        0,   1'b1, 1'b0, 4096);   // 20.0, enabled, no dither
        run_set(4, 20, 0,        0,   1'b0, 1'b1, 4096);   // 20.0, integer mode
        run_set(5, 23, 335544,   245, 1'b1, 1'b1, NMAX);   // ramp 23.02 -> 23.98
        run_set(6, 24, 1677722,  0,   1'b1, 1'b0, 8192);   // 24.1 without dither
        run_set(7, 16, 1677722,  0,   1'b1, 1'b1, 4096);   // 16.1: p clamps at 0
        $fclose(fd);
        fails = f_y_range + f_p_map + f_r_sum + f_r_bound + f_cdc + f_flags + f_mean
              + f_int_mode + f_zero_frac + f_sat_seen;
        $display("checks failed: y_range %0d p_map %0d r_sum %0d r_bound %0d cdc %0d flags %0d",
                 f_y_range, f_p_map, f_r_sum, f_r_bound, f_cdc, f_flags);
        $display("               mean %0d int_mode %0d zero_frac %0d sat_seen %0d",
                 f_mean, f_int_mode, f_zero_frac, f_sat_seen);
        $display("FAILURES %0d", fails);
        $finish;
    end

endmodule
