`timescale 1ns/1ps

// One pdh cell in real numbers. In WRITE the OTA integrates the difference between the hold
// node and vin, with its zero, a pole pair and finite gain, and drives M1, whose degenerated
// current charges the hold node and, through its series resistor, the hold capacitor. In
// READ the OTA follows the hold node, which keeps the step it took at the turn to READ and
// drifts by leakage. We step finely only while something moves and hold analytically
// otherwise.
module pdh_model (
    input  real  vin,
    input  real  vth,
    input  logic wi,
    input  logic wg,
    input  logic rs,
    input  logic os,
    output logic pk,
    output real  vout,
    output real  hold
);

    localparam real PI = 3.14159265358979;
    localparam int  LEVELS_MAX = 8;
    localparam int  POINTS_MAX = 8;

    // Built-in values: a fit of the extracted pdh at tt (1.8 V, 27 C) made by
    // `signoff sim signoff/ullpeak.toml model --corner tt` (benches/model.py).
    real vdd          = 1.8;
    int  levels       = 1;
    real level_v      [LEVELS_MAX];
    real ota_a0       [LEVELS_MAX];
    real write_vos    [LEVELS_MAX];
    real read_vos     [LEVELS_MAX];
    real step_v       [LEVELS_MAX];
    int  ota_points   = 1;
    real ota_out      [LEVELS_MAX][POINTS_MAX];
    real ota_ft       [LEVELS_MAX][POINTS_MAX];
    real ota_fz       [LEVELS_MAX][POINTS_MAX];
    real ota_fp       [LEVELS_MAX][POINTS_MAX];
    real ota_q        [LEVELS_MAX][POINTS_MAX];
    real ota_vlow     = 0.05;
    real ota_vhigh    = 1.75;
    real ota_slew     = 100e6;
    real read_tau     = 20e-9;
    real read_slew    = 20e6;
    real m1_ispec     = 1e-6;
    real m1_vt        = 0.9;
    real m1_n         = 1.4;
    real m1_ut        = 0.02569;
    real m1_lambda    = 0.2;
    real m1_rs        = 10e3;
    real c_p          = 0.8e-12;
    real c_h          = 2.15e-12;
    real r_h          = 2.32e3;
    real c_gd         = 10e-15;
    real reset_ohm    = 5e3;
    real cmp_vth      = 1.5;
    real cmp_delay    = 5e-9;
    real leak_v_per_s = 0.0;

    // integration
    real step_ns      = 0.1;       // Runge-Kutta step
    real tick_ns      = 1.0;       // own wake-up while something moves
    real quiet_v      = 1e-6;

    // state: OTA integrator, output and its rate (V/ns), hold node, hold capacitor
    real v1, vo, vr, vh, vc;
    real m1_i;
    real t_last;
    real vin_at, vin_slope, t_vin;
    logic wi_now, wg_now, rs_now;
    logic above;
    bit quiet;

    // OTA parameters of the current step
    real a0_now, wt_now, wz_now, wp_now, q_now, vos_now;

    // ------------------------------------------------------------------ fit file

    task automatic split_index(input string name, output bit found, output string field,
                               output int index);
        int cut;
        found = 0;
        cut = -1;
        for (int i = name.len() - 1; i >= 0; i--)
            if (name[i] == "_") begin
                cut = i;
                break;
            end
        if (cut < 1 || $sscanf(name.substr(cut + 1, name.len() - 1), "%d", index) != 1)
            return;
        field = name.substr(0, cut - 1);
        found = 1;
    endtask

    task automatic set_parameter(input string name, input real value);
        string field, inner;
        int i, j;
        bit found;
        if      (name == "vdd")          vdd = value;
        else if (name == "levels")       levels = int'(value);
        else if (name == "ota_points")   ota_points = int'(value);
        else if (name == "ota_vlow")     ota_vlow = value;
        else if (name == "ota_vhigh")    ota_vhigh = value;
        else if (name == "ota_slew")     ota_slew = value;
        else if (name == "read_tau")     read_tau = value;
        else if (name == "read_slew")    read_slew = value;
        else if (name == "m1_ispec")     m1_ispec = value;
        else if (name == "m1_vt")        m1_vt = value;
        else if (name == "m1_n")         m1_n = value;
        else if (name == "m1_ut")        m1_ut = value;
        else if (name == "m1_lambda")    m1_lambda = value;
        else if (name == "m1_rs")        m1_rs = value;
        else if (name == "c_p")          c_p = value;
        else if (name == "c_h")          c_h = value;
        else if (name == "r_h")          r_h = value;
        else if (name == "c_gd")         c_gd = value;
        else if (name == "reset_ohm")    reset_ohm = value;
        else if (name == "cmp_vth")      cmp_vth = value;
        else if (name == "cmp_delay")    cmp_delay = value;
        else if (name == "leak_v_per_s") leak_v_per_s = value;
        else begin
            // tables: <what>_<level> and ota_<what>_<level>_<point>
            split_index(name, found, field, j);
            if (!found || j < 0 || j >= POINTS_MAX || j >= LEVELS_MAX)
                $fatal(1, "pdh_model: unknown fit parameter %s", name);
            if      (field == "level")     level_v[j] = value;
            else if (field == "ota_a0")    ota_a0[j] = value;
            else if (field == "write_vos") write_vos[j] = value;
            else if (field == "read_vos")  read_vos[j] = value;
            else if (field == "step")      step_v[j] = value;
            else begin
                split_index(field, found, inner, i);
                if (!found || i < 0 || i >= LEVELS_MAX)
                    $fatal(1, "pdh_model: unknown fit parameter %s", name);
                if      (inner == "ota_out") ota_out[i][j] = value;
                else if (inner == "ota_ft")  ota_ft[i][j] = value;
                else if (inner == "ota_fz")  ota_fz[i][j] = value;
                else if (inner == "ota_fp")  ota_fp[i][j] = value;
                else if (inner == "ota_q")   ota_q[i][j] = value;
                else $fatal(1, "pdh_model: unknown fit parameter %s", name);
            end
        end
    endtask

    task automatic read_fit(input string path);
        int fd, count, lines;
        string line, name;
        real value;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "pdh_model: cannot open fit file %s", path);
        lines = 0;
        while ($fgets(line, fd)) begin
            if (line.len() < 2)
                continue;
            count = $sscanf(line, "%s %f", name, value);
            if (count != 2)
                $fatal(1, "pdh_model: %s: line not of the form 'name value': %s", path, line);
            set_parameter(name, value);
            lines++;
        end
        $fclose(fd);
        if (lines == 0)
            $fatal(1, "pdh_model: fit file %s is empty", path);
        check_fit();
    endtask

    task check_fit();
        if (levels < 1 || levels > LEVELS_MAX || ota_points < 1 || ota_points > POINTS_MAX)
            $fatal(1, "pdh_model: levels %0d or ota_points %0d out of range", levels, ota_points);
        for (int i = 0; i < levels; i++) begin
            if (i > 0 && level_v[i] <= level_v[i - 1])
                $fatal(1, "pdh_model: level_%0d does not rise", i);
            if (ota_a0[i] <= 1.0)
                $fatal(1, "pdh_model: ota_a0_%0d missing or below one", i);
            for (int j = 0; j < ota_points; j++) begin
                if (j > 0 && ota_out[i][j] <= ota_out[i][j - 1])
                    $fatal(1, "pdh_model: ota_out_%0d_%0d does not rise", i, j);
                if (ota_ft[i][j] <= 0 || ota_fz[i][j] <= 0 || ota_fp[i][j] <= 0 || ota_q[i][j] <= 0)
                    $fatal(1, "pdh_model: OTA point %0d_%0d missing or not positive", i, j);
            end
        end
        if (c_p <= 0 || c_h <= 0 || r_h <= 0 || m1_n <= 0 || m1_ut <= 0 || m1_ispec <= 0
            || read_tau <= 0 || read_slew <= 0 || ota_slew <= 0 || reset_ohm <= 0
            || ota_vhigh <= ota_vlow)
            $fatal(1, "pdh_model: a fitted value that must be positive is not");
    endtask

    // ------------------------------------------------------------------ tables

    // fitted level at or below level, and the share towards the next one
    function int level_index(input real level);
        int i;
        i = 0;
        if (levels == 1 || level <= level_v[0])
            return 0;
        if (level >= level_v[levels - 1])
            return levels - 1;
        while (level > level_v[i + 1])
            i++;
        return i;
    endfunction

    function real level_share(input real level, input int i);
        if (i >= levels - 1 || level <= level_v[i])
            return 0.0;
        return (level - level_v[i]) / (level_v[i + 1] - level_v[i]);
    endfunction

    function real level_value(input real level, input int what);
        int i;
        real share, low, high;
        i = level_index(level);
        share = level_share(level, i);
        case (what)
            0: begin low = ota_a0[i];    high = ota_a0[i + (share > 0)]; end
            1: begin low = write_vos[i]; high = write_vos[i + (share > 0)]; end
            2: begin low = read_vos[i];  high = read_vos[i + (share > 0)]; end
            default: begin low = step_v[i]; high = step_v[i + (share > 0)]; end
        endcase
        return low + share * (high - low);
    endfunction

    // OTA parameters between the fitted points, kept while vin and out move less than 2 mV
    real ota_level_done = -1.0;
    real ota_out_done = -1.0;

    task ota_at(input real level, input real out);
        int i, j, row, rows;
        real share_i, share_j, weight, ft, fz, fp, q;
        if ((level - ota_level_done) < 2e-3 && (ota_level_done - level) < 2e-3
            && (out - ota_out_done) < 2e-3 && (ota_out_done - out) < 2e-3)
            return;
        ota_level_done = level;
        ota_out_done = out;
        a0_now = level_value(level, 0);
        i = level_index(level);
        share_i = level_share(level, i);
        rows = (share_i > 0.0) ? 2 : 1;
        ft = 0.0; fz = 0.0; fp = 0.0; q = 0.0;
        for (row = i; row < i + rows; row++) begin
            weight = (row == i) ? 1.0 - share_i : share_i;
            j = 0;
            share_j = 0.0;
            if (ota_points > 1 && out > ota_out[row][0]) begin
                if (out >= ota_out[row][ota_points - 1])
                    j = ota_points - 1;
                else begin
                    while (out > ota_out[row][j + 1])
                        j++;
                    share_j = (out - ota_out[row][j]) / (ota_out[row][j + 1] - ota_out[row][j]);
                end
            end
            if (share_j > 0.0) begin
                ft = ft + weight * (ota_ft[row][j] + share_j * (ota_ft[row][j + 1] - ota_ft[row][j]));
                fz = fz + weight * (ota_fz[row][j] + share_j * (ota_fz[row][j + 1] - ota_fz[row][j]));
                fp = fp + weight * (ota_fp[row][j] + share_j * (ota_fp[row][j + 1] - ota_fp[row][j]));
                q = q + weight * (ota_q[row][j] + share_j * (ota_q[row][j + 1] - ota_q[row][j]));
            end else begin
                ft = ft + weight * ota_ft[row][j];
                fz = fz + weight * ota_fz[row][j];
                fp = fp + weight * ota_fp[row][j];
                q = q + weight * ota_q[row][j];
            end
        end
        wt_now = 2.0 * PI * ft * 1e-9;
        wz_now = 2.0 * PI * fz * 1e-9;
        wp_now = 2.0 * PI * fp * 1e-9;
        q_now = q;
    endtask

    // ------------------------------------------------------------------ M1

    // EKV PMOS, body on vdd: forward less reverse current, with channel-length modulation.
    // ekv_ds is the derivative of the current with respect to the source voltage.
    real ekv_ds;

    function real softplus(input real x);
        return (x > 40.0) ? x : ((x < -40.0) ? $exp(x) : $ln(1.0 + $exp(x)));
    endfunction

    function real ekv(input real gate, input real source, input real drain);
        real pinch, xf, xr, f, r, vsd, clm, sigma;
        pinch = (vdd - gate - m1_vt) / m1_n;
        xf = (pinch - (vdd - source)) / (2.0 * m1_ut);
        xr = (pinch - (vdd - drain)) / (2.0 * m1_ut);
        f = softplus(xf);
        r = softplus(xr);
        vsd = (source > drain) ? source - drain : 0.0;
        clm = 1.0 + m1_lambda * vsd;
        sigma = 1.0 - $exp(-f);
        ekv_ds = m1_ispec * (f * sigma / m1_ut * clm
                             + (f * f - r * r) * ((source > drain) ? m1_lambda : 0.0));
        return m1_ispec * (f * f - r * r) * clm;
    endfunction

    // current with the source resistor, by Newton from the last current; the function is
    // concave in the current, so a step that lands below zero is halved instead
    function real m1_current(input real gate, input real drain, input real guess);
        real i, f, next;
        int n;
        i = ekv(gate, vdd, drain);
        if (i < 1e-12)
            return i;
        if (guess > 0.0 && guess < i)
            i = guess;
        for (n = 0; n < 60; n++) begin
            f = i - ekv(gate, vdd - i * m1_rs, drain);
            next = i - f / (1.0 + m1_rs * ekv_ds);
            if (next <= 0.0)
                next = 0.5 * i;
            if ((next > i ? next - i : i - next) < 1e-7 * i)
                return next;
            i = next;
        end
        return i;
    endfunction

    // ------------------------------------------------------------------ dynamics

    function real clip(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    function real read_target(input real level);
        real a0;
        a0 = level_value(level, 0);
        return (level + level_value(level, 2)) * a0 / (1.0 + a0);
    endfunction

    // derivatives per ns of v1, vo, vr, vh, vc
    task slopes(input real s_v1, input real s_vo, input real s_vr, input real s_vh,
                          input real s_vc, input real u_in, output real d_v1, output real d_vo,
                          output real d_vr, output real d_vh, output real d_vc);
        real e, u, current, drive, limit;
        d_v1 = 0.0;
        d_vr = 0.0;
        if (wi_now) begin
            // out = a0 (1 + s/wz) / ((1 + s a0/wt) (1 + s/(q wp) + s^2/wp^2)) (hold - vin + vos)
            e = s_vh - u_in + vos_now;
            d_v1 = wt_now / a0_now * (a0_now * e - s_v1);
            if ((s_v1 >= ota_vhigh && d_v1 > 0.0) || (s_v1 <= ota_vlow && d_v1 < 0.0))
                d_v1 = 0.0;
            u = s_v1 + d_v1 / wz_now;
            limit = ota_slew * 1e-9;
            d_vo = clip(s_vr, -limit, limit);
            d_vr = wp_now * wp_now * (u - s_vo) - wp_now / q_now * s_vr;
        end else begin
            limit = read_slew * 1e-9;
            d_vo = clip((read_target(s_vh) - s_vo) / (read_tau * 1e9), -limit, limit);
        end
        if ((s_vo >= ota_vhigh && d_vo > 0.0) || (s_vo <= ota_vlow && d_vo < 0.0))
            d_vo = 0.0;

        current = (wg_now && wi_now) ? m1_current(s_vo, s_vh, m1_i) : 0.0;
        m1_i = current;
        drive = (s_vh - s_vc) / r_h;
        d_vh = (current - drive) / c_p * 1e-9 + leak_v_per_s * 1e-9;
        if (wg_now && wi_now)
            d_vh = d_vh + c_gd / c_p * d_vo;
        d_vc = drive / c_h * 1e-9 + leak_v_per_s * 1e-9;
        if (rs_now)
            d_vh = d_vh + (vth - s_vh) / (reset_ohm * c_p) * 1e-9;
    endtask

    // one Runge-Kutta step of h ns, vin starting at u0 and moving by slope per ns
    task rk_step(input real h, input real u0, input real slope);
        real a[4], b[4], c[4], d[4], e[4];
        real hs;
        ota_at(u0, vo);
        vos_now = level_value(u0, 1);
        for (int k = 0; k < 4; k++) begin
            hs = (k == 0) ? 0.0 : ((k == 3) ? h : 0.5 * h);
            if (k == 0)
                slopes(v1, vo, vr, vh, vc, u0, a[0], b[0], c[0], d[0], e[0]);
            else
                slopes(v1 + hs * a[k - 1], vo + hs * b[k - 1], vr + hs * c[k - 1],
                       vh + hs * d[k - 1], vc + hs * e[k - 1], u0 + hs * slope,
                       a[k], b[k], c[k], d[k], e[k]);
        end
        v1 = clip(v1 + h / 6.0 * (a[0] + 2.0 * a[1] + 2.0 * a[2] + a[3]), ota_vlow, ota_vhigh);
        vo = vo + h / 6.0 * (b[0] + 2.0 * b[1] + 2.0 * b[2] + b[3]);
        vr = vr + h / 6.0 * (c[0] + 2.0 * c[1] + 2.0 * c[2] + c[3]);
        vh = vh + h / 6.0 * (d[0] + 2.0 * d[1] + 2.0 * d[2] + d[3]);
        vc = vc + h / 6.0 * (e[0] + 2.0 * e[1] + 2.0 * e[2] + e[3]);
        // the output stage stops at its rails
        if (vo >= ota_vhigh) begin
            vo = ota_vhigh;
            if (vr > 0.0) vr = 0.0;
        end else if (vo <= ota_vlow) begin
            vo = ota_vlow;
            if (vr < 0.0) vr = 0.0;
        end
        if (!wi_now)
            vr = 0.0;
    endtask

    // vin between samples: the last sample carried on its slope for one sample interval
    function real input_at(input real t);
        real span;
        span = t - t_vin;
        if (span > tick_ns)
            span = tick_ns;
        return vin_at + vin_slope * span;
    endfunction

    function bit near(input real a, input real b);
        return (a - b < quiet_v) && (b - a < quiet_v);
    endfunction

    // Nothing moves but leakage: the output rests on its rail or READ target, M1 is off and
    // the hold node is not being reset.
    function bit is_quiet(input real u);
        if (!near(vh, vc))
            return 0;
        if (rs_now)
            return near(vh, vth) && (!wi_now || (vo >= ota_vhigh && vh - u > 5e-3));
        if (!wi_now)
            return near(vo, read_target(vh));
        return vo >= ota_vhigh && v1 >= ota_vhigh && vh - u + level_value(u, 1) > 5e-3;
    endfunction

    // integrate from t_last to t (ns)
    task advance_to(input real t);
        real span, h, t0, drift, previous, t_cross, wait_ns;
        span = t - t_last;
        if (span <= 0.0)
            return;
        if (quiet) begin
            drift = leak_v_per_s * span * 1e-9;
            vh = vh + drift;
            vc = vc + drift;
            if (!wi_now)
                vo = read_target(vh);
        end else begin
            t0 = t_last;
            while (t0 < t) begin
                h = (t - t0 < step_ns) ? t - t0 : step_ns;
                previous = vo;
                rk_step(h, input_at(t0), (t0 - t_vin < tick_ns) ? vin_slope : 0.0);
                t0 = t0 + h;
                // comparator: out against its threshold, edge after its delay
                if ((vo > cmp_vth) != above) begin
                    above = vo > cmp_vth;
                    t_cross = t0 - h * (vo - cmp_vth) / (vo - previous);
                    wait_ns = t_cross - $realtime + cmp_delay * 1e9;
                    pk <= #(wait_ns > 0.0 ? wait_ns : 0.0) above;
                end
            end
        end
        t_last = t;
        vout = vo;
        hold = vh;
    endtask

    // ------------------------------------------------------------------ processes

    initial begin
        string path;
        if ($value$plusargs("pdh_fit=%s", path))
            read_fit(path);
        else
            builtin_fit();
        v1 = ota_vhigh;
        vo = ota_vhigh;
        vr = 0.0;
        vh = 0.25;
        vc = 0.25;
        m1_i = 0.0;
        t_last = 0.0;
        vin_at = 0.2;
        vin_slope = 0.0;
        t_vin = 0.0;
        wi_now = 1'b1;
        wg_now = 1'b0;
        rs_now = 1'b1;
        above = 1'b1;
        pk = 1'b1;
        quiet = 1'b0;
        vout = vo;
        hold = vh;
    end

    // input and phase events
    always @(vin or wi or wg or rs or vth) begin
        real kick;
        advance_to($realtime);
        if (vin != vin_at) begin
            vin_slope = ($realtime > t_vin && $realtime - t_vin <= 2.0 * tick_ns)
                        ? (vin - vin_at) / ($realtime - t_vin) : 0.0;
            vin_at = vin;
            t_vin = $realtime;
        end
        // the turn to READ leaves its charge on the hold node and capacitor alike
        if (wi_now && !wi) begin
            kick = level_value(vh, 3);
            vh = vh + kick;
            vc = vc + kick;
            vr = 0.0;
        end
        if (!wi_now && wi) begin
            v1 = vo;
            vr = 0.0;
        end
        // a new vin sample wakes the cell only where it can move it
        if (wi != wi_now || wg != wg_now || rs != rs_now)
            quiet = 1'b0;
        wi_now = wi;
        wg_now = wg;
        rs_now = rs;
        if (quiet)
            quiet = is_quiet(vin_at);
    end

    // own steps while something moves
    always begin
        #(tick_ns);
        advance_to($realtime);
        quiet = is_quiet(input_at($realtime));
        if (quiet)
            wait (!quiet);
    end

    // built-in fit
    task builtin_fit();
        levels = 1;
        level_v[0] = 0.8;
        ota_a0[0] = 40000.0;
        write_vos[0] = 0.0;
        read_vos[0] = 0.0;
        step_v[0] = 0.0;
        ota_points = 1;
        ota_out[0][0] = 1.2;
        ota_ft[0][0] = 476e6;
        ota_fz[0][0] = 21e6;
        ota_fp[0][0] = 211e6;
        ota_q[0][0] = 0.84;
    endtask

endmodule
