// =============================================================================
// rufwakevco.va             Behavioural model of the VCO macro
// =============================================================================

`include "constants.vams"
`include "disciplines.vams"

module rufwakevco(VDD, VSS, EN, B2, B1, B0, VTUNE, IBIAS, OUTP, OUTN);
inout VDD, VSS, EN, B2, B1, B0, VTUNE, IBIAS, OUTP, OUTN;
electrical VDD, VSS, EN, B2, B1, B0, VTUNE, IBIAS, OUTP, OUTN;
electrical tp, tn;                      // tank
electrical tpr, tnr;                    // coil, between L and R
electrical tpo, tno;                    // coil, under the oxide
electrical os;                          // one-shot RC, 0 to 1
electrical bias;                        // tail bias, share of its final value

branch (tp, tpr) lbp;
branch (tnr, tn) lbn;

// Defaults: the model bench's fit at tt, recorded in model/fit_tt.txt by `make model-record`, so the
// logic bench runs the typical model; trst, thld, rout, vlog and cseed are set, not fitted.

// ------------------------------------------------------------------ coil (ip/vco_coil.spice)
parameter real ls    = 3.9248e-9;       // series L, differential
parameter real rs    = 4.53008;         // series R, differential, at tnom
parameter real tc1   = 1.38397e-4;      // R temperature terms, 1/K
parameter real tc2   = 1.9771e-5;       // 1/K^2
parameter real tnom  = 27;              // C
parameter real cs    = 7.6126e-15;      // underpass, across
parameter real cox   = 59.166e-15;      // oxide, a port
parameter real rsi   = 2832.7;          // substrate, a port
parameter real csi   = 18.598e-15;      // substrate, a port

// ------------------------------------------------------------------ tank capacitance, differential
parameter real cfix  = 928.33e-15;      // fixed MIM, pair, buffer, wells, wiring, bank off
parameter real cb0   = 32.781e-15;      // bank bit 0 step
parameter real cb1   = 66.532e-15;      // bank bit 1 step
parameter real cb2   = 132.1e-15;       // bank bit 2 step
parameter real cvar  = 112.92e-15;      // varactor step, VTUNE high to low
parameter real von   = 0.39973;         // varactor centre below VDD
parameter real vw    = 0.22355;         // varactor width
parameter real vlog  = 0.03;            // logic input threshold width

// ------------------------------------------------------------------ tank loss, differential
parameter real gfix  = -0.28481e-3;     // code 0, varactor low; less the pair's excess over tanh
parameter real gb0   = 11.73e-6;        // bank bit 0
parameter real gb1   = 23.129e-6;       // bank bit 1
parameter real gb2   = 46.461e-6;       // bank bit 2
parameter real gvar  = -39.542e-6;      // varactor, VTUNE high to low

// ------------------------------------------------------------------ pair and tail
parameter real it0   = 0.92541e-3;      // 16 units, code 0
parameter real itb0  = 56.298e-6;       // +1 unit on B0
parameter real itb1  = 112.58e-6;       // +2 units on B1
parameter real itb2  = 225.15e-6;       // +4 units on B2
parameter real itbst = 57.238e-6;       // boost leg, 1 unit
parameter real gmid  = 17.922;          // pair gm/ID, 1/V

// ------------------------------------------------------------------ bias and one-shot
parameter real iref  = 50e-6;           // IBIAS
parameter real vib   = 0.54460;         // IBIAS pin at iref
parameter real roff  = 334.58;          // IBIAS sink, EN low
parameter real tw    = 72.108e-9;       // one-shot width
parameter real trst  = 1e-9;            // one-shot reset
parameter real tslw  = 14.553e-9;       // bias node C x vib / iref, filter bypassed
parameter real vth   = 0.53331;         // mirror threshold, share of vib
parameter real tbf   = 1.3231e-6;       // bias node, filter R C
parameter real thld  = 3e-9;            // bias hold, EN low

// ------------------------------------------------------------------ buffer
parameter real gbuf  = 0.73671;         // follower gain into 200 fF
parameter real vout  = 0.54481;         // output DC
parameter real rout  = 10;              // output resistance
parameter real ibuf  = 1.6042e-3;       // supply current, both followers

// ------------------------------------------------------------------ seed
parameter real cseed = 2e-15;           // EN's step into TP alone: the seed

real vdd, en, b0, b1, b2, boost, kos, kb, r, vb, u, id, vdio, frac, ctank, gtank, itail, x, dt;

