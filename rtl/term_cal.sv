// TERM_CAL trims the gate and drain terminations once after reset.
// After WAIT_CYCLES cycles for VGB it runs a 6-bit SAR search on each replica twice, direct and with the
// comparator inputs swapped and the answer inverted, and loads the rounded mean so that the offset cancels.
// Each bit takes two cycles, one to settle the DAC and one for the comparator to decide.
// FAIL is low until DONE rises, and rises with it when both searches of a pair ended on the same rail
// or further apart than an offset can part them.

module term_cal #(
    parameter int WAIT_CYCLES = 128
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] code_g,
    output logic [5:0] code_d,
    output logic       sel,
    output logic       swap,
    output logic       cmp_en,
    output logic       done,
    output logic       fail
);

    localparam int COUNT_WIDTH = $clog2(WAIT_CYCLES + 1) > 4 ? $clog2(WAIT_CYCLES + 1) : 4;
    localparam logic [COUNT_WIDTH-1:0] WAIT_LAST = COUNT_WIDTH'(WAIT_CYCLES);
    localparam logic [COUNT_WIDTH-1:0] SEARCH_LAST = COUNT_WIDTH'(11);
    localparam logic [5:0] FIRST_TRIAL = 6'b100000;
    localparam logic [5:0] TOP_CODE = 6'd63;

    // A stuck comparator parts a pair by 63 codes, and 3 mV of offset parts a good one by 38 at most on
    // the search bench's replica curves at any target (47 on the earlier NMOS gate termination's), so we
    // flag a pair more than 55 apart.
    localparam logic [5:0] SPREAD_LIMIT = 6'd55;

    typedef enum logic [1:0] {
        WAIT,
        SEARCH,
        FINISHED
    } state_t;

    state_t                 state;
    logic [COUNT_WIDTH-1:0] count;
    logic [5:0]             first_code;

    // Bit decision
    logic [2:0] bit_index;
    logic       keep;
    logic [5:0] trial;
    logic [5:0] decided;
    logic [5:0] mean;

    assign bit_index = 3'd5 - count[3:1];
    assign keep      = cmp ^ swap;
    assign trial     = sel ? code_d : code_g;

    always_comb begin
        decided = trial;
        if (!keep) decided[bit_index] = 1'b0;
        if (bit_index != 3'd0) decided[bit_index-3'd1] = 1'b1;
    end

    assign mean = 6'((7'(first_code) + 7'(decided) + 7'd1) >> 1);

    // Pair verdict
    logic [5:0] spread;
    logic       same_rail;
    logic       pair_failed;
    logic       gate_failed;

    assign spread      = first_code > decided ? first_code - decided : decided - first_code;
    assign same_rail   = first_code == decided && (decided == 6'd0 || decided == TOP_CODE);
    assign pair_failed = same_rail || spread > SPREAD_LIMIT;

    // Reset is released without a synchronizer, since at the first edge after release
    // only bit 0 of the wait count can change.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= WAIT;
            count       <= '0;
            first_code  <= '0;
            gate_failed <= 1'b0;
            code_g      <= 6'd0;
            code_d      <= TOP_CODE;
            sel         <= 1'b0;
            swap        <= 1'b0;
            cmp_en      <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
        end else begin
            case (state)
                WAIT: begin
                    if (count == WAIT_LAST) begin
                        state  <= SEARCH;
                        count  <= '0;
                        code_g <= FIRST_TRIAL;
                        cmp_en <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                SEARCH: begin
                    if (!count[0]) begin
                        count <= count + 1'b1;
                    end else if (count != SEARCH_LAST) begin
                        count <= count + 1'b1;
                        if (sel) code_d <= decided;
                        else code_g <= decided;
                    end else begin
                        count <= '0;
                        case ({sel, swap})
                            2'b00: begin
                                first_code <= decided;
                                swap       <= 1'b1;
                                code_g     <= FIRST_TRIAL;
                            end
                            2'b01: begin
                                code_g      <= mean;
                                gate_failed <= pair_failed;
                                sel         <= 1'b1;
                                swap        <= 1'b0;
                                code_d      <= FIRST_TRIAL;
                            end
                            2'b10: begin
                                first_code <= decided;
                                swap       <= 1'b1;
                                code_d     <= FIRST_TRIAL;
                            end
                            default: begin
                                code_d <= mean;
                                state  <= FINISHED;
                                cmp_en <= 1'b0;
                                done   <= 1'b1;
                                fail   <= gate_failed || pair_failed;
                            end
                        endcase
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
