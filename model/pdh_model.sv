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
    localparam int  M1_POINTS_MAX = 24;

    // Fitted values, from the file named by +pdh_fit=PATH or else from builtin_fit at the
    // end, which holds the fit of the extracted pdh at tt (1.8 V, 27 C) written by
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
    // M1 with its source resistor: gate voltage at each current and hold level
    int  m1_points    = 0;
    real m1_current_at [M1_POINTS_MAX];
    real m1_gate       [LEVELS_MAX][M1_POINTS_MAX];
    real m1_log        [M1_POINTS_MAX];
    real c_p          = 0.8e-12;
    real c_h          = 2.15e-12;
    real r_h          = 2.32e3;
    real c_gd         = 10e-15;
    real reset_ohm    = 5e3;
    real cmp_vth      = 1.5;
    real cmp_delay    = 5e-9;
    real leak_v_per_s = 0.0;

    // integration
    real step_ns      = 0.5;       // Runge-Kutta step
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
    real a0_now, wt_now, wz_now, wp_now, q_now;
    real vos_now, vos_level = -1.0;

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

    // OTA parameters between the fitted points, kept while vin moves less than 10 mV and
    // out less than 5 mV
    real ota_level_done = -1.0;
    real ota_out_done = -1.0;

    task ota_at(input real level, input real out);
        int i, j, row, rows;
        real share_i, share_j, weight, ft, fz, fp, q;
        if ((level - ota_level_done) < 10e-3 && (ota_level_done - level) < 10e-3
            && (out - ota_out_done) < 5e-3 && (ota_out_done - out) < 5e-3)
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

    // M1's current at a gate voltage on one level row: exponential between the fitted
    // points, on the weak-inversion slope above the first, on the resistor-limited line
    // below the last
    function real m1_row(input int i, input real gate);
        int k;
        real share;
        if (gate >= m1_gate[i][0])
            return $exp(m1_log[0] - (gate - m1_gate[i][0]) / (m1_gate[i][0] - m1_gate[i][1])
                        * (m1_log[1] - m1_log[0]));
        k = m1_points - 1;
        if (gate <= m1_gate[i][k])
            return m1_current_at[k] + (m1_gate[i][k] - gate)
                   * (m1_current_at[k] - m1_current_at[k - 1]) / (m1_gate[i][k - 1] - m1_gate[i][k]);
        k = 0;
        while (gate < m1_gate[i][k + 1])
            k++;
        share = (m1_gate[i][k] - gate) / (m1_gate[i][k] - m1_gate[i][k + 1]);
        return $exp(m1_log[k] + share * (m1_log[k + 1] - m1_log[k]));
    endfunction

    // ln of the current on a gate grid, filled from the rows when the fit is read, so a
    // step needs one lookup per level
    localparam int GRID = 1024;
    real m1_grid [LEVELS_MAX][GRID];
    real grid_step;
    int  m1_level;                 // level row below the hold node for this step
    real m1_share;

    task fill_grid();
        grid_step = vdd / (GRID - 1);
        for (int i = 0; i < levels; i++)
            for (int g = 0; g < GRID; g++)
                m1_grid[i][g] = $ln(m1_row(i, g * grid_step));
    endtask

    function real m1_current(input real gate);
        real x, share, low, high;
        int g;
        x = gate / grid_step;
        if (x < 0.0) x = 0.0;
        if (x > GRID - 1.001) x = GRID - 1.001;
        g = int'($floor(x));
        share = x - g;
        low = m1_grid[m1_level][g] + share * (m1_grid[m1_level][g + 1] - m1_grid[m1_level][g]);
        if (m1_share == 0.0)
            return $exp(low);
        high = m1_grid[m1_level + 1][g] + share * (m1_grid[m1_level + 1][g + 1] - m1_grid[m1_level + 1][g]);
        return $exp(low + m1_share * (high - low));
    endfunction

    // ------------------------------------------------------------------ dynamics

    function real clip(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    real target_level = -1.0;
    real target_out;

    function real read_target(input real level);
        real a0;
        if (level == target_level)
            return target_out;
        a0 = level_value(level, 0);
        target_level = level;
        target_out = (level + level_value(level, 2)) * a0 / (1.0 + a0);
        return target_out;
    endfunction

    // constants of the current step, per ns
    real pole_ns, zero_ns, pair2_ns, damp_ns, slew_ns, read_slew_ns, read_rate_ns;
    real couple, to_hold_ns, to_cap_ns, leak_ns, reset_ns;

    task step_constants();
        pole_ns = wt_now / a0_now;
        zero_ns = 1.0 / wz_now;
        pair2_ns = wp_now * wp_now;
        damp_ns = wp_now / q_now;
        slew_ns = ota_slew * 1e-9;
        read_slew_ns = read_slew * 1e-9;
        read_rate_ns = 1e-9 / read_tau;
        couple = (wg_now && wi_now) ? c_gd / c_p : 0.0;
        to_hold_ns = 1e-9 / c_p;
        to_cap_ns = 1e-9 / c_h;
        leak_ns = leak_v_per_s * 1e-9;
        reset_ns = rs_now ? 1e-9 / (reset_ohm * c_p) : 0.0;
    endtask

    // derivatives per ns of v1, vo, vr, vh, vc
    task slopes(input real s_v1, input real s_vo, input real s_vr, input real s_vh,
                input real s_vc, input real u_in, output real d_v1, output real d_vo,
                output real d_vr, output real d_vh, output real d_vc);
        real current, drive;
        d_v1 = 0.0;
        d_vr = 0.0;
        if (wi_now) begin
            // out = a0 (1 + s/wz) / ((1 + s a0/wt) (1 + s/(q wp) + s^2/wp^2)) (hold - vin + vos)
            d_v1 = pole_ns * (a0_now * (s_vh - u_in + vos_now) - s_v1);
            if ((s_v1 >= ota_vhigh && d_v1 > 0.0) || (s_v1 <= ota_vlow && d_v1 < 0.0))
                d_v1 = 0.0;
            d_vo = s_vr > slew_ns ? slew_ns : (s_vr < -slew_ns ? -slew_ns : s_vr);
            d_vr = pair2_ns * (s_v1 + d_v1 * zero_ns - s_vo) - damp_ns * s_vr;
        end else begin
            d_vo = (read_target(s_vh) - s_vo) * read_rate_ns;
            d_vo = d_vo > read_slew_ns ? read_slew_ns : (d_vo < -read_slew_ns ? -read_slew_ns : d_vo);
        end
        if ((s_vo >= ota_vhigh && d_vo > 0.0) || (s_vo <= ota_vlow && d_vo < 0.0))
            d_vo = 0.0;

        current = (wg_now && wi_now) ? m1_current(s_vo) : 0.0;
        drive = (s_vh - s_vc) / r_h;
        d_vh = (current - drive) * to_hold_ns + leak_ns + couple * d_vo + reset_ns * (vth - s_vh);
        d_vc = drive * to_cap_ns + leak_ns;
    endtask

    // one Runge-Kutta step of h ns, vin starting at u0 and moving by slope per ns
    task rk_step(input real h, input real u0, input real slope);
        real d_v1, d_vo, d_vr, d_vh, d_vc, s_v1, s_vo, s_vr, s_vh, s_vc, share, weight, sixth;
        ota_at(u0, vo);
        if (u0 - vos_level > 1e-3 || vos_level - u0 > 1e-3) begin
            vos_now = level_value(u0, 1);
            vos_level = u0;
        end
        m1_level = level_index(vh);
        m1_share = level_share(vh, m1_level);
        step_constants();

        // The four stages share one call of slopes, because Verilator writes a task out
        // again at every call. The first stage's share of zero leaves the state exact.
        d_v1 = 0.0; d_vo = 0.0; d_vr = 0.0; d_vh = 0.0; d_vc = 0.0;
        s_v1 = 0.0; s_vo = 0.0; s_vr = 0.0; s_vh = 0.0; s_vc = 0.0;
        /*verilator unroll_disable*/
        for (int stage = 0; stage < 4; stage++) begin
            share = (stage == 0) ? 0.0 : ((stage == 3) ? h : 0.5 * h);
            weight = (stage == 0 || stage == 3) ? 1.0 : 2.0;
            slopes(v1 + share * d_v1, vo + share * d_vo, vr + share * d_vr, vh + share * d_vh,
                   vc + share * d_vc, u0 + share * slope, d_v1, d_vo, d_vr, d_vh, d_vc);
            s_v1 = s_v1 + weight * d_v1;
            s_vo = s_vo + weight * d_vo;
            s_vr = s_vr + weight * d_vr;
            s_vh = s_vh + weight * d_vh;
            s_vc = s_vc + weight * d_vc;
        end
        sixth = h / 6.0;
        v1 = clip(v1 + sixth * s_v1, ota_vlow, ota_vhigh);
        vo = vo + sixth * s_vo;
        vr = vr + sixth * s_vr;
        vh = vh + sixth * s_vh;
        vc = vc + sixth * s_vc;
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

    // No fine steps are needed in READ, nor in WRITE while the output rests on its high rail
    // with vin more than 5 mV below the hold node, M1 being off; the hold nodes and the
    // READ output then move analytically.
    function bit is_quiet(input real u);
        real margin;
        if (!wi_now)
            return 1;
        if (!rs_now && !near(vh, vc))
            return 0;
        margin = vh - u + level_value(u, 1);
        // the output also rests on its low rail while M1's gate is held off
        return (vo >= ota_vhigh && v1 >= ota_vhigh && margin > 5e-3)
               || (!wg_now && vo <= ota_vlow && v1 <= ota_vlow && margin < -5e-3);
    endfunction

    // READ output after dt ns from v0: slew-limited, then exponential into its load
    function real read_relax(input real v0, input real target, input real dt);
        real distance, band, ramp;
        distance = target - v0;
        band = read_slew * read_tau;
        if (distance > band || distance < -band) begin
            ramp = ((distance > 0.0 ? distance : -distance) - band) / read_slew * 1e9;
            if (dt <= ramp)
                return v0 + (distance > 0.0 ? 1.0 : -1.0) * read_slew * dt * 1e-9;
            v0 = target - (distance > 0.0 ? band : -band);
            dt = dt - ramp;
            distance = target - v0;
        end
        return target - distance * $exp(-dt * 1e-9 / read_tau);
    endfunction

    // hold node and capacitor after dt ns: shared charge and leakage, or the reset to vth
    task hold_relax(input real dt);
        real total, mean, split, a11, a12, a21, a22, trace, det, root, l1, l2, e1, e2, x1, x2;
        total = c_p + c_h;
        if (!rs_now && vh == vc) begin
            vh = vh + leak_v_per_s * dt * 1e-9;
            vc = vh;
            return;
        end
        if (!rs_now) begin
            mean = (c_p * vh + c_h * vc) / total + leak_v_per_s * dt * 1e-9;
            split = (vh - vc) * $exp(-dt * 1e-9 * total / (r_h * c_p * c_h));
            if (split < 1e-12 && split > -1e-12)
                split = 0.0;
            vh = mean + split * c_h / total;
            vc = mean - split * c_p / total;
            return;
        end
        if (vh - vth < 1e-7 && vth - vh < 1e-7 && vc - vth < 1e-7 && vth - vc < 1e-7) begin
            vh = vth;
            vc = vth;
            return;
        end
        // two nodes against vth: d/dt [x1 x2] = [[a11 a12] [a21 a22]] [x1 x2]
        a11 = -(1.0 / reset_ohm + 1.0 / r_h) / c_p;
        a12 = 1.0 / (r_h * c_p);
        a21 = 1.0 / (r_h * c_h);
        a22 = -1.0 / (r_h * c_h);
        trace = a11 + a22;
        det = a11 * a22 - a12 * a21;
        root = $sqrt(trace * trace / 4.0 - det);
        l1 = trace / 2.0 + root;
        l2 = trace / 2.0 - root;
        e1 = $exp(l1 * dt * 1e-9);
        e2 = $exp(l2 * dt * 1e-9);
        x1 = vh - vth;
        x2 = vc - vth;
        // exp(A t) = (e1 (A - l2) - e2 (A - l1)) / (l1 - l2)
        vh = vth + (e1 * ((a11 - l2) * x1 + a12 * x2) - e2 * ((a11 - l1) * x1 + a12 * x2)) / (l1 - l2);
        vc = vth + (e1 * (a21 * x1 + (a22 - l2) * x2) - e2 * (a21 * x1 + (a22 - l1) * x2)) / (l1 - l2);
    endtask

    // comparator: out against its threshold, edge after its delay from the crossing at t_cross
    task compare(input real t_cross);
        real wait_ns;
        if ((vo > cmp_vth) != above) begin
            above = vo > cmp_vth;
            wait_ns = t_cross - $realtime + cmp_delay * 1e9;
            pk <= #(wait_ns > 0.0 ? wait_ns : 0.0) above;
        end
    endtask

    // integrate from t_last to t (ns)
    task advance_to(input real t);
        real span, h, t0, previous, start, low, high, middle, target;
        span = t - t_last;
        if (span <= 0.0)
            return;
        if (quiet) begin
            hold_relax(span);
            if (!wi_now) begin
                // the READ output crosses the comparator threshold at most once on its way
                start = vo;
                target = read_target(vh);
                vo = (start - target < 1e-9 && target - start < 1e-9) ? target
                     : read_relax(start, target, span);
                if ((vo > cmp_vth) != above) begin
                    low = 0.0;
                    high = span;
                    /*verilator unroll_disable*/
                    for (int n = 0; n < 30; n++) begin
                        middle = 0.5 * (low + high);
                        if ((read_relax(start, target, middle) > cmp_vth) != above)
                            high = middle;
                        else
                            low = middle;
                    end
                    compare(t_last + high);
                end
            end
        end else begin
            t0 = t_last;
            while (t0 < t) begin
                h = (t - t0 < step_ns) ? t - t0 : step_ns;
                previous = vo;
                rk_step(h, input_at(t0), (t0 - t_vin < tick_ns) ? vin_slope : 0.0);
                t0 = t0 + h;
                if ((vo > cmp_vth) != above)
                    compare(t0 - h * (vo - cmp_vth) / (vo - previous));
            end
        end
        t_last = t;
        vout = vo;
        hold = vh;
    endtask

    // ------------------------------------------------------------------ processes

    initial begin
        string path;
        path = "";
        void'($value$plusargs("pdh_fit=%s", path));
        load_fit(path);
        fill_grid();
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

    // A resting cell ignores vin samples below wake_below or above wake_above (WRITE, hold
    // settled), and all of them in READ, where vin is not connected.
    real wake_below = -1.0;
    real wake_above = 1e9;
    real vth_was = 0.25;
    event wake;
    int   wakes = 0;

    task take_sample();
        if (vin != vin_at) begin
            vin_slope = ($realtime > t_vin && $realtime - t_vin <= 2.0 * tick_ns)
                        ? (vin - vin_at) / ($realtime - t_vin) : 0.0;
            vin_at = vin;
            t_vin = $realtime;
        end
    endtask

    task set_wake_level();
        wake_below = -1.0;
        wake_above = 1e9;
        if (quiet && wi_now && vh == vc && (!rs_now || vh == vth)) begin
            if (vo >= ota_vhigh)
                wake_below = vh + level_value(vh, 1) - 5e-3;
            else
                wake_above = vh + level_value(vh, 1) + 5e-3;
        end
    endtask

    // input and phase events
    always @(vin or wi or wg or rs or vth) begin
        real kick;
        if (quiet && wi === wi_now && wg === wg_now && rs === rs_now && vth == vth_was
            && (!wi_now || vin < wake_below || vin > wake_above))
            take_sample();
        else begin
            advance_to($realtime);
            take_sample();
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
            wi_now = wi;
            wg_now = wg;
            rs_now = rs;
            vth_was = vth;
            if (quiet) begin
                quiet = is_quiet(vin_at);
                if (!quiet) begin
                    wakes++;
                    ->wake;
                end
            end else if (!wi_now)
                quiet = 1'b1;
            set_wake_level();
        end
    end

    // Own steps while something moves; at rest, a wake-up every rest_ns keeps the outputs
    // on their analytic course (every 2 ns while the READ output settles).
    // The rest ends on a delayed assignment of a fresh token, not a fork, because Icarus
    // never frees a disabled fork; an alarm from an earlier rest carries an old token.
    real rest_ns = 100.0;
    int  alarm = 0;
    int  token = 0;

    always begin
        int seen;
        if (quiet) begin
            token++;
            alarm <= #((!wi_now && (vo - read_target(vh) > 1e-6 || read_target(vh) - vo > 1e-6))
                       ? 2.0 : rest_ns) token;
            seen = wakes;
            while (alarm != token && wakes == seen)
                @(alarm or wake);
        end else
            #(tick_ns);
        advance_to($realtime);
        quiet = is_quiet(input_at($realtime));
        set_wake_level();
    end

    // ------------------------------------------------------------------ fit file

    // built-in fit, written by model/builtin_fit.py from the fit file of signoff sim signoff/ullpeak.toml model --corner tt on commit a97197d;
    // run it again rather than editing these lines
    localparam int BUILTIN_LINES = 226;
    string builtin_fit [BUILTIN_LINES] = '{
        "vdd 1.8",
        "m1_points 14",
        "m1_current_0 1e-09",
        "m1_current_1 2e-09",
        "m1_current_2 5e-09",
        "m1_current_3 1e-08",
        "m1_current_4 2e-08",
        "m1_current_5 5e-08",
        "m1_current_6 1e-07",
        "m1_current_7 2e-07",
        "m1_current_8 5e-07",
        "m1_current_9 1e-06",
        "m1_current_10 2e-06",
        "m1_current_11 5e-06",
        "m1_current_12 1e-05",
        "m1_current_13 2e-05",
        "m1_gate_0_0 1.38593",
        "m1_gate_0_1 1.35996",
        "m1_gate_0_2 1.32425",
        "m1_gate_0_3 1.29567",
        "m1_gate_0_4 1.26515",
        "m1_gate_0_5 1.2208",
        "m1_gate_0_6 1.18349",
        "m1_gate_0_7 1.14254",
        "m1_gate_0_8 1.0825",
        "m1_gate_0_9 1.0317",
        "m1_gate_0_10 0.973439",
        "m1_gate_0_11 0.872643",
        "m1_gate_0_12 0.757477",
        "m1_gate_0_13 0.571375",
        "m1_gate_1_0 1.38151",
        "m1_gate_1_1 1.3555",
        "m1_gate_1_2 1.31967",
        "m1_gate_1_3 1.29093",
        "m1_gate_1_4 1.26021",
        "m1_gate_1_5 1.21551",
        "m1_gate_1_6 1.17793",
        "m1_gate_1_7 1.13675",
        "m1_gate_1_8 1.07659",
        "m1_gate_1_9 1.02587",
        "m1_gate_1_10 0.967811",
        "m1_gate_1_11 0.86737",
        "m1_gate_1_12 0.752387",
        "m1_gate_1_13 0.566241",
        "m1_gate_2_0 1.37686",
        "m1_gate_2_1 1.35081",
        "m1_gate_2_2 1.31484",
        "m1_gate_2_3 1.28593",
        "m1_gate_2_4 1.25497",
        "m1_gate_2_5 1.2099",
        "m1_gate_2_6 1.17202",
        "m1_gate_2_7 1.13061",
        "m1_gate_2_8 1.07034",
        "m1_gate_2_9 1.01972",
        "m1_gate_2_10 0.96191",
        "m1_gate_2_11 0.861848",
        "m1_gate_2_12 0.74703",
        "m1_gate_2_13 0.560747",
        "m1_gate_3_0 1.37191",
        "m1_gate_3_1 1.34581",
        "m1_gate_3_2 1.30967",
        "m1_gate_3_3 1.28057",
        "m1_gate_3_4 1.24935",
        "m1_gate_3_5 1.20386",
        "m1_gate_3_6 1.16565",
        "m1_gate_3_7 1.124",
        "m1_gate_3_8 1.06365",
        "m1_gate_3_9 1.01318",
        "m1_gate_3_10 0.955646",
        "m1_gate_3_11 0.855978",
        "m1_gate_3_12 0.741274",
        "m1_gate_3_13 0.554672",
        "m1_gate_4_0 1.36657",
        "m1_gate_4_1 1.34039",
        "m1_gate_4_2 1.30405",
        "m1_gate_4_3 1.27472",
        "m1_gate_4_4 1.2432",
        "m1_gate_4_5 1.19723",
        "m1_gate_4_6 1.15867",
        "m1_gate_4_7 1.11676",
        "m1_gate_4_8 1.05636",
        "m1_gate_4_9 1.00608",
        "m1_gate_4_10 0.948863",
        "m1_gate_4_11 0.849571",
        "m1_gate_4_12 0.734849",
        "m1_gate_4_13 0.547388",
        "ota_vlow 0.0174986",
        "ota_vhigh 1.79998",
        "levels 5",
        "level_0 0.3",
        "ota_a0_0 11865.2758",
        "write_vos_0 -0.000513749749",
        "level_1 0.55",
        "ota_a0_1 19643.7175",
        "write_vos_1 -0.00025980324",
        "level_2 0.8",
        "ota_a0_2 42921.4376",
        "write_vos_2 -5.01609439e-05",
        "level_3 1.05",
        "ota_a0_3 48061.9171",
        "write_vos_3 -1.51658402e-05",
        "level_4 1.3",
        "ota_a0_4 45143.8336",
        "write_vos_4 3.33281783e-05",
        "ota_points 4",
        "ota_out_0_0 0.757477",
        "ota_ft_0_0 211792960",
        "ota_fz_0_0 33352331",
        "ota_fp_0_0 245569658",
        "ota_q_0_0 0.991725231",
        "ota_out_0_1 1.0317",
        "ota_ft_0_1 211501601",
        "ota_fz_0_1 21431170.8",
        "ota_fp_0_1 206527277",
        "ota_q_0_1 1.02554922",
        "ota_out_0_2 1.18349",
        "ota_ft_0_2 211048859",
        "ota_fz_0_2 20137213.8",
        "ota_fp_0_2 201890975",
        "ota_q_0_2 1.01413594",
        "ota_out_0_3 1.29567",
        "ota_ft_0_3 210306962",
        "ota_fz_0_3 20134261.5",
        "ota_fp_0_3 201693180",
        "ota_q_0_3 0.971041978",
        "ota_out_1_0 0.752387",
        "ota_ft_1_0 298839818",
        "ota_fz_1_0 33755477.8",
        "ota_fp_1_0 250709666",
        "ota_q_1_0 0.915063692",
        "ota_out_1_1 1.02587",
        "ota_ft_1_1 298298541",
        "ota_fz_1_1 21680669.9",
        "ota_fp_1_1 213084283",
        "ota_q_1_1 0.915979742",
        "ota_out_1_2 1.17793",
        "ota_ft_1_2 297640964",
        "ota_fz_1_2 20219766.2",
        "ota_fp_1_2 207963426",
        "ota_q_1_2 0.902925348",
        "ota_out_1_3 1.29093",
        "ota_ft_1_3 296674146",
        "ota_fz_1_3 20222665.5",
        "ota_fp_1_3 208043174",
        "ota_q_1_3 0.867481445",
        "ota_out_2_0 0.74703",
        "ota_ft_2_0 476735021",
        "ota_fz_2_0 34539721.9",
        "ota_fp_2_0 244846031",
        "ota_q_2_0 0.821610712",
        "ota_out_2_1 1.01972",
        "ota_ft_2_1 475631371",
        "ota_fz_2_1 22195829.3",
        "ota_fp_2_1 214793816",
        "ota_q_2_1 0.783123538",
        "ota_out_2_2 1.17202",
        "ota_ft_2_2 474503379",
        "ota_fz_2_2 20528934.9",
        "ota_fp_2_2 210008266",
        "ota_q_2_2 0.766898443",
        "ota_out_2_3 1.28593",
        "ota_ft_2_3 473069227",
        "ota_fz_2_3 20540990.7",
        "ota_fp_2_3 210124662",
        "ota_q_2_3 0.742074783",
        "ota_out_3_0 0.741274",
        "ota_ft_3_0 489528394",
        "ota_fz_3_0 35088760.7",
        "ota_fp_3_0 238960700",
        "ota_q_3_0 0.832081132",
        "ota_out_3_1 1.01318",
        "ota_ft_3_1 488447886",
        "ota_fz_3_1 22616559",
        "ota_fp_3_1 212410862",
        "ota_q_3_1 0.791092418",
        "ota_out_3_2 1.16565",
        "ota_ft_3_2 487367955",
        "ota_fz_3_2 20737489.7",
        "ota_fp_3_2 207503411",
        "ota_q_3_2 0.773643828",
        "ota_out_3_3 1.28057",
        "ota_ft_3_3 486004594",
        "ota_fz_3_3 20770613.5",
        "ota_fp_3_3 207994544",
        "ota_q_3_3 0.747482189",
        "ota_out_4_0 0.734849",
        "ota_ft_4_0 423906692",
        "ota_fz_4_0 35316415.9",
        "ota_fp_4_0 230039030",
        "ota_q_4_0 0.887021082",
        "ota_out_4_1 1.00608",
        "ota_ft_4_1 423186363",
        "ota_fz_4_1 22870052",
        "ota_fp_4_1 203464599",
        "ota_q_4_1 0.878150155",
        "ota_out_4_2 1.15867",
        "ota_ft_4_2 422441741",
        "ota_fz_4_2 20775362.9",
        "ota_fp_4_2 197747113",
        "ota_q_4_2 0.866253054",
        "ota_out_4_3 1.27472",
        "ota_ft_4_3 421398292",
        "ota_fz_4_3 20870949.1",
        "ota_fp_4_3 198537319",
        "ota_q_4_3 0.836884228",
        "c_p 8.24394789e-13",
        "c_h 2.15285613e-12",
        "r_h 2328.69951",
        "read_vos_0 -0.00050160654",
        "read_vos_1 -0.000259748874",
        "read_vos_2 -5.02941013e-05",
        "read_vos_3 -1.50473487e-05",
        "read_vos_4 3.34549287e-05",
        "leak_v_per_s 1.21506722",
        "c_gd 1.33699952e-15",
        "step_0 -0.00286437655",
        "step_1 -0.00187215171",
        "step_2 -0.00153284742",
        "step_3 -0.00155419434",
        "step_4 -0.00185517483",
        "read_tau 1.17883855e-08",
        "read_slew 77879753.6",
        "reset_ohm 5169.75318",
        "ota_slew 608622641",
        "cmp_vth 1.25354311",
        "cmp_delay 1.02710628e-08"
    };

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
        else if (name == "m1_points")    m1_points = int'(value);
        else if (name == "c_p")          c_p = value;
        else if (name == "c_h")          c_h = value;
        else if (name == "r_h")          r_h = value;
        else if (name == "c_gd")         c_gd = value;
        else if (name == "reset_ohm")    reset_ohm = value;
        else if (name == "cmp_vth")      cmp_vth = value;
        else if (name == "cmp_delay")    cmp_delay = value;
        else if (name == "leak_v_per_s") leak_v_per_s = value;
        else begin
            // tables: <what>_<index> and <what>_<level>_<index>
            split_index(name, found, field, j);
            if (!found || j < 0 || j >= M1_POINTS_MAX)
                $fatal(1, "pdh_model: unknown fit parameter or index %s", name);
            if (field == "m1_current")
                m1_current_at[j] = value;
            else if (field == "level" || field == "ota_a0" || field == "write_vos"
                     || field == "read_vos" || field == "step") begin
                if (j >= LEVELS_MAX)
                    $fatal(1, "pdh_model: index out of range in %s", name);
                if      (field == "level")     level_v[j] = value;
                else if (field == "ota_a0")    ota_a0[j] = value;
                else if (field == "write_vos") write_vos[j] = value;
                else if (field == "read_vos")  read_vos[j] = value;
                else                           step_v[j] = value;
            end else begin
                split_index(field, found, inner, i);
                if (!found || i < 0 || i >= LEVELS_MAX)
                    $fatal(1, "pdh_model: unknown fit parameter %s", name);
                if (inner == "m1_gate")
                    m1_gate[i][j] = value;
                else if (j >= POINTS_MAX)
                    $fatal(1, "pdh_model: index out of range in %s", name);
                else if (inner == "ota_out") ota_out[i][j] = value;
                else if (inner == "ota_ft")  ota_ft[i][j] = value;
                else if (inner == "ota_fz")  ota_fz[i][j] = value;
                else if (inner == "ota_fp")  ota_fp[i][j] = value;
                else if (inner == "ota_q")   ota_q[i][j] = value;
                else $fatal(1, "pdh_model: unknown fit parameter %s", name);
            end
        end
    endtask

    // The file and the built-in lines share one call of set_parameter, because Verilator
    // writes a task out again at every call.
    task automatic load_fit(input string path);
        int fd, count, lines;
        string line, name, source;
        real value;
        fd = 0;
        source = "built-in fit";
        if (path != "") begin
            fd = $fopen(path, "r");
            if (fd == 0)
                $fatal(1, "pdh_model: cannot open fit file %s", path);
            source = path;
        end
        clear_fit();
        lines = 0;
        for (int n = 0; fd != 0 || n < BUILTIN_LINES; n++) begin
            if (fd == 0)
                line = builtin_fit[n];
            else if ($fgets(line, fd) == 0)
                break;
            if (line.len() < 2)
                continue;
            count = $sscanf(line, "%s %f", name, value);
            if (count != 2)
                $fatal(1, "pdh_model: %s: line not of the form 'name value': %s", source, line);
            set_parameter(name, value);
            lines++;
        end
        if (fd != 0)
            $fclose(fd);
        if (lines == 0)
            $fatal(1, "pdh_model: fit file %s is empty", source);
        check_fit();
    endtask

    // a value that the fit file must set
    localparam real UNSET = -1.0e300;

    task clear_fit();
        vdd = UNSET; ota_vlow = UNSET; ota_vhigh = UNSET; ota_slew = UNSET;
        read_tau = UNSET; read_slew = UNSET; c_p = UNSET; c_h = UNSET; r_h = UNSET;
        c_gd = UNSET; reset_ohm = UNSET; cmp_vth = UNSET; cmp_delay = UNSET;
        leak_v_per_s = UNSET;
        levels = 0; ota_points = 0; m1_points = 0;
        /*verilator unroll_disable*/
        for (int i = 0; i < LEVELS_MAX; i++) begin
            level_v[i] = UNSET; ota_a0[i] = UNSET; write_vos[i] = UNSET;
            read_vos[i] = UNSET; step_v[i] = UNSET;
            for (int j = 0; j < POINTS_MAX; j++) begin
                ota_out[i][j] = UNSET; ota_ft[i][j] = UNSET; ota_fz[i][j] = UNSET;
                ota_fp[i][j] = UNSET; ota_q[i][j] = UNSET;
            end
            for (int k = 0; k < M1_POINTS_MAX; k++)
                m1_gate[i][k] = UNSET;
        end
        for (int k = 0; k < M1_POINTS_MAX; k++)
            m1_current_at[k] = UNSET;
    endtask

    task check_fit();
        if (vdd == UNSET || ota_vlow == UNSET || ota_vhigh == UNSET || ota_slew == UNSET
            || read_tau == UNSET || read_slew == UNSET || c_p == UNSET || c_h == UNSET
            || r_h == UNSET || c_gd == UNSET || reset_ohm == UNSET || cmp_vth == UNSET
            || cmp_delay == UNSET || leak_v_per_s == UNSET)
            $fatal(1, "pdh_model: the fit file leaves a scalar parameter unset");
        if (levels < 1 || levels > LEVELS_MAX || ota_points < 1 || ota_points > POINTS_MAX)
            $fatal(1, "pdh_model: levels %0d or ota_points %0d out of range", levels, ota_points);
        for (int i = 0; i < levels; i++)
            if (level_v[i] == UNSET || write_vos[i] == UNSET || read_vos[i] == UNSET
                || step_v[i] == UNSET || ota_a0[i] == UNSET)
                $fatal(1, "pdh_model: the fit file leaves level %0d unset", i);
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
        if (m1_points < 2 || m1_points > M1_POINTS_MAX)
            $fatal(1, "pdh_model: m1_points %0d out of range", m1_points);
        for (int k = 0; k < m1_points; k++) begin
            if (m1_current_at[k] <= 0.0 || (k > 0 && m1_current_at[k] <= m1_current_at[k - 1]))
                $fatal(1, "pdh_model: m1_current_%0d missing or not rising", k);
            m1_log[k] = $ln(m1_current_at[k]);
            for (int i = 0; i < levels; i++)
                if (m1_gate[i][k] == UNSET || (k > 0 && m1_gate[i][k] >= m1_gate[i][k - 1]))
                    $fatal(1, "pdh_model: m1_gate_%0d_%0d unset or not falling", i, k);
        end
        if (c_p <= 0 || c_h <= 0 || r_h <= 0
            || read_tau <= 0 || read_slew <= 0 || ota_slew <= 0 || reset_ohm <= 0
            || ota_vhigh <= ota_vlow)
            $fatal(1, "pdh_model: a fitted value that must be positive is not");
    endtask
endmodule
