# thaquadexciter

thaquadexciter is a resistorless current-mode quadrature sine oscillator for
IHP SG13G2. It supplies the I/Q excitation and demodulation reference of a
loop-powered impedance and conductivity transmitter from its 3.3 V rail, at
200 kHz and 400 nA peak on two output currents, IO_Q leading IO_I by 90
degrees. Two class-AB translinear EX-CCCII cells integrate on grounded cap_cmim
capacitors (C1 = 13.2 pF, C2 = 6.6 pF), with their X resistance Rx = UT/(2 Ib)
as the only resistance in the loop. An amplitude loop (full-wave current
rectifier, PI integrator, loss pair across C1) holds the amplitude to a
reference current, and a start-up block holds the core until the bias is up
and restarts it if a node runs to a rail. The bias of both cells is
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
3.0 V, -40 C) and ff_hot (ff, 3.6 V, 85 C) at code 4. Every figure is from the
schematic (xschem netlists of the leaf cells with estimated wire loads), taken
from the whole sign-off run `signoff run signoff/thaquadexciter.toml`
(build/signoff/thaquadexciter/spec/table.md). Nothing is drawn or extracted yet.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| f0 | 150 to 260 kHz | 171.2 kHz (220.8 at ff_hot) | ss_cold | met |
| f0 ratio, code 15 over code 0 | at least 3.5 | 3.84 | ff_hot | met |
| quadrature error | within 2 deg | +0.83 deg | ff_hot | met |
| IO_I peak, 3.0 and 3.6 V | 320 to 480 nA | 439.1 nA | ff_hot, 3.0 V | met |
| IO_Q peak, 3.0 and 3.6 V | 320 to 480 nA | 440.8 nA | ss_cold, 3.6 V | met |
| THD of IO_I | at most 2% | 0.88% | ff_hot | met |
| settling after the ramp | at most 150 cycles | 93.8 cycles | ff_hot | met |
| supply current, tt | at most 12 uA | 7.61 uA | tt | met |
| amplitude-loop overshoot, 10% IREF step | at most 25% | 0.12% | tt | met |
| Rx spread, 30 samples | sigma/mean at most 0.04 | 0.0364 | tt | met |
| C1/C2 spread, 30 samples | sigma/mean at most 0.005 | 0.00017 | tt | met |
| rectifier offset, 30 samples | within 8% | -2.69% | tt | met |
| model f0 | within 3% | not measured | | open, no model yet |
| THD at tt (stretch) | at most 0.5% | 0.80% | tt | missed, printed only |
| f0 drift, -40 to 85 C (stretch) | at most 5% | 0.37% | tt | met |

Rows of the project's own, one for each finding of the design review, are
listed in doc/design_review.rst. One of them is open: the start-up peak
(1.75 times the settled amplitude at ss_cold against 1.5). signoff/pending lists every open row and every part not built yet,
and CI prints it. The whole run therefore ends SIGNOFF OPEN (every
failing item is on that list), which is not a sign-off.

## 3 Ports

The top cell `thaquadexciter` (spice/thaquadexciter.spice) has these ports.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V, 3.3 V typical |
| VSS | ground | substrate and capacitor ground |
| VMID | input | 1.65 V reference of the host, source impedance up to 1 kohm |
| IPTAT | input | 100 nA at 27 C, PTAT, into an NMOS diode |
| IREF | input | 100 nA amplitude reference, into an NMOS diode |
| CODE0 to CODE3 | input | static range pins, 0 or VDD, bias = (4 + code) x 25 nA |
| IO_I | output | in-phase current, 400 nA peak, into a load held at 1.65 V |
| IO_Q | output | quadrature current, leading IO_I by 90 degrees |

## 4 Blocks

Each leaf cell is an xschem schematic under cells/, with the reason for each
size beside the device. The core (spice/core.spice) and the top level are
hand-written SPICE.

| Cell | Function |
|---|---|
| exccii_a | translinear core, X2 with Z2N (k = 0.6), IO_Q through a replica of the I path |
| exccii_b | translinear core, X1 with Z1N (k2 = 2.2), X2 to IO_I (kI = 5) and the rectifier (kR = 1.94) |
| gm_loss | NMOS pair with PMOS mirror load, loss across C1 |
| rectifier | class-AB current-mode full-wave rectifier with a slow DC servo at its input |
| amp_integrator | PI loop: 1/100 integral path (unit devices in series) clamped until the amplitude passes 0.25 of the target, proportional path with ripple filter precharged during the hold, fast attack, PTAT feed-forward and offset, limit of 4 Ib on the trim and fast attack, watchdog on the filter node |
| bias_mirror | code switching and one copy of Ib for each branch |
| startup | hold of A, B and C_int, release timer, seed, watchdog restart, clamp of C_int to its start level until armed |

## 5 Use

`signoff` is a required tool: it runs the testbenches over the corners and
judges every row, and only its last line SIGNOFF PASS is signed off. The kit
must be installed under $PDK_ROOT, with ngspice and xschem on the path.

Install the Python packages and run the oscillator at one corner on the
schematic (prints f0, phase error, amplitude, THD and output DC):

    python3 -m pip install -r requirements.txt && make sim CORNER=ss_cold

Run the measurement and layout-rule tests:

    make test

Other targets: `make netlist` (xschem to SPICE), `make layout` (the core in
Magic), `make drc`, `make lvs` (Magic and netgen), `make pex` (osc on the
extracted core), `make rules`, `make mc` (mismatch runs of rx, capratio and
rect), `make crossings` and `make signoff` (the whole sign-off of the core
and the top). The model, sweep-tune and datasheet targets are not built yet
and fail with a message. The klayout Python module comes from pip
(requirements.txt), since the klayout package of the distribution does not
serve it to python3.

## 6 Layout of the project

| Path | Contents |
|---|---|
| cells/ | leaf schematics and their netlist rule |
| spice/ | core and top level |
| benches/ | ngspice testbenches |
| measure/ | measurement package (numpy, scipy) run after the benches |
| tests/ | pytest tests of the measurements, inputs under tests/cases |
| signoff/ | sign-off configuration, locked limits and open items |
| doc/ | design review table, design failures, osc_tt.png (written by plot_osc.py from the osc run at tt of the whole sign-off, schematic) |
