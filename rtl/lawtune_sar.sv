// Calibration successive approximation of the 6-bit tail-current DAC code, MSB first.
// For each bit we set the trial bit, let the filter settle, then count the comparator
// output over VOTES consecutive cycles; dec = 0 (centre frequency below 20 MHz) in a
// strict majority keeps the bit, a tie or a dec = 1 majority clears it. The state
// machine runs on the falling edge of clk, half a cycle clear of the comparator latch,
// and reaches done after a fixed number of cycles whatever dec does.
module lawtune_sar #(
    parameter int SETTLE_FIRST = 36,
    parameter int SETTLE_NEXT  = 16,
    parameter int VOTES        = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    output logic [5:0] code,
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

    if (SETTLE_FIRST < 1 || SETTLE_NEXT < 1 || VOTES < 1) begin : g_bad_parameters
        $error("lawtune_sar: SETTLE_FIRST, SETTLE_NEXT and VOTES must be at least 1");
    end

    typedef enum logic [1:0] {
        SETTLE,
        VOTE,
        FINISHED
    } state_t;

    state_t                 state;
    logic [5:0]             trial;
    logic [COUNT_WIDTH-1:0] count;
    logic [ZEROS_WIDTH-1:0] zeros;
    logic [ZEROS_WIDTH-1:0] zeros_next;
    logic                   keep;
    logic [5:0]             code_kept;

    // vote tally including this cycle's sample
    assign zeros_next = zeros + ZEROS_WIDTH'(!dec);
    assign keep       = zeros_next > MAJORITY;
    assign code_kept  = keep ? code : (code & ~trial);

    // The reset state is the first trial: MSB set, settling from release.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= SETTLE;
            trial  <= 6'b100000;
            code   <= 6'b100000;
            count  <= SETTLE_FIRST_LOAD;
            zeros  <= '0;
            half   <= 1'b1;
            cal_en <= 1'b0;
            done   <= 1'b0;
        end else begin
            unique case (state)
                SETTLE: begin
                    cal_en <= 1'b1;
                    half   <= 1'b0;
                    if (count == '0) begin
                        state <= VOTE;
                        count <= VOTES_LOAD;
                        zeros <= '0;
                    end else begin
                        count <= count - 1'b1;
                    end
                end
                VOTE: begin
                    if (count != '0) begin
                        count <= count - 1'b1;
                        zeros <= zeros_next;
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
                        code  <= code_kept | (trial >> 1);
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
