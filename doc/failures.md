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

## 4. Slow settling after the start-up overshoot
The integral path wound down during the growth, when the rectified current is
still near zero, and the start level of C_int was reached only 13 us after the
ramp, before the 50 nA replica had charged C_int. The amplitude then grew to
2.2 times its target, was held near 1.4 times by the fast-attack branch and
came down with the 1/100 integral path. Settling took 214 cycles at ss_cold
(osc at ss_cold). A first fix, the fast-attack current also charging C_int,
moved C_int on the release transient and made the settling erratic (48 to 234
cycles over corners and supply), so it was dropped. The integral path is now
held until the filtered rectified current reaches 0.7 IREF, the release timer
capacitor went from 0.6 to 2.4 pF, and the start level rose to 0.43 Ib. Settling
is 32 to 62 cycles over the corners. The start-up peak is still 1.6 to 1.8 times
the settled amplitude, against 1.5 in the plan, and stands as an open item.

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
near the zero crossings (rect at tt). The mirrors got long channels, the
quiescent current was halved to 6.25 nA, and the offset fell to +4.7%. The 30
mismatch samples still ran from +4.3 to +12.1%, so the mirrors were made four
times larger and the two output devices 0.96 of their diodes, which cancels the
remaining systematic error. The samples now run from -2.7 to +1.3% (rect, 30
samples at tt).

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

## 10. X resistance spread of 4.1%
The first whole sign-off run gave sigma/mean of Rx of 4.11% over 30 samples,
against 4%. Most of it came from the bias mirror, since Rx follows 1/Ib. The
devices of the bias mirror went to four times the area at the same W/L, and the
spread fell to 3.64% (rx, 30 samples at tt).

## 11. Recovery testbench stopped at ff_hot
The pull of node A to VSS through an ideal switch stopped ngspice with a
timestep too small at ff_hot. The pulls are now B-sources with 0.5 us edges,
and the deck integrates with gear at reltol 1e-4.

## 12. Drift testbench ran at one temperature
The drift deck set the temperature before each reset, which restores the
corner's .temp, so all three runs were at 27 C and printed a drift of 0%. The
option now follows the reset. The drift is 0.37% (drift at tt).

## 13. Start-up peak above 1.5 times the settled amplitude
The envelope peaks 1.6 to 1.8 times the settled amplitude about 30 us after
the release (osc at every corner), against 1.5 in the plan. Three attempts
were made. Feeding the fast-attack current into C_int made the settling
erratic and was dropped (entry 4). Raising the fast-attack gain from 5 to 10
and 20 with the same long-channel devices made the peak worse (1.69 to 2.19),
because the larger copy slowed the fast-attack node. With short-channel
devices and a gain of 10 the peak is 1.41 to 1.70, which was kept. The row
stays open.

## 14. Dead state after a VMID step at ff_hot
After the 0.1 V step of VMID at ff_hot the oscillation died and stayed dead
(recovery at ff_hot). The disturbance drove C_int to the rail, the trim device
then drew several microamperes, and the systematic offset of the loss pair's
mirror at that current held node B 71 mV below VMID. The X-port current of that
offset reached the rectifier as a DC current, which the loop took for a large
amplitude, so nothing brought C_int back. A switch now returns C_int to its
start level while the filtered rectified current is under 0.7 IREF, and a
limiter of about 12 Ib in series with the trim and fast-attack sinks bounds the
pair's current. Limits of 3 and 6 Ib recovered too but slowed the start-up
settling to 142 and 121 cycles at ff_hot, so 12 Ib was kept. With the limiter
in series with every sink, the feed-forward sink lost its headroom (-23 mV at
ss_cold), so the limiter now serves the trim and fast-attack sinks alone
(recovery worst 1.9% at ff_hot, headroom 253 mV at ss_cold).
