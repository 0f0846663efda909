// ---------------------------------------------------------------------------
// trim_sar.sv  successive-approximation offset trim controller
// ---------------------------------------------------------------------------

module trim_sar #(
    parameter int AVERAGE = 64,   // ADC conversions summed for each decision
    parameter int SETTLE  = 2,    // conversions discarded after each trim change
    parameter bit RISING  = 1'b1  // 1 when the output offset grows with the code
) (
    input  logic       clk,
    input  logic       rst_n,      // asynchronous, active low
    input  logic       start,      // one-cycle pulse starts a search
    input  logic       adc_valid,  // one-cycle pulse per ADC conversion
    input  logic [9:0] adc_code,   // 512 is zero differential output
    output logic [5:0] trim,       // code on the trim pins
    output logic       busy,
    output logic       done        // high from the end of a search until the next start
);

    localparam int COUNT_WIDTH = $clog2(SETTLE + AVERAGE + 1);
    localparam int SUM_WIDTH   = 10 + $clog2(AVERAGE);
    localparam int LAST        = SETTLE + AVERAGE - 1;

    typedef enum logic [1:0] {
        TRIAL,    // one bit of the approximation
        LOWER,    // final code
        UPPER     // final code + 1
    } phase_t;

    typedef enum logic [1:0] {
        IDLE,
        MEASURE,
        DECIDE
    } state_t;

    state_t                       state;
    phase_t                       phase;
    logic [5:0]                   code;
    logic [5:0]                   mask;
    logic [COUNT_WIDTH-1:0]       count;
    logic signed [SUM_WIDTH-1:0]  sum;
    logic [SUM_WIDTH-1:0]         lower_magnitude;

    // ---------------------------------------------------------------------
    // Decision terms
    // ---------------------------------------------------------------------

    // Inverting the MSB turns the offset-binary code into adc_code - 512.
    logic signed [9:0]            sample;
    logic                         below;
    logic [5:0]                   kept;
    logic [SUM_WIDTH-1:0]         magnitude;

    assign sample    = {~adc_code[9], adc_code[8:0]};
    assign below     = sum[SUM_WIDTH-1];
    assign kept      = (below == RISING) ? trim : code;
    assign magnitude = below ? SUM_WIDTH'(-sum) : SUM_WIDTH'(sum);

    // ---------------------------------------------------------------------
    // Sequencer
    // ---------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            phase           <= TRIAL;
            code            <= '0;
            mask            <= 6'b100000;
            count           <= '0;
            sum             <= '0;
            lower_magnitude <= '0;
            trim            <= 6'd32;
            busy            <= 1'b0;
            done            <= 1'b0;
        end else begin
            case (state)

                // wait for start
                IDLE: begin
                    if (start) begin
                        state <= MEASURE;
                        phase <= TRIAL;
                        code  <= '0;
                        mask  <= 6'b100000;
                        count <= '0;
                        sum   <= '0;
                        trim  <= 6'd32;
                        busy  <= 1'b1;
                        done  <= 1'b0;
                    end
                end

                // discard, then sum
                MEASURE: begin
                    if (adc_valid) begin
                        if (count >= COUNT_WIDTH'(SETTLE))
                            sum <= sum + SUM_WIDTH'(sample);
                        if (count == COUNT_WIDTH'(LAST))
                            state <= DECIDE;
                        else
                            count <= count + 1'b1;
                    end
                end

                // act on the finished sum
                DECIDE: begin
                    state <= MEASURE;
                    count <= '0;
                    sum   <= '0;
                    case (phase)
                        TRIAL: begin
                            if (mask[0]) begin
                                code  <= kept;
                                trim  <= kept;
                                phase <= LOWER;
                            end else begin
                                code  <= kept;
                                trim  <= kept | (mask >> 1);
                                mask  <= mask >> 1;
                            end
                        end
                        LOWER: begin
                            lower_magnitude <= magnitude;
                            if (code == 6'd63) begin
                                state <= IDLE;
                                busy  <= 1'b0;
                                done  <= 1'b1;
                            end else begin
                                trim  <= code + 1'b1;
                                phase <= UPPER;
                            end
                        end
                        default: begin
                            // the lower code wins a tie
                            if (magnitude >= lower_magnitude)
                                trim <= code;
                            state <= IDLE;
                            busy  <= 1'b0;
                            done  <= 1'b1;
                        end
                    endcase
                end

                default: state <= IDLE;

            endcase
        end
    end

endmodule
