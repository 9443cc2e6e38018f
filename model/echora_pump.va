// Echora charge pump, averaged into a rail
`include "constants.vams"
`include "disciplines.vams"

module echora_pump(vin, vss, on, vboost);
    inout vin, vss, on, vboost;
    electrical vin, vss, on, vboost;
    electrical x;

    parameter real r_out = 10e3 from (0:inf);       // output resistance, from two load currents
    parameter real v_short = 0;                     // open-circuit shortfall from 2 VIN, from the same two
    parameter real c_node = 30e-12 from (0:inf);    // capacitance of VBOOST, from the VIN tone
    parameter real feed = 0.34 from [0:1);          // part of c_node that sits across VIN, from the VIN tone
    parameter real tau_on = 0.5e-6 from (0:inf);    // rise of the drive after ON, from a wake-up
    parameter real v_diode = 0.6;                   // precharge drop below VIN with ON low
    parameter real v_switch = 0.05 from (0:inf);    // width of the ON threshold

    real enable, drive, source, current;

    analog begin
        // ON as a smooth level, its threshold at half of VIN
        enable = 0.5 * (1 + tanh((V(on, vss) - 0.5 * V(vin, vss)) / v_switch));

        // drive x follows ON with tau_on: tau_on dx/dt + x = enable
        I(x, vss) <+ V(x, vss) - enable;
        I(x, vss) <+ tau_on * ddt(V(x, vss));
        drive = V(x, vss);

        // open-circuit rail: 2 VIN less v_short when running, VIN less a diode when stopped
        source = (1 + drive) * V(vin, vss) - drive * v_short - (1 - drive) * v_diode;
        current = (source - V(vboost, vss)) / r_out;
        I(vboost, vss) <+ -current;

        // a doubler takes twice its output current from VIN
        I(vin, vss) <+ (1 + drive) * current;

        // node capacitance, part of it through the connected flying capacitor to VIN
        I(vboost, vss) <+ (1 - feed) * c_node * ddt(V(vboost, vss));
        I(vboost, vin) <+ feed * c_node * ddt(V(vboost, vin));
    end
endmodule
