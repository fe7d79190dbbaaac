* ---------------------------------------------------------------------------
* harness.spice  supply ramp, bias inputs and loads around the top
* ---------------------------------------------------------------------------
* Shared by the whole-circuit testbenches. A deck sets its own parameters
* after the include, and the sign-off corner sets vdd and vmid last. The steps
* of VMID and IREF stay off unless a deck moves their times inside its run.

.param vdd=3.3 vmid=1.65 code=4 iref=100n
.param tvmid=1 dvmid=0 tiref=1 kiref=1 tiref2=2 vfloor=0
* The supply ramps from 0 to vdd in tramp. With rise=1, VMID and both bias
* currents rise with it over the same ramp; with rise=0 they are present
* from t = 0.
.param tramp=10u rise=0

.include ../spice/thaquadexciter.spice

* ---------------------------------------------------------------------------
* Supply, 0 to vdd in tramp through 10 ohm, with 100 pF of decoupling at the
* pin (1 ns); without it ngspice stopped on node vdd during the start-up burst
* ---------------------------------------------------------------------------
VSUP  vsup  0     pwl(0 {vdd*vfloor} {tramp} {vdd})
RSUP  vsup  vdd   10
CSUP  vdd   0     100p

* ---------------------------------------------------------------------------
* Host reference and loads
* ---------------------------------------------------------------------------
VMID  vmid0 0     pwl(0 {vmid*(1-rise)} {tramp} {vmid} {tvmid} {vmid} {tvmid+1u} {vmid+dvmid})
RMID  vmid0 vmid  1k
RLI   io_i  vmid0 1k
CLI   io_i  0     2p
RLQ   io_q  vmid0 1k
CLQ   io_q  0     2p

* ---------------------------------------------------------------------------
* Bias inputs, 1 Gohm and 1 pF source impedance
* ---------------------------------------------------------------------------
* IPTAT is 100 nA at 300.15 K, proportional to absolute temperature
BPTAT vdd   iptat i=100n*(temper+273.15)/300.15*min(1, 1-{rise}+{rise}*time/{tramp})
RPTAT vdd   iptat 1g
CPTAT vdd   iptat 1p
IREF  vdd   iref  pwl(0 {iref*(1-rise)} {tramp} {iref} {tiref} {iref} {tiref+1u} {iref*kiref} {tiref2} {iref*kiref} {tiref2+1u} {iref})
RREF  vdd   iref  1g
CREF  vdd   iref  1p

* range pins
.include code_pins.spice

XDUT  vdd 0 vmid iptat iref code0 code1 code2 code3 io_i io_q thaquadexciter
