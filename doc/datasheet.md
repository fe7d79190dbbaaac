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
proportional path runs away or the amplitude is lost. Both cells are biased with
(4 + code) x 25 nA of the PTAT input, which is 200 nA at code 4.

At tt and code 4 the oscillator runs at 191.44 kHz with 400.81 nA peak on IO_I and draws 8.527 uA (28.139 uW at 3.3 V) on the extracted core. This datasheet is written by doc/datasheet.py, and every value in it is taken from the whole sign-off run of c7fe19d in a clean clone, which ended OPEN for the top and PASS for the core.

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

| Port           | Direction | Description                                                                      |
|----------------|-----------|----------------------------------------------------------------------------------|
| VDD            | supply    | 3.0 to 3.6 V, 3.3 V typical                                                      |
| VSS            | ground    | substrate and capacitor ground                                                   |
| VMID           | input     | 1.65 V reference of the host, source impedance up to 1 kohm, X ports return here |
| IPTAT          | input     | 100 nA at 27 C, PTAT, into an NMOS diode                                         |
| IREF           | input     | 100 nA amplitude reference, into an NMOS diode                                   |
| CODE0 to CODE3 | input     | static range pins, 0 or VDD, bias (4 + code) x 25 nA PTAT                        |
| IO_I           | output    | in-phase current, 400 nA peak, into a load held at 1.65 V                        |
| IO_Q           | output    | quadrature current, leads IO_I by 90 degrees, same load                          |

## 4 Electrical characteristics

The sign-off runs at the corners below. Every row runs at code 4 unless its condition names a code, and at the supply of its corner unless it names one.

| Corner  | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---------|---------|---------|-----------------|--------------------------|
| tt      | tt      | 3.3     | 27              | typical                  |
| ss_cold | ss      | 3.0     | -40             | wcs                      |
| ff_hot  | ff      | 3.6     | 85              | bcs                      |

In the osc, tune, agc, drift, recovery and headroom benches the core (both EX-CCCII cells and the C1/C2 arrays) is extracted from the layout and every other block is a schematic. The rx, pathphase, cellheadroom and rect benches place cells alone from their schematics, and capratio contains the capacitor arrays of the kit. Limit, Worst, Where, Least, Greatest and Status are printed as the sign-off gives them. Stretch rows do not stop the sign-off. The table below lists every row that is not a mismatch row.

