// sinh_bandpass behavioural model

`include "disciplines.vams"

module sinh_bandpass_model(vin, vref, out, outref);
    inout vin, vref, out, outref;
    electrical vin, vref, out, outref;
    electrical vx, vout;
    electrical vout_h, vx_h, vx_l, vout_l;

    parameter real c1 = 3.0e-12 from (0:inf);       // input coupling capacitor, F
    parameter real ct = 3.3e-12 from (0:inf);       // total capacitance on vx, F
    parameter real cl = 6.5e-12 from (0:inf);       // total capacitance on vout, F
    parameter real gh = 25e-9;                      // G_H, vout to vx through its - gate's attenuator, S
    parameter real gmh = 300e-9;                    // G_H's pair, output current per volt between its gates, S
    parameter real ahx = 0.0;                       // vx's divider onto G_H's + gate, less its - gate
    parameter real goh = 0.0;                       // G_H's own output conductance on vx, S
    parameter real glf = 30e-9;                     // G_L from vx, S
    parameter real gld = 6e-9;                      // G_L from vout, S
    parameter real gol = 0.0;                       // G_L's output conductance on vout, S
    parameter real tau_h = 0.0 from [0:inf);        // G_H's mirror lag, s
    parameter real tau_lf = 0.0 from [0:inf);       // G_L's mirror lag from vx, s
    parameter real tau_ld = 0.0 from [0:inf);       // G_L's mirror lag from vout, s
    parameter real ibn = 0.2e-9;                    // sinh scale current, A
    parameter real ut = 28e-3 from (0:inf);         // sinh voltage scale, V (divides)
    parameter real vcentre = 0.0;                   // sinh zero-current point, V
    parameter real vos_h = 0.0;                     // G_H input offset, V
    parameter real vos_l = 0.0;                     // G_L input offset, V
    parameter real abuf = 0.7;                      // buffer gain from vout to out - outref
    parameter real vos_buf = 0.0;                   // out - outref at vout = vref, V
    parameter real vshift = -0.45;                  // outref - vref, V

    // Node equations, every voltage referred to vref:
    //   CT dvx/dt   = -GH (vout_h - vos_h) + gmH ahx vx_h - goH vx + C1 dvin/dt
    //   CL dvout/dt =  GLf (vx_l - vos_l) - GLd vout_l - goL vout - IbN sinh((vout - vcentre)/UT)
    //   out - outref = abuf vout + vos_buf,   outref = vref + vshift
    // vout_h, vx_h, vx_l and vout_l are vout and vx one current-mirror pole
    // later (tau_h dvout_h/dt = vout - vout_h, and so on). The lag is under a
    // degree at f0, but vx and vout are in quadrature there, so it takes about
    // a twentieth of the damping away. ahx is the divider that the wiring
    // makes from vx onto G_H's + gate (less what reaches its - gate), so
    // gmH ahx vx is G_H's answer to vx, in phase with it, and goH is G_H's
    // own output conductance. No conductance or gain is held to a sign; the
    // capacitances must be positive. vin draws no current, and the parameter
    // defaults are placeholders for the fitted values.
    analog begin
        // the OTAs' inputs one mirror pole later; each node holds its
        // voltage referred to vref, through a unit conductance
        I(vout_h) <+ V(vout_h) - V(vout, vref) + tau_h * ddt(V(vout_h));
        I(vx_h) <+ V(vx_h) - V(vx, vref) + tau_h * ddt(V(vx_h));
        I(vx_l) <+ V(vx_l) - V(vx, vref) + tau_lf * ddt(V(vx_l));
        I(vout_l) <+ V(vout_l) - V(vout, vref) + tau_ld * ddt(V(vout_l));

        // vx: charge on CT from G_H through both its gates, its output
        // conductance and C1
        I(vx, vref) <+ ct * ddt(V(vx, vref));
        I(vx, vref) <+ gh * (V(vout_h) - vos_h) - gmh * ahx * V(vx_h) + goh * V(vx, vref);
        I(vx, vref) <+ -c1 * ddt(V(vin, vref));

        // vout: charge on CL from G_L, its output conductance and the sinh damper
        I(vout, vref) <+ cl * ddt(V(vout, vref));
        I(vout, vref) <+ -glf * (V(vx_l) - vos_l) + gld * V(vout_l) + gol * V(vout, vref);
        I(vout, vref) <+ ibn * sinh((V(vout, vref) - vcentre) / ut);

        // buffer and its replica
        V(outref, vref) <+ vshift;
        V(out, outref) <+ abuf * V(vout, vref) + vos_buf;
    end
endmodule
