// kaplock system model

`include "disciplines.vams"
`include "constants.vams"

module kaplock_model(fint, emf, aux_en, osc_en, sense, preset,
    bank0, bank1, bank2, bank3, bank4, bank5, bank6, bank7, bank8, bank9, bank10, bank11, bank12, bank13, bank14,
    vtune, vctl, flag_hi, flag_lo, supp, tank, env_re, env_im);

input fint, emf, aux_en, osc_en, sense, preset;
input bank0, bank1, bank2, bank3, bank4, bank5, bank6, bank7, bank8, bank9, bank10, bank11, bank12, bank13, bank14;
input vctl;
inout vtune;
output flag_hi, flag_lo, supp, tank;
inout env_re, env_im;
electrical fint, emf, aux_en, osc_en, sense, preset;
electrical bank0, bank1, bank2, bank3, bank4, bank5, bank6, bank7, bank8, bank9, bank10, bank11, bank12, bank13, bank14;
electrical vtune, vctl, flag_hi, flag_lo, supp, tank;

// tank envelope, brought out so that a bench can set the operating point it linearises
electrical env_re, env_im;

// tail ramp, detector load, main filter capacitor
electrical ramp, detector_out, c1;

// supply
parameter real vdd = 1.8 from (0:inf);

// The defaults below are the typical corner's fit, written by model/defaults.tcl from the
// model bench (make model-defaults), so that the logic bench can run the model alone.

// tank centre, 1/f0^2 in GHz^-2 against vtune/vdd, at small and large swing
parameter real p_mid = 0.307193;
parameter real p_span = -0.0185708;
parameter real v_step = 0.50354;
parameter real v_width = 0.108093 from (0:inf);
parameter real pl_mid = 0.31571;
parameter real pl_span = -0.0193882;
parameter real vl_step = 0.506409;
parameter real vl_width = 0.134224 from (0:inf);
parameter real u = 0.0135706;

// the pair's capacitance with the tail on, at small swing
parameter real p_tail = 0.0223181;

// tank loss, start-up margin and free-running amplitude (differential, V)
parameter real q = 7.28728 from (0:inf);
parameter real m = 2.50574 from (1:inf);
parameter real a_free = 0.393748 from (0:inf);

// tail ramp
parameter real tau_ramp = 1.73514e-08 from (0:inf);
parameter real rho_t = 0.888677 from [0:1);
parameter real ramp_fixed = -1;

// tank per node A at resonance, magnitude and degrees
parameter real h_mag = 2.59731;
parameter real h_ph = 169.497;

// complex gains at 1.60 GHz, with log-magnitude and phase slopes per GHz
//   ga: node A per EMF, gm: main path to the output with aux_en high and the tank's part removed,
//   gr: main path with aux_en low, gc: copy from the tank at the gain code, ft: tank back to node A
parameter real ga_mag = 3.52805, ga_ph = 142.825, ga_dmag = -0.203622, ga_dph = -45.6003;
parameter real gm_mag = 7.56935, gm_ph = -35.733, gm_dmag = -0.057641, gm_dph = -96.6875;
parameter real gr_mag = 7.61944, gr_ph = -34.6733, gr_dmag = -0.0406524, gr_dph = -96.3857;
parameter real gc_mag = 0.220014, gc_ph = -165.833, gc_dmag = 0.40493, gc_dph = -82.7792;
parameter real ft_mag = 0.000986687, ft_ph = 68.9654, ft_dmag = 0.386548, ft_dph = -27.5088;

// detector and pump: A per radian at the reference signal and LO amplitudes, null phases in degrees,
// and the offsets of detector and pump as degrees of that gain, which stay when the tank beats freely
parameter real k_acq = 0.000167327;
parameter real s_acq_ref = 0.0557878 from (0:inf);
parameter real lo_acq_ref = 0.163399 from (0:inf);
parameter real chi_acq = -170.353;
parameter real k_lock = 7.36556e-05;
parameter real s_lock_ref = 0.118727 from (0:inf);
parameter real lo_lock_ref = 0.539853 from (0:inf);
parameter real chi_lock = 15.7191;
parameter real off_acq = -0.0126061, off_lock = -1.00903;
parameter real lo_knee = 0.107794 from (0:inf);
parameter real gm_ratio = 0.391675 from (0:inf);
parameter real f_det = 1.63561e+07 from (0:inf);

// pump's output current at rest, A, a cubic in vtune/vdd - 0.5, in acquisition and in lock
parameter real pump_off_acq0 = 5.54239e-08, pump_off_acq1 = 2.14429e-08, pump_off_acq2 = 5.11165e-07, pump_off_acq3 = -1.16507e-06;
parameter real pump_off_lock0 = 2.10263e-08, pump_off_lock1 = 7.26887e-09, pump_off_lock2 = 3.5798e-07, pump_off_lock3 = -7.61409e-07;

