* Ideal OTA with 100 mV of input offset, in place of the neuron's
.subckt ota_neuron VDD VSS INP INN OUT IBIAS
voffset INP INPO 0.1
eamp OUT VSS INPO INN 1e6
.ends ota_neuron
