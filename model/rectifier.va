`include "disciplines.vams"
`include "constants.vams"

// a state node relaxes to its target in tau; states run from 0 to 1 and are read as volts
`define relax(node, target, tau) I(node) <+ scale * (V(node) - (target)); I(node) <+ scale * (tau) * ddt(V(node));
`define step(x) (0.5 * (1 + tanh(x)))

module kanuka_rectifier_model(ac1, ac2, vout, vss, vref);
    inout ac1, ac2, vout, vss, vref;
    electrical ac1, ac2, vout, vss, vref;

    // comparator trips, delayed decisions, lock-out and on latches
    electrical trip1, trip2, decision1, decision2, arm1, arm2, on1, on2;
    // power pmos gates, in volts
    electrical gate1, gate2;
    electrical ready, short_decision, short_switch;

    // power devices, each resistance taken at a gate drive of drive_v
    (* type = "instance", units = "ohm" *) parameter real mp_resistance = 1.35 from (0:inf);
    (* type = "instance", units = "V" *) parameter real mp_threshold = 1.0 from [0:inf);
    (* type = "instance", units = "ohm" *) parameter real mn_resistance = 1.1 from (0:inf);
    (* type = "instance", units = "V" *) parameter real mn_threshold = 0.8 from [0:inf);
    (* type = "instance", units = "ohm" *) parameter real short_resistance = 2.19 from (0:inf);
    (* type = "instance", units = "V" *) parameter real drive_v = 3.3 from (0:inf);

    // comparator
    (* type = "instance", units = "V" *) parameter real turn_on_v = 0.12;
    (* type = "instance", units = "V" *) parameter real turn_off_v = 0.07;
    (* type = "instance", units = "s" *) parameter real turn_on_delay = 13e-9 from (0:inf);
    (* type = "instance", units = "s" *) parameter real turn_off_delay = 13e-9 from (0:inf);
    // the comparator wakes and the lock-out re-arms below this share of the rail
    (* type = "instance" *) parameter real rearm_ratio = 0.42 from (0:1);

    // gate drive
    (* type = "instance", units = "C" *) parameter real gate_charge = 25e-12 from (0:inf);
    (* type = "instance", units = "s" *) parameter real gate_time = 0.5e-9 from (0:inf);

    // junctions: drain-to-well emitter of the vertical pnp, and the low-side n+ drains
    (* type = "instance", units = "A" *) parameter real pnp_saturation = 1e-14 from (0:inf);
    (* type = "instance" *) parameter real pnp_emission = 1.0 from (0:inf);
    (* type = "instance" *) parameter real pnp_beta = 5 from (0:inf);
    (* type = "instance", units = "A" *) parameter real low_saturation = 1e-13 from (0:inf);
    (* type = "instance" *) parameter real low_emission = 1.0 from (0:inf);

    // controller current: bias and shorting comparator, and each comparator while awake
    (* type = "instance", units = "A" *) parameter real idle_current = 40e-6 from [0:inf);
    (* type = "instance", units = "A" *) parameter real awake_current = 100e-6 from [0:inf);

    // shorting comparator, at a reference of reference_v
    (* type = "instance", units = "V" *) parameter real short_trip_v = 3.75 from (0:inf);
    (* type = "instance", units = "V" *) parameter real short_release_v = 3.65 from (0:inf);
    (* type = "instance", units = "V" *) parameter real reference_v = 1.2 from (0:inf);
    (* type = "instance", units = "s" *) parameter real short_delay = 100e-9 from (0:inf);
    (* type = "instance", units = "s" *) parameter real release_delay = 10e-9 from (0:inf);

    // ready
    (* type = "instance", units = "V" *) parameter real ready_rise_v = 2.2 from (0:inf);
    (* type = "instance", units = "V" *) parameter real ready_fall_v = 1.76 from (0:inf);
    (* type = "instance", units = "s" *) parameter real ready_time = 1e-6 from (0:inf);

    // off-state conductance from each ac node to vss; without it the pickup's common mode floats
    // while every device is off, which leaves the matrix singular at the cold corner
    (* type = "instance", units = "S" *) parameter real leakage = 1e-9 from [0:inf);

    // smoothing
    (* type = "instance", units = "V" *) parameter real trip_width = 2e-3 from (0:inf);
    (* type = "instance", units = "V" *) parameter real channel_width = 30e-3 from (0:inf);
    (* type = "instance", units = "s" *) parameter real logic_time = 0.2e-9 from (0:inf);

    (* desc = "pmos current from ac1 to vout", units = "A" *) real mp1_current;
    (* desc = "pmos current from ac2 to vout", units = "A" *) real mp2_current;
    (* desc = "junction current from ac1", units = "A" *) real pnp1_current;
    (* desc = "junction current from ac2", units = "A" *) real pnp2_current;
    (* desc = "controller current", units = "A" *) real controller_current;

    real scale, rail, drop1, drop2, wake1, wake2, threshold, enable, rise, fall;
    real mp_gain, mn_gain, drive_capacitance, drive_conductance, source, overdrive;

    analog function real softplus;
        input x, width;
        real x, width;
        if (x > 0)
            softplus = x + width * ln(1 + exp(-x / width));
        else
            softplus = width * ln(1 + exp(x / width));
    endfunction

    // logic on states from 0 to 1
    analog function real either;
        input a, b;
        real a, b;
        either = a + b - a * b;
    endfunction

    analog function real level;
        input x;
        real x;
        level = `step((x - 0.5) / 0.1);
    endfunction

    // rate of a delay state that ramps to 1 in twice rise while its input is high, and to 0 in
    // twice fall while it is low, so that it passes half way a delay after its input
    analog function real ramp;
        input state, in, rise, fall;
        real state, in, rise, fall;
        ramp = in * tanh((1 - state) / 0.02) / (2 * rise) - (1 - in) * tanh(state / 0.02) / (2 * fall);
    endfunction

    analog begin
        scale = 1e-3;
        rail = V(vout, vss);
        drop1 = V(ac1, vout);
        drop2 = V(ac2, vout);

        // comparators trip on the drop, with the latch's hysteresis from Von to Voff
        threshold = turn_on_v - (turn_on_v - turn_off_v) * V(trip1);
        `relax(trip1, `step((drop1 - threshold) / trip_width), logic_time)
        threshold = turn_on_v - (turn_on_v - turn_off_v) * V(trip2);
        `relax(trip2, `step((drop2 - threshold) / trip_width), logic_time)

        // comparator delays, less the share of the logic and the gate's edge in the measured delay
        rise = max(turn_on_delay - ln(2) * (gate_time + 2 * logic_time), 0.1e-9);
        fall = max(turn_off_delay - ln(2) * (gate_time + 2 * logic_time), 0.1e-9);
        I(decision1) <+ scale * rise * (ddt(V(decision1)) - ramp(V(decision1), V(trip1), rise, fall));
        I(decision2) <+ scale * rise * (ddt(V(decision2)) - ramp(V(decision2), V(trip2), rise, fall));

        // ready from the rail
        threshold = ready_rise_v - (ready_rise_v - ready_fall_v) * V(ready);
        `relax(ready, `step((rail - threshold) / 20e-3), ready_time)

        // shorting: hold turns the pmos off at once, the switches follow slowly and release fast
        threshold = (short_trip_v - (short_trip_v - short_release_v) * V(short_decision)) * V(vref, vss) / reference_v;
        `relax(short_decision, V(ready) * `step((rail - threshold) / trip_width), logic_time)
        `relax(short_switch, V(short_decision),
               release_delay + (short_delay - release_delay) * `step((V(short_decision) - V(short_switch)) / 0.05))
        enable = V(ready) * (1 - V(short_decision));

        // lock-out: arm while the ac node is below the wake level, cleared by a turn-on;
        // on = decision and (arm or on)
        wake1 = `step((V(ac1, vss) - rearm_ratio * rail) / 50e-3);
        wake2 = `step((V(ac2, vss) - rearm_ratio * rail) / 50e-3);
        `relax(arm1, level(either(1 - wake1, V(arm1) * (1 - V(on1)))), 5 * logic_time)
        `relax(arm2, level(either(1 - wake2, V(arm2) * (1 - V(on2)))), 5 * logic_time)
        `relax(on1, level(level(V(decision1)) * enable * either(V(arm1), V(on1))), logic_time)
        `relax(on2, level(level(V(decision2)) * enable * either(V(arm2), V(on2))), logic_time)

        // gate drivers: the gate is pulled to the rail or to vss, and its capacitance draws
        // gate_charge from the rail each pulse; the pull-up and pull-down switch on a sharper
        // step of the on state than the state itself settles to, so that they never conduct together
        drive_capacitance = gate_charge / drive_v;
        drive_conductance = drive_capacitance / gate_time;
        I(vout, gate1) <+ `step((0.5 - V(on1)) / 0.02) * drive_conductance * V(vout, gate1);
        I(gate1, vss) <+ `step((V(on1) - 0.5) / 0.02) * drive_conductance * V(gate1, vss);
        I(gate1, vss) <+ drive_capacitance * ddt(V(gate1, vss));
        I(vout, gate2) <+ `step((0.5 - V(on2)) / 0.02) * drive_conductance * V(vout, gate2);
        I(gate2, vss) <+ `step((V(on2) - 0.5) / 0.02) * drive_conductance * V(gate2, vss);
        I(gate2, vss) <+ drive_capacitance * ddt(V(gate2, vss));

        // power pmos: the source is whichever of ac and vout is higher
        mp_gain = 1 / (mp_resistance * (drive_v - mp_threshold));
        source = max(V(ac1), V(vout));
        mp1_current = mp_gain * softplus(source - V(gate1) - mp_threshold, channel_width) * drop1;
        source = max(V(ac2), V(vout));
        mp2_current = mp_gain * softplus(source - V(gate2) - mp_threshold, channel_width) * drop2;
        I(ac1, vout) <+ mp1_current;
        I(ac2, vout) <+ mp2_current;

        // low-side pair, each gated by the other ac node
        mn_gain = 1 / (mn_resistance * (drive_v - mn_threshold));
        overdrive = V(ac2) - min(V(ac1), V(vss)) - mn_threshold;
        I(ac1, vss) <+ mn_gain * softplus(overdrive, channel_width) * V(ac1, vss);
        overdrive = V(ac1) - min(V(ac2), V(vss)) - mn_threshold;
        I(ac2, vss) <+ mn_gain * softplus(overdrive, channel_width) * V(ac2, vss);

        // shorting switches
        I(ac1, vss) <+ (V(short_switch) / short_resistance + leakage) * V(ac1, vss);
        I(ac2, vss) <+ (V(short_switch) / short_resistance + leakage) * V(ac2, vss);

        // drain pnp: emitter at the drain, base on vout, collector on vss
        pnp1_current = pnp_saturation * (limexp(drop1 / (pnp_emission * $vt)) - 1);
        pnp2_current = pnp_saturation * (limexp(drop2 / (pnp_emission * $vt)) - 1);
        I(ac1, vout) <+ pnp1_current / (pnp_beta + 1);
        I(ac1, vss) <+ pnp1_current * pnp_beta / (pnp_beta + 1);
        I(ac2, vout) <+ pnp2_current / (pnp_beta + 1);
        I(ac2, vss) <+ pnp2_current * pnp_beta / (pnp_beta + 1);

        // low-side drains to the substrate
        I(vss, ac1) <+ low_saturation * (limexp(V(vss, ac1) / (low_emission * $vt)) - 1);
        I(vss, ac2) <+ low_saturation * (limexp(V(vss, ac2) / (low_emission * $vt)) - 1);

        // controller, fading out with the rail
        controller_current = (idle_current + awake_current * (wake1 + wake2)) * tanh(max(rail, 0) / 0.3);
        I(vout, vss) <+ controller_current;
    end
endmodule
