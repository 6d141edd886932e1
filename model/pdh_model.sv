`timescale 1ns/1ps

// One pdh cell in real numbers. In WRITE the OTA integrates the difference between the hold
// node and vin, with its zero and finite gain, and drives M1, whose degenerated current
// charges the hold capacitor through its series resistor. In READ the OTA follows the hold
// node, which keeps the step it took at the turn to READ and drifts by leakage. We step
// finely only while something moves and hold analytically otherwise.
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
    localparam int  OTA_POINTS_MAX = 12;
    localparam int  A0 = 0, FT = 1, FZ = 2, FP = 3;

    // Built-in values: typical corner (tt, 1.8 V, 27 C), fitted from the extracted pdh by
    // benches/model.py (signoff sim signoff/ullpeak.toml model --corner tt).
    real vdd            = 1.8;
    int  ota_points     = 2;
    real ota_level [OTA_POINTS_MAX] = '{0.6, 1.5, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0};
    real ota_a0    [OTA_POINTS_MAX] = '{3000.0, 3000.0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0};
    real ota_ft    [OTA_POINTS_MAX] = '{300e6, 300e6, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0};
    real ota_fz    [OTA_POINTS_MAX] = '{110e6, 24e6, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0};
    real ota_fp    [OTA_POINTS_MAX] = '{600e6, 600e6, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0};
    real ota_vlow       = 0.05;
    real ota_vhigh      = 1.75;
    real ota_slew       = 30e6;
    real write_vos_0    = 0.0;
    real write_vos_1    = 0.0;
    real read_vos_0     = 0.0;
    real read_vos_1     = 0.0;
    real read_tau       = 20e-9;
    real read_slew      = 20e6;
    real m1_ispec       = 20e-6;
    real m1_vt          = 0.95;
    real m1_nut         = 0.036;
    real m1_rs          = 10e3;
    real m1_lambda      = 0.3;
    real c_p            = 0.85e-12;
    real c_h            = 2.1e-12;
    real r_h            = 2.33e3;
    real step_0         = 0.0;
    real step_1         = 0.0;
    real reset_ohm      = 5e3;
    real cmp_vth        = 1.3;
    real cmp_delay      = 5e-9;
    real leak_v_per_s   = 0.0;

    // integration
    real step_ns        = 0.1;     // Runge-Kutta step
    real tick_ns        = 1.0;     // own wake-up while something moves
    real quiet_v        = 1e-6;

    // state
    real v1, vo, vh, vc;           // OTA integrator, OTA output, hold node, hold capacitor
    real m1_i;                     // last M1 current, Newton's starting point
    real t_last;                   // ns
    real vin_at, vin_slope, t_vin; // last vin sample and its slope per ns
    real vin_prev;
    logic wi_now, wg_now, rs_now;
    logic above;                   // comparator decision ahead of its delay
    bit   quiet;

    // fit file
    function automatic void set_parameter(input string name, input real value);
        case (name)
            "vdd":          vdd = value;
            "ota_points":   ota_points = int'(value);
            "ota_vlow":     ota_vlow = value;
            "ota_vhigh":    ota_vhigh = value;
            "ota_slew":     ota_slew = value;
            "write_vos_0":  write_vos_0 = value;
            "write_vos_1":  write_vos_1 = value;
            "read_vos_0":   read_vos_0 = value;
            "read_vos_1":   read_vos_1 = value;
            "read_tau":     read_tau = value;
            "read_slew":    read_slew = value;
            "m1_ispec":     m1_ispec = value;
            "m1_vt":        m1_vt = value;
            "m1_nut":       m1_nut = value;
            "m1_rs":        m1_rs = value;
            "m1_lambda":    m1_lambda = value;
            "c_p":          c_p = value;
            "c_h":          c_h = value;
            "r_h":          r_h = value;
            "step_0":       step_0 = value;
            "step_1":       step_1 = value;
            "reset_ohm":    reset_ohm = value;
            "cmp_vth":      cmp_vth = value;
            "cmp_delay":    cmp_delay = value;
            "leak_v_per_s": leak_v_per_s = value;
            default: begin
                if (!set_table(name, value))
                    $fatal(1, "pdh_model: unknown fit parameter %s", name);
            end
        endcase
    endfunction

    function automatic bit set_table(input string name, input real value);
        int cut, index;
        string field;
        cut = -1;
        for (int i = name.len() - 1; i >= 0; i--)
            if (name[i] == "_") begin
                cut = i;
                break;
            end
        if (cut < 1 || $sscanf(name.substr(cut + 1, name.len() - 1), "%d", index) != 1)
            return 0;
        if (index < 0 || index >= OTA_POINTS_MAX)
            $fatal(1, "pdh_model: table index out of range in %s", name);
        field = name.substr(0, cut - 1);
        case (field)
            "ota_level": ota_level[index] = value;
            "ota_a0":    ota_a0[index] = value;
            "ota_ft":    ota_ft[index] = value;
            "ota_fz":    ota_fz[index] = value;
            "ota_fp":    ota_fp[index] = value;
            default:     return 0;
        endcase
        return 1;
    endfunction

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
        if (ota_points < 1 || ota_points > OTA_POINTS_MAX)
            $fatal(1, "pdh_model: ota_points %0d out of range", ota_points);
        for (int k = 1; k < ota_points; k++)
            if (ota_level[k] <= ota_level[k - 1])
                $fatal(1, "pdh_model: ota_level_%0d does not rise", k);
        if (c_p <= 0 || c_h <= 0 || r_h <= 0 || m1_nut <= 0 || m1_ispec <= 0 || read_tau <= 0)
            $fatal(1, "pdh_model: a fitted value that must be positive is not");
    endtask

    // OTA parameters at an output level, linear between fitted levels
    function automatic real column(input int field, input int k);
        case (field)
            0: return ota_a0[k];
            1: return ota_ft[k];
            2: return ota_fz[k];
            default: return ota_fp[k];
        endcase
    endfunction

    function automatic real at_level(input real level, input int field);
        real share;
        if (ota_points == 1 || level <= ota_level[0])
            return column(field, 0);
        for (int k = 1; k < ota_points; k++)
            if (level <= ota_level[k]) begin
                share = (level - ota_level[k - 1]) / (ota_level[k] - ota_level[k - 1]);
                return column(field, k - 1) + share * (column(field, k) - column(field, k - 1));
            end
        return column(field, ota_points - 1);
    endfunction

    // M1: EKV current from weak to strong inversion, source degenerated by m1_rs
    function automatic real ekv(input real vsg, input real vsd);
        real x, f;
        x = (vsg - m1_vt) / (2.0 * m1_nut);
        f = (x > 40.0) ? x : $ln(1.0 + $exp(x));
        return m1_ispec * f * f * (1.0 + m1_lambda * ((vsd > 0.0) ? vsd : 0.0));
    endfunction

    function automatic real m1_current(input real gate, input real drain, input real guess);
        real i, lo, hi, f, fi, di, vs;
        lo = 0.0;
        hi = ekv(vdd - gate, vdd - drain);
        if (hi < 1e-18)
            return 0.0;
        i = (guess > lo && guess < hi) ? guess : 0.5 * hi;
        for (int n = 0; n < 40; n++) begin
            vs = vdd - i * m1_rs;
            f = i - ekv(vs - gate, vs - drain);
            if (f > 0.0) hi = i; else lo = i;
            fi = 1.0 + m1_rs * (ekv(vs - gate + 1e-4, vs - drain + 1e-4) - ekv(vs - gate, vs - drain)) / 1e-4;
            di = i - f / fi;
            if (di <= lo || di >= hi)
                di = 0.5 * (lo + hi);
            if ((di > i ? di - i : i - di) < 1e-6 * i + 1e-16) begin
                i = di;
                break;
            end
            i = di;
        end
        return i;
    endfunction

    function automatic real write_vos(input real level);
        return write_vos_0 + write_vos_1 * (level - 0.8);
    endfunction

    function automatic real read_target(input real level);
        real a0;
        a0 = at_level(level, A0);
        return (level + read_vos_0 + read_vos_1 * (level - 0.8)) * a0 / (1.0 + a0);
    endfunction

    function automatic real clip(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    // derivatives in volts per ns; state order v1, vo, vh, vc
    task automatic slopes(input real s_v1, input real s_vo, input real s_vh, input real s_vc,
                          input real u_in, output real d_v1, output real d_vo,
                          output real d_vh, output real d_vc);
        real a0, wt, wz, wp, e, current, u, drive, target, tau;
        d_v1 = 0.0;
        d_vo = 0.0;
        if (wi_now) begin
            a0 = at_level(s_vo, A0);
            wt = 2.0 * PI * at_level(s_vo, FT) * 1e-9;
            wz = 2.0 * PI * at_level(s_vo, FZ) * 1e-9;
            wp = 2.0 * PI * at_level(s_vo, FP) * 1e-9;
            e = s_vh - u_in + write_vos(u_in);
            d_v1 = wt / a0 * (a0 * e - s_v1);
            if ((s_v1 >= ota_vhigh && d_v1 > 0.0) || (s_v1 <= ota_vlow && d_v1 < 0.0))
                d_v1 = 0.0;
            u = s_v1 + d_v1 / wz;
            d_vo = clip(wp * (u - s_vo), -ota_slew * 1e-9, ota_slew * 1e-9);
        end else begin
            target = read_target(s_vh);
            tau = read_tau * 1e9;
            d_vo = clip((target - s_vo) / tau, -read_slew * 1e-9, read_slew * 1e-9);
        end
        if ((s_vo >= ota_vhigh && d_vo > 0.0) || (s_vo <= ota_vlow && d_vo < 0.0))
            d_vo = 0.0;

        current = (wg_now && wi_now) ? m1_current(s_vo, s_vh, m1_i) : 0.0;
        m1_i = current;
        drive = (s_vh - s_vc) / r_h;
        d_vh = (current - drive) / c_p * 1e-9 + leak_v_per_s * 1e-9;
        d_vc = drive / c_h * 1e-9 + leak_v_per_s * 1e-9;
        if (rs_now)
            d_vh = d_vh + (vth - s_vh) / (reset_ohm * c_p) * 1e-9;
    endtask

    // one Runge-Kutta step of h ns with vin at u0 and moving by slope per ns
    task automatic rk_step(input real h, input real u0, input real slope);
        real a1, b1, c1, e1, a2, b2, c2, e2, a3, b3, c3, e3, a4, b4, c4, e4;
        slopes(v1, vo, vh, vc, u0, a1, b1, c1, e1);
        slopes(v1 + 0.5 * h * a1, vo + 0.5 * h * b1, vh + 0.5 * h * c1, vc + 0.5 * h * e1,
               u0 + 0.5 * h * slope, a2, b2, c2, e2);
        slopes(v1 + 0.5 * h * a2, vo + 0.5 * h * b2, vh + 0.5 * h * c2, vc + 0.5 * h * e2,
               u0 + 0.5 * h * slope, a3, b3, c3, e3);
        slopes(v1 + h * a3, vo + h * b3, vh + h * c3, vc + h * e3, u0 + h * slope,
               a4, b4, c4, e4);
        v1 = clip(v1 + h / 6.0 * (a1 + 2.0 * a2 + 2.0 * a3 + a4), ota_vlow, ota_vhigh);
        vo = clip(vo + h / 6.0 * (b1 + 2.0 * b2 + 2.0 * b3 + b4), ota_vlow, ota_vhigh);
        vh = vh + h / 6.0 * (c1 + 2.0 * c2 + 2.0 * c3 + c4);
        vc = vc + h / 6.0 * (e1 + 2.0 * e2 + 2.0 * e3 + e4);
    endtask

    // vin between samples: the last sample carried on its slope for one sample interval
    function automatic real input_at(input real t);
        real span;
        span = t - t_vin;
        if (span > tick_ns)
            span = tick_ns;
        return vin_at + vin_slope * span;
    endfunction

    // Nothing moves but leakage: the output sits on a rail or on its READ target, M1 is off
    // and the hold node is not being reset.
    function automatic bit is_quiet(input real u);
        real margin;
        if (rs_now)
            return (vh - vth < quiet_v && vth - vh < quiet_v && vh - vc < quiet_v && vc - vh < quiet_v
                    && (!wi_now || vo >= ota_vhigh));
        if (!wi_now)
            return (vo - read_target(vh) < quiet_v && read_target(vh) - vo < quiet_v
                    && vh - vc < quiet_v && vc - vh < quiet_v);
        margin = vh - u + write_vos(u);
        return vo >= ota_vhigh && v1 >= ota_vhigh && margin > 5e-3 && (!wg_now || m1_i < 1e-13)
               && vh - vc < quiet_v && vc - vh < quiet_v;
    endfunction

    // integrate from t_last to t (ns)
    task automatic advance_to(input real t);
        real span, h, t0, drift, level, t_cross, wait_ns;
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
                level = vo;
                rk_step(h, input_at(t0), (t0 - t_vin < tick_ns) ? vin_slope : 0.0);
                t0 = t0 + h;
                if ((vo > cmp_vth) != above) begin
                    above = vo > cmp_vth;
                    t_cross = t0 - h * (vo - cmp_vth) / (vo - level);
                    wait_ns = t_cross - $realtime + cmp_delay * 1e9;
                    pk <= #(wait_ns > 0.0 ? wait_ns : 0.0) above;
                end
            end
        end
        t_last = t;
        vout = vo;
        hold = vh;
    endtask

    task automatic settle_check();
        quiet = is_quiet(input_at($realtime));
    endtask

    initial begin
        string path;
        if ($value$plusargs("pdh_fit=%s", path))
            read_fit(path);
        v1 = ota_vhigh;
        vo = ota_vhigh;
        vh = 0.25;
        vc = 0.25;
        m1_i = 0.0;
        t_last = 0.0;
        vin_at = 0.2;
        vin_prev = 0.2;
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
        if (wi_now && !wi) begin
            kick = step_0 + step_1 * (vh - 0.8);
            vh = vh + kick;
            vc = vc + kick;
        end
        if (!wi_now && wi)
            v1 = vo;
        wi_now = wi;
        wg_now = wg;
        rs_now = rs;
        quiet = 1'b0;
    end

    // own steps while something moves
    always begin
        #(tick_ns);
        advance_to($realtime);
        settle_check();
        if (quiet)
            wait (!quiet);
    end

endmodule
