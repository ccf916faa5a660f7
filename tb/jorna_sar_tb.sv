// Self-checking bench of jorna_sar around a model of G6(code), the detector and the comparator.

`timescale 1ns / 1ps

module jorna_sar_tb;

    // TESTER PROCEDURE
    localparam real HALF_NS = 20.0;       // 40 ns clock: 25 MHz, the fastest tester clock
    localparam real EMF_V = 0.035566;     // -25 dBm tone from 50 ohm: 35.6 mV peak EMF
    localparam real TARGET_DB = 12.0;     // 142 mV peak on out at the target
    localparam real VBD = 1.1;            // tester's vbd, vdd - 0.1 at tt
    localparam real VTHR = 0.08607;       // detector step at 142 mV peak on out, 27 C (detector_step bench)
    localparam int CLOCKS_PER_BIT = 3;    // det_rst with the code, settle, strobe
    localparam int SEARCH_CLOCKS = 5 * CLOCKS_PER_BIT;
    localparam logic [4:0] RESET_CODE = 5'd14;
    localparam logic [4:0] ALT_RESET_CODE = 5'd21;

    // MODEL OF G6(CODE)
    // G6 in dB at the 32 codes, falling with code: 18 dB at 0, 7 dB at 31, steps of 0.46 to 0.25 dB.
    // With no gain shift the answer is 14 (G6 12.18 dB at 14, 11.82 dB at 15), the tt code.
    real g6_db [0:31] = '{18.00, 17.54, 17.08, 16.64, 16.19, 15.76, 15.34, 14.92,
                          14.50, 14.10, 13.70, 13.31, 12.93, 12.55, 12.18, 11.82,
                          11.47, 11.12, 10.78, 10.44, 10.12,  9.80,  9.49,  9.18,
                           8.88,  8.59,  8.31,  8.03,  7.76,  7.50,  7.25,  7.00};
    real gain_shift_db;  // a part with more (positive) or less gain than the table
    real vos;            // comparator and replica offset, referred to the detector's output
    real kdet;           // detector conversion, taken as linear near the threshold: VTHR at 142 mV
    real rep;            // replica: vbd + vthr, the one place where the threshold is written
    real det;            // detector output: a peak hold, emptied by det_rst

    function automatic real amplitude(input int c);  // peak on out at code c
        return EMF_V * 10.0 ** ((g6_db[c] + gain_shift_db) / 20.0);
    endfunction

    // The decision with the detector settled at code c, independent of the bench's timing.
    function automatic logic cmp_at(input int c);
        return VBD + kdet * amplitude(c) + vos > VBD + VTHR;
    endfunction

    // The known answer: the highest code at which the comparator keeps the bit (the last code whose G6 is
    // above the target), -1 when none is. The search ends at this code, or at 0 when it is -1.
    function automatic int highest_kept();
        int m;
        m = -1;
        for (int c = 0; c < 32; c++)
            if (cmp_at(c)) m = c;
        return m;
    endfunction

    // A gain shift that puts the answer at code t (between t and t + 1); -1 and 31 for the ends.
    function automatic real shift_for(input int t);
        if (t < 0) return TARGET_DB - g6_db[0] - 0.5;
        if (t > 30) return TARGET_DB - g6_db[31] + 0.5;
        return TARGET_DB - (g6_db[t] + g6_db[t + 1]) / 2.0;
    endfunction

    // DEVICE UNDER TEST
    logic       clk, rst_n, start, load, cmp;
    logic [4:0] code_in;
    logic [4:0] code, alt_code;
    logic       done, range_err, det_rst;
    logic       alt_done, alt_range_err, alt_det_rst;

    jorna_sar #(.RESET_CODE(RESET_CODE)) dut (
        .clk, .rst_n, .start, .cmp, .load, .code_in, .code, .done, .range_err, .det_rst
    );

    // Only its reset code is checked: the parameter.
    jorna_sar #(.RESET_CODE(ALT_RESET_CODE)) alt (
        .clk, .rst_n, .start, .cmp, .load, .code_in,
        .code(alt_code), .done(alt_done), .range_err(alt_range_err), .det_rst(alt_det_rst)
    );

    // DETECTOR AND COMPARATOR
    // The detector holds its highest level (its hold cap discharges far slower than a search, R9), so a bit
    // that lowers the amplitude is read right only after det_rst.
    always @(code, det_rst, gain_shift_db) begin
        if (det_rst !== 1'b0 || $isunknown(code))
            det = VBD;
        else if (VBD + kdet * amplitude(code) > det)
            det = VBD + kdet * amplitude(code);
    end

    logic cmp_model, cmp_force_en, cmp_force;
    always @* cmp_model = det + vos > rep;
    assign cmp = cmp_force_en ? cmp_force : cmp_model;

    // CLOCK
    initial clk = 1'b0;
    always #(HALF_NS) clk = ~clk;

    // CHECKS
    int failures = 0;
    int checks = 0;

    task automatic check(input logic ok, input string what);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    // Trial code during bit b (4 down to 0) of a search that ends at answer.
    function automatic logic [4:0] trial_code(input int answer, input int b);
        return 5'((answer >> (b + 1)) << (b + 1)) | 5'(1 << b);
    endfunction

    // ONE SEARCH
    // Start is raised for one clock; the edge that samples it is edge 0. After edge k (sampled at the next falling
    // edge): det_rst high for one clock at k = 0, 3, 6, 9, 12, the trial code of bit 4 - k/3, done low until edge
    // 15, then code and range_err hold the answer. Options: noise toggles cmp inside every bit and keeps the model's
    // value only across the strobe edges (3, 6, ..., 15); restart raises start at edges 6 to 9 and 14; load_mid
    // raises load with another code_in at edges 10 and 11; with_load raises load together with start.
    task automatic search(input string name, input int answer, input logic err, input logic noise = 1'b0,
                          input logic restart = 1'b0, input logic load_mid = 1'b0, input logic with_load = 1'b0);
        int pulses;
        @(negedge clk);
        start = 1'b1;
        if (with_load) begin
            load = 1'b1;
            code_in = 5'd9;
        end
        @(negedge clk);
        start = 1'b0;
        load = 1'b0;
        pulses = 0;
        for (int k = 0; k <= SEARCH_CLOCKS + 4; k++) begin
            // after edge k
            if (det_rst === 1'b1) pulses++;
            check(det_rst === (k < SEARCH_CLOCKS && k % CLOCKS_PER_BIT == 0),
                  $sformatf("%s: det_rst %b after edge %0d of the search", name, det_rst, k));
            check(done === (k >= SEARCH_CLOCKS),
                  $sformatf("%s: done %b after edge %0d of the search", name, done, k));
            if (k < SEARCH_CLOCKS)
                check(code === trial_code(answer, 4 - k / CLOCKS_PER_BIT),
                      $sformatf("%s: code %0d after edge %0d, trial %0d expected", name, code, k,
                                trial_code(answer, 4 - k / CLOCKS_PER_BIT)));
            else begin
                check(code === 5'(answer),
                      $sformatf("%s: code %0d after edge %0d, %0d expected", name, code, k, answer));
                check(range_err === err,
                      $sformatf("%s: range_err %b after edge %0d, %b expected", name, range_err, k, err));
            end
            // inputs for edge k + 1
            start = restart && (k >= 5 && k <= 8 || k == 13);
            load = load_mid && (k == 9 || k == 10);
            if (load_mid) code_in = 5'd3;
            if (noise) begin
                cmp_force_en = 1'b1;
                cmp_force = ((k + 1) % CLOCKS_PER_BIT == 0) ? !cmp_at(code) : cmp_at(code);
                #(HALF_NS / 2);
                cmp_force = !cmp_force;  // the model's value at a strobe edge, the wrong one elsewhere
            end
            @(negedge clk);
        end
        cmp_force_en = 1'b0;
        check(pulses == 5, $sformatf("%s: %0d det_rst pulses, 5 expected", name, pulses));
    endtask

    // A search of the model shifted so that its answer lies at target (given by hand); the bench's scan of the
    // model must agree with it before the search is judged.
    task automatic search_to(input int target, input logic noise = 1'b0, input logic restart = 1'b0,
                             input logic load_mid = 1'b0, input logic with_load = 1'b0);
        int m;
        string name;
        gain_shift_db = shift_for(target);
        m = highest_kept();
        name = $sformatf("search to %0d", target);
        if (noise) name = {name, " with cmp toggled inside bits"};
        if (restart) name = {name, " with start raised again"};
        if (load_mid) name = {name, " with load raised"};
        if (with_load) name = {name, " with load and start together"};
        check(m == target, $sformatf("%s: the bench's scan gives %0d", name, m));
        search(name, target < 0 ? 0 : target, target <= 0 || target == 31, noise, restart, load_mid, with_load);
    endtask

    // SEQUENCE
    int code_in_cases [6] = '{0, 31, 5, 26, 14, 19};  // reloads, both ends among them
    int target_cases [5] = '{1, 7, 14, 22, 30};       // disturbed searches

    logic [4:0] held;

    initial begin
        $timeformat(-9, 0, " ns", 0);
        rst_n = 1'b1;
        start = 1'b0;
        load = 1'b0;
        code_in = 5'd0;
        cmp_force_en = 1'b0;
        cmp_force = 1'b0;
        gain_shift_db = 0.0;
        vos = 0.0;
        kdet = VTHR / (EMF_V * 10.0 ** (TARGET_DB / 20.0));
        rep = VBD + VTHR;
        det = VBD;

        // Known amplitude (R8): at the tt table the target lies between codes 14 and 15, where out carries
        // 142 mV peak; a threshold counted twice would move it far from there.
        check(amplitude(14) > 0.1416 && amplitude(15) < 0.1416,
              $sformatf("model: out %.1f mV at code 14, %.1f mV at 15, 141.6 mV between expected",
                        1e3 * amplitude(14), 1e3 * amplitude(15)));
        for (int c = 1; c < 32; c++)
            check(g6_db[c] < g6_db[c - 1], $sformatf("model: G6 rises from code %0d to %0d", c - 1, c));

        // RESET CODE
        #(7);
        rst_n = 1'b0;
        #(1);
        check(code === RESET_CODE && done === 1'b0 && range_err === 1'b0 && det_rst === 1'b0,
              $sformatf("reset: code %0d done %b range_err %b det_rst %b", code, done, range_err, det_rst));
        check(alt_code === ALT_RESET_CODE, $sformatf("reset: code %0d with RESET_CODE = %0d", alt_code,
                                                     ALT_RESET_CODE));
        @(negedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) begin
            @(negedge clk);
            check(code === RESET_CODE && done === 1'b0 && range_err === 1'b0 && det_rst === 1'b0,
                  $sformatf("idle after reset: code %0d done %b range_err %b det_rst %b", code, done,
                            range_err, det_rst));
        end

        // SEARCHES: every answer, both ends, the tt table
        gain_shift_db = 0.0;
        check(highest_kept() == 14, $sformatf("model: the tt table's answer is %0d, 14 expected", highest_kept()));
        search("search at the tt table", 14, 1'b0);
        for (int t = -1; t <= 31; t++)
            search_to(t);

        // An offset moves the answer: the scan of the model gives it.
        gain_shift_db = 0.0;
        vos = 0.012;
        search($sformatf("search with a %.0f mV offset", 1e3 * vos), highest_kept(), 1'b0);
        vos = -0.012;
        search($sformatf("search with a %.0f mV offset", 1e3 * vos), highest_kept(), 1'b0);
        vos = 0.0;

        // DONE HOLDS: cmp and code_in change, start and load stay low
        held = code;
        repeat (4) begin
            @(negedge clk);
            cmp_force_en = 1'b1;
            cmp_force = !cmp_force;
            code_in = code_in + 5'd7;
            check(code === held && done === 1'b1, $sformatf("idle after done: code %0d done %b, %0d expected", code,
                                                            done, held));
        end
        cmp_force_en = 1'b0;

        // RELOAD: code_in taken when idle, done and range_err cleared
        search_to(31);
        foreach (code_in_cases[i]) begin
            @(negedge clk);
            load = 1'b1;
            code_in = code_in_cases[i];
            @(negedge clk);
            load = 1'b0;
            code_in = ~code_in_cases[i];
            check(code === code_in_cases[i] && done === 1'b0 && range_err === 1'b0,
                  $sformatf("reload of %0d: code %0d done %b range_err %b", code_in_cases[i], code, done,
                            range_err));
            @(negedge clk);
            check(code === code_in_cases[i], $sformatf("reload of %0d: code %0d a clock later", code_in_cases[i],
                                                     code));
        end

        // DISTURBED SEARCHES
        foreach (target_cases[i]) begin
            search_to(target_cases[i], 1'b1);              // cmp changed in the middle of every bit
            search_to(target_cases[i], 1'b0, 1'b1);        // start raised again during the search
            search_to(target_cases[i], 1'b0, 1'b0, 1'b1);  // load raised during the search
        end
        search_to(22, 1'b0, 1'b0, 1'b0, 1'b1);             // start and load in the same clock: start wins

        // RESET IN THE MIDDLE OF A SEARCH
        gain_shift_db = shift_for(22);
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (9) @(negedge clk);
        #(7);
        rst_n = 1'b0;
        #(1);
        check(code === RESET_CODE && done === 1'b0 && range_err === 1'b0 && det_rst === 1'b0,
              $sformatf("reset in a search: code %0d done %b range_err %b det_rst %b", code, done, range_err,
                        det_rst));
        @(negedge clk);
        rst_n = 1'b1;
        repeat (SEARCH_CLOCKS + 2) begin
            @(negedge clk);
            check(code === RESET_CODE && done === 1'b0 && range_err === 1'b0 && det_rst === 1'b0,
                  $sformatf("idle after a reset in a search: code %0d done %b range_err %b det_rst %b", code,
                            done, range_err, det_rst));
        end
        search_to(22);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // WATCHDOG: the sequence is counted in clocks; this only stops a bench that hangs
    initial begin
        #(1000000);
        $fatal(1, "watchdog: the bench ran past 1 ms");
    end

endmodule
