// RAMPEX behavioural model: the conjugate Pade law with each block's fitted error and the signal pole.
// Compiled by OpenVAF (openvaf model/rampex.va); continuous-time only (ddt on an internal node).
// Its parameters are fitted at each corner by the model bench (benches/model.py, `signoff sim
// signoff/rampex.toml model --corner C`), which prints them as model_<name> and writes them as a .model
// card to model_params.txt in its run folder; the defaults below are the ideal law.
//
//   x      = xsat tanh(w/xsat),  w = (vd - vos)/vfs (1 + cv1 (vd - vos) + cv2 (vd - vos)^2),  vd = V(vctlp, vctln)
//   n1..d2 = Pade polynomial + synthesiser error s_<p>(x) + converter error c_<p>(x)    (units of Iref)
//   k      = Iexp/Iref = sqrt(n1 n2/(d1 d2)) exp(e_core(x))
//   G      = g0 k exp(e_gain(u)),  u = ln k
//   vo     : one pole, vo + ddt(vo)/(2 pi fp) = G V(vinp, vinn)
//   voutp, voutn = vocm +/- vo/2
//   iref   : takes I = iref0 V(iref)/viref, the bias cell's input at the Iref it received in the fit
// The ports are the IP's (cells/rampex.spice). The inputs draw no current (MOS gates in the transistor
// circuit); the gain was fitted with them at vicm, and it does not follow Iref in the model (the
// circuit's gain is a ratio of Iref copies).
`include "constants.vams"
`include "disciplines.vams"

