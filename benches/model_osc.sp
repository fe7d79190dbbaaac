* model_osc  the Verilog-A model oscillating from its seed
* ---------------------------------------------------------------------------
* model_osc.sp  model of the exciter into the host load
* ---------------------------------------------------------------------------

.include model_card.spice

VMID  vmid0 0     {vmid}
NX    a b cint io_i io_q vmid0 exciter
RLI   io_i  vmid0 1k
CLI   io_i  0     2p
RLQ   io_q  vmid0 1k
CLQ   io_q  0     2p

* seed on node A, as the start-up block leaves it
.ic v(a)=3.4m

.control
tran 20n 1.2m 0 20n uic
let iout_i = (v(io_i) - v(vmid0))/1k
let iout_q = (v(io_q) - v(vmid0))/1k
let v_cint = v(cint)
set wr_singlescale
set wr_vecnames
wrdata model.dat iout_i iout_q v_cint
.endc

.end
