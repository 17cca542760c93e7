kutsel rampgate power-up from rest with the array on VDDA

* Signoff adds the models, .temp, .param vdd and the cells. Put the same
* lines ahead of the instances to run the deck by hand.

* gate and array, with the wordlines and bitlines at VSS
Xgate vdd 0 pwr_en vdda rst ready erase rampgate
Xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdda 0 puf8x8
Vdd vdd 0 {vdd}
Ven pwr_en 0 pwl(0 0 1u 0 1.001u {vdd})

.control
set num_threads=1
let half = @vdd[dc] / 2
set half = "$&half"

* end the run at the release of RST
stop when v(rst) < $half
tran 2n 100u 0 20n

meas tran t_enable when v(pwr_en)=half rise=1
meas tran t_10 when v(vdda)='0.2*half' rise=1
meas tran t_50 when v(vdda)=half rise=1
meas tran t_90 when v(vdda)='1.8*half' rise=1
meas tran t_release when v(rst)=half fall=1
meas tran t_latch when v(xgate.lat)=half rise=1
meas tran vdda_min_v min v(vdda) from=t_enable to=t_release
meas tran vdda_latch find v(vdda) at=t_latch
let t_step = t_latch + 100n
meas tran vdda_step max v(vdda) from=t_latch to=t_step
meas tran gate_plateau_v find v(xgate.gate) at=t_50

let ramp_us = (t_90 - t_10) * 1e6
let release_after_us = (t_release - t_90) * 1e6
let dead_time_us = (t_10 - t_enable) * 1e6
let release_step_v = vdda_step - vdda_latch
print ramp_us release_after_us dead_time_us release_step_v
.endc
.end
