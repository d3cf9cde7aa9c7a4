Vicsa bias start-up into four amplifiers

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param tramp=10n
vsupply vdd 0 pwl(0 0 10n 0 {10n+tramp} {vdd})

* Meter the bias and the amplifiers apart
vbias vdd vdd_bias 0
vmeter vdd vdd_amp 0
xbias vbp vcg vct vdd_bias 0 vicsa_bias

* Enabled with the strobe low and code 0, so the loads conduct from the
* first ramp. The enable is a source, so that a second run can pulse it.
vsen sen_source 0 pwl(0 0 10n 0 {10n+tramp} {vdd})
rsen sen_source sen 1k
vsae sae_source 0 0
rsae sae_source sae 1k
rcal vdd cal 1k
rt4 t4 0 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* Four amplifiers on the shared bias, each data line with 60 fF of column
xamp0 dl0 dlb0 vbp vcg vct sen sae cal t4 t3 t2 t1 t0 out0 vdd_amp 0 vicsa_sa
xamp1 dl1 dlb1 vbp vcg vct sen sae cal t4 t3 t2 t1 t0 out1 vdd_amp 0 vicsa_sa
xamp2 dl2 dlb2 vbp vcg vct sen sae cal t4 t3 t2 t1 t0 out2 vdd_amp 0 vicsa_sa
xamp3 dl3 dlb3 vbp vcg vct sen sae cal t4 t3 t2 t1 t0 out3 vdd_amp 0 vicsa_sa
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
save i(vmeter) i(vbias)

* Fast ramp, ending at 20 ns
let ceiling = 0.1n * $step_scale
tran $&ceiling 1.02u 0 $&ceiling
meas tran i_fast avg i(vmeter) from=0.92u to=1.02u
meas tran i_bias avg i(vbias) from=0.92u to=1.02u
let error = abs(i(vmeter) / i_fast - 1)
meas tran t_fast when error=0.05 cross=last
let settle_fast_ns = max(1e9 * (t_fast - 20e-9), 0)
let i_amps_ua = 1e6 * i_fast
let i_bias_ua = 1e6 * i_bias
echo "settle_fast_ns = $&settle_fast_ns"
echo "i_amps_ua = $&i_amps_ua"
echo "i_bias_ua = $&i_bias_ua"
set settle_fast = "$&settle_fast_ns"

* Slow ramp, ending at 100.01 us
alterparam tramp=100u
reset
let ceiling = 5n * $step_scale
tran $&ceiling 101.01u 0 $&ceiling
meas tran i_slow avg i(vmeter) from=100.91u to=101.01u
let error = abs(i(vmeter) / i_slow - 1)
meas tran t_slow when error=0.05 cross=last
let settle_slow_ns = max(1e9 * (t_slow - 100.01e-6), 0)
echo "settle_slow_ns = $&settle_slow_ns"

let settle_ns = settle_slow_ns
if settle_ns < $settle_fast
  let settle_ns = $settle_fast
end
echo "settle_ns = $&settle_ns"
rusage totalcputime
.endc
.end
