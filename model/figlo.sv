// FIGLO real-number model

`timescale 1ps/1fs

module figlo #(
    parameter real RF_HZ,
    parameter real FUND_HZ,
    parameter real IF_HZ,
    parameter real FRONT_GAIN_DB,
    parameter real FRONT_FUND_DB,
    parameter real FRONT_IIP3_V,
    parameter real IFAMP_GAIN_DB,
    parameter real IFAMP_POLE_HZ,
    parameter real IFAMP_IIP3_V,
    parameter real TANK_HZ,
    parameter real TANK_Q,
    parameter real LEAK_LO_V,
    parameter real LEAK_2LO_V,
    parameter real OFFSET_V,
    parameter real STEP_PS = 1.0
) (
    input real rf,
    input real lo_phase,
    output real if_diff,
    output real rf_leak
);

    localparam real PI = 3.14159265358979323846;
    localparam real STEP_S = STEP_PS * 1e-12;

    // Tank band-pass, bilinear prewarped at w0
    localparam real W0 = 2.0 * PI * TANK_HZ;
    localparam real BW = W0 / TANK_Q;
    localparam real WARP = W0 / $tan(W0 * STEP_S / 2.0);

    // Evaluate H at the warped frequency, which gives the discrete filter's
    // own response, so the normalised gain at RF_HZ is exactly 1 in simulation.
    function automatic real tank(input real f);
        real w;
        w = WARP * $tan(PI * f * STEP_S);
        return BW * w / $hypot(W0 * W0 - w * w, BW * w);
    endfunction

    function automatic real tank_normalised(input real f);
        return tank(f) / tank(RF_HZ);
    endfunction

    // Bilinear coefficients over A0, normalised at RF_HZ
    localparam real A0 = WARP * WARP + BW * WARP + W0 * W0;
    localparam real A1 = 2.0 * (W0 * W0 - WARP * WARP) / A0;
    localparam real A2 = (WARP * WARP - BW * WARP + W0 * W0) / A0;
    localparam real B0 = BW * WARP / A0 / tank(RF_HZ);

    // Compression, u = b - K3 b^3, with each block's k3 from its two-tone
    // intercept, k3 = 4 / (3 IIP3^2), negative for an intercept given negative
    // (an expanding third order), and the two blocks in cascade.
    function automatic real third(input real iip3_v);
        return (iip3_v < 0.0 ? -4.0 : 4.0) / (3.0 * iip3_v * iip3_v);
    endfunction

    localparam real G_FRONT = 10.0 ** (FRONT_GAIN_DB / 20.0);
    localparam real G_IFAMP = 10.0 ** (IFAMP_GAIN_DB / 20.0);
    localparam real K3_FRONT = third(FRONT_IIP3_V);
    localparam real K3_IFAMP = third(IFAMP_IIP3_V);
    localparam real K3 = K3_FRONT + G_FRONT ** 2 * K3_IFAMP;

    // Hold u at its peak beyond the turning point b = 1 / sqrt(3 K3)
    localparam bit CLAMPED = K3 > 0.0;
    localparam real X_MAX = CLAMPED ? 1.0 / $sqrt(3.0 * K3) : 0.0;
    localparam real U_MAX = 2.0 / 3.0 * X_MAX;

    // Fundamental LO path
    localparam real R = 10.0 ** ((FRONT_FUND_DB - FRONT_GAIN_DB) / 20.0) / tank_normalised(FUND_HZ);

    // IF pole, exact exponential
    localparam real POLE = $exp(-2.0 * PI * IFAMP_POLE_HZ * STEP_S);

    // Write |1 - p exp(-jwT)|^2 with the sine so that it does not cancel
    // when the pole lies far below the step rate.
    function automatic real ifamp(input real f);
        return (1.0 - POLE) / $sqrt((1.0 - POLE) ** 2 + 4.0 * POLE * $sin(PI * f * STEP_S) ** 2);
    endfunction

    localparam real IF_SCALE = G_FRONT * G_IFAMP / ifamp(IF_HZ);

    real state_1;
    real state_2;
    real band;
    real squeezed;
    real at_lo;
    real at_2lo;
    real mixed;
    real low;

    // Refuse a step that would stall the loop below
    initial
        if (!(STEP_PS > 0.0))
            $fatal(1, "figlo: STEP_PS = %g is not a positive time step", STEP_PS);

    // Refuse an intercept of zero, which gives an infinite k3
    initial begin
        if (FRONT_IIP3_V == 0.0)
            $fatal(1, "figlo: FRONT_IIP3_V = 0 is not an intercept");
        if (IFAMP_IIP3_V == 0.0)
            $fatal(1, "figlo: IFAMP_IIP3_V = 0 is not an intercept");
    end

    // Sample half a step after the inputs change, so that a source driving
    // on the step never races the model.
    initial begin : stepping
        #(STEP_PS / 2.0);
        forever begin
            // Band-pass, transposed direct form
            band = B0 * rf + state_1;
            state_1 = state_2 - A1 * band;
            state_2 = -B0 * rf - A2 * band;

            // Compression
            if (CLAMPED && (band >= X_MAX || band <= -X_MAX))
                squeezed = band > 0.0 ? U_MAX : -U_MAX;
            else
                squeezed = band * (1.0 - K3 * band * band);

            // Mix, taking the 2 f_LO cosine from the double-angle identity
            // because each system function call is slow in vvp
            at_lo = $cos(2.0 * PI * lo_phase);
            at_2lo = 2.0 * at_lo * at_lo - 1.0;
            mixed = 2.0 * squeezed * at_2lo + R * 2.0 * squeezed * at_lo;

            // IF
            low = POLE * low + (1.0 - POLE) * mixed;
            if_diff = IF_SCALE * low + OFFSET_V;

            // Leakage
            rf_leak = LEAK_LO_V * at_lo + LEAK_2LO_V * at_2lo;

            #(STEP_PS);
        end
    end

endmodule