// loop filter and preset
parameter real r1 = 4246.59 from (0:inf);
parameter real c1_value = 2.01011e-11 from (0:inf);
parameter real c2_value = 3.77187e-12 from (0:inf);
parameter real r_preset = 8548.09 from (0:inf);
parameter real r_preset_c1 = 3393.35 from (0:inf);
parameter real v_preset = 0.499336;

// filter's leak into vtune with the preset low, A, a cubic in vtune/vdd - 0.5
parameter real filter_leak0 = 6.24772e-09, filter_leak1 = -3.29429e-09, filter_leak2 = -3.49138e-09, filter_leak3 = -4.29204e-09;

// window comparator thresholds, shares of vdd
parameter real th_search_lo = 0.300289, th_search_hi = 0.699998;
parameter real th_track_lo = 0.200304, th_track_hi = 0.80005;

real pi2, level_width, flag_width, scale;
real aux, oscillate, track, hold, code;
real x, y, amplitude, drive_re, drive_im;
real rho, tail, gain, weight, swing_small, swing_large, f0, detune, bandwidth;
real offset_ghz, mag, ph;
real ga_re, ga_im, gm_re, gm_im, gr_re, gr_im, gc_re, gc_im, ft_re, ft_im, h_re, h_im;
real a_re, a_im, r_re, r_im, main_level, residual;
real lo, acq_term, lock_term, slope, pump;
real share, offset_acq, offset_lock, leak;
real high, low;

// logic level of an input, 0 to 1
analog function real level;
    input v, supply;
    real v, supply;
    begin
        level = 0.5 * (1 + tanh((v / supply - 0.5) / 0.05));
    end
endfunction

