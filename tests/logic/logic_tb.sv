`timescale 1ns / 1ps

module logic_tb;

    localparam real HALF_PERIOD = 31.25;
    localparam real DECISION = 20.0;
    localparam int ALLOWED = 80;
    localparam logic [5:0] MIDSCALE = 6'b100000;

    localparam int MODEL = 0;
    localparam int STUCK_HIGH = 1;
    localparam int STUCK_LOW = 2;

    localparam int NONE = 0;
    localparam int EN_DROP = 1;
    localparam int RESET = 2;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       en;
    logic       cmp;
    logic [5:0] code;
    logic       half, cal_en, step, az, strobe, done;

    logic [5:0] probe_code;
    logic       probe_half;
    real        probe_gmr;

    // gmr_ratio at every code, with half low as the search compares and high as the code is held
    real searched [64];
    real held [64];

    int  comparator = MODEL;
    real target = 1.0;

    int         edge_number = -1;
    logic [5:0] expected_code = MIDSCALE;
    bit         checking = 0;
    int         mismatches = 0;
    string      first_mismatch = "";

    int cases = 0;
    int failures = 0;
    int edges = 0;
    int out_of_order = 0;

    bowcap_cal dut (
        .clk, .rst_n, .en, .cmp, .code, .half, .cal_en, .step, .az, .strobe, .done
    );

    // swept once at time zero, and the comparator reads the table, to avoid evaluating the model at
    // every change of code
    bowcap_model model (
        .code(probe_code), .half(probe_half), .gmr_ratio(probe_gmr), .gain_db(), .nf_db(), .iip3_dbm()
    );

    always #HALF_PERIOD clk = ~clk;

    // comparator decides at the strobe's rising edge and its output latch holds until the next strobe
    always @(posedge strobe)
        if (comparator == MODEL) cmp <= #DECISION ((half ? held[code] : searched[code]) > target);

    // reference of the edge table
    function automatic logic [5:0] expected_controls(input int n);
        bit search, finished;
        int slot;
        search = n >= 20 && n < 44;
        finished = n >= 44;
        slot = search ? (n - 20) % 4 : 0;
        // half, cal_en, step, az, strobe, done
        return {finished, n >= 0 && !finished, search && slot <= 1,
                (n >= 0 && n <= 20) || (search && slot == 0), search && slot == 3, finished};
    endfunction

    function automatic string control_name(input int index);
        case (index)
            5: return "half";
            4: return "cal_en";
            3: return "step";
            2: return "az";
            1: return "strobe";
            default: return "done";
        endcase
    endfunction

    function automatic string difference(input logic [11:0] seen, input logic [11:0] wanted);
        string text = "";
        if (seen[11:6] !== wanted[11:6])
            text = $sformatf(" code %b (expected %b)", seen[11:6], wanted[11:6]);
        for (int i = 5; i >= 0; i--)
            if (seen[i] !== wanted[i])
                text = {text, $sformatf(" %s %b (expected %b)", control_name(i), seen[i], wanted[i])};
        return text;
    endfunction

    task automatic mismatch(input string text);
        if (mismatches == 0) first_mismatch = text;
        mismatches++;
    endtask

    task automatic compare(input string moment);
        logic [11:0] seen, wanted;
        seen = {code, half, cal_en, step, az, strobe, done};
        wanted = {expected_code, expected_controls(edge_number)};
        edges++;
        if (seen !== wanted) mismatch({moment, ":", difference(seen, wanted)});
    endtask

    always @(posedge clk) begin
        if (!rst_n || !en) begin
            edge_number = -1;
            expected_code = MIDSCALE;
        end else begin
            if (edge_number < 1000) edge_number++;
            if (edge_number == 20) expected_code = MIDSCALE;
            if (edge_number >= 24 && edge_number <= 44 && edge_number % 4 == 0) begin
                int index;
                index = 5 - (edge_number - 24) / 4;
                if (cmp !== 1'b0 && cmp !== 1'b1) mismatch($sformatf("cmp %b at E%0d", cmp, edge_number));
                expected_code[index] = !cmp;
                if (index > 0) expected_code[index - 1] = 1'b1;
            end
        end
    end

    always @(negedge clk)
        if (checking) begin
            if (edge_number < 0) compare("idle");
            else compare($sformatf("after E%0d", edge_number));
        end

    // asynchronous reset: outputs must clear without a clock edge
    always @(negedge rst_n)
        if (checking) begin
            edge_number = -1;
            expected_code = MIDSCALE;
            #1 compare("1 ns into reset");
        end

    // held code nearest the target
    function automatic int best_code(input real level);
        int best = 0;
        for (int c = 1; c < 64; c++)
            if ((held[c] - level) ** 2 < (held[best] - level) ** 2) best = c;
        return best;
    endfunction

    task automatic run_case(input string name, input int mode, input real first_target, input real final_target,
                            input int interrupt = NONE, input int at_edge = 0, input int low_edges = 1);
        int         best, latency;
        logic [5:0] result;
        string      problem = "";

        mismatches = 0;
        first_mismatch = "";
        comparator = mode;
        target = first_target;
        if (mode == STUCK_HIGH) cmp = 1'b1;
        if (mode == STUCK_LOW) cmp = 1'b0;
        best = mode == STUCK_HIGH ? 0 : mode == STUCK_LOW ? 63 : best_code(final_target);

        @(negedge clk) en = 1'b1;

        // interruption after edge at_edge, with low_edges rising edges seeing it
        if (interrupt != NONE) begin
            while (edge_number < at_edge) @(negedge clk);
            target = final_target;
            if (interrupt == EN_DROP) begin
                en = 1'b0;
                repeat (low_edges) @(negedge clk);
                en = 1'b1;
            end else if (low_edges == 0) begin
                #5 rst_n = 1'b0;
                #20 rst_n = 1'b1;
            end else begin
                #5 rst_n = 1'b0;
                repeat (low_edges) @(negedge clk);
                rst_n = 1'b1;
            end
        end

        latency = -1;
        for (int waited = 0; waited < ALLOWED + 20 && latency < 0; waited++) begin
            @(negedge clk);
            if (done === 1'b1) latency = edge_number;
        end
        repeat (4) @(negedge clk);
        result = code;
        en = 1'b0;
        repeat (2) @(negedge clk);

        if (latency < 0)
            problem = $sformatf(", done not risen %0d edges after en", ALLOWED + 20);
        else if (latency > ALLOWED)
            problem = $sformatf(", done rose at E%0d", latency);
        if ($isunknown(result) || (mode == MODEL ? (result > best + 1 || result + 1 < best) : result != best))
            problem = {problem, $sformatf(", held code %0d against best %0d", result, best)};
        if (mismatches > 0)
            problem = {problem, $sformatf(", %0d sequence mismatches, first %s", mismatches, first_mismatch)};
        cases++;
        if (problem != "") begin
            failures++;
            if (mode == MODEL) name = $sformatf("%s (target %.4f)", name, final_target);
            $display("fail %s%s", name, problem.substr(1, problem.len() - 1));
        end
    endtask

    initial begin
        rst_n = 1'b0;
        en = 1'b0;

        // model table, after it has read its parameters
        #1;
        for (int c = 0; c < 64; c++) begin
            probe_code = c;
            probe_half = 1'b0;
            #1 searched[c] = probe_gmr;
            probe_half = 1'b1;
            #1 held[c] = probe_gmr;
            if (!(searched[c] > 0.0 && held[c] > 0.0 && searched[c] < 1.0e3 && held[c] < 1.0e3))
                $fatal(1, "model gmr_ratio unusable at code %0d: %f, %f", c, searched[c], held[c]);
        end
        for (int c = 0; c < 64; c++)
            if (!(searched[c] < held[c] && (c == 63 || held[c] < searched[c + 1]))) begin
                out_of_order++;
                $display("note model gmr_ratio out of order at code %0d", c);
            end

        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        checking = 1;
        @(negedge clk);

        // targets across the code range
        for (int c = 0; c < 64; c++)
            run_case($sformatf("code %0d held value", c), MODEL, held[c], held[c]);
        for (int c = 1; c < 64; c++)
            run_case($sformatf("code %0d threshold", c), MODEL, searched[c], searched[c]);
        run_case("below code 0", MODEL, searched[0] - 0.05, searched[0] - 0.05);
        run_case("above code 63", MODEL, held[63] + 0.05, held[63] + 0.05);

        // comparator offsets around the design target
        run_case("offset -3%", MODEL, 0.97, 0.97);
        run_case("offset -1%", MODEL, 0.99, 0.99);
        run_case("offset 0", MODEL, 1.0, 1.0);
        run_case("offset +1%", MODEL, 1.01, 1.01);
        run_case("offset +3%", MODEL, 1.03, 1.03);

        // en falling and rising again
        run_case("en low 1 edge in the wait", MODEL, held[12], held[49], EN_DROP, 5, 1);
        run_case("en low 1 edge in the B5 trial", MODEL, held[49], held[12], EN_DROP, 20, 1);
        run_case("en low 2 edges at the B5 decision", MODEL, held[12], held[49], EN_DROP, 23, 2);
        run_case("en low 1 edge after the B4 decision", MODEL, held[49], held[12], EN_DROP, 28, 1);
        run_case("en low 3 edges in the B1 trial", MODEL, held[12], held[49], EN_DROP, 36, 3);
        run_case("en low 1 edge at the B0 decision", MODEL, held[49], held[12], EN_DROP, 43, 1);
        run_case("en low 1 edge while held", MODEL, held[12], held[49], EN_DROP, 60, 1);

        // rst_n asserted and released
        run_case("reset 0 edges in the wait", MODEL, held[12], held[49], RESET, 2, 0);
        run_case("reset 1 edge in the B5 trial", MODEL, held[49], held[12], RESET, 21, 1);
        run_case("reset 0 edges in the B4 trial", MODEL, held[12], held[49], RESET, 26, 0);
        run_case("reset 2 edges in the B2 trial", MODEL, held[49], held[12], RESET, 33, 2);
        run_case("reset 0 edges at the B0 strobe", MODEL, held[12], held[49], RESET, 43, 0);
        run_case("reset 1 edge while held", MODEL, held[49], held[12], RESET, 60, 1);

        // comparator output stuck
        run_case("cmp stuck high", STUCK_HIGH, 1.0, 1.0);
        run_case("cmp stuck low", STUCK_LOW, 1.0, 1.0);

        $display("cases = %0d", cases);
        $display("edges = %0d", edges);
        $display("failures = %0d", failures);
        $display("model_out_of_order = %0d", out_of_order);
        $display("end");
        $finish;
    end

endmodule
