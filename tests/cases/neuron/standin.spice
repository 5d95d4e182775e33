* Behavioural stand-in for the neuron, ideal elements only
.subckt neuron VDD VSS MEM VRST VTH IBIAS IBCMP ITIMER ILEAK SPIKE

* Sink the bias inputs
rbias IBIAS VSS 100k
rcmp IBCMP VSS 100k
rleak ILEAK VSS 1G

* Integrate onto 1 pF with an ideal amplifier
eota OUT VSS VRST MEM 1e6
cm MEM OUT 1p

* Reset switch, in series with the level that it leaves on the membrane. The level is 12 mV, or
* 120 mV at the first two resets of a run, so that a figure that takes in the first spike moves. It
* builds up over the first half of each reset, so that a reading taken near a reset's start moves too.
sreset OUT LEFT Q VSS reset_switch
bleft LEFT MEM V = min(2 * v(TIME), 1) * (12m + 108m * 0.5 * (1 - tanh(50 * (v(COUNT) - 1.25))))
.model reset_switch sw vt=2.5 vh=0.3 ron=1m roff=1e12

* Count the resets, 0.5 V each
gcount VSS COUNT TIME VSS 1u
ccount COUNT VSS 100f
rcount COUNT VSS 1e12

* Set the latch below the threshold, clear it when the timer reaches 1 V
cq Q VSS 100f
sset VDD Q VTH OUT set_switch
sclear Q VSS TIME VSS clear_switch
skeephigh VDD Q Q VSS keeper
skeeplow Q VSS VDD Q keeper
.model set_switch sw vt=0 vh=0 ron=1k roff=1e12
.model clear_switch sw vt=1 vh=0 ron=1k roff=1e12
.model keeper sw vt=1.65 vh=0.85 ron=100k roff=1e12

* Time the reset, 0.2 pF charged from ITIMER
xt VDD VSS Q ITIMER TIME timer

* Draw 40 uA, and 330 pC at each reset
iown VDD VSS 40u
cpump PUMP VSS 100p
spumpon VDD PUMP Q VSS pump_switch
spumpoff PUMP VSS VDD Q pump_switch
.model pump_switch sw vt=2.5 vh=0 ron=100 roff=1e12

* Copy Q to the spike output
espike SPIKE VSS Q VSS 1
.ends neuron

.subckt timer VDD VSS Q IT TIME
vit IT CT 0
cct CT VSS 0.2p

* Clear only once Q is low, after the reset switch has opened
sclr CT VSS VDD Q timer_clear
.model timer_clear sw vt=2.8 vh=0 ron=1 roff=1e12
etime TIME VSS CT VSS 1
.ends timer
