// Namret reference core: VREF against level, trim code, supply and temperature
`include "disciplines.vams"
`include "constants.vams"

module namret_ref(VDD, VSS, lvl0, lvl1, lvl2, lvl3, lvl4, trimb0, trimb1, trimb2, trimb3, trimb4, trimb5, VREF);
inout VDD, VSS, VREF;
input lvl0, lvl1, lvl2, lvl3, lvl4, trimb0, trimb1, trimb2, trimb3, trimb4, trimb5;
electrical VDD, VSS, VREF, lvl0, lvl1, lvl2, lvl3, lvl4, trimb0, trimb1, trimb2, trimb3, trimb4, trimb5;

// Defaults are the typical corner's fit; the model bench writes a card for each corner.

// R = fixed + code x unit + closed switches x switch, each r (1 + tc1 dT + tc2 dT^2) about 27 C
parameter real r_fixed = 103.0e3 from (0:inf);
parameter real tc1_fixed = 167e-6;
parameter real tc2_fixed = 0.3989e-6;
parameter real r_unit = 4003 from (0:inf);
parameter real tc1_unit = -0.0023;
parameter real tc2_unit = 2.1e-6;
parameter real r_switch = 267.9 from [0:inf);
parameter real tc1_switch = 0.003571;
parameter real tc2_switch = 3.924e-6;
parameter real r_16 = 532.8e3 from (0:inf);
parameter real tc1_16 = -0.0023;
parameter real tc2_16 = 2.1e-6;

// I = i_nom exp((temp_exp + temp_bend lt) lt - (r_exp + r_bend u) u), lt = ln(T/Tnom), u = ln(R/r_nom)
parameter real i_nom = 1.727e-6 from (0:inf);
parameter real r_nom = 232.4e3 from (0:inf);
parameter real temp_exp = 0.7728;
parameter real temp_bend = 0.5534;
parameter real r_exp = 1.544;
parameter real r_bend = -0.0697;

// PMOS copy: I (1 + clm (VDD - VREF)) tanh((VDD - VREF) / (v_sat (1 + v_sat_tc dT)))
parameter real clm = 0.0142;
parameter real v_sat = 0.1431 from (0:inf);
parameter real v_sat_tc = -0.002098;

// branch: stack x (vth + dvth (T - Tnom) + slope Ut F^-1(I / ispec)), ispec ~ T^(2 - mu_exp)
parameter real vth_1v0 = 0.6078;
parameter real dvth_1v0 = -0.001014;
parameter real slope_1v0 = 2.255 from (0:inf);
parameter real ispec_1v0 = 2.135e-7 from (0:inf);
parameter real mu_exp_1v0 = 1.412;

parameter real vth_1v5 = 0.5746;
parameter real dvth_1v5 = -0.00115;
parameter real slope_1v5 = 1.152 from (0:inf);
parameter real ispec_1v5 = 8.535e-8 from (0:inf);
parameter real mu_exp_1v5 = 1.846;
// 1.5 V only: copy_16 I R16 below its pair
parameter real copy_16 = 0.5855;

parameter real vth_1v8 = 0.6579;
parameter real dvth_1v8 = -0.0009753;
parameter real slope_1v8 = 1.69 from (0:inf);
parameter real ispec_1v8 = 3.094e-7 from (0:inf);
parameter real mu_exp_1v8 = 1.405;

parameter real vth_2v0 = 0.6723;
parameter real dvth_2v0 = -0.0009962;
parameter real slope_2v0 = 2.14 from (0:inf);
parameter real ispec_2v0 = 2.741e-7 from (0:inf);
parameter real mu_exp_2v0 = 1.243;

parameter real vth_2v5 = 0.6589;
parameter real dvth_2v5 = -0.0008596;
parameter real slope_2v5 = 1.405 from (0:inf);
parameter real ispec_2v5 = 3.636e-8 from (0:inf);
parameter real mu_exp_2v5 = 0.7555;

integer code, sel, stack, k;
real vdd, kelvin, dt, lt, tnom;
real r_code, u, idd, r_drop, v_sat_t;
real vth, dvth, slope, ispec;
real v_low, v_high, v_mid, drop, gain, inversion, v_branch;

