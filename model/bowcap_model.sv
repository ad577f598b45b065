module bowcap_model (
    input  logic [5:0] code,
    input  logic       half,
    output real        gmr_ratio,
    output real        gain_db,
    output real        nf_db,
    output real        iip3_dbm
);

    localparam real FREQUENCY = 2.44e9;
    localparam real OMEGA = 6.283185307179586 * FREQUENCY;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real SOURCE_TEMPERATURE = 290.0;
    localparam real SOURCE_OHMS = 50.0;
    localparam real IDEAL_SOURCE = 1.0e6;
    localparam int  CODES = 5;

    // nodes; ground is -1
    localparam int GND = -1;
    localparam int RFIN = 0, G1 = 1, D1 = 2, G2 = 3, S2 = 4, TANK = 5, MIX = 6, VCAS = 7, VDD = 8, IF = 9;
    localparam int NODES = 10;

    localparam int MOST = 512;

    string keys [0:MOST-1];
    real   values [0:MOST-1];
    int    count;
    logic  loaded = 1'b0;

    // nodal admittance matrix and solution, real and imaginary parts, row-major
    real yr [0:NODES*NODES-1];
    real yi [0:NODES*NODES-1];
    real vr [0:NODES-1];
    real vi [0:NODES-1];

    function automatic real constant(input string name);
        for (int i = 0; i < count; i++)
            if (keys[i] == name) return values[i];
        $fatal(1, "model parameter %s missing", name);
        return 0.0;
    endfunction

    function automatic int table_code(input int index);
        case (index)
            0: return 0;
            1: return 16;
            2: return 32;
            3: return 48;
            default: return 63;
        endcase
    endfunction

    // tables hold one value a code; HALF adds half a unit, and 63.5 extends the last segment
    function automatic real lookup(input string name, input real at);
        int segment;
        real low, high, fraction;
        segment = 0;
        while (segment < CODES - 2 && at > table_code(segment + 1)) segment++;
        low = constant($sformatf("%s_%02d", name, table_code(segment)));
        high = constant($sformatf("%s_%02d", name, table_code(segment + 1)));
        fraction = (at - table_code(segment)) / (table_code(segment + 1) - table_code(segment));
        return low + fraction * (high - low);
    endfunction

    task automatic load_parameters;
        string path, line, key;
        int fd;
        real value;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: cannot open %s", path);
        count = 0;
        while ($fgets(line, fd) != 0) begin
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;
            if ($sscanf(line, "%s %f", key, value) != 2) $fatal(1, "model: unread line %s", line);
            if (count == MOST) $fatal(1, "model: more than %0d parameters in %s", MOST, path);
            keys[count] = key;
            values[count] = value;
            count++;
        end
        $fclose(fd);
        loaded = 1'b1;
    endtask

    // stamps

    task automatic clear;
        for (int i = 0; i < NODES * NODES; i++) begin
            yr[i] = 0.0;
            yi[i] = 0.0;
        end
    endtask

    task automatic entry(input int row, input int column, input real re, input real im);
        if (row != GND && column != GND) begin
            yr[row * NODES + column] += re;
            yi[row * NODES + column] += im;
        end
    endtask

    // admittance g + j susceptance between nodes a and b
    task automatic admittance(input int a, input int b, input real g, input real susceptance);
        entry(a, a, g, susceptance);
        entry(b, b, g, susceptance);
        entry(a, b, -g, -susceptance);
        entry(b, a, -g, -susceptance);
    endtask

    // conductance g and capacitance c between nodes a and b
    task automatic branch(input int a, input int b, input real g, input real c);
        admittance(a, b, g, OMEGA * c);
    endtask

    // tank inductor: series L and R
    function automatic real tank_conductance();
        return constant("tank_r") / (constant("tank_r") ** 2 + (OMEGA * constant("tank_l")) ** 2);
    endfunction

    function automatic real tank_susceptance();
        return -OMEGA * constant("tank_l") / (constant("tank_r") ** 2 + (OMEGA * constant("tank_l")) ** 2);
    endfunction

    // current gm v(control) drawn out of node out
    task automatic transconductance(input int out, input int control, input real gm);
        entry(out, control, gm, 0.0);
    endtask

    // y v = e(node) by Gaussian elimination with partial pivoting; transpose gives row node of y^-1
    task automatic nodal_solve(input int node, input logic transpose);
        real ar [0:NODES*NODES-1];
        real ai [0:NODES*NODES-1];
        real br [0:NODES-1];
        real bi [0:NODES-1];
        int pivot;
        real size, best, pr, pi, fr, fi, den, tr, ti;
        for (int r = 0; r < NODES; r++) begin
            for (int c = 0; c < NODES; c++) begin
                ar[r * NODES + c] = transpose ? yr[c * NODES + r] : yr[r * NODES + c];
                ai[r * NODES + c] = transpose ? yi[c * NODES + r] : yi[r * NODES + c];
            end
            br[r] = (r == node) ? 1.0 : 0.0;
            bi[r] = 0.0;
        end
        for (int k = 0; k < NODES; k++) begin
            pivot = k;
            best = 0.0;
            for (int r = k; r < NODES; r++) begin
                size = ar[r * NODES + k] ** 2 + ai[r * NODES + k] ** 2;
                if (size > best) begin
                    best = size;
                    pivot = r;
                end
            end
            if (best == 0.0) $fatal(1, "model: singular nodal matrix");
            if (pivot != k) begin
                for (int c = 0; c < NODES; c++) begin
                    tr = ar[k * NODES + c]; ar[k * NODES + c] = ar[pivot * NODES + c]; ar[pivot * NODES + c] = tr;
                    ti = ai[k * NODES + c]; ai[k * NODES + c] = ai[pivot * NODES + c]; ai[pivot * NODES + c] = ti;
                end
                tr = br[k]; br[k] = br[pivot]; br[pivot] = tr;
                ti = bi[k]; bi[k] = bi[pivot]; bi[pivot] = ti;
            end
            pr = ar[k * NODES + k];
            pi = ai[k * NODES + k];
            den = pr * pr + pi * pi;
            for (int r = k + 1; r < NODES; r++) begin
                fr = (ar[r * NODES + k] * pr + ai[r * NODES + k] * pi) / den;
                fi = (ai[r * NODES + k] * pr - ar[r * NODES + k] * pi) / den;
                for (int c = k; c < NODES; c++) begin
                    ar[r * NODES + c] -= fr * ar[k * NODES + c] - fi * ai[k * NODES + c];
                    ai[r * NODES + c] -= fr * ai[k * NODES + c] + fi * ar[k * NODES + c];
                end
                br[r] -= fr * br[k] - fi * bi[k];
                bi[r] -= fr * bi[k] + fi * br[k];
            end
        end
        for (int r = NODES - 1; r >= 0; r--) begin
            tr = br[r];
            ti = bi[r];
            for (int c = r + 1; c < NODES; c++) begin
                tr -= ar[r * NODES + c] * vr[c] - ai[r * NODES + c] * vi[c];
                ti -= ar[r * NODES + c] * vi[c] + ai[r * NODES + c] * vr[c];
            end
            pr = ar[r * NODES + r];
            pi = ai[r * NODES + r];
            den = pr * pr + pi * pi;
            vr[r] = (tr * pr + ti * pi) / den;
            vi[r] = (ti * pr - tr * pi) / den;
        end
    endtask

    // small-signal circuit at code + half/2, driven from a source of conductance gs

    task automatic build(input real at, input real gs);
        clear();

        // source and input network
        branch(RFIN, GND, gs, 0.0);
        branch(RFIN, G1, 0.0, constant("cin"));

        // stage 1: M1 with Cf and Rb from D1 to G1, CL and the PMOS load on D1
        branch(G1, GND, 0.0, lookup("cgs1", at));
        branch(G1, D1, 1.0 / constant("rb"), constant("cf") + lookup("cgd1", at));
        transconductance(D1, G1, lookup("gm1", at));
        branch(D1, GND, lookup("gds1", at), constant("cl") + lookup("cdb1", at));
        branch(D1, VDD, lookup("gload", at), lookup("cload", at));

        // stage 2: Cc2 and Rg2 to M2, M3 in common gate
        branch(D1, G2, 0.0, constant("cc2"));
        branch(G2, GND, 1.0 / constant("rg2"), lookup("cgs2", at));
        branch(G2, S2, 0.0, lookup("cgd2", at));
        transconductance(S2, G2, lookup("gm2", at));
        branch(S2, GND, lookup("gds2", at), lookup("cdb2", at) + lookup("cs3", at));

        // M3 in common gate, its gate held by Ccas alone at 2.44 GHz
        transconductance(TANK, VCAS, lookup("gm3", at));
        transconductance(TANK, S2, -lookup("gm3", at) - lookup("gmb3", at));
        transconductance(S2, VCAS, -lookup("gm3", at));
        transconductance(S2, S2, lookup("gm3", at) + lookup("gmb3", at));
        branch(S2, TANK, lookup("gds3", at), 0.0);
        branch(VCAS, S2, 0.0, lookup("cgs3", at));
        branch(VCAS, TANK, 0.0, lookup("cgd3", at));
        branch(VCAS, GND, 0.0, lookup("cgb3", at) + constant("ccas"));

        // tank: series L and R and C2 to VDD, the drain of M3
        admittance(TANK, VDD, tank_conductance(), tank_susceptance());
        branch(TANK, VDD, 0.0, constant("c2"));
        branch(TANK, GND, 0.0, lookup("cd3", at));

        // supply: package and decoupling
        branch(VDD, GND, constant("supply_g"), constant("supply_c"));

        // Cc into the mixer node; I and Q switches with their IF loads folded into one of twice the size
        branch(TANK, MIX, 0.0, constant("cc"));
        branch(MIX, IF, 2.0 * constant("gsw"), 0.0);
        branch(MIX, GND, 0.0, 2.0 * constant("csw_mix"));
        branch(IF, GND, 2.0 / constant("rif"), 2.0 * (constant("cif") + constant("csw_if")));

        // extracted wiring
        wiring(RFIN, "rfin");
        wiring(G1, "g1");
        wiring(D1, "d1");
        wiring(G2, "g2");
        wiring(S2, "s2");
        wiring(TANK, "tank");
        wiring(MIX, "mix");
        wiring(VCAS, "vcas");
        wiring(VDD, "vdd");
    endtask

    // wiring capacitance of node a to ground and to every later node
    task automatic wiring(input int a, input string name);
        string names [0:8];
        names = '{"rfin", "g1", "d1", "g2", "s2", "tank", "mix", "vcas", "vdd"};
        branch(a, GND, 0.0, constant($sformatf("cw_%s", name)));
        for (int b = a + 1; b < 9; b++)
            branch(a, b, 0.0, constant($sformatf("cw_%s_%s", name, names[b])));
    endtask

    // figures

    real hr [0:NODES-1];
    real hi [0:NODES-1];
    real zr [0:NODES-1];
    real zi [0:NODES-1];

    function automatic real magnitude2(input real re, input real im);
        return re * re + im * im;
    endfunction

    // noise current psd between a and b, at the output
    function automatic real at_output(input int a, input int b, input real psd);
        real re, im;
        re = zr[a] - ((b == GND) ? 0.0 : zr[b]);
        im = zi[a] - ((b == GND) ? 0.0 : zi[b]);
        return magnitude2(re, im) * psd;
    endfunction

    // (3/4) a3 |h|^2 h of the controlling voltage, then through the transimpedance of the driven node
    task automatic intermodulation(input int a, input int b, input real a3, input int cp, input int cn,
                                   inout real sum_re, inout real sum_im);
        real h_re, h_im, h2, c_re, c_im, t_re, t_im;
        h_re = hr[cp] - ((cn == GND) ? 0.0 : hr[cn]);
        h_im = hi[cp] - ((cn == GND) ? 0.0 : hi[cn]);
        h2 = magnitude2(h_re, h_im);
        c_re = 0.75 * a3 * h2 * h_re;
        c_im = 0.75 * a3 * h2 * h_im;
        t_re = zr[a] - ((b == GND) ? 0.0 : zr[b]);
        t_im = zi[a] - ((b == GND) ? 0.0 : zi[b]);
        sum_re -= c_re * t_re - c_im * t_im;
        sum_im -= c_re * t_im + c_im * t_re;
    endtask

    task automatic evaluate;
        real at, temperature, kt4, source, total, sum_re, sum_im, amplitude2, gain_mag2;
        at = code + (half ? 0.5 : 0.0);
        temperature = constant("temperature");
        kt4 = 4.0 * BOLTZMANN * temperature;
        gmr_ratio = lookup("gmr", at);

        // gain: ideal drive, V(MIX) over V(RFIN)
        build(at, IDEAL_SOURCE);
        nodal_solve(RFIN, 1'b0);
        gain_mag2 = magnitude2(vr[MIX], vi[MIX]) / magnitude2(vr[RFIN], vi[RFIN]);
        gain_db = 10.0 * $log10(gain_mag2);

        // 50 ohm source: fundamental transfer from the source voltage, and transimpedances to MIX
        build(at, 1.0 / SOURCE_OHMS);
        nodal_solve(RFIN, 1'b0);
        for (int n = 0; n < NODES; n++) begin
            hr[n] = vr[n] / SOURCE_OHMS;
            hi[n] = vi[n] / SOURCE_OHMS;
        end
        nodal_solve(MIX, 1'b1);
        for (int n = 0; n < NODES; n++) begin
            zr[n] = vr[n];
            zi[n] = vi[n];
        end

        // noise: source at 290 K, the rest at the corner's temperature
        source = at_output(RFIN, GND, 4.0 * BOLTZMANN * SOURCE_TEMPERATURE / SOURCE_OHMS);
        total = source;
        total += at_output(D1, GND, kt4 * lookup("gamma1", at) * lookup("gm1", at));
        total += at_output(D1, VDD, kt4 * lookup("nload", at));
        total += at_output(D1, G1, kt4 / constant("rb"));
        total += at_output(G2, GND, kt4 / constant("rg2"));
        total += at_output(S2, GND, kt4 * lookup("gamma2", at) * lookup("gm2", at));
        total += at_output(TANK, VDD, kt4 * tank_conductance());
        total += at_output(MIX, IF, kt4 * 2.0 * constant("gsw"));
        total += at_output(IF, GND, kt4 * 2.0 / constant("rif"));
        nf_db = 10.0 * $log10(total / source);

        // third order: M1 and M2 on their gates, M2 and M3 on their drains, the switches across themselves
        sum_re = 0.0;
        sum_im = 0.0;
        intermodulation(D1, GND, lookup("a3_m1", at), G1, GND, sum_re, sum_im);
        intermodulation(S2, GND, lookup("a3_m2", at), G2, GND, sum_re, sum_im);
        intermodulation(S2, GND, lookup("a3_m2d", at), S2, GND, sum_re, sum_im);
        intermodulation(TANK, S2, lookup("a3_m3", at), TANK, S2, sum_re, sum_im);
        intermodulation(MIX, IF, 2.0 * constant("asw3"), MIX, IF, sum_re, sum_im);
        amplitude2 = $sqrt(magnitude2(hr[MIX], hi[MIX]) / magnitude2(sum_re, sum_im));
        iip3_dbm = 10.0 * $log10(amplitude2 / (8.0 * SOURCE_OHMS) / 1.0e-3);
    endtask

    initial load_parameters();

    always @(code, half, loaded)
        if (loaded) evaluate();

endmodule
