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

## 15. Whole oscillator out of its window under mismatch
In 30 mismatch samples of the osc bench at tt (schematic, before the changes
below) one sample never oscillated, one settled at 242 nA with its integral
path held, and six missed 320 to 480 nA. Three causes were found. The DC of
the X2 port of exccii_b reached the rectifier as amplitude, the tail could
then rise past the DC-stability bound of the core, and the arm comparator
(0.7 IREF from 1 um wide devices) could hold the integral path. The spread
of the others came from the 1/100 copies of the integral path, four
weak-inversion pairs of 8 to 40 um2. The rectifier now has a DC servo, the
tail limit sits under the bound, the arm threshold has a margin of 2, and
each 1/100 copy comes straight off its diode. IO_I then spread from 386 to
416 nA over the 30 samples (osc at tt, schematic).

## 16. Amplitude centred 10% high
With the rebuilt integral path (60u/6u diode against a 6u/60u copy) the
amplitude still settled 10% high, and a 20u/2u diode moved it by another 9%.
A DC check of the mirrors showed the cause: a hv PMOS copy of W/L 0.1 carries
0.94 of its nominal current at L = 10 um and 0.80 at L = 40 um against a
diode of L = 2 um, and an NMOS copy of L = 100 um carries 1.8 times its
nominal. The landed circuit had the same error in both paths, but not
exactly. Each 1/100 copy is now ten unit devices in series, of the same size
as the units of its diode (PMOS 5u/5u, NMOS 5u/10u), so both see the same
short-channel shift. The ratio is then 1.014 and 0.959 of nominal at tt, ss
and ff alike, and kR = 1.94 centres IO_I on 400 nA.

## 17. Larger loop mirrors moved f0 and the loss
The k and k2 mirrors and the output mirrors were all made three times larger
for matching. The extra delay in the Z1N and Z2N paths raised the settled
tail from 191 to 304 nA and lowered f0 to 181 kHz (osc at tt). Only the
output mirrors of exccii_b and the Q replica mirrors kept the larger size,
since they are outside the oscillation loop.

## 18. Start-up runaway at ss_cold under the tail limit
With one limiter of 3.25 Ib under the proportional, trim and fast-attack
sinks, the start-up ran away at ss_cold (IO_I over 8 uA, node B 70 mV off
VMID, envelope peak 20 times the settled amplitude) before the loop caught
it. In weak inversion the limiter's source node rises as the sinks draw, so
it squeezes every sink, and at -40 C the fast attack reached only 300 nA of
tail. The same limiter with the proportional sink inside it overshot 21.8% on
the 10% IREF step (agc at tt). k2 was raised from 1.4 to 2.2, which raises the
DC-stability bound to about 7 Ib, with C1 and C2 raised to 0.80 pF units to
hold f0. The limit is now 4 Ib on the trim and fast attack, and the
proportional sink sits beside it. The overshoot is 0.02% (agc at tt).

## 19. Start-up at a wrong amplitude at ss_cold
A start level of C_int raised toward the settled trim (start-level source
15u/8u) cut the start-up peak to 1.17 to 1.39 at tt, but at ss_cold the start
trim exceeded the settled one. The amplitude then stayed at 164 nA, under the
arm threshold, so C_int stayed clamped at its start level (osc at ss_cold).
The start-level source is now 7u/8u, a third of the settled trim at every
corner. The start-up peak is then 2.8 to 3.4 (osc at tt, extracted core) and
stays an open item.

## 20. Timestep too small in two mismatch samples
Two of the first eight samples stopped during the start-up burst with a
timestep too small on node vdd. The osc deck now integrates with gear at
reltol 1e-4, as the recovery deck does.

