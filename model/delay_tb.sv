// Vesta model delay testbench
`timescale 1ps/1fs

`ifndef VESTA_MODEL
`define VESTA_MODEL vesta_prescaler_tt
`endif

module delay_tb;
    parameter real FREQUENCY = 405e6;
    parameter real VPP = 0.3;
    parameter real OFFSET = 0.0;
    parameter integer SETTLE = 32;
    parameter integer EDGES = 16;
    parameter real STEP = 2e-12;
    parameter real WAIT = 1e-6;

    localparam real PI = 3.14159265358979;
    localparam real PERIOD = 1e12 / FREQUENCY;

    real in_v = OFFSET;
    logic pd = 0;
    wire out;
    real idd;

    `VESTA_MODEL dut (.in_v(in_v), .pd(pd), .out(out), .idd(idd));

    real last_fall = -1.0;
    real q1_time = -1.0;
    real q1_hop = 0.0;
    logic q1_level;
    logic cause_level = 1'bx;
    real in_q1_sum = 0.0;
    real q1_out_sum = 0.0;
    integer seen = 0;
    integer used = 0;

    // Drive the sine and note each falling mid crossing
    initial begin : source
        real t, value, previous;
        previous = OFFSET;
        forever begin
            #(STEP * 1e12);
            t = $realtime;
            value = OFFSET + 0.5 * VPP * $sin(2.0 * PI * t / PERIOD);
            if (previous > OFFSET && value <= OFFSET)
                last_fall = t - STEP * 1e12 * (OFFSET - value) / (previous - value);
            previous = value;
            in_v = value;
        end
    end

    // Take the in to q1 hop at every toggle of q1
    always @(dut.model.q1) begin
        if ($realtime > 0) begin
            if (last_fall < 0)
                $fatal(1, "q1 toggled at %0.1f ps before any falling crossing of in_v", $realtime);
            q1_time = $realtime;
            q1_level = dut.model.q1;
            q1_hop = q1_time - last_fall;
            if (q1_hop >= 0.5 * PERIOD)
                $fatal(1, "in to q1 hop of %0.1f ps at %0.1f ps is over half an input period", q1_hop, q1_time);
        end
    end

    // Take the q1 to out hop at every out edge after settling
    // The hop is read a femtosecond late, so that a q1 toggle at the same
    // time as the out edge (t_d of zero) has been recorded first.
    always @(out) begin : edge_hops
        real t, hop;
        t = $realtime;
        #0.001;
        if (t > 0)
            seen = seen + 1;
        if (t >= SETTLE * PERIOD) begin
            if (q1_time < 0)
                $fatal(1, "out moved at %0.1f ps before q1 toggled", t);
            hop = t - q1_time;
            if (hop >= PERIOD)
                $fatal(1, "q1 to out hop of %0.1f ps at %0.1f ps is over half a period of q1", hop, t);
            if (cause_level === 1'bx)
                cause_level = q1_level;
            else if (q1_level !== cause_level)
                $fatal(1, "out at %0.1f ps follows a q1 edge of the other direction, so out does not divide q1 by 2", t);
            in_q1_sum = in_q1_sum + q1_hop;
            q1_out_sum = q1_out_sum + hop;
            used = used + 1;
            if (used == EDGES) begin
                $display("delay_in_q1_ps = %0.3f", in_q1_sum / used);
                $display("delay_q1_out_ps = %0.3f", q1_out_sum / used);
                $display("model_delay_ps = %0.3f", (in_q1_sum + q1_out_sum) / used);
                $finish;
            end
        end
    end

    // Check that out starts at a level
    initial begin
        #(PERIOD / 4);
        if (out !== 1'b0 && out !== 1'b1)
            $fatal(1, "out is %b after a quarter period", out);
    end

    // Fail when too few out edges arrive
    initial begin
        #((SETTLE + 4 * (EDGES + 4)) * PERIOD + WAIT * 1e12);
        $fatal(1, "only %0d out edges (%0d after settling) by %0.1f ns at %0.4g Hz and %0.4g Vpp",
            seen, used, $realtime / 1000, FREQUENCY, VPP);
    end
endmodule