analog begin
    // ------------------------------------------------------------- inputs
    vdd = V(VDD, VSS);
    en  = 0.5 * (1 + tanh((V(EN, VSS) - vdd / 2) / vlog));
    b0  = 0.5 * (1 + tanh((V(B0, VSS) - vdd / 2) / vlog));
    b1  = 0.5 * (1 + tanh((V(B1, VSS) - vdd / 2) / vlog));
    b2  = 0.5 * (1 + tanh((V(B2, VSS) - vdd / 2) / vlog));

    // ------------------------------------------------------------- coil
    dt = $temperature - (tnom + `P_CELSIUS0);
    V(lbp) <+ 0.5 * ls * ddt(I(lbp));
    V(lbn) <+ 0.5 * ls * ddt(I(lbn));
    I(tpr, VDD) <+ V(tpr, VDD) / (0.5 * rs * (1 + tc1 * dt + tc2 * dt * dt));
    I(VDD, tnr) <+ V(VDD, tnr) / (0.5 * rs * (1 + tc1 * dt + tc2 * dt * dt));
    I(tp, tn)   <+ cs * ddt(V(tp, tn));
    I(tp, tpo)  <+ cox * ddt(V(tp, tpo));
    I(tn, tno)  <+ cox * ddt(V(tn, tno));
    I(tpo, VSS) <+ V(tpo, VSS) / rsi + csi * ddt(V(tpo, VSS));
    I(tno, VSS) <+ V(tno, VSS) / rsi + csi * ddt(V(tno, VSS));

    // ------------------------------------------------------------- tank
    frac  = 0.5 * (1 - tanh((V(VTUNE, VSS) - (vdd - von)) / vw));
    ctank = cfix + b0 * cb0 + b1 * cb1 + b2 * cb2 + frac * cvar;
    gtank = gfix + b0 * gb0 + b1 * gb1 + b2 * gb2 + frac * gvar;
    I(tp, tn) <+ ddt(ctank * V(tp, tn));
    I(tp, tn) <+ gtank * V(tp, tn);

    // ------------------------------------------------------------- one-shot
    kos = en * `M_LN2 / tw + (1 - en) / trst;                    // 1/s
    I(os, VSS) <+ ddt(V(os, VSS)) / kos;
    I(os, VSS) <+ -(en * (1 - V(os, VSS)) * `M_LN2 / tw - (1 - en) * V(os, VSS) / trst) / kos;
    boost = en * 0.5 * (1 - tanh((V(os, VSS) - 0.5) / 0.02));

    // ------------------------------------------------------------- bias
    I(IBIAS, VSS) <+ V(IBIAS, VSS) * (en * iref / vib + (1 - en) / roff);
    r    = en * V(IBIAS, VSS) / vib;                             // reference, share of iref
    vb   = V(bias, VSS);                                         // gate, share of vib
    u    = (vb - vth) / (1 - vth);
    id   = pow(0.5 * (u + sqrt(u * u + 1e-4)), 2);               // square law, share of iref
    vdio = vth + (1 - vth) * sqrt(0.5 * (r + sqrt(r * r + 1e-6))); // diode's gate at r
    kb   = en * (boost / tslw + (1 - boost) / tbf) + (1 - en) / thld;  // 1/s
    I(bias, VSS) <+ ddt(vb) / kb;
    I(bias, VSS) <+ -(en * (boost * (r - id) / tslw + (1 - boost) * (vdio - vb) / tbf)
                      - (1 - en) * vb / thld) / kb;

    // ------------------------------------------------------------- pair
    itail = en * ((it0 + b0 * itb0 + b1 * itb1 + b2 * itb2) + boost * itbst) * id;
    x = 0.5 * gmid * V(tp, tn);
    I(tp, VSS) <+ 0.5 * itail * (1 - tanh(x));
    I(tn, VSS) <+ 0.5 * itail * (1 + tanh(x));

    // ------------------------------------------------------------- buffer
    I(OUTP, VSS) <+ (V(OUTP, VSS) - en * (vout + gbuf * V(tp, VDD))) / rout;
    I(OUTN, VSS) <+ (V(OUTN, VSS) - en * (vout + gbuf * V(tn, VDD))) / rout;
    I(VDD, VSS)  <+ en * id * ibuf;

    // ------------------------------------------------------------- seed
    I(VSS, tp) <+ cseed * ddt(V(EN, VSS));                       // EN's edge into TP; EN draws none
end

// The frequency's systematic terms are not fitted: the coil's series R pulls it by
// -1/(2 Q^2) through the coil branch above, and the pair's saturating current, a near
// square wave, feeds its harmonics into the tank, whose response at them pulls it lower.

endmodule
