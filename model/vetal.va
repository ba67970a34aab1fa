`include "constants.vams"
`include "disciplines.vams"

module vetal_model(rfin, rfout, mode, vss);
    inout rfin, rfout, mode, vss;
    electrical rfin, rfout, mode, vss;
    electrical tank, flux;

    // high gain (mode at 0) and low gain (mode at vdd)
    parameter real gain_hg = 20.0 from (-inf:inf);      // S21 at the centre, dB
    parameter real gain_lg = 12.0 from (-inf:inf);
    parameter real fc_hg = 60e9 from (0:inf);           // centre, Hz
    parameter real fc_lg = 60e9 from (0:inf);
    parameter real bw_hg = 15e9 from (0:inf);           // 3 dB bandwidth, Hz
    parameter real bw_lg = 15e9 from (0:inf);
    parameter real nf_hg = 4.0 from [0:inf);            // noise figure at 290 K, dB
    parameter real nf_lg = 8.0 from [0:inf);
    parameter real vsat_hg = 0.03 from (0:inf);         // input amplitude scale of the saturation, V
    parameter real vsat_lg = 0.06 from (0:inf);
    parameter real p_hg = 1.0 from (0:inf);             // Rapp smoothness, larger is harder
    parameter real p_lg = 1.0 from (0:inf);

    parameter real vmode = 0.6 from (0:inf);            // mode threshold, V
    parameter real vknee = 0.02 from (0:inf);           // width of the mode transition, V
    parameter real rin = 50.0 from (0:inf);
    parameter real rout = 50.0 from (0:inf);
    parameter real rtank = 1e3 from (0:inf);            // scale of the internal tank, no effect on the ports

    real low, gain, fc, bw, nf, vsat, p;
    real x, y, q, ct, lt;

    analog begin
        low = 0.5 * (1 + tanh((V(mode, vss) - vmode) / vknee));
        gain = gain_hg + low * (gain_lg - gain_hg);
        fc = fc_hg + low * (fc_lg - fc_hg);
        bw = bw_hg + low * (bw_lg - bw_hg);
        nf = nf_hg + low * (nf_lg - nf_hg);
        vsat = vsat_hg + low * (vsat_lg - vsat_hg);
        p = p_hg + low * (p_lg - p_hg);

        // input: 50 ohm with the amplifier's noise referred to a 50 ohm source at 290 K
        I(rfin, vss) <+ V(rfin, vss) / rin;
        I(rfin, vss) <+ white_noise(4 * `P_K * 290.0 * (pow(10, nf / 10) - 1) / rin, "input");

        // transconductance with Rapp saturation
        x = V(rfin, vss);
        y = x / pow(1 + pow(x * x / (vsat * vsat), p), 0.5 / p);

        // parallel tank at fc with quality fc / bw; the coil current is carried by the
        // flux node as a voltage, iL = V(flux) / rtank
        q = fc / bw;
        ct = q / (`M_TWO_PI * fc * rtank);
        lt = rtank / (`M_TWO_PI * fc * q);
        I(tank, vss) <+ -y / rtank;
        I(tank, vss) <+ V(tank, vss) / rtank + ddt(ct * V(tank, vss)) + V(flux, vss) / rtank;
        I(flux, vss) <+ ddt(lt / (rtank * rtank) * V(flux, vss)) - V(tank, vss) / rtank;

        // output: Norton source behind 50 ohm, S21 = 10^(gain/20) at fc
        I(rfout, vss) <+ V(rfout, vss) / rout - 2 * pow(10, gain / 20) * V(tank, vss) / rout;
    end
endmodule
