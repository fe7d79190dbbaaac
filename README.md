# thaquadexciter

thaquadexciter is a resistorless current-mode quadrature sine oscillator for
IHP SG13G2. It supplies the I/Q excitation and demodulation reference of a
loop-powered impedance and conductivity transmitter from its 3.3 V rail, at
200 kHz and 400 nA peak on two output currents, IO_Q leading IO_I by 90
degrees. Two class-AB translinear EX-CCCII cells integrate on grounded cap_cmim
capacitors (C1 = 16.1 pF, C2 = 8.0 pF), with their X resistance Rx = UT/(2 Ib)
as the only resistance in the loop. An amplitude loop (full-wave current
rectifier, PI integrator, loss pair across C1) holds the amplitude to a
reference current, and a start-up block holds the core until the bias is up
and restarts it through the same hold if a node runs to a rail, the
proportional path runs away or the amplitude is lost after the arm. At codes
8 to 15 that last restart is off once BOFF falls, about one hold after the
release, and from then a start boost lowers the tail while the amplitude is
under half its target. The boost speeds a slow start; it does not restart the
core, and an oscillation that dies after BOFF has fallen may regrow only
through the integral path, milliseconds later. The bias of both cells is
(4 + code) x 25 nA of a PTAT input current.

## 1 Block diagram

```
 IPTAT ─► bias_mirror (4+code)·25 nA ──► Ib of both cells, tail feed-forward and offset
 CODE[3:0] ─┘        │
 startup ◄───────────┘ holds A, B and C_int, seeds A, restarts on a latch
   node A (C1) ◄── exccii_b Z1N (k2) ◄── exccii_b Y ◄── node B (C2) ◄── exccii_a Z2N (k = 0.6)
     │  ▲   └──► exccii_a X2 (A to B through Rx)                        │
     │  └── gm_loss ◄── amp_integrator (PI) ◄── rectifier ◄── exccii_b ZR (kR)
     │                        ▲ IREF                                   │
     └─ exccii_a Q replica chain ─► IO_Q                 exccii_b (kI) ─► IO_I
```

## 2 Results

