// FIGLO model testbench

`timescale 1ps/1fs

`include "figlo_params.svh"

module figlo_tb;

    localparam real PI = 3.14159265358979323846;
    localparam real SOURCE_OHM = 50.0;
    localparam real SETTLE_PS = 20e3;
    localparam real WINDOW_PS = 20e3;
    localparam real TONES_WINDOW_PS = 100e3;
    localparam real POINT_WINDOW_PS = 200e3;
    localparam real SPACING_HZ = 10e6;
    localparam real SMALL_DBM = -40.0;
    localparam real LARGE_DBM = -22.0;
    localparam real TONES_DBM = -30.0;

    real lo_phase;
    real gain_rf, fund_rf, large_rf, quiet_rf, tones_rf;
    real gain_if, fund_if, large_if, quiet_if, tones_if;
    real gain_leak, fund_leak, large_leak, quiet_leak, tones_leak;

    figlo #(`FIGLO_PARAMETERS) gain_model (.rf(gain_rf), .lo_phase(lo_phase), .if_diff(gain_if), .rf_leak(gain_leak));
    figlo #(`FIGLO_PARAMETERS) fund_model (.rf(fund_rf), .lo_phase(lo_phase), .if_diff(fund_if), .rf_leak(fund_leak));
    figlo #(`FIGLO_PARAMETERS) large_model (.rf(large_rf), .lo_phase(lo_phase), .if_diff(large_if), .rf_leak(large_leak));
    figlo #(`FIGLO_PARAMETERS) quiet_model (.rf(quiet_rf), .lo_phase(lo_phase), .if_diff(quiet_if), .rf_leak(quiet_leak));
    figlo #(`FIGLO_PARAMETERS) tones_model (.rf(tones_rf), .lo_phase(lo_phase), .if_diff(tones_if), .rf_leak(tones_leak));

    // DFT bins
    localparam int GAIN_IF = 0;
    localparam int FUND_IF = 1;
    localparam int LARGE_IF = 2;
    localparam int LEAK_LO = 3;
    localparam int LEAK_2LO = 4;
    localparam int TONE_LOW = 5;
    localparam int TONE_HIGH = 6;
    localparam int PRODUCT_LOW = 7;
    localparam int PRODUCT_HIGH = 8;
    localparam int BINS = 9;

    real hz [BINS];
    real re [BINS];
    real im [BINS];

    real step_ps;
    int failures;
    string failed;
    int nonfinite;
    string first_nonfinite;

    function automatic real amplitude(input int bin, input int samples);
        return 2.0 * $hypot(re[bin], im[bin]) / samples;
    endfunction

    function automatic real db20(input real ratio);
        return 20.0 * $log10(ratio);
    endfunction

    function automatic bit finite(input real value);
        return value - value == 0.0;
    endfunction

    // Convert available power from the 50 ohm source to the port peak voltage
    function automatic real port_amplitude(input real dbm);
        real open_v;
        open_v = $sqrt(8.0 * SOURCE_OHM * 1e-3 * 10.0 ** (dbm / 10.0));
        return open_v * $hypot(`FIGLO_ZIN_RE_OHM, `FIGLO_ZIN_IM_OHM)
            / $hypot(`FIGLO_ZIN_RE_OHM + SOURCE_OHM, `FIGLO_ZIN_IM_OHM);
    endfunction

    function automatic real available_dbm(input real port_v);
        real open_v;
        open_v = port_v * $hypot(`FIGLO_ZIN_RE_OHM + SOURCE_OHM, `FIGLO_ZIN_IM_OHM)
            / $hypot(`FIGLO_ZIN_RE_OHM, `FIGLO_ZIN_IM_OHM);
        return 10.0 * $log10(open_v * open_v / (8.0 * SOURCE_OHM) / 1e-3);
    endfunction

    function automatic real dbm50(input real peak_v);
        return 10.0 * $log10(peak_v * peak_v / 100.0 / 1e-3);
    endfunction

    // Gain of u = b - k3 b^3 at a tone of peak a beside one of peak other
    function automatic real tone_gain(input real a, input real other, input real k3);
        return 1.0 - k3 * (0.75 * a * a + 1.5 * other * other);
    endfunction

    // Third-order product of the same at 2 f_a - f_other
    function automatic real third_product(input real a, input real other, input real k3);
        return 0.75 * k3 * a * a * other;
    endfunction

    // IF pole of the model, normalised at its IF
    function automatic real pole(input real f);
        return gain_model.ifamp(f) / gain_model.ifamp(gain_model.IF_HZ);
    endfunction

    task automatic fail(input string name, input string detail);
        $display("figlo_tb: %s %s", name, detail);
        failures += 1;
        failed = {failed, " ", name};
    endtask

    // Compare so that a NaN figure fails
    task automatic check(input string name, input real value, input real expected, input real tolerance);
        if (!($abs(value - expected) <= tolerance))
            fail(name, $sformatf("= %.4f, expected %.4f within %.4f", value, expected, tolerance));
    endtask

    task automatic watch(input string name, input real value);
        if (!finite(value)) begin
            if (nonfinite == 0)
                first_nonfinite = $sformatf("%s = %g at %.3f ns", name, value, $realtime / 1e3);
            nonfinite += 1;
        end
    endtask

    // Add one sample to a DFT bin, as a macro because a task call here
    // doubles the run time in vvp
    `define ACCUMULATE(bin, value) \
        re[bin] += (value) * $cos(hz[bin] * angle); \
        im[bin] -= (value) * $sin(hz[bin] * angle);

    // Require whole periods and whole steps in a DFT window
    task automatic need_whole(input string name, input real frequency, input real window_ps);
        real periods;
        real steps;
        periods = frequency * window_ps * 1e-12;
        steps = window_ps / step_ps;
        if (!($abs(periods - $floor(periods + 0.5)) < 1e-6))
            fail("window", $sformatf("of %.0f ns holds %.6f periods of %s at %g Hz", window_ps / 1e3, periods, name, frequency));
        if (!($abs(steps - $floor(steps + 0.5)) < 1e-6))
            fail("window", $sformatf("of %.0f ns is not a whole number of %g ps steps", window_ps / 1e3, step_ps));
    endtask

    // Read one number from a plusarg, rejecting trailing text
    task automatic read_plusarg(input string name, input bit positive, output real value);
        string text;
        string rest;
        value = 0.0;
        if (!$value$plusargs({name, "=%s"}, text))
            fail(name, "is missing");
        else if ($sscanf(text, "%f%s", value, rest) != 1)
            fail(name, $sformatf("= %s is not a number", text));
        else if (positive && !(value > 0.0 && finite(value)))
            fail(name, $sformatf("= %s is not a positive frequency", text));
    endtask

    task automatic run_default;
        real rf_hz;
        real fund_hz;
        real if_hz;
        real lo_hz;
        real small_v;
        real large_v;
        real tones_v;
        real t;
        real angle;
        real total;
        real offset_sum;
        real gain_db;
        real rejection_db;
        real gain_change_db;
        real iso_lo_db;
        real iso_2lo_db;
        real offset_mv;
        real fundamental;
        real product;
        real iip3_dbm;
        real k3;
        real lower_v;
        real upper_v;
        real tones_wanted;
        real products_wanted;
        real iip3_wanted_dbm;
        real model_intercept_dbm;
        int settle;
        int window;
        int tones_window;

        rf_hz = gain_model.RF_HZ;
        fund_hz = gain_model.FUND_HZ;
        if_hz = gain_model.IF_HZ;
        lo_hz = (rf_hz - if_hz) / 2.0;
        small_v = port_amplitude(SMALL_DBM);
        large_v = port_amplitude(LARGE_DBM);
        tones_v = port_amplitude(TONES_DBM);
        settle = $rtoi(SETTLE_PS / step_ps + 0.5);
        window = $rtoi(WINDOW_PS / step_ps + 0.5);
        tones_window = $rtoi(TONES_WINDOW_PS / step_ps + 0.5);

        // Check the windows
        need_whole("RF_HZ", rf_hz, WINDOW_PS);
        need_whole("FUND_HZ", fund_hz, WINDOW_PS);
        need_whole("IF_HZ", if_hz, WINDOW_PS);
        need_whole("the LO", lo_hz, WINDOW_PS);
        need_whole("the upper tone", rf_hz + SPACING_HZ, TONES_WINDOW_PS);
        if (failures > 0)
            return;

        // Place the bins
        hz[GAIN_IF] = if_hz;
        hz[FUND_IF] = fund_hz - lo_hz;
        hz[LARGE_IF] = if_hz;
        hz[LEAK_LO] = lo_hz;
        hz[LEAK_2LO] = 2.0 * lo_hz;
        hz[TONE_LOW] = if_hz;
        hz[TONE_HIGH] = if_hz + SPACING_HZ;
        hz[PRODUCT_LOW] = if_hz - SPACING_HZ;
        hz[PRODUCT_HIGH] = if_hz + 2.0 * SPACING_HZ;

        // Drive and sample the four short runs and the two tones together
        offset_sum = 0.0;
        for (int n = 0; n < settle + tones_window; n++) begin
            t = n * step_ps * 1e-12;
            angle = 2.0 * PI * t;
            lo_phase = lo_hz * t;
            tones_rf = tones_v * ($cos(rf_hz * angle) + $cos((rf_hz + SPACING_HZ) * angle));
            if (n < settle + window) begin
                gain_rf = small_v * $cos(rf_hz * angle);
                fund_rf = small_v * $cos(fund_hz * angle);
                large_rf = large_v * $cos(rf_hz * angle);
            end

            // Read what the models wrote half a step after this drive
            #(step_ps);

            if (n >= settle && n < settle + window) begin
                // Sum the outputs so that one comparison per step finds a NaN or infinity
                total = gain_if + gain_leak + fund_if + fund_leak + large_if + large_leak + quiet_if + quiet_leak;
                if (!(total - total == 0.0)) begin
                    watch("gain if_diff", gain_if);
                    watch("gain rf_leak", gain_leak);
                    watch("rejection if_diff", fund_if);
                    watch("rejection rf_leak", fund_leak);
                    watch("compression if_diff", large_if);
                    watch("compression rf_leak", large_leak);
                    watch("LO alone if_diff", quiet_if);
                    watch("LO alone rf_leak", quiet_leak);
                end
                `ACCUMULATE(GAIN_IF, gain_if)
                `ACCUMULATE(FUND_IF, fund_if)
                `ACCUMULATE(LARGE_IF, large_if)
                `ACCUMULATE(LEAK_LO, quiet_leak)
                `ACCUMULATE(LEAK_2LO, quiet_leak)
                offset_sum += quiet_if;
            end

            // Stop the four short runs after their window, since idle models
            // would otherwise take most of the run time.
            if (n == settle + window - 1) begin
                disable gain_model.stepping;
                disable fund_model.stepping;
                disable large_model.stepping;
                disable quiet_model.stepping;
            end

            if (n >= settle) begin
                total = tones_if + tones_leak;
                if (!(total - total == 0.0)) begin
                    watch("two-tone if_diff", tones_if);
                    watch("two-tone rf_leak", tones_leak);
                end
                `ACCUMULATE(TONE_LOW, tones_if)
                `ACCUMULATE(TONE_HIGH, tones_if)
                `ACCUMULATE(PRODUCT_LOW, tones_if)
                `ACCUMULATE(PRODUCT_HIGH, tones_if)
            end
        end

        // Figures
        gain_db = db20(amplitude(GAIN_IF, window) / small_v);
        rejection_db = gain_db - db20(amplitude(FUND_IF, window) / small_v);
        gain_change_db = db20(amplitude(LARGE_IF, window) / large_v) - gain_db;
        iso_lo_db = -dbm50(amplitude(LEAK_LO, window));
        iso_2lo_db = -dbm50(amplitude(LEAK_2LO, window));
        offset_mv = offset_sum / window * 1e3;
        fundamental = 0.5 * (amplitude(TONE_LOW, tones_window) + amplitude(TONE_HIGH, tones_window));
        product = amplitude(PRODUCT_LOW, tones_window);
        if (amplitude(PRODUCT_HIGH, tones_window) > product)
            product = amplitude(PRODUCT_HIGH, tones_window);
        iip3_dbm = TONES_DBM + db20(fundamental / product) / 2.0;

        // Take K3 from the model; tests/model.test checks it against the
        // parameters
        k3 = gain_model.K3;
        model_intercept_dbm = available_dbm($sqrt(4.0 / (3.0 * $abs(k3))));

        // Predict the two-tone intercept with the upper tone through the
        // band-pass and each IF tone through the pole, because an IF pole at
        // 100 MHz alone moves the intercept by 0.24 dB.
        lower_v = tones_v * gain_model.tank_normalised(rf_hz);
        upper_v = tones_v * gain_model.tank_normalised(rf_hz + SPACING_HZ);
        tones_wanted = 0.5 * (lower_v * tone_gain(lower_v, upper_v, k3) * pole(if_hz)
            + upper_v * tone_gain(upper_v, lower_v, k3) * pole(if_hz + SPACING_HZ));
        products_wanted = $abs(third_product(lower_v, upper_v, k3)) * pole(if_hz - SPACING_HZ);
        if ($abs(third_product(upper_v, lower_v, k3)) * pole(if_hz + 2.0 * SPACING_HZ) > products_wanted)
            products_wanted = $abs(third_product(upper_v, lower_v, k3)) * pole(if_hz + 2.0 * SPACING_HZ);
        iip3_wanted_dbm = TONES_DBM + db20(tones_wanted / products_wanted) / 2.0;

        $display("gain_db = %.4f", gain_db);
        $display("rejection_db = %.4f", rejection_db);
        $display("gain_change_db = %.4f", gain_change_db);
        $display("iso_lo_db = %.4f", iso_lo_db);
        $display("iso_2lo_db = %.4f", iso_2lo_db);
        $display("offset_mv = %.4f", offset_mv);
        $display("iip3_dbm = %.4f", iip3_dbm);
        $display("model_intercept_dbm = %.4f", model_intercept_dbm);

        // Compare with what the parameters predict
        check("gain_db", gain_db, gain_model.FRONT_GAIN_DB + gain_model.IFAMP_GAIN_DB, 0.05);
        check("rejection_db", rejection_db, gain_model.FRONT_GAIN_DB - gain_model.FRONT_FUND_DB, 0.1);
        check("gain_change_db", gain_change_db, db20(1.0 - 0.75 * k3 * large_v ** 2), 0.05);
        check("iso_lo_db", iso_lo_db, -dbm50(gain_model.LEAK_LO_V), 0.05);
        check("iso_2lo_db", iso_2lo_db, -dbm50(gain_model.LEAK_2LO_V), 0.05);
        check("offset_mv", offset_mv, gain_model.OFFSET_V * 1e3, 1e-3);

        // Skip the intercept of a linear model, whose products are rounding
        if (k3 != 0.0)
            check("iip3_dbm", iip3_dbm, iip3_wanted_dbm, 0.1);
        else
            $display("figlo_tb: linear model, iip3_dbm not checked");
    endtask

    task automatic run_point;
        real rf_hz;
        real lo_hz;
        real if_hz;
        real dbm;
        real port_v;
        real t;
        real angle;
        real total;
        real gain_db;
        int settle;
        int window;

        read_plusarg("rf_hz", 1, rf_hz);
        read_plusarg("lo_hz", 1, lo_hz);
        read_plusarg("dbm", 0, dbm);
        if ($test$plusargs("if_hz"))
            read_plusarg("if_hz", 1, if_hz);
        else
            if_hz = rf_hz - 2.0 * lo_hz;
        if (failures > 0)
            return;

        // Check the window
        need_whole("the RF", rf_hz, POINT_WINDOW_PS);
        need_whole("the LO", lo_hz, POINT_WINDOW_PS);
        need_whole("the IF", if_hz, POINT_WINDOW_PS);
        if (!(if_hz > 0.0))
            fail("if_hz", $sformatf("= %g Hz is not a positive frequency", if_hz));
        if (failures > 0)
            return;

        // Stop the models that this mode leaves idle
        disable fund_model.stepping;
        disable large_model.stepping;
        disable quiet_model.stepping;
        disable tones_model.stepping;

        // Drive one tone and sample
        port_v = port_amplitude(dbm);
        hz[GAIN_IF] = if_hz;
        settle = $rtoi(SETTLE_PS / step_ps + 0.5);
        window = $rtoi(POINT_WINDOW_PS / step_ps + 0.5);
        for (int n = 0; n < settle + window; n++) begin
            t = n * step_ps * 1e-12;
            angle = 2.0 * PI * t;
            lo_phase = lo_hz * t;
            gain_rf = port_v * $cos(rf_hz * angle);
            #(step_ps);
            if (n >= settle) begin
                total = gain_if + gain_leak;
                if (!(total - total == 0.0)) begin
                    watch("if_diff", gain_if);
                    watch("rf_leak", gain_leak);
                end
                `ACCUMULATE(GAIN_IF, gain_if)
            end
        end

        gain_db = db20(amplitude(GAIN_IF, window) / port_v);
        $display("gain_db = %.4f", gain_db);
        $display("port_v = %.6e", port_v);
    endtask

    initial begin
        lo_phase = 0.0;
        gain_rf = 0.0;
        fund_rf = 0.0;
        large_rf = 0.0;
        quiet_rf = 0.0;
        tones_rf = 0.0;
        failures = 0;
        failed = "";
        nonfinite = 0;
        for (int bin = 0; bin < BINS; bin++) begin
            re[bin] = 0.0;
            im[bin] = 0.0;
        end

        // Step on the model's own time step
        step_ps = gain_model.STEP_PS;

        if ($test$plusargs("rf_hz") || $test$plusargs("lo_hz") || $test$plusargs("dbm") || $test$plusargs("if_hz"))
            run_point();
        else
            run_default();

        if (nonfinite > 0)
            fail("output", $sformatf("has %0d samples that are not finite, the first %s", nonfinite, first_nonfinite));

        // End with $fatal on failure, because vvp exits with 0 after $finish
        // whatever was displayed, and with 1 only after $fatal.
        if (failures == 0) begin
            $display("figlo_tb: PASS");
            $finish(0);
        end else begin
            $display("figlo_tb: FAIL%s", failed);
            $fatal(1, "figlo_tb: %0d failures", failures);
        end
    end

    `undef ACCUMULATE

endmodule
