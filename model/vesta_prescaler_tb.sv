// Vesta prescaler model testbench

`timescale 1ps/1fs

module vesta_prescaler_tb;

    localparam real PI = 3.141592653589793;

    // Sample the sine every 2 ps, on a DC level that the high-pass removes
    localparam real STEP = 2.0;
    localparam real IN_DC = 0.6;

    // Input cycles before and during each check
    localparam int SETTLE = 20;
    localparam int WINDOW = 40;

    // Allowed error of one out period
    localparam real TOLERANCE = 0.005;

    real in_v = IN_DC;
    logic pd = 1'b1;
    logic out;
    real idd;

    `VESTA_MODEL dut (.in_v(in_v), .pd(pd), .out(out), .idd(idd));

    // Drive the sine
    real frequency = 405e6;
    real amplitude = 0.3;
    real phase = 0.0;

    initial forever begin
        #(STEP);
        phase = phase + 2.0 * PI * frequency * STEP * 1e-12;
        if (phase >= 2.0 * PI)
            phase = phase - 2.0 * PI;
        in_v = IN_DC + 0.5 * amplitude * $sin(phase);
    end

    // Record out edges and unknown levels
    real edge_time[$];
    logic edge_level[$];
    logic out_last = 1'b0;
    int unknown = 0;

    always @(out) begin
        if ($isunknown(out))
            unknown++;
        else if (out !== out_last) begin
            edge_time.push_back($realtime);
            edge_level.push_back(out);
            out_last = out;
        end
    end

    // Track the extremes of ck
    logic tracking = 1'b0;
    real ck_min;
    real ck_max;

    always @(dut.model.ck)
        if (tracking) begin
            if (dut.model.ck < ck_min)
                ck_min = dut.model.ck;
            if (dut.model.ck > ck_max)
                ck_max = dut.model.ck;
        end

    int passed = 0;
    int failed = 0;

    function automatic real magnitude(real x);
        return x < 0.0 ? -x : x;
    endfunction

    // Print one check and count it
    task automatic report(string name, string figure, bit ok);
        if (ok)
            passed++;
        else
            failed++;
        $display("%-50s %-52s %s", name, figure, ok ? "PASS" : "FAIL");
    endtask

    // Count out edges from start to stop (ps)
    function automatic int edges_between(real start, real stop);
        int count = 0;
        foreach (edge_time[i])
            if (edge_time[i] >= start && edge_time[i] < stop)
                count++;
        return count;
    endfunction

    // Wait whole input cycles
    task automatic cycles(real count);
        #(count / frequency * 1e12);
    endtask

    // Check every out period of one window against four input periods
    task automatic check_division(string name);
        real start;
        real expected;
        real period;
        real worst;
        real last_rise;
        int periods;

        start = $realtime;
        cycles(WINDOW);
        expected = 4e12 / frequency;
        worst = expected;
        last_rise = -1.0;
        periods = 0;
        foreach (edge_time[i])
            if (edge_time[i] >= start && edge_level[i] === 1'b1) begin
                if (last_rise >= 0.0) begin
                    period = edge_time[i] - last_rise;
                    periods++;
                    if (magnitude(period - expected) > magnitude(worst - expected))
                        worst = period;
                end
                last_rise = edge_time[i];
            end

        report(name,
            $sformatf("%0d periods, worst %.4f ns for %.4f ns", periods, worst * 1e-3, expected * 1e-3),
            periods >= WINDOW / 4 - 1 && magnitude(worst - expected) <= TOLERANCE * expected);
    endtask

    // Divide a 300 mVpp sine
    task automatic divide(real f);
        frequency = f;
        amplitude = 0.3;
        cycles(SETTLE);
        check_division($sformatf("divide by 4 at %.0f MHz, 300 mVpp", f * 1e-6));
    endtask

    // Stay quiet at 0.7 vmin
    task automatic below_vmin(real f, real vmin);
        real start;
        int count;

        frequency = f;
        amplitude = 0.7 * vmin;
        cycles(SETTLE);
        start = $realtime;
        cycles(WINDOW);
        count = edges_between(start, $realtime);
        report($sformatf("no out edge at %.0f MHz, 0.7 vmin", f * 1e-6),
            $sformatf("%.1f mVpp, %0d edges in %0d cycles", amplitude * 1e3, count, WINDOW),
            count == 0);
    endtask

    // Stay quiet for a slow sine inside the hysteresis
    // The sine is sized for 80% of the nearer threshold after the gain that
    // the model takes at 50 MHz and the high-pass loss at 1 MHz. ck must also
    // swing past half of that distance, so a receiver that blocks the input
    // cannot pass.
    task automatic slow_sine();
        real vm;
        real near;
        real far;
        real ratio;
        real start;
        int count;

        vm = dut.model.VDD / 2.0;
        near = dut.model.VT_PLUS - vm;
        far = vm - dut.model.VT_MINUS;
        if (near > far) begin
            near = far;
            far = dut.model.VT_PLUS - vm;
        end
        ratio = 1e6 / dut.model.F_HP;

        frequency = 1e6;
        amplitude = 0.8 * 2.0 * near * dut.model.VMIN_50M / (2.0 * far)
            * $sqrt(1.0 + ratio * ratio) / ratio;
        cycles(2);

        start = $realtime;
        ck_min = dut.model.VDD;
        ck_max = 0.0;
        tracking = 1'b1;
        cycles(3);
        tracking = 1'b0;
        count = edges_between(start, $realtime);

        report("no out edge for a slow sine inside VT- to VT+",
            $sformatf("1 MHz, %.1f mVpp, ck %.3f to %.3f V, %0d edges", amplitude * 1e3, ck_min, ck_max, count),
            count == 0 && ck_min > dut.model.VT_MINUS && ck_max < dut.model.VT_PLUS
                && ck_min < vm - 0.5 * near && ck_max > vm + 0.5 * near);
    endtask

    // Hold pd high, then check that out rests low, and idd
    task automatic power_down(real duration, string when);
        real start;
        int count;

        pd = 1'b1;
        #1;
        start = $realtime;
        #(duration);
        count = edges_between(start, $realtime);

        report($sformatf("out low in power-down %s", when),
            $sformatf("%0d edges in %.0f ns, out = %b", count, duration * 1e-3, out),
            count == 0 && out === 1'b0);
        report($sformatf("idd in power-down %s", when),
            $sformatf("%.2f nA for I_PD %.2f nA", idd * 1e9, dut.model.I_PD * 1e9),
            magnitude(idd - dut.model.I_PD) <= 1e-3 * dut.model.I_PD);
    endtask

    // Release pd, then check the quiet time and the division after it
    task automatic wake(string when);
        real start;
        int count;

        pd = 1'b0;
        start = $realtime;
        #(dut.model.T_WAKE * 1e12);
        count = edges_between(start, $realtime);
        report($sformatf("no out edge before T_WAKE %s", when),
            $sformatf("%0d edges in %.1f ns", count, dut.model.T_WAKE * 1e9),
            count == 0);

        cycles(SETTLE);
        check_division($sformatf("divide by 4 after T_WAKE %s", when));
    endtask

    // Run the checks
    real expected;

    initial begin
        #1;
        report("out at time 0", $sformatf("out = %b", out), out === 1'b0);

        power_down(200e3, "from time 0");
        wake("from time 0");

        expected = dut.model.I0 + dut.model.C_EFF * dut.model.VDD * frequency;
        report("idd at 405 MHz",
            $sformatf("%.2f uA for %.2f uA", idd * 1e6, expected * 1e6),
            magnitude(idd - expected) <= 0.01 * expected);

        divide(50e6);
        divide(405e6);
        divide(900e6);

        below_vmin(50e6, dut.model.VMIN_50M);
        below_vmin(405e6, dut.model.VMIN_405M);
        below_vmin(900e6, dut.model.VMIN_900M);

        slow_sine();

        // Raise pd just after a q1 rise, while an out edge is on its way
        frequency = 405e6;
        amplitude = 0.3;
        cycles(SETTLE);
        fork
            @(posedge dut.model.q1);
            cycles(8);
        join_any
        disable fork;
        power_down(100e3, "with an edge on its way");
        wake("after running");

        report("out never X or Z", $sformatf("%0d unknown levels, out = %b", unknown, out),
            unknown == 0 && !$isunknown(out));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0)
            $fatal(1, "%0d model checks failed", failed);
        $finish(0);
    end

endmodule
