* model_cells  DC transfer of both EX-CCCII cells
* ---------------------------------------------------------------------------
* model_cells.sp  X, Z and output currents against the Y voltage
* ---------------------------------------------------------------------------

.include bias_inputs.spice

* other bias outputs into their next stages' diodes
XLFF  iff iff 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1
XLBI  ibi ibi vdd vdd sg13_hv_pmos w=4u l=8u ng=1 m=1
XLBR  ibr ibr 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1
XLOK  biasok biasok vdd vdd sg13_hv_pmos w=4u l=8u ng=1 m=1

* every X, Z and output port held at a stiff VMID
VHOLD hold  0     {vmid}
VY    y     hold  0

XA    vdd 0 ibn1 ibp1 y ax1 ax2 az2n aioq exccii_a
VAX1  ax1   hold  0
VAX2  ax2   hold  0
VAZ   az2n  hold  0
VAQ   aioq  hold  0

XB    vdd 0 ibn2 ibp2 y bx1 bx2 bz1n bioi bzr exccii_b
VBX1  bx1   hold  0
VBX2  bx2   hold  0
VBZ   bz1n  hold  0
VBI   bioi  hold  0
VBR   bzr   hold  0

.control
dc VY -60m 60m 2m
set wr_singlescale
set wr_vecnames
let ax2 = i(vax2)
let az2n = i(vaz)
let aioq = i(vaq)
let bx1 = i(vbx1)
let bx2 = i(vbx2)
let bz1n = i(vbz)
let bioi = i(vbi)
let bzr = i(vbr)
wrdata cells.dat ax2 az2n aioq bx1 bx2 bz1n bioi bzr
.endc

.end