| Parameter                                                                                                                                                   | Condition                                                                     | Limit                      | Typical (tt)                | Worst    | Where           | Least     | Greatest  | Unit   | Source         | Run  | Status           |
|-------------------------------------------------------------------------------------------------------------------------------------------------------------|-------------------------------------------------------------------------------|----------------------------|-----------------------------|----------|-----------------|-----------|-----------|--------|----------------|------|------------------|
| Oscillation frequency at code 4 with the amplitude loop settled                                                                                             | every corner                                                                  | at least 150, at most 260  | 191.44                      | 169.28   | ss_cold         | 169.28    | 215.54    | kHz    | extracted core | top  | met              |
| f0 at code 15 over f0 at code 0                                                                                                                             | every corner                                                                  | at least 3.5               | 3.7948                      | 3.72     | ss_cold         | 3.72      | 3.7973    |        | extracted core | top  | met              |
| Phase of Io_Q against Io_I, less 90 degrees                                                                                                                 | every corner                                                                  | at least -2, at most 2     | -0.26066                    | -0.34638 | ff_hot          | -0.34638  | -0.26066  | deg    | extracted core | top  | met              |
| Peak of Io_I, settled, at both ends of the supply range                                                                                                     | every corner, 3.0 and 3.6 V                                                   | at least 320, at most 480  | 400.43 / 399.87             | 387.05   | ss_cold vdd=3.0 | 387.05    | 412.26    | nA     | extracted core | top  | met              |
| Peak of Io_Q, settled, at both ends of the supply range                                                                                                     | every corner, 3.0 and 3.6 V                                                   | at least 320, at most 480  | 393.61 / 405.23             | 382.89   | ss_cold vdd=3.0 | 382.89    | 412       | nA     | extracted core | top  | met              |
| Total harmonic distortion of Io_I with the loop settled                                                                                                     | every corner                                                                  | at most 2                  | 1.0056                      | 1.0269   | ff_hot          | 0.96818   | 1.0269    | %      | extracted core | top  | met              |
| Cycles after the supply ramp until the amplitude stays within 10% of its final value                                                                        | every corner                                                                  | at most 150                | 66.8                        | 69.489   | ss_cold         | 59.024    | 69.489    | cycles | extracted core | top  | met              |
| Mean supply current at code 4, bias and reference inputs included                                                                                           | tt                                                                            | at most 12                 | 8.527                       | 8.527    | tt              | 8.527     | 8.527     | uA     | extracted core | top  | met              |
| Verilog-A model f0 against the transistors at the same corner, code 4                                                                                       | every corner, model against the transistors of the same bench, extracted core | at least -3, at most 3     | -1.0048                     | -1.1864  | ss_cold         | -1.1864   | -0.77848  | %      | model          | top  | met              |
| The oscillator starts from the supply ramp and holds its amplitude                                                                                          | tt                                                                            | at least 200, at most 800  | 400.81                      | 400.81   | tt              | 400.81    | 400.81    | nA     | extracted core | top  | met              |
| The oscillator starts from the supply ramp and holds its amplitude                                                                                          | every corner                                                                  | at least 200, at most 800  | 400.81                      | 387.05   | ss_cold         | 387.05    | 406.89    | nA     | extracted core | top  | met              |
| Amplitude overshoot after a 10% step of the reference current                                                                                               | every corner                                                                  | at most 25                 | 0.028093                    | 0.12571  | ss_cold         | 0.0068289 | 0.12571   | %      | extracted core | top  | met              |
| Phase of Io_Q against Io_I, less 90 degrees, at code 0                                                                                                      | every corner                                                                  | at least -2, at most 2     | -0.11673                    | -0.1874  | ff_hot          | -0.1874   | -0.077604 | deg    | extracted core | top  | met              |
| Phase of Io_Q against Io_I, less 90 degrees, at code 15                                                                                                     | every corner                                                                  | at least -2, at most 2     | -0.66991                    | -0.93643 | ff_hot          | -0.93643  | -0.57457  | deg    | extracted core | top  | met              |
| Total harmonic distortion of Io_I with the loop settled, at code 0                                                                                          | every corner                                                                  | at most 2                  | 1.2044                      | 1.5776   | ss_cold         | 0.9824    | 1.5776    | %      | extracted core | top  | met              |
| Total harmonic distortion of Io_I with the loop settled, at code 15                                                                                         | every corner                                                                  | at most 2                  | 1.3943                      | 1.4775   | ff_hot          | 1.2338    | 1.4775    | %      | extracted core | top  | met              |
| Cycles after the supply ramp until the amplitude stays within 10% of its final value, at code 0                                                             | every corner                                                                  | at most 150                | 75.479                      | 81.505   | ss_cold         | 67.752    | 81.505    | cycles | extracted core | top  | met              |
| Cycles after the supply ramp until the amplitude stays within 10% of its final value, at code 15                                                            | every corner                                                                  | at most 150                | 53.12                       | 80.66    | ff_hot          | 36.247    | 80.66     | cycles | extracted core | top  | met              |
| thd_typical                                                                                                                                                 | tt                                                                            | at most 0.5                | 1.0056                      | 1.0056   | tt              | 1.0056    | 1.0056    | %      | extracted core | top  | missed (stretch) |
| Largest f0 change from 27 C over -40 to 85 C at code 4                                                                                                      | tt                                                                            | at most 5                  | 0.30157                     | 0.30157  | tt              | 0.30157   | 0.30157   | %      | extracted core | top  | met (stretch)    |
| Rx x Ib / UT at the ends of the range, weak inversion kept (0.5 ideal)                                                                                      | every corner, code 0 and 15                                                   | at least 0.4, at most 0.75 | 0.51344 / 0.5836            | 0.49751  | ff_hot code=0   | 0.49751   | 0.61631   |        | schematic      | top  | met              |
| Z1N gain k2 of XC2, which centres f0 and sets the DC-stability bound of the loss tail                                                                       | every corner                                                                  | at least 2, at most 2.5    | 2.2558                      | 2.2607   | ss_cold         | 2.2546    | 2.2607    |        | schematic      | top  | met              |
| Rx x Ib / UT over temperature under the PTAT bias                                                                                                           | tt, -40, 27 and 85 C                                                          | at least 0.4, at most 0.75 | 0.54299 / 0.53422 / 0.52982 | 0.52982  | tt temp=85      | 0.52982   | 0.54299   |        | schematic      | top  | met              |
| Oscillation returns after node A is pulled to either rail, a 0.1 V VMID step, a 20 uA pull on IRECT that trips the filter-node watchdog and IREF at a tenth | every corner, code 0, 4 and 15                                                | at least 1                 | 1 / 1 / 1                   | 1        | tt code=0       | 1         | 1         |        | extracted core | top  | met              |
| Shortest restart hold over the power-up hold; the rail kicks must restart, so none reads 0                                                                  | every corner, code 0, 4 and 15                                                | at least 1                 | 1.0632 / 1.1724 / 1.662     | 1.0211   | ss_cold code=0  | 1.0211    | 2.0852    |        | extracted core | top  | met              |
| Settled integrator level at least 0.3 V inside its range after the step                                                                                     | every corner                                                                  | at least 0.3, at most 2.7  | 0.71677                     | 0.65113  | ff_hot          | 0.65113   | 0.77986   |        | extracted core | top  | met              |
| Start-up envelope peak over the settled amplitude, at both ends of the supply range                                                                         | every corner, 3.0 and 3.6 V                                                   | at most 1.5                | 1.0002 / 1.0001             | 1.0007   | ss_cold vdd=3.0 | 1         | 1.0007    |        | extracted core | top  | met              |
| Start-up envelope peak over the settled amplitude at code 0, both ends of the supply range                                                                  | every corner, 3.0 and 3.6 V                                                   | at most 1.5                | 1.0011 / 1.0008             | 1.0033   | ss_cold vdd=3.0 | 1.0001    | 1.0033    |        | extracted core | top  | met              |
| Start-up envelope peak over the settled amplitude at code 15, both ends of the supply range                                                                 | every corner, 3.0 and 3.6 V                                                   | at most 1.5                | 1.1925 / 1.549              | 1.8667   | ss_cold vdd=3.6 | 1.1925    | 1.8667    |        | extracted core | top  | missed           |
| Loss conductance at the largest net tail over 0.7 k2 G2, the DC-stability bound of the core                                                                 | every corner, code 0 and 15                                                   | at most 1                  | 0.79939 / 0.56794           | 0.80983  | ss_cold code=0  | 0.56221   | 0.80983   |        | schematic      | top  | met              |
| Loss conductance at the largest net tail over three times that at the settled tail, code 0                                                                  | every corner                                                                  | at least 1                 | 1.6253                      | 1.4195   | ff_hot          | 1.4195    | 1.8537    |        | extracted core | top  | met              |
| Loss conductance at the largest net tail over three times that at the settled tail, code 15                                                                 | every corner                                                                  | at least 1                 | 1.1178                      | 1.106    | ff_hot          | 1.106     | 1.1178    |        | extracted core | top  | met              |
| IO_I peak at code 0, the lowest bias, where the loop has the least proportional gain                                                                        | every corner                                                                  | at least 320, at most 480  | 378.76                      | 363.17   | ss_cold         | 363.17    | 378.76    | nA     | extracted core | top  | met              |
| IO_I peak at code 15, the highest bias                                                                                                                      | every corner                                                                  | at least 320, at most 480  | 437.38                      | 450.5    | ff_hot          | 417.83    | 450.5     | nA     | extracted core | top  | met              |
| Verilog-A model f0 against the transistors at code 0, the lowest bias                                                                                       | every corner, model against the transistors of the same bench, extracted core | at least -3, at most 3     | -0.99688                    | -1.3388  | ss_cold         | -1.3388   | -0.79273  | %      | model          | top  | met              |
| Verilog-A model f0 against the transistors at code 15, in moderate inversion                                                                                | every corner, model against the transistors of the same bench, extracted core | at least -3, at most 3     | 0.15305                     | 0.42484  | ff_hot          | -0.079104 | 0.42484   | %      | model          | top  | met              |
| Largest excursion of node A from VMID after the supply ramp                                                                                                 | every corner                                                                  | at most 100                | 12.058                      | 12.59    | ff_hot          | 11.905    | 12.59     | mV     | extracted core | top  | met              |
| I path against the equalized Q path at 200 kHz                                                                                                              | every corner                                                                  | at least -1, at most 1     | -0.44496                    | -0.55336 | ff_hot          | -0.55336  | -0.37304  | deg    | schematic      | top  | met              |
| Smallest margin above saturation of every bias source outside the core                                                                                      | ss_cold, 3.0 and 3.6 V                                                        | at least 50                | not run at tt               | 545.07   | ss_cold vdd=3.0 | 545.07    | 545.99    | mV     | extracted core | top  | met              |
| Smallest margin above saturation of the Y-stack sources of both cells                                                                                       | ss_cold, 3.0 and 3.6 V                                                        | at least 50                | not run at tt               | 135.66   | ss_cold vdd=3.6 | 135.66    | 248.7     | mV     | schematic      | top  | met              |
| Z1N gain k2 of XC2 as the model fits it from the DC cell bench at code 4                                                                                    | every corner, model against the transistors of the same bench, extracted core | at least 2, at most 2.5    | 2.2561                      | 2.2611   | ss_cold         | 2.2548    | 2.2611    |        | model          | top  | met              |
| Mean of IO_I over the analysis window, 10% of the 400 nA amplitude                                                                                          | every corner, 3.0 and 3.6 V                                                   | at least -40, at most 40   | 55.708 / 84.052             | 90.352   | ss_cold vdd=3.6 | 50.728    | 90.352    | nA     | extracted core | top  | missed (stretch) |
| Mean of IO_Q over the analysis window, 10% of the 400 nA amplitude                                                                                          | every corner, 3.0 and 3.6 V                                                   | at least -40, at most 40   | -13.184 / -38.427           | -47.231  | ss_cold vdd=3.6 | -47.231   | -5.3263   | nA     | extracted core | top  | missed (stretch) |
| I path of the extracted core against its Q path at 200 kHz, node B driven and node A held                                                                   | every corner                                                                  | at least -2, at most 2     | -0.065566                   | -0.10584 | ss_cold         | -0.10584  | -0.011098 | deg    | extracted core | core | met              |

