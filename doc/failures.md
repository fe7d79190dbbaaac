# Design failures

Each entry gives what failed, the cause and the fix. Figures are from the
schematic, in the runs named.

## 1. Second harmonic of 2% in IO_I
The first oscillating cut (scratch osc run at tt, fixed tail) gave 1.96% HD2.
The PMOS translinear devices had their wells on their sources, so Ip followed
exp(-v/(n UT)) while In followed exp(v/UT), and In - Ip carried an even term of
about x(1 - 1/n)/4. The PMOS wells of the translinear loop were moved to VDD, so
both halves follow exp(+-v/UT) and Rx becomes UT/(2 Ib). The HD2 fell to 0.5%.

## 2. Quadrature error of +9.7 degrees
IO_Q was a direct copy of the current into C2, which leads node B by exactly 90
degrees, while IO_I lags node B by the Y buffer and X2 mirror of exccii_b. A Q
replica chain was added in exccii_a (a Y-node replica and an X2-mirror replica,
both as 1:1 current stages). With two dummy gates on the Y replica the error was
-2.2 degrees, because the own mirror of exccii_a adds lag too. One dummy gate
each gave -0.2 degrees (osc at tt).

## 3. Integrator ran to its rail
With a feed-forward of 0.4 Ib and a proportional gain of 0.4, feed-forward plus
the standing proportional current already exceeded the settled tail at tt, so
C_int ran down without end and the amplitude sat at 353 nA, set by the
proportional path alone. The trim was made two-sided: a PTAT offset source of
0.3 Ib (IBI) injects into the tail node, and the feed-forward was cut to Ib/8.
The settled trim is then about 0.5 of the tail at every corner.

## 4. Amplitude held by the fast-attack branch
With the start level of C_int far below its settled value, the amplitude grew
to 1.4 times its target and stayed there, held by the fast-attack branch, while
the 1/100 integral path climbed at 0.15 V/ms. Settling at ss_cold took 214
cycles (osc at ss_cold). The fast-attack current now also charges C_int
unscaled, so a large overshoot moves the trim about 12 times faster. Settling at
ss_cold fell to 69 cycles.

## 5. Latch after a disturbance
After node A was pulled to VDD for 2 us, the oscillator stayed in a DC state
with node B at VDD and an output current of 42 uA (recovery at tt). A 0.1 V
step of VMID did the same: a 4 UT step on the X ports of exccii_b is a 50-fold
current. The start-up block now has a watchdog. When node A or B leaves VMID by
more than about one threshold, it empties the release timer, the holds close,
and the oscillator restarts with its seed. The hold switches were widened to
10 um so that they win against the saturated mirrors.

## 6. Rectifier offset of +15%
The 1:1 output mirrors of the rectifier had short channels and ran at very
different drain voltages, and the 12.5 nA quiescent current added its share
near the zero crossings (rect at tt). The mirrors got long channels and the
quiescent current was halved to 6.25 nA. The offset fell to +4.7%.

## 7. f0 ratio of 3.23
With translinear devices of W/L 3.5 (NMOS) and 8.4 (PMOS), Rx x Ib / UT rose
from 0.57 at code 0 to 0.77 at code 15 (rx at codes 0, 4 and 15), so the Rx
ratio alone was 3.5 and the f0 ratio 3.23 (tune at tt). The translinear devices
went to W/L 14 and 34 at the same area, which gave 0.51 and 0.58 and an f0 ratio
of 3.80 to 3.82 over the corners. k2 was retuned from 2.0 to 1.4 for 200 kHz.

## 8. Testbench parameters overridden
The agc and recovery decks set their step times before including the shared
harness, whose defaults came later and won, so the steps never happened. The
decks now set their parameters after the include.

## 9. Headroom taken at zero supply
The first headroom deck used an operating point, which ngspice took at the
start of the supply ramp, with VDD at 0 V, and at ss_cold only by its transient
fallback. The margins now come from the end of a 300 us transient.
