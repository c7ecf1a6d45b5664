// blquad: behavioural model of the quaternary Schmitt trigger with its two LDOs -- Verilog-A
// for openvaf.  in 0,1,2,3 V -> out vdd3, vdd2, vdd1, vss; vdd2/vdd1 made on chip from vdd33.
// Parameter values are written by blquad/top/vamodel.py from transistor-level
// characterisation; do not edit them by hand.
//
// Trigger.  Each of the three loops k compares vin with a threshold inside its span
// (loop 3: vss..vdd1, loop 2: vdd1..vdd2, loop 1: vdd2..vdd3):
//     vt = lo + vt_a + vt_b * (hi - lo)          (rising and falling thresholds apart)
// (near zero span, as while the rails are down, the two meet rather than cross)
// The comparators trip in weak inversion, so the trip is not a fixed delay: a state q
// integrates a rate that grows exponentially with the overdrive x and saturates at 1/ts
// when the input is driven hard (strong inversion and the logic chain):
//     dq/dt = (exp(x/(n*UT)) - 1) / (tw + ts*exp(x/(n*UT)))
// q runs 0 -> 1 while vin is above the rising threshold (x = vin - vt_rise) and 1 -> 0 while
// it is below the falling one (x = vt_fall - vin); the loop flips when q reaches the far end
// (within dq).  Below the threshold the rate is negative (down to -1/tw), so the DC threshold
// is vt itself, and a ramp trips later the faster it is.  n is an effective slope factor:
// the loop's own positive feedback makes the trip steeper than one device's n*UT.
// On the block's own LDO rails (not with core_only) the trip sees less overdrive:
//     x -> x - deg * (1 - exp(-x/(n*UT)))   above the threshold, unchanged below it
// In the last ~5 ns before a flip a comparator draws 50-80 uA of transition current from its
// upper rail into its lower one; the LDOs, stiff at DC, give way by 5-10 mV at those rates,
// against the input.  A ramp, which dwells in that region, trips later; a 1 V step hardly
// notices; the DC thresholds stay where they are.
// The flipped loops select one output switch: its rail through a resistance that depends on
// the level and on whether the switch sources or sinks, into the load plus cout.
//
// Enable (en, logic on vdd33).  Each of the LDO rails and the trigger's own supply (vdd3
// through the block's header) starts t_d after en rises and then settles as one time
// constant tau to its final value (LDOs: gain * vdd3, from the reference divider); when en
// falls each decays with t_off.  The LDOs source from vdd33 and sink to vss through rout.
// Disabled, the trigger is unpowered and its output held at vss; the supplies draw i_off.
// core_only = 1 leaves out the LDOs and the supply currents: the trigger core alone (qst),
// its rails brought to the pins.

`include "disciplines.vams"

// one loop: state q (0..1) integrates the trip rate, latch b (0/1) flips at the ends of q
`define LOOP(q, b, lo, hi, vtr_a, vtr_b, nr, twr, tsr, degr, vtf_a, vtf_b, nf, twf, tsf, degf) \
    span = V(hi, lo); \
    vt_rise = V(lo) + vtr_a + vtr_b * span; \
    vt_fall = V(lo) + vtf_a + vtf_b * span; \
    x_rise = V(vin) - max(vt_rise, (vt_rise + vt_fall) / 2); \
    x_fall = min(vt_fall, (vt_rise + vt_fall) / 2) - V(vin); \
    flip = clamp01(V(b)); \
    rise = trip_rate(degenerated(x_rise, nr * $vt, (1 - core_only) * degr), nr * $vt, twr, tsr); \
    fall = trip_rate(degenerated(x_fall, nf * $vt, (1 - core_only) * degf), nf * $vt, twf, tsf); \
    rate = (1 - flip) * rise - flip * fall; \
    step_max = min(step_max, dq / max((1 - flip) * rise + flip * fall, 1e3)); \
    I(q) <+ C_STATE * (ddt(V(q)) - rate + (V(q) - flip) / T_REST) \
            + C_STATE / T_CLAMP * (max(V(q) - 1, 0) + min(V(q), 0)); \
    I(b) <+ C_STATE * (ddt(V(b)) + (V(b) - step((V(b) - 0.5 + step((V(q) - 1 + dq) / (dq / 4)) \
                                                   - step((dq - V(q)) / (dq / 4))) / 0.05)) / T_LATCH);

// one output switch: vout is driven towards v_rail (current from the pin `rail`) through
// r_src when it is below, r_snk when above
`define SWITCH(rail, v_rail, w, r_src, r_snk) \
    I(vout, rail) <+ (w) * (V(vout) - (v_rail)) / (V(vout) < (v_rail) ? r_src : r_snk);

// a start-up state y (0..1): with `on`, d counts up to 1 in t_d, then y rises with tau;
// without, d resets at once and y decays with t_off
`define START(d, y, t_d, tau, t_off) \
    I(d) <+ C_STATE * (ddt(V(d)) - (on / t_d - (1 - on) / T_LATCH)) \
            + C_STATE / T_CLAMP * (max(V(d) - 1, 0) + min(V(d), 0)); \
    started = step((V(d) - 1 + dq) / (dq / 40)); \
    I(y) <+ C_STATE * (ddt(V(y)) - (started - V(y)) / (started * tau + (1 - started) * t_off));

