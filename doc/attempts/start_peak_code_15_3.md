# Start-up peak at code 15, attempt 3

The start mirror and the IREF share were moved together, ML at 3.7u and 3.8u
with MLI at 6.5u/8u (half width), so that code 0 keeps its start and code 15
moves towards its window at both corners (probes of the tune deck, extracted
core). At 3.8u code 15 peaked at 1.15 at ff_hot, 3.0 V and 2.00 at ss_cold,
3.0 V, and code 0 at ss_cold, 3.6 V at 1.00 with settling in 84 cycles. At 3.7u
the figures were 1.35, 2.17 and 1.00. The 3.8u point was landed. The row stays
open at code 15 with its figure from the sign-off run.

A last probe asked what a start law would need. An ideal current added to
the start level, +12.4 nA at ss_cold and -4.6 nA at ff_hot (a constant less
a PTAT share), brought code 15 to 1.54 at ss_cold and 1.25 at ff_hot, both at
3.0 V, but left code 0 at ss_cold and 3.0 V at 125 nA after 2.1 ms (probes of
the tune deck, extracted core). Code 15 wants more start trim in the cold
and code 0 does not, so the term would have to scale with the code and fall
with temperature. The bias offers only Ib, which is PTAT and scales with the
code, and IREF, which does neither.
