module bowcap_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       half,
    output logic       cal_en,
    output logic       step,
    output logic       az,
    output logic       strobe,
    output logic       done
);

    localparam int SETTLE_CYCLES = 20;
    localparam logic [5:0] MIDSCALE = 6'b100000;

    typedef enum logic [1:0] {IDLE, SETTLE, SEARCH, HOLD} state_t;
    typedef enum logic [1:0] {SAMPLE, HOLD_SAMPLE, RELEASE, DECIDE} phase_t;

    state_t     state;
    phase_t     phase;
    logic [4:0] settle_count;
    logic [2:0] bit_index;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            phase        <= SAMPLE;
            settle_count <= '0;
            bit_index    <= 3'd5;
            code         <= MIDSCALE;
            half         <= 1'b0;
            cal_en       <= 1'b0;
            step         <= 1'b0;
            az           <= 1'b0;
            strobe       <= 1'b0;
            done         <= 1'b0;
        end else if (!en) begin
            state        <= IDLE;
            phase        <= SAMPLE;
            settle_count <= '0;
            bit_index    <= 3'd5;
            code         <= MIDSCALE;
            half         <= 1'b0;
            cal_en       <= 1'b0;
            step         <= 1'b0;
            az           <= 1'b0;
            strobe       <= 1'b0;
            done         <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state        <= SETTLE;
                    settle_count <= '0;
                    cal_en       <= 1'b1;
                    // auto-zero through the wait, so the floating sample nodes reach VAZ before the first bit
                    az           <= 1'b1;
                end

                SETTLE: begin
                    if (settle_count == 5'(SETTLE_CYCLES - 1)) begin
                        state     <= SEARCH;
                        phase     <= SAMPLE;
                        bit_index <= 3'd5;
                        code      <= MIDSCALE;
                        step      <= 1'b1;
                        az        <= 1'b1;
                    end else begin
                        settle_count <= settle_count + 5'd1;
                    end
                end

                SEARCH: begin
                    case (phase)
                        SAMPLE: begin
                            az    <= 1'b0;
                            phase <= HOLD_SAMPLE;
                        end

                        HOLD_SAMPLE: begin
                            step  <= 1'b0;
                            phase <= RELEASE;
                        end

                        RELEASE: begin
                            strobe <= 1'b1;
                            phase  <= DECIDE;
                        end

                        DECIDE: begin
                            // cmp low: current too low, keep the trial bit
                            strobe          <= 1'b0;
                            code[bit_index] <= ~cmp;
                            if (bit_index == 3'd0) begin
                                state  <= HOLD;
                                cal_en <= 1'b0;
                                half   <= 1'b1;
                                done   <= 1'b1;
                            end else begin
                                bit_index           <= bit_index - 3'd1;
                                code[bit_index - 1] <= 1'b1;
                                step                <= 1'b1;
                                az                  <= 1'b1;
                                phase               <= SAMPLE;
                            end
                        end
                    endcase
                end

                HOLD: ;
            endcase
        end
    end

endmodule
