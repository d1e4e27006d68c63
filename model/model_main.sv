`timescale 1ps / 1ps

// Runs the model over the points of +sweep=FILE, one per line:
// offset_hz blocker_dbm blocker_offset_hz pre_en
// and prints one csv line of figures for each.
module model_main;

    logic pre_en = 1'b1;
    real offset_hz = 10e6;
    real blocker_dbm = -300.0;
    real blocker_offset_hz = 80e6;
    real gain_db, comp_db, s11_db, rfin_db, iip3_dbm;

    dabris_model model (
        .lnta_en           (1'b1),
        .pre_en            (pre_en),
        .lo_en             (1'b1),
        .test              (1'b0),
        .offset_hz         (offset_hz),
        .blocker_dbm       (blocker_dbm),
        .blocker_offset_hz (blocker_offset_hz),
        .gain_db           (gain_db),
        .comp_db           (comp_db),
        .s11_db            (s11_db),
        .rfin_db           (rfin_db),
        .iip3_dbm          (iip3_dbm)
    );

    string sweep_path;
    integer fd, count, points, enable;

    initial begin
        if (!$value$plusargs("sweep=%s", sweep_path))
            $fatal(1, "model_main: no +sweep=FILE");
        fd = $fopen(sweep_path, "r");
        if (fd == 0)
            $fatal(1, "model_main: cannot open %s", sweep_path);
        #1;
        $display("offset_hz,blocker_dbm,blocker_offset_hz,pre_en,gain_db,comp_db,s11_db,rfin_db,iip3_dbm");
        points = 0;
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%f %f %f %d\n", offset_hz, blocker_dbm, blocker_offset_hz, enable);
            if (count == 4) begin
                pre_en = enable != 0;
                #1;
                $display("%.6e,%.3f,%.6e,%0d,%.6f,%.6f,%.6f,%.6f,%.6f", offset_hz, blocker_dbm,
                         blocker_offset_hz, enable, gain_db, comp_db, s11_db, rfin_db, iip3_dbm);
                points = points + 1;
            end else if (count != -1) begin
                $fatal(1, "model_main: unreadable line in %s", sweep_path);
            end
        end
        $fclose(fd);
        if (points == 0)
            $fatal(1, "model_main: %s holds no point", sweep_path);
        $finish;
    end

endmodule