analog begin
    pi2 = 2 * `M_PI;
    scale = 1e-9;

    // control inputs
    aux = level(V(aux_en), vdd);
    oscillate = aux * level(V(osc_en), vdd);
    track = level(V(sense), vdd);
    hold = level(V(preset), vdd);
    code = level(V(bank0), vdd) + level(V(bank1), vdd) + level(V(bank2), vdd) + level(V(bank3), vdd)
        + level(V(bank4), vdd) + level(V(bank5), vdd) + level(V(bank6), vdd) + level(V(bank7), vdd)
        + level(V(bank8), vdd) + level(V(bank9), vdd) + level(V(bank10), vdd) + level(V(bank11), vdd)
        + level(V(bank12), vdd) + level(V(bank13), vdd) + level(V(bank14), vdd);

    // gains at the interferer's frequency
    offset_ghz = V(fint) - 1.6;
    mag = ga_mag * exp(ga_dmag * offset_ghz); ph = (ga_ph + ga_dph * offset_ghz) * `M_PI / 180;
    ga_re = mag * cos(ph); ga_im = mag * sin(ph);
    mag = gm_mag * exp(gm_dmag * offset_ghz); ph = (gm_ph + gm_dph * offset_ghz) * `M_PI / 180;
    gm_re = mag * cos(ph); gm_im = mag * sin(ph);
    mag = gr_mag * exp(gr_dmag * offset_ghz); ph = (gr_ph + gr_dph * offset_ghz) * `M_PI / 180;
    gr_re = mag * cos(ph); gr_im = mag * sin(ph);
    mag = gc_mag * exp(gc_dmag * offset_ghz); ph = (gc_ph + gc_dph * offset_ghz) * `M_PI / 180;
    gc_re = mag * cos(ph); gc_im = mag * sin(ph);
    mag = ft_mag * exp(ft_dmag * offset_ghz); ph = (ft_ph + ft_dph * offset_ghz) * `M_PI / 180;
    ft_re = mag * cos(ph); ft_im = mag * sin(ph);

    // tail ramp and its share of the full tail current
    if (ramp_fixed >= 0)
        I(ramp) <+ V(ramp) - ramp_fixed;
    else
        I(ramp) <+ scale * ddt(V(ramp)) - scale * (oscillate - V(ramp)) / tau_ramp;
    rho = V(ramp);
    tail = max(0, min(1, (rho - rho_t) / (1 - rho_t)));
    tail = tail * tail;

    // tank envelope in the frame of the interferer
    x = V(env_re);
    y = V(env_im);
    amplitude = sqrt(x * x + y * y + 1e-12);

    // negative conductance over the tank's loss, gm falling as the swing limits the tail
    gain = m * tail / sqrt(tail + (amplitude * amplitude) * (m * m - 1) / (a_free * a_free) + 1e-12);

    // centre frequency, the varactor averaged over the swing
    weight = min(1, amplitude * amplitude / (a_free * a_free));
    swing_small = p_mid + p_span * tanh((V(vctl) / vdd - v_step) / v_width) + tail * p_tail;
    swing_large = pl_mid + pl_span * tanh((V(vctl) / vdd - vl_step) / vl_width);
    f0 = 1 / sqrt(max(0.05, (1 - weight) * swing_small + weight * swing_large + u * code));
    detune = (V(fint) - f0) * 1e9;
    bandwidth = f0 * 1e9 / (2 * q);

    // node A: main path and the tank's feedthrough
    a_re = ga_re * V(emf) + ft_re * x - ft_im * y;
    a_im = ga_im * V(emf) + ft_im * x + ft_re * y;

    // injection through ilo_injection while aux_en is high
    mag = h_mag * f0 / 1.6;
    ph = h_ph * `M_PI / 180;
    h_re = mag * cos(ph); h_im = mag * sin(ph);
    drive_re = aux * (h_re * a_re - h_im * a_im);
    drive_im = aux * (h_im * a_re + h_re * a_im);

    I(env_re) <+ scale * ddt(x) - scale * (pi2 * bandwidth * (drive_re - (1 - gain) * x) + pi2 * detune * y);
    I(env_im) <+ scale * ddt(y) - scale * (pi2 * bandwidth * (drive_im - (1 - gain) * y) - pi2 * detune * x);

    // summing output: main path and copy, and the reference with aux_en low
    r_re = gm_re * V(emf) + aux * (gc_re * x - gc_im * y);
    r_im = gm_im * V(emf) + aux * (gc_im * x + gc_re * y);
    residual = sqrt(r_re * r_re + r_im * r_im + 1e-18);
    main_level = sqrt(gr_re * gr_re + gr_im * gr_im) * sqrt(V(emf) * V(emf) + 1e-18);
    V(supp) <+ aux * 20 * log((main_level + 1e-9) / (residual + 1e-9));
    V(tank) <+ amplitude;

    // detector: signal times the limited tank, turned by each mode's null phase
    lo = 1 / sqrt(amplitude * amplitude + lo_knee * lo_knee);
    ph = chi_acq * `M_PI / 180;
    acq_term = ((a_im * x - a_re * y) * cos(ph) - (a_re * x + a_im * y) * sin(ph)) * lo
        * sqrt(lo_acq_ref * lo_acq_ref + lo_knee * lo_knee) / lo_acq_ref / s_acq_ref * k_acq
        + k_acq * off_acq * `M_PI / 180;
    ph = chi_lock * `M_PI / 180;
    lock_term = ((r_im * x - r_re * y) * cos(ph) - (r_re * x + r_im * y) * sin(ph)) * lo
        * sqrt(lo_lock_ref * lo_lock_ref + lo_knee * lo_knee) / lo_lock_ref / s_lock_ref * k_lock / gm_ratio
        + k_lock / gm_ratio * off_lock * `M_PI / 180;
    I(detector_out) <+ scale * ddt(V(detector_out))
        - scale * pi2 * f_det * ((1 - track) * acq_term + track * lock_term - V(detector_out));

    // pump: transconductance and offset go from the acquisition tail to the locked pair along the ramp
    slope = gm_ratio + (1 - gm_ratio) * (1 - tail);
    share = V(vtune) / vdd - 0.5;
    offset_acq = pump_off_acq0 + share * (pump_off_acq1 + share * (pump_off_acq2 + share * pump_off_acq3));
    offset_lock = pump_off_lock0 + share * (pump_off_lock1 + share * (pump_off_lock2 + share * pump_off_lock3));
    pump = aux * (slope * V(detector_out) + offset_lock + (offset_acq - offset_lock) * (1 - tail));

    // pump compliance, its output mirrors leaving saturation within about 0.15 V of either rail
    if (pump > 0)
        pump = pump * tanh(max(vdd - V(vtune), 0) / 0.15);
    else
        pump = pump * tanh(max(V(vtune), 0) / 0.15);

    // loop filter with its zero, and the preset switches to mid-supply
    I(vtune) <+ -pump + c2_value * ddt(V(vtune)) + V(vtune) * 1e-12;
    I(vtune, c1) <+ V(vtune, c1) / r1;
    I(c1) <+ c1_value * ddt(V(c1)) + V(c1) * 1e-12;
    I(vtune) <+ hold * (V(vtune) - v_preset * vdd) / r_preset;
    leak = filter_leak0 + share * (filter_leak1 + share * (filter_leak2 + share * filter_leak3));
    I(vtune) <+ -(1 - hold) * leak;
    I(c1) <+ hold * (V(c1) - v_preset * vdd) / r_preset_c1;

    // window comparator, search window while sense is low
    high = (1 - track) * th_search_hi + track * th_track_hi;
    low = (1 - track) * th_search_lo + track * th_track_lo;
    V(flag_hi) <+ vdd * 0.5 * (1 + tanh((V(vtune) / vdd - high) / 0.002));
    V(flag_lo) <+ vdd * 0.5 * (1 + tanh((low - V(vtune) / vdd) / 0.002));
end

endmodule