## 21. f0 and quadrature moved by the extraction
The extracted core ran at 182.7 kHz against 194.7 kHz on the schematic, and
its quadrature moved from -0.33 to -0.97 degrees (osc at tt). The internal
nodes of the cells gained 20 to 40 fF each. k2 went from 2.0 to 2.2 (f0
191.4 kHz extracted) and the gate load of the Q replica was cut from 32.8 to
29.3 um, which set the extracted core's path error to -0.1 degrees and the
osc quadrature to -0.27 degrees.

## 22. Runaway into a rail-to-rail limit cycle at code 15 and at ss_cold
At code 15 (tune at tt and ss_cold) and at -40 C (drift at tt) the start-up
ran into a 735 to 830 kHz limit cycle with node A swinging 1.0 to 2.4 V and
IO_I at 120 uA; at ss_cold the osc deck at code 4 did the same (probe of the
tune deck at code 4, schematic). Once node A leaves the loss pair's linear
range, the pair's conductance falls as 1/amplitude while the class-AB core
keeps its gain, so no tail can pull the amplitude back. Two delays let the
start-up get there. The rectifier's bias node IB carried the 96u/8u gate of
the servo tail, so at 6.25 nA it charged for about 110 us and the rectifier
gave no output for the first 20 us of oscillation at code 4 and all of it at
code 15, where the hold ends sooner. And the filter node PF of the
proportional path started near VSS, so the proportional sink stayed off
until PF had slewed 0.4 V. The servo tail now mirrors IB through a 6x copy
and a PMOS 1:8 into its own diode, MRF1 went to 8u/1u, PF is held at the
IREF diode during the hold, and the arm level went to 0.45 of the target.
The f0 ratio is then 3.84 to 3.86 with no runaway (tune at tt, ss_cold and
ff_hot, schematic). A start level of C_int raised from 7u/8u to 13.5u/8u
gave a start-up peak of 1.0 to 1.44 at every corner and supply (osc,
schematic), but it was taken back (entry 26).

## 23. Timestep too small when the arm latch flips
With the faster start-up the agc, drift and osc decks stopped at 167 us at tt
with a timestep too small on node vdd, at the instant the arm latch flips:
the trapezoidal rule rang on the supply node after the edge. The agc, drift,
tune and headroom decks now integrate with gear at reltol 1e-4, as the osc and
recovery decks do, and the harness has 100 pF of decoupling at the supply pin.

## 24. VMID step left the oscillator in the rail-to-rail state
The 0.1 V step of VMID (recovery at tt, schematic) threw the core into the
rail-to-rail limit cycle of entry 22, with node A within one threshold of
VMID, so the watchdog of node voltages did not fire, and IO_I stayed at 93 uA.
A second watchdog now sits on the filter node PF of the proportional path: a
1u/32u copy of its diode (0.25 of it) sinks 3 nA at the target and about
130 nA in that state, against the 25 nA that charges the release timer, and
empties the timer. The restart then came 450 us after the step and missed
the recovery window, because the arm latch added for sample 19 (entry 15)
stayed set through the short hold: C_int was left free and ran down for 300
us before the amplitude grew. The latch was removed. With the arm level at
0.45 of the target the settled amplitude sits more than twice the arm
level, so the ripple cannot disarm the loop. The recovery is then 0.74%
(recovery at tt, schematic).

## 25. Step of C_int at the arm
The 1/100 copies of the integral path fed C_int through two switches, and
while they were open their output nodes ran to VDD and VSS. At the arm both
nodes were dumped onto C_int, a step of +10 mV (about 30% of trim) and a
sharp edge on which ngspice stopped in two of 30 samples (osc at tt, extracted
core). The copies now feed C_int directly: before the arm, the clamp of
startup holds C_int on its start-level diode, which takes their 1 nA.