The sign-off reports these rows as missed: thd_typical (1.0056% at tt), start_peak_code_15 (1.8667 at ss_cold vdd=3.6), output_dc_i (90.352 nA at ss_cold vdd=3.6), output_dc_q (-47.231 nA at ss_cold vdd=3.6), output_dc_i_mismatch (292.13 nA at tt sample 17), output_dc_q_mismatch (-232.27 nA at tt sample 1).

## 5 Typical curves

The waveforms come from the osc bench at tt on the extracted core. The supply ramps from zero at the start of the record.

![IO_I and IO_Q at tt](datasheet_waves.png)

The spectrum of IO_I is taken over the last 20 whole cycles of the same run. At tt the sign-off gives a THD of 1.0056% on IO_I and a quadrature error of -0.26066 deg.

![Spectrum of IO_I at tt](datasheet_spectrum.png)

## 6 Mismatch

The histograms show the 30 fixed-seed mismatch samples of the osc bench at tt on the extracted core.

![Mismatch samples of the osc bench](datasheet_mismatch.png)

The spreads of Rx and of C1/C2 are judged on sigma/mean, and every other mismatch row sample by sample. The table below lists every mismatch row.

| Parameter                                                                            | Condition                      | Limit                     | Typical (tt) | Worst      | Where                        | Least      | Greatest   | Unit   | Source         | Run | Status           |
|--------------------------------------------------------------------------------------|--------------------------------|---------------------------|--------------|------------|------------------------------|------------|------------|--------|----------------|-----|------------------|
| Spread of X resistance at code 4, bias mirror included                               | sigma/mean of 30 samples at tt | at most 0.04              | 0.036368     | 0.036368   | tt, sigma/mean of 30 samples | 0.036368   | 0.036368   |        | schematic      | top | met              |
| Spread of the C1 to C2 ratio of the unit arrays                                      | sigma/mean of 30 samples at tt | at most 0.005             | 0.00015447   | 0.00015447 | tt, sigma/mean of 30 samples | 0.00015447 | 0.00015447 |        | schematic      | top | met              |
| Error of the rectified mean at the nominal input amplitude, every sample             | 30 samples at tt               | at least -8, at most 8    | per sample   | 6.3381     | tt sample 21                 | 1.6009     | 6.3381     | %      | schematic      | top | met              |
| f0 at code 4 in every mismatch sample of the whole oscillator                        | 30 samples at tt               | at least 150, at most 260 | per sample   | 181.85     | tt sample 13                 | 181.85     | 195.79     | kHz    | extracted core | top | met              |
| Quadrature error in every mismatch sample of the whole oscillator                    | 30 samples at tt               | at least -2, at most 2    | per sample   | -1.55      | tt sample 27                 | -1.55      | 0.57872    | deg    | extracted core | top | met              |
| Peak of Io_I, settled, in every mismatch sample of the whole oscillator              | 30 samples at tt               | at least 320, at most 480 | per sample   | 430.47     | tt sample 17                 | 378.13     | 430.47     | nA     | extracted core | top | met              |
| Peak of Io_Q, settled, in every mismatch sample of the whole oscillator              | 30 samples at tt               | at least 320, at most 480 | per sample   | 356.33     | tt sample 30                 | 356.33     | 431.89     | nA     | extracted core | top | met              |
| THD of Io_I, settled, in every mismatch sample of the whole oscillator               | 30 samples at tt               | at most 2                 | per sample   | 1.1954     | tt sample 17                 | 0.90413    | 1.1954     | %      | extracted core | top | met              |
| Settling after the supply ramp in every mismatch sample of the whole oscillator      | 30 samples at tt               | at most 150               | per sample   | 132.57     | tt sample 12                 | 23.826     | 132.57     | cycles | extracted core | top | met              |
| Start-up envelope peak over the settled amplitude at code 4 in every mismatch sample | 30 samples at tt               | at most 1.5               | per sample   | 1.2622     | tt sample 1                  | 1          | 1.2622     |        | extracted core | top | met              |
| Settled integrator level at least 0.3 V inside its range in every mismatch sample    | 30 samples at tt               | at least 0.3, at most 2.7 | per sample   | 0.68284    | tt sample 13                 | 0.68284    | 0.74004    | V      | extracted core | top | met              |
| Mean of IO_I in every mismatch sample                                                | 30 samples at tt               | at least -40, at most 40  | per sample   | 292.13     | tt sample 17                 | -108.57    | 292.13     | nA     | extracted core | top | missed (stretch) |
| Mean of IO_Q in every mismatch sample                                                | 30 samples at tt               | at least -40, at most 40  | per sample   | -232.27    | tt sample 1                  | -232.27    | 87.466     | nA     | extracted core | top | missed (stretch) |

