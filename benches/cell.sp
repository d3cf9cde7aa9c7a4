Vicsa bit-cell read current through the column mux

.include $ROOT/spice/vicsa_column.sp
vsupply vdd 0 {vdd}

* The amplifier holds the data lines at its clamp level, enabled with the
* strobe off and code 0, as in a calibration read. The meters between it and
* the column read the current that each line draws.
xbias vbp vcg vct vdd 0 vicsa_bias
xamp dl_amp dlb_amp vbp vcg vct vdd 0 vdd 0 0 0 0 0 out vdd 0 vicsa_sa
vmdl dl_amp dl 0
vmdlb dlb_amp dlb 0

* precharge off, then select, then row 0
vpre pre_src 0 pulse(0 {vdd} 1n 150p 150p 20n 40n)
rpre pre_src pre_n 200
vsel sel_src 0 pulse(0 {vdd} 1.5n 150p 150p 20n 40n)
rsel sel_src sel 200
vseln seln_src 0 pulse({vdd} 0 1.5n 150p 150p 20n 40n)
rseln seln_src sel_n 200
vwl wl_src 0 pulse(0 {vdd} 2n 150p 150p 20n 40n)
rwl wl_src wl0 200

* idle rows and write driver
rwloff wl_off 0 200
rwe we 0 200
rd d 0 200

xcol wl0 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off pre_n we d sel sel_n dl dlb vdd 0 vicsa_column

* A second mux leg, selected, with its data line held at the read's clamp
* level and twice the cell current drawn from its bitline
vtestsel test_sel 0 {vdd}
vtestdl test_dl 0 0
itest test_bl 0 0
xlegtest test_sel 0 test_bl test_blb test_dl test_dl vdd 0 vicsa_muxleg
rtestblb test_blb test_dl 1meg

* Row 0 holds a 1, so it draws from BLB. Every other row holds a 0 and leaks
* from BL, against the signal.
.ic v(xcol.xcell0.q)={vdd} v(xcol.xcell0.qb)=0
.ic v(xcol.xcell1.q)=0 v(xcol.xcell1.qb)={vdd}
.ic v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd}
.ic v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)={vdd}
.ic v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd}
.ic v(xcol.xcell5.q)=0 v(xcol.xcell5.qb)={vdd}
.ic v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd}
.ic v(xcol.xcell7.q)=0 v(xcol.xcell7.qb)={vdd}
.ic v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd}
.ic v(xcol.xcell9.q)=0 v(xcol.xcell9.qb)={vdd}
.ic v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd}
.ic v(xcol.xcell11.q)=0 v(xcol.xcell11.qb)={vdd}
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd}
.ic v(xcol.xcell13.q)=0 v(xcol.xcell13.qb)={vdd}
.ic v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd}
.ic v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdd}
.ic v(xamp.lq)=0 v(xamp.lqb)={vdd}

.control
save i(vmdl) i(vmdlb) v(dlb) v(xcol.blb) v(xcol.xcell0.q) v(test_dl) v(test_bl) @m.xamp.xmcr.msky130_fd_pr__pfet_01v8_lvt[id]

* Run with a 10 ps step ceiling times step_scale
let ceiling = 10p * $step_scale
tran $&ceiling 6n 0 $&ceiling

* The idle branch before the column is selected, then the settled read 3 ns
* after the word line; the cell draws from DLB, so MCR carries the read side
meas tran iidle find @m.xamp.xmcr.msky130_fd_pr__pfet_01v8_lvt[id] at=0.9n
meas tran iside avg @m.xamp.xmcr.msky130_fd_pr__pfet_01v8_lvt[id] from=5n to=6n
meas tran idl avg i(vmdl) from=5n to=6n
meas tran idlb avg i(vmdlb) from=5n to=6n
meas tran vdlb avg v(dlb) from=5n to=6n
meas tran vblb avg v(xcol.blb) from=5n to=6n
meas tran qend find v(xcol.xcell0.q) at=6n
let iread = 1e6 * (idlb - idl)
let clamp = 1000 * vdlb
let i_idle = 1e6 * abs(iidle)
let i_read_side = 1e6 * abs(iside)
let idle_ratio = i_idle / iread
let read_fraction = i_read_side / i_idle
echo "iread_ua = $&iread"
echo "clamp_mv = $&clamp"
echo "i_idle_ua = $&i_idle"
echo "i_read_side_ua = $&i_read_side"
echo "idle_ratio = $&idle_ratio"
echo "read_fraction = $&read_fraction"

* The mux leg's drop at twice this cell current, at the clamp level
let itwice = 2e-6 * iread
alter vtestdl dc = $&vdlb
alter itest dc = $&itwice
op
let mux_drop = 1000 * (v(test_dl) - v(test_bl))
echo "mux_drop_mv = $&mux_drop"
rusage totalcputime
.endc
