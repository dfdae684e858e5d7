// Behavioural model of the Sukhet mixer, with the ports of its transistor top level.

`include "constants.vams"
`include "disciplines.vams"

module sukhet_va(RFP, RFN, LOP, LON, IFP, IFN, IREF, EN0, EN1, EN2, SEL_LIN,
                 CODE0, CODE1, CODE2, TEST, POL, VDD, VSS);
    inout RFP, RFN, LOP, LON, IFP, IFN, IREF, EN0, EN1, EN2, SEL_LIN;
    inout CODE0, CODE1, CODE2, TEST, POL, VDD, VSS;
    electrical RFP, RFN, LOP, LON, IFP, IFN, IREF, EN0, EN1, EN2, SEL_LIN;
    electrical CODE0, CODE1, CODE2, TEST, POL, VDD, VSS;
    electrical OUTP, OUTN;              // quad drains, the load's lower ends

    // TRANSCONDUCTOR, GAIN SETTING
    // Differential transconductance from the RF pins (input divider included),
    // and the current at which its tanh compression saturates, per code.
    parameter real gm_g0 = 20m from (0:inf);
    parameter real gm_g1 = 20m from (0:inf);
    parameter real gm_g2 = 20m from (0:inf);
    parameter real gm_g3 = 20m from (0:inf);
    parameter real gm_g4 = 20m from (0:inf);
    parameter real gm_g5 = 20m from (0:inf);
    parameter real gm_g6 = 20m from (0:inf);
    parameter real gm_g7 = 20m from (0:inf);
    parameter real isat_g0 = 2m from (0:inf);
    parameter real isat_g1 = 2m from (0:inf);
    parameter real isat_g2 = 2m from (0:inf);
    parameter real isat_g3 = 2m from (0:inf);
    parameter real isat_g4 = 2m from (0:inf);
    parameter real isat_g5 = 2m from (0:inf);
    parameter real isat_g6 = 2m from (0:inf);
    parameter real isat_g7 = 2m from (0:inf);

    // TRANSCONDUCTOR, LINEARITY SETTING
    parameter real gm_l0 = 5m from (0:inf);
    parameter real gm_l1 = 5m from (0:inf);
    parameter real gm_l2 = 5m from (0:inf);
    parameter real gm_l3 = 5m from (0:inf);
    parameter real gm_l4 = 5m from (0:inf);
    parameter real gm_l5 = 5m from (0:inf);
    parameter real gm_l6 = 5m from (0:inf);
    parameter real gm_l7 = 5m from (0:inf);
    parameter real isat_l0 = 2m from (0:inf);
    parameter real isat_l1 = 2m from (0:inf);
    parameter real isat_l2 = 2m from (0:inf);
    parameter real isat_l3 = 2m from (0:inf);
    parameter real isat_l4 = 2m from (0:inf);
    parameter real isat_l5 = 2m from (0:inf);
    parameter real isat_l6 = 2m from (0:inf);
    parameter real isat_l7 = 2m from (0:inf);

    // TAIL CURRENT PER CODE
    parameter real itail_g0 = 1m from (0:inf);
    parameter real itail_g1 = 1m from (0:inf);
    parameter real itail_g2 = 1m from (0:inf);
    parameter real itail_g3 = 1m from (0:inf);
    parameter real itail_g4 = 1m from (0:inf);
    parameter real itail_g5 = 1m from (0:inf);
    parameter real itail_g6 = 1m from (0:inf);
    parameter real itail_g7 = 1m from (0:inf);
    parameter real itail_l0 = 1m from (0:inf);
    parameter real itail_l1 = 1m from (0:inf);
    parameter real itail_l2 = 1m from (0:inf);
    parameter real itail_l3 = 1m from (0:inf);
    parameter real itail_l4 = 1m from (0:inf);
    parameter real itail_l5 = 1m from (0:inf);
    parameter real itail_l6 = 1m from (0:inf);
    parameter real itail_l7 = 1m from (0:inf);

    // QUAD SWITCHING VOLTAGE PER CODE, AT THE GATES
    parameter real vsw_g0 = 0.1 from (0:inf);
    parameter real vsw_g1 = 0.1 from (0:inf);
    parameter real vsw_g2 = 0.1 from (0:inf);
    parameter real vsw_g3 = 0.1 from (0:inf);
    parameter real vsw_g4 = 0.1 from (0:inf);
    parameter real vsw_g5 = 0.1 from (0:inf);
    parameter real vsw_g6 = 0.1 from (0:inf);
    parameter real vsw_g7 = 0.1 from (0:inf);
    parameter real vsw_l0 = 0.1 from (0:inf);
    parameter real vsw_l1 = 0.1 from (0:inf);
    parameter real vsw_l2 = 0.1 from (0:inf);
    parameter real vsw_l3 = 0.1 from (0:inf);
    parameter real vsw_l4 = 0.1 from (0:inf);
    parameter real vsw_l5 = 0.1 from (0:inf);
    parameter real vsw_l6 = 0.1 from (0:inf);
    parameter real vsw_l7 = 0.1 from (0:inf);

    // PER SETTING
    parameter real rl_g = 300 from (0:inf);      // load per side, switch included
    parameter real rl_l = 300 from (0:inf);
    parameter real cl_g = 100f from [0:inf);     // load-side capacitance per side
    parameter real cl_l = 100f from [0:inf);
    parameter real af_g = 0.9 from (0:inf);      // follower, open-circuit gain
    parameter real af_l = 0.9 from (0:inf);
    parameter real ro_g = 150 from (0:inf);      // follower output resistance
    parameter real ro_l = 150 from (0:inf);
    parameter real vsh_g = 0.5;                  // follower level shift
    parameter real vsh_l = 0.5;
    parameter real alo_g = 0.6 from (0:inf);     // LO pins to quad gates
    parameter real alo_l = 0.6 from (0:inf);
    parameter real rin_g = 10k from (0:inf);     // RF pin load per side
    parameter real rin_l = 10k from (0:inf);
    parameter real cin_g = 0.5p from [0:inf);
    parameter real cin_l = 0.5p from [0:inf);
    parameter real clo_g = 0.2p from [0:inf);    // LO pin load per side
    parameter real clo_l = 0.2p from [0:inf);

    // CONTROL PINS
    parameter real vlogic = 20m from (0:inf);    // width of the smooth threshold at VDD/2

    real vdd, en0, en1, en2, lin, c0, c1, c2, test, pol, enabled;
    real gm, isat, itail, vsw, rl, cl, af, ro, vsh, alo, rin, cin, clo;
    real vrf, irf, sw, isig;

    // Smooth logic level of a control pin, 0 to 1 about half the supply
    analog function real level;
        input v, supply;
        real v, supply;
        level = 0.5 * (1.0 + tanh((v - 0.5 * supply) / vlogic));
    endfunction

    // Per-code value, multilinear in the code bits, so exact at each code
    analog function real select8;
        input b0, b1, b2, p0, p1, p2, p3, p4, p5, p6, p7;
        real b0, b1, b2, p0, p1, p2, p3, p4, p5, p6, p7;
        select8 = (1 - b2) * ((1 - b1) * ((1 - b0) * p0 + b0 * p1)
                              + b1 * ((1 - b0) * p2 + b0 * p3))
                  + b2 * ((1 - b1) * ((1 - b0) * p4 + b0 * p5)
                          + b1 * ((1 - b0) * p6 + b0 * p7));
    endfunction

    analog begin
        // CONTROL
        vdd  = V(VDD, VSS);
        en0  = level(V(EN0, VSS), vdd);
        en1  = level(V(EN1, VSS), vdd);
        en2  = level(V(EN2, VSS), vdd);
        lin  = level(V(SEL_LIN, VSS), vdd);
        c0   = level(V(CODE0, VSS), vdd);
        c1   = level(V(CODE1, VSS), vdd);
        c2   = level(V(CODE2, VSS), vdd);
        test = level(V(TEST, VSS), vdd);
        pol  = level(V(POL, VSS), vdd);

        // PARAMETERS OF THE SETTING AND CODE
        gm = (1 - lin) * select8(c0, c1, c2, gm_g0, gm_g1, gm_g2, gm_g3, gm_g4, gm_g5, gm_g6, gm_g7)
             + lin * select8(c0, c1, c2, gm_l0, gm_l1, gm_l2, gm_l3, gm_l4, gm_l5, gm_l6, gm_l7);
        isat = (1 - lin) * select8(c0, c1, c2, isat_g0, isat_g1, isat_g2, isat_g3, isat_g4, isat_g5, isat_g6, isat_g7)
               + lin * select8(c0, c1, c2, isat_l0, isat_l1, isat_l2, isat_l3, isat_l4, isat_l5, isat_l6, isat_l7);
        itail = (1 - lin) * select8(c0, c1, c2, itail_g0, itail_g1, itail_g2, itail_g3, itail_g4, itail_g5, itail_g6, itail_g7)
                + lin * select8(c0, c1, c2, itail_l0, itail_l1, itail_l2, itail_l3, itail_l4, itail_l5, itail_l6, itail_l7);
        vsw = (1 - lin) * select8(c0, c1, c2, vsw_g0, vsw_g1, vsw_g2, vsw_g3, vsw_g4, vsw_g5, vsw_g6, vsw_g7)
              + lin * select8(c0, c1, c2, vsw_l0, vsw_l1, vsw_l2, vsw_l3, vsw_l4, vsw_l5, vsw_l6, vsw_l7);
        rl  = (1 - lin) * rl_g + lin * rl_l;
        cl  = (1 - lin) * cl_g + lin * cl_l;
        af  = (1 - lin) * af_g + lin * af_l;
        ro  = (1 - lin) * ro_g + lin * ro_l;
        vsh = (1 - lin) * vsh_g + lin * vsh_l;
        alo = (1 - lin) * alo_g + lin * alo_l;
        rin = (1 - lin) * rin_g + lin * rin_l;
        cin = (1 - lin) * cin_g + lin * cin_l;
        clo = (1 - lin) * clo_g + lin * clo_l;

        // Another EN than the setting's scales gm by the enabled units. This
        // is not fitted, and for the two settings themselves it is 1.
        enabled = (en0 + 2 * en1 + 2 * en2) / ((1 - lin) * 5 + lin * 1);
        gm = gm * enabled;
        isat = isat * enabled;

        // RF AND LO PIN LOADS
        I(RFP, VSS) <+ V(RFP, VSS) / rin + cin * ddt(V(RFP, VSS));
        I(RFN, VSS) <+ V(RFN, VSS) / rin + cin * ddt(V(RFN, VSS));
        I(LOP, VSS) <+ clo * ddt(V(LOP, VSS));
        I(LON, VSS) <+ clo * ddt(V(LON, VSS));

        // TRANSCONDUCTOR WITH TANH COMPRESSION
        vrf = V(RFP, RFN);
        irf = isat * tanh(gm * vrf / isat);

        // QUAD: TANH SWITCHING, OR HELD IN EITHER POLARITY IN TEST MODE
        sw = (1 - test) * tanh(alo * V(LOP, LON) / vsw) + test * (1 - 2 * pol);
        isig = irf * sw;

        // LOAD AND CORE CURRENT
        I(VDD, OUTP) <+ V(VDD, OUTP) / rl + cl * ddt(V(VDD, OUTP));
        I(VDD, OUTN) <+ V(VDD, OUTN) / rl + cl * ddt(V(VDD, OUTN));
        I(OUTP, VSS) <+ 0.5 * itail + 0.5 * isig;
        I(OUTN, VSS) <+ 0.5 * itail - 0.5 * isig;

        // IF FOLLOWERS, THEVENIN INTO THE NEXT STAGE
        I(IFP, VSS) <+ (V(IFP, VSS) - (af * V(OUTP, VSS) - vsh)) / ro;
        I(IFN, VSS) <+ (V(IFN, VSS) - (af * V(OUTN, VSS) - vsh)) / ro;

        // REFERENCE INPUT, THE TAIL MIRROR'S DIODE
        I(IREF, VSS) <+ 100u * (V(IREF, VSS) / 0.7);
    end
endmodule
