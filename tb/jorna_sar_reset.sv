// Reset test of jorna_sar: its outputs must be known after reset while its other inputs are still unknown.

`timescale 1ns / 1ps

module jorna_sar_reset;

    // DEVICE UNDER TEST: every input starts at X, clk too
    logic       clk, rst_n, start, load, cmp;
    logic [4:0] code_in;
    logic [4:0] code;
    logic       done, range_err, det_rst;

    jorna_sar dut (.clk, .rst_n, .start, .cmp, .load, .code_in, .code, .done, .range_err, .det_rst);

    // COUNT
    // An output bit counts once, however many samples find it at X or Z.
    logic [7:0] unknown = 8'b0;
    string names [8] = '{"det_rst", "range_err", "done", "code[0]", "code[1]", "code[2]", "code[3]", "code[4]"};

    task automatic sample(input string when);
        logic [7:0] outs;
        outs = {code, done, range_err, det_rst};
        for (int i = 0; i < 8; i++)
            if (outs[i] === 1'bx || outs[i] === 1'bz) begin
                if (!unknown[i]) $display("UNKNOWN: %s is %b %s", names[i], outs[i], when);
                unknown[i] = 1'b1;
            end
    endtask

    // SEQUENCE
    // 1. rst_n driven low from X, with clk and every other input at X: an asynchronous reset must set every output.
    // 2. The clock starts while rst_n is low: the reset holds.
    // 3. rst_n rises, the other inputs still X: sampled before the first rising edge.
    // 4. The tester's idle levels: start and load low, cmp and code_in still X, four clocks: an X of cmp or code_in
    //    that reaches an output as data is counted. Icarus takes the else branch of an if whose condition is X,
    //    so start and load are held low here: a count with them at X would measure the simulator, not the design.
    initial begin
        #(10);
        rst_n = 1'b0;
        #(1);
        sample("with rst_n low, clk and the other inputs X");
        #(9);
        clk = 1'b0;
        repeat (2) begin
            #(20) clk = 1'b1;
            #(20) clk = 1'b0;
        end
        sample("with rst_n low after two clocks, the other inputs X");
        #(5);
        rst_n = 1'b1;
        #(5);
        sample("after rst_n rises, the other inputs X");
        start = 1'b0;
        load = 1'b0;
        repeat (4) begin
            #(10) clk = 1'b1;
            #(10);
            sample("after a clock with start and load low, cmp and code_in X");
            #(10) clk = 1'b0;
            #(10);
        end
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
