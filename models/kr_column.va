// Continuous-time model of the active-reset pixel column.
`include "constants.vams"
`include "disciplines.vams"

module kr_column_va(vref, col, fb, rg, pd, wake, sel, pre, loop, clamp, vdd, vss);
  inout vref, col, fb, rg, pd, wake, sel, pre, loop, clamp, vdd, vss;
  electrical vref, col, fb, rg, pd, wake, sel, pre, loop, clamp, vdd, vss;
  electrical inner, slow;  // input behind the inner pole, low-pass noise; 1 V per A through 1 ohm

  // RESET DEVICE
  // EKV long-channel pfet with its bulk at vdd: specific current, threshold
  // from the bulk, slope factor
  parameter real ispec = 1e-7 from (0:inf);
  parameter real vto = 0.5;
  parameter real nslope = 1.3 from [1:inf);
  parameter real cov = 0.2e-15 from [0:inf);  // overlap of rg to each of pd and fb
  parameter real gnoise = 1 from (0:inf);     // channel noise over 4kTg at zero drain voltage

  // GATE CHARGE
  // Charge that each of pd and fb holds against rg beyond the overlap, in the EKV form with
  // its own threshold and slope, because the kit's charge model tails off far slower than
  // the current. It moves with the sides' levels by mside, and each side's charge takes the
  // share qpart from the other side's level, so pd falls as fb rises: a right-half-plane
  // zero in the loop.
  parameter real qspec = 1e-15 from [0:inf);
  parameter real vtoc = 0.5;
  parameter real nslopec = 1.3 from [1:inf);
  parameter real mside = 1 from [0:inf);
  parameter real qpart = 0 from [0:1];

  // PIXEL
  parameter real cpix = 17e-15 from [0:inf);  // pixel's own capacitance at pd, the bench adds the photodiode
  parameter real cn = 5e-15 from [0:inf);     // neutralising capacitance from fb to pd
  parameter real vpd0 = 1.0;                  // photodiode level of the linearisation
  parameter real vcol0 = 0.45;                // column level at vpd0
  parameter real asf = 0.85 from (0:inf);     // follower gain
  parameter real gsf = 100e-6 from (0:inf);   // follower output conductance at col
  parameter real isink = 5e-6 from (0:inf);   // column sink with the row deselected

  // AMPLIFIER
  // Awake, it drives fb whatever its input. loop gives it the column line and clamp the
  // replica follower on fb, which regulates fb to vclamp with the replica's gain arep.
  parameter real gma = 60e-6 from (0:inf);    // transconductance
  parameter real roa = 120e3 from (0:inf);    // output resistance, gain gma*roa
  parameter real cbl = 40e-15 from [0:inf);   // own capacitance at fb
  parameter real vos = 0;                     // input offset with fb at vpd0
  parameter real itail = 20e-6 from (0:inf);  // output current limit
  parameter real gpre = 1e-4 from (0:inf);    // precharge switch
  parameter real finner = 1e12 from (0:inf);  // inner pole, at the mirror
  parameter real vclamp = 1.0;                // fb level held with clamp high
  parameter real arep = 0.8 from (0:inf);     // replica follower gain

  // FB LINE
  parameter real cline = 0.5e-12 from [0:inf);  // wire and the other rows' pixels

  // NOISE
  // at the amplifier's input, with the follower, the sink and the bias referred there too:
  // S(f) = white + flicker/f + slow/(1 + (f/corner)^2) in V^2/Hz
  parameter real enoise = 0 from [0:inf);
  parameter real eflicker = 0 from [0:inf);
  parameter real eslow = 0 from [0:inf);
  parameter real ecorner = 1e6 from (0:inf);

  real ut, vdd_level, uf, ur, qf, qr, g_avg, i_ch, u_gate, cf, cr, q_pd, q_fb;
  real s_wake, s_sel, s_pre, s_loop, s_clamp, v_in, i_amp, v_follow;

  analog function real ekv_q;   // normalised inversion charge, the slope of ln^2(1 + e^(u/2))
    input u;
    real u, e;
    begin
      if (u > 60) ekv_q = 0.5 * u;
      else begin
        e = exp(0.5 * u);
        ekv_q = ln(1 + e) * e / (1 + e);
      end
    end
  endfunction

  analog function real ekv_i;   // normalised current ln^2(1 + e^(u/2))
    input u;
    real u, half_log;
    begin
      if (u > 60) half_log = 0.5 * u;
      else half_log = ln(1 + exp(0.5 * u));
      ekv_i = half_log * half_log;
    end
  endfunction

  analog function real level;   // control voltage as 0 to 1
    input v, top;
    real v, top;
    begin
      level = 1 / (1 + exp(-(v / top - 0.5) * 40));
    end
  endfunction

  analog begin
    ut = $vt;
    vdd_level = max(V(vdd, vss), 0.5);  // kept off zero for the first iteration

    // RESET DEVICE
    // Source and drain are taken from the bulk, so either side can lead.
    uf = ((vdd_level - V(rg, vss) - vto) / nslope - (vdd_level - V(fb, vss))) / ut;
    ur = ((vdd_level - V(rg, vss) - vto) / nslope - (vdd_level - V(pd, vss))) / ut;
    i_ch = ispec * (ekv_i(uf) - ekv_i(ur));
    qf = ekv_q(uf);
    qr = ekv_q(ur);
    g_avg = ispec / ut * 0.5 * (qf + qr);

    I(fb, pd) <+ i_ch;
    I(fb, pd) <+ white_noise(4 * `P_K * $temperature * gnoise * g_avg, "reset_device");

    // GATE CHARGE AND OVERLAP
    u_gate = (vdd_level - V(rg, vss) - vtoc) / nslopec - (vdd_level - vpd0);
    // the sides' levels count only within 50 mV of the reset level, where they were measured,
    // so the charge stays bounded while precharge drives fb and pd far from it
    cf = ekv_q((u_gate + mside * 0.05 * tanh((V(fb, vss) - vpd0) / 0.05)) / ut);
    cr = ekv_q((u_gate + mside * 0.05 * tanh((V(pd, vss) - vpd0) / 0.05)) / ut);
    q_pd = 0.5 * qspec * ((1 - qpart) * cr + qpart * cf);
    q_fb = 0.5 * qspec * ((1 - qpart) * cf + qpart * cr);
    I(pd, vss) <+ ddt(q_pd);
    I(fb, vss) <+ ddt(q_fb);
    I(rg, vss) <+ -ddt(q_pd + q_fb);
    I(rg, pd) <+ cov * ddt(V(rg, pd));
    I(rg, fb) <+ cov * ddt(V(rg, fb));
    I(pd, vss) <+ cpix * ddt(V(pd, vss));
    I(fb, pd) <+ cn * ddt(V(fb, pd));

    // FOLLOWER AND COLUMN
    s_sel = level(V(sel, vss), vdd_level);
    v_follow = vcol0 + asf * (V(pd, vss) - vpd0);
    I(col, vss) <+ s_sel * gsf * (V(col, vss) - v_follow);
    I(col, vss) <+ (1 - s_sel) * isink * tanh(V(col, vss) / 0.05);

    // AMPLIFIER
    s_wake = level(V(wake, vss), vdd_level);
    s_pre = level(V(pre, vss), vdd_level);
    s_loop = level(V(loop, vss), vdd_level);
    s_clamp = level(V(clamp, vss), vdd_level);
    // Written out term by term, because OpenVAF dropped the gain from col to fb in .ac and
    // .noise when each input was factored as s_loop * (...) + s_clamp * (...).
    v_in = s_loop * V(vref, vss) + s_loop * vos - s_loop * V(col, vss)
           + s_clamp * arep * vclamp - s_clamp * arep * V(fb, vss);
    I(inner) <+ V(inner) - v_in + ddt(V(inner)) / (2 * `M_PI * finner);
    I(inner) <+ white_noise(enoise, "amplifier");
    I(inner) <+ flicker_noise(eflicker, 1, "amplifier_flicker");
    I(inner) <+ -V(slow);
    I(slow) <+ V(slow) + ddt(V(slow)) / (2 * `M_PI * ecorner);
    I(slow) <+ white_noise(eslow, "amplifier_slow");
    i_amp = s_wake * itail * tanh(gma * V(inner) / itail);
    I(fb, vss) <+ -i_amp;
    // the output resistance is linearised at the level that each input holds fb to
    I(fb, vss) <+ s_wake * (s_loop * (V(fb, vss) - vpd0) + s_clamp * (V(fb, vss) - vclamp)) / roa;
    I(fb, vss) <+ (cbl + cline) * ddt(V(fb, vss));
    I(fb, vss) <+ s_pre * gpre * V(fb, vss);
  end
endmodule
