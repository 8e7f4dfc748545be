// open loop a0 (1 + s/zm) (1 + s/zf) (1 - s/zr) / ((1 + s/p1) (1 + s/pm) (1 + s/pf) (1 + 2 zeta s/wn + s^2/wn^2)),
// frequencies in hz, parameters from one card a corner (views/cards, written by views/make_cards.py).
// openvaf compiles continuous-time code only, so every decision is a tanh of node voltages.

`include "constants.vams"
`include "disciplines.vams"

module chatrim_va(vdd, vss, ibias, pd, inp, out, trim_en, code5, code4, code3, code2, code1, code0, det);
    inout vdd, vss, ibias, pd, inp, out, trim_en, code5, code4, code3, code2, code1, code0, det;
    electrical vdd, vss, ibias, pd, inp, out, trim_en, code5, code4, code3, code2, code1, code0, det;
    electrical tap, gate, x1, wm, wf, py, pu, wk, nz;

    // open loop
    parameter real a0 = 1600 from (1:inf);          // DC gain, V/V
    parameter real p1 = 5e4 from (0:inf);           // dominant pole, Hz
    parameter real pm = 3e8 from (0:inf);           // mirror doublet pole, Hz
    parameter real zm = 3e8 from (0:inf);           // mirror doublet zero, Hz
    parameter real pf = 1e9 from (0:inf);           // far doublet pole, Hz
    parameter real zf = 1e9 from (0:inf);           // far doublet zero, Hz
    parameter real wn = 2e8 from (0:inf);           // current buffer's pair, Hz
    parameter real zeta = 0.7 from (0:inf);         // its damping
    parameter real zr = 1e9 from (0:inf);           // right-half-plane zero, Hz

    // feedback network, out to tap to vss
    parameter real rtop = 6e3 from (0:inf);         // upper leg, ohm
    parameter real rbot = 2e3 from (0:inf);         // lower leg, ohm
    parameter real cf = 1e-12 from [0:inf);         // across the upper leg, F
    parameter real rswitch = 100 from (0:inf);      // mission switch, tap to the pair's gate, ohm
    parameter real cinm = 2e-12 from (0:inf);       // the pair's gate, F
    parameter real cin = 0 from [0:inf);            // inp to vss, F
    parameter real cdiff = 0 from [0:inf);          // inp to the pair's other gate, F

    // large signal
    parameter real sr_rise = 40e6 from (0:inf);     // rising slew limit, the second stage's, V/s
    parameter real sr_fall = 40e6 from (0:inf);     // falling slew limit, the first stage's into Cc, V/s
    parameter real out_low = 0.02;                  // output rails, V
    parameter real out_high = 1.1;
    parameter real out_null = 0.5;                  // output at which the offset is defined (4 x 0.125 V), V
    parameter real rout = 1 from (0:inf);           // output resistance inside the loop, ohm

    // offset and trim
    parameter real offset = 0;                      // v(inp) - v(inm) that holds out at out_null at code 0, half LSB aside, V
    parameter real lsb = 0.4e-3 from (0:inf);       // input-referred weight of code0, V
    parameter real vdet = 0.5;                      // detector threshold on out, V
    parameter real wdet = 2e-3 from (0:inf);        // detector's transition width, V
    parameter real wlogic = 20e-3 from (0:inf);     // logic inputs' transition width, V

    // supply, reference, power-down
    parameter real idd = 1e-3 from [0:inf);         // supply current in mission mode at iref_nom, reference aside, A
    parameter real ipd = 20e-9 from [0:inf);        // supply current in power-down, A
    parameter real iref_nom = 10e-6 from (0:inf);   // reference current that the card's figures hold at, A
    parameter real vbias = 0.58 from (0:inf);       // ibias pin at iref_nom, V
    parameter real rpd = 3e3 from (0:inf);          // out to vss in power-down, ohm
    parameter real tau_wake = 0.3e-6 from (0:inf);  // recharge of the gate lines after pd falls, s

    // input noise
    parameter real noise_white = 10e-9 from [0:inf);  // V/rtHz
    parameter real noise_corner = 1e5 from [0:inf);   // 1/f corner, Hz

    real supply, lpd, on, mission, trim, sgn, magnitude, correction, scale;
    real inm, vd, drive, limit, rise, fall, x1_low, x1_high, ym, yf, vo, vclip, wake;
    real w1, wpm, wpf, wwn, wzr;

    // smooth step from 0 to 1 as v passes its threshold
    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        begin
            level = 0.5 * (1 + tanh((v - threshold) / width));
        end
    endfunction

    // w ln(1 + exp(z/w)), without overflow
    analog function real softplus;
        input z, w;
        real z, w;
        begin
            if (z > 40 * w)
                softplus = z;
            else
                softplus = w * ln(1 + exp(z / w));
        end
    endfunction

    analog begin
        w1 = `M_TWO_PI * p1;
        wpm = `M_TWO_PI * pm;
        wpf = `M_TWO_PI * pf;
        wwn = `M_TWO_PI * wn;
        wzr = `M_TWO_PI * zr;

        // modes, from the pins
        supply = V(vdd, vss);
        lpd = level(V(pd, vss), supply / 2, wlogic);
        on = 1 - lpd;
        trim = level(V(trim_en, vss), supply / 2, wlogic);
        mission = 1 - trim;

        // sign-magnitude code, code5 high for a negative correction, the half LSB in mission mode only
        sgn = 1 - 2 * level(V(code5, vss), supply / 2, wlogic);
        magnitude = 16 * level(V(code4, vss), supply / 2, wlogic) + 8 * level(V(code3, vss), supply / 2, wlogic)
                    + 4 * level(V(code2, vss), supply / 2, wlogic) + 2 * level(V(code1, vss), supply / 2, wlogic)
                    + level(V(code0, vss), supply / 2, wlogic);
        correction = sgn * (magnitude + 0.5 * mission) * lsb;

        // the ibias pin sinks a square-law current set by vbias, and the tail, gm1 and the slew follow
        // the current that it is fed. In power-down the series switch cuts it.
        I(ibias, vss) <+ on * iref_nom * pow(max(V(ibias, vss), 0) / vbias, 2) + 1e-12 * V(ibias, vss);
        I(ibias, vdd) <+ 1e-15 * (limexp(V(ibias, vdd) / $vt) - 1);
        scale = min(on * pow(max(V(ibias, vss), 0) / vbias, 2), 4);
        I(vdd, vss) <+ on * idd * scale + (1 - on) * ipd;

        // wake: the gate lines recharge with one time constant, and the output follows wake times its target
        I(wk) <+ V(wk) - on;
        I(wk) <+ tau_wake * ddt(V(wk));
        wake = min(max(V(wk), 0), 1);

        // feedback network: inm is the pair's gate in mission mode and inp in trim mode
        I(out, tap) <+ V(out, tap) / rtop + cf * ddt(V(out, tap));
        I(tap, vss) <+ V(tap, vss) / rbot;
        I(tap, gate) <+ V(tap, gate) / rswitch;
        I(gate, vss) <+ cinm * ddt(V(gate, vss));
        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(inp, gate) <+ cdiff * ddt(V(inp, gate));
        inm = mission * V(gate, vss) + trim * V(inp, vss);

        // input noise, white and 1/f, on a one-ohm node
        I(nz) <+ V(nz);
        I(nz) <+ white_noise(noise_white * noise_white, "white");
        I(nz) <+ flicker_noise(noise_white * noise_white * noise_corner, 1, "flicker");

        vd = wake * V(inp, vss) - inm - offset - correction + V(nz);

        // dominant pole: x1 = a0 vd / (1 + s/p1), its drive limited where the slope would pass the slew rate
        rise = max(sr_rise * scale * wake, 1) / w1;
        fall = max(sr_fall * scale * wake, 1) / w1;
        limit = fall + (rise - fall) * level(vd, 0, 1e-3);
        drive = a0 * vd / pow(1 + pow(a0 * vd / limit, 4), 0.25);
        x1_low = out_low - out_null - 0.1;
        x1_high = out_high - out_null + 0.1;
        I(x1) <+ ddt(V(x1)) / w1 + V(x1) - drive;
        I(x1) <+ 1e3 * (softplus(V(x1) - x1_high, 0.01) - softplus(x1_low - V(x1), 0.01));
        I(x1) <+ 1e3 * lpd * (V(x1) + out_null);

        // mirror and far doublets, (1 + s/z) / (1 + s/p) each: (p/z) x + (1 - p/z) x / (1 + s/p)
        I(wm) <+ ddt(V(wm)) / wpm + V(wm) - V(x1);
        ym = pm / zm * V(x1) + (1 - pm / zm) * V(wm);
        I(wf) <+ ddt(V(wf)) / wpf + V(wf) - ym;
        yf = pf / zf * ym + (1 - pf / zf) * V(wf);

        // the pair: py'' = wn^2 (yf - py) - 2 zeta wn py', with pu = py' / wn
        I(py) <+ ddt(V(py)) / wwn - V(pu);
        I(pu) <+ ddt(V(pu)) / wwn - (yf - V(py)) + 2 * zeta * V(pu);

        // right-half-plane zero (1 - s/zr), then the rails
        vo = out_null + V(py) - wwn / wzr * V(pu);
        vclip = out_low + softplus(vo - out_low, 0.01) - softplus(vo - out_high, 0.01);

        // output: driven while on, held at vss through rpd in power-down
        I(out, vss) <+ on * (V(out, vss) - vclip) / rout + lpd * V(out, vss) / rpd;

        // detector: out against vdet in trim mode, parked low in mission mode and power-down
        I(det, vss) <+ (V(det, vss) - supply * on * trim * level(V(out, vss), vdet, wdet)) / 1e3;
    end
endmodule
