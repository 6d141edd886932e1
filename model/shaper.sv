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

    // every pulse, in order of its peak
    real peak_at [$];
    real height  [$];
    event added;
    int   additions = 0;

    // number of pulses that start (less lead) at or before t
    function automatic int started(input real t, input real lead);
        int low, high, middle;
        low = 0;
        high = peak_at.size();
        while (low < high) begin
            middle = (low + high) / 2;
            if (peak_at[middle] - tpeak - lead <= t)
                low = middle + 1;
            else
                high = middle;
        end
        return low;
    endfunction

    task automatic add_pulse(input realtime peak_time, input real amplitude);
        int at;
        if (peak_time - tpeak < $realtime)
            $fatal(1, "shaper_source: pulse at %0.3f ns added after its start", peak_time);
        if (peak_at.size() == 0 || peak_time >= peak_at[peak_at.size() - 1]) begin
            peak_at.push_back(peak_time);
            height.push_back(amplitude);
        end else begin
            at = started(peak_time - tpeak, 0.0);
            peak_at.insert(at, peak_time);
            height.insert(at, amplitude);
        end
        additions++;
        ->added;
    endtask

    // sum of the pulses at t (ns); x is the time from a pulse's start in peaking times, and
    // pulses all last as long, so the walk back stops at the first that has ended
    function automatic real level_at(input real t);
        real sum, x;
        sum = baseline;
        for (int k = started(t, 0.0) - 1; k >= 0; k--) begin
            x = (t - peak_at[k]) / tpeak + 1.0;
            if (x >= tail_end)
                break;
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
        /*verilator unroll_disable*/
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

    // the sum now, from the first pulse whose tail has not ended
    int first_live = 0;

    function automatic real level_now(input real t);
        real sum, x;
        while (first_live < peak_at.size()
               && peak_at[first_live] - tpeak + tail_end * tpeak <= t)
            first_live++;
        sum = baseline;
        for (int k = first_live; k < peak_at.size() && peak_at[k] - tpeak <= t; k++) begin
            x = (t - peak_at[k]) / tpeak + 1.0;
            sum = sum + height[k] * x * x * x * x * $exp(4.0 * (1.0 - x));
        end
        return sum;
    endfunction

    // time to the next update: fine near a pulse, coarse on a tail, else the next lead-in
    function automatic real next_update(input real now);
        real wait_ns;
        int first;
        // a lead-in that starts within the time precision has started
        first = started(now + 1e-3, lead_ns);
        wait_ns = (first < peak_at.size()) ? peak_at[first] - tpeak - lead_ns - now : 1e12;
        for (int k = first - 1; k >= 0; k--) begin
            if (now < peak_at[k] + after_ns)
                return step_ns;
            if (now >= peak_at[k] - tpeak + tail_end * tpeak)
                break;
            wait_ns = (tail_ns < wait_ns) ? tail_ns : wait_ns;
        end
        // a pulse added in the same time step as the last wake-up is caught here
        return (wait_ns < 0.5 * lead_ns) ? wait_ns : 0.5 * lead_ns;
    endfunction

    // end of the fine window of the pulses under way at now
    function automatic real fine_end(input real now);
        real last;
        last = now;
        for (int k = first_live; k < peak_at.size() && peak_at[k] - tpeak - lead_ns <= now + 1e-3; k++)
            if (peak_at[k] + after_ns > last)
                last = peak_at[k] + after_ns;
        return last;
    endfunction

    // fine updates run to fine_until without a new look at the pulses, unless one is added
    real fine_until = -1.0;
    always @(added) fine_until = -1.0;

    // The idle wait ends on its own alarm or on a new pulse. The alarm is a delayed
    // assignment of a fresh token rather than a fork, because Icarus never frees a disabled
    // fork; an alarm left over from an earlier wait carries an old token and is ignored.
    int alarm = 0;
    int token = 0;

    initial begin
        real wait_ns;
        int seen;
        vin = baseline;
        forever begin
            vin = level_now($realtime);
            if ($realtime + step_ns < fine_until)
                wait_ns = step_ns;
            else begin
                wait_ns = next_update($realtime);
                fine_until = (wait_ns <= step_ns) ? fine_end($realtime) : -1.0;
            end
            if (wait_ns <= step_ns)
                #(wait_ns);
            else begin
                token++;
                alarm <= #(wait_ns) token;
                seen = additions;
                while (alarm != token && additions == seen)
                    @(alarm or added);
            end
        end
    end

endmodule