The table below gives the worst figure over the corners tt, ss_cold (ss,
-40 C) and ff_hot (ff, 85 C), at code 4 and at 3.0 and 3.6 V where a row
names both ends, from the whole sign-off run of the revision that moved the
arm timeout to 2.7 holds at every code, made on its circuit and benches
before they were committed (`signoff run
signoff/thaquadexciter.toml`, its build/signoff/thaquadexciter/spec/table.md). doc/datasheet.md gives every
row with its typical value, and doc/model.md the Verilog-A model. The drawn
core (both EX-CCCII cells and the C1/C2 array) runs extracted in the osc,
osc_hi, osc_ramp, tune, agc, drift, recovery and headroom benches, with every other block from
its schematic; the Source column says which. The mismatch rows give the
worst of 30 fixed-seed samples at tt (of the first 15 where the row says
so) and the sample that gave it.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| f0 | 150 to 260 kHz | 169.3 kHz (215.6 at ff_hot) | ss_cold | extracted core | met |
| f0 ratio, code 15 over code 0 | at least 3.5 | 3.72 | ss_cold | extracted core | met |
| quadrature error | within 2 deg | -0.35 deg | ff_hot | extracted core | met |
| IO_I peak, 3.0 and 3.6 V | 320 to 480 nA | 418.5 nA | ff_hot, 3.0 V | extracted core | met |
| IO_Q peak, 3.0 and 3.6 V | 320 to 480 nA | 419.2 nA | ff_hot, 3.6 V | extracted core | met |
| THD of IO_I | at most 2% | 1.03% | ff_hot | extracted core | met |
| settling after the ramp (0 to VDD in 10 us; a 5 ms ramp at ss_cold fails, and at codes 8 to 15 a 1 ms ramp at tt and ff_hot) | at most 150 cycles | 69.5 cycles | ss_cold | extracted core | met |
| supply current, tt | at most 12 uA | 8.55 uA | tt | extracted core | met |
| amplitude-loop overshoot, 10% IREF step | at most 25% | 0.05% | ss_cold | extracted core | met |
| quadrature error at codes 0 and 15 | within 2 deg | -0.18 and -0.72 deg | ff_hot | extracted core | met |
| THD of IO_I at codes 0 and 15 | at most 2% | 1.52% and 0.89% | ss_cold, tt | extracted core | met |
| settling at codes 0 and 15 | at most 150 cycles | 82.6 and 48.2 cycles | ss_cold, tt | extracted core | met |
| f0, 30 samples | 150 to 260 kHz | 184.9 kHz | tt, sample 4 | extracted core | met |
| quadrature error, 30 samples | within 2 deg | -1.18 deg | tt, sample 9 | extracted core | met |
| IO_I peak, 30 samples | 320 to 480 nA | 424.0 nA | tt, sample 13 | extracted core | met |
| IO_Q peak, 30 samples | 320 to 480 nA | 454.7 nA | tt, sample 13 | extracted core | met |
| THD of IO_I, 30 samples | at most 2% | 1.14% | tt, sample 20 | extracted core | met |
| settling, 30 samples | at most 150 cycles | 113.0 cycles | tt, sample 15 | extracted core | met |
| settling with VMID and both bias currents rising with the supply, code 4, first 15 samples (project) | at most 150 cycles | 115.9 cycles | tt, sample 15 | extracted core | met |
| Rx spread, 30 samples | sigma/mean at most 0.04 | 0.0322 | tt | schematic | met |
| C1/C2 spread, 30 samples | sigma/mean at most 0.005 | 0.00015 | tt | schematic | met |
| rectifier offset, 30 samples | within 8% | 6.34% | tt, sample 21 | schematic | met |
| model f0 against the extracted core, code 4 | within 3% | -1.16% | ss_cold | model | met |
| model f0 at codes 0 and 15 (project) | within 3% | -1.19% | ss_cold, code 0 | model | met |
| Z1N gain k2, cell and model fit (project) | 2.0 to 2.5 | 2.261 | ss_cold | schematic | met |
| THD at tt (stretch) | at most 0.5% | 1.00% | tt | extracted core | missed, printed only |
| f0 drift, -40 to 85 C (stretch), PTAT source with 1 Gohm to VDD beside it; larger with an exactly PTAT input | at most 5% | 0.30% | tt | extracted core | met |
| start-up peak, code 4 (project) | at most 1.5 | 1.001 | ss_cold, 3.0 V | extracted core | met |
| start-up peak, code 4, 30 samples (project) | at most 1.5 | 1.31 | tt, sample 8 | extracted core | met |
| start-up peak, code 0 (project) | at most 1.5 | 1.003 | ss_cold, 3.0 V | extracted core | met |
| start-up peak, code 15 (project) | at most 1.5 | 1.53 (1.10 to 1.49 elsewhere) | ff_hot, 3.6 V | extracted core | open |
| settling at code 15, 30 samples (project) | at most 150 cycles | 114.8 cycles | tt, sample 15 | extracted core | met |
| quadrature error at code 15, 30 samples (project) | within 2 deg | -1.43 deg | tt, sample 9 | extracted core | met |
| THD of IO_I at code 15, 30 samples (project) | at most 2% | 0.99% | tt, sample 8 | extracted core | met |
| largest net tail over the DC-stability bound (project) | at most 1 | 0.81 | ss_cold, code 0 | schematic | met |
| tail reach in loss conductance, codes 0 and 15 (project) | at least 1 | 1.43 and 1.06 | ff_hot | extracted core | met |
| recovery and restart hold, codes 0, 4 and 15 (project) | recovered, hold at least 1 | 1.02 | ss_cold, code 0 | extracted core | met |
| IO_I peak at code 0 and 15 (project) | 320 to 480 nA | 368.0 and 414.2 nA | ss_cold, ff_hot | extracted core | met |
| output DC of IO_I, 3.0 and 3.6 V (stretch) | within 40 nA | +90.1 nA | ss_cold, 3.6 V | extracted core | missed, printed only |
| output DC of IO_I, 30 samples (stretch) | within 40 nA | +284.6 nA | tt, sample 20 | extracted core | missed, printed only |
| output DC of IO_Q, 30 samples (stretch) | within 40 nA | -142.6 nA | tt, sample 5 | extracted core | missed, printed only |