## 26. Dying sample and a stuck code 0 with a high start level
With the start level at 13.5u/8u (entry 22) one of 30 samples died (osc at
tt, extracted core, sample 13): its start trim exceeded the settled one by
more than the proportional path can return, so the amplitude decayed under
the arm level while the clamp held C_int. At code 0 at ss_cold IO_I settled
at 52 nA, and still at 167 nA with the start level back at 8u/8u (tune at
ss_cold, schematic). A reading of the revision gave the cause (design
review, sixth table, R6). The offset that lets the trim run under the
feed-forward scales with the bias, while the settled proportional current
follows IREF, so at code 0 the settled trim fell under zero and C_int sat at
the end of its range. A PMOS copy of IREF (MOQ, 28u/4u after entry 27) now
feeds the tail and cancels most of the proportional current, so the trim
scales with the code. The standing 2 nA into PF was removed (it grew with
the code while the arm reference did not), and the arm level went to 0.25 of
the target. Code 0 at ss_cold then reaches 340 to 376 nA in the 1.2 ms of
the tune deck (tune at ss_cold, extracted core). The start level is the
subject of entry 29.

## 27. Overshoot of the amplitude loop with the full IREF copy
With MOQ at 40u/4u, a full copy of IREF, the 10% step of IREF overshot by
26.5% (agc at tt, schematic). MOQ passes the step straight into the tail,
ahead of the rectified signal, so the proportional path saw it twice and
rang. At 28u/4u (0.7 IREF) the overshoot is 1.7% and at 20u/4u 0.02% (agc
at tt, schematic). 28u was kept, since it cancels the most proportional
current that the loop bears.

## 28. Timestep too small at the start of the tune deck
At ff_hot on the extracted core the code-0 run of the tune deck stopped 1 ns
into the run on node vdd (whole sign-off, and tune at ff_hot). The first
step of ngspice follows the print step, and at 100 ns it was too long for
the edge of the supply ramp. The code-0 run now uses the 50 ns of the osc
deck, which passed at every corner.

## 29. Start level at the trim limit, and a wandering loop at code 15
A start level of 2.5 times BIASOK into a start-level diode of 1.2u/4u put the
start trim at the 4 Ib limit. At code 4 the start-up peak was then 1.00 at
every corner (osc, schematic), but 13 of 30 samples never oscillated (osc at
tt, extracted core), and at code 15 at ff_hot the oscillation died after its
start-up burst (tune at ff_hot, extracted core): the start trim lay above the
small-signal critical tail, so once the amplitude fell under the arm level
the clamp held C_int where nothing could grow. The recovery case failed for
the same reason (recovery at tt, extracted core): after IREF at a tenth the
amplitude fell under the arm level, and 600 us later it had grown back only
to 52 nA. With the start level back
under the limit, code 15 showed a second fault. Its start-up burst reached
1.3 to 2 uA, and the amplitude then wandered between 320 and 715 nA at tt
and swung between 70 nA and 2.8 uA at ff_hot (probes of the tune deck at code
15, extracted core). MT runs near weak inversion, so the integral gain grows
with the settled trim, five times from code 4 to code 15, while the
proportional gain does not. A three times larger C_int still wandered; a
doubled proportional gain (MP3 40u/16u) settled it. The start level is now
2.5 times BIASOK into a start-level diode equal to MT, 250 nA of trim at code
4. Code 15 at ff_hot then settles at 450 nA, the step of IREF overshoots by
0.02% (agc at tt, extracted core), and the start-up peak is 1.50 to 2.40 at
code 4 (osc at tt, ss_cold and ff_hot, extracted core). The start-up peak is
left open after three attempts (entries 22, 26 and this one): a start trim
that avoids the peak at code 4 lies too close to the critical tail at code
15 and in the slow mismatch samples.

## 30. Model integrator gain of the wrong sign at codes 0 and 15
The first model bench (tt, extracted core) fitted a negative integral gain at
codes 0 and 15, and OpenVAF refused the card. The nested DC sweep of the
integrator began at zero rectified current, where the operating point of
the first point converged to a state with 3.75 uA into C_int, against
-0.96 nA at every later point. The sweep now begins at 10 nA, and the fitted
gain is 0.0102 at every code. The model then oscillates at 189.6 kHz against
191.4 kHz on the transistors at tt (model bench, extracted core).

