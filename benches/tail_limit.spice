* ---------------------------------------------------------------------------
* tail_limit.spice  loop blocks held at their largest tail
* ---------------------------------------------------------------------------
* A copy of the bias mirror, the integrator and the loss pair beside the
* oscillator, with a transistor pulling the rectifier's input diode as hard
* as it can and C_int at VDD, so that every sink of the tail is at its
* largest. The copy shares the supply and the range pins of the deck.

BPTATL vdd    iptatl i=100n*(temper+273.15)/300.15
RPTATL vdd    iptatl 1g
XBIASL vdd 0 iptatl code0 code1 code2 code3 ibnl1 ibpl1 ibnl2 ibpl2 iffl ibil ibrl biasokl bias_mirror

* bias outputs into their next stages' diodes
XLN1L ibnl1 ibnl1 0 0 sg13_hv_nmos w=8u l=8u ng=1 m=1
XLP1L ibpl1 ibpl1 vdd vdd sg13_hv_pmos w=16u l=4u ng=1 m=1
XLN2L ibnl2 ibnl2 0 0 sg13_hv_nmos w=8u l=8u ng=1 m=1
XLP2L ibpl2 ibpl2 vdd vdd sg13_hv_pmos w=16u l=4u ng=1 m=1
XLBRL ibrl ibrl 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1
XLOKL biasokl biasokl vdd vdd sg13_hv_pmos w=4u l=8u ng=1 m=1

XSRCL irectl vdd 0 0 sg13_hv_nmos w=1u l=1u ng=1 m=1
* BOFF high: the start share of the fast attack on and the start boost off,
* which gives the largest tail
XAMPL vdd 0 ibil iffl irectl irefl taill vdd arml 0 wdogl vdd code3 amp_integrator
IREFL vdd    irefl {iref}
RREFL vdd    irefl 1g
RARML arml   0     1g
RWDL  vdd    wdogl 1g
VTLL  taill  ptaill 0
XLL   vdd 0 arl al al ptaill gm_loss
VARL  arl    0     {vmid}
VAL   al     0     {vmid}
