Vicsa write margin, shortest word-line pulse that flips a cell

.include $ROOT/spice/vicsa_column.sp
.param width=4
vsupply vdd 0 {vdd}

* write 1, then 0, into row 0
* The sources' plateaus are shortened by one 150 ps edge, so width (ns) is the
* word-line pulse between its 50% points.
vpre pre_src 0 pulse(0 {vdd} 2n 150p 150p {(width+0.85)*1n} 20n)
rpre pre_src pre_n 200
vwl wl_src 0 pulse(0 {vdd} 2.5n 150p 150p {(width-0.15)*1n} 20n)
rwl wl_src wl0 200
vwe we_src 0 pulse(0 {vdd} 2.5n 150p 150p {(width-0.15)*1n} 20n)
rwe we_src we 200
vd d_src 0 pulse({vdd} 0 12n 150p 150p 20n 40n)
rd d_src d 200

* idle rows, column not selected for reading
rwloff wl_off 0 200
rsel sel 0 200
rseln sel_n vdd 200

* the idle amplifier holds the data lines near the supply
rdl dl vdd 1k
rdlb dlb vdd 1k

xcol wl0 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off pre_n we d sel sel_n dl dlb vdd 0 vicsa_column

* row 0 starts at 0, the other rows hold 1 and 0 in turn
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd}
.ic v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0
.ic v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd}
.ic v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qb)=0
.ic v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd}
.ic v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0
.ic v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd}
.ic v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0
.ic v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd}
.ic v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qb)=0
.ic v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd}
.ic v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd}
.ic v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0
.ic v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd}
.ic v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0

.control
save v(vdd) v(pre_n) v(xcol.blb) v(xcol.xcell0.q)
let ceiling = 10e-12 * $step_scale

* check the longest pulse and time the precharge after it
tran $&ceiling 42n 0 $&ceiling
meas tran supply find v(vdd) at=1n
let half = supply / 2
let restored = 0.98 * supply
meas tran restore trig v(pre_n) val=$&half fall=1 targ v(xcol.blb) val=$&restored rise=1
let restore_ns = 1e9 * restore
echo "restore_ns = $&restore_ns"
meas tran qone find v(xcol.xcell0.q) at=21n
meas tran qzero find v(xcol.xcell0.q) at=41n
if (qone < half) | (qzero > half)
  echo "write fails with the longest pulse"
  quit 1
end

* halve the span between a failing and a passing width
set low = 0.2
set high = 4
repeat 9
  let middle = ($low + $high) / 2
  set width = "$&middle"
  alterparam width = $width
  reset
  tran $&ceiling 42n 0 $&ceiling
  meas tran supply find v(vdd) at=1n
  meas tran qone find v(xcol.xcell0.q) at=21n
  meas tran qzero find v(xcol.xcell0.q) at=41n
  if (qone > supply / 2) & (qzero < supply / 2)
    set high = $width
  else
    set low = $width
  end
end
echo "wl_min_ns = $high"
rusage totalcputime
.endc
