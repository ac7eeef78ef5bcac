// Vesta prescaler timed model

`timescale 1ps/1fs

module vesta_prescaler #(
    parameter real VDD,
    parameter real F_HP,
    parameter real F_LP,
    parameter real VT_PLUS,
    parameter real VT_MINUS,
    parameter real VMIN_50M,
    parameter real VMIN_405M,
    parameter real VMIN_900M,
    parameter real T0,
    parameter real K,
    parameter real I0,
    parameter real C_EFF,
    parameter real I_PD,
    parameter real T_WAKE
) (
    input  real  in_v,
    input  logic pd,
    output logic out = 1'b0,
    output real  idd
);

    localparam real PI = 3.141592653589793;
    localparam real VM = VDD / 2.0;
    localparam real TAU_HP = 1.0 / (2.0 * PI * F_HP);
    localparam real TAU_LP = 1.0 / (2.0 * PI * F_LP);
    localparam real REACH = VT_PLUS - VM > VM - VT_MINUS ? VT_PLUS - VM : VM - VT_MINUS;

    // Interpolate vmin in log f
    function automatic real vmin(real f);
        if (f <= 50e6)
            return VMIN_50M;
        if (f <= 405e6)
            return VMIN_50M + (VMIN_405M - VMIN_50M) * $ln(f / 50e6) / $ln(405e6 / 50e6);
        if (f <= 900e6)
            return VMIN_405M + (VMIN_900M - VMIN_405M) * $ln(f / 405e6) / $ln(900e6 / 405e6);
        return VMIN_900M;
    endfunction

    // Gain of the receiver's pole
    function automatic real lowpass(real f);
        return 1.0 / $sqrt(1.0 + (f / F_LP) * (f / F_LP));
    endfunction

    // Clip to the rails
    function automatic real clip(real v);
        return v < 0.0 ? 0.0 : (v > VDD ? VDD : v);
    endfunction

    // Start running T_WAKE after pd falls
    // An unknown pd counts as power-down.
    logic running;

    initial forever begin
        running = 1'b0;
        wait (pd === 1'b0);
        fork
            #(T_WAKE * 1e12) running = 1'b1;
        join_none
        wait (pd !== 1'b0);
        disable fork;
    end

    // Check the filter corners
    initial
        if (!(F_LP > F_HP))
            $fatal(1, "F_LP (%g Hz) must lie above F_HP (%g Hz)", F_LP, F_HP);

    // High-pass the input, then low-pass it at the receiver's pole
    // in_v is constant between updates, so the high-pass decays over the gap
    // and then takes the step whole, and the low-pass follows that decay in
    // closed form. Both are exact for any update instants.
    real hp = 0.0;
    real hp_next;
    real lp = 0.0;
    real gap;
    real last_in = 0.0;
    real last_time = 0.0;
    real now;
    logic started = 1'b0;

    // Estimate frequency and swing over the last period
    real frequency = 0.0;
    real vpp = 0.0;
    real hp_max = 0.0;
    real hp_min = 0.0;
    real crossing;
    real last_crossing;
    int  crossings = 0;

    always @(in_v) begin
        now = $realtime * 1e-12;

        // Take the first value as the settled DC level
        // Otherwise the DC level enters as a step and decays over several Rfb
        // Cc time constants, which would shift the early delays.
        if (!started) begin
            last_in = in_v;
            started = 1'b1;
        end

        gap = now - last_time;
        lp = lp * $exp(-gap / TAU_LP)
            + hp * TAU_HP / (TAU_HP - TAU_LP) * ($exp(-gap / TAU_HP) - $exp(-gap / TAU_LP));
        hp_next = hp * $exp(-gap / TAU_HP) + (in_v - last_in);

        // Measure at each falling crossing
        if (hp >= 0.0 && hp_next < 0.0) begin
            crossing = last_time + (now - last_time) * hp / (hp - hp_next);
            if (crossings > 0) begin
                frequency = 1.0 / (crossing - last_crossing);
                vpp = hp_max - hp_min;
            end
            crossings = crossings + 1;
            last_crossing = crossing;
            hp_max = hp_next;
            hp_min = hp_next;
        end

        // Track extremes
        if (hp_next > hp_max)
            hp_max = hp_next;
        if (hp_next < hp_min)
            hp_min = hp_next;

        hp = hp_next;
        last_in = in_v;
        last_time = now;
    end

    // Amplify and clip
    // ck rests at VM until a whole input period has been measured, because
    // the gain of a guessed frequency can give a false edge. The gain makes
    // up for the pole, so ck just reaches the thresholds at vmin.
    real gain;
    real ck;

    assign gain = frequency > 0.0 ? 2.0 * REACH / (vmin(frequency) * lowpass(frequency)) : 0.0;
    assign ck = running && frequency > 0.0 ? clip(VM - gain * lp) : VM;

    // Hold both dividers' q low while powered down
    // An unknown pd counts as power-down.
    logic hold;

    assign hold = pd !== 1'b0;

    // Toggle q1 on the Schmitt thresholds
    // schmitt starts high, so the first toggle needs ck below VT_MINUS first.
    logic schmitt = 1'b1;
    logic q1 = 1'b0;

    always_latch begin
        if (hold || ck > VT_PLUS)
            schmitt <= 1'b1;
        else if (ck < VT_MINUS)
            schmitt <= 1'b0;
    end

    always_ff @(posedge schmitt or posedge hold)
        if (hold)
            q1 <= 1'b0;
        else
            q1 <= ~q1;

    // Divide q1 by two
    logic q2 = 1'b0;

    always_ff @(posedge q1 or posedge hold)
        if (hold)
            q2 <= 1'b0;
        else
            q2 <= ~q2;

    // Delay q2 to out
    // Each toggle of q2 reaches out t_d later. The delayed copy is a transport
    // delay, so a new toggle never cancels one still on its way.
    real t_d;
    logic q2_late = 1'b0;

    // Hold t_d at zero or more, because a fitted K below zero (ff_hot) would
    // make it negative for a slow, small input outside the fitted range.
    always @(q2) begin
        t_d = T0 + K / (PI * frequency * vpp);
        if (t_d < 0.0)
            t_d = 0.0;
        q2_late <= #(t_d * 1e12) q2;
    end

    // Keep out low while powered down, and quiet while waking
    // The transistors may still pass an edge that was on its way when pd
    // rose, which the model drops.
    always @(q2_late or hold)
        if (hold)
            out <= 1'b0;
        else if (running)
            out <= q2_late;

    // Draw supply current
    assign idd = pd === 1'b0 ? I0 + C_EFF * VDD * frequency : I_PD;

endmodule
