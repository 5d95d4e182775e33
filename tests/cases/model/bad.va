// A model that OpenVAF refuses: its output contribution has no semicolon

`include "disciplines.vams"

module ota_behavioural(VDD, VSS, INP, INN, OUT, IBIAS);
    inout VDD, VSS, INP, INN, OUT, IBIAS;
    electrical VDD, VSS, INP, INN, OUT, IBIAS;

    analog begin
        I(OUT, VSS) <+ 1e-3 * V(INP, INN)
    end
endmodule