## 31. Odd harmonics of IO_I from the rectifier input
IO_I carried 1.02% THD at tt, with H3 0.77%, H5 0.35% and H7 0.17%, while
IO_Q carried 0.38% (osc at tt, extracted core, harmonic fit of the settled
window). The class-AB input of the rectifier ran at 6.25 nA, so ZR swung
306 mV peak to peak as a near-square wave. ZR is the drain of the kR copy,
whose gates DN2/DP2 are those of the IO_I mirror, and the extraction couples
ZR by 9.9 fF to IOI and by 5.6 fF to IBN2, so every edge reached IO_I and the
bias of exccii_b. With ZR held at VMID by an ideal source in a scratch deck,
THD fell to 0.28% and H4 to H6 under 0.001%; averaging the loss tail over
half a cycle changed nothing (1.017%), so the 2 f0 ripple is not a cause. An input buffer in the rectifier was tried: a class-AB common-gate pair
(MBN, MBP) off the translinear gates, with two 1:1 mirrors into the old input
node. At 0.1 uA it cut the fundamental on ZR from 168 to 67 mV, its H3 from
25 to 3.9 mV and THD to 0.077% at tt (osc, extracted core), but the start-up
burst at code 15 at ff_hot, about 6 times the target and already close to the
runaway there (design review, seventh table, R12), no longer came down (model
bench, transistor run at code 15). At 0.2 uA code 15 at ff_hot settled at
472 nA and THD was 0.26% at tt (tune and osc, extracted core). The whole
sign-off of that revision then failed the path_phase row at -2.67 to -2.71
degrees at every corner (pathphase bench, schematic), and the quadrature
error of the 30 samples reached -1.91 degrees (osc, extracted core). With ZR
held still, the Miller load of the kR copy on DN2/DP2 is gone, so the I path
lags about 2.2 degrees less, while its Q replica in exccii_a still follows
the old lag. The buffer was taken back. It needs the Q replica retuned,
which is drawn in the core, so THD stays at 1.02% at tt (osc, extracted
core) against the 2% limit, and the stretch row thd_typical stays missed.

## 32. Second harmonic on both outputs
H2 starts in the X2 stage of exccii_a: IO_Q carries about 0.3%, and node B
integrates that current and carries about half of it. On IO_I this adds to
the sinh of exccii_b acting on the 1.07 mV of DC on node B, about 0.12% for
each mV (scratch deck, 33 nA pulled from node A moved node B by 2.19 mV and
gave 0.27%). At tt the two nearly cancel and leave 0.054% with the buffer
of entry 31; without it, the uneven edges of ZR add their own H2 (0.53% in
all). The DC of node B follows an offset of about 31 nA at node A. A wider
mirror output of the loss pair (XM4 4.8u instead of 4u) nulled it in a
scratch run at tt (IO_I DC from 69 to -8 nA) but raised H2 to 0.21%, since
the cancellation went with it. It was not applied: it was tried at one
corner on an earlier cut of the buffer, and the DC of the samples is random.

## 33. Third harmonic of IO_Q
IO_Q carries 0.27 to 0.43% of H3 over the osc runs (extracted core). It is
the sinh of the X2 stage of exccii_a: V_B - V_A swings 0.3 UT and is itself
clean (H3 under 0.03%). Node B integrates the current, which cancels most
of the sinh term of exccii_b on IO_I. No change outside the drawn core
removes it, since the only handle is the bias of exccii_a against its
signal. IO_Q has no THD row.

