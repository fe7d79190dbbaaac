# thaquadexciter datasheet

## 1 Description

thaquadexciter is a resistorless current-mode quadrature sine oscillator for IHP SG13G2.
It supplies the I/Q excitation and demodulation reference of a loop-powered impedance
and conductivity transmitter from its 3.3 V rail. Its two output currents carry 400 nA
peak, IO_Q leads IO_I by 90 degrees, and the design frequency is 200 kHz. Two class-AB
translinear EX-CCCII cells integrate on grounded cap_cmim capacitors (C1 = 16.1 pF,
C2 = 8.0 pF). Their X resistance Rx = UT/(2 Ib) is the only resistance in the loop, so
f0 follows the bias.

An amplitude loop (full-wave current rectifier, PI integrator and a loss pair across C1)
holds the amplitude to the IREF input. A start-up block holds the core until the bias is
up, releases it with a seed, and repeats the whole hold if a node runs to a rail, the
proportional path runs away or the amplitude is lost. At codes 8 to 15 that last restart
is off once BOFF falls, about one hold after the release, and from then a start boost
lowers the tail while the amplitude is under half its target. The boost speeds a slow
start; it does not restart the core, and an oscillation that dies after BOFF has fallen
may regrow only through the integral path, milliseconds later. Both cells are biased with
(4 + code) x 25 nA of the PTAT input, which is 200 nA at code 4.

At tt and code 4 the oscillator runs at 191.47 kHz with 407.5 nA peak on IO_I and draws 8.5465 uA (28.204 uW at 3.3 V) on the extracted core. This datasheet is written by doc/datasheet.py, and every value in it is taken from the whole sign-off run of the arm-timeout revision, made before its commit, which ended OPEN for the top and PASS for the core.

## 2 Block diagram

The diagram shows the signal path of the core and the amplitude loop around it.

```
 IPTAT --> bias_mirror, (4 + code) x 25 nA --> Ib of both cells, loop feed-forward
 CODE[3:0] --'        |
 startup <------------' holds A, B and C_int, seeds A, restarts on a latch

   node A (C1) <-- exccii_b Z1N (k2) <-- exccii_b Y <-- node B (C2) <-- exccii_a Z2N (k)
     |   ^    `--> exccii_a X2, A to B through Rx                            |
     |   `-- gm_loss <-- amp_integrator (PI) <-- rectifier <-- exccii_b ZR (kR)
     |                        ^ IREF                                         |
     `-- exccii_a Q replica chain --> IO_Q              exccii_b (kI) --> IO_I
