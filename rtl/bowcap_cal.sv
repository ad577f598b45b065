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

    typedef struct packed {
        state_t     state;
        phase_t     phase;
        logic [4:0] settle_count;
        logic [2:0] bit_index;
        logic [5:0] code;
        logic       half;
        logic       cal_en;
        logic       step;
        logic       az;
        logic       strobe;
        logic       done;
    } registers_t;

    // reset by rst_n and cleared whenever en is low
    localparam registers_t CLEARED = '{
        state: IDLE, phase: SAMPLE, settle_count: 5'd0, bit_index: 3'd5, code: MIDSCALE,
        half: 1'b0, cal_en: 1'b0, step: 1'b0, az: 1'b0, strobe: 1'b0, done: 1'b0
    };

    registers_t r;

    assign code   = r.code;
    assign half   = r.half;
    assign cal_en = r.cal_en;
    assign step   = r.step;
    assign az     = r.az;
    assign strobe = r.strobe;
    assign done   = r.done;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            r <= CLEARED;
        end else if (!en) begin
            r <= CLEARED;
        end else begin
            case (r.state)
                IDLE: begin
                    r.state        <= SETTLE;
                    r.settle_count <= '0;
                    r.cal_en       <= 1'b1;
                    // auto-zero through the wait, so the floating sample nodes reach VAZ before the first bit
                    r.az           <= 1'b1;
                end

                SETTLE: begin
                    if (r.settle_count == 5'(SETTLE_CYCLES - 1)) begin
                        r.state     <= SEARCH;
                        r.phase     <= SAMPLE;
                        r.bit_index <= 3'd5;
                        r.code      <= MIDSCALE;
                        r.step      <= 1'b1;
                        r.az        <= 1'b1;
                    end else begin
                        r.settle_count <= r.settle_count + 5'd1;
                    end
                end

                SEARCH: begin
                    case (r.phase)
                        SAMPLE: begin
                            r.az    <= 1'b0;
                            r.phase <= HOLD_SAMPLE;
                        end

                        HOLD_SAMPLE: begin
                            r.step  <= 1'b0;
                            r.phase <= RELEASE;
                        end

                        RELEASE: begin
                            r.strobe <= 1'b1;
                            r.phase  <= DECIDE;
                        end

                        DECIDE: begin
                            // cmp low: current too low, keep the trial bit
                            r.strobe            <= 1'b0;
                            r.code[r.bit_index] <= ~cmp;
                            if (r.bit_index == 3'd0) begin
                                r.state  <= HOLD;
                                r.cal_en <= 1'b0;
                                r.half   <= 1'b1;
                                r.done   <= 1'b1;
                            end else begin
                                r.bit_index             <= r.bit_index - 3'd1;
                                r.code[r.bit_index - 1] <= 1'b1;
                                r.step                  <= 1'b1;
                                r.az                    <= 1'b1;
                                r.phase                 <= SAMPLE;
                            end
                        end
                    endcase
                end

                HOLD: ;
            endcase
        end
    end

endmodule
