// Behavioural model of the differential difference amplifier of the instrumentation amplifier.
`include "constants.vams"
`include "disciplines.vams"

module ina_dda(INP, INN, FB, REF, OUT, VDD, VSS);
    inout INP, INN, FB, REF, OUT, VDD, VSS;
    electrical INP, INN, FB, REF, OUT, VDD, VSS;
    electrical x, y;

    // INPUT PORTS
    parameter real gm1 = 40e-6 from (0:inf);        // port 1 (INP - INN) transconductance, S
    parameter real gm2 = 40e-6 from (0:inf);        // port 2 (FB - REF) transconductance, S
    parameter real cubic1 = -20 from (-inf:0);      // i1 = gm1 (v + cubic1 v^3) for small v, 1/V^2
    parameter real cubic2 = -20 from (-inf:0);
    parameter real quad1 = 0;                       // even-order term of port 1 less that of port 2, 1/V
    parameter real gm1_cm = 0;                      // relative change of gm1 per volt of input CM, 1/V
    parameter real vos = 0;                         // input offset at vcm0, V
    parameter real kcm = 0;                         // common-mode leak into port 1, V/V
    parameter real vcm0 = 0.75;                     // input CM of the fit, V
    parameter real cin_cm = 0 from [0:inf);         // each port 1 input to VSS, F
    parameter real cin_dm = 0 from [0:inf);         // between INP and INN, F

    // NOISE
    parameter real en = 100e-9 from [0:inf);        // white input noise density, V/sqrt(Hz)
    parameter real kf = 1e-12 from [0:inf);         // flicker input noise power at 1 Hz, V^2/Hz
    parameter real af = 1 from (0:inf);             // flicker exponent, noise power falls as 1/f^af

    // LOOP
    parameter real a0 = 1e5 from (0:inf);           // DC gain from port 2 to OUT, V/V
    parameter real f1 = 1 from (0:inf);             // dominant pole, Hz
    parameter real f2 = 1e6 from (0:inf);           // second pole, Hz

    // OUTPUT
    parameter real rout = 1e3 from (0:inf);         // open-loop output resistance, Ohm
    parameter real vsat = 0.1 from [0:inf);         // swing limit from either rail, V
    parameter real soft = 0.02 from (0:inf);        // width of the corner at a swing limit, V
    parameter real idd = 0 from [0:inf);            // quiescent supply current, A

    real vcm, vd1, vd2, g1, vlim1, vlim2, i1, i2, r1, c1;
    real vmid, vlow, vhigh, target, vout;

    // The tanh keeps each port's current bounded, like a pair at its tail current, and its cubic term
    // equals the fitted one: tanh(u) = u - u^3 / 3 + ...
    analog function real bounded;
        input v, limit;
        real v, limit;
        bounded = limit * tanh(v / limit);
    endfunction

    // ln(1 + exp(u)) without overflow
    analog function real softplus;
        input u;
        real u;
        softplus = max(u, 0.0) + ln(1.0 + exp(-abs(u)));
    endfunction

    analog begin
        // TRANSCONDUCTORS
        vcm = (V(INP) + V(INN)) / 2;
        vd1 = V(INP, INN) + vos + kcm * (vcm - vcm0);
        vd2 = V(FB, REF);
        g1 = gm1 * (1 + gm1_cm * (vcm - vcm0));
        vlim1 = sqrt(-1 / (3 * cubic1));
        vlim2 = sqrt(-1 / (3 * cubic2));
        i1 = g1 * (bounded(vd1, vlim1) + quad1 * vd1 * vd1);
        i2 = gm2 * bounded(vd2, vlim2);

        // INPUT CAPACITANCE
        // Port 2 has none, because the loop gain that sets the poles already holds the
        // pole of the divider on pair B's gates.
        I(INP, VSS) <+ cin_cm * ddt(V(INP, VSS));
        I(INN, VSS) <+ cin_cm * ddt(V(INN, VSS));
        I(INP, INN) <+ cin_dm * ddt(V(INP, INN));

        // DOMINANT POLE
        // Node x is the high-impedance node. r1 sets the DC gain a0 from port 2, c1 the pole f1.
        r1 = a0 / gm2;
        c1 = 1 / (2 * `M_PI * f1 * r1);
        I(x) <+ -(i1 - i2) + V(x) / r1 + c1 * ddt(V(x));
        I(x) <+ white_noise(gm1 * gm1 * en * en, "white");
        I(x) <+ flicker_noise(gm1 * gm1 * kf, af, "flicker");

        // SECOND POLE
        I(y) <+ V(y) - V(x) + ddt(V(y)) / (2 * `M_PI * f2);

        // OUTPUT
        // The output is linear between the swing limits and bends within a few soft widths of them.
        vmid = (V(VDD) + V(VSS)) / 2;
        vlow = V(VSS) + vsat;
        vhigh = V(VDD) - vsat;
        target = vmid + V(y);
        vout = vlow + soft * (softplus((target - vlow) / soft) - softplus((target - vhigh) / soft));
        I(OUT, VSS) <+ (V(OUT) - vout) / rout;

        // SUPPLY
        I(VDD, VSS) <+ idd;
    end
endmodule
