# Crossings of the ranges

The five crossings below combine the ends of the specification's ranges that
the three sign-off corners do not cover. Each block's shortest testbench ran
once at each crossing with nominal devices, through `make crossings`
(`signoff run crossings/crossings.toml` on c7fe19d, ended SIGNOFF PASS with
16 of 16 rows met). The core ran extracted and every other block from its schematic.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_3v0 | ss | 3.0 V | -40 C | wcs |
| ss_cold_3v6 | ss | 3.6 V | -40 C | wcs |
| ff_hot_3v0 | ff | 3.0 V | 85 C | bcs |
| ss_mos_bcs_cap | ss | 3.3 V | 27 C | bcs |
| ff_mos_wcs_cap | ff | 3.3 V | 27 C | wcs |

The figures of that run follow, one column for each crossing. Every row is met,
the start-up peak at code 4 (a stretch row here) included.

| Row | Limit | ss_cold_3v0 | ss_cold_3v6 | ff_hot_3v0 | ss_mos_bcs_cap | ff_mos_wcs_cap |
|---|---|---|---|---|---|---|
| f0 (kHz) | 150 to 260 | 169.3 | 177.2 | 208.0 | 206.2 | 179.1 |
| f0 ratio, code 15 over code 0 | at least 3.5 | 3.720 | 3.696 | 3.842 | 3.782 | 3.806 |
| quadrature error (deg) | within 2 | -0.27 | +0.06 | -0.68 | -0.50 | -0.07 |
| IO_I peak (nA) | 320 to 480 | 387.0 | 387.7 | 412.3 | 404.1 | 398.4 |
| IO_Q peak (nA) | 320 to 480 | 382.9 | 397.6 | 405.9 | 402.4 | 398.1 |
| IO_I peak at code 0 (nA) | 320 to 480 | 363.2 | 366.3 | 383.3 | 380.3 | 377.3 |
| IO_I peak at code 15 (nA) | 320 to 480 | 417.8 | 418.1 | 456.3 | 441.9 | 433.9 |
| THD of IO_I (%) | at most 2 | 0.97 | 1.10 | 1.01 | 1.01 | 1.00 |
| settling (cycles) | at most 150 | 69.5 | 65.4 | 73.1 | 66.5 | 68.1 |
| overshoot, 10% IREF step (%) | at most 25 | 0.13 | 0.06 | 0.09 | 0.07 | 0.04 |
| C_int level (V) | 0.3 to 2.7 | 0.780 | 0.789 | 0.642 | 0.764 | 0.667 |
| Rx Ib / UT | 0.4 to 0.75 | 0.561 | 0.542 | 0.531 | 0.541 | 0.528 |
| C1/C2 (stretch) | 1.96 to 2.04 | 2.00 | 2.00 | 2.00 | 2.00 | 2.00 |
| rectifier offset (%) | within 8 | 3.25 | 4.76 | 3.81 | 4.82 | 4.05 |
| I path against Q path (deg) | within 1 | -0.37 | -0.08 | -0.74 | -0.53 | -0.36 |
| headroom outside the core (mV) | at least 50 | 545.1 | 546.0 | 282.6 | 451.7 | 371.5 |
| headroom of the cells (mV) | at least 50 | 248.7 | 135.7 | 414.7 | 273.2 | 415.6 |
| start-up peak (stretch) | at most 1.5 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
