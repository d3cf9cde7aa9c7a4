Vicsa amplifier clamp loop while sensing

.include $ROOT/build/vicsa_sa_cut.spice
.include $ROOT/spice/vicsa_column.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
vsupply vdd 0 {vdd}

* Meter the bias and the amplifier apart
vbias vdd vdd_bias 0
vamp vdd vdd_amp 0
xbias vbp vcg vct vdd_bias 0 vicsa_bias

* Controls of a calibration read: enabled, strobe low, code 0
vhigh high 0 {vdd}
rsen high sen 1k
rsae sae 0 1k
rcal high cal 1k
rt4 t4 0 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* Break the loop at the gate of XMCL. The source sits in series between the
* net that drives the gate, brought out on DRIVE, and the gate, a
* capacitance, so the injection keeps the loading and the operating point.
xamp dl dlb vbp vcg vct sen sae cal t4 t3 t2 t1 t0 out vdd_amp 0 drive gate vicsa_sa_cut
vinject gate drive dc 0 ac 1

* Load OUT as a kit buffer input would
xnext out 0 0 vdd vdd next sky130_fd_sc_hd__buf_1

* Column 0 selected with its word lines off, then the three idle legs of the
* group and 6 fF of data-line wire, as in the group
rpre high pre_n 1k
rsel high sel 1k
rseln sel_n 0 1k
rwe we 0 1k
rd d 0 1k
rwl wl_off 0 1k
xcol wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off pre_n we d sel sel_n dl dlb vdd 0 vicsa_column
rselidle sel_idle 0 1k
rselidlen high sel_idle_n 1k
xleg1 sel_idle sel_idle_n vdd vdd dl dlb vdd 0 vicsa_muxleg
xleg2 sel_idle sel_idle_n vdd vdd dl dlb vdd 0 vicsa_muxleg
xleg3 sel_idle sel_idle_n vdd vdd dl dlb vdd 0 vicsa_muxleg
cdl dl 0 6f
cdlb dlb 0 6f

* Cells hold 0, so the operating point finds no metastable cell
.nodeset v(xcol.xcell0.q)=0 v(xcol.xcell1.q)=0 v(xcol.xcell2.q)=0 v(xcol.xcell3.q)=0
.nodeset v(xcol.xcell4.q)=0 v(xcol.xcell5.q)=0 v(xcol.xcell6.q)=0 v(xcol.xcell7.q)=0
.nodeset v(xcol.xcell8.q)=0 v(xcol.xcell9.q)=0 v(xcol.xcell10.q)=0 v(xcol.xcell11.q)=0
.nodeset v(xcol.xcell12.q)=0 v(xcol.xcell13.q)=0 v(xcol.xcell14.q)=0 v(xcol.xcell15.q)=0

* Start the output latch in one state, so its supply current is not a crowbar's
.nodeset v(xamp.lq)=0 v(xamp.lqb)={vdd}

.control
op

* Headroom of each device in the branch, Vds - Vdsat, then the room left
* for the trim units over the X node and the enable switch's drop
let load_l = abs(@m.xamp.xmll.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xmll.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let load_r = abs(@m.xamp.xmlr.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xmlr.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let clamp_l = abs(@m.xamp.xmcl.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xmcl.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let clamp_r = abs(@m.xamp.xmcr.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xmcr.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let diode_l = abs(@m.xamp.xmnl.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xamp.xmnl.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let diode_r = abs(@m.xamp.xmnr.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xamp.xmnr.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let unit_drop = v(vdd) - v(xamp.xl)
let load_margin_mv = 1000 * min(load_l, load_r)
let clamp_margin_mv = 1000 * min(clamp_l, clamp_r)
let diode_margin_mv = 1000 * min(diode_l, diode_r)
let trim_headroom_mv = 1000 * unit_drop
let enable_drop_mv = 1000 * (v(dl) - v(xamp.csl))
echo "load_margin_mv = $&load_margin_mv"
echo "clamp_margin_mv = $&clamp_margin_mv"
echo "diode_margin_mv = $&diode_margin_mv"
echo "trim_headroom_mv = $&trim_headroom_mv"
echo "enable_drop_mv = $&enable_drop_mv"

* Levels and currents of the branches
let v_dl = v(dl)
let v_x = v(xamp.xl)
let v_vbp = v(vbp)
let v_vcg = v(vcg)
let i_branch_l_ua = 1e6 * abs(@m.xamp.xmcl.msky130_fd_pr__pfet_01v8_lvt[id])
let i_branch_r_ua = 1e6 * abs(@m.xamp.xmcr.msky130_fd_pr__pfet_01v8_lvt[id])
let i_unit_ua = 1e6 * abs(@m.xamp.xmu0.msky130_fd_pr__pfet_01v8_lvt[id])
let gm_diode_us = 1e6 * @m.xamp.xmnl.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_vbp_diode_us = 1e6 * @m.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "v_dl = $&v_dl"
echo "v_x = $&v_x"
echo "v_vbp = $&v_vbp"
echo "v_vcg = $&v_vcg"
echo "i_branch_l_ua = $&i_branch_l_ua"
echo "i_branch_r_ua = $&i_branch_r_ua"
echo "i_unit_ua = $&i_unit_ua"
echo "gm_diode_us = $&gm_diode_us"
echo "gm_vbp_diode_us = $&gm_vbp_diode_us"

* Supply currents while sensing: one amplifier, and the bias that serves four
let i_amp_ua = 1e6 * i(vamp)
let i_bias_ua = 1e6 * i(vbias)
echo "i_amp_ua = $&i_amp_ua"
echo "i_bias_ua = $&i_bias_ua"

* Return ratio over frequency
ac dec 20 1k 10G
let return_ratio = mag(v(drive) / v(gate))
meas ac peak_ratio max return_ratio
echo "loop_gain = $&peak_ratio"
rusage totalcputime
.endc
.end
