# Start-up peak, attempt 2

With the start level of attempt 1, sample 13 of 30 (osc at tt, extracted
core) started with more trim than the proportional path can return, decayed
under the arm level and died, and code 0 at ss_cold settled at 52 nA (tune at
ss_cold, schematic). A PMOS copy of IREF into the tail made the trim scale
with the code, and the start level went back to 8u/8u, where the start-up
peak returned to 2.07 to 2.23 at tt (osc, extracted core). Design failures,
entry 26.
