* ---------------------------------------------------------------------------
* thaquadexciter.spice  top level of the quadrature exciter
* ---------------------------------------------------------------------------
* Hand-written. Wire loads are estimates on the nets between blocks: 5 fF plus
* 0.1 fF per um of planned length. The core is drawn, so the loads inside it
* come from its extraction, and A and B keep only their runs to the loss pair
* and the start-up block.

.include core.spice

.subckt thaquadexciter VDD VSS VMID IPTAT IREF CODE0 CODE1 CODE2 CODE3 IO_I IO_Q

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------
XBIAS  VDD VSS IPTAT CODE0 CODE1 CODE2 CODE3 IBN1 IBP1 IBN2 IBP2 IFF IBI IBR BIASOK bias_mirror
XCORE  VDD VSS VMID IBN1 IBP1 IBN2 IBP2 A B IO_Q IO_I ZR core
XLOSS  VDD VSS VMID A A TAIL gm_loss
XRECT  VDD VSS IBR ZR IRECT SRST rectifier
XAMP   VDD VSS IBI IFF IRECT IREF TAIL CINT ARM HOLD TMR BOFF CODE3 amp_integrator
XSTART VDD VSS VMID A B CINT BIASOK ARM HOLD TMR IREF SRST CODE3 BOFF startup

* integrator capacitor, 2.2 pF
XCINT  CINT VSS cap_cmim w=38u l=38u m=1

* ---------------------------------------------------------------------------
* Wire loads (net, planned length)
* ---------------------------------------------------------------------------
XWA      A      VSS cparasitic C=15f   $ 100 um, loss pair and start-up
XWB      B      VSS cparasitic C=15f   $ 100 um, start-up
XWIBN1   IBN1   VSS cparasitic C=25f   $ 200 um
XWIBP1   IBP1   VSS cparasitic C=25f   $ 200 um
XWIBN2   IBN2   VSS cparasitic C=25f   $ 200 um
XWIBP2   IBP2   VSS cparasitic C=25f   $ 200 um
XWIFF    IFF    VSS cparasitic C=15f   $ 100 um
XWIBI    IBI    VSS cparasitic C=15f   $ 100 um
XWIBR    IBR    VSS cparasitic C=15f   $ 100 um
XWOK     BIASOK VSS cparasitic C=15f   $ 100 um
XWZR     ZR     VSS cparasitic C=15f   $ 100 um
XWIRECT  IRECT  VSS cparasitic C=15f   $ 100 um
XWTAIL   TAIL   VSS cparasitic C=10f   $ 50 um
XWCINT   CINT   VSS cparasitic C=10f   $ 50 um
XWARM    ARM    VSS cparasitic C=15f   $ 100 um
XWHOLD   HOLD   VSS cparasitic C=15f   $ 100 um
XWSRST   SRST   VSS cparasitic C=15f   $ 100 um, on to the rectifier
XWTMR    TMR    VSS cparasitic C=15f   $ 100 um
XWBOFF   BOFF   VSS cparasitic C=15f   $ 100 um
XWIOI    IO_I   VSS cparasitic C=25f   $ 200 um to the pin
XWIOQ    IO_Q   VSS cparasitic C=25f   $ 200 um to the pin

.ends thaquadexciter