// one LDO rail: held at its target through rout; what it sources is drawn from vdd33
`define LDO(rail, target, rout) \
    I(rail, vss) <+ (1 - core_only) * (V(rail, vss) - (target)) / rout; \
    I(vdd33, vss) <+ (1 - core_only) * max((target) - V(rail, vss), 0) / rout;

module blquad(vin, vout, en, vdd33, vdd3, vdd2, vdd1, vss);
    inout vin, vout, en, vdd33, vdd3, vdd2, vdd1, vss;
    electrical vin, vout, en, vdd33, vdd3, vdd2, vdd1, vss;
    electrical q1, b1, q2, b2, q3, b3;     // loop states (V = dimensionless 0..1)
    electrical d2, y2, d1, y1, dq3, yq3;   // start-up states of vdd2, vdd1, the trigger supply

    parameter integer core_only = 0 from [0:1];

    // numerical constants of the state equations (not device figures)
    // F: the states are charges on this capacitance, large enough that the simulator's
    // truncation-error control (chgtol 1e-14 C) follows them through a flip
    parameter real C_STATE = 10e-12;
    parameter real T_CLAMP = 1e-12;      // s, how fast q is held inside 0..1
    parameter real T_REST = 1e-3;        // s, q drifts to its loop's state (defines DC, far slower than any trip)
    parameter real T_LATCH = 10e-12;     // s, latch flip time (well below every measured delay)
    parameter real T_EDGE = 20e-12;      // s, time step while vout moves (resolves its edges)
    parameter real dq = 0.02;            // q travel short of the far end at which the loop flips

    // thresholds: vt = lo + vt_a + vt_b * span (V, V, V/V)
    parameter real vtr3_a = -0.02033;
    parameter real vtr3_b = 0.67;
    parameter real vtf3_a = 0.03367;
    parameter real vtf3_b = 0.31;
    parameter real vtr2_a = -0.02033;
    parameter real vtr2_b = 0.67;
    parameter real vtf2_a = 0.043;
    parameter real vtf2_b = 0.3;
    parameter real vtr1_a = -0.02033;
    parameter real vtr1_b = 0.67;
    parameter real vtf1_a = 0.03233;
    parameter real vtf1_b = 0.31;
    // trip dynamics: slope factor n (1), weak-inversion time tw (s), saturated time ts (s)
    parameter real nr3 = 3.408 from (0:inf);
    parameter real twr3 = 2.91e-08 from (0:inf);
    parameter real tsr3 = 3.261e-09 from (0:inf);
    parameter real nf3 = 1.377 from (0:inf);
    parameter real twf3 = 6.717e-08 from (0:inf);
    parameter real tsf3 = 1.694e-09 from (0:inf);
    parameter real nr2 = 3.081 from (0:inf);
    parameter real twr2 = 1.961e-08 from (0:inf);
    parameter real tsr2 = 2.54e-09 from (0:inf);
    parameter real nf2 = 2.401 from (0:inf);
    parameter real twf2 = 2.027e-07 from (0:inf);
    parameter real tsf2 = 5.893e-09 from (0:inf);
    parameter real nr1 = 2.814 from (0:inf);
    parameter real twr1 = 2.586e-08 from (0:inf);
    parameter real tsr1 = 1.59e-09 from (0:inf);
    parameter real nf1 = 2.228 from (0:inf);
    parameter real twf1 = 2.813e-07 from (0:inf);
    parameter real tsf1 = 3.684e-09 from (0:inf);
    // overdrive the trip loses on the block's own LDO rails (V; not with core_only)
    parameter real degr3 = 0.005369;
    parameter real degf3 = 0.01416;
    parameter real degr2 = 0.02539;
    parameter real degf2 = 0.008361;
    parameter real degr1 = 0.008312;
    parameter real degf1 = 0.005851;
    // output switches (Ohm): source = vout pulled up to the rail, sink = pulled down
    parameter real r3_src = 943.3 from (0:inf);
    parameter real r2_src = 2062 from (0:inf);
    parameter real r2_snk = 1311 from (0:inf);
    parameter real r1_src = 790.3 from (0:inf);
    parameter real r1_snk = 1053 from (0:inf);
    parameter real r0_snk = 645.1 from (0:inf);
    parameter real cout = 1.121e-13 from [0:inf);   // F, the trigger core's own output capacitance
    parameter real cout_block = 6.517e-14 from [0:inf);      // F, the block's vout route beyond the core (not with core_only)

    // LDO rails: final value gain * vdd3 (V/V), output resistance (Ohm)
    parameter real gain2 = 0.6646 from (0:1];
    parameter real gain1 = 0.3322 from (0:1];
    parameter real rout2 = 0.3918 from (0:inf);
    parameter real rout1 = 0.2428 from (0:inf);
    // start-up after en rises: delay (s), time constant (s); decay after en falls (s)
    parameter real td2 = 2.761e-08 from (0:inf);
    parameter real tau2 = 1.643e-08 from (0:inf);
    parameter real toff2 = 1.905e-08 from (0:inf);
    parameter real td1 = 2.339e-08 from (0:inf);
    parameter real tau1 = 1.762e-08 from (0:inf);
    parameter real toff1 = 1.577e-08 from (0:inf);
    parameter real tdq = 2.941e-08 from (0:inf);     // the trigger's supply (its level 3)
    parameter real tauq = 2.277e-08 from (0:inf);
    parameter real toffq = 6.462e-09 from (0:inf);
    // supply currents (A) enabled (static input) and disabled
    parameter real i33_on = 0.0003507 from [0:inf);
    parameter real i3_on = 1.502e-05 from [0:inf);
    parameter real i33_off = 6.328e-11 from [0:inf);
    parameter real i3_off = 7.786e-12 from [0:inf);

    real span, vt_rise, vt_fall, x_rise, x_fall, flip, rise, fall, rate;   // one loop
    real t1, t2, t3, w1, w2, w3, v3;                                          // output switches
    real on, started, step_max;

    // rate of q (1/s) at overdrive x; exponent limited so that exp() stays finite
    analog function real trip_rate;
        input x, nvt, tw, ts;
        real x, nvt, tw, ts, e;
        begin
            e = exp(min(-x / nvt, 80));
            trip_rate = (1 - e) / (tw * e + ts);
        end
    endfunction

    // overdrive x less what the rails take from it: deg * (1 - exp(-x/nvt)) above the
    // threshold, nothing below (|deg| < nvt keeps it monotonic, the DC threshold stays)
    analog function real degenerated;
        input x, nvt, deg;
        real x, nvt, deg;
        degenerated = x - deg * (1 - exp(-max(x, 0) / nvt));
    endfunction

    analog function real step;             // smooth 0 -> 1 around z = 0
        input z;
        real z;
        step = 0.5 * (1 + tanh(z));
    endfunction

    analog function real clamp01;
        input v;
        real v;
        clamp01 = min(max(v, 0), 1);
    endfunction

    analog begin
        step_max = 1;
        on = step((V(en, vss) - 0.5 * V(vdd33, vss)) / 0.02);    // CMOS logic input on vdd33
        `START(d2, y2, td2, tau2, toff2)
        `START(d1, y1, td1, tau1, toff1)
        `START(dq3, yq3, tdq, tauq, toffq)
        `LDO(vdd2, gain2 * V(vdd3, vss) * V(y2), rout2)
        `LDO(vdd1, gain1 * V(vdd3, vss) * V(y1), rout1)
        I(vdd33, vss) <+ (1 - core_only) * (on * i33_on + (1 - on) * i33_off);
        I(vdd3, vss) <+ (1 - core_only) * (on * i3_on + (1 - on) * i3_off);

        `LOOP(q3, b3, vss, vdd1, vtr3_a, vtr3_b, nr3, twr3, tsr3, degr3, vtf3_a, vtf3_b, nf3, twf3, tsf3, degf3)
        `LOOP(q2, b2, vdd1, vdd2, vtr2_a, vtr2_b, nr2, twr2, tsr2, degr2, vtf2_a, vtf2_b, nf2, twf2, tsf2, degf2)
        `LOOP(q1, b1, vdd2, vdd3, vtr1_a, vtr1_b, nr1, twr1, tsr1, degr1, vtf1_a, vtf1_b, nf1, twf1, tsf1, degf1)
        // thermometer code of the flipped loops -> one switch on (loop 3 flips first); level 3
        // is the trigger's own supply, down while disabled (as are the LDO rails)
        t3 = clamp01(V(b3));
        t2 = clamp01(V(b2));
        t1 = clamp01(V(b1));
        w3 = 1 - t3;
        w2 = max(t3 - t2, 0);
        w1 = max(t2 - t1, 0);
        v3 = V(vss) + V(vdd3, vss) * V(yq3);
        `SWITCH(vdd3, v3, w3, r3_src, r3_src)
        `SWITCH(vdd2, V(vdd2), w2, r2_src, r2_snk)
        `SWITCH(vdd1, V(vdd1), w1, r1_src, r1_snk)
        `SWITCH(vss, V(vss), t1, r0_snk, r0_snk)
        if (abs(V(vout) - (w3 * v3 + w2 * V(vdd2) + w1 * V(vdd1) + t1 * V(vss))) > 0.01)
            step_max = min(step_max, T_EDGE);
        $bound_step(step_max);     // once: openvaf keeps only the last call
        I(vout, vss) <+ ddt((cout + (1 - core_only) * cout_block) * V(vout, vss));
    end
endmodule
