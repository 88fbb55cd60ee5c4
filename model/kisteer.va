//============================================================================
// kisteer.va               Behavioural model of the kisteer switch
//============================================================================

`include "disciplines.vams"
`include "constants.vams"

module kisteer_va(rfin_p, rfin_n, rfa_p, rfa_n, rfb_p, rfb_n, ctrl, eco, pd, iref, vcc, gnd);

inout rfin_p, rfin_n, rfa_p, rfa_n, rfb_p, rfb_n, ctrl, eco, pd, iref, vcc, gnd;
electrical rfin_p, rfin_n, rfa_p, rfa_n, rfb_p, rfb_n, ctrl, eco, pd, iref, vcc, gnd;

// delay chains, then core and output network sections of each port
electrical delay1, delay2, delay3;
electrical release1, release2, release3;
electrical core_a, core_b, net_a, net_b;
electrical recovery_a, recovery_b;
electrical awake;

//----------------------------------------------------------------------------
// Parameters
//----------------------------------------------------------------------------

// pass gain and isolation at 24.125 GHz, 100 ohm differential
(*units="dB", desc="pass gain, fast mode"*)              parameter real gain_fast_db  = -0.5    from (-40:20);
(*units="dB", desc="pass gain, economy mode"*)           parameter real gain_eco_db   = -1.0    from (-40:20);
(*units="dB", desc="isolation to the off port, fast"*)   parameter real iso_fast_db   = 40      from [0:200);
(*units="dB", desc="isolation to the off port, economy"*) parameter real iso_eco_db   = 40      from [0:200);

// control path
(*units="",   desc="receiver threshold over VCC"*)       parameter real vth_ratio     = 0.5     from (0:1);
(*units="V",  desc="receiver transition width"*)         parameter real vth_width     = 0.02    from (0:inf);
(*units="F",  desc="capacitance of each control input"*) parameter real c_control     = 30e-15  from [0:inf);
(*units="s",  desc="delay section, fast mode"*)          parameter real tau_delay_fast = 20e-12 from (0:inf);
(*units="s",  desc="delay section, economy mode"*)       parameter real tau_delay_eco  = 30e-12 from (0:inf);
(*units="s",  desc="release section, fast mode"*)        parameter real tau_release_fast = 10e-12 from (0:inf);
(*units="s",  desc="release section, economy mode"*)     parameter real tau_release_eco  = 10e-12 from (0:inf);

// core switching, each port
(*units="s",  desc="core turn-on, fast mode"*)           parameter real tau_on_fast   = 12e-12  from (0:inf);
(*units="s",  desc="core turn-off, fast mode"*)          parameter real tau_off_fast  = 15e-12  from (0:inf);
(*units="s",  desc="core turn-on, economy mode"*)        parameter real tau_on_eco    = 25e-12  from (0:inf);
(*units="s",  desc="core turn-off, economy mode"*)       parameter real tau_off_eco   = 30e-12  from (0:inf);

// recovery of the deselected emitter node, each port
(*units="s",  desc="emitter node recovery, fast mode"*)  parameter real tau_recovery_fast = 1.5e-12 from (0:inf);
(*units="s",  desc="emitter node recovery, economy mode"*) parameter real tau_recovery_eco = 4e-12  from (0:inf);
(*units="",   desc="node excursion over VT, fast mode"*) parameter real excursion_fast = 10      from (0:inf);
(*units="",   desc="node excursion over VT, economy"*)   parameter real excursion_eco  = 10      from (0:inf);
(*units="s",  desc="delay advance, unrecovered, fast"*)  parameter real advance_fast  = 0       from [0:inf);
(*units="s",  desc="delay advance, unrecovered, economy"*) parameter real advance_eco  = 0       from [0:inf);

// output matching network, from its half bandwidth
(*units="s",  desc="output network envelope section"*)   parameter real tau_network   = 10e-12  from (0:inf);

// power-down
(*units="s",  desc="wake-up from power-down"*)           parameter real tau_wake      = 1.5e-9  from (0:inf);
(*units="s",  desc="entry into power-down"*)             parameter real tau_sleep     = 100e-12 from (0:inf);

// supply and ports
(*units="A",  desc="supply current, fast, port A"*)      parameter real idd_fast_a    = 9e-3    from [0:inf);
(*units="A",  desc="supply current, fast, port B"*)      parameter real idd_fast_b    = 9e-3    from [0:inf);
(*units="A",  desc="supply current, economy, port A"*)   parameter real idd_eco_a     = 6e-3    from [0:inf);
(*units="A",  desc="supply current, economy, port B"*)   parameter real idd_eco_b     = 6e-3    from [0:inf);
(*units="A",  desc="supply current, power-down"*)        parameter real idd_pd        = 5e-6    from [0:inf);
(*units="Ohm",desc="RF port resistance per pin"*)        parameter real r_port        = 50      from (0:inf);
(*units="Ohm",desc="IREF input resistance"*)             parameter real r_ref         = 20e3    from (0:inf);

