`timescale 1ns / 1ps

module ctrl_bench;

    localparam real SCLK_HALF = 4.0;
    localparam real WATCHDOG_NS = 1.0e6;

    localparam logic [7:0] LINEAR = 8'h0B;
    localparam real NO_PATH_DB = -100.0;
    localparam real FULL_GAIN_MIN_DB = 20.0;
    localparam real GAIN_MATCH_DB = 0.01;

    logic       rst_n;
    logic       sclk;
    logic       sdi;
    logic       sload;
    logic       lnta_off;
    logic       pre_off;
    logic       test;
    logic       lo_off;
    logic       lo_rst_n;
    logic [1:0] atest_sel;

    dabris_ctrl dut (
        .rst_n     (rst_n),
        .sclk      (sclk),
        .sdi       (sdi),
        .sload     (sload),
        .lnta_off  (lnta_off),
        .pre_off   (pre_off),
        .test      (test),
        .lo_off    (lo_off),
        .lo_rst_n  (lo_rst_n),
        .atest_sel (atest_sel)
    );

    // mode_buf
    wire lnta_en = !lnta_off;
    wire pre_en  = !pre_off;
    wire lo_en   = !lo_off;

    // receiver under the controller, and a second one held in the full mode
    real offset_hz         = 10.0e6;
    real blocker_dbm       = -300.0;
    real blocker_offset_hz = 80.0e6;
    real gain_db, comp_db, s11_db;
    real full_gain_db, full_comp_db, full_s11_db;

    dabris_model receiver (
        .lnta_en           (lnta_en),
        .pre_en            (pre_en),
        .lo_en             (lo_en),
        .test              (test),
        .offset_hz         (offset_hz),
        .blocker_dbm       (blocker_dbm),
        .blocker_offset_hz (blocker_offset_hz),
        .gain_db           (gain_db),
        .comp_db           (comp_db),
        .s11_db            (s11_db)
    );

    dabris_model full_path (
        .lnta_en           (1'b1),
        .pre_en            (1'b1),
        .lo_en             (1'b1),
        .test              (1'b0),
        .offset_hz         (offset_hz),
        .blocker_dbm       (blocker_dbm),
        .blocker_offset_hz (blocker_offset_hz),
        .gain_db           (full_gain_db),
        .comp_db           (full_comp_db),
        .s11_db            (full_s11_db)
    );

    // reference model
    logic [7:0] ref_word;
    logic [7:0] ref_mode;
    int         ref_edges;

    int    long_edges [3] = '{9, 12, 16};
    int    errors;
    int    unknown_outputs;
    string case_name;

    function automatic logic [6:0] expected_pins(input logic [7:0] mode);
        logic forced;
        forced = mode[2];
        return {!mode[0] || forced, !mode[1], forced, !mode[3] || forced, mode[3] && !forced, mode[5:4]};
    endfunction

    function automatic string pin_name(input int index);
        case (index)
            6:       return "lnta_off";
            5:       return "pre_off";
            4:       return "test";
            3:       return "lo_off";
            2:       return "lo_rst_n";
            1:       return "atest_sel[1]";
            default: return "atest_sel[0]";
        endcase
    endfunction

    function automatic string atest_name(input logic [1:0] select);
        case (select)
            2'd0:    return "I+";
            2'd1:    return "I-";
            2'd2:    return "Q+";
            default: return "Q-";
        endcase
    endfunction

    function automatic logic [6:0] pins();
        return {lnta_off, pre_off, test, lo_off, lo_rst_n, atest_sel};
    endfunction

    // checks
    task automatic check_pins();
        logic [6:0] expected;
        logic [6:0] seen;
        expected = expected_pins(ref_mode);
        seen = pins();
        for (int i = 6; i >= 0; i--)
            if (seen[i] !== expected[i]) begin
                errors++;
                $display("FAIL %s: %s expected %b seen %b (mode %h)",
                         case_name, pin_name(i), expected[i], seen[i], ref_mode);
            end
    endtask

    task automatic check_gain();
        logic forced;
        logic no_path;
        forced = ref_mode[2];
        no_path = forced || !ref_mode[0] || !ref_mode[3];
        if (no_path) begin
            if (gain_db > NO_PATH_DB) begin
                errors++;
                $display("FAIL %s: gain expected <= %.1f dB (no path) seen %.3f dB (mode %h)",
                         case_name, NO_PATH_DB, gain_db, ref_mode);
            end
        end else if (!ref_mode[1]) begin
            if (gain_db > full_gain_db - GAIN_MATCH_DB && gain_db < full_gain_db + GAIN_MATCH_DB) begin
                errors++;
                $display("FAIL %s: gain expected to differ from %.3f dB (preselect off) seen %.3f dB (mode %h)",
                         case_name, full_gain_db, gain_db, ref_mode);
            end
        end else begin
            if (!(gain_db > full_gain_db - GAIN_MATCH_DB && gain_db < full_gain_db + GAIN_MATCH_DB)) begin
                errors++;
                $display("FAIL %s: gain expected %.3f dB (full) seen %.3f dB (mode %h)",
                         case_name, full_gain_db, gain_db, ref_mode);
            end
            if (!(gain_db > FULL_GAIN_MIN_DB)) begin
                errors++;
                $display("FAIL %s: gain expected > %.1f dB (full) seen %.3f dB (mode %h)",
                         case_name, FULL_GAIN_MIN_DB, gain_db, ref_mode);
            end
        end
    endtask

    task automatic check();
        check_pins();
        check_gain();
    endtask

    task automatic check_known(input string where);
        logic [6:0] seen;
        seen = pins();
        for (int i = 6; i >= 0; i--)
            if ($isunknown(seen[i])) begin
                unknown_outputs++;
                $display("FAIL %s: %s unknown (%b) %s", case_name, pin_name(i), seen[i], where);
            end
    endtask

    // tester
    // sdi changes with the falling edge, half a period away from the rising one
    task automatic shift_bit(input logic value);
        sdi = value;
        #(SCLK_HALF) sclk = 1'b1;
        ref_word = {ref_word[6:0], value};
        if (ref_edges < 16)
            ref_edges++;
        #(SCLK_HALF) sclk = 1'b0;
    endtask

    // past eight edges the word repeats from its MSB
    task automatic shift_word(input logic [7:0] word, input int edges);
        for (int k = 0; k < edges; k++)
            shift_bit(word[7 - k % 8]);
    endtask

    // sclk stays low for half a period either side of the load pulse
    task automatic load();
        #(SCLK_HALF) sload = 1'b1;
        if (ref_edges == 8)
            ref_mode = ref_word;
        ref_edges = 0;
        #(2 * SCLK_HALF) sload = 1'b0;
        #(SCLK_HALF);
    endtask

    task automatic write(input logic [7:0] word, input int edges);
        shift_word(word, edges);
        load();
        check();
    endtask

    task automatic reset_assert();
        rst_n = 1'b0;
        ref_mode = LINEAR;
        ref_word = 8'd0;
        ref_edges = 0;
        #(SCLK_HALF);
    endtask

    // rst_n rises while sclk and sload are both low
    task automatic reset_release();
        rst_n = 1'b1;
        #(SCLK_HALF);
    endtask

    initial begin
        #(WATCHDOG_NS);
        $display("FAIL watchdog: simulation still running at %.0f ns", WATCHDOG_NS);
        $fatal(1, "watchdog");
    end

    initial begin
        errors = 0;
        unknown_outputs = 0;
        ref_mode = LINEAR;
        ref_word = 8'd0;
        ref_edges = 0;

        // Drive the inputs by nonblocking assignment at time zero, so the
        // falling rst_n arrives after the flops have armed on it.
        rst_n <= 1'b0;
        sclk  <= 1'b0;
        sdi   <= 1'b0;
        sload <= 1'b0;

        // reset from time zero
        case_name = "reset from time zero";
        #1;
        check_known("right after reset");
        check();
        #(2 * SCLK_HALF);
        check_known("with reset held");
        reset_release();
        check_known("after release");
        check();

        case_name = "outputs before the first load";
        for (int k = 0; k < 8; k++) begin
            shift_bit(k[0]);
            check_known($sformatf("after sclk edge %0d", k + 1));
        end
        check();

        case_name = "first load";
        load();
        check_known("after the first load");
        check();

        // enables and the test override
        for (int bits = 0; bits < 16; bits++) begin
            case_name = $sformatf("enables %b", bits[3:0]);
            write({4'b0000, bits[3:0]}, 8);
        end

        case_name = "full gain";
        write(LINEAR, 8);
        if (!(full_gain_db > FULL_GAIN_MIN_DB)) begin
            errors++;
            $display("FAIL %s: model full-mode gain expected > %.1f dB seen %.3f dB",
                     case_name, FULL_GAIN_MIN_DB, full_gain_db);
        end

        // atest routing
        for (int select = 0; select < 4; select++) begin
            case_name = $sformatf("atest %s in test mode", atest_name(select[1:0]));
            write({2'b00, select[1:0], 4'b0100}, 8);
            case_name = $sformatf("atest %s in test mode, enables set", atest_name(select[1:0]));
            write({2'b00, select[1:0], 4'b1111}, 8);
            case_name = $sformatf("atest %s in linear mode", atest_name(select[1:0]));
            write({2'b00, select[1:0], 4'b1011}, 8);
        end

        // spare bits
        for (int spare = 0; spare < 4; spare++) begin
            case_name = $sformatf("spare %b, linear", spare[1:0]);
            write({spare[1:0], 6'b001011}, 8);
            case_name = $sformatf("spare %b, lnta off", spare[1:0]);
            write({spare[1:0], 6'b001010}, 8);
            case_name = $sformatf("spare %b, test with atest Q+", spare[1:0]);
            write({spare[1:0], 6'b100100}, 8);
        end
        case_name = "spare set, rest clear";
        write(8'hC0, 8);

        // too many edges
        foreach (long_edges[i]) begin
            case_name = $sformatf("%0d edges", long_edges[i]);
            write(LINEAR, 8);
            write(8'h0A, long_edges[i]);
            write(8'h29, long_edges[i]);
        end

        // too few edges
        for (int edges = 0; edges < 8; edges++) begin
            case_name = $sformatf("%0d edges", edges);
            write(LINEAR, 8);
            write(8'h0A, edges);
            write(8'h06, edges);
        end

        // count restarts after a load
        case_name = "short word, then a full one";
        write(LINEAR, 8);
        write(8'h0A, 5);
        write(8'h0A, 8);
        case_name = "long word, then a full one";
        write(8'h09, 12);
        write(8'h09, 8);

        // loads with no edges
        case_name = "one load with no edges, then a word";
        write(8'h0A, 8);
        write(8'h0B, 0);
        write(8'h0B, 8);
        case_name = "two loads with no edges, then a word";
        write(8'h0A, 8);
        write(8'h0B, 0);
        write(8'h0B, 0);
        write(8'h0B, 8);
        case_name = "resync after loads with no edges";
        write(8'h09, 8);

        // back to back
        case_name = "words back to back";
        write(8'h0A, 8);
        write(8'h09, 8);
        write(8'h03, 8);
        write(8'h1F, 8);
        write(LINEAR, 8);

        // mode held while a word is shifted in
        case_name = "mode held while shifting";
        write(8'h0A, 8);
        shift_word(8'h0B, 4);
        check();
        shift_word(8'h0B, 4);
        check();
        load();
        check();

        // reset in the middle of a word
        case_name = "reset in the middle of a word";
        write(8'h0A, 8);
        shift_word(8'h09, 4);
        reset_assert();
        check();
        reset_release();
        check();
        shift_word(8'h09 << 4, 4);
        load();
        check();
        write(8'h09, 8);

        case_name = "reset after a full word, before its load";
        write(8'h0A, 8);
        shift_word(8'h09, 8);
        reset_assert();
        check();
        reset_release();
        load();
        check();
        write(8'h09, 8);
        write(LINEAR, 8);

        $display("errors = %0d", errors);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