module rampex_model(vinp, vinn, vctlp, vctln, voutp, voutn, iref, vdd, vss);
    inout vinp, vinn, vctlp, vctln, voutp, voutn, iref, vdd, vss;
    electrical vinp, vinn, vctlp, vctln, voutp, voutn, iref, vdd, vss;
    electrical vo;                                   // the signal pole

    // converter (v2i): x against the control voltage
    parameter real vos = 0.0;                        // control offset (V)
    parameter real vfs = 0.153 from (0:inf);         // control voltage per unit x near x = 0 (V)
    parameter real cv1 = 0.0;                        // slope change per volt (1/V)
    parameter real cv2 = 0.0;                        // slope change per volt squared (1/V^2)
    parameter real xsat = 2.6 from (0:inf);          // the converter's limit of |x|
    // synthesiser error of n1: sum of s_n1_j x^j
    parameter real s_n1_0 = 0.0; parameter real s_n1_1 = 0.0; parameter real s_n1_2 = 0.0; parameter real s_n1_3 = 0.0; parameter real s_n1_4 = 0.0; parameter real s_n1_5 = 0.0;
    // synthesiser error of d1: sum of s_d1_j x^j
    parameter real s_d1_0 = 0.0; parameter real s_d1_1 = 0.0; parameter real s_d1_2 = 0.0; parameter real s_d1_3 = 0.0; parameter real s_d1_4 = 0.0; parameter real s_d1_5 = 0.0;
    // synthesiser error of n2: sum of s_n2_j x^j
    parameter real s_n2_0 = 0.0; parameter real s_n2_1 = 0.0; parameter real s_n2_2 = 0.0; parameter real s_n2_3 = 0.0; parameter real s_n2_4 = 0.0; parameter real s_n2_5 = 0.0;
    // synthesiser error of d2: sum of s_d2_j x^j
    parameter real s_d2_0 = 0.0; parameter real s_d2_1 = 0.0; parameter real s_d2_2 = 0.0; parameter real s_d2_3 = 0.0; parameter real s_d2_4 = 0.0; parameter real s_d2_5 = 0.0;
    // converter error of n1: sum of c_n1_j x^j
    parameter real c_n1_0 = 0.0; parameter real c_n1_1 = 0.0; parameter real c_n1_2 = 0.0; parameter real c_n1_3 = 0.0; parameter real c_n1_4 = 0.0; parameter real c_n1_5 = 0.0;
    // converter error of d1: sum of c_d1_j x^j
    parameter real c_d1_0 = 0.0; parameter real c_d1_1 = 0.0; parameter real c_d1_2 = 0.0; parameter real c_d1_3 = 0.0; parameter real c_d1_4 = 0.0; parameter real c_d1_5 = 0.0;
    // converter error of n2: sum of c_n2_j x^j
    parameter real c_n2_0 = 0.0; parameter real c_n2_1 = 0.0; parameter real c_n2_2 = 0.0; parameter real c_n2_3 = 0.0; parameter real c_n2_4 = 0.0; parameter real c_n2_5 = 0.0;
    // converter error of d2: sum of c_d2_j x^j
    parameter real c_d2_0 = 0.0; parameter real c_d2_1 = 0.0; parameter real c_d2_2 = 0.0; parameter real c_d2_3 = 0.0; parameter real c_d2_4 = 0.0; parameter real c_d2_5 = 0.0;
    // core error: sum of e_core_j x^j
    parameter real e_core_0 = 0.0; parameter real e_core_1 = 0.0; parameter real e_core_2 = 0.0; parameter real e_core_3 = 0.0; parameter real e_core_4 = 0.0; parameter real e_core_5 = 0.0; parameter real e_core_6 = 0.0; parameter real e_core_7 = 0.0; parameter real e_core_8 = 0.0;
    // gain cell (with gmtx) error: sum of e_gain_j u^j, u = ln(Iexp/Iref)
    parameter real e_gain_1 = 0.0; parameter real e_gain_2 = 0.0; parameter real e_gain_3 = 0.0;
    parameter real g0 = -1.0;                        // gain at Iexp = Iref (V/V; the amplifier inverts)
    parameter real fp = 10e6 from (0:inf);           // the signal pole (Hz)
    parameter real vocm = 0.9;                       // output common mode (V)
    parameter real vicm = 0.9;                       // input common mode of the fit (V)
    parameter real iref0 = 5e-6 from (0:inf);        // the Iref the bias cell received in the fit (A)
    parameter real viref = 1.1 from (0:inf);         // its iref port voltage at iref0 (V)

    analog function real p5;                         // c0 + c1 x + ... + c5 x^5
        input x, c0, c1, c2, c3, c4, c5;
        real x, c0, c1, c2, c3, c4, c5;
        p5 = c0 + x*(c1 + x*(c2 + x*(c3 + x*(c4 + x*c5))));
    endfunction

    real vd, w, x, n1, d1, n2, d2, k, u, g;

    analog begin
        vd = V(vctlp, vctln) - vos;
        w = vd/vfs*(1 + cv1*vd + cv2*vd*vd);
        x = xsat*tanh(w/xsat);
        n1 = 1 + x/3 + p5(x, s_n1_0, s_n1_1, s_n1_2, s_n1_3, s_n1_4, s_n1_5)
             + p5(x, c_n1_0, c_n1_1, c_n1_2, c_n1_3, c_n1_4, c_n1_5);
        d1 = 1 - 2*x/3 + x*x/6 + p5(x, s_d1_0, s_d1_1, s_d1_2, s_d1_3, s_d1_4, s_d1_5)
             + p5(x, c_d1_0, c_d1_1, c_d1_2, c_d1_3, c_d1_4, c_d1_5);
        n2 = 1 + 2*x/3 + x*x/6 + p5(x, s_n2_0, s_n2_1, s_n2_2, s_n2_3, s_n2_4, s_n2_5)
             + p5(x, c_n2_0, c_n2_1, c_n2_2, c_n2_3, c_n2_4, c_n2_5);
        d2 = 1 - x/3 + p5(x, s_d2_0, s_d2_1, s_d2_2, s_d2_3, s_d2_4, s_d2_5)
             + p5(x, c_d2_0, c_d2_1, c_d2_2, c_d2_3, c_d2_4, c_d2_5);
        k = sqrt(max(n1*n2, 1e-12)/max(d1*d2, 1e-12))
            * exp(p5(x, e_core_0, e_core_1, e_core_2, e_core_3, e_core_4, e_core_5)
                  + pow(x, 6)*(e_core_6 + x*(e_core_7 + x*e_core_8)));
        u = ln(k);
        g = g0*k*exp(u*(e_gain_1 + u*(e_gain_2 + u*e_gain_3)));
        I(vo) <+ V(vo) - g*V(vinp, vinn);
        I(vo) <+ ddt(V(vo))/(2*`M_PI*fp);
        V(voutp, vss) <+ vocm + V(vo)/2;
        V(voutn, vss) <+ vocm - V(vo)/2;
        I(iref, vss) <+ iref0*V(iref, vss)/viref;
    end
endmodule
