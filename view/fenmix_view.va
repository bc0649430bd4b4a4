// Fenmix behavioural view

`include "constants.vams"
`include "disciplines.vams"

// odd limiter, linear to within (x/limit)^8 / 8 of x below its limit and smooth beyond it
`define SOFTCLIP(x, limit) ((x) / pow(1.0 + pow((x) / (limit), 8), 0.125))

// smooth logic level of a control pin, 0 below half the supply and 1 above it
`define LEVEL(v, vdd, width) (0.5 * (1.0 + tanh(((v) - 0.5 * (vdd)) / (width))))

module fenmix_view(VDD, VSS, RFP, RFN, LOP, LON, IREF, EN, IFP, IFN, DEGP, DEGN, TAIL, LOBP, LOBN, LOBUF, IFW);
inout VDD, VSS, RFP, RFN, LOP, LON, IREF, EN, IFP, IFN, DEGP, DEGN, TAIL, LOBP, LOBN, LOBUF, IFW;
electrical VDD, VSS, RFP, RFN, LOP, LON, IREF, EN, IFP, IFN, DEGP, DEGN, TAIL, LOBP, LOBN, LOBUF, IFW;
electrical rfp_s, rfn_s, lop_s, lon_s, lobp_s, lobn_s, limited, load, follower;

// input pins: a shunt conductance to the pin's DC level and a series R C, each pin in differential drive
parameter real rf_gdc = 0.0 from [0:inf);
parameter real rf_vdc = 0.0;
parameter real rf_rs = 100.0 from (0:inf);
parameter real rf_cs = 100e-15 from (0:inf);
parameter real lo_gdc = 0.0 from [0:inf);
parameter real lo_vdc = 0.0;
parameter real lo_rs = 100.0 from (0:inf);
parameter real lo_cs = 100e-15 from (0:inf);
parameter real lob_gdc = 20e-3 from [0:inf);
parameter real lob_vdc = 0.0;
parameter real lob_rs = 100.0 from (0:inf);
parameter real lob_cs = 100e-15 from (0:inf);

// transconductor: small-signal gm and the current at which its tanh saturates, one for each mode
parameter real gm = 5e-3 from (0:inf);
parameter real isat = 2e-3 from (0:inf);
parameter real isat_lobuf = 2e-3 from (0:inf);
parameter real isat_wide = 2e-3 from (0:inf);

// commutation: knee of the direct LO, knee and edge of the limited LO, conversion scale of each
parameter real vk_lo = 0.2 from (0:inf);
parameter real vk_lob = 5e-3 from (0:inf);
parameter real tau_lob = 50e-12 from (0:inf);
parameter real kc = 0.5 from (0:inf);
parameter real kc_lobuf = 0.5 from (0:inf);

// IF: differential load of each IF mode, follower gain, pole, output resistance and level
parameter real rl = 700.0 from (0:inf);
parameter real cl = 1e-12 from [0:inf);
parameter real rl_wide = 700.0 from (0:inf);
parameter real cl_wide = 0.5e-12 from [0:inf);
parameter real a_if = 0.9 from (0:inf);
parameter real a_if_wide = 0.9 from (0:inf);
parameter real tau_if = 0.3e-9 from [0:inf);
parameter real tau_if_wide = 0.2e-9 from [0:inf);
parameter real ro = 100.0 from (0:inf);
parameter real ro_wide = 100.0 from (0:inf);
parameter real v_if = 0.7 from (0:inf);
parameter real v_if_wide = 0.7 from (0:inf);
parameter real v_swing = 0.6 from (0:inf);
parameter real r_off = 1e6 from (0:inf);

// supply, tail and reference: current of each mode, the disabled current, the tail's current and level
parameter real idd = 4e-3 from (0:inf);
parameter real idd_lobuf = 7e-3 from (0:inf);
parameter real idd_wide = 5e-3 from (0:inf);
parameter real idd_off = 1e-9 from [0:inf);
parameter real i_tail = 2e-3 from (0:inf);
parameter real v_tail = 0.2 from (0:inf);
parameter real i_ref = 10e-6 from (0:inf);
parameter real v_ref = 0.6 from (0:inf);
parameter real g_ref_off = 1e-12 from [0:inf);
parameter real v_logic = 0.05 from (0:inf);

real vdd, enabled, buffered, wide;
real saturation, drain, direct_lo, conversion, current;
real g_load, c_load, gain, g_out, level, swing;

