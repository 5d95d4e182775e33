// Stand-in model whose output slews at a fixed 30 V/us rising and 15 V/us falling, whatever its load

`include "constants.vams"
`include "disciplines.vams"

module ota_behavioural(VDD, VSS, INP, INN, OUT, IBIAS);
    inout VDD, VSS, INP, INN, OUT, IBIAS;
    electrical VDD, VSS, INP, INN, OUT, IBIAS;
    electrical slewed;

    parameter real gm = 1e-3 from (0:inf);
    parameter real rise = 30e6 from (0:inf);
    parameter real fall = 15e6 from (0:inf);
    // The bench's load, charged inside the model and copied to OUT by a buffer
    parameter real cslew = 3e-12 from (0:inf);

    real drive;

    analog begin
        drive = gm * V(INP, INN);
        if (drive > rise * cslew)
            drive = rise * cslew;
        else if (drive < -fall * cslew)
            drive = -fall * cslew;
        I(slewed) <+ -drive;
        I(slewed) <+ ddt(cslew * V(slewed));
        I(slewed) <+ V(slewed) / 1e9;
        I(OUT, VSS) <+ V(OUT, VSS) - V(slewed);
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / 1e6;
    end
endmodule
