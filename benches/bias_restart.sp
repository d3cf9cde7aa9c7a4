Vicsa bias restart after a short power-down

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* On from the operating point, off for 2 us, back in 10 ns at 2040 ns
vsupply vdd 0 pwl(0 {vdd} 20n {vdd} 30n 0 2030n 0 2040n {vdd})

* Meter the bias and the amplifiers apart
vbias vdd vdd_bias 0
vmeter vdd vdd_amp 0
xbias vbp vcg vct vdd_bias 0 vicsa_bias

* Enabled with the strobe low and code 0, as in the start-up bench
rsen vdd sen 1k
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
save i(vmeter) v(vcg) v(xbias.vbn)

* Run with the start-up bench's ceiling for its fast ramp
let ceiling = 0.1n * $step_scale
tran $&ceiling 2540n 0 $&ceiling

* Settling of the loads' current and of VCG after the supply is back
meas tran i_end avg i(vmeter) from=2440n to=2540n
meas tran vcg_end avg v(vcg) from=2440n to=2540n
meas tran vbn_off find v(xbias.vbn) at=2030n
let error = abs(i(vmeter) / i_end - 1)
meas tran t_settle when error=0.05 cross=last
let vcg_away = abs(v(vcg) - vcg_end)
meas tran t_vcg when vcg_away=0.001 cross=last
let settle_ns = max(1e9 * (t_settle - 2040e-9), 0)
let vcg_settle_ns = max(1e9 * (t_vcg - 2040e-9), 0)
let vbn_held_v = vbn_off
echo "settle_ns = $&settle_ns"
echo "vcg_settle_ns = $&vcg_settle_ns"
echo "vbn_held_v = $&vbn_held_v"
rusage totalcputime
.endc
.end
