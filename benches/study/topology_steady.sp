topology study, steady: a two-stage ladder at 50 kOhm, or with no load

* written by topology.sh into the run folder: models, temperature, the ladder as xdut,
* the load (rload of 0 for none), .save lines, the amplitude vdd, the period count nper
* and the starting values (.ic), which are the means at the end of the charge run
.include setup.spice
.include topology_cells.spice

.param period=80n
.csparam period={period}
.csparam vdd={vdd}
.csparam nper={nper}
.csparam rload={rload}

* drive: two sines in antiphase, each behind 25 Ohm
vsinp gp 0 sin(0 {vdd} {1/period})
vsinn gn 0 sin(0 {-vdd} {1/period})
rsp gp pp 25
rsn gn pn 25
vmp pp inp 0
vmn pn inn 0

.control
set num_threads=1

let tper = period
let tstop = nper*tper
let tmax = tper/200
let t0 = tstop - 40*tper
let t1 = tstop - 20*tper

tran $&tmax $&tstop 0 $&tmax
rusage trantime

meas tran mean_prev avg v(out) from=$&t0 to=$&t1
meas tran mean_last avg v(out) from=$&t1 to=$&tstop
meas tran out_max max v(out) from=$&t1 to=$&tstop
meas tran out_min min v(out) from=$&t1 to=$&tstop
let pin_inst = v(inp)*i(vmp) + v(inn)*i(vmn)
meas tran p_in avg pin_inst from=$&t1 to=$&tstop
* rload of 0 stands for no load
let p_load = 0
if rload > 0
  let pload_inst = v(out)*v(out)/rload
  meas tran p_load avg pload_inst from=$&t1 to=$&tstop
end

let vcr = mean_last/vdd
let pce_pct = 100*p_load/p_in
let ripple_mv = 1e3*(out_max - out_min)
let pload_uw = 1e6*p_load
let pin_uw = 1e6*p_in
let drift_mv = 1e3*abs(mean_last - mean_prev)
let allowed_mv = 1
if 2*mean_last > allowed_mv
  let allowed_mv = 2*mean_last
end
let settled = 1
if drift_mv > allowed_mv
  let settled = 0
end

echo "vout_prev_v = $&mean_prev"
echo "vout_v = $&mean_last"
echo "vcr = $&vcr"
echo "pin_uw = $&pin_uw"
echo "pload_uw = $&pload_uw"
echo "pce_pct = $&pce_pct"
echo "ripple_mv = $&ripple_mv"
echo "drift_mv = $&drift_mv"
echo "allowed_mv = $&allowed_mv"
echo "settled = $&settled"
write steady.raw

* an unsettled point voids the run
if settled = 0
  echo "void: the last two windows differ by more than allowed_mv"
  quit 1
end
quit 0
.endc
.end
