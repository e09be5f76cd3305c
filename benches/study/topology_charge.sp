topology study, charge: a two-stage ladder driven from zero charge

* written by topology.sh into the run folder: models, temperature, the ladder as xdut,
* the load (if any), .save lines, the amplitude vdd, the period count nper and
* halves: the storage nodes, 0 for n1, 1 for the split halves ha and hb, 2 for n1 and n2,
* 3 for ha, hb, h2a and h2b
.include setup.spice
.include topology_cells.spice

.param period=80n
.csparam period={period}
.csparam vdd={vdd}
.csparam nper={nper}
.csparam halves={halves}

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
let t1 = tstop - 20*tper

* every node starts at 0 V
tran $&tmax $&tstop 0 $&tmax uic
rusage trantime

* the means of the last 20 periods start the steady run
meas tran m_out avg v(out) from=$&t1 to=$&tstop
if halves = 0
  meas tran m_n1 avg v(xdut.n1) from=$&t1 to=$&tstop
  echo "ic = .ic v(out)=$&m_out v(xdut.n1)=$&m_n1"
end
if halves = 1
  meas tran m_ha avg v(xdut.ha) from=$&t1 to=$&tstop
  meas tran m_hb avg v(xdut.hb) from=$&t1 to=$&tstop
  echo "ic = .ic v(out)=$&m_out v(xdut.ha)=$&m_ha v(xdut.hb)=$&m_hb"
end
if halves = 2
  meas tran m_n1 avg v(xdut.n1) from=$&t1 to=$&tstop
  meas tran m_n2 avg v(xdut.n2) from=$&t1 to=$&tstop
  echo "ic = .ic v(out)=$&m_out v(xdut.n1)=$&m_n1 v(xdut.n2)=$&m_n2"
end
if halves = 3
  meas tran m_ha avg v(xdut.ha) from=$&t1 to=$&tstop
  meas tran m_hb avg v(xdut.hb) from=$&t1 to=$&tstop
  meas tran m_h2a avg v(xdut.h2a) from=$&t1 to=$&tstop
  meas tran m_h2b avg v(xdut.h2b) from=$&t1 to=$&tstop
  echo "ic = .ic v(out)=$&m_out v(xdut.ha)=$&m_ha v(xdut.hb)=$&m_hb v(xdut.h2a)=$&m_h2a v(xdut.h2b)=$&m_h2b"
end
echo "vout_v = $&m_out"
write charge.raw
quit 0
.endc
.end