```

## 3 Ports

The top cell thaquadexciter has the ports below.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V, 3.3 V typical; the figures hold for a ramp from 0 to VDD in 10 us, as in the testbenches. Slower ramps fail the 150-cycle settling row: a 5 ms ramp at ss_cold, and at codes 8 to 15 a 1 ms ramp at tt and ff_hot too, where the oscillation that starts during the ramp dies before the ramp ends and regrows only milliseconds later (section 4) |
| VSS | ground | substrate and capacitor ground |
| VMID | input | 1.65 V reference of the host, source impedance up to 1 kohm, X ports return here |
| IPTAT | input | 100 nA at 27 C, PTAT, into an NMOS diode; the figures are taken with a 100 nA source that has 1 Gohm to VDD beside it |
| IREF | input | 100 nA amplitude reference, into an NMOS diode; the figures are taken with a 100 nA source that has 1 Gohm to VDD beside it |
| CODE0 to CODE3 | input | static range pins, 0 or VDD, bias (4 + code) x 25 nA PTAT |
| IO_I | output | in-phase current, 400 nA peak, into a load held at 1.65 V |
| IO_Q | output | quadrature current, leads IO_I by 90 degrees, same load |

## 4 Electrical characteristics

The sign-off runs at the corners below. Every row runs at code 4 unless its condition names a code, and at the supply of its corner unless it names one.

The settling rows count cycles after a supply ramp from 0 to VDD in 10 us, as in the testbenches, and hold for that ramp only. VMID and both bias currents are present from the start of the record in every bench but osc_ramp, where they rise with the supply over the same ramp. In a probe of the osc deck at ss_cold and code 4 on the extracted core, with VDD ramped from 0 to 3.0 V in 5 ms and VMID and both bias currents rising with it, the clamp of C_int opened before the core could oscillate, the integrator ran C_int down to 0.04 V, and the oscillation that began near 2.3 V reached 720 nA, 1.83 times its settled amplitude, while C_int climbed back. It settled 274 cycles after the end of the ramp, so a 5 ms ramp at ss_cold fails the 150-cycle settling row. At codes 8 to 15 a 1 ms ramp fails it at tt and ff_hot too, with VMID and both bias currents rising with the supply: the oscillation that starts during the ramp dies before the ramp ends and regrows only milliseconds later. At ff_hot and code 15 the hold is released while VDD is still far under its final value; the oscillation grows, BOFF falls, and the oscillation dies as the supply and the bias keep rising. The amplitude-lost restart is off once BOFF has fallen and the start boost does not regrow the oscillation, so it regrows only once the integral path has brought C_int down, and overshoots.

| Corner  | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---------|---------|---------|-----------------|--------------------------|
| tt      | tt      | 3.3     | 27              | typical                  |
| ss_cold | ss      | 3.0     | -40             | wcs                      |
| ff_hot  | ff      | 3.6     | 85              | bcs                      |

In the osc, osc_hi, osc_ramp, tune, agc, drift, recovery and headroom benches the core (both EX-CCCII cells and the C1/C2 arrays) is extracted from the layout and every other block is a schematic. The rx, pathphase, cellheadroom and rect benches place cells alone from their schematics, and capratio contains the capacitor arrays of the kit. Limit, Worst, Where, Least, Greatest and Status are printed as the sign-off gives them. Stretch rows do not stop the sign-off. The table below lists every row that is not a mismatch row.

| Parameter                                                                                                                                                   | Condition                                                                     | Limit                      | Typical (tt)                | Worst    | Where           | Least    | Greatest  | Unit   | Source         | Run  | Status           |
|-------------------------------------------------------------------------------------------------------------------------------------------------------------|-------------------------------------------------------------------------------|----------------------------|-----------------------------|----------|-----------------|----------|-----------|--------|----------------|------|------------------|
| Oscillation frequency at code 4 with the amplitude loop settled                                                                                             | every corner                                                                  | at least 150, at most 260  | 191.47                      | 169.31   | ss_cold         | 169.31   | 215.56    | kHz    | extracted core | top  | met              |
| f0 at code 15 over f0 at code 0                                                                                                                             | every corner                                                                  | at least 3.5               | 3.7914                      | 3.7187   | ss_cold         | 3.7187   | 3.7914    |        | extracted core | top  | met              |
| Phase of Io_Q against Io_I, less 90 degrees                                                                                                                 | every corner                                                                  | at least -2, at most 2     | -0.26077                    | -0.34664 | ff_hot          | -0.34664 | -0.26077  | deg    | extracted core | top  | met              |
| Peak of Io_I, settled, at both ends of the supply range                                                                                                     | every corner, 3.0 and 3.6 V                                                   | at least 320, at most 480  | 406.64 / 407.08             | 418.45   | ff_hot vdd=3.0  | 393.16   | 418.45    | nA     | extracted core | top  | met              |
| Peak of Io_Q, settled, at both ends of the supply range                                                                                                     | every corner, 3.0 and 3.6 V                                                   | at least 320, at most 480  | 399.64 / 412.45             | 419.2    | ff_hot vdd=3.6  | 388.89   | 419.2     | nA     | extracted core | top  | met              |
| Total harmonic distortion of Io_I with the loop settled                                                                                                     | every corner                                                                  | at most 2                  | 1.0047                      | 1.0277   | ff_hot          | 0.96226  | 1.0277    | %      | extracted core | top  | met              |
| Cycles after the supply ramp until the amplitude stays within 10% of its final value                                                                        | every corner                                                                  | at most 150                | 68.811                      | 69.514   | ss_cold         | 60.011   | 69.514    | cycles | extracted core | top  | met              |
| Mean supply current at code 4, bias and reference inputs included                                                                                           | tt                                                                            | at most 12                 | 8.5465                      | 8.5465   | tt              | 8.5465   | 8.5465    | uA     | extracted core | top  | met              |
| Verilog-A model f0 against the transistors at the same corner, code 4                                                                                       | every corner, model against the transistors of the same bench, extracted core | at least -3, at most 3     | -0.98857                    | -1.1606  | ss_cold         | -1.1606  | -0.76307  | %      | model          | top  | met              |
| The oscillator starts from the supply ramp and holds its amplitude                                                                                          | tt                                                                            | at least 200, at most 800  | 407.5                       | 407.5    | tt              | 407.5    | 407.5     | nA     | extracted core | top  | met              |
| The oscillator starts from the supply ramp and holds its amplitude                                                                                          | every corner                                                                  | at least 200, at most 800  | 407.5                       | 393.16   | ss_cold         | 393.16   | 414.12    | nA     | extracted core | top  | met              |
| Amplitude overshoot after a 10% step of the reference current                                                                                               | every corner                                                                  | at most 25                 | 0.023286                    | 0.045019 | ss_cold         | 0.023286 | 0.045019  | %      | extracted core | top  | met              |
| Phase of Io_Q against Io_I, less 90 degrees, at code 0                                                                                                      | every corner                                                                  | at least -2, at most 2     | -0.11129                    | -0.1838  | ff_hot          | -0.1838  | -0.069612 | deg    | extracted core | top  | met              |
| Phase of Io_Q against Io_I, less 90 degrees, at code 15                                                                                                     | every corner                                                                  | at least -2, at most 2     | -0.54513                    | -0.72357 | ff_hot          | -0.72357 | -0.50588  | deg    | extracted core | top  | met              |
| Total harmonic distortion of Io_I with the loop settled, at code 0                                                                                          | every corner                                                                  | at most 2                  | 1.1706                      | 1.5168   | ss_cold         | 0.96933  | 1.5168    | %      | extracted core | top  | met              |
| Total harmonic distortion of Io_I with the loop settled, at code 15                                                                                         | every corner                                                                  | at most 2                  | 0.89167                     | 0.89167  | tt              | 0.83668  | 0.89167   | %      | extracted core | top  | met              |
| Cycles after the supply ramp until the amplitude stays within 10% of its final value, at code 0                                                             | every corner                                                                  | at most 150                | 76.512                      | 82.55    | ss_cold         | 68.76    | 82.55     | cycles | extracted core | top  | met              |
| Cycles after the supply ramp until the amplitude stays within 10% of its final value, at code 15                                                            | every corner                                                                  | at most 150                | 48.162                      | 48.162   | tt              | 35.31    | 48.162    | cycles | extracted core | top  | met              |
| thd_typical                                                                                                                                                 | tt                                                                            | at most 0.5                | 1.0047                      | 1.0047   | tt              | 1.0047   | 1.0047    | %      | extracted core | top  | missed (stretch) |
| Largest f0 change from 27 C over -40 to 85 C at code 4                                                                                                      | tt                                                                            | at most 5                  | 0.29903                     | 0.29903  | tt              | 0.29903  | 0.29903   | %      | extracted core | top  | met (stretch)    |
| Rx x Ib / UT at the ends of the range, weak inversion kept (0.5 ideal)                                                                                      | every corner, code 0 and 15                                                   | at least 0.4, at most 0.75 | 0.51344 / 0.5836            | 0.49751  | ff_hot code=0   | 0.49751  | 0.61631   |        | schematic      | top  | met              |
| Z1N gain k2 of XC2, which centres f0 and sets the DC-stability bound of the loss tail                                                                       | every corner                                                                  | at least 2, at most 2.5    | 2.2558                      | 2.2607   | ss_cold         | 2.2546   | 2.2607    |        | schematic      | top  | met              |
| Rx x Ib / UT over temperature under the PTAT bias                                                                                                           | tt, -40, 27 and 85 C                                                          | at least 0.4, at most 0.75 | 0.54299 / 0.53422 / 0.52982 | 0.52982  | tt temp=85      | 0.52982  | 0.54299   |        | schematic      | top  | met              |
| Oscillation returns after node A is pulled to either rail, a 0.1 V VMID step, a 20 uA pull on IRECT that trips the filter-node watchdog and IREF at a tenth | every corner, code 0, 4 and 15                                                | at least 1                 | 1 / 1 / 1                   | 1        | tt code=0       | 1        | 1         |        | extracted core | top  | met              |
| Shortest restart hold over the power-up hold; the rail kicks must restart, so none reads 0                                                                  | every corner, code 0, 4 and 15                                                | at least 1                 | 1.0649 / 1.17 / 1.6569      | 1.021    | ss_cold code=0  | 1.021    | 2.0759    |        | extracted core | top  | met              |
| Settled integrator level at least 0.3 V inside its range after the step                                                                                     | every corner                                                                  | at least 0.3, at most 2.7  | 0.71566                     | 0.65011  | ff_hot          | 0.65011  | 0.77857   |        | extracted core | top  | met              |
| Start-up envelope peak over the settled amplitude, at both ends of the supply range                                                                         | every corner, 3.0 and 3.6 V                                                   | at most 1.5                | 1.0002 / 1.0002             | 1.0008   | ss_cold vdd=3.0 | 1.0001   | 1.0008    |        | extracted core | top  | met              |
| Start-up envelope peak over the settled amplitude at code 0, both ends of the supply range                                                                  | every corner, 3.0 and 3.6 V                                                   | at most 1.5                | 1.0012 / 1.0009             | 1.0035   | ss_cold vdd=3.0 | 1.0002   | 1.0035    |        | extracted core | top  | met              |
| Start-up envelope peak over the settled amplitude at code 15, both ends of the supply range                                                                 | every corner, 3.0 and 3.6 V                                                   | at most 1.5                | 1.16 / 1.3475               | 1.5301   | ff_hot vdd=3.6  | 1.1027   | 1.5301    |        | extracted core | top  | missed           |
| Loss conductance at the largest net tail over 0.7 k2 G2, the DC-stability bound of the core                                                                 | every corner, code 0 and 15                                                   | at most 1                  | 0.79939 / 0.56794           | 0.80983  | ss_cold code=0  | 0.56221  | 0.80983   |        | schematic      | top  | met              |
| Loss conductance at the largest net tail over three times that at the settled tail, code 0                                                                  | every corner                                                                  | at least 1                 | 1.6287                      | 1.4261   | ff_hot          | 1.4261   | 1.8183    |        | extracted core | top  | met              |
| Loss conductance at the largest net tail over three times that at the settled tail, code 15                                                                 | every corner                                                                  | at least 1                 | 1.0832                      | 1.0642   | ff_hot          | 1.0642   | 1.0832    |        | extracted core | top  | met              |
| IO_I peak at code 0, the lowest bias, where the loop has the least proportional gain                                                                        | every corner                                                                  | at least 320, at most 480  | 384.9                       | 367.96   | ss_cold         | 367.96   | 384.9     | nA     | extracted core | top  | met              |
| IO_I peak at code 15, the highest bias                                                                                                                      | every corner                                                                  | at least 320, at most 480  | 412.2                       | 414.15   | ff_hot          | 400.35   | 414.15    | nA     | extracted core | top  | met              |
| Verilog-A model f0 against the transistors at code 0, the lowest bias                                                                                       | every corner, model against the transistors of the same bench, extracted core | at least -3, at most 3     | -0.89822                    | -1.1918  | ss_cold         | -1.1918  | -0.73586  | %      | model          | top  | met              |
| Verilog-A model f0 against the transistors at code 15, in moderate inversion                                                                                | every corner, model against the transistors of the same bench, extracted core | at least -3, at most 3     | -0.89986                    | -0.99552 | ss_cold         | -0.99552 | -0.72608  | %      | model          | top  | met              |
| Largest excursion of node A from VMID after the supply ramp                                                                                                 | every corner                                                                  | at most 100                | 12.204                      | 12.748   | ff_hot          | 12.038   | 12.748    | mV     | extracted core | top  | met              |
| I path against the equalized Q path at 200 kHz                                                                                                              | every corner                                                                  | at least -1, at most 1     | -0.44496                    | -0.55336 | ff_hot          | -0.55336 | -0.37304  | deg    | schematic      | top  | met              |
| Smallest margin above saturation of every bias source outside the core                                                                                      | ss_cold, 3.0 and 3.6 V                                                        | at least 50                | not run at tt               | 545.03   | ss_cold vdd=3.0 | 545.03   | 545.97    | mV     | extracted core | top  | met              |
| Smallest margin above saturation of the Y-stack sources of both cells                                                                                       | ss_cold, 3.0 and 3.6 V                                                        | at least 50                | not run at tt               | 135.66   | ss_cold vdd=3.6 | 135.66   | 248.7     | mV     | schematic      | top  | met              |
| Z1N gain k2 of XC2 as the model fits it from the DC cell bench at code 4                                                                                    | every corner, model against the transistors of the same bench, extracted core | at least 2, at most 2.5    | 2.2561                      | 2.2611   | ss_cold         | 2.2548   | 2.2611    |        | model          | top  | met              |
| Mean of IO_I over the analysis window, 10% of the 400 nA amplitude                                                                                          | every corner, 3.0 and 3.6 V                                                   | at least -40, at most 40   | 55.471 / 83.897             | 90.142   | ss_cold vdd=3.6 | 50.532   | 90.142    | nA     | extracted core | top  | missed (stretch) |
| Mean of IO_Q over the analysis window, 10% of the 400 nA amplitude                                                                                          | every corner, 3.0 and 3.6 V                                                   | at least -40, at most 40   | -12.703 / -37.995           | -46.77   | ss_cold vdd=3.6 | -46.77   | -4.8563   | nA     | extracted core | top  | missed (stretch) |
| I path of the extracted core against its Q path at 200 kHz, node B driven and node A held                                                                   | every corner                                                                  | at least -2, at most 2     | -0.065566                   | -0.10584 | ss_cold         | -0.10584 | -0.011098 | deg    | extracted core | core | met              |

The sign-off reports these rows as missed: thd_typical (1.0047% at tt), start_peak_code_15 (1.5301 at ff_hot vdd=3.6), output_dc_i (90.142 nA at ss_cold vdd=3.6), output_dc_q (-46.77 nA at ss_cold vdd=3.6), output_dc_i_mismatch (284.58 nA at tt sample 20), output_dc_q_mismatch (-142.56 nA at tt sample 5).

## 5 Typical curves

The waveforms come from the osc bench at tt on the extracted core. The supply ramps from zero at the start of the record.

![IO_I and IO_Q at tt](datasheet_waves.png)

The spectrum of IO_I is taken over the last 20 whole cycles of the same run. At tt the sign-off gives a THD of 1.0047% on IO_I and a quadrature error of -0.26077 deg.

![Spectrum of IO_I at tt](datasheet_spectrum.png)

## 6 Mismatch

The histograms show the 30 fixed-seed mismatch samples of the osc bench at tt on the extracted core.

![Mismatch samples of the osc bench](datasheet_mismatch.png)

The spreads of Rx and of C1/C2 are judged on sigma/mean, and every other mismatch row sample by sample. The table below lists every mismatch row.

| Parameter                                                                                                            | Condition                      | Limit                     | Typical (tt) | Worst      | Where                        | Least      | Greatest   | Unit   | Source         | Run | Status           |
|----------------------------------------------------------------------------------------------------------------------|--------------------------------|---------------------------|--------------|------------|------------------------------|------------|------------|--------|----------------|-----|------------------|
| Spread of X resistance at code 4, bias mirror included                                                               | sigma/mean of 30 samples at tt | at most 0.04              | 0.032167     | 0.032167   | tt, sigma/mean of 30 samples | 0.032167   | 0.032167   |        | schematic      | top | met              |
| Spread of the C1 to C2 ratio of the unit arrays                                                                      | sigma/mean of 30 samples at tt | at most 0.005             | 0.00015447   | 0.00015447 | tt, sigma/mean of 30 samples | 0.00015447 | 0.00015447 |        | schematic      | top | met              |
| Error of the rectified mean at the nominal input amplitude, every sample                                             | 30 samples at tt               | at least -8, at most 8    | per sample   | 6.3381     | tt sample 21                 | 1.6009     | 6.3381     | %      | schematic      | top | met              |
| f0 at code 4 in every mismatch sample of the whole oscillator                                                        | 30 samples at tt               | at least 150, at most 260 | per sample   | 184.87     | tt sample 4                  | 184.87     | 196.74     | kHz    | extracted core | top | met              |
| Quadrature error in every mismatch sample of the whole oscillator                                                    | 30 samples at tt               | at least -2, at most 2    | per sample   | -1.1767    | tt sample 9                  | -1.1767    | 0.96545    | deg    | extracted core | top | met              |
| Peak of Io_I, settled, in every mismatch sample of the whole oscillator                                              | 30 samples at tt               | at least 320, at most 480 | per sample   | 424.04     | tt sample 13                 | 392.47     | 424.04     | nA     | extracted core | top | met              |
| Peak of Io_Q, settled, in every mismatch sample of the whole oscillator                                              | 30 samples at tt               | at least 320, at most 480 | per sample   | 454.75     | tt sample 13                 | 368.81     | 454.75     | nA     | extracted core | top | met              |
| THD of Io_I, settled, in every mismatch sample of the whole oscillator                                               | 30 samples at tt               | at most 2                 | per sample   | 1.14       | tt sample 20                 | 0.89643    | 1.14       | %      | extracted core | top | met              |
| Settling after the supply ramp in every mismatch sample of the whole oscillator                                      | 30 samples at tt               | at most 150               | per sample   | 112.98     | tt sample 15                 | 27.107     | 112.98     | cycles | extracted core | top | met              |
| Start-up envelope peak over the settled amplitude at code 4 in every mismatch sample                                 | 30 samples at tt               | at most 1.5               | per sample   | 1.3102     | tt sample 8                  | 1          | 1.3102     |        | extracted core | top | met              |
| Settled integrator level at least 0.3 V inside its range in every mismatch sample                                    | 30 samples at tt               | at least 0.3, at most 2.7 | per sample   | 0.67089    | tt sample 24                 | 0.67089    | 0.75916    | V      | extracted core | top | met              |
| Settling after the supply ramp at code 15 in every mismatch sample of the whole oscillator                           | 30 samples at tt               | at most 150               | per sample   | 114.77     | tt sample 15                 | 25.432     | 114.77     | cycles | extracted core | top | met              |
| Quadrature error at code 15 in every mismatch sample of the whole oscillator                                         | 30 samples at tt               | at least -2, at most 2    | per sample   | -1.4344    | tt sample 9                  | -1.4344    | 0.58446    | deg    | extracted core | top | met              |
| THD of Io_I at code 15, settled, in every mismatch sample of the whole oscillator                                    | 30 samples at tt               | at most 2                 | per sample   | 0.99275    | tt sample 8                  | 0.79614    | 0.99275    | %      | extracted core | top | met              |
| Settling at code 4 with VMID and both bias currents rising with the supply, in each of the first 15 mismatch samples | 15 samples at tt               | at most 150               | per sample   | 115.95     | tt sample 15                 | 28.073     | 115.95     | cycles | extracted core | top | met              |
| Mean of IO_I in every mismatch sample                                                                                | 30 samples at tt               | at least -40, at most 40  | per sample   | 284.58     | tt sample 20                 | -191.44    | 284.58     | nA     | extracted core | top | missed (stretch) |
| Mean of IO_Q in every mismatch sample                                                                                | 30 samples at tt               | at least -40, at most 40  | per sample   | -142.56    | tt sample 5                  | -142.56    | 117.34     | nA     | extracted core | top | missed (stretch) |

## 7 Output DC

The output DC is the mean of each output over the analysis window of the osc bench on the extracted core. The stretch rows output_dc_i and output_dc_q have the limit at least -40, at most 40 nA. The table gives the value at each corner and supply.

| Corner  | IO_I at 3.0 V (nA) | IO_I at 3.6 V (nA) | IO_Q at 3.0 V (nA) | IO_Q at 3.6 V (nA) |
|---------|--------------------|--------------------|--------------------|--------------------|
| tt      | +55.471            | +83.897            | -12.703            | -37.995            |
| ss_cold | +63.13             | +90.142            | -23.792            | -46.77             |
| ff_hot  | +50.532            | +83.805            | -4.8563            | -36.913            |

Over the 30 mismatch samples at tt the output DC spreads IO_I from -191.44 to 284.58 nA and IO_Q from -142.56 to 117.34 nA.

## 8 f0 against supply and temperature

The table gives f0 of the osc bench on the extracted core at each corner and supply, as the bench printed it, with the tuning ratio of the tune bench. A corner runs at 3.3 V only where that is its own supply.

| Corner  | Temperature (C) | f0 at 3.0 V (kHz) | f0 at 3.3 V (kHz) | f0 at 3.6 V (kHz) | f0 code 15 / code 0 |
|---------|-----------------|-------------------|-------------------|-------------------|---------------------|
| tt      | 27              | 187.9             | 191.47            | 195.29            | 3.7914              |
| ss_cold | -40             | 169.31            | not run           | 177.24            | 3.7187              |
| ff_hot  | 85              | 208.05            | not run           | 215.56            | 3.7913              |

The drift bench runs the oscillator at tt and 3.3 V at -40, 27 and 85 C under the testbench's PTAT source, which has 1 Gohm to VDD beside it, and there f0 is 190.9, 191.47 and 191.34 kHz. The largest change from 27 C is 0.29903%. The 1 Gohm adds a nearly constant few nA, a larger share of the smaller cold current, which cancels most of the cold drift, so the figure holds for that source only. With an exactly PTAT input the drift is larger: -0.87% at -40 C in a probe of the osc harness at tt and 3.3 V on the extracted core.

## 9 f0 against code

The model f0 at every code comes from the model bench at each corner, which fits the Verilog-A model to block benches at codes 0, 4 and 15 and runs it at all 16 codes (doc/sweep_tune.csv, written by python3 -m model table, as make sweep-tune does). At codes 0, 4 and 15 the same file holds f0 of the transistor circuit on the extracted core. Rows model_f0_code_0, model_f0 and model_f0_code_15 of section 4 judge the model there. The table gives both at each corner.

The table holds for the testbenches' bias sources, 100 nA on IPTAT and IREF each with 1 Gohm to VDD beside it, so that each diode takes a few nA more than 100 nA. With exactly 100 nA on both inputs the transistors run about 2.2% slower at every code, and the table lies more than 3% above them at codes 1 and 3: 3.3 and 3.6% at tt, 3.5 and 4.2% at ss_cold and 3.1 and 3.3% at ff_hot (probes of the osc harness with VMID through 1 kohm, extracted core).

| Code | tt model (kHz) | tt transistors (kHz) | ss_cold model (kHz) | ss_cold transistors (kHz) | ff_hot model (kHz) | ff_hot transistors (kHz) |
|------|----------------|----------------------|---------------------|---------------------------|--------------------|--------------------------|
| 0    | 102.95         | 103.89               | 91.636              | 92.742                    | 116.06             | 116.92                   |
| 1    | 125.6          | not run              | 111.47              | not run                   | 141.69             | not run                  |
| 2    | 147.52         | not run              | 130.62              | not run                   | 166.46             | not run                  |
| 3    | 168.81         | not run              | 149.2               | not run                   | 190.49             | not run                  |
| 4    | 189.54         | 191.44               | 167.31              | 169.27                    | 213.88             | 215.53                   |
| 5    | 209.78         | not run              | 184.97              | not run                   | 236.69             | not run                  |
| 6    | 229.56         | not run              | 202.23              | not run                   | 258.95             | not run                  |
| 7    | 248.91         | not run              | 219.12              | not run                   | 280.73             | not run                  |
| 8    | 267.86         | not run              | 235.65              | not run                   | 302.04             | not run                  |
| 9    | 286.43         | not run              | 251.84              | not run                   | 322.91             | not run                  |
| 10   | 304.64         | not run              | 267.72              | not run                   | 343.38             | not run                  |
| 11   | 322.53         | not run              | 283.3               | not run                   | 363.47             | not run                  |
| 12   | 340.09         | not run              | 298.6               | not run                   | 383.19             | not run                  |
| 13   | 357.35         | not run              | 313.62              | not run                   | 402.56             | not run                  |
| 14   | 374.31         | not run              | 328.38              | not run                   | 421.6              | not run                  |
| 15   | 391            | 394.55               | 342.9               | 346.34                    | 440.33             | 443.55                   |

![f0 against code](sweep_tune.png)

## 10 Layout

The drawn core contains both EX-CCCII cells and the C1/C2 arrays. It covers 61,524 um2 and carries 1530 fF of extracted wiring. In the core configuration the sign-off gives DRC pass (no violation) and LVS pass (80 devices and 12 ports match).

![Drawn core](core_layout.png)

## 11 Open items

The items below are open in this revision. CI prints them with every sign-off run.

These rows of the sign-off are not met yet:

- Start-up envelope peak over the settled amplitude at code 15, both ends of the supply range (row start_peak_code_15). Start-up envelope peak at code 15 1.53 times the settled amplitude at ff_hot 3.6 V (tune, extracted core, whole sign-off run of the revision with the arm timeout at 2.7 holds at every code; 1.10 to 1.49 at the other corners and supplies) against 1.5, after three recorded attempts (doc/attempts, start_peak_code_15_1 to 3; design failures, entries 38, 39, 43 and 44): the start trim would need a term that scales with the code and falls with temperature, and the step at the release follows node A's DC current, which the outputs revision nulls. In the 30 samples at code 15, which no peak row judges, the peak reaches 2.35 (osc_hi, sample 8).

These parts of the project are not built yet:

- THD of IO_I 1.00% at tt against the 0.5% stretch row: the cause is the rectifier input kicking back into the I mirror of exccii_b (design failure notes, entry 31); the input buffer that removes it moves the I path 2.2 degrees against the Q replica, which is drawn in the core, so it is not built.
- Stretch rows output_dc_i and output_dc_q missed: 51 to 90 nA on IO_I and down to -47 nA on IO_Q over the three corners and both supplies with nominal devices and -191 to +285 nA (IO_I) and -143 to +117 nA (IO_Q) over the 30 samples at tt (osc, extracted core, whole sign-off run of the revision with the arm timeout at 2.7 holds at every code); not worked on in this revision.
