kutsel rampgate 70 ns low pulse on PWR_EN from the ready state

* The own ramp check adds the models, .temp, .param vdd and the gate's netlist.

* The gate, with VDDA loaded by the array's supply capacitance: 0.54 pF is the charge that the extracted
* puf8x8 (wordlines and bitlines at VSS) draws over a 1 us ramp to 1.8 V at tt, less its leakage.
Xgate vdd 0 pwr_en vdda rst ready erase rampgate
Cload vdda 0 0.54p
Vdd vdd 0 {vdd}
.param pulse_at=30u
Ven pwr_en 0 pwl(0 0 1u 0 1.001u {vdd} {pulse_at} {vdd} {pulse_at+1n} 0 {pulse_at+71n} 0 {pulse_at+72n} {vdd})

* Breakpoints 0.8 ns apart hold the solver's step under 0.5 ns for 1.8 us from 0.3 us before the enable rises
* again in the first run. They start at 1 s here, and the first run below moves them.
Vfine fine 0 pulse(0 1 1 0.8n 0.8n 0.8n 3.2n 563)
Rfine fine 0 1k

.control
set num_threads=1
let half = @vdd[dc] / 2
let tenth = @vdd[dc] / 10
set half = "$&half"

* first run: to the first release, to RST asserted by the pulse, then to the enable rising again
stop when v(rst) < $half
tran 2n 200u 0 20n
delete all
stop when v(rst) > $half
resume
delete all
stop when v(xgate.en) > $half
resume
delete all
let fine_at = time[length(time) - 1] - 0.3u
set fine_at = "$&fine_at"
alter @vfine[pulse] = [ 0 1 $fine_at 0.8n 0.8n 0.8n 3.2n 563 ]
destroy all

* second run, with the fine steps: to the first release, to RST asserted, to the second release, then 10 us on
stop when v(rst) < $half
tran 2n 200u 0 20n
meas tran t_ready when v(rst)=half fall=1
delete all
stop when v(rst) > $half
resume
delete all
stop when v(rst) < $half
resume
delete all
let t_end = time[length(time) - 1] + 10u
set t_end = "$&t_end"
stop when time > $t_end
resume

meas tran t_fall when v(pwr_en)=half fall=1
meas tran t_erase when v(erase)=half rise=1
meas tran t_erase_end when v(erase)=half fall=2
meas tran t_out when v(xgate.done)=tenth rise=1
meas tran t_enable when v(xgate.en)=half rise=2
meas tran t_10 when v(vdda)='0.2*half' rise=2
meas tran t_90 when v(vdda)='1.8*half' rise=2
meas tran t_release when v(rst)=half fall=2
meas tran vdda_min_v min v(vdda) from=t_fall to=t_release
let t_off = t_fall + 1u
meas tran vdda_off_v max v(vdda) from=t_off to=t_enable

* edges through VDD/2 after the pulse, and the largest step from the timer running out to the enable
let n = length(time)
let after = time[1, n - 1] gt t_fall
let en_high = v(xgate.en) gt half
let erase_high = v(erase) gt half
let rst_high = v(rst) gt half
let enable_rises = mean(((en_high[1, n - 1] - en_high[0, n - 2]) gt 0) * after) * (n - 1)
let erase_falls = mean(((erase_high[0, n - 2] - erase_high[1, n - 1]) gt 0) * after) * (n - 1)
let resets = mean(((rst_high[1, n - 1] - rst_high[0, n - 2]) gt 0) * after) * (n - 1)
let releases = mean(((rst_high[0, n - 2] - rst_high[1, n - 1]) gt 0) * after) * (n - 1)
let within = (time[1, n - 1] gt t_out) * (time[0, n - 2] lt t_enable)
let largest_step_ns = vecmax((time[1, n - 1] - time[0, n - 2]) * within) * 1e9

let ready_before_pulse_us = (t_fall - t_ready) * 1e6
let erase_delay_ns = (t_erase - t_fall) * 1e9
let erase_high_us = (t_erase_end - t_erase) * 1e6
let enable_low_us = (t_enable - t_fall) * 1e6
let run_out_us = (t_out - t_fall) * 1e6
let ramp_us = (t_90 - t_10) * 1e6
let release_after_us = (t_release - t_90) * 1e6
print ready_before_pulse_us erase_delay_ns erase_high_us enable_low_us run_out_us ramp_us release_after_us
print enable_rises erase_falls resets releases largest_step_ns
.endc
.end
