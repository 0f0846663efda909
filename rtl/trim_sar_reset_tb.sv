// ---------------------------------------------------------------------------
// trim_sar_reset_tb.sv  Icarus reset test of the trim controller
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_sar_reset_tb;

    logic       clk;
    logic       rst_n;
    logic       start;
    logic       adc_valid;
    logic [9:0] adc_code;
    wire  [5:0] trim;
    wire        busy;
    wire        done;

    int unknown = 0;
    int checks  = 0;

    trim_sar dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .adc_valid (adc_valid),
        .adc_code  (adc_code),
        .trim      (trim),
        .busy      (busy),
        .done      (done)
    );

    // count output bits that are X or Z
    task automatic sample(input string label);
        int count;
        count = 0;
        foreach (trim[bit_index])
            if ($isunknown(trim[bit_index]))
                count = count + 1;
        if ($isunknown(busy))
            count = count + 1;
        if ($isunknown(done))
            count = count + 1;
        if (count != 0)
            $display("unknown at %0d ns (%s): trim %b busy %b done %b",
                     $time, label, trim, busy, done);
        unknown = unknown + count;
        checks  = checks + 1;
    endtask

    initial begin

        // power-up, every input undriven
        clk       = 1'bz;
        rst_n     = 1'bx;
        start     = 1'bz;
        adc_valid = 1'bz;
        adc_code  = 'z;
        #50;

        // reset asserted with the clock stopped
        rst_n = 1'b0;
        #5   sample("5 ns after reset, no clock");
        #95  sample("100 ns after reset, no clock");

        // reset held while an unknown clock and unknown inputs run
        start     = 1'bx;
        adc_valid = 1'bx;
        adc_code  = 'x;
        repeat (10) begin
            #10 clk = 1'b0;
            #10 clk = 1'b1;
        end
        sample("300 ns after reset, clock running");
        #10 clk = 1'b0;

        // release at a falling edge with defined inputs
        start     = 1'b0;
        adc_valid = 1'b0;
        adc_code  = 10'd512;
        #5  rst_n = 1'b1;
        #1  sample("at release");
        repeat (5) begin
            #4  clk = 1'b1;
            #10 clk = 1'b0;
            #6;
        end
        sample("5 cycles after release");

        // a start pulse must reach busy
        start = 1'b1;
        #4  clk = 1'b1;
        #10 clk = 1'b0;
        start = 1'b0;
        #6;
        sample("1 cycle after start");
        repeat (20) begin
            #4  clk = 1'b1;
            #10 clk = 1'b0;
            #6;
        end
        sample("21 cycles after start");

        $display("reset_checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