analog begin
    // mode and enable, as smooth levels of their pins
    vdd = V(VDD, VSS);
    enabled = `LEVEL(V(EN, VSS), vdd, v_logic);
    buffered = `LEVEL(V(LOBUF, VSS), vdd, v_logic);
    wide = `LEVEL(V(IFW, VSS), vdd, v_logic);

    // input pins
    I(RFP, VSS) <+ rf_gdc * (V(RFP, VSS) - rf_vdc);
    I(RFN, VSS) <+ rf_gdc * (V(RFN, VSS) - rf_vdc);
    I(RFP, rfp_s) <+ V(RFP, rfp_s) / rf_rs;
    I(RFN, rfn_s) <+ V(RFN, rfn_s) / rf_rs;
    I(rfp_s, VSS) <+ ddt(rf_cs * V(rfp_s, VSS));
    I(rfn_s, VSS) <+ ddt(rf_cs * V(rfn_s, VSS));
    I(LOP, VSS) <+ lo_gdc * (V(LOP, VSS) - lo_vdc);
    I(LON, VSS) <+ lo_gdc * (V(LON, VSS) - lo_vdc);
    I(LOP, lop_s) <+ V(LOP, lop_s) / lo_rs;
    I(LON, lon_s) <+ V(LON, lon_s) / lo_rs;
    I(lop_s, VSS) <+ ddt(lo_cs * V(lop_s, VSS));
    I(lon_s, VSS) <+ ddt(lo_cs * V(lon_s, VSS));
    I(LOBP, VSS) <+ lob_gdc * (V(LOBP, VSS) - lob_vdc);
    I(LOBN, VSS) <+ lob_gdc * (V(LOBN, VSS) - lob_vdc);
    I(LOBP, lobp_s) <+ V(LOBP, lobp_s) / lob_rs;
    I(LOBN, lobn_s) <+ V(LOBN, lobn_s) / lob_rs;
    I(lobp_s, VSS) <+ ddt(lob_cs * V(lobp_s, VSS));
    I(lobn_s, VSS) <+ ddt(lob_cs * V(lobn_s, VSS));

    // control pins hold no more than a leak
    I(EN, VSS) <+ 1e-9 * V(EN, VSS);
    I(LOBUF, VSS) <+ 1e-9 * V(LOBUF, VSS);
    I(IFW, VSS) <+ 1e-9 * V(IFW, VSS);

    // transconductor, whose tanh holds the effective cubic of the mode
    saturation = isat * pow(isat_lobuf / isat, buffered) * pow(isat_wide / isat, wide);
    drain = enabled * saturation * tanh(gm * V(RFP, RFN) / saturation);

    // limited LO: the level on LOBP and LOBN drops out, and one pole gives the buffer's edge
    I(limited, VSS) <+ V(limited, VSS) - tanh(V(LOBP, LOBN) / vk_lob);
    I(limited, VSS) <+ ddt(tau_lob * V(limited, VSS));

    // commutation by the direct or the limited LO, linear in the drain current
    direct_lo = tanh(V(LOP, LON) / vk_lo);
    conversion = (1.0 - buffered) * kc * direct_lo + buffered * kc_lobuf * V(limited, VSS);
    current = conversion * drain;

    // differential load of the selected IF mode
    g_load = 1.0 / rl + wide * (1.0 / rl_wide - 1.0 / rl);
    c_load = cl + wide * (cl_wide - cl);
    I(load, VSS) <+ g_load * V(load, VSS) - current;
    I(load, VSS) <+ ddt(c_load * V(load, VSS));

    // followers, with a pole of their own, into the IF pins, held within the supply; with EN low the
    // pins fall to VSS
    gain = a_if + wide * (a_if_wide - a_if);
    I(follower, VSS) <+ V(follower, VSS) - 0.5 * gain * V(load, VSS);
    I(follower, VSS) <+ ddt((tau_if + wide * (tau_if_wide - tau_if)) * V(follower, VSS));
    g_out = 1.0 / ro + wide * (1.0 / ro_wide - 1.0 / ro);
    level = v_if + wide * (v_if_wide - v_if);
    swing = `SOFTCLIP(V(follower, VSS), v_swing);
    I(VDD, IFP) <+ enabled * g_out * (level + swing - V(IFP, VSS));
    I(VDD, IFN) <+ enabled * g_out * (level - swing - V(IFN, VSS));
    I(IFP, VSS) <+ (1.0 - enabled) * V(IFP, VSS) / r_off;
    I(IFN, VSS) <+ (1.0 - enabled) * V(IFN, VSS) / r_off;

    // tail current out through the coils and back in at TAIL, which sits at its level
    I(VDD, DEGP) <+ enabled * 0.5 * i_tail * tanh(V(VDD, DEGP) / 0.1);
    I(VDD, DEGN) <+ enabled * 0.5 * i_tail * tanh(V(VDD, DEGN) / 0.1);
    I(TAIL, VSS) <+ V(TAIL, VSS) * i_tail / v_tail;
    I(DEGP, VSS) <+ 1e-9 * V(DEGP, VSS);
    I(DEGN, VSS) <+ 1e-9 * V(DEGN, VSS);

    // reference pin, held at its level at the reference current
    I(IREF, VSS) <+ V(IREF, VSS) * (enabled * i_ref / v_ref + (1.0 - enabled) * g_ref_off);

    // the rest of each mode's supply current; the tail and the followers draw theirs above, and idd
    // counts the reference's current as the supply testbench does, so it is taken out here
    I(VDD, VSS) <+ enabled * (idd + buffered * (idd_lobuf - idd) + wide * (idd_wide - idd) - i_tail - i_ref)
                   + (1.0 - enabled) * idd_off;
end
endmodule
