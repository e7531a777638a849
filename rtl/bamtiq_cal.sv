// ----------------------------------------------------------------------------
// bamtiq_cal.sv : rail trim search for the TIQ bank
// ----------------------------------------------------------------------------

module bamtiq_cal #(
    parameter int START_WAIT = 256,  // rail settles at code 16
    parameter int STEP_WAIT  = 160,
    parameter int SAMPLES    = 8,
    parameter int KEEP_COUNT = 4,
    parameter int READY_WAIT = 128
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       vtiq_ok,
    input  logic       t8,
    output logic [4:0] trim,
    output logic       sel_ref,
    output logic       ready,
    output logic       cal_fail
);

    typedef enum logic [3:0] {
        WAIT_RAIL,
        WAIT_START,
        SETTLE,
        COUNT,
        CHECK_SETTLE,
        CHECK_COUNT,
        RECOVER,
        DONE,
        FAILED
    } state_t;

    localparam int COUNTER_BITS = $clog2(START_WAIT + 1);

    state_t                  state;
    logic [COUNTER_BITS-1:0] counter;
    logic [3:0]              ones;
    logic [2:0]              bit_index;
    logic [4:0]              code;
    logic                    upper;
    logic                    lower_one;

    // ------------------------------------------------------------------------
    // Synchronisers
    // ------------------------------------------------------------------------

    logic [1:0] cal_sync;
    logic [1:0] ok_sync;
    logic       cal_last;
    logic       t8_reg;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_sync <= '0;
            ok_sync  <= '0;
            cal_last <= 1'b0;
            t8_reg   <= 1'b0;
        end else begin
            cal_sync <= {cal_sync[0], cal};
            ok_sync  <= {ok_sync[0], vtiq_ok};
            cal_last <= cal_sync[1];
            t8_reg   <= t8;
        end
    end

    wire rail_ok   = ok_sync[1];
    wire cal_start = cal_sync[1] && !cal_last;

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------

    // t8 = 1 means vref lies above T8, so the rail must rise and the bit stays
    wire [3:0] total = ones + {3'd0, t8_reg};
    wire [4:0] kept  = (total >= 4'(KEEP_COUNT)) ? (code | (5'd1 << bit_index)) : code;

    // The trial bit is already set in trim while it settles and is counted,
    // so trim = code | (1 << bit_index) in SETTLE and COUNT.
    // The check counts t8 by the same rule one code below the chosen code c
    // and two above it (at most 31), and passes when t8 reads 1 below and 0
    // above, so the trip lies within the bracket. A stuck t8, a vref
    // outside the trim range or an end code fails it. Counted at c and c + 1,
    // the check read the comparator's noise whenever vref lay near a trip,
    // and failed a good part in the logic bench's trip case at ff_hot.
    wire said_one = (total >= 4'(KEEP_COUNT));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= WAIT_RAIL;
            counter   <= '0;
            ones      <= '0;
            bit_index <= 3'd4;
            code      <= '0;
            trim      <= 5'd16;
            sel_ref   <= 1'b1;
            ready     <= 1'b0;
            upper     <= 1'b0;
            lower_one <= 1'b0;
            cal_fail  <= 1'b0;
        end else if (!rail_ok || cal_start) begin
            state     <= WAIT_RAIL;
            counter   <= '0;
            ones      <= '0;
            bit_index <= 3'd4;
            code      <= '0;
            trim      <= 5'd16;
            sel_ref   <= 1'b1;
            ready     <= 1'b0;
            upper     <= 1'b0;
            lower_one <= 1'b0;
        end else begin
            case (state)
                WAIT_RAIL: begin
                    counter <= '0;
                    state   <= WAIT_START;
                end

                WAIT_START: begin
                    if (counter == COUNTER_BITS'(START_WAIT - 1)) begin
                        counter <= '0;
                        ones    <= '0;
                        state   <= COUNT;
                    end else begin
                        counter <= counter + 1'b1;
                    end
                end

                SETTLE: begin
                    if (counter == COUNTER_BITS'(STEP_WAIT - 1)) begin
                        counter <= '0;
                        ones    <= '0;
                        state   <= COUNT;
                    end else begin
                        counter <= counter + 1'b1;
                    end
                end

                COUNT: begin
                    if (counter == COUNTER_BITS'(SAMPLES - 1)) begin
                        code    <= kept;
                        counter <= '0;
                        if (bit_index == 3'd0) begin
                            upper <= 1'b0;
                            // end codes have no bracket
                            if (kept == 5'd0 || kept == 5'd31) begin
                                trim     <= kept;
                                cal_fail <= 1'b1;
                                state    <= FAILED;
                            end else begin
                                trim  <= kept - 5'd1;
                                state <= CHECK_SETTLE;
                            end
                        end else begin
                            trim      <= kept | (5'd1 << (bit_index - 1'b1));
                            bit_index <= bit_index - 1'b1;
                            state     <= SETTLE;
                        end
                    end else begin
                        ones    <= ones + {3'd0, t8_reg};
                        counter <= counter + 1'b1;
                    end
                end

                CHECK_SETTLE: begin
                    if (counter == COUNTER_BITS'(STEP_WAIT - 1)) begin
                        counter <= '0;
                        ones    <= '0;
                        state   <= CHECK_COUNT;
                    end else begin
                        counter <= counter + 1'b1;
                    end
                end

                CHECK_COUNT: begin
                    if (counter == COUNTER_BITS'(SAMPLES - 1)) begin
                        counter <= '0;
                        if (!upper) begin
                            lower_one <= said_one;
                            trim      <= (code == 5'd30) ? 5'd31 : code + 5'd2;
                            upper     <= 1'b1;
                            state     <= CHECK_SETTLE;
                        end else begin
                            trim <= code;
                            if (lower_one && !said_one) begin
                                sel_ref  <= 1'b0;
                                cal_fail <= 1'b0;
                                state    <= RECOVER;
                            end else begin
                                cal_fail <= 1'b1;
                                state    <= FAILED;
                            end
                        end
                    end else begin
                        ones    <= ones + {3'd0, t8_reg};
                        counter <= counter + 1'b1;
                    end
                end

                RECOVER: begin
                    if (counter == COUNTER_BITS'(READY_WAIT - 1)) begin
                        ready <= 1'b1;
                        state <= DONE;
                    end else begin
                        counter <= counter + 1'b1;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
