// grenlo_lna_model: behavioural model of the Grenlo LNA macro at 2.45 GHz (OpenVAF, OSDI).
//
// Ports RFIN OUT VDD VSS. A two-port, each figure a polynomial in temperature (second order)
// and supply (first order), with one fitted parameter set per process corner:
//
//     X(T, V) = sum_{i=0..2, j=0..1} x_ij * (T - 27 C)^i * (V - 1.2 V)^j
//     X = G (gain, dB), NF (noise figure, dB), IDD (supply current, mA)
//
//   input   RFIN to VSS: 50 ohm, noiseless (the match; its noise is in NF)
//   output  OUT to VSS: an ideal voltage source, V(OUT) = 2 * 10^(G/20) * (V(RFIN) + vn/2).
//           G is the project's gain, from the EMF of a 50 ohm source to the mixer gate: with a
//           matched source V(RFIN) is half the EMF, hence the 2.
//   noise   vn: white, in series with the EMF (input-referred), PSD 4 k T0 Rs (F - 1) with
//           T0 = 290 K and Rs = 50 ohm, so that F = 1 + Svn / (4 k T0 Rs) is the noise factor
//           of the project's formula (source counted at 290 K).
//   supply  IDD from VDD to VSS: generator and core (the mixer load is not the macro's).
//
//   gate    the LNA's gate bias offset dvb (V, an instance parameter) from the generator's own
//           VBIAS, as a mismatch draw of the generator moves it: the gain gains
//           gb1 * dvb + gb2 * dvb^2 (dB), fitted at the corner's own point from the transistor
//           core with its gate forced about VBIAS. The model bench runs one instance for each of
//           its 30 generators' draws, which is how the model runs the mismatch gain spread.
//
// T is the circuit temperature ($temperature, in kelvin) in deg C; V = V(VDD, VSS).
// The parameters' defaults are placeholders (a flat 18 dB, 3 dB, 3.3 mA); the fitted cards
// come from the model bench (python3 -m grenlo.model), one a corner.
`include "constants.vams"
`include "disciplines.vams"

module grenlo_lna_model(RFIN, OUT, VDD, VSS);
    inout RFIN, OUT, VDD, VSS;
    electrical RFIN, OUT, VDD, VSS;
    electrical NV;  // internal: the input-referred noise voltage vn, across a 1 ohm reference

    // gain G in dB: g<i><j> multiplies (T - 27)^i (V - 1.2)^j
    parameter real g00 = 18.0, g01 = 0.0, g10 = 0.0, g11 = 0.0, g20 = 0.0, g21 = 0.0;
    // noise figure NF in dB
    parameter real nf00 = 3.0, nf01 = 0.0, nf10 = 0.0, nf11 = 0.0, nf20 = 0.0, nf21 = 0.0;
    // supply current IDD in mA
    parameter real idd00 = 3.3, idd01 = 0.0, idd10 = 0.0, idd11 = 0.0, idd20 = 0.0, idd21 = 0.0;
    // gain against the gate bias offset: gb1 in dB/V, gb2 in dB/V^2
    parameter real gb1 = 0.0, gb2 = 0.0;
    (* type="instance" *) parameter real dvb = 0.0;  // V, this instance's gate bias offset
    parameter real rin = 50.0 from (0:inf);    // ohm, input resistance
    parameter real tnom_c = 27.0;              // deg C, the temperature of the expansion
    parameter real vnom = 1.2;                 // V, the supply of the expansion

    localparam real rs = 50.0;                 // ohm, the source of the noise figure
    localparam real t0 = 290.0;                // K, the noise figure's reference temperature

    real dt, dv, gain_db, nf_db, idd_ma, a, f;

    analog begin
        dt = $temperature - `P_CELSIUS0 - tnom_c;
        dv = V(VDD, VSS) - vnom;
        gain_db = g00 + g01*dv + (g10 + g11*dv)*dt + (g20 + g21*dv)*dt*dt + gb1*dvb + gb2*dvb*dvb;
        nf_db   = nf00 + nf01*dv + (nf10 + nf11*dv)*dt + (nf20 + nf21*dv)*dt*dt;
        idd_ma  = idd00 + idd01*dv + (idd10 + idd11*dv)*dt + (idd20 + idd21*dv)*dt*dt;
        a = pow(10.0, gain_db/20.0);           // |V(OUT) / EMF|
        f = pow(10.0, nf_db/10.0);             // noise factor

        // input: a noiseless 50 ohm resistor
        I(RFIN, VSS) <+ V(RFIN, VSS)/rin;

        // vn across a noiseless 1 ohm: a current of PSD Svn / (1 ohm)^2 makes V(NV) of PSD Svn
        // (an NF below 0 dB, which no fitted corner gives, makes no noise rather than negative noise)
        I(NV, VSS) <+ V(NV, VSS);
        I(NV, VSS) <+ white_noise(4.0*`P_K*t0*rs*max(f - 1.0, 0.0), "vn");

        // output: the gain applied to the EMF seen through the match, plus vn
        V(OUT, VSS) <+ a*(2.0*V(RFIN, VSS) + V(NV, VSS));

        // supply current
        I(VDD, VSS) <+ 1e-3*idd_ma;
    end
endmodule
