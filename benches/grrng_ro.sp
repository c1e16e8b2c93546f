* grrng_ro_x1 frequency, supply current, swing into 50 fF, stopped level, start-up and stop times

xdut EN Y VDD VSS grrng_ro_x1
vsupply VDD 0 {vdd}
vground VSS 0 0
cload Y 0 50f

* stopped, running from 2 ns, stopped again from t_stop
.param t_stop=26n
venable EN 0 pwl(0 0 2n 0 2.02n {vdd} {t_stop} {vdd} {t_stop+20p} 0)

.tran 2p 32n

.control
set num_threads=1
run

* ring disabled before the first start
meas tran idd_off avg i(vsupply) from=0.5n to=1.8n
let ro_idd_off_na = -idd_off * 1e9

* start-up, EN at half VDD to Y's first crossing of half VDD
let half = v(VDD)[0] / 2
meas tran t_start trig v(EN) val=$&half rise=1 targ v(Y) val=$&half cross=1
let ro_start_ns = t_start * 1e9

* ten periods after start-up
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

print ro_freq_ghz ro_idd_on_ua ro_idd_off_na ro_y_low_frac ro_y_high_frac ro_y_stopped_frac ro_start_ns

* stop time, worst of twelve phases
* The ring is run again with EN falling at twelve points spread over one period from Y's second
* rise after EN, so the worst phase is found at every corner's own frequency. A stop ends at the
* last time point with Y below 0.9 VDD, and a ring whose Y never drops after EN falls counts as
* zero. A ring that has not stopped by the end of a run gives nearly the whole 3 ns window, which
* fails the row. The worst starts at -1, so a loop that never ran leaves a negative figure.
meas tran t_enable when v(EN)=$&half rise=1
meas tran t_anchor when v(Y)=$&half rise=2 td=$&t_enable
let period = (t_last - t_first) / 10
let settled = 1.8 * half
let offsets = t_anchor + vector(12) * period / 12
set half_volts = "$&half"
set settled_volts = "$&settled"
set offset_list = ( $&offsets )
set worst = -1
foreach offset $offset_list
  alterparam t_stop = $offset
  reset
  let t_end = $offset + 3e-9
  tran 2p $&t_end
  meas tran en_fall when v(EN)=$half_volts fall=1
  let below = (v(Y) lt $settled_volts) * (time gt en_fall)
  let last_below = vecmax(below * time)
  let stop = (last_below - en_fall) * (last_below gt en_fall) * 1e9
  let previous = $worst
  let larger = previous + (stop - previous) * (stop gt previous)
  set worst = "$&larger"
end
echo ro_stop_ns = $worst
.endc