## 34. Tail limit by subtracting the excess
The first cut of the net tail limit copied the summed demand twice, took the
excess over the limit in a diode and subtracted a copy of it from the diode of
the tail sink. With C_int at VDD and the rectifier's input diode pulled hard,
the demand reached tens of uA, and the small mismatch of the two copies at that
current left 19 uA of tail at code 4 against a 1.4 uA limit (tail-limit deck,
tt, schematic). The limit source now sits in series under the diode of the
tail gate, and the tail sink under a copy of it four times wider, so the tail
is four times the smaller of the demand and the limit source at any demand
(1.41 uA at code 4, tt).

## 35. Slow ripple filter after the quarter scale
With the proportional path at a quarter scale, the filter diode MP2 was first
widened four times so that the hold's tie to the IREF diode precharged it to the
settled level. The extra gate area on PF lowered the filter pole, and code 15
rang at tt and burst again every 170 us at ff_hot (probes of the tune deck,
extracted core). MP2 and the arm copy went back to 4u/32u, MP3 went to
10u/16u, and the filter capacitor from 25u to 20u. Code 15 then settles in
104.7 cycles at ff_hot instead of 182.

## 36. Start trim above the settled law
A start level raised above the settled trim by half the proportional deficit,
so that the oscillator would grow slowly and meet its target from below, left
code 15 at ff_hot without any oscillation and code 4 at tt near 66 nA (probes
of the tune deck, extracted core). At code 15 the small-signal critical tail is
772 nA while the settled tail is 1064 nA (tail-limit study at ff_hot, and tune
at ff_hot), so the oscillator gains loop gain as it grows, and a start tail
between the two grows only from a large enough seed. The start level stays on
the settled law with the proportional path precharged to a quarter.

## 37. Code 15 died after its start at ff_hot and 3.0 V
With the start level on the settled law, code 15 at ff_hot and 3.0 V started,
armed, fell back under the arm level after its first overshoot and died (tune
at ff_hot, 3.0 V, extracted core). The arm comparator returned C_int to its
start level, where the tail lies above the small-signal critical tail, so no
growth could begin again. ARM is now latched once armed (MA5) and released
only by the next hold, so the integral path stays free to lower the trim.

## 38. Code 15 without oscillation at ff_hot and 3.0 V
With the start level at 1.1 times BIASOK less 0.325 IREF, code 15 at ff_hot and
3.0 V never oscillated, so every tune row at code 15 went unmeasured there (tune
at ff_hot, 3.0 V, extracted core). Its start tail lay above the small-signal
critical tail of that corner, which sits between 830 and 860 nA (probes of the
tune deck at code 15 with the tail read through a 0 V source). The start mirror
ML went to 3.8u/8u and the IREF share MLI to 6.5u/8u, which puts the start tail
at about 830 nA there. A start mirror 5% wider (4.2u/8u with the full IREF
share) leaves the corner dead again, so the start window at code 15 and ff_hot
is narrow.

## 39. Start-up burst at code 15 and ss_cold
At code 15 and ss_cold the start tail is about 490 nA against a settled 700 nA,
far under the critical tail, while at ff_hot it sits just under it. The release
also steps IO_I by about 300 nA, since the hold keeps A and B at VMID while the
settled DC of the core lies elsewhere, so the oscillation starts at 0.6 to 0.7 of
its target. It then grows to twice the target within eight cycles, and the fast
attack, which acts above 1.27 times the target, sees only the last three. The
burst peaks at 2.0 times the settled amplitude (probe of the tune deck, ss_cold,
3.0 V, extracted core). The constant IREF terms of the loop (MOQ, the precharged
proportional path, MLI) take a larger share of the start tail when Ib is low, so
no pair of ML and MLI puts the start under the critical tail by the same margin
at both corners and at both codes. The row start_peak_code_15 stays open (records
in doc/attempts).

