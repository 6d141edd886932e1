`timescale 1ns/1ps

// Shaper output: CR-RC^4 pulses on a 0.2 V baseline, summed, updated every step_ns from
// 100 ns before a pulse starts to 1.5 us after its peak and every tail_ns on its tail.
module shaper_source (
    output real vin
);

    real baseline = 0.2;
    real tpeak    = 500.0;     // ns
    real step_ns  = 1.0;
    real tail_ns  = 20.0;
    real lead_ns  = 100.0;
    real after_ns = 1500.0;
    real tail_end = 10.0;      // tail length in peaking times
    real keep_ns  = 20000.0;   // a pulse is kept this long after its tail for true_peak

    real peak_at [$];
    real height  [$];
    event added;

    task automatic add_pulse(input realtime peak_time, input real amplitude);
        if (peak_time - tpeak < $realtime)
            $fatal(1, "shaper_source: pulse at %0.3f ns added after its start", peak_time);
        peak_at.push_back(peak_time);
        height.push_back(amplitude);
        ->added;
    endtask

    // sum of the pulses at t (ns); x is the time from a pulse's start in peaking times
    function automatic real level_at(input real t);
        real sum, x;
        sum = baseline;
        foreach (peak_at[k]) begin
            x = (t - peak_at[k]) / tpeak + 1.0;
            if (x > 0.0 && x < tail_end)
                sum = sum + height[k] * x * x * x * x * $exp(4.0 * (1.0 - x));
        end
        return sum;
    endfunction

    // Largest value of the summed waveform within half a peaking time of near, found on a
    // 1 ns grid and refined by golden section to well under a microvolt.
    function automatic real true_peak(input realtime near);
        real best_t, best, value, a, b, c, d, fc, fd;
        localparam real GOLD = 0.6180339887;
        best_t = near;
        best = level_at(near);
        for (real t = near - 0.5 * tpeak; t <= near + 0.5 * tpeak; t = t + 1.0) begin
            value = level_at(t);
            if (value > best) begin
                best = value;
                best_t = t;
            end
        end
        a = best_t - 1.0;
        b = best_t + 1.0;
        c = b - GOLD * (b - a);
        d = a + GOLD * (b - a);
        fc = level_at(c);
        fd = level_at(d);
        for (int n = 0; n < 40; n++) begin
            if (fc > fd) begin
                b = d; d = c; fd = fc;
                c = b - GOLD * (b - a);
                fc = level_at(c);
            end else begin
                a = c; c = d; fc = fd;
                d = a + GOLD * (b - a);
                fd = level_at(d);
            end
        end
        value = level_at(0.5 * (a + b));
        return value > best ? value : best;
    endfunction

    // time to the next update: fine near a pulse, coarse on a tail, else the next lead-in
    function automatic real next_update(input real now);
        real wait_ns, start;
        wait_ns = 1e12;
        foreach (peak_at[k]) begin
            start = peak_at[k] - tpeak;
            if (now >= start - lead_ns && now < peak_at[k] + after_ns)
                return step_ns;
            if (now >= peak_at[k] + after_ns && now < start + tail_end * tpeak)
                wait_ns = (tail_ns < wait_ns) ? tail_ns : wait_ns;
            else if (now < start - lead_ns && start - lead_ns - now < wait_ns)
                wait_ns = start - lead_ns - now;
        end
        // a pulse added in the same time step as the last wake-up is caught here
        return (wait_ns < 0.5 * lead_ns) ? wait_ns : 0.5 * lead_ns;
    endfunction

    // pulses whose tails have ended
    task automatic drop_old(input real now);
        for (int k = peak_at.size() - 1; k >= 0; k--)
            if (now > peak_at[k] - tpeak + tail_end * tpeak + keep_ns) begin
                peak_at.delete(k);
                height.delete(k);
            end
    endtask

    initial begin
        real wait_ns;
        vin = baseline;
        forever begin
            drop_old($realtime);
            vin = level_at($realtime);
            wait_ns = next_update($realtime);
            fork : idle
                #(wait_ns);
                @(added);
            join_any
            disable idle;
        end
    end

endmodule
