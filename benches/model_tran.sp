* model_tran  whole oscillator on transistors at one code
* ---------------------------------------------------------------------------
* model_tran.sp  f0 of the transistors beside the model, codes 0 and 4
* ---------------------------------------------------------------------------

.include harness.spice

* gear at reltol 1e-4, as in the osc and tune decks
.options method=gear reltol=1e-4

.control
save v(io_i) v(vmid0)
tran 50n 1.2m 0 50n uic
let iout_i = (v(io_i) - v(vmid0))/1k
set wr_singlescale
set wr_vecnames
wrdata tran.dat iout_i
.endc

.end
