`timescale 1ps / 1fs

module scuwa_model #(
    // defaults are the fit at tt, model/fit_tt.svh
    // stage delay tau(code, vdd) = TAU0_PS + TAU1_PS code + KV_PS_V (vdd - 1.8)
    parameter real TAU0_PS = 75.6,
    parameter real TAU1_PS = 6.255,
    parameter real KV_PS_V = -87.4,
    // closure path over one stage, so that the ring's half period is (10 + KC) tau
    parameter real KC = 1.767,
    // trigger pin to tap 1
    parameter real LEAD_PS = 436.9,

    // finger gates: tap to gate delay at opening and closing, by trigger edge, and 10-90% edge
    parameter real OPEN_RISE_PS = 311.8,
    parameter real CLOSE_RISE_PS = 345.5,
    parameter real OPEN_FALL_PS = 243.7,
    parameter real CLOSE_FALL_PS = 280.4,
    parameter real EDGE_PS = 44.1,

    // finger current kp (vg - vt)^alpha tanh(vd / vk)
    parameter real KP_A = 0.0099851,
    parameter real VT_V = 0.8302,
    parameter real ALPHA = 1.33,
    parameter real VK_V = 0.5125,

    // match: capacitances fitted from the pa block, wires and lx from the board model
    parameter real CD_F = 0.2562e-12,
    parameter real CS_F = 0.3050e-12,
    parameter real CP_F = 0.0700e-12,
    parameter real LX_H = 2.5e-9,
    parameter real RX_OHM = 3.96,
    parameter real LO_H = 1.0e-9,
    parameter real RO_OHM = 0.1,
    parameter real RANT_OHM = 50.0,

    // fixed step, and the longest a pulse may take to settle
    parameter real STEP_PS = 0.5,
    parameter integer SETTLE_STEPS = 200,
    parameter integer MAX_STEPS = 80000
) (
    input  logic       trig,
    input  logic [3:0] tune,
    input  logic [1:0] width,
    input  logic       tx_en,
    input  logic       test_en,
    input  real        vdd,
    output logic       test_out,
    output real        v_antenna,
    output logic       busy
);

    localparam integer FINGERS = 5;

    function real tau_ps(input logic [3:0] code, input real supply);
        return TAU0_PS + TAU1_PS * code + KV_PS_V * (supply - 1.8);
    endfunction

    function integer slots(input logic [1:0] code);
        return code == 2'b00 ? 3 : code == 2'b01 ? 4 : 5;
    endfunction

    // test-mode ring and divide-by-16: the ring's half period is ten stages and the closure
    // path, and TEST_OUT toggles every eighth ring period

    initial test_out = 1'b0;

    always @(posedge test_en) begin : ring
        while (test_en) begin
            #(16.0 * (10.0 + KC) * tau_ps(tune, vdd));
            if (test_en)
                test_out = ~test_out;
        end
    end

    // finger gates, opened from tap 2j+1 and closed from tap 2j+2

    real opens[FINGERS];
    real closes[FINGERS];
    real last_close;

    initial begin
        for (int j = 0; j < FINGERS; j++) begin
            opens[j] = -1.0e9;
            closes[j] = -1.0e9;
        end
        last_close = -1.0e9;
    end

    // only a move between known levels is an edge, not the trigger's first value
    logic last_trig = 1'bx;
    event launched;

    always @(trig) begin
        if ((last_trig === 1'b0 || last_trig === 1'b1) && trig === ~last_trig && tx_en && !test_en) begin : edge_launch
            real tau, open_ps, close_ps;
            tau = tau_ps(tune, vdd);
            open_ps = trig ? OPEN_RISE_PS : OPEN_FALL_PS;
            close_ps = trig ? CLOSE_RISE_PS : CLOSE_FALL_PS;
            for (int j = 0; j < slots(width); j++) begin
                opens[j] = $realtime + LEAD_PS + (2 * j) * tau + open_ps;
                closes[j] = $realtime + LEAD_PS + (2 * j + 1) * tau + close_ps;
                if (closes[j] > last_close)
                    last_close = closes[j];
            end
            -> launched;
        end
        last_trig = trig;
    end

    function real ramp(input real t);
        real x;
        x = t / (EDGE_PS / 0.8) + 0.5;
        return x < 0.0 ? 0.0 : x > 1.0 ? 1.0 : x;
    endfunction

    function real gate_v(input int j, input real t);
        return vdd * (ramp(t - opens[j]) - ramp(t - closes[j]));
    endfunction

    function real finger_a(input real vg, input real vd);
        if (vg <= VT_V || vd <= 0.0)
            return 0.0;
        return KP_A * $pow(vg - VT_V, ALPHA) * $tanh(vd / VK_V);
    endfunction

    function real drain_a(input real t, input real vd);
        real sum;
        sum = 0.0;
        for (int j = 0; j < FINGERS; j++)
            if (t > opens[j] - EDGE_PS && t < closes[j] + EDGE_PS)
                sum += finger_a(gate_v(j, t), vd);
        return sum;
    endfunction

    // match, with vd and vr the drain and output pad, ix the current from the drain through its
    // bond wire and lx to the board supply, io the current through the output bond wire into
    // the antenna:
    //   (cd + cs) vd' - cs vr' = -id - ix
    //   -cs vd' + (cp + cs) vr' = -io
    //   lx ix' = vd - vdd - rx ix
    //   lo io' = vr - (ro + rant) io

    real vd, vr, ix, io;
    event stepped;

    task slope(input real t_ps, input real d_v, input real r_v, input real x_a, input real o_a,
                         output real dd, output real dr, output real dx, output real dout);
        real id, det;
        id = drain_a(t_ps, d_v);
        det = CD_F * CP_F + CS_F * (CD_F + CP_F);
        dd = ((CP_F + CS_F) * (-id - x_a) - CS_F * o_a) / det;
        dr = (-CS_F * (id + x_a) - (CD_F + CS_F) * o_a) / det;
        dx = (d_v - vdd - RX_OHM * x_a) / LX_H;
        dout = (r_v - (RO_OHM + RANT_OHM) * o_a) / LO_H;
    endtask

    task rk4_step(input real t_ps);
        real h, k1d, k1r, k1x, k1o, k2d, k2r, k2x, k2o, k3d, k3r, k3x, k3o, k4d, k4r, k4x, k4o;
        h = STEP_PS * 1.0e-12;
        slope(t_ps, vd, vr, ix, io, k1d, k1r, k1x, k1o);
        slope(t_ps + STEP_PS / 2, vd + h / 2 * k1d, vr + h / 2 * k1r, ix + h / 2 * k1x, io + h / 2 * k1o, k2d, k2r, k2x, k2o);
        slope(t_ps + STEP_PS / 2, vd + h / 2 * k2d, vr + h / 2 * k2r, ix + h / 2 * k2x, io + h / 2 * k2o, k3d, k3r, k3x, k3o);
        slope(t_ps + STEP_PS, vd + h * k3d, vr + h * k3r, ix + h * k3x, io + h * k3o, k4d, k4r, k4x, k4o);
        vd += h / 6 * (k1d + 2 * k2d + 2 * k3d + k4d);
        vr += h / 6 * (k1r + 2 * k2r + 2 * k3r + k4r);
        ix += h / 6 * (k1x + 2 * k2x + 2 * k3x + k4x);
        io += h / 6 * (k1o + 2 * k2o + 2 * k3o + k4o);
    endtask

    function logic at_rest();
        return (vd - vdd) < 1.0e-6 && (vdd - vd) < 1.0e-6 && vr < 1.0e-6 && -vr < 1.0e-6
            && ix < 1.0e-7 && -ix < 1.0e-7 && io < 1.0e-8 && -io < 1.0e-8;
    endfunction

    // the network is integrated from the first gate that opens until it has settled again
    // after the last close; in between it rests at the supply

    initial begin
        vd = 0.0;
        vr = 0.0;
        ix = 0.0;
        io = 0.0;
        v_antenna = 0.0;
        busy = 1'b0;
    end

    always @(launched) begin
        if (!busy) begin : integrate
            integer steps, quiet;
            busy = 1'b1;
            vd = vdd;
            vr = 0.0;
            ix = 0.0;
            io = 0.0;
            steps = 0;
            quiet = 0;
            while (quiet < SETTLE_STEPS) begin
                #(STEP_PS);
                rk4_step($realtime - STEP_PS);
                v_antenna = RANT_OHM * io;
                -> stepped;
                steps++;
                if (steps > MAX_STEPS)
                    $fatal(1, "scuwa_model: the match has not settled %0d steps after an edge", MAX_STEPS);
                quiet = ($realtime > last_close + EDGE_PS && at_rest()) ? quiet + 1 : 0;
            end
            v_antenna = 0.0;
            busy = 1'b0;
        end
    end

endmodule