Rows of the project's own, one for each finding of the design review, are
listed in doc/design_review.rst, and doc/crossings.md gives the five
crossings of the ranges (`make crossings`, run on c7fe19d, before the start
boost, every row met). The start-up peak at code 15 is unmet at ff_hot and
3.6 V and stays open after three recorded attempts (doc/attempts;
doc/startup_codes.png shows the envelopes at codes 0, 4 and 15). Over the 30
samples at code 15, which no peak row judges, the start-up peak reaches
2.35 (osc_hi, sample 8), though every sample settles within 115 cycles. The
output DC and the THD at tt, both stretch rows, are missed. signoff/pending lists every open row and every part not built yet,
and CI prints it. The whole run therefore ends SIGNOFF OPEN (every failing
item is on that list), which is not a sign-off. The core's own
configuration (signoff/core.toml: DRC, LVS and the path phase of the core)
ends SIGNOFF PASS. On 8 cores the whole CI of the previous revision took
about 2640 s, most of it in the two sign-off runs.

## 3 Ports

The top cell `thaquadexciter` (spice/thaquadexciter.spice) has these ports.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V, 3.3 V typical; the figures hold for a ramp from 0 to VDD in 10 us, as in the testbenches. Slower ramps fail the 150-cycle settling row: a 5 ms ramp at ss_cold, and at codes 8 to 15 a 1 ms ramp at tt and ff_hot too, where the oscillation that starts during the ramp dies before the ramp ends and regrows only milliseconds later (datasheet, section 4) |
| VSS | ground | substrate and capacitor ground |
| VMID | input | 1.65 V reference of the host, source impedance up to 1 kohm |
| IPTAT | input | 100 nA at 27 C, PTAT, into an NMOS diode; the figures are taken with a 100 nA source that has 1 Gohm to VDD beside it |
| IREF | input | 100 nA amplitude reference, into an NMOS diode; the figures are taken with a 100 nA source that has 1 Gohm to VDD beside it |
| CODE0 to CODE3 | input | static range pins, 0 or VDD, bias = (4 + code) x 25 nA |
| IO_I | output | in-phase current, 400 nA peak, into a load held at 1.65 V |
| IO_Q | output | quadrature current, leading IO_I by 90 degrees |

## 4 Blocks

Each leaf cell is an xschem schematic under cells/, drawn with wires from
left to right and the reason for each size beside the device. The core (spice/core.spice) and the top level are
hand-written SPICE.

| Cell | Function |
|---|---|
| exccii_a | translinear core, X2 with Z2N (k = 0.6), IO_Q through a replica of the I path |
| exccii_b | translinear core, X1 with Z1N (k2 = 2.2), X2 to IO_I (kI = 5) and the rectifier (kR = 1.94) |
| gm_loss | NMOS pair with PMOS mirror load, loss across C1 |
| rectifier | class-AB current-mode full-wave rectifier with a slow DC servo at its input |
| amp_integrator | PI loop: 1/100 integral path (unit devices in series), proportional path (gain 2) with ripple filter precharged during the hold, a 0.7 copy of IREF into the tail, fast attack above 2 IREF (1.19 IREF while BOFF is high), PTAT feed-forward and offset, all summed in one diode under one limit of 11 Ib on the net tail; arm detector with latch, watchdog on the filter node, amplitude-lost watchdog once armed (at codes 8 to 15 only until BOFF falls); start boost at codes 8 to 15 once BOFF falls, which lowers the net tail in proportion to the shortfall of the rectified current under half its target |
| bias_mirror | code switching and one copy of Ib for each branch; twice the rectifier bias at codes 8 to 15 |
| startup | hold of A, B and C_int, release timer, seed, node watchdog, restart latch that repeats the whole hold, servo reset for the first half of the hold, clamp of C_int to its start level (0.95 BIASOK less 0.16 IREF, and 0.04 BIASOK more at codes 8 to 15) until the arm or the arm timeout, about 2.7 holds after the release; BOFF, which falls about one hold after the release, ends the start share of the fast attack and enables the start boost |

