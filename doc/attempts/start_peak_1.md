# Start-up peak, attempt 1

The start level of C_int was raised from 7u/8u to 13.5u/8u, so that the trim
starts near its settled value and the fast attack has less to do. The
start-up peak fell to 1.0 to 1.44 times the settled amplitude at every corner
and supply (osc, schematic), under the 1.5 of the row. The level was taken
back, because one of 30 mismatch samples died with it and code 0 stuck at
52 nA at ss_cold (attempt 2). Design failures, entries 22 and 26.
