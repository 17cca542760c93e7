kutsel rampgate 70 ns low pulse on PWR_EN from the ready state

* The own ramp check adds the models, .temp, .param vdd and the cells.

* gate and array, with the wordlines and bitlines at VSS
Xgate vdd 0 pwr_en vdda rst ready erase rampgate
Xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdda 0 puf8x8
Vdd vdd 0 {vdd}
.param pulse_at=30u
Ven pwr_en 0 pwl(0 0 1u 0 1.001u {vdd} {pulse_at} {vdd} {pulse_at+1n} 0 {pulse_at+71n} 0 {pulse_at+72n} {vdd})

.control
set num_threads=1
let half = @vdd[dc] / 2
set half = "$&half"

* run to the first release, to RST asserted by the pulse, then to the second release
stop when v(rst) < $half
tran 2n 200u 0 20n
meas tran t_ready when v(rst)=half fall=1
delete all
stop when v(rst) > $half
resume
delete all
stop when v(rst) < $half
resume

meas tran t_fall when v(pwr_en)=half fall=1
meas tran t_erase when v(erase)=half rise=1
meas tran t_erase_end when v(erase)=half fall=2
meas tran t_enable when v(xgate.en)=half rise=2
meas tran t_10 when v(vdda)='0.2*half' rise=2
meas tran t_90 when v(vdda)='1.8*half' rise=2
meas tran t_release when v(rst)=half fall=2
meas tran vdda_min_v min v(vdda) from=t_fall to=t_release
let t_off = t_fall + 1u
meas tran vdda_off_v max v(vdda) from=t_off to=t_enable

let ready_before_pulse_us = (t_fall - t_ready) * 1e6
let erase_delay_ns = (t_erase - t_fall) * 1e9
let erase_high_us = (t_erase_end - t_erase) * 1e6
let enable_low_us = (t_enable - t_fall) * 1e6
let ramp_us = (t_90 - t_10) * 1e6
let release_after_us = (t_release - t_90) * 1e6
print ready_before_pulse_us erase_delay_ns erase_high_us enable_low_us ramp_us release_after_us
.endc
.end
