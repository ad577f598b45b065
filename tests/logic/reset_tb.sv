`timescale 1ns / 1ps

module reset_tb;

    localparam real HALF_PERIOD = 31.25;
    localparam real DECISION = 20.0;

    // early has en high through reset, as when EN rises with the supply; late gets en after release
    logic        clk = 1'b0;
    logic        rst_n;
    logic        en_early, en_late;
    logic        cmp_early, cmp_late;
    wire  [11:0] out_early, out_late;

    int decisions_early = 0;
    int decisions_late = 0;
    int unknown_outputs = 0;
    int samples = 0;
    logic [11:0] unknown_early, unknown_late;

    bowcap_cal early (
        .clk, .rst_n, .en(en_early), .cmp(cmp_early),
        .code(out_early[11:6]), .half(out_early[5]), .cal_en(out_early[4]), .step(out_early[3]),
        .az(out_early[2]), .strobe(out_early[1]), .done(out_early[0])
    );

    bowcap_cal late (
        .clk, .rst_n, .en(en_late), .cmp(cmp_late),
        .code(out_late[11:6]), .half(out_late[5]), .cal_en(out_late[4]), .step(out_late[3]),
        .az(out_late[2]), .strobe(out_late[1]), .done(out_late[0])
    );

    always #HALF_PERIOD clk = ~clk;

    // cmp is left unknown until the first strobe, like the comparator's output latch after power-up
    always @(posedge out_early[1]) begin
        cmp_early <= #DECISION decisions_early % 2 == 0;
        decisions_early++;
    end

    always @(posedge out_late[1]) begin
        cmp_late <= #DECISION decisions_late % 3 == 0;
        decisions_late++;
    end

    function automatic string output_name(input int index);
        case (index)
            0: return "done";
            1: return "strobe";
            2: return "az";
            3: return "step";
            4: return "cal_en";
            5: return "half";
            default: return $sformatf("code[%0d]", index - 6);
        endcase
    endfunction

    function automatic logic [11:0] unknown_bits(input logic [11:0] value);
        for (int i = 0; i < 12; i++) unknown_bits[i] = value[i] !== 1'b0 && value[i] !== 1'b1;
    endfunction

    task automatic count(input string unit, input logic [11:0] unknown, input string moment);
        for (int i = 0; i < 12; i++)
            if (unknown[i]) begin
                unknown_outputs++;
                $display("unknown %s %s %s", unit, output_name(i), moment);
            end
    endtask

    initial begin
        rst_n = 1'b0;
        en_early = 1'b1;
        en_late = 1'b0;

        // reset before any clock edge, then after four
        #15;
        count("early", unknown_bits(out_early), "in reset before the first clock edge");
        count("late", unknown_bits(out_late), "in reset before the first clock edge");
        samples++;
        repeat (4) @(negedge clk);
        count("early", unknown_bits(out_early), "at the end of reset");
        count("late", unknown_bits(out_late), "at the end of reset");
        samples++;

        // release, then every cycle until both calibrations are held
        rst_n = 1'b1;
        unknown_early = '0;
        unknown_late = '0;
        for (int cycle = 0; cycle < 60; cycle++) begin
            @(negedge clk);
            if (cycle == 2) en_late = 1'b1;
            unknown_early |= unknown_bits(out_early);
            unknown_late |= unknown_bits(out_late);
            samples++;
        end
        count("early", unknown_early, "after release");
        count("late", unknown_late, "after release");

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("samples = %0d", samples);
        $display("done = %0d", int'(out_early[0] === 1'b1) + int'(out_late[0] === 1'b1));
        $display("end");
        $finish;
    end

endmodule