## 7 Output DC

The output DC is the mean of each output over the analysis window of the osc bench on the extracted core. The stretch rows output_dc_i and output_dc_q have the limit at least -40, at most 40 nA. The table gives the value at each corner and supply.

| Corner  | IO_I at 3.0 V (nA) | IO_I at 3.6 V (nA) | IO_Q at 3.0 V (nA) | IO_Q at 3.6 V (nA) |
|---------|--------------------|--------------------|--------------------|--------------------|
| tt      | +55.708            | +84.052            | -13.184            | -38.427            |
| ss_cold | +63.431            | +90.352            | -24.293            | -47.231            |
| ff_hot  | +50.728            | +83.926            | -5.3263            | -37.329            |

Over the 30 mismatch samples at tt the output DC spreads IO_I from -108.57 to 292.13 nA and IO_Q from -232.27 to 87.466 nA.

## 8 f0 against supply and temperature

The table gives f0 of the osc bench on the extracted core at each corner and supply, as the bench printed it, with the tuning ratio of the tune bench. A corner runs at 3.3 V only where that is its own supply.

| Corner  | Temperature (C) | f0 at 3.0 V (kHz) | f0 at 3.3 V (kHz) | f0 at 3.6 V (kHz) | f0 code 15 / code 0 |
|---------|-----------------|-------------------|-------------------|-------------------|---------------------|
| tt      | 27              | 187.88            | 191.44            | 195.26            | 3.7948              |
| ss_cold | -40             | 169.28            | not run           | 177.21            | 3.72                |
| ff_hot  | 85              | 208.04            | not run           | 215.54            | 3.7973              |

