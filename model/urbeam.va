// ------------------------------------------------------------------
// urbeam.va  behavioural model of the readout channel
// ------------------------------------------------------------------

`include "disciplines.vams"

module urbeam_va(vdd, vss, det, iref, dac5, dac4, dac3, dac2, dac1, dac0, qw1, qw0,
                 en_bias, replica, preset, hold, arm, count);

    inout  vdd, vss, det, iref, count;
    input  dac5, dac4, dac3, dac2, dac1, dac0, qw1, qw0;
    input  en_bias, replica, preset, hold, arm;
    electrical vdd, vss, det, iref, count;
    electrical dac5, dac4, dac3, dac2, dac1, dac0, qw1, qw0;
    electrical en_bias, replica, preset, hold, arm;

    // states, each a voltage on a node of its own
    electrical gate, gfilt, stage, aout, loop, cmp, latch, ready, ramp1, ramp2, closed, awake;

    // ---------------------------------------------------------------- pad and input
    parameter real r_read  = 10e3     from (0:inf);   // readout resistor R_L
    parameter real c_det   = 100e-15  from [0:inf);   // on-chip capacitance at det
    parameter real c_c     = 1e-12    from (0:inf);   // coupling capacitor Cc
    parameter real c_gate  = 30e-15   from [0:inf);   // gate to ground
    parameter real r_b     = 15e3     from (0:inf);   // gate return resistor Rb
    parameter real c_f     = 0.5e-12  from (0:inf);   // gate bias filter Cf
    parameter real r_f     = 200e3    from (0:inf);   // gate bias filter Rf

    // ---------------------------------------------------------------- amplifier
    parameter real gain    = 130      from (0:inf);   // gate to aout at DC, loop open
    parameter real tau_1   = 20e-9    from (0:inf);   // dominant pole
    parameter real tau_2   = 0.2e-9   from (0:inf);   // second pole
    parameter real n_ut    = 37e-3    from (0:inf);   // Id/gm of the input device
    parameter real v_base  = 0.52     from (0:inf);   // aout held by the load loop
    parameter real v_low   = 0.15     from (0:inf);   // lower end of the swing
    parameter real v_high  = 1.0      from (0:inf);   // upper end of the swing
    parameter real v_edge  = 20e-3    from (0:inf);   // softness of the swing ends

    // ---------------------------------------------------------------- load loop
    parameter real tau_loop = 80e-9   from (0:inf);   // integrator, slow gear
    parameter real gear     = 2.4     from [1:inf);   // gm ratio of the fast gear

    // ---------------------------------------------------------------- comparator and latch
    parameter real v_th    = 0.36     from (0:inf);   // trip point of aout
    parameter real v_od    = 5e-3     from (0:inf);   // overdrive scale of the input stage
    parameter real tau_cmp = 1e-9     from (0:inf);   // input stage
    parameter real tau_set = 0.3e-9   from (0:inf);   // latch set and reset
    parameter real r_count = 1e3      from (0:inf);   // count driver

    // ---------------------------------------------------------------- delay and shunt
    parameter real t_ramp   = 5e-9    from (0:inf);   // one T_d, two half ramps
    parameter real tau_close = 0.2e-9 from (0:inf);   // shunt gate, closing
    parameter real tau_open  = 1.8e-9 from (0:inf);   // shunt gate, opening
    parameter real w_switch  = 0.1    from (0:inf);   // switch turn-on around half the gate swing
    parameter real g_leg0  = 3.6e-3   from [0:inf);   // shunt conductance at qw = 0
    parameter real g_leg1  = 4.6e-3   from [0:inf);   // at qw = 1
    parameter real g_leg2  = 6.0e-3   from [0:inf);   // at qw = 2
    parameter real g_leg3  = 7.6e-3   from [0:inf);   // at qw = 3

    // ---------------------------------------------------------------- DAC and bias
    parameter real i_bit0  = 0.5e-6   from [0:inf);
    parameter real i_bit1  = 1e-6     from [0:inf);
    parameter real i_bit2  = 2e-6     from [0:inf);
    parameter real i_bit3  = 4e-6     from [0:inf);
    parameter real i_bit4  = 8e-6     from [0:inf);
    parameter real i_bit5  = 16e-6    from [0:inf);
    parameter real i_zero  = 0        from [0:inf);   // code 0
    parameter real tau_wake = 60e-9   from (0:inf);   // bias settling after en_bias
    parameter real r_iref  = 600e3    from (0:inf);   // reference input

    // Each state is a voltage on a node of its own with g_state to ground,
    // so a time constant is its capacitance over g_state.
    parameter real g_state = 1e-6     from (0:inf);

    // logic levels
    parameter real v_logic = 20e-3    from (0:inf);   // softness of an input threshold
    parameter real w_state = 0.02     from (0:inf);   // softness of a state threshold

    real supply, half, on_arm, on_hold, on_preset, on_en;
    real i_dac, g_shunt, w1, w0;
    real v_g, pull_up, pull_down, v_stage, v_aout, u;
    real overdrive, set, reset, q, regen, fire, r, rearm, regen_ready;
    real ramp_in, target_close, closing, rate_shunt;

    analog function real step;
        input x, w;
        real x, w;
        begin
            step = 0.5*(1 + tanh(x/w));
        end
    endfunction

    analog begin
        supply = V(vdd, vss);
        half   = 0.5*supply;

        // control inputs
        on_en     = step(V(en_bias, vss) - half, v_logic);
        on_arm    = step(V(arm, vss) - half, v_logic);
        on_hold   = step(V(hold, vss) - half, v_logic);
        on_preset = step(V(preset, vss) - half, v_logic);

        // DAC
        i_dac = i_zero
              + i_bit5*step(V(dac5, vss) - half, v_logic) + i_bit4*step(V(dac4, vss) - half, v_logic)
              + i_bit3*step(V(dac3, vss) - half, v_logic) + i_bit2*step(V(dac2, vss) - half, v_logic)
              + i_bit1*step(V(dac1, vss) - half, v_logic) + i_bit0*step(V(dac0, vss) - half, v_logic);
        I(awake) <+ g_state*(V(awake) - on_en);
        I(awake) <+ g_state*tau_wake*ddt(V(awake));
        I(vdd, det) <+ i_dac*V(awake);
        I(iref, vss) <+ on_en*V(iref, vss)/r_iref;

        // readout resistor and shunt
        w1 = step(V(qw1, vss) - half, v_logic);
        w0 = step(V(qw0, vss) - half, v_logic);
        g_shunt = (1 - w1)*(1 - w0)*g_leg0 + (1 - w1)*w0*g_leg1 + w1*(1 - w0)*g_leg2 + w1*w0*g_leg3;
        I(det, vss) <+ V(det, vss)*(1/r_read + step(V(closed) - 0.5, w_switch)*g_shunt);
        I(det, vss) <+ c_det*ddt(V(det, vss));

        // coupling network
        I(det, gate) <+ c_c*ddt(V(det, gate));
        I(gate, vss) <+ c_gate*ddt(V(gate, vss));
        I(gate, gfilt) <+ V(gate, gfilt)/r_b;
        I(gfilt, vss) <+ V(gfilt, vss)/r_f + c_f*ddt(V(gfilt, vss));

        // gain stage
        // The input device pulls down exponentially with its gate, and each
        // pull fades as aout nears its end of the swing.
        v_g = V(gate, vss);
        v_stage = v_base + V(stage);
        pull_up   = gain*n_ut*step(v_high - v_stage, v_edge);
        pull_down = gain*n_ut*limexp(v_g/n_ut)*step(v_stage - v_low, v_edge);
        u = V(loop);
        I(stage) <+ g_state*(V(stage) - u - pull_up + pull_down);
        I(stage) <+ g_state*tau_1*ddt(V(stage));

        // second pole, aout
        I(aout) <+ g_state*(V(aout) - V(stage));
        I(aout) <+ g_state*tau_2*ddt(V(aout));
        v_aout = v_base + V(aout);

        // load loop, an integrator held at v_base
        // The replica step of the wake is not modelled. The loop state
        // starts at its balance, so replica has no effect.
        I(loop) <+ -g_state*(1 + (gear - 1)*on_preset)*(v_base - v_aout);
        I(loop) <+ g_state*tau_loop*ddt(V(loop));

        // comparator, fire as its state passes one half
        overdrive = v_th - v_aout;
        I(cmp) <+ g_state*(V(cmp) - step(overdrive, v_od));
        I(cmp) <+ g_state*tau_cmp*ddt(V(cmp));

        // ready flag, cleared by the reset and set by fire low after it
        fire = step(V(cmp) - 0.5, w_state);
        reset = 1 - (1 - step(V(ramp2) - 0.5, w_state))*on_arm;
        r = V(ready);
        rearm = (1 - fire)*(1 - reset);
        regen_ready = 4*r*(1 - r)*(r - 0.5);
        I(ready) <+ -g_state*(rearm*(1 - r) - reset*r + regen_ready);
        I(ready) <+ g_state*tau_set*ddt(V(ready));

        // latch, reset dominant, with regeneration toward 0 or 1
        q = V(latch);
        set = fire*step(r - 0.5, w_state)*(1 - reset);
        regen = 4*q*(1 - q)*(q - 0.5);
        I(latch) <+ -g_state*(set*(1 - q) - reset*q + regen);
        I(latch) <+ g_state*tau_set*ddt(V(latch));

        // count driver
        ramp_in = step(q - 0.5, w_state);
        I(count, vss) <+ (V(count, vss) - supply*ramp_in)/r_count;

        // delay chain, two current-starved half ramps
        I(ramp1) <+ -g_state*tanh((ramp_in - V(ramp1))/(2*w_state))/t_ramp;
        I(ramp1) <+ g_state*ddt(V(ramp1));
        I(ramp2) <+ -g_state*tanh((step(V(ramp1) - 0.5, w_state) - V(ramp2))/(2*w_state))/t_ramp;
        I(ramp2) <+ g_state*ddt(V(ramp2));

        // shunt gate, closed by the latch or by hold
        target_close = 1 - (1 - ramp_in)*(1 - on_hold);
        closing = step(target_close - V(closed), w_state);
        rate_shunt = closing/tau_close + (1 - closing)/tau_open;
        I(closed) <+ -g_state*(target_close - V(closed))*rate_shunt;
        I(closed) <+ g_state*ddt(V(closed));
    end

endmodule
