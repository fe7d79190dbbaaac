* model_tran_fast  whole oscillator on transistors at code 15
* ---------------------------------------------------------------------------
* model_tran_fast.sp  f0 of the transistors beside the model, code 15
* ---------------------------------------------------------------------------

.include harness.spice

* gear at reltol 1e-4, as in the osc and tune decks
.options method=gear reltol=1e-4

.control
save v(io_i) v(vmid0)
tran 25n 0.8m 0 25n uic
let iout_i = (v(io_i) - v(vmid0))/1k
set wr_singlescale
set wr_vecnames
wrdata tran.dat iout_i
.endc

.end