## 5 Use

`signoff` is a required tool: it runs the testbenches over the corners and
judges every row, and only its last line SIGNOFF PASS is signed off. The kit
must be installed under $PDK_ROOT, with ngspice and xschem on the path.

Install the Python packages and run the oscillator at one corner on the
schematic (prints f0, phase error, amplitude, THD and output DC):

    python3 -m pip install -r requirements.txt && make sim CORNER=ss_cold

The run takes about four minutes on one core and prints each row with its
verdict. Its exit status is that of `signoff sim`, which is 1 while a row is
missed.

Run the measurement and layout-rule tests:

    make test

Other targets: `make netlist` (xschem to SPICE), `make layout` (the core in
Magic), `make drc`, `make lvs` (Magic and netgen), `make pex` (osc on the
extracted core), `make rules`, `make mc` (mismatch runs of rx, capratio and
rect), `make crossings` and `make signoff` (the whole sign-off of the core
and the top). `make sweep-tune` runs the model bench at every corner and
writes f0 against all 16 codes (doc/sweep_tune.csv and doc/sweep_tune.png,
both written by `python3 -m model table`). `make datasheet` writes
doc/datasheet.md and its figures (written by doc/datasheet.py) from the last
whole sign-off run in build/signoff, and runs `make signoff` first where
there is none. The klayout Python module and matplotlib come from pip
(requirements.txt), since the klayout package of the distribution does not
serve it to python3. OpenVAF (`openvaf`) must be on the path to compile the
Verilog-A model; no package archive serves it, so CI stops with a message
where it is missing.

The design has no logic: the range pins are static and every block is
analog, so there is no logic testbench, no Icarus run and no OpenROAD flow.

## 6 Planted faults

Each planted fault is a patch under tests/faults/ that the sign-off applies
to a copy of the project, rebuilds and runs against the row named below; the
first lines of each patch say that it is a deliberate test bug.

| Fault | Patch | Caught by |
|---|---|---|
| one C1 unit of the drawn array on the VSS track | cap_unit_open.patch | lvs (core configuration) |
| Z1N mirror of exccii_b drawn with the widths of its diodes, k2 from 2.26 to 1.0, schematic and layout alike | z1n_mirror_width.patch | z1n_gain (rx bench) |
| Z1N mirror as above, run against the model | z1n_mirror_width.patch | model_k2 (k_2 fitted by the model bench) |
| output copy MFO of one rectifier half at half width | rectifier_half_width.patch | rectifier_offset (rect bench, 30 samples) |
| sign of the quadrature error swapped in the measurement code | quadrature_sign.patch | the measurement tests (pytest) |

## 7 Layout of the project

| Path | Contents |
|---|---|
| cells/ | leaf schematics and their netlist rule |
| spice/ | core and top level |
| benches/ | ngspice testbenches |
| measure/ | measurement package (numpy, scipy) run after the benches |
| model/ | Verilog-A model, its fits from the block benches and the model bench |
| tests/ | pytest tests of the measurements, inputs under tests/cases |
| layout/ | Magic script of the core and the LU.b and wide-spacing rule script |
| signoff/ | sign-off configurations, locked limits and open items |
| crossings/ | configuration of the crossings, outside CI |
| doc/ | datasheet (datasheet.md and datasheet_*.png, written by datasheet.py through `make datasheet` from the whole sign-off run that the results table gives), the Verilog-A model (model.md), f0 against code (sweep_tune.csv and .png, written by `python3 -m model table` from the model bench of the same run), design review, design failures, records of the attempts at the start-up peak (attempts/), crossings, core_layout.png (written by plot_layout.py from build/layout/core.gds), osc_tt.png (written by plot_osc.py from the osc run at tt of an earlier whole sign-off, extracted core), startup_codes.png (written by plot_startup.py from the osc and tune runs of the same run as the datasheet) |
