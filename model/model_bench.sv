module model_bench;
    logic [5:0] code;
    logic       half;
    real        gmr_ratio, gain_db, nf_db, iip3_dbm;
    int         setting;

    bowcap_model model (.code(code), .half(half), .gmr_ratio(gmr_ratio), .gain_db(gain_db),
                        .nf_db(nf_db), .iip3_dbm(iip3_dbm));

    initial begin
        if (!$value$plusargs("code=%d", setting) || setting < 0 || setting > 63)
            $fatal(1, "model bench: no +code=N from 0 to 63");
        code = setting[5:0];
        if (!$value$plusargs("half=%d", setting)) setting = 0;
        half = setting[0];
        #1;
        $display("gain_db = %.6g", gain_db);
        $display("nf_db = %.6g", nf_db);
        $display("iip3_dbm = %.6g", iip3_dbm);
        $display("gmr_ratio = %.6g", gmr_ratio);
        $finish;
    end
endmodule