// numerical scale of the state nodes
`define SCALE 1e-12
`define SHARP 0.02

// median of three equal sections, in their time constant, and the
// earliest crossing that an unrecovered node may ask of them
`define CHAIN_MEDIAN 2.67406
`define CHAIN_FLOOR  1.1

analog begin : model

    real threshold, select_b, economy, down;
    real tau_delay, tau_release, tau_on, tau_off, gain, leak;
    real tau_recovery, excursion, advance, reach_a, reach_b, level_a, level_b;
    real chosen_a, chosen_b, released, target_a, target_b, tau_a, tau_b;
    real idd_a, idd_b, idd_awake;
    real vin, out_a, out_b;

    //------------------------------------------------------------------------
    // Control inputs
    //------------------------------------------------------------------------

    threshold = vth_ratio * V(vcc, gnd);
    select_b  = 0.5 * (1 + tanh((V(ctrl, gnd) - threshold) / vth_width));
    economy   = 0.5 * (1 + tanh((V(eco, gnd)  - threshold) / vth_width));
    down      = 0.5 * (1 + tanh((V(pd, gnd)   - threshold) / vth_width));

    I(ctrl, gnd) <+ ddt(c_control * V(ctrl, gnd));  // input capacitance
    I(eco, gnd)  <+ ddt(c_control * V(eco, gnd));
    I(pd, gnd)   <+ ddt(c_control * V(pd, gnd));

    tau_delay   = tau_delay_fast   + economy * (tau_delay_eco   - tau_delay_fast);
    tau_release = tau_release_fast + economy * (tau_release_eco - tau_release_fast);
    tau_on    = tau_on_fast    + economy * (tau_on_eco    - tau_on_fast);
    tau_off   = tau_off_fast   + economy * (tau_off_eco   - tau_off_fast);
    tau_recovery = tau_recovery_fast + economy * (tau_recovery_eco - tau_recovery_fast);
    excursion = excursion_fast + economy * (excursion_eco - excursion_fast);
    advance   = advance_fast   + economy * (advance_eco   - advance_fast);
    gain      = pow(10, (gain_fast_db + economy * (gain_eco_db - gain_fast_db)) / 20);
    leak      = pow(10, -(iso_fast_db + economy * (iso_eco_db - iso_fast_db)) / 20);

    //------------------------------------------------------------------------
    // Control delay
    //------------------------------------------------------------------------

    // Two chains of three equal sections, each followed by a smooth
    // threshold at half the swing. The old pair lets go after the release
    // chain and the new pair conducts after the longer delay chain, so a
    // port turns on when both chains select it and off when either leaves.
    I(delay1) <+ `SCALE * ddt(V(delay1));
    I(delay1) <+ `SCALE * (V(delay1) - select_b) / tau_delay;
    I(delay2) <+ `SCALE * ddt(V(delay2));
    I(delay2) <+ `SCALE * (V(delay2) - V(delay1)) / tau_delay;
    I(delay3) <+ `SCALE * ddt(V(delay3));
    I(delay3) <+ `SCALE * (V(delay3) - V(delay2)) / tau_delay;

    I(release1) <+ `SCALE * ddt(V(release1));
    I(release1) <+ `SCALE * (V(release1) - select_b) / tau_release;
    I(release2) <+ `SCALE * ddt(V(release2));
    I(release2) <+ `SCALE * (V(release2) - V(release1)) / tau_release;
    I(release3) <+ `SCALE * ddt(V(release3));
    I(release3) <+ `SCALE * (V(release3) - V(release2)) / tau_release;

    // An emitter node that has not recovered since its port was let go
    // needs less of the delay chain. The chain's threshold is moved to the
    // level it reaches earlier by the advance, so the delay falls linearly
    // with the node's shortfall. The floor keeps the threshold of an
    // unrecovered node well clear of the idle level of the chain.
    reach_a = `CHAIN_MEDIAN - advance * (1 - V(recovery_a)) / tau_delay;
    reach_b = `CHAIN_MEDIAN - advance * (1 - V(recovery_b)) / tau_delay;
    reach_a = `CHAIN_FLOOR + 0.5 * (reach_a - `CHAIN_FLOOR + sqrt(pow(reach_a - `CHAIN_FLOOR, 2) + 0.01));
    reach_b = `CHAIN_FLOOR + 0.5 * (reach_b - `CHAIN_FLOOR + sqrt(pow(reach_b - `CHAIN_FLOOR, 2) + 0.01));
    level_a = 1 - exp(-reach_a) * (1 + reach_a + 0.5 * reach_a * reach_a);
    level_b = 1 - exp(-reach_b) * (1 + reach_b + 0.5 * reach_b * reach_b);

    chosen_a = 0.5 * (1 + tanh(((1 - level_a) - V(delay3)) / `SHARP));
    chosen_b = 0.5 * (1 + tanh((V(delay3) - level_b) / `SHARP));
    released = 0.5 * (1 + tanh((V(release3) - 0.5) / `SHARP));
    target_a = chosen_a * (1 - released);
    target_b = chosen_b * released;

    //------------------------------------------------------------------------
    // Core sections
    //------------------------------------------------------------------------

    // Turn-on and turn-off time constants differ, blended by the sign of
    // the step so that the section stays smooth.
    tau_a = tau_off + (tau_on - tau_off) * 0.5 * (1 + tanh((target_a - V(core_a)) / `SHARP));
    tau_b = tau_off + (tau_on - tau_off) * 0.5 * (1 + tanh((target_b - V(core_b)) / `SHARP));

    I(core_a) <+ `SCALE * ddt(V(core_a));
    I(core_a) <+ `SCALE * (V(core_a) - target_a) / tau_a;
    I(core_b) <+ `SCALE * ddt(V(core_b));
    I(core_b) <+ `SCALE * (V(core_b) - target_b) / tau_b;

    //------------------------------------------------------------------------
    // Recovery of the deselected emitter nodes
    //------------------------------------------------------------------------

    // A let-go node is charged by its own pair, whose current decays as
    // CE VT / t, so the rate falls exponentially with the recovered share
    // and the node follows ln(1 + t / tau_recovery) / excursion up to its
    // idle level. A selected node is pulled back at the core's turn-on rate.
    I(recovery_a) <+ `SCALE * ddt(V(recovery_a));
    I(recovery_a) <+ `SCALE * V(core_a) * V(recovery_a) / tau_on;
    I(recovery_a) <+ -`SCALE * (1 - V(core_a)) * (exp(-excursion * V(recovery_a)) - exp(-excursion))
                     / (excursion * tau_recovery);
    I(recovery_b) <+ `SCALE * ddt(V(recovery_b));
    I(recovery_b) <+ `SCALE * V(core_b) * V(recovery_b) / tau_on;
    I(recovery_b) <+ -`SCALE * (1 - V(core_b)) * (exp(-excursion * V(recovery_b)) - exp(-excursion))
                     / (excursion * tau_recovery);

    //------------------------------------------------------------------------
    // Output networks and power-down
    //------------------------------------------------------------------------

    I(net_a) <+ `SCALE * ddt(V(net_a));
    I(net_a) <+ `SCALE * (V(net_a) - V(core_a)) / tau_network;
    I(net_b) <+ `SCALE * ddt(V(net_b));
    I(net_b) <+ `SCALE * (V(net_b) - V(core_b)) / tau_network;

    // The time constant follows PD itself, not the sign of the step, so
    // that the last percent of the entry into power-down is not slowed
    // towards the wake-up rate and the supply settles at idd_pd.
    I(awake) <+ `SCALE * ddt(V(awake));
    I(awake) <+ `SCALE * (V(awake) - (1 - down)) / (tau_sleep + (tau_wake - tau_sleep) * (1 - down));

    //------------------------------------------------------------------------
    // RF ports
    //------------------------------------------------------------------------

    vin   = V(rfin_p, rfin_n);
    out_a = vin * (gain * V(net_a) * V(awake) + leak);
    out_b = vin * (gain * V(net_b) * V(awake) + leak);

    I(rfin_p, gnd) <+ V(rfin_p, gnd) / r_port;  // matched input
    I(rfin_n, gnd) <+ V(rfin_n, gnd) / r_port;

    // Each pin drives its own load through r_port, so the differential
    // output across matched loads is the output voltage itself.
    I(rfa_p, gnd) <+ (V(rfa_p, gnd) - out_a) / r_port;
    I(rfa_n, gnd) <+ (V(rfa_n, gnd) + out_a) / r_port;
    I(rfb_p, gnd) <+ (V(rfb_p, gnd) - out_b) / r_port;
    I(rfb_n, gnd) <+ (V(rfb_n, gnd) + out_b) / r_port;

    //------------------------------------------------------------------------
    // Supply and reference
    //------------------------------------------------------------------------

    idd_a     = idd_fast_a + economy * (idd_eco_a - idd_fast_a);
    idd_b     = idd_fast_b + economy * (idd_eco_b - idd_fast_b);
    idd_awake = idd_a + select_b * (idd_b - idd_a);

    I(vcc, gnd)  <+ idd_pd + V(awake) * (idd_awake - idd_pd);
    I(iref, gnd) <+ V(iref, gnd) / r_ref;

end // model

endmodule
