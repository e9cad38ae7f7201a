// Ebenor LNA with its application circuit, from the 50 ohm port to rfout
`include "constants.vams"
`include "disciplines.vams"

module ebenor_lna(rfport, rfout, mode, vdd, vss);
    inout rfport, rfout, mode, vdd, vss;
    electrical rfport, rfout, mode, vdd, vss;
    electrical gate, tank, drive, coupled;
    branch (tank, vss) coil;

    parameter real f0 = 2.44e9 from (0:inf);
    parameter real l_tank = 3n from (0:inf);
    parameter real mode_width = 0.05 from (0:1);

    // high gain
    parameter real r_in_hg = 5 from (0:inf);
    parameter real l_in_hg = 8n from (0:inf);
    parameter real c_in_hg = 0.6p from (0:inf);
    parameter real gm_hg = 0.05;
    parameter real r_tank_hg = 90 from (0:inf);
    parameter real c_tank_hg = 1.4p from (0:inf);
    parameter real r_out_hg = 20 from (0:inf);
    parameter real l_out_hg = 0 from [0:inf);
    parameter real c_out_hg = 4p from (0:inf);
    parameter real noise_hg = 1e-22 from [0:inf);
    parameter real a3_hg = 0;
    parameter real b3_hg = 0;

    // low gain
    parameter real r_in_lg = 5 from (0:inf);
    parameter real l_in_lg = 8n from (0:inf);
    parameter real c_in_lg = 0.6p from (0:inf);
    parameter real gm_lg = 0.015;
    parameter real r_tank_lg = 90 from (0:inf);
    parameter real c_tank_lg = 1.4p from (0:inf);
    parameter real r_out_lg = 20 from (0:inf);
    parameter real l_out_lg = 0 from [0:inf);
    parameter real c_out_lg = 4p from (0:inf);
    parameter real noise_lg = 1e-22 from [0:inf);
    parameter real a3_lg = 0;
    parameter real b3_lg = 0;

    real high, r_in, l_in, c_in, gm, r_tank, c_tank, r_out, l_out, c_out, noise, a3, b3, v, q;

    analog begin
        // mode blend, 1 in high gain
        high = 0.5 * (1 + tanh((V(mode, vss) - 0.5 * V(vdd, vss)) / (mode_width * max(V(vdd, vss), 0.1))));
        r_in = high * r_in_hg + (1 - high) * r_in_lg;
        l_in = high * l_in_hg + (1 - high) * l_in_lg;
        c_in = high * c_in_hg + (1 - high) * c_in_lg;
        gm = high * gm_hg + (1 - high) * gm_lg;
        r_tank = high * r_tank_hg + (1 - high) * r_tank_lg;
        c_tank = high * c_tank_hg + (1 - high) * c_tank_lg;
        r_out = high * r_out_hg + (1 - high) * r_out_lg;
        l_out = high * l_out_hg + (1 - high) * l_out_lg;
        c_out = high * c_out_hg + (1 - high) * c_out_lg;
        noise = high * noise_hg + (1 - high) * noise_lg;
        a3 = high * a3_hg + (1 - high) * a3_lg;
        b3 = high * b3_hg + (1 - high) * b3_lg;

        // input: series r, l and c to ground
        V(rfport, gate) <+ r_in * I(rfport, gate) + ddt(l_in * I(rfport, gate));
        I(gate, vss) <+ ddt(c_in * V(gate, vss));

        // transconductance with its in-phase and quadrature cubic terms
        v = V(gate, vss);
        q = ddt(v) / (`M_TWO_PI * f0);
        I(tank, vss) <+ gm * (v - a3 * v * v * v - b3 * q * q * q);

        // parallel tank with its noise
        I(tank, vss) <+ V(tank, vss) / r_tank + ddt(c_tank * V(tank, vss));
        V(coil) <+ ddt(l_tank * I(coil));
        I(tank, vss) <+ white_noise(noise, "tank");

        // buffer with its series output branch and coupling capacitor
        V(drive, vss) <+ V(tank, vss);
        V(drive, coupled) <+ r_out * I(drive, coupled) + ddt(l_out * I(drive, coupled));
        I(coupled, rfout) <+ ddt(c_out * V(coupled, rfout));
    end
endmodule
