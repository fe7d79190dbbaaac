# Start-up peak at code 15, attempt 1

The IREF share MLI was removed, so that the start trim follows the bias alone,
and the start mirror ML was tried at 2.9u, 3.3u, 3.5u and 3.6u (probes of the
tune deck, extracted core). At code 15 the start-up peak was 2.51 and 1.91 at
ff_hot and 3.0 V for 2.9u and 3.3u, and 1.29 and 1.19 for 3.5u and 3.6u, where
ss_cold at 3.0 V gave 1.93 and 1.76. At 3.6u code 0 at ss_cold and 3.6 V started
with more trim than the proportional path returns, held about 130 nA for 300 us
and settled only after 175 cycles. MLI went back in at half its width (attempt 3).
