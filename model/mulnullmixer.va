// mulnullmixer behavioural model

`include "disciplines.vams"
`include "constants.vams"

module mulnullmixer(vdd, vss, rfp, rfn, lop, lon, ifp, ifn, vcm, iref, pd, fast);
    inout vdd, vss, rfp, rfn, lop, lon, ifp, ifn, vcm, iref, pd, fast;
    electrical vdd, vss, rfp, rfn, lop, lon, ifp, ifn, vcm, iref, pd, fast;
    electrical fp, fn, bias, quad, lag, gate;

    // 0 runs the LO through the quad, 1 is the baseband equivalent with the LO averaged
    parameter integer baseband = 0 from [0:1];

    // held-LO core
    parameter real gm1 = 13e-3 from (0:inf);
    parameter real r_out = 2.2e3 from (0:inf);
    parameter real c_out = 0.5e-12 from [0:inf);
    parameter real vos = 0.0;
    parameter real i_offset = 0.0;

    // commutation by the quad
    parameter real lo_held = 0.5 from (0:inf);
    parameter real lo_soft = 0.0625 from (0:inf);
    parameter real lo_overlap = 0.0 from [0:inf);
    parameter real g_overlap = 0.0;
    parameter real g_overlap_if = 0.0;
    parameter real tau_if = 0.16e-6 from (0:inf);
    parameter real lo_window = 0.1 from (0:inf);
    parameter real tau_quad = 1e-12 from (0:inf);

    // LO averages for the baseband mode: the quad's efficiency and the overlap window's share
    parameter real eta = 0.99 from (0:inf);
    parameter real lo_share = 0.25 from [0:1];

    // offset loop
    parameter real g_sense = 10e-3;
    parameter real r_filter = 3.3e6 from (0:inf);
    parameter real c_filter = 48e-12 from (0:inf);
    parameter real bypass_ratio = 20.0 from [1:inf);
    parameter real c_kick = 0.0;
    parameter real r_clear = 10e3 from (0:inf);
    parameter real tau_gate = 41e-9 from (0:inf);

    // bias and supply
    parameter real tau_bias = 50e-9 from (0:inf);
    parameter real idd = 4e-3 from [0:inf);
    parameter real r_iref = 25e3 from (0:inf);

    // input ports
    parameter real v_gate = 0.5;
    parameter real r_gate = 10e3 from (0:inf);
    parameter real c_gate = 0.1e-12 from [0:inf);
    parameter real v_soft = 0.05 from (0:inf);

    real half, powered_down, bypassed, on, shunt;
    real vin, commuted, i_signal, i_correct, g_filter;

    // soft dead zone: the quad passes no current near the LO crossing
    analog function real commute;
        input x, soft, overlap;
        real x, soft, overlap;
        begin
            commute = 0.5 * (tanh((x - overlap) / soft) + tanh((x + overlap) / soft));
        end
    endfunction

    analog begin
        // decode pd and fast
        half = 0.5 * V(vdd, vss);
        powered_down = 0.5 * (1.0 + tanh((V(pd, vss) - half) / v_soft));
        bypassed = 0.5 * (1.0 + tanh((V(fast, vss) - half) / v_soft));

        // bias start-up as a first-order lag
        I(bias, vss) <+ V(bias, vss) - (1.0 - powered_down);
        I(bias, vss) <+ tau_bias * ddt(V(bias, vss));
        on = V(bias, vss);

        // commutate through a node of its own
        // Its picosecond lag makes the time step follow the quad's edges, which a 10 ps step
        // would otherwise sample too coarsely for the current's fundamental.
        if (baseband == 0) begin
            I(quad, vss) <+ V(quad, vss) - commute(V(lop, lon), lo_soft, lo_overlap) / commute(lo_held, lo_soft, lo_overlap);
            shunt = on * exp(-pow(V(lop, lon) / lo_window, 2));
        end else begin
            I(quad, vss) <+ V(quad, vss);
            shunt = on * lo_share;
        end
        I(quad, vss) <+ tau_quad * ddt(V(quad, vss));
        commuted = V(quad, vss);

        // Gm current, exactly gm1 * vin with the LO held
        // The baseband mode takes the RF ports as the IF envelope and drops vos, which the running LO
        // chops to its harmonics.
        if (baseband == 0) begin
            vin = V(rfp, rfn) + vos;
            i_signal = on * gm1 * vin * commuted;
        end else begin
            vin = V(rfp, rfn);
            i_signal = on * gm1 * vin * 2.0 / `M_PI * eta;
        end

        // correction current through the injection gate line's pole
        I(gate, vss) <+ V(gate, vss) - V(fp, fn);
        I(gate, vss) <+ tau_gate * ddt(V(gate, vss));
        i_correct = on * g_sense * V(gate, vss);

        // load each output to vcm, with the offset current of the open loop
        I(ifp, vss) <+ (V(ifp, vss) - V(vcm, vss)) / r_out - 0.5 * (i_signal + on * i_offset - i_correct);
        I(ifn, vss) <+ (V(ifn, vss) - V(vcm, vss)) / r_out + 0.5 * (i_signal + on * i_offset - i_correct);
        I(ifp, vss) <+ c_out * ddt(V(ifp, vss));
        I(ifn, vss) <+ c_out * ddt(V(ifn, vss));

        // quad overlap joins the outputs near each LO crossing, or by its mean share
        I(ifp, ifn) <+ shunt * g_overlap * V(ifp, ifn);

        // add the overlap's IF part through a lag, so that it is off at DC
        I(lag, vss) <+ V(lag, vss) - V(ifp, ifn);
        I(lag, vss) <+ tau_if * ddt(V(lag, vss));
        I(ifp, ifn) <+ shunt * g_overlap_if * (V(ifp, ifn) - V(lag, vss));

        // filter, fast shorts part of each resistor
        g_filter = (1.0 + (bypass_ratio - 1.0) * bypassed) / r_filter;
        I(ifp, fp) <+ g_filter * V(ifp, fp);
        I(ifn, fn) <+ g_filter * V(ifn, fn);
        I(fp, fn) <+ c_filter * ddt(V(fp, fn));

        // charge of the bypass switches as fast moves
        I(fp, fn) <+ c_kick * ddt(V(fast, vss));

        // discharge the filter in power-down
        I(fp, vcm) <+ powered_down / r_clear * V(fp, vcm);
        I(fn, vcm) <+ powered_down / r_clear * V(fn, vcm);

        // gate bias, bias input and supply
        I(rfp, vss) <+ (V(rfp, vss) - v_gate) / r_gate + c_gate * ddt(V(rfp, vss));
        I(rfn, vss) <+ (V(rfn, vss) - v_gate) / r_gate + c_gate * ddt(V(rfn, vss));
        I(iref, vss) <+ V(iref, vss) / r_iref;
        I(vdd, vss) <+ on * idd;
    end
endmodule
