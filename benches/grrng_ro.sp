* grrng_ro_x1 frequency, supply current, output swing into 50 fF and stopped level

xdut EN Y VDD VSS grrng_ro_x1
vsupply VDD 0 {vdd}
vground VSS 0 0
cload Y 0 50f

* stopped, running from 2 ns, stopped again from 26 ns
venable EN 0 pwl(0 0 2n 0 2.02n {vdd} 26n {vdd} 26.02n 0)

.tran 2p 32n

.control
set num_threads=1
run

* ring disabled before the first start
meas tran idd_off avg i(vsupply) from=0.5n to=1.8n
let ro_idd_off_na = -idd_off * 1e9

* ten periods after start-up
let half = v(VDD)[0] / 2
meas tran t_first when v(Y)=$&half rise=5
meas tran t_last when v(Y)=$&half rise=15
meas tran y_min min v(Y) from=$&t_first to=$&t_last
meas tran y_max max v(Y) from=$&t_first to=$&t_last
meas tran idd_on avg i(vsupply) from=$&t_first to=$&t_last
let ro_freq_ghz = 10 / (t_last - t_first) * 1e-9
let ro_idd_on_ua = -idd_on * 1e6
let ro_y_low_frac = y_min / (2 * half)
let ro_y_high_frac = y_max / (2 * half)

* Y's level with EN low, before the first start and after the ring stops
meas tran y_before min v(Y) from=0.5n to=1.8n
meas tran y_after min v(Y) from=29n to=32n
let ro_y_stopped_frac = min(y_before, y_after) / (2 * half)

print ro_freq_ghz ro_idd_on_ua ro_idd_off_na ro_y_low_frac ro_y_high_frac ro_y_stopped_frac
.endc
