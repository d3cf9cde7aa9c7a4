Vicsa slice read and write

.include $ROOT/spice/vicsa_slice.sp
.include $ROOT/spice/vicsa_column.sp
.include $ROOT/build/vicsa_bias.spice
.include $ROOT/build/vicsa_muxleg.spice

* Supplies
vcore vdd 0 {vdd}
vamp vdd_amp 0 {vdd}

* Controls of four cycles at 20 ns: write 1 into row 15, read it, write 0,
* read it. Each control comes from a source with 150 ps edges through 200 ohm.
* The read's strobe comes 4 ns after the word line, as in the core at ss and
* 1.3 V, and every window closes before precharge returns.
vpre pre_src 0 pulse(0 {vdd} 1n 150p 150p 8n 20n)
rpre pre_src pre_n 200
vsen sen_src 0 pulse(0 {vdd} 1.2n 150p 150p 7n 20n)
rsen sen_src sen 200
vsel sel_src 0 pwl(0 0 21.4n 0 21.55n {vdd} 28.2n {vdd} 28.35n 0 61.4n 0 61.55n {vdd} 68.2n {vdd} 68.35n 0)
rsel sel_src sel 200
vseln seln_src 0 pwl(0 {vdd} 21.4n {vdd} 21.55n 0 28.2n 0 28.35n {vdd} 61.4n {vdd} 61.55n 0 68.2n 0 68.35n {vdd})
rseln seln_src sel_n 200
vwl wl_src 0 pulse(0 {vdd} 1.8n 150p 150p 5.5n 20n)
rwl wl_src wl15 200
vwe we_src 0 pwl(0 0 1.8n 0 1.95n {vdd} 7.3n {vdd} 7.45n 0 41.8n 0 41.95n {vdd} 47.3n {vdd} 47.45n 0)
rwe we_src we 200
vd d_src 0 pwl(0 {vdd} 30n {vdd} 30.15n 0)
rd d_src d 200
vsae sae_src 0 pwl(0 0 25.8n 0 25.95n {vdd} 27.8n {vdd} 27.95n 0 65.8n 0 65.95n {vdd} 67.8n {vdd} 67.95n 0)
rsae sae_src sae 200

* Static inputs: code 0 with CAL high, other rows off
rcal vdd cal 1k
rt4 t4 0 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
rwloff wl_off 0 200

* Bias, slice, and the group's three idle mux legs on the data lines
xbias vbp vcg vct vdd_amp 0 vicsa_bias
xslice wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl15 pre_n we d sel sel_n dl dlb vdd 0 vbp vcg vct sen sae cal
+ t4 t3 t2 t1 t0 out vdd_amp vicsa_slice
xleg1 0 vdd vdd vdd dl dlb vdd 0 vicsa_muxleg
xleg2 0 vdd vdd vdd dl dlb vdd 0 vicsa_muxleg
xleg3 0 vdd vdd vdd dl dlb vdd 0 vicsa_muxleg
cdl dl 0 6f
cdlb dlb 0 6f

* Load OUT with a kit cell input
xnext out 0 0 vdd vdd next sky130_fd_sc_hd__buf_1

.control
save v(out) v(sae) v(wl15) v(vdd)
tran 10p 80n

* Read OUT 1 ns before the end of each read cycle
meas tran first find v(out) at=39n
meas tran second find v(out) at=79n
let half = 0.5 * v(vdd)[0]
let bits_wrong = 0
if first < half
  let bits_wrong = bits_wrong + 1
end
if second > half
  let bits_wrong = bits_wrong + 1
end

* Time the output's fall in the read of 0, which follows a read of 1
meas tran strobe when v(sae)=half rise=1 td=60n
meas tran settle when v(out)=half fall=1 td=60n
let t_decide_ns = 1e9 * (settle - strobe)

echo "bits_wrong = $&bits_wrong"
echo "t_decide_ns = $&t_decide_ns"
rusage totalcputime
.endc
.end
