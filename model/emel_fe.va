// EMEL front-end behavioural model

`include "constants.vams"
`include "disciplines.vams"

module emel_fe(rfin, lop, lon, ifout);
    inout rfin, lop, lon, ifout;
    electrical rfin, lop, lon, ifout;
    electrical sense, lna;

    // input
    parameter real rin = 500 from (0:inf);
    parameter real cin = 0 from [0:inf);
    parameter real vin_dc = 0.8;
    parameter real vn = 0 from [0:inf);

    // LNA
    parameter real a1 = 5;
    parameter real a3 = 0;

    // mixer
    parameter real gm = 1e-3;
    parameter real m3 = 0;
    parameter real vsw = 0.01 from (0:inf);

    // IF output
    parameter real rout = 10e3 from (0:inf);
    parameter real cout = 0 from [0:inf);
    parameter real vout = 1.2;

    real vin, vlna, vrf, irf, switching, peak;

    analog begin
        // input resistance and capacitance at rfin
        I(rfin) <+ (V(rfin) - vin_dc) / rin + cin * ddt(V(rfin));

        // input noise, referred to rfin
        V(sense) <+ V(rfin) - vin_dc + white_noise(vn * vn, "input");

        // LNA with its cubic term
        // A compressing cubic is held at its peak beyond it, so that the
        // output saturates there instead of turning back.
        vin = V(sense);
        vlna = a1 * vin + a3 * vin * vin * vin;
        if (a1 * a3 < 0) begin
            peak = sqrt(-a1 / (3 * a3));
            if (abs(vin) > peak)
                vlna = (vin > 0 ? 2 : -2) * a1 * peak / 3;
        end
        V(lna) <+ vlna;

        // transconductor and switching pair
        vrf = V(lna);
        irf = gm * (vrf + m3 * vrf * vrf * vrf);
        if (m3 < 0) begin
            peak = sqrt(-1 / (3 * m3));
            if (abs(vrf) > peak)
                irf = (vrf > 0 ? 2 : -2) * gm * peak / 3;
        end
        switching = 0.5 * (1 + tanh(V(lop, lon) / vsw));
        I(ifout) <+ -switching * irf;

        // IF output
        I(ifout) <+ (V(ifout) - vout) / rout + cout * ddt(V(ifout));
    end
endmodule
