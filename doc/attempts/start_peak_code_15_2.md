# Start-up peak at code 15, attempt 2

The fast attack was made three times stronger (MF4 from 2.5u/2u to 7.5u/2u) with
the start mirror at 4.0u/8u. At code 15 and ss_cold, 3.0 V the start-up peak
was 2.25 against 2.23 without it (tune at ss_cold, 3.0 V, extracted core), and
code 0 did not change. The burst grows from 0.6 to 2 times the target in about
eight cycles, and the fast attack acts only in its last three, so its gain
shortens the fall after the peak and not the peak itself. It was taken back.
A second try in the same direction let the integral path run from the end of
the hold with the start level above the critical tail (MC2 gated by HOLD, ML
4.4u and 5.0u). The integrator walked the tail through the critical value before
the oscillation had grown from its decayed seed, and the peak reached 1.94 and
3.11 at ff_hot and 3.0 V and 2.03 at ss_cold (probes of the tune deck).
