length study, reverse leakage: output held at 1.5 V after the drive stops

* corner and temperature of the run
.include setup.spice
.include conv3_ladder.spice

.param period=80n ndrive=50
.csparam period={period} ndrive={ndrive}

* drive, gated off at a zero crossing after ndrive whole periods
vgate gate 0 pwl(0 1 {ndrive*period} 1 {ndrive*period + 10p} 0)
bsinp gp 0 v = v(gate)*0.5*sin(2*pi*time/{period})
bsinn gn 0 v = -v(gate)*0.5*sin(2*pi*time/{period})
rsp gp inp 25
rsn gn inn 25

vhold out 0 1.5

* the ladder, or a known resistor in its place for the check
.include dut.spice

.control
set num_threads=1
save i(vhold) v(inp)

let tper = period
let tdrive = ndrive*tper
let twindow = 100e-6
let nwindow = 6
let tstop = tdrive + nwindow*twindow
let tmax = tper/80
tran $&tmax $&tstop 0 $&tmax
rusage trantime

* mean current drawn from the hold source in each window after the drive stops
let drawn = -i(vhold)
let k = 0
let mean_prev = 0
let mean_last = 0
while k < nwindow
  let ta = tdrive + k*twindow
  let tb = ta + twindow
  meas tran window_mean avg drawn from=$&ta to=$&tb
  let window_na = 1e9*window_mean
  let mean_prev = mean_last
  let mean_last = window_mean
  let k = k + 1
  echo "window_$&k drawn_na = $&window_na"
end

let drawn_na = 1e9*mean_last
let prev_na = 1e9*mean_prev
let reverse_na = abs(drawn_na)
let change_pct = 100*abs(mean_last - mean_prev)/abs(mean_last)
let settled = 1
if change_pct > 1
  let settled = 0
end

echo "drawn_na = $&drawn_na"
echo "prev_na = $&prev_na"
echo "reverse_na = $&reverse_na"
echo "change_pct = $&change_pct"
echo "settled = $&settled"

* an unsettled current voids the run
if settled = 0
  echo "void: the last two windows differ by more than 1 %"
  quit 1
end
quit 0
.endc
.end
