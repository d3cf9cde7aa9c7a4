Vicsa bias start-up into four amplifiers

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 tramp=10n
vsupply vdd 0 pwl(0 0 10n 0 {10n+tramp} {vdd})

xbias vbp vdd 0 vicsa_bias

* Meter the amplifiers' supply, which carries their load current
vmeter vdd vdd_amp 0

* Controls of a calibration read, so the loads conduct from the first ramp
rsen vdd sen 1k
rsae sae 0 1k
rcal vdd cal 1k
rt4 t4 0 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* Four amplifiers on the shared VBP, each data line with 60 fF of column
xamp0 dl0 dlb0 vbp sen sae cal t4 t3 t2 t1 t0 out0 vdd_amp 0 vicsa_sa
xamp1 dl1 dlb1 vbp sen sae cal t4 t3 t2 t1 t0 out1 vdd_amp 0 vicsa_sa
xamp2 dl2 dlb2 vbp sen sae cal t4 t3 t2 t1 t0 out2 vdd_amp 0 vicsa_sa
xamp3 dl3 dlb3 vbp sen sae cal t4 t3 t2 t1 t0 out3 vdd_amp 0 vicsa_sa
cdl0 dl0 0 60f
cdlb0 dlb0 0 60f
cdl1 dl1 0 60f
cdlb1 dlb1 0 60f
cdl2 dl2 0 60f
cdlb2 dlb2 0 60f
cdl3 dl3 0 60f
cdlb3 dlb3 0 60f
xnext0 out0 0 0 vdd vdd next0 sky130_fd_sc_hd__buf_1
xnext1 out1 0 0 vdd vdd next1 sky130_fd_sc_hd__buf_1
xnext2 out2 0 0 vdd vdd next2 sky130_fd_sc_hd__buf_1
xnext3 out3 0 0 vdd vdd next3 sky130_fd_sc_hd__buf_1

.control
save i(vmeter)

* Fast ramp, ending at 20 ns
tran 0.1n 1.02u
meas tran i_fast avg i(vmeter) from=0.92u to=1.02u
let error = abs(i(vmeter) / i_fast - 1)
meas tran t_fast when error=0.05 cross=last
let settle_fast_ns = max(1e9 * (t_fast - 20e-9), 0)
let i_fast_ua = 1e6 * i_fast
echo "settle_fast_ns = $&settle_fast_ns"
echo "i_fast_ua = $&i_fast_ua"
set settle_fast = "$&settle_fast_ns"

* Slow ramp, ending at 100.01 us
alterparam tramp=100u
reset
tran 5n 101.01u
meas tran i_slow avg i(vmeter) from=100.91u to=101.01u
let error = abs(i(vmeter) / i_slow - 1)
meas tran t_slow when error=0.05 cross=last
let settle_slow_ns = max(1e9 * (t_slow - 100.01e-6), 0)
let i_slow_ua = 1e6 * i_slow
echo "settle_slow_ns = $&settle_slow_ns"
echo "i_slow_ua = $&i_slow_ua"

let settle_ns = settle_slow_ns
if settle_ns < $settle_fast
  let settle_ns = $settle_fast
end
echo "settle_ns = $&settle_ns"
.endc
.end
