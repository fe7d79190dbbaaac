* ---------------------------------------------------------------------------
* bias_inputs.spice  supply, PTAT input and range pins for block benches
* ---------------------------------------------------------------------------

VDD   vdd   0     {vdd}
VMID  vmid0 0     {vmid}
RMID  vmid0 vmid  1k

* IPTAT is 100 nA at 300.15 K, proportional to absolute temperature
BPTAT vdd   iptat i=100n*(temper+273.15)/300.15
RPTAT vdd   iptat 1g
CPTAT vdd   iptat 1p

.include code_pins.spice

* thermal voltage, for figures normalised to UT
BUT   ut    0     v=8.617333e-5*(temper+273.15)
RUT   ut    0     1meg

XBIAS vdd 0 iptat code0 code1 code2 code3 ibn1 ibp1 ibn2 ibp2 iff ibi ibr biasok bias_mirror
