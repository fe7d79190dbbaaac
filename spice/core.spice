* ---------------------------------------------------------------------------
* core.spice  two EX-CCCII cells and the capacitor arrays
* ---------------------------------------------------------------------------
* Hand-written. C1 and C2 are 20 and 10 units of one 0.80 pF cap_cmim, each a
* separate instance so that every unit draws its own mismatch.

* ---------------------------------------------------------------------------
* C1, 16.1 pF
* ---------------------------------------------------------------------------
.subckt c1_array PLUS MINUS
XU1  PLUS MINUS cap_cmim w=23.1u l=23.1u m=1
XU2  PLUS MINUS cap_cmim w=23.1u l=23.1u m=1
XU3  PLUS MINUS cap_cmim w=23.1u l=23.1u m=1
XU4  PLUS MINUS cap_cmim w=23.1u l=23.1u m=1
XU5  PLUS MINUS cap_cmim w=23.1u l=23.1u m=1
XU6  PLUS MINUS cap_cmim w=23.1u l=23.1u m=1
XU7  PLUS MINUS cap_cmim w=23.1u l=23.1u m=1
XU8  PLUS MINUS cap_cmim w=23.1u l=23.1u m=1
XU9  PLUS MINUS cap_cmim w=23.1u l=23.1u m=1
XU10 PLUS MINUS cap_cmim w=23.1u l=23.1u m=1
XU11 PLUS MINUS cap_cmim w=23.1u l=23.1u m=1
XU12 PLUS MINUS cap_cmim w=23.1u l=23.1u m=1
XU13 PLUS MINUS cap_cmim w=23.1u l=23.1u m=1
XU14 PLUS MINUS cap_cmim w=23.1u l=23.1u m=1
XU15 PLUS MINUS cap_cmim w=23.1u l=23.1u m=1
XU16 PLUS MINUS cap_cmim w=23.1u l=23.1u m=1
XU17 PLUS MINUS cap_cmim w=23.1u l=23.1u m=1
XU18 PLUS MINUS cap_cmim w=23.1u l=23.1u m=1
XU19 PLUS MINUS cap_cmim w=23.1u l=23.1u m=1
XU20 PLUS MINUS cap_cmim w=23.1u l=23.1u m=1
.ends c1_array

* ---------------------------------------------------------------------------
* C2, 8.0 pF
* ---------------------------------------------------------------------------
.subckt c2_array PLUS MINUS
XU1  PLUS MINUS cap_cmim w=23.1u l=23.1u m=1
XU2  PLUS MINUS cap_cmim w=23.1u l=23.1u m=1
XU3  PLUS MINUS cap_cmim w=23.1u l=23.1u m=1
XU4  PLUS MINUS cap_cmim w=23.1u l=23.1u m=1
XU5  PLUS MINUS cap_cmim w=23.1u l=23.1u m=1
XU6  PLUS MINUS cap_cmim w=23.1u l=23.1u m=1
XU7  PLUS MINUS cap_cmim w=23.1u l=23.1u m=1
XU8  PLUS MINUS cap_cmim w=23.1u l=23.1u m=1
XU9  PLUS MINUS cap_cmim w=23.1u l=23.1u m=1
XU10 PLUS MINUS cap_cmim w=23.1u l=23.1u m=1
.ends c2_array

.subckt core VDD VSS VMID IBN1 IBP1 IBN2 IBP2 A B IOQ IOI ZR

* ---------------------------------------------------------------------------
* Cells
* ---------------------------------------------------------------------------
* XC1: Y on B, X2 floating to A, Z2N (k = 0.6) back into B
XC1 VDD VSS IBN1 IBP1 B VMID A B IOQ exccii_a
* XC2: Y on B, both X ports on VMID, Z1N (k2) into A
XC2 VDD VSS IBN2 IBP2 B VMID VMID A IOI ZR exccii_b

* ---------------------------------------------------------------------------
* Capacitors
* ---------------------------------------------------------------------------
XC1A A VSS c1_array
XC2A B VSS c2_array

.ends core