## 40. Tail reach counted in current
The limit of 7 Ib gave 3.7 times the settled tail at code 15, but the loss
pair nears moderate inversion at that current, so its conductance rose only
2.6 times. Read as conductances, as the DC-stability bound is, the reach was
0.97 to 1.03 at code 15 even at 9 Ib (a loss pair on a forced tail swept in
the tune deck, extracted core elsewhere). The tune bench now reads the reach
from that sweep, and the limit went to 11 Ib (MLS 22u/4u, MTS 88u/4u), which
keeps the largest tail under 0.81 of the bound at code 0 (taillimit,
schematic).

## 41. Oscillation stopped by a VMID step, no restart
Once the arm was latched, nothing restarted an oscillation that a 0.1 V VMID
step had stopped without tripping a watchdog. At code 4 and tt it stayed dead
for about 60 us while C_int drifted down at 1 nA, then grew back to 1.42 times
its settled amplitude, 573 nA (recovery at tt, extracted core). A second
comparator on PF at half the arm level, enabled only once armed, now empties
the release timer, so the oscillation restarts through the hold.

## 42. Servo reset up to the release
With the rectifier's servo held in reset for the whole hold, the DC at ZR of
a sample with a large output offset reached the rectifier at the release as
rectified current, which could arm the loop before the oscillation grew. The
reset now ends when TMR passes about 0.75 V, roughly halfway through the hold,
so the servo nulls the offset while A and B are still held.

## 43. A mismatch sample held under the arm level
Once the servo nulled the output offset during the hold, sample 12 of the 30
at tt started, fell back and held 97 nA for good (osc at tt, extracted core).
Its start trim lay just above the critical tail, the proportional path held
the amplitude under the arm level, and C_int stayed clamped. The rectified
DC that had reached the detector at each release before had armed such
samples by accident. An arm timeout now opens the clamp once TMR nears VDD.
A first cut pulled ARM low instead, which enabled the amplitude-lost
watchdog on an amplitude under its threshold, so the oscillator restarted
into the same dead start every 200 us (probe of the osc deck with the start
level forced 21% high, tt). MC3 now opens the clamp without arming. Timed
on TMR itself, the timeout fired about 1.4 holds after the release, during
the slow growth of code 15 at ff_hot and 3.0 V, and raised its start-up peak
from 1.29 to 1.77 (tune at ff_hot, 3.0 V). It now counts on its own timer
TMR2, emptied by every hold, and opens the clamp about four holds after the
release, where the forced start settles in 125 cycles with a peak of 1.18.

## 44. Start-up at code 15 under mismatch
Over the 30 samples at tt and code 15, four samples settled 175 to 272
cycles after the ramp, sample 13 restarted every 141 us for good and sample
12 stopped ngspice in its regrowth (osc_hi, extracted core, before the fix).
The start level of C_int is a fixed share of BIASOK and IREF, and mismatch
moves the critical tail of code 15 to either side of it. A sample whose
start tail lay above its critical tail either armed on the burst after the
release and then decayed under the amplitude-lost level, so that watchdog
restarted it into the same start, or did not arm, waited for the arm
timeout and overshot to three times its settled amplitude. The fix acts at
codes 8 to 15 only. A start boost lowers the net tail in proportion to the
shortfall of the rectified current under half its target, enabled about one
hold after the release (BOFF), so a start above the critical tail still
grows; once BOFF falls the boost replaces the amplitude-lost restart there.
A first cut passed that restart at codes 0 to 7 through a PMOS gated by
CODE3, which cannot pull WDOG below its threshold, so after an IREF dip at
code 0 and ss_cold the timer emptied only in part and the amplitude was
still 11% short at the end of the record (recovery at ss_cold, extracted
core); an NMOS pass driven by an inverter of CODE3 replaced it.
The arm timeout comes 2.7 holds after the release instead of 4.7. The
rectifier bias is doubled, which brought THD at code 15 from 1.4 to 0.9%
and needed 0.04 BIASOK more start level. A boost gain of 12 left the
boost capped by the rectifier's floor of about a fifth of its target with
no signal; it went to 36. Probes that did not serve (osc_hi and tune decks,
extracted core): C_int three times larger rang at ff_hot; a ramp of C_int
from the release or a faster descent gave peaks of 2.4 to 3.4 and 140 to
190 cycles; twice the proportional gain at code 15 peaked at 1.89 with
nominal devices (tt, 3.0 V); a boost active from the release peaked at 1.6
to 2.1 with nominal devices; the fast attack could not help, since it never
conducts at code 15; half the added start level raised the peaks.

