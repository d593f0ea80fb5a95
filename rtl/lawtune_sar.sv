// Calibration successive approximation of the coarse slice, then of the 6-bit tail-current
// DAC code MSB first. The coarse bit is tried first (coarse = 1, range H: the slices of the
// input pairs on, the higher centre frequency) with the code held at COARSE_CODE; each trial
// settles, then dec = 0 (centre frequency below 20 MHz) in a strict majority of VOTES samples
// keeps the bit, and a tie or a dec = 1 majority clears it. The state machine runs on the
// falling edge of clk, half a cycle clear of the comparator latch, and reaches done after a
// fixed number of cycles whatever dec does.
//
// COARSE_CODE = 20: range L at code 56 still lies above range H at code 20 at ss_hot, tt and
// ff_cold (2.2, 6.8 and 11.5 %, extracted core, sweep bench, with the bias that tracks
// temperature, whose reference is higher in range H), so whichever range the vote picks holds
// 20 MHz; the slow and hot corner's range H is 12 % below 20 MHz there. At ff_hot range L's top
// codes lose their common mode, but range H at code 20 lies above 20 MHz, so the vote picks L
// and its code 15. The vote reads a settled core: the IP's start-up is done before rst_n is
// released (the start-up bench), and the cal bench prints the vote's eight samples beside the
// same setting held and settled.
module lawtune_sar #(
    parameter int SETTLE_FIRST = 36,
    parameter int SETTLE_NEXT  = 16,
    parameter int VOTES        = 8,
    parameter int COARSE_CODE  = 20
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    output logic [5:0] code,
    output logic       coarse,
    output logic       half,
    output logic       cal_en,
    output logic       done
);

    localparam int COUNT_MAX   = (SETTLE_FIRST > SETTLE_NEXT)
                               ? ((SETTLE_FIRST > VOTES) ? SETTLE_FIRST : VOTES)
                               : ((SETTLE_NEXT > VOTES) ? SETTLE_NEXT : VOTES);
    localparam int COUNT_WIDTH = $clog2(COUNT_MAX + 1);
    localparam int ZEROS_WIDTH = $clog2(VOTES + 1);

    localparam logic [COUNT_WIDTH-1:0] SETTLE_FIRST_LOAD = COUNT_WIDTH'(SETTLE_FIRST - 1);
    localparam logic [COUNT_WIDTH-1:0] SETTLE_NEXT_LOAD  = COUNT_WIDTH'(SETTLE_NEXT - 1);
    localparam logic [COUNT_WIDTH-1:0] VOTES_LOAD        = COUNT_WIDTH'(VOTES - 1);
    localparam logic [ZEROS_WIDTH-1:0] MAJORITY          = ZEROS_WIDTH'(VOTES / 2);
    localparam logic [5:0]             COARSE_TRIAL_CODE = 6'(COARSE_CODE);

    if (SETTLE_FIRST < 1 || SETTLE_NEXT < 1 || VOTES < 1) begin : g_bad_parameters
        $error("lawtune_sar: SETTLE_FIRST, SETTLE_NEXT and VOTES must be at least 1");
    end
    if (COARSE_CODE < 0 || COARSE_CODE > 63) begin : g_bad_coarse_code
        $error("lawtune_sar: COARSE_CODE must lie in 0 to 63");
    end

    typedef enum logic [1:0] {
        START,
        SETTLE,
        VOTE,
        FINISHED
    } state_t;

    state_t                 state;
    // one-hot trial bit: bit 6 the coarse bit, bits 5:0 the code bits
    logic [6:0]             trial;
    logic [COUNT_WIDTH-1:0] count;
    logic [ZEROS_WIDTH-1:0] zeros;
    logic [ZEROS_WIDTH-1:0] zeros_next;
    logic                   keep;
    logic [5:0]             code_kept;

    // vote tally including this cycle's sample
    assign zeros_next = zeros + ZEROS_WIDTH'(!dec);
    assign keep       = zeros_next > MAJORITY;
    assign code_kept  = keep ? code : (code & ~trial[5:0]);

    // The reset state is the uncalibrated setting; the first falling edge after release
    // loads the coarse trial and counts as the first settling cycle.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= START;
            trial  <= 7'b1000000;
            code   <= 6'b100000;
            coarse <= 1'b1;
            count  <= SETTLE_FIRST_LOAD;
            zeros  <= '0;
            half   <= 1'b1;
            cal_en <= 1'b0;
            done   <= 1'b0;
        end else begin
            unique case (state)
                START, SETTLE: begin
                    if (state == START) begin
                        // coarse trial: range H, code held
                        code <= COARSE_TRIAL_CODE;
                    end
                    cal_en <= 1'b1;
                    half   <= 1'b0;
                    if (count == '0) begin
                        state <= VOTE;
                        count <= VOTES_LOAD;
                        zeros <= '0;
                    end else begin
                        state <= SETTLE;
                        count <= count - 1'b1;
                    end
                end
                VOTE: begin
                    if (count != '0) begin
                        count <= count - 1'b1;
                        zeros <= zeros_next;
                    end else if (trial[6]) begin
                        // coarse bit decided, first code trial
                        state  <= SETTLE;
                        coarse <= keep;
                        code   <= 6'b100000;
                        trial  <= trial >> 1;
                        count  <= SETTLE_NEXT_LOAD;
                    end else if (trial[0]) begin
                        // last bit decided
                        state  <= FINISHED;
                        code   <= code_kept;
                        cal_en <= 1'b0;
                        half   <= 1'b1;
                        done   <= 1'b1;
                    end else begin
                        // next trial bit
                        state <= SETTLE;
                        code  <= code_kept | (trial[5:0] >> 1);
                        trial <= trial >> 1;
                        count <= SETTLE_NEXT_LOAD;
                    end
                end
                FINISHED: begin
                    cal_en <= 1'b0;
                    half   <= 1'b1;
                    done   <= 1'b1;
                end
                default: state <= FINISHED;
            endcase
        end
    end

endmodule
