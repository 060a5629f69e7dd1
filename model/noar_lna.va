`include "constants.vams"
`include "disciplines.vams"

module noar_lna(rfin, rfout, vdd);
    inout rfin, rfout, vdd;
    electrical rfin, rfout, vdd;
    electrical g1, l1a, x, g2, vg2, ld, supply, plate, switch, esd_vdd, esd_vss;
    // the current of each coil, one volt per ampere
    electrical ls_i, l1_i, ld_i;

    // coils, with the series loss of their quality factor at f_q; the defaults are noar_lna's
    parameter real ls = 2.9e-9 from (0:inf);
    parameter real l1 = 5.2e-9 from (0:inf);
    parameter real ldrain = 6.7e-9 from (0:inf);
    parameter real q_coil = 10 from (0:inf);
    parameter real f_q = 2.4e9 from (0:inf);

    // capacitors and gate feeds, the circuits' devices at tt by default
    parameter real c1 = 0.868e-12 from [0:inf);
    parameter real cg1 = 10.0e-12 from [0:inf);
    parameter real rg1 = 5.02e3 from (0:inf);
    parameter real c3 = 10.0e-12 from [0:inf);
    parameter real c4 = 2.95e-12 from [0:inf);
    parameter real rg2 = 2.13e3 from (0:inf);
    parameter real c5 = 33.9e-15 from [0:inf);
    parameter real c2 = 0.568e-12 from [0:inf);
    parameter real rdamp = 1.66e3 from (0:inf);

    // the kit's esd diodes at rfin, each a junction capacitance in series with its resistance, taken at the
    // corner's bias; the defaults are the diodes at tt with rfin at 0 V and vdd at 1.2 V
    parameter real c_esd_vdd = 21.7e-15 from [0:inf);
    parameter real r_esd_vdd = 8.27 from (0:inf);
    parameter real c_esd_vss = 33.0e-15 from [0:inf);
    parameter real r_esd_vss = 5.71 from (0:inf);

    // pad capacitance at rfin, the block's operating condition
    parameter real cpad = 80e-15 from [0:inf);

    // gain step: a block capacitor from g2 to the plate, the shunt to the switch, the switch and its bleed to ground
    // gain = 1 is full gain (switch off), gain = 0 low gain (switch on)
    // r_on, its square and cube terms and c_off are device figures, like m1's and m2's below
    parameter integer gain = 1 from [0:1];
    parameter real cblock = 2.95e-12 from [0:inf);
    parameter real rshunt = 32.1 from (0:inf);
    parameter real r_on = 1 from (0:inf);
    parameter real switch_dd = 0, switch_ddd = 0;
    parameter real c_off = 0 from [0:inf);
    parameter real rbleed = 65.1e3 from (0:inf);

    // m1, common gate: source rfin, gate g1, drain l1a, bulk at ground
    // the device figures have no useful defaults, so every instance needs its corner's card
    // cxy = dQx/dVy, so cgd and cdg differ where the channel charge splits unevenly
    // m1_gg to m1_bbb are the second and third order terms of the drain current in vgs, vds and vbs about the
    // operating point, each named by its voltages (m1_gdb multiplies vgs vds vbs)
    parameter real gm1 = 0 from [0:inf);
    parameter real gmb1 = 0 from [0:inf);
    parameter real gds1 = 0 from [0:inf);
    parameter real cgg1 = 0, cgd1 = 0, cgs1 = 0;
    parameter real cdg1 = 0, cdd1 = 0, cds1 = 0;
    parameter real csg1 = 0, csd1 = 0, css1 = 0;
    parameter real sid1 = 0 from [0:inf);
    parameter real m1_gg = 0, m1_gd = 0, m1_gb = 0, m1_dd = 0, m1_db = 0, m1_bb = 0;
    parameter real m1_ggg = 0, m1_ggd = 0, m1_ggb = 0, m1_gdd = 0, m1_gdb = 0, m1_gbb = 0;
    parameter real m1_ddd = 0, m1_ddb = 0, m1_dbb = 0, m1_bbb = 0;

    // the bias side of vg2 behind rg2, a resistance beside a capacitance taken at the two tones' spacing, where the
    // second order products of both stages reach m2's gate. It makes no noise, like the other bias nets, and
    // r_vg2 = 0 holds vg2 at ground
    parameter real r_vg2 = 0 from [0:inf);
    parameter real c_vg2 = 0 from [0:inf);

    // m2, common source on x: source x, gate g2, drain ld, bulk at ground, its terms named as m1's
    parameter real gm2 = 0 from [0:inf);
    parameter real gmb2 = 0 from [0:inf);
    parameter real gds2 = 0 from [0:inf);
    parameter real m2_gg = 0, m2_gd = 0, m2_gb = 0, m2_dd = 0, m2_db = 0, m2_bb = 0;
    parameter real m2_ggg = 0, m2_ggd = 0, m2_ggb = 0, m2_gdd = 0, m2_gdb = 0, m2_gbb = 0;
    parameter real m2_ddd = 0, m2_ddb = 0, m2_dbb = 0, m2_bbb = 0;
    parameter real cgg2 = 0, cgd2 = 0, cgs2 = 0;
    parameter real cdg2 = 0, cdd2 = 0, cds2 = 0;
    parameter real csg2 = 0, csd2 = 0, css2 = 0;
    parameter real sid2 = 0 from [0:inf);

    // wiring of the drawn core, to ground and between nets
    parameter real w_rfin = 0 from [0:inf);
    parameter real w_g1 = 0 from [0:inf);
    parameter real w_l1a = 0 from [0:inf);
    parameter real w_x = 0 from [0:inf);
    parameter real w_g2 = 0 from [0:inf);
    parameter real w_ld = 0 from [0:inf);
    parameter real w_rfout = 0 from [0:inf);
    parameter real w_rfin_g1 = 0 from [0:inf);
    parameter real w_rfin_l1a = 0 from [0:inf);
    parameter real w_g1_l1a = 0 from [0:inf);
    parameter real w_l1a_g2 = 0 from [0:inf);
    parameter real w_x_g2 = 0 from [0:inf);
    parameter real w_x_ld = 0 from [0:inf);
    parameter real w_g2_ld = 0 from [0:inf);
    parameter real w_ld_rfout = 0 from [0:inf);
    parameter real w_plate = 0 from [0:inf);
    parameter real w_switch = 0 from [0:inf);
    parameter real w_g2_plate = 0 from [0:inf);
    parameter real w_plate_switch = 0 from [0:inf);

    real r_ls, r_l1, r_ld, vgs1, vds1, vbs1, vgs2, vds2, vbs2, vsw;

    // second and third order terms of a drain current in its vgs, vds and vbs
    analog function real distortion;
        input g, d, b, gg, gd, gb, dd, db, bb, ggg, ggd, ggb, gdd, gdb, gbb, ddd, ddb, dbb, bbb;
        real g, d, b, gg, gd, gb, dd, db, bb, ggg, ggd, ggb, gdd, gdb, gbb, ddd, ddb, dbb, bbb;
        distortion = g * (g * (gg + ggg * g + ggd * d + ggb * b) + d * (gd + gdd * d + gdb * b) + b * (gb + gbb * b))
            + d * (d * (dd + ddd * d + ddb * b) + b * (db + dbb * b)) + b * b * (bb + bbb * b);
    endfunction

    // each coil is written as the equation of its current node, v = r i + l di/dt, because ngspice
    // needed about 25 newton iterations a transient step on the form v(a, b) <+ l * ddt(i(a, b))
    analog begin
        r_ls = 2 * `M_PI * f_q * ls / q_coil;
        r_l1 = 2 * `M_PI * f_q * l1 / q_coil;
        r_ld = 2 * `M_PI * f_q * ldrain / q_coil;

        // input: ls and c1 shunt rfin, m1's gate held at rf by cg1
        I(rfin) <+ V(ls_i);
        I(ls_i) <+ V(rfin) - r_ls * V(ls_i) - ls * ddt(V(ls_i));
        I(ls_i) <+ white_noise(4 * `P_K * $temperature * r_ls, "ls");
        I(rfin) <+ c1 * ddt(V(rfin));
        I(g1) <+ cg1 * ddt(V(g1)) + V(g1) / rg1;
        I(g1) <+ white_noise(4 * `P_K * $temperature / rg1, "rg1");

        // esd diodes, rfin to vdd and vss to rfin, with the series resistance on each anode, and the pad. The vdd
        // diode returns to the supply node below, as ld does, because a transient stalled with it on the pin itself
        I(rfin, esd_vdd) <+ V(rfin, esd_vdd) / r_esd_vdd;
        I(rfin, esd_vdd) <+ white_noise(4 * `P_K * $temperature / r_esd_vdd, "esd_vdd");
        I(esd_vdd, supply) <+ c_esd_vdd * ddt(V(esd_vdd, supply));
        I(esd_vss) <+ V(esd_vss) / r_esd_vss;
        I(esd_vss) <+ white_noise(4 * `P_K * $temperature / r_esd_vss, "esd_vss");
        I(rfin, esd_vss) <+ c_esd_vss * ddt(V(rfin, esd_vss));
        I(rfin) <+ cpad * ddt(V(rfin));

        // m1
        vgs1 = V(g1, rfin);
        vds1 = V(l1a, rfin);
        vbs1 = -V(rfin);
        I(l1a, rfin) <+ gm1 * vgs1 + gmb1 * vbs1 + gds1 * vds1;
        I(l1a, rfin) <+ distortion(vgs1, vds1, vbs1, m1_gg, m1_gd, m1_gb, m1_dd, m1_db, m1_bb, m1_ggg, m1_ggd, m1_ggb,
            m1_gdd, m1_gdb, m1_gbb, m1_ddd, m1_ddb, m1_dbb, m1_bbb);
        I(l1a, rfin) <+ white_noise(sid1, "m1");
        I(g1) <+ ddt(cgg1 * V(g1) + cgd1 * V(l1a) + cgs1 * V(rfin));
        I(l1a) <+ ddt(cdg1 * V(g1) + cdd1 * V(l1a) + cds1 * V(rfin));
        I(rfin) <+ ddt(csg1 * V(g1) + csd1 * V(l1a) + css1 * V(rfin));

        // interstage: l1 from l1a to x, c3 at x, c4 into m2's gate
        I(l1a, x) <+ V(l1_i);
        I(l1_i) <+ V(l1a, x) - r_l1 * V(l1_i) - l1 * ddt(V(l1_i));
        I(l1_i) <+ white_noise(4 * `P_K * $temperature * r_l1, "l1");
        I(x) <+ c3 * ddt(V(x));
        I(l1a, g2) <+ c4 * ddt(V(l1a, g2));
        I(g2, vg2) <+ V(g2, vg2) / rg2;
        I(g2, vg2) <+ white_noise(4 * `P_K * $temperature / rg2, "rg2");
        if (r_vg2 > 0)
            I(vg2) <+ V(vg2) / r_vg2 + c_vg2 * ddt(V(vg2));
        else
            V(vg2) <+ 0;

        // gain step
        I(g2, plate) <+ cblock * ddt(V(g2, plate));
        I(plate, switch) <+ V(plate, switch) / rshunt;
        I(plate, switch) <+ white_noise(4 * `P_K * $temperature / rshunt, "rshunt");
        I(switch) <+ V(switch) / rbleed;
        I(switch) <+ white_noise(4 * `P_K * $temperature / rbleed, "rbleed");
        if (gain == 0) begin
            vsw = V(switch);
            I(switch) <+ vsw / r_on + vsw * vsw * (switch_dd + switch_ddd * vsw);
            I(switch) <+ white_noise(4 * `P_K * $temperature / r_on, "switch");
        end else
            I(switch) <+ c_off * ddt(V(switch));

        // m2
        vgs2 = V(g2, x);
        vds2 = V(ld, x);
        vbs2 = -V(x);
        I(ld, x) <+ gm2 * vgs2 + gmb2 * vbs2 + gds2 * vds2;
        I(ld, x) <+ distortion(vgs2, vds2, vbs2, m2_gg, m2_gd, m2_gb, m2_dd, m2_db, m2_bb, m2_ggg, m2_ggd, m2_ggb,
            m2_gdd, m2_gdb, m2_gbb, m2_ddd, m2_ddb, m2_dbb, m2_bbb);
        I(ld, x) <+ white_noise(sid2, "m2");
        I(g2) <+ ddt(cgg2 * V(g2) + cgd2 * V(ld) + cgs2 * V(x));
        I(ld) <+ ddt(cdg2 * V(g2) + cdd2 * V(ld) + cds2 * V(x));
        I(x) <+ ddt(csg2 * V(g2) + csd2 * V(ld) + css2 * V(x));

        // output: ld from the supply pin with its damping resistor, c5 shunt, c2 series into rfout
        // the model holds no dc operating point, so the supply pin is taken at rf only, through a 1 nF block
        I(vdd, supply) <+ 1e-9 * ddt(V(vdd, supply));
        I(supply) <+ V(supply) / 1e6;
        I(supply, ld) <+ V(ld_i);
        I(ld_i) <+ V(supply, ld) - r_ld * V(ld_i) - ldrain * ddt(V(ld_i));
        I(ld_i) <+ white_noise(4 * `P_K * $temperature * r_ld, "ld");
        I(supply, ld) <+ V(supply, ld) / rdamp;
        I(supply, ld) <+ white_noise(4 * `P_K * $temperature / rdamp, "rdamp");
        I(ld) <+ c5 * ddt(V(ld));
        I(ld, rfout) <+ c2 * ddt(V(ld, rfout));

        // wiring
        I(rfin) <+ w_rfin * ddt(V(rfin));
        I(g1) <+ w_g1 * ddt(V(g1));
        I(l1a) <+ w_l1a * ddt(V(l1a));
        I(x) <+ w_x * ddt(V(x));
        I(g2) <+ w_g2 * ddt(V(g2));
        I(ld) <+ w_ld * ddt(V(ld));
        I(rfout) <+ w_rfout * ddt(V(rfout));
        I(rfin, g1) <+ w_rfin_g1 * ddt(V(rfin, g1));
        I(rfin, l1a) <+ w_rfin_l1a * ddt(V(rfin, l1a));
        I(g1, l1a) <+ w_g1_l1a * ddt(V(g1, l1a));
        I(l1a, g2) <+ w_l1a_g2 * ddt(V(l1a, g2));
        I(x, g2) <+ w_x_g2 * ddt(V(x, g2));
        I(x, ld) <+ w_x_ld * ddt(V(x, ld));
        I(g2, ld) <+ w_g2_ld * ddt(V(g2, ld));
        I(ld, rfout) <+ w_ld_rfout * ddt(V(ld, rfout));
        I(plate) <+ w_plate * ddt(V(plate));
        I(switch) <+ w_switch * ddt(V(switch));
        I(g2, plate) <+ w_g2_plate * ddt(V(g2, plate));
        I(plate, switch) <+ w_plate_switch * ddt(V(plate, switch));
    end
endmodule
