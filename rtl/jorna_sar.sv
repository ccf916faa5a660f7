// Successive-approximation search of the 6 GHz gain trim code, with reload of a stored code.

module jorna_sar #(
    parameter logic [4:0] RESET_CODE = 5'd14  // tt nominal code (system bench)
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    input  logic       load,
    input  logic [4:0] code_in,
    output logic [4:0] code,
    output logic       done,
    output logic       range_err,
    output logic       det_rst
);

    // PHASES OF A BIT: three clocks, det_rst with the new code, one clock to settle, strobe.
    // The comparator evaluates while clk is low and holds while it is high, so the strobe edge reads the decision
    // taken from the falling edge before it: two and a half clocks after the code changes (the DAC needs two at
    // 25 MHz) and one and a half after det_rst falls (the detector needs one).
    localparam logic [1:0] PHASE_RESET  = 2'd0;
    localparam logic [1:0] PHASE_STROBE = 2'd2;

    // STATE
    logic       busy;
    logic [2:0] bit_index;  // trial bit, 4 down to 0
    logic [1:0] phase;

    // DECISION
    logic [4:0] trial;
    logic [4:0] decided;

    assign trial   = 5'b00001 << bit_index;
    assign decided = cmp ? code : code & ~trial;

    // SEARCH
    // A start and a load in the same idle clock: start wins, so a tester run is never
    // overridden by a load line left high.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            bit_index <= 3'd4;
            phase     <= PHASE_RESET;
            code      <= RESET_CODE;
            done      <= 1'b0;
            range_err <= 1'b0;
            det_rst   <= 1'b0;
        end else if (!busy) begin
            if (start) begin
                busy      <= 1'b1;
                bit_index <= 3'd4;
                phase     <= PHASE_RESET;
                code      <= 5'b10000;
                done      <= 1'b0;
                range_err <= 1'b0;
                det_rst   <= 1'b1;
            end else if (load) begin
                code      <= code_in;
                done      <= 1'b0;
                range_err <= 1'b0;
            end
        end else if (phase != PHASE_STROBE) begin
            phase   <= phase + 2'd1;
            det_rst <= 1'b0;
        end else if (bit_index != 3'd0) begin
            bit_index <= bit_index - 3'd1;
            phase     <= PHASE_RESET;
            code      <= decided | (trial >> 1);
            det_rst   <= 1'b1;
        end else begin
            busy      <= 1'b0;
            bit_index <= 3'd4;
            phase     <= PHASE_RESET;
            code      <= decided;
            done      <= 1'b1;
            range_err <= (decided == 5'd31 && cmp) || (decided == 5'd0 && !cmp);
        end
    end

endmodule
