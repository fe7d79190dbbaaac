# Crossings of the ranges

The five crossings below combine the ends of the specification's ranges that
the three sign-off corners do not cover. Each block's shortest testbench ran
once at each crossing with nominal devices, through `make crossings`
(`signoff run crossings/crossings.toml`, ended SIGNOFF PASS with 16 of 16 rows
met). The core ran extracted and every other block from its schematic.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_3v0 | ss | 3.0 V | -40 C | wcs |
| ss_cold_3v6 | ss | 3.6 V | -40 C | wcs |
| ff_hot_3v0 | ff | 3.0 V | 85 C | bcs |
| ss_mos_bcs_cap | ss | 3.3 V | 27 C | bcs |
| ff_mos_wcs_cap | ff | 3.3 V | 27 C | wcs |

The figures of that run follow, one column for each crossing. Every row is met
except the start-up peak, a stretch row here and an open item of the sign-off.

| Row | Limit | ss_cold_3v0 | ss_cold_3v6 | ff_hot_3v0 | ss_mos_bcs_cap | ff_mos_wcs_cap |
|---|---|---|---|---|---|---|
| f0 (kHz) | 150 to 260 | 169.2 | 177.2 | 208.0 | 206.1 | 179.1 |
| f0 ratio, code 15 over code 0 | at least 3.5 | 3.741 | 3.712 | 3.843 | 3.785 | 3.812 |
| quadrature error (deg) | within 2 | -0.27 | +0.06 | -0.68 | -0.50 | -0.07 |
| IO_I peak (nA) | 320 to 480 | 387.8 | 388.9 | 412.3 | 404.5 | 399.4 |
| IO_Q peak (nA) | 320 to 480 | 383.4 | 398.7 | 405.8 | 402.7 | 398.9 |
| IO_I peak at code 0 (nA) | 320 to 480 | 340.0 | 347.9 | 378.5 | 372.4 | 366.2 |
| IO_I peak at code 15 (nA) | 320 to 480 | 422.9 | 425.6 | 456.0 | 442.4 | 436.9 |
| THD of IO_I (%) | at most 2 | 0.98 | 1.10 | 1.02 | 1.03 | 1.01 |
| settling (cycles) | at most 150 | 37.4 | 49.4 | 62.9 | 49.4 | 52.0 |
| overshoot, 10% IREF step (%) | at most 25 | 0.08 | 0.04 | 0.05 | 0.05 | 0.03 |
| C_int level (V) | 0.3 to 2.7 | 0.697 | 0.708 | 0.542 | 0.671 | 0.579 |
| Rx Ib / UT | 0.4 to 0.75 | 0.561 | 0.542 | 0.531 | 0.541 | 0.528 |
| C1/C2 (stretch) | 1.96 to 2.04 | 2.00 | 2.00 | 2.00 | 2.00 | 2.00 |
| rectifier offset (%) | within 8 | 3.25 | 4.76 | 3.82 | 4.82 | 4.05 |
| I path against Q path (deg) | within 1 | -0.37 | -0.08 | -0.74 | -0.53 | -0.36 |
| headroom outside the core (mV) | at least 50 | 544.7 | 545.5 | 282.2 | 451.3 | 370.9 |
| headroom of the cells (mV) | at least 50 | 248.7 | 135.7 | 414.7 | 273.2 | 415.6 |
| start-up peak (stretch) | at most 1.5 | 1.50 | 1.80 | 2.15 | 2.02 | 1.91 |
