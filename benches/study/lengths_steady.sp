length study, steady: conventional three-stage ladder at 50 kOhm

* corner, temperature, length and starting values of the run
.include setup.spice
.include conv3_ladder.spice

.param period=80n
.csparam period={period}

* drive
vsinp gp 0 sin(0 0.5 {1/period})
vsinn gn 0 sin(0 -0.5 {1/period})
rsp gp pp 25
rsn gn pn 25
vmp pp inp 0
vmn pn inn 0

xladder inp inn out conv3 length={length}
rload out 0 50k

.ic v(xladder.n1)={ic1} v(xladder.n2)={ic2} v(out)={icout}

.control
set num_threads=1
save v(out) v(inp) v(inn) i(vmp) i(vmn) v(xladder.n1) v(xladder.n2)

let tper = period
let nper = 400
let tstop = nper*tper
let tmax = tper/400
let t0 = tstop - 40*tper
let t1 = tstop - 20*tper

tran $&tmax $&tstop 0 $&tmax
rusage trantime

meas tran mean_prev avg v(out) from=$&t0 to=$&t1
meas tran mean_last avg v(out) from=$&t1 to=$&tstop
meas tran out_max max v(out) from=$&t1 to=$&tstop
meas tran out_min min v(out) from=$&t1 to=$&tstop
meas tran n1_mean avg v(xladder.n1) from=$&t1 to=$&tstop
meas tran n2_mean avg v(xladder.n2) from=$&t1 to=$&tstop
let pload_inst = v(out)*v(out)/50e3
let pin_inst = v(inp)*i(vmp) + v(inn)*i(vmn)
meas tran p_load avg pload_inst from=$&t1 to=$&tstop
meas tran p_in avg pin_inst from=$&t1 to=$&tstop

let vcr = mean_last/0.5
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

echo "n1_v = $&n1_mean"
echo "n2_v = $&n2_mean"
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

* an unsettled point voids the run
if settled = 0
  echo "void: the last two windows differ by more than allowed_mv"
  quit 1
end
quit 0
.endc
.end
