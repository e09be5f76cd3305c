cost of one steady run: an extracted ladder at 50 kOhm, 200 periods from near its settled state

* written by cost_steady.sh into the run folder: models, temperature, the amplitude vdd,
* the extracted netlist, the ladder as xdut, the starting values and the .save line
.include setup.spice

.param period=80n
.csparam period={period}
.csparam vdd={vdd}

* drive: two sines in antiphase, each behind 25 Ohm
vsinp gp 0 sin(0 {vdd} {1/period})
vsinn gn 0 sin(0 {-vdd} {1/period})
rsp gp pp 25
rsn gn pn 25
vmp pp inp 0
vmn pn inn 0

rl out 0 50k

.options klu

.control
set num_threads=1

let tper = period
let nper = 200
let tstop = nper*tper
let tmax = tper/200
let t0 = tstop - 40*tper
let t1 = tstop - 20*tper

tran $&tmax $&tstop 0 $&tmax
rusage trantime
write cost_steady.raw

meas tran mean_prev avg v(out) from=$&t0 to=$&t1
meas tran mean_last avg v(out) from=$&t1 to=$&tstop
meas tran out_max max v(out) from=$&t1 to=$&tstop
meas tran out_min min v(out) from=$&t1 to=$&tstop

let ripple_mv = 1e3*(out_max - out_min)
let drift_mv = 1e3*abs(mean_last - mean_prev)
let allowed_mv = 1
if 2*mean_last > allowed_mv
  let allowed_mv = 2*mean_last
end
let settled = 1
if drift_mv > allowed_mv
  let settled = 0
end

* the run only measures time, and an unsettled output is printed without failing it
echo "vout_v = $&mean_last"
echo "ripple_mv = $&ripple_mv"
echo "drift_mv = $&drift_mv"
echo "allowed_mv = $&allowed_mv"
echo "settled = $&settled"
quit 0
.endc
.end
