// ---------------------------------------------------------------------------
// trim_sar_tb.sv  self-checking testbench of the trim controller
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// ---------------------------------------------------------------------------
// One transfer sense: stage model, ADC and checks
// ---------------------------------------------------------------------------

module trim_sar_sense #(
    parameter bit RISING = 1'b1,
    parameter int SEED   = 1
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic adc_valid,
    input  int   die_uv
);

    localparam int  AVERAGE   = 64;
    localparam int  SETTLE    = 2;
    localparam int  ADC_RATIO = 10;

    // Eight measurements of SETTLE + AVERAGE conversions at ADC_RATIO clock
    // cycles each take 5280 cycles. The limit leaves one more measurement.
    localparam int  LIMIT     = 9 * (SETTLE + AVERAGE) * ADC_RATIO;

    localparam real GAIN      = 2.0;
    localparam real STEP_MV   = 0.4;
    localparam int  NOISE_UV  = 300;
    localparam real LSB_MV    = 1000.0 / 1024.0;
    localparam real SENSE     = RISING ? 1.0 : -1.0;

    // Half a trim step is 0.2 mV. A wrong neighbour pick costs half the
    // difference of the two residuals, and 0.05 mV more allows a difference
    // of 0.1 mV, about 2.7 sigma of the 0.036 mV input-referred noise of the
    // difference of two averages. The dies of the sweep put the two
    // neighbours at equal residuals or 0.2 mV apart, well clear of that noise.
    localparam real BOUND_MV  = 0.25;

    logic [9:0] adc_code;
    logic [5:0] trim;
    logic       busy;
    logic       done;

    trim_sar #(
        .AVERAGE (AVERAGE),
        .SETTLE  (SETTLE),
        .RISING  (RISING)
    ) dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .adc_valid (adc_valid),
        .adc_code  (adc_code),
        .trim      (trim),
        .busy      (busy),
        .done      (done)
    );

    // -----------------------------------------------------------------------
    // Stage and ADC model
    // -----------------------------------------------------------------------

    int    seed = SEED;
    real   held_mv;
    string name;

    initial
        if (RISING)
            name = "rising";
        else
            name = "falling";

    function automatic real offset_mv(input int code);
        return die_uv / 1000.0 + SENSE * (code - 31.5) * STEP_MV;
    endfunction

    function automatic logic [9:0] quantize(input real output_mv);
        real steps;
        steps = $floor(output_mv / LSB_MV + 0.5) + 512.0;
        if (steps < 0.0)
            steps = 0.0;
        if (steps > 1023.0)
            steps = 1023.0;
        return 10'($rtoi(steps));
    endfunction

    // The ADC hands over each code one conversion after its sample, so the
    // first code after a trim change still belongs to the old code.
    initial adc_code = 10'd512;
    initial held_mv  = 0.0;

    always @(negedge clk)
        if (adc_valid) begin
            adc_code = quantize(held_mv);
            held_mv  = GAIN * offset_mv(trim) + $dist_normal(seed, 0, NOISE_UV) / 1000.0;
        end

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------

    logic started = 1'b0;
    bit   running = 1'b0;
    bit   finished = 1'b0;
    bit   failed = 1'b0;
    int   cycles = 0;
    int   longest = 0;
    int   result = 32;
    int   failures = 0;
    int   checked = 0;
    real  residual_mv;
    real  best_mv;
    real  allowed_mv;
    real  worst_mv = 0.0;

    // only the first fault of a die is printed
    task automatic fail(input string message);
        if (!failed)
            $display("FAIL %s die %0d uV: %s", name, die_uv, message);
        failed = 1'b1;
    endtask

    // started is high at the falling edge after a rising edge that saw start
    always @(posedge clk)
        started <= start & rst_n;

    always @(negedge clk)
        if (rst_n) begin
            if (started) begin
                if (busy !== 1'b1 || done !== 1'b0)
                    fail($sformatf("busy %b done %b after start", busy, done));
                running  = 1'b1;
                finished = 1'b0;
                cycles   = 1;
            end else if (running) begin
                cycles = cycles + 1;
                if (done === 1'b1) begin
                    running  = 1'b0;
                    finished = 1'b1;
                    result   = trim;
                    if (cycles > longest)
                        longest = cycles;
                    if (busy !== 1'b0)
                        fail("busy still high with done");
                end else if (busy !== 1'b1 || done !== 1'b0) begin
                    fail($sformatf("busy %b done %b during the search", busy, done));
                end else if (cycles > LIMIT) begin
                    fail($sformatf("no result within %0d cycles", LIMIT));
                    running = 1'b0;
                end
            end else begin
                if (busy !== 1'b0 || done !== finished)
                    fail($sformatf("busy %b done %b while idle", busy, done));
                if (finished && trim !== 6'(result))
                    fail($sformatf("trim moved from %0d to %0d after done", result, trim));
            end
        end

    task automatic clear();
        failed = 1'b0;
    endtask

    // A die outside the trim range is allowed its best code's residual plus
    // the same noise margin, which only the end code meets.
    task automatic judge();
        best_mv = 1.0e9;
        for (int code = 0; code < 64; code = code + 1) begin
            residual_mv = offset_mv(code);
            if (residual_mv < 0.0)
                residual_mv = -residual_mv;
            if (residual_mv < best_mv)
                best_mv = residual_mv;
        end
        allowed_mv = best_mv + BOUND_MV - STEP_MV / 2.0;
        if (allowed_mv < BOUND_MV)
            allowed_mv = BOUND_MV;

        if (!finished) begin
            fail("search did not finish");
        end else begin
            residual_mv = offset_mv(result);
            if (residual_mv < 0.0)
                residual_mv = -residual_mv;
            if (allowed_mv == BOUND_MV && residual_mv > worst_mv)
                worst_mv = residual_mv;
            if (residual_mv > allowed_mv)
                fail($sformatf("code %0d leaves %0.3f mV", result, residual_mv));
        end
        checked = checked + 1;
        if (failed)
            failures = failures + 1;
    endtask

endmodule

// ---------------------------------------------------------------------------
// Top: clock, ADC strobe and the die sweep
// ---------------------------------------------------------------------------

module trim_sar_tb;

    localparam int ADC_RATIO = 10;
    localparam int FIRST_UV  = -12000;
    localparam int STEP_UV   = 500;
    localparam int DIES      = 49;
    localparam int OUTSIDE   = 13000;
    localparam int IDLE      = 40;
    localparam int WAIT      = 10 * 66 * ADC_RATIO;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic adc_valid = 1'b0;
    int   die_uv = 0;
    int   divider = 0;
    int   index;
    int   waited;
    int   reset_failures = 0;

    always #10 clk = ~clk;

    // one conversion every 200 ns
    always @(negedge clk) begin
        adc_valid <= (divider == 0);
        divider   <= (divider == ADC_RATIO - 1) ? 0 : divider + 1;
    end

    trim_sar_sense #(.RISING(1'b1), .SEED(11)) rising (
        .clk(clk), .rst_n(rst_n), .start(start), .adc_valid(adc_valid), .die_uv(die_uv)
    );

    trim_sar_sense #(.RISING(1'b0), .SEED(23)) falling (
        .clk(clk), .rst_n(rst_n), .start(start), .adc_valid(adc_valid), .die_uv(die_uv)
    );

    initial begin
        repeat (3) @(negedge clk);
        if (rising.trim !== 6'd32 || rising.busy !== 1'b0 || rising.done !== 1'b0 ||
            falling.trim !== 6'd32 || falling.busy !== 1'b0 || falling.done !== 1'b0)
        begin
            $display("FAIL reset: trim %0d and %0d, busy %b%b, done %b%b",
                     rising.trim, falling.trim, rising.busy, falling.busy,
                     rising.done, falling.done);
            reset_failures = 1;
        end
        rst_n = 1'b1;
        repeat (IDLE) @(negedge clk);

        // the sweep, then one die beyond each end of the trim range
        for (index = 0; index < DIES + 2; index = index + 1) begin
            if (index < DIES)
                die_uv = FIRST_UV + index * STEP_UV;
            else
                die_uv = (index == DIES) ? -OUTSIDE : OUTSIDE;
            rising.clear();
            falling.clear();

            // start pulse of one cycle
            @(negedge clk);
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
            @(posedge clk);

            // backstop only, the checkers stop at their own limit
            waited = 0;
            while ((rising.running || falling.running) && waited < WAIT) begin
                @(negedge clk);
                waited = waited + 1;
            end

            // done and trim must hold while the ADC keeps converting
            repeat (IDLE) @(negedge clk);
            rising.judge();
            falling.judge();
        end

        $display("dies = %0d", rising.checked + falling.checked);
        $display("longest_search_cycles = %0d",
                 rising.longest > falling.longest ? rising.longest : falling.longest);
        $display("worst_residual_mv = %0.3f",
                 rising.worst_mv > falling.worst_mv ? rising.worst_mv : falling.worst_mv);
        $display("failures = %0d", rising.failures + falling.failures + reset_failures);
        $finish;
    end

endmodule
