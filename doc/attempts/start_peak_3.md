# Start-up peak, attempt 3

The start level was set at the 4 Ib limit of the trim, so that the trim
cannot start below its settled value at any code. This killed 13 of 30
mismatch samples (osc at tt, extracted core) and code 15 at ff_hot (tune at
ff_hot). The landed level, 2.5 times BIASOK into a diode equal to the trim
device, gives 1.50 to 2.40 over the corners and both supplies (osc, extracted
core). A start trim that avoids the peak at code 4 lies too close to the
critical tail at code 15 and in the slow samples, so the row is left unmet
with this figure. Design failures, entry 29.
