// ------------------------------------------------------------------------------
// snare_band.va: behavioural model of the snare-band PA
// ------------------------------------------------------------------------------
// Continuous-time only (OpenVAF): no cross, timer, transition, idtmod or absdelay.

`include "disciplines.vams"
`include "constants.vams"

module snare_band(rfin, rfout, vdd, vss, pd);
    inout rfin, rfout, vdd, vss, pd;
    electrical rfin, rfout, vdd, vss, pd;
    electrical port_l, port_c, pole1, pole2, out_l, state;

    // ---- input port: series R, L, C to vss --------------------------------------
    (* type="instance" *) parameter real rin   = 50     from (0:inf);   // ohm
    (* type="instance" *) parameter real lin   = 0      from [0:inf);   // H
    (* type="instance" *) parameter real cin   = 1e-9   from (0:inf);   // F

    // ---- two-pole transconductance ----------------------------------------------
    (* type="instance" *) parameter real gm    = 0.1    from (0:inf);   // S, output current per input volt at DC
    (* type="instance" *) parameter real fp1   = 10e9   from (0:inf);   // Hz, driver pole
    (* type="instance" *) parameter real fp2   = 10e9   from (0:inf);   // Hz, power-stage pole

    // ---- output: Rapp AM-AM; series R, L to vss, shunt C -------------------------
    (* type="instance" *) parameter real isat  = 0.03   from (0:inf);   // A, saturated output current
    (* type="instance" *) parameter real p     = 2      from (0:inf);   // Rapp smoothness
    (* type="instance" *) parameter real rout  = 100    from (0:inf);   // ohm
    (* type="instance" *) parameter real lout  = 0      from [0:inf);   // H
    (* type="instance" *) parameter real cout  = 0      from [0:inf);   // F

    // ---- supply current ---------------------------------------------------------
    (* type="instance" *) parameter real iq    = 0.035  from [0:inf);   // A, quiescent
    (* type="instance" *) parameter real k     = 0;                     // A of supply per A of |i_out|
    (* type="instance" *) parameter real iq_pd = 0.9e-3 from [0:inf);   // A, in power-down

    // ---- power-down: state s, 0 down, 1 up --------------------------------------
    (* type="instance" *) parameter real tau_wake  = 10e-9 from (0:inf);  // s, pd low
    (* type="instance" *) parameter real tau_sleep = 1e-9  from (0:inf);  // s, pd high
    (* type="instance" *) parameter real vpd_soft  = 0.05  from (0:inf);  // V, pd threshold's width

    real x, i_out, up, tau, s;

    analog begin
        // input port
        I(rfin, port_l)   <+ V(rfin, port_l) / rin;
        V(port_l, port_c) <+ lin * ddt(I(port_l, port_c));
        I(port_c, vss)    <+ cin * ddt(V(port_c, vss));

        // two poles, unit resistance at each node
        I(pole1, vss) <+ V(pole1, vss) - V(rfin, vss)
                         + ddt(V(pole1, vss)) / (`M_TWO_PI * fp1);
        I(pole2, vss) <+ V(pole2, vss) - V(pole1, vss)
                         + ddt(V(pole2, vss)) / (`M_TWO_PI * fp2);

        // power-down: s follows up, 1 with pd under half the supply, through one
        // pole whose time constant is tau_wake there and tau_sleep with pd high
        up  = 0.5 * (1 - tanh((V(pd, vss) - 0.5 * V(vdd, vss)) / vpd_soft));
        tau = up * tau_wake + (1 - up) * tau_sleep;
        I(state, vss) <+ V(state, vss) - up + tau * ddt(V(state, vss));
        s   = V(state, vss);

        // AM-AM, scaled by the state: the bias current sets gain and saturation alike
        x     = gm * V(pole2, vss);
        i_out = s * x / pow(1 + pow(abs(x) / isat, 2 * p), 1 / (2 * p));

        // output current into rfout, output impedance
        I(vss, rfout)   <+ i_out;
        V(rfout, out_l) <+ lout * ddt(I(rfout, out_l));
        I(out_l, vss)   <+ V(out_l, vss) / rout;
        I(rfout, vss)   <+ cout * ddt(V(rfout, vss));

        // supply
        I(vdd, vss) <+ iq_pd + s * (iq - iq_pd) + k * abs(i_out);
    end
endmodule
