chopped drive study: conventional three-stage ccdd ladder, ideal capacitors

.include ../models_tt.spice
.temp 27

.param period=80n
.param asine=0.5 asquare=0
.param ic1=0.678 ic2=1.364 icout=2.052

.subckt conv_stage inp inn vl vh
xmn1 a b vl vl sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=8
xmn2 b a vl vl sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=8
xmp1 a b vh vh sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=16
xmp2 b a vh vh sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=16
cpa inp a 10p
cpb inn b 10p
.ends

* drive, sine and square generators in series with one of them at zero
vsinp gp_sine 0 sin(0 {asine} {1/period})
vsqp gp gp_sine pulse(0 {asquare} 0 1n 1n {period/2-1n} {period})
vsinn gn_sine 0 sin(0 {-asine} {1/period})
vsqn gn gn_sine pulse({asquare} 0 0 1n 1n {period/2-1n} {period})
rsp gp pp 25
rsn gn pn 25
vmp pp inp 0
vmn pn inn 0

* ladder
xs1 inp inn 0 n1 conv_stage
xs2 inp inn n1 n2 conv_stage
xs3 inp inn n2 out conv_stage
cs1 n1 0 4p
cs2 n2 0 4p
cout out 0 80p
rload out 0 50k

* start near the settled state of each drive
.ic v(n1)={ic1} v(n2)={ic2} v(out)={icout}

.control
set num_threads=1
save v(out) v(inp) v(inn) i(vmp) i(vmn)

* cases in order sine500 square500 sine250
compose c_asine values 0.5 0 0.25
compose c_asquare values 0 0.5 0
compose c_peak values 0.5 0.25 0.25
compose c_ic1 values 0.678 0.198 0.0834
compose c_ic2 values 1.364 0.396 0.167
compose c_icout values 2.052 0.595 0.2506

let tper = 80e-9
let nper = 400
let tstop = nper*tper
let tmax = tper/400
let t0 = tstop - 40*tper
let t1 = tstop - 20*tper
let failed = 0
let k = 0

foreach tag sine500 square500 sine250
  let value = c_asine[k]
  alterparam asine = $&value
  let value = c_asquare[k]
  alterparam asquare = $&value
  let value = c_ic1[k]
  alterparam ic1 = $&value
  let value = c_ic2[k]
  alterparam ic2 = $&value
  let value = c_icout[k]
  alterparam icout = $&value
  reset

  tran $&tmax $&tstop 0 $&tmax

  meas tran mean_prev avg v(out) from=$&t0 to=$&t1
  meas tran mean_last avg v(out) from=$&t1 to=$&tstop
  meas tran out_max max v(out) from=$&t1 to=$&tstop
  meas tran out_min min v(out) from=$&t1 to=$&tstop
  meas tran pin_max max v(inp) from=$&t1 to=$&tstop
  meas tran pin_min min v(inp) from=$&t1 to=$&tstop
  let pload_inst = v(out)*v(out)/50e3
  let pin_inst = v(inp)*i(vmp) + v(inn)*i(vmn)
  meas tran p_load avg pload_inst from=$&t1 to=$&tstop
  meas tran p_in avg pin_inst from=$&t1 to=$&tstop

  let peak = c_peak[k]
  let vcr_spec = mean_last/0.5
  let vcr_peak = mean_last/peak
  let pce_pct = 100*p_load/p_in
  let ripple_mv = 1e3*(out_max - out_min)
  let pin_pp = pin_max - pin_min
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
    let failed = 1
  end

  echo "$tag vout_prev_v = $&mean_prev"
  echo "$tag vout_v = $&mean_last"
  echo "$tag vcr_0v5 = $&vcr_spec"
  echo "$tag vcr_peak = $&vcr_peak"
  echo "$tag pload_uw = $&pload_uw"
  echo "$tag pin_uw = $&pin_uw"
  echo "$tag pce_pct = $&pce_pct"
  echo "$tag ripple_mv = $&ripple_mv"
  echo "$tag pin_pp_v = $&pin_pp"
  echo "$tag drift_mv = $&drift_mv"
  echo "$tag allowed_mv = $&allowed_mv"
  echo "$tag settled = $&settled"
  rusage trantime
  let k = k + 1
end

* a case that has not settled voids the run
if failed > 0
  echo "error: a case did not settle"
  quit 1
end
quit 0
.endc
.end
