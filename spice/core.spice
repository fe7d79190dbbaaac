* ---------------------------------------------------------------------------
* core.spice  two EX-CCCII cells and the capacitor arrays
* ---------------------------------------------------------------------------
* Hand-written. C1 and C2 are 20 and 10 units of one 0.66 pF cap_cmim, each a
* separate instance so that every unit draws its own mismatch.

.subckt core VDD VSS VMID IBN1 IBP1 IBN2 IBP2 A B IOQ IOI ZR

* ---------------------------------------------------------------------------
* Cells
* ---------------------------------------------------------------------------
* XC1: Y on B, X2 floating to A, Z2N (k = 0.6) back into B
XC1 VDD VSS IBN1 IBP1 B VMID A B IOQ exccii_a
* XC2: Y on B, both X ports on VMID, Z1N (k2) into A
XC2 VDD VSS IBN2 IBP2 B VMID VMID A IOI ZR exccii_b

* ---------------------------------------------------------------------------
* C1, 13.2 pF on node A
* ---------------------------------------------------------------------------
XC1U1  A VSS cap_cmim w=20.9u l=20.9u m=1
XC1U2  A VSS cap_cmim w=20.9u l=20.9u m=1
XC1U3  A VSS cap_cmim w=20.9u l=20.9u m=1
XC1U4  A VSS cap_cmim w=20.9u l=20.9u m=1
XC1U5  A VSS cap_cmim w=20.9u l=20.9u m=1
XC1U6  A VSS cap_cmim w=20.9u l=20.9u m=1
XC1U7  A VSS cap_cmim w=20.9u l=20.9u m=1
XC1U8  A VSS cap_cmim w=20.9u l=20.9u m=1
XC1U9  A VSS cap_cmim w=20.9u l=20.9u m=1
XC1U10 A VSS cap_cmim w=20.9u l=20.9u m=1
XC1U11 A VSS cap_cmim w=20.9u l=20.9u m=1
XC1U12 A VSS cap_cmim w=20.9u l=20.9u m=1
XC1U13 A VSS cap_cmim w=20.9u l=20.9u m=1
XC1U14 A VSS cap_cmim w=20.9u l=20.9u m=1
XC1U15 A VSS cap_cmim w=20.9u l=20.9u m=1
XC1U16 A VSS cap_cmim w=20.9u l=20.9u m=1
XC1U17 A VSS cap_cmim w=20.9u l=20.9u m=1
XC1U18 A VSS cap_cmim w=20.9u l=20.9u m=1
XC1U19 A VSS cap_cmim w=20.9u l=20.9u m=1
XC1U20 A VSS cap_cmim w=20.9u l=20.9u m=1

* ---------------------------------------------------------------------------
* C2, 6.6 pF on node B
* ---------------------------------------------------------------------------
XC2U1  B VSS cap_cmim w=20.9u l=20.9u m=1
XC2U2  B VSS cap_cmim w=20.9u l=20.9u m=1
XC2U3  B VSS cap_cmim w=20.9u l=20.9u m=1
XC2U4  B VSS cap_cmim w=20.9u l=20.9u m=1
XC2U5  B VSS cap_cmim w=20.9u l=20.9u m=1
XC2U6  B VSS cap_cmim w=20.9u l=20.9u m=1
XC2U7  B VSS cap_cmim w=20.9u l=20.9u m=1
XC2U8  B VSS cap_cmim w=20.9u l=20.9u m=1
XC2U9  B VSS cap_cmim w=20.9u l=20.9u m=1
XC2U10 B VSS cap_cmim w=20.9u l=20.9u m=1

.ends core
