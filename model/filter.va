// Loop filter, behavioural
`include "constants.vams"
`include "disciplines.vams"

module filter(vctrl, vz, vss);
    inout vctrl, vz, vss;
    electrical vctrl, vz, vss;

    parameter real r = 20e3 from (0:inf);
    parameter real c1 = 30e-12 from (0:inf);
    parameter real c2 = 0.83e-12 from (0:inf);

    analog begin
        I(vctrl, vz) <+ V(vctrl, vz) / r;
        I(vz, vss) <+ ddt(c1 * V(vz, vss));
        I(vctrl, vss) <+ ddt(c2 * V(vctrl, vss));
    end
endmodule