## 45. Start-up burst at code 4 in a new draw of the samples
The devices added for entry 44 draw their own mismatch values, so the 30
fixed-seed samples became a new draw, and in it sample 8 at code 4 peaked at
1.90 and sample 11 at 1.50 times the settled amplitude (osc at tt, extracted
core). The old circuit with those devices present but tied to VSS gave 1.87
on sample 8, and without them 1.00, so the draw and not the change made the
burst. In sample 8 the release steps IO_I by its DC of 175 nA and the start
tail lies far under the critical tail, so the oscillation grows 1.38 times a
cycle, faster than the proportional path follows, and the fast attack above
2 IREF, 1.27 times the settled peak of Irect, acted only near 1.6 times the
settled amplitude. A lower threshold for good caught the burst (MF1 at 42u,
1.19 IREF: sample 8 at 1.30; at the plan's 1.3 IREF, 38.5u, 1.47; at 35u
1.59; twice the gain at 35u 1.55; probes of the osc deck at tt, extracted
core), but under the settled peak of pi/2 IREF the fast attack then grazed
every settled peak through its slow node, which the model, whose fast attack
acts at once, could not follow: model f0 came out 5.0, 7.7 and 3.2% low at
codes 4, 0 and 15 (model bench, whole sign-off run), and sample 8 of code 15
settled in 190 cycles (osc_hi). MF1B and the switch MFB now add the share
that puts the threshold at 1.19 IREF only while BOFF is high, in the hold and
about one hold after the release, so the settled loop keeps the threshold of
2 IREF. Sample 8 then peaked at 1.32 and sample 11 at 1.29, and the nominal
part kept 1.00% THD and 401 nA (probes of the osc deck at tt, extracted
core).

## 46. Solver stops after the start share was added
With MF1B and MFB in place, the recovery run at ss_cold and code 0 stopped
with 'timestep too small' at 2.96 ms, 70 us after the release that follows
the VMID step, and the loop deck of the model bench landed on a wrong DC
point in 4 of its 1960 points at code 15 and tt, which made the model settle
8% low in f0 there (whole sign-off run). Neither came from the circuit: the
same recovery run without the two devices, or with 1 Tohm from every node to
ground, ran through, and so did the loop deck with that shunt (probes,
extracted core). The transient decks and the loop deck now carry rshunt =
1e12, 1 pA at 1 V, about 0.1% of the 1 nA that the integral path of C_int
carries.

## 47. A code-4 sample that waited for the arm timeout
Sample 15 of the fixed-seed samples at tt and code 4 grew after the release
to about a third of its amplitude and held there, under the arm level: its
start tail lay just under its critical tail, so the proportional path
balanced the growth early. C_int stayed clamped until the arm timeout, which
at codes 0 to 7 came about 4.7 holds after the release, and the sample
settled 149.2 cycles after the ramp with VMID and both bias currents rising
with the supply (osc_ramp, extracted core; the osc bench read 144.2, since
its 1.2 ms record ended while the amplitude still rose). MTHP2 and its switch
MTHQ are gone, so the timeout falls about 2.7 holds after the release at
every code, as it did at codes 8 to 15. The sample then settles in 115.9
cycles (osc_ramp) and 113.0 (osc), and sample 24, which also waited, in 112.0
instead of 139.3 (osc). A start that grows arms long before the new timeout:
0.2 to 0.7 holds after the release at code 0 at every corner and both
supplies (probes of the whole oscillator at code 0, extracted core).