analog begin
    vdd = V(VDD, VSS);
    kelvin = $temperature;
    tnom = 27.0 + `P_CELSIUS0;
    dt = kelvin - tnom;
    lt = ln(kelvin / tnom);

    // trim code: a low trimb leaves its segment in series
    code = (V(trimb0, VSS) < vdd / 2 ? 1 : 0) + (V(trimb1, VSS) < vdd / 2 ? 2 : 0)
         + (V(trimb2, VSS) < vdd / 2 ? 4 : 0) + (V(trimb3, VSS) < vdd / 2 ? 8 : 0)
         + (V(trimb4, VSS) < vdd / 2 ? 16 : 0) + (V(trimb5, VSS) < vdd / 2 ? 32 : 0);

    // lowest selected level; with none, the copy pulls VREF to VDD
    sel = V(lvl0, VSS) > vdd / 2 ? 0 : V(lvl1, VSS) > vdd / 2 ? 1 : V(lvl2, VSS) > vdd / 2 ? 2
        : V(lvl3, VSS) > vdd / 2 ? 3 : V(lvl4, VSS) > vdd / 2 ? 4 : -1;

    // resistor and supply current
    r_code = r_fixed * (1 + tc1_fixed * dt + tc2_fixed * dt * dt)
           + code * r_unit * (1 + tc1_unit * dt + tc2_unit * dt * dt)
           + (6 - ((code & 1) + ((code >> 1) & 1) + ((code >> 2) & 1) + ((code >> 3) & 1)
                   + ((code >> 4) & 1) + ((code >> 5) & 1))) * r_switch * (1 + tc1_switch * dt + tc2_switch * dt * dt);
    u = ln(r_code / r_nom);
    idd = i_nom * exp((temp_exp + temp_bend * lt) * lt - (r_exp + r_bend * u) * u);

    // selected branch
    stack = 2;
    r_drop = 0;
    case (sel)
        0: begin
            vth = vth_1v0; dvth = dvth_1v0; slope = slope_1v0; ispec = ispec_1v0 * pow(kelvin / tnom, 2 - mu_exp_1v0);
            stack = 1;
        end
        1: begin
            vth = vth_1v5; dvth = dvth_1v5; slope = slope_1v5; ispec = ispec_1v5 * pow(kelvin / tnom, 2 - mu_exp_1v5);
            stack = 1;
            r_drop = copy_16 * r_16 * (1 + tc1_16 * dt + tc2_16 * dt * dt);
        end
        2: begin
            vth = vth_1v8; dvth = dvth_1v8; slope = slope_1v8; ispec = ispec_1v8 * pow(kelvin / tnom, 2 - mu_exp_1v8);
        end
        3: begin
            vth = vth_2v0; dvth = dvth_2v0; slope = slope_2v0; ispec = ispec_2v0 * pow(kelvin / tnom, 2 - mu_exp_2v0);
        end
        default: begin
            vth = vth_2v5; dvth = dvth_2v5; slope = slope_2v5; ispec = ispec_2v5 * pow(kelvin / tnom, 2 - mu_exp_2v5);
        end
    endcase
    v_sat_t = v_sat * (1 + v_sat_tc * dt);

    // VREF where the branch sinks what the copy gives; the copy gives less as VREF rises, so bisect
    v_low = 0;
    v_high = vdd;
    for (k = 0; k < 40; k = k + 1) begin
        v_mid = 0.5 * (v_low + v_high);
        drop = vdd - v_mid;
        gain = max((1 + clm * drop) * tanh(max(drop, 0) / v_sat_t), 1e-30);
        inversion = sqrt(idd * gain / ispec);
        v_branch = stack * (vth + dvth * dt + slope * $vt * 2 * (inversion + ln(1 - exp(-inversion))))
                 + r_drop * idd * gain;
        if (v_mid > v_branch)
            v_high = v_mid;
        else
            v_low = v_mid;
    end
    if (sel < 0)
        v_mid = vdd;
    else
        v_mid = 0.5 * (v_low + v_high);

    V(VREF, VSS) <+ v_mid;
    I(VDD, VSS) <+ idd;
end

endmodule
