`timescale 1ps / 1ps

module dabris_model (
    input  logic lnta_en,
    input  logic pre_en,
    input  logic lo_en,
    input  logic test,
    input  real  offset_hz,
    input  real  blocker_dbm,
    input  real  blocker_offset_hz,
    output real  gain_db,
    output real  comp_db,
    output real  s11_db,
    output real  rfin_db,
    output real  iip3_dbm
);

    localparam real PI = 3.14159265358979;
    localparam real NO_PATH_DB = -200.0;

    // block parameters, one corner, from +params=FILE
    real f_lo, r_source, c_block;
    real gm_lnta, r_fb, r_o_lnta, c_in_lnta, c_out_lnta, a3_lnta;
    real gm_pre, r_o_pre, c_in_pre, r_n, c_n, r_sw_notch, gamma_notch, r_sh_notch;
    real c_couple, c_switch_node, r_sw_mixer, gamma_mixer, r_on_mixer, v_ov_mixer, kappa_mixer, f_kappa, c_bb;
    real r_f, c_f, gbw_ota, v_lim_ota;

    // complex helpers
    task automatic c_mul(input real ar, ai, br, bi, output real yr, yi);
        yr = ar * br - ai * bi;
        yi = ar * bi + ai * br;
    endtask

    task automatic c_div(input real ar, ai, br, bi, output real yr, yi);
        real d;
        d = br * br + bi * bi;
        yr = (ar * br + ai * bi) / d;
        yi = (ai * br - ar * bi) / d;
    endtask

    function automatic real c_abs(input real ar, ai);
        return $sqrt(ar * ar + ai * ai);
    endfunction

    // parameter file: "name value" lines, # starts a comment line
    task automatic load(input string path);
        integer fd, count, known;
        string line, name;
        real value;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "dabris_model: cannot open parameter file %s", path);
        known = 0;
        while ($fgets(line, fd) != 0) begin
            if (line.len() < 2 || line.substr(0, 0) == "#")
                continue;
            count = $sscanf(line, "%s %f", name, value);
            if (count != 2)
                $fatal(1, "dabris_model: unreadable line in %s: %s", path, line);
            known = known + 1;
            if (name == "f_lo") f_lo = value;
            else if (name == "r_source") r_source = value;
            else if (name == "c_block") c_block = value;
            else if (name == "gm_lnta") gm_lnta = value;
            else if (name == "r_fb") r_fb = value;
            else if (name == "r_o_lnta") r_o_lnta = value;
            else if (name == "c_in_lnta") c_in_lnta = value;
            else if (name == "c_out_lnta") c_out_lnta = value;
            else if (name == "a3_lnta") a3_lnta = value;
            else if (name == "gm_pre") gm_pre = value;
            else if (name == "r_o_pre") r_o_pre = value;
            else if (name == "c_in_pre") c_in_pre = value;
            else if (name == "r_n") r_n = value;
            else if (name == "c_n") c_n = value;
            else if (name == "r_sw_notch") r_sw_notch = value;
            else if (name == "gamma_notch") gamma_notch = value;
            else if (name == "r_sh_notch") r_sh_notch = value;
            else if (name == "c_couple") c_couple = value;
            else if (name == "c_switch_node") c_switch_node = value;
            else if (name == "r_sw_mixer") r_sw_mixer = value;
            else if (name == "gamma_mixer") gamma_mixer = value;
            else if (name == "r_on_mixer") r_on_mixer = value;
            else if (name == "v_ov_mixer") v_ov_mixer = value;
            else if (name == "kappa_mixer") kappa_mixer = value;
            else if (name == "f_kappa") f_kappa = value;
            else if (name == "c_bb") c_bb = value;
            else if (name == "r_f") r_f = value;
            else if (name == "c_f") c_f = value;
            else if (name == "gbw_ota") gbw_ota = value;
            else if (name == "v_lim_ota") v_lim_ota = value;
            else $fatal(1, "dabris_model: unknown parameter %s in %s", name, path);
        end
        $fclose(fd);
        if (known != 30)
            $fatal(1, "dabris_model: %s gives %0d of the 30 parameters", path, known);
    endtask

    string params_path;
    logic loaded = 1'b0;

    initial begin
        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "dabris_model: no +params=FILE");
        load(params_path);
        loaded = 1'b1;
    end

    // TIA per side: feedback Z_F around an OTA of one pole at gbw_ota.
    // Returns the input impedance and the transimpedance at the baseband frequency.
    task automatic tia(input real f_bb, output real zin_r, zin_i, zt_r, zt_i);
        real w, zf_r, zf_i, a_r, a_i, den_r, den_i;
        w = 2.0 * PI * f_bb;
        c_div(r_f, 0.0, 1.0, w * r_f * c_f, zf_r, zf_i);
        // open-loop gain gbw / (j f)
        a_r = 0.0;
        a_i = -gbw_ota / f_bb;
        den_r = 1.0 + a_r;
        den_i = a_i;
        c_div(zf_r, zf_i, den_r, den_i, zin_r, zin_i);
        c_mul(zin_r, zin_i, a_r, a_i, zt_r, zt_i);
    endtask

    // One offset through the chain. Gives per volt of source EMF the differential output, the
    // voltage at rfin and the current into the mixer, and the impedance at rfin.
    task automatic chain(input real df, input logic with_pre,
                         output real out_per_emf, output real zr, zi, output real rfin_per_emf,
                         output real mix_per_emf);
        real w, wb;
        real zb_r, zb_i, zn_r, zn_i, zp_r, zp_i, yp_r, yp_i;
        real zin_r, zin_i, zt_r, zt_i, ytia_r, ytia_i, zh_r, zh_i;
        real zm_r, zm_i, ym_r, ym_i, t_r, t_i;
        real num_r, num_i, den_r, den_i, h_r, h_i, yl_r, yl_i;
        real y_r, y_i, zs_r, zs_i, vr_r, vr_i, im_r, im_i, f_r, f_i, o_r, o_i, kappa;
        w = 2.0 * PI * (f_lo + df);
        wb = 2.0 * PI * (df < 0.0 ? -df : df);

        // notch: path R_N || C_N translated to the LO behind its switch, the harmonics' shunt
        // beside it, in G_M,P's feedback (equation (3))
        c_div(r_n, 0.0, 1.0, wb * r_n * c_n, zb_r, zb_i);
        if (df < 0.0)
            zb_i = -zb_i;
        c_div(1.0, 0.0, r_sw_notch + gamma_notch * zb_r, gamma_notch * zb_i, t_r, t_i);
        c_div(1.0, 0.0, t_r + 1.0 / r_sh_notch, t_i, zn_r, zn_i);
        c_div(zn_r + r_o_pre, zn_i, 1.0 + gm_pre * r_o_pre, 0.0, zp_r, zp_i);
        c_div(1.0, 0.0, zp_r, zp_i, yp_r, yp_i);
        if (!with_pre) begin
            yp_r = 0.0;
            yp_i = 0.0;
        end
        yp_i = yp_i + w * c_in_pre;

        // baseband half circuit: C_BB beside the TIA input
        tia(wb / (2.0 * PI), zin_r, zin_i, zt_r, zt_i);
        if (df < 0.0) begin
            zin_i = -zin_i;
            zt_i = -zt_i;
        end
        c_div(1.0, 0.0, zin_r, zin_i, ytia_r, ytia_i);
        c_div(1.0, 0.0, ytia_r, ytia_i + wb * c_bb, zh_r, zh_i);

        // mixer input: switch, translated baseband, switch node and coupling capacitors
        zm_r = r_sw_mixer + gamma_mixer * zh_r;
        zm_i = gamma_mixer * zh_i;
        c_div(1.0, 0.0, zm_r, zm_i, ym_r, ym_i);
        ym_i = ym_i + w * c_switch_node;
        c_div(1.0, 0.0, ym_r, ym_i, t_r, t_i);
        t_i = t_i - 1.0 / (w * c_couple);
        c_div(1.0, 0.0, t_r, t_i, ym_r, ym_i);

        // LNTA: gm, shunt feedback R_FB, output resistance, into the mixer
        num_r = 1.0 / r_fb - gm_lnta;
        num_i = 0.0;
        den_r = 1.0 / r_o_lnta + 1.0 / r_fb + ym_r;
        den_i = w * c_out_lnta + ym_i;
        c_div(num_r, num_i, den_r, den_i, h_r, h_i);
        yl_r = (1.0 - h_r) / r_fb;
        yl_i = -h_i / r_fb + w * c_in_lnta;

        // rfin from the 50 ohm source through the DC block
        y_r = yl_r + yp_r;
        y_i = yl_i + yp_i;
        c_div(1.0, 0.0, y_r, y_i, zr, zi);
        zs_r = r_source + zr;
        zs_i = zi - 1.0 / (w * c_block);
        c_div(zr, zi, zs_r, zs_i, vr_r, vr_i);
        rfin_per_emf = c_abs(vr_r, vr_i);

        // current into the mixer, to the I output
        c_mul(vr_r, vr_i, h_r, h_i, t_r, t_i);
        c_mul(t_r, t_i, ym_r, ym_i, im_r, im_i);
        mix_per_emf = c_abs(im_r, im_i);
        c_div(zh_r, zh_i, zin_r, zin_i, f_r, f_i);
        c_mul(im_r, im_i, f_r, f_i, o_r, o_i);
        // the mixer factor falls with the offset as the switching transient shows it
        kappa = kappa_mixer / $sqrt(1.0 + (df / f_kappa) * (df / f_kappa));
        out_per_emf = kappa * c_abs(o_r, o_i) * c_abs(zt_r, zt_i);
    endtask

    // gain kept by a tanh stage of limit v_lim under a sine of amplitude a, averaged over a cycle
    function automatic real tanh_desense(input real a, input real v_lim);
        real sum, x, c;
        integer k;
        sum = 0.0;
        for (k = 0; k < 64; k = k + 1) begin
            x = a * $sin(2.0 * PI * (k + 0.5) / 64.0) / v_lim;
            c = $cosh(x);
            sum = sum + 1.0 / (c * c);
        end
        return sum / 64.0;
    endfunction

    // Gain kept while a blocker current of amplitude i drives a switch whose channel passes at
    // most i_sat: the wanted tone passes only while the blocker is below the limit.
    function automatic real limit_desense(input real i, input real i_sat);
        if (i <= i_sat)
            return 1.0;
        return 2.0 / PI * $asin(i_sat / i);
    endfunction

    // outputs
    always @* begin
        real out, zr, zi, rfin, mix, g_s11_r, g_s11_i, mag;
        real emf_blk, out_b, zr_b, zi_b, rfin_b, mix_b, i_sat, keep_sw, keep_ota;
        real out_2, rfin_2, mix_2, im3_lnta, im3_ota;
        if (!loaded) begin
            gain_db = NO_PATH_DB;
            comp_db = 0.0;
            s11_db = 0.0;
            rfin_db = 0.0;
            iip3_dbm = 0.0;
        end else begin
            chain(offset_hz, pre_en, out, zr, zi, rfin, mix);
            c_div(zr - r_source, zi, zr + r_source, zi, g_s11_r, g_s11_i);
            mag = c_abs(g_s11_r, g_s11_i);
            s11_db = 20.0 * $log10(mag);
            rfin_db = 20.0 * $log10(2.0 * rfin);
            if (!lnta_en || !lo_en || test) begin
                gain_db = NO_PATH_DB;
                comp_db = 0.0;
                iip3_dbm = 0.0;
            end else begin
                gain_db = 20.0 * $log10(2.0 * out);
                comp_db = 0.0;

                // Two tones at the blocker's offset and at twice it less the wanted offset put their
                // third-order product on the wanted tone. Both terms are per volt of tone EMF cubed,
                // referred to the source: the lnta's gm (1 + a3 v^2) gives (3/4) a3 v1^2 v2 at rfin,
                // and x - x^3 / (3 v_lim^2) at each tia output gives a1^2 a2 / (4 v_lim^2). They are
                // added in magnitude, and the intercept is where the product equals the tone.
                chain(blocker_offset_hz, pre_en, out_b, zr_b, zi_b, rfin_b, mix_b);
                chain(2.0 * blocker_offset_hz - offset_hz, pre_en, out_2, zr_b, zi_b, rfin_2, mix_2);
                im3_lnta = 0.75 * a3_lnta * rfin_b * rfin_b * rfin_2 / rfin;
                im3_ota = (out_b / 2.0) * (out_b / 2.0) * (out_2 / 2.0) / (4.0 * v_lim_ota * v_lim_ota * (out / 2.0));
                iip3_dbm = 10.0 * $log10(1.0 / (im3_lnta + im3_ota) / (8.0 * r_source) / 1e-3);

                // the blocker desensitises at the mixer switches, whose triode channel saturates at
                // v_ov / (2 r_on), and at the tia outputs
                if (blocker_dbm > -290.0) begin
                    emf_blk = $sqrt(8.0 * r_source * 1e-3 * $pow(10.0, blocker_dbm / 10.0));
                    i_sat = v_ov_mixer / (2.0 * r_on_mixer);
                    keep_sw = limit_desense(emf_blk * mix_b, i_sat);
                    keep_ota = tanh_desense(emf_blk * out_b / 2.0, v_lim_ota);
                    comp_db = -20.0 * $log10(keep_sw * keep_ota);
                end
            end
        end
    end

endmodule
