// Behavioural model of the IF amplifier, valid at tt with EN and ENB driven
// as a complementary pair. Its parameters at tt come from va/ifamp_tt.va.
`include "disciplines.vams"
`include "ifamp_tt.va"

module ifamp_va(inp, inm, outp, outm, en, enb, ibias, vdd, vss);
    inout inp, inm, outp, outm, en, enb, ibias, vdd, vss;
    electrical inp, inm, outp, outm, en, enb, ibias, vdd, vss;
    electrical state, pole, lag;

    // enabled differential transconductance into each output's load
    parameter real gm = `IFAMP_GM;
    parameter real rout = `IFAMP_ROUT;
    parameter real cout = `IFAMP_COUT;
    parameter real tau = `IFAMP_TAU;
    // an all-pass section for the excess phase of the stage, (1 - s delay) / (1 + s delay)
    parameter real delay = `IFAMP_DELAY;
    // residual of each output when disabled: a conductance behind the first pole and a
    // capacitance straight from the input
    parameter real gres_p = `IFAMP_GRES_P;
    parameter real cres_p = `IFAMP_CRES_P;
    parameter real gres_m = `IFAMP_GRES_M;
    parameter real cres_m = `IFAMP_CRES_M;
    parameter real cin = `IFAMP_CIN;
    parameter real vn = `IFAMP_VN;
    parameter real idd = `IFAMP_IDD;
    parameter real vbias = `IFAMP_VBIAS;
    parameter real rbias = `IFAMP_RBIAS;
    parameter real vocm_on = `IFAMP_VOCM_ON;
    parameter real vocm_off = `IFAMP_VOCM_OFF;
    parameter real tau_switch = `IFAMP_TAU_SWITCH;
    // sense of the gain and of EN, +1 as drawn
    parameter real sense = `IFAMP_SENSE;
    parameter real en_sense = 1.0;

    real vd, supply, target, on, vocm, shaped;

    analog begin
        vd = V(inp, inm);
        supply = V(vdd, vss);

        // EN high and ENB low enable the block, through a first-order lag
        target = 0.5 * (1.0 + tanh(en_sense * 10.0 * V(en, enb) / max(supply, 0.1)));
        I(state) <+ V(state) - target;
        I(state) <+ ddt(tau_switch * V(state));
        on = V(state);

        // the first pole, and the input-referred noise on the same node
        I(pole) <+ V(pole) - vd;
        I(pole) <+ ddt(tau * V(pole));
        I(pole) <+ white_noise(vn * vn, "input");
        I(lag) <+ V(lag) - V(pole);
        I(lag) <+ ddt(delay * V(lag));
        shaped = 2.0 * V(lag) - V(pole);

        // each output is its load on the common mode, driven by half the
        // differential current and, when disabled, by its own residual
        vocm = vocm_off + on * (vocm_on - vocm_off);
        I(outp, vss) <+ (V(outp, vss) - vocm) / rout;
        I(outm, vss) <+ (V(outm, vss) - vocm) / rout;
        I(outp, vss) <+ ddt(cout * V(outp, vss));
        I(outm, vss) <+ ddt(cout * V(outm, vss));
        I(outp, vss) <+ -sense * on * 0.5 * gm * shaped;
        I(outm, vss) <+ sense * on * 0.5 * gm * shaped;
        I(outp, vss) <+ -(1.0 - on) * (gres_p * V(pole) + ddt(cres_p * vd));
        I(outm, vss) <+ -(1.0 - on) * (gres_m * V(pole) + ddt(cres_m * vd));

        // input capacitance, the bias input and the supply current
        I(inp, vss) <+ ddt(cin * V(inp, vss));
        I(inm, vss) <+ ddt(cin * V(inm, vss));
        I(ibias, vss) <+ (V(ibias, vss) - vbias) / rbias;
        I(vdd, vss) <+ idd;
    end
endmodule
