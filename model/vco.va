`include "constants.vams"
`include "disciplines.vams"

// The resonator states are ports so that a deck can preset the start phase with .ic.
module pictil_vco(outp, outn, vctrl, phx, phy);
    inout outp, outn, vctrl, phx, phy;
    electrical outp, outn, vctrl, phx, phy;

    parameter real f0 = 6.4e9 from (0:inf);         // at v0
    parameter real kvco = 200e6;                     // Hz/V
    parameter real v0 = 0.6;
    parameter real vdd = 1.2 from (0:inf);
    parameter real vcm = 0.6;
    parameter real ampl = 0.4 from (0:inf);          // single-ended peak
    parameter real kamp = 0.05 from (0:inf);         // amplitude loop gain per radian
    parameter real cstate = 1e-12 from (0:inf);

    real vtune, omega, growth;

    analog begin
        // TUNING
        vtune = min(max(V(vctrl), 0.0), vdd);
        omega = `M_TWO_PI * (f0 + kvco * (vtune - v0));

        // RESONATOR
        growth = kamp * omega * (1.0 - V(phx) * V(phx) - V(phy) * V(phy));
        I(phx) <+ cstate * (ddt(V(phx)) + omega * V(phy) - growth * V(phx));
        I(phy) <+ cstate * (ddt(V(phy)) - omega * V(phx) - growth * V(phy));

        // OUTPUTS
        V(outp) <+ vcm + ampl * V(phx);
        V(outn) <+ vcm - ampl * V(phx);
    end
endmodule
