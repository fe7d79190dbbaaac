* ---------------------------------------------------------------------------
* harness.spice  supply ramp, bias inputs and loads around the top
* ---------------------------------------------------------------------------
* Shared by the whole-circuit testbenches. Parameters vdd, vmid and code are
* set by the deck or by the sign-off corner.

.include ../spice/thaquadexciter.spice

* ---------------------------------------------------------------------------
* Supply, 0 to vdd in 10 us through 10 ohm
* ---------------------------------------------------------------------------
VSUP  vsup  0     pwl(0 0 10u {vdd})
RSUP  vsup  vdd   10

* ---------------------------------------------------------------------------
* Host reference and loads
* ---------------------------------------------------------------------------
VMID  vmid0 0     {vmid}
RMID  vmid0 vmid  1k
RLI   io_i  vmid0 1k
CLI   io_i  0     2p
RLQ   io_q  vmid0 1k
CLQ   io_q  0     2p

* ---------------------------------------------------------------------------
* Bias inputs, 1 Gohm and 1 pF source impedance
* ---------------------------------------------------------------------------
* IPTAT is 100 nA at 300.15 K, proportional to absolute temperature
BPTAT vdd   iptat i=100n*(temper+273.15)/300.15
RPTAT vdd   iptat 1g
CPTAT vdd   iptat 1p
IREF  vdd   iref  {iref}
RREF  vdd   iref  1g
CREF  vdd   iref  1p

* ---------------------------------------------------------------------------
* Range pins, to VDD or VSS through 10 kohm
* ---------------------------------------------------------------------------
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
RC0   code0 vdd   {10k + 1e12*(1-bit0)}
RC0L  code0 0     {10k + 1e12*bit0}
RC1   code1 vdd   {10k + 1e12*(1-bit1)}
RC1L  code1 0     {10k + 1e12*bit1}
RC2   code2 vdd   {10k + 1e12*(1-bit2)}
RC2L  code2 0     {10k + 1e12*bit2}
RC3   code3 vdd   {10k + 1e12*(1-bit3)}
RC3L  code3 0     {10k + 1e12*bit3}

XDUT  vdd 0 vmid iptat iref code0 code1 code2 code3 io_i io_q thaquadexciter