The drift bench runs the oscillator at tt and 3.3 V at -40, 27 and 85 C under the PTAT bias, where f0 is 190.87, 191.44 and 191.32 kHz. The largest change from 27 C is 0.30157%.

## 9 f0 against code

The model f0 at every code comes from the model bench at each corner, which fits the Verilog-A model to block benches at codes 0, 4 and 15 and runs it at all 16 codes (doc/sweep_tune.csv, written by python3 -m model table, as make sweep-tune does). At codes 0, 4 and 15 the same file holds f0 of the transistor circuit on the extracted core. Rows model_f0_code_0, model_f0 and model_f0_code_15 of section 4 judge the model there. The table gives both at each corner.

| Code | tt model (kHz) | tt transistors (kHz) | ss_cold model (kHz) | ss_cold transistors (kHz) | ff_hot model (kHz) | ff_hot transistors (kHz) |
|------|----------------|----------------------|---------------------|---------------------------|--------------------|--------------------------|
| 0    | 102.99         | 103.89               | 91.52               | 92.605                    | 116.22             | 116.93                   |
| 1    | 125.52         | not run              | 111.33              | not run                   | 141.64             | not run                  |
| 2    | 147.4          | not run              | 130.48              | not run                   | 166.33             | not run                  |
| 3    | 168.71         | not run              | 149.11              | not run                   | 190.39             | not run                  |
| 4    | 189.54         | 191.39               | 167.29              | 169.23                    | 213.89             | 215.47                   |
| 5    | 209.92         | not run              | 185.07              | not run                   | 236.88             | not run                  |
| 6    | 229.9          | not run              | 202.48              | not run                   | 259.41             | not run                  |
| 7    | 249.51         | not run              | 219.55              | not run                   | 281.51             | not run                  |
| 8    | 268.76         | not run              | 236.31              | not run                   | 303.22             | not run                  |
| 9    | 287.69         | not run              | 252.77              | not run                   | 324.55             | not run                  |
| 10   | 306.32         | not run              | 268.95              | not run                   | 345.55             | not run                  |
| 11   | 324.66         | not run              | 284.88              | not run                   | 366.21             | not run                  |
| 12   | 342.72         | not run              | 300.55              | not run                   | 386.57             | not run                  |
| 13   | 360.52         | not run              | 315.99              | not run                   | 406.64             | not run                  |
| 14   | 378.08         | not run              | 331.2               | not run                   | 426.43             | not run                  |
| 15   | 395.4          | 394.75               | 346.2               | 346.42                    | 445.95             | 444.04                   |

![f0 against code](sweep_tune.png)

## 10 Layout

The drawn core contains both EX-CCCII cells and the C1/C2 arrays. It covers 61,524 um2 and carries 1530 fF of extracted wiring. In the core configuration the sign-off gives DRC pass (no violation) and LVS pass (80 devices and 12 ports match).

![Drawn core](core_layout.png)

## 11 Open items

The items below are open in this revision. CI prints them with every sign-off run.

These rows of the sign-off are not met yet:

- Start-up envelope peak over the settled amplitude at code 15, both ends of the supply range (row start_peak_code_15). Start-up envelope peak at code 15 1.52 to 1.87 times the settled amplitude at ss_cold, at tt 3.6 V and at ff_hot 3.6 V (tune, extracted core; 1.18 and 1.29 at tt and ff_hot 3.0 V) against 1.5, after three recorded attempts (doc/attempts, start_peak_code_15_1 to 3; design failures, entries 38, 39 and 43): the start trim would need a term that scales with the code and falls with temperature, and the step at the release follows node A's DC current, which the outputs revision nulls.

These parts of the project are not built yet:

- THD of IO_I 1.02% at tt against the 0.5% stretch row: the cause is the rectifier input kicking back into the I mirror of exccii_b (design failure notes, entry 31); the input buffer that removes it moves the I path 2.2 degrees against the Q replica, which is drawn in the core, so it is not built.
- Stretch rows output_dc_i and output_dc_q missed: 51 to 91 nA on IO_I and down to -47 nA on IO_Q over the three corners and both supplies with nominal devices and -108 to +292 nA (IO_I) and -232 to +88 nA (IO_Q) over the 30 samples at tt (osc, extracted core); not worked on in this revision.
