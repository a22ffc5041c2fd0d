bias block bench: currents, ladders, start-up and tracking
* ==============================================================================
*  bias.sp
*  Bias currents, ladders, start-up and supply tracking
* ==============================================================================

.include corner.spice
.include ip/ulualf_bias.spice
.include ip/ulualf_cp.spice
.include ip/ulualf_alf.spice
.include ip/ulualf_vpre.spice

.csparam vdd_nominal = {vdd}
.csparam rscale_nominal = {rscale}

* ---- supplies ----------------------------------------------------------------
* The supply ramps from zero in 20 ns in the transient, so the start-up is seen
* from a fully discharged block with EN already high. The bias block has a
* meter of its own so that its current is read alone.
VDD        vdd       0         DC {vdd} PWL(0 0 20n {vdd})
Vmeter_dd  vdd       vdd_bias  DC 0

* ---- enable and preset, through kit buffers ----------------------------------
* EN follows the supply up, falls at 350 ns and rises again at 400 ns. PRE is
* high from 250 ns to 330 ns.
Ven        en_src    0  DC {vdd} PWL(0 0 20n {vdd} 350n {vdd} 350.03n 0 400n 0 400.03n {vdd})
Vpre       pre_src   0  DC 0     PWL(0 0 250n 0 250.03n {vdd} 330n {vdd} 330.03n 0)
Xen_buf    0 vdd en_src  en   BUFx2_ASAP7_75t_R
Xpre_buf   0 vdd pre_src pre  BUFx2_ASAP7_75t_R
Cw_en      en        0  {1f * wire * cscale}
Cw_pre     pre       0  {1f * wire * cscale}

* ---- block under test --------------------------------------------------------
Xbias en pre ibias_cp ibias_alf vlo vmid vhi vpa vpb vdd_bias 0 ulualf_bias

* ---- receiving blocks --------------------------------------------------------
* The cp and the alf take IBIAS_CP and IBIAS_ALF as in the PLL. The cp runs at
* code 32 with EN high and its switches idle, as the detector leaves them, and
* its replica sets VREF for the alf. The series sources read the currents and
* can shift the pin voltage for the output-resistance reading.
Vmeter_cp    ibias_cp   cp_in       DC 0
Vmeter_alf   ibias_alf  alf_in      DC 0
Vhigh        high_src   0           DC {vdd} PWL(0 0 20n {vdd})
Xup_buf      0 vdd 0        up         BUFx2_ASAP7_75t_R
Xupb_buf     0 vdd high_src upb        BUFx2_ASAP7_75t_R
Xdn_buf      0 vdd 0        dn         BUFx2_ASAP7_75t_R
Xdnb_buf     0 vdd high_src dnb        BUFx2_ASAP7_75t_R
Xpump_buf    0 vdd high_src pump_en    BUFx2_ASAP7_75t_R
Rcode5       high_src   code5       1k
Rcode4       0          code4       1k
Rcode3       0          code3       1k
Rcode2       0          code2       1k
Rcode1       0          code1       1k
Rcode0       0          code0       1k
Xcp          up upb dn dnb code5 code4 code3 code2 code1 code0 pump_en cp_in vcp vref
+            vdd 0 ulualf_cp

* The alf runs with its presets off and VPRE on the VMID tap through the
* preset selection. Its integrator has no DC operating point of its own, so
* 1 MOhm from VCTRL back to VCP holds VCTRL at VREF.
Xfollow_buf  0 vdd 0        pre_follow BUFx2_ASAP7_75t_R
Xcharge_buf  0 vdd 0        pre_charge BUFx2_ASAP7_75t_R
Xsel_pa_buf  0 vdd 0        sel_pa     BUFx2_ASAP7_75t_R
Xsel_mid_buf 0 vdd high_src sel_mid    BUFx2_ASAP7_75t_R
Xsel_pb_buf  0 vdd 0        sel_pb     BUFx2_ASAP7_75t_R
Xvpre        vpa vmid vpb sel_pa sel_mid sel_pb vpre vdd 0 ulualf_vpre
Xalf         vcp vref vpre pre_follow pre_charge alf_in vctrl vdd 0 ulualf_alf
Rhold        vctrl      vcp         1Meg

* ---- inter-block wire loads --------------------------------------------------
Cw_ibias_cp  ibias_cp   0  {1f * wire * cscale}
Cw_ibias_alf ibias_alf  0  {1f * wire * cscale}
Cw_vlo       vlo        0  {1f * wire * cscale}
Cw_vhi       vhi        0  {1f * wire * cscale}
Cw_vmid      vmid       0  {1f * wire * cscale}
Cw_vpa       vpa        0  {1f * wire * cscale}
Cw_vpb       vpb        0  {1f * wire * cscale}
Cw_up        up         0  {1f * wire * cscale}
Cw_upb       upb        0  {1f * wire * cscale}
Cw_dn        dn         0  {1f * wire * cscale}
Cw_dnb       dnb        0  {1f * wire * cscale}
Cw_pump_en   pump_en    0  {1f * wire * cscale}
Cw_code5     code5      0  {1f * wire * cscale}
Cw_code4     code4      0  {1f * wire * cscale}
Cw_code3     code3      0  {1f * wire * cscale}
Cw_code2     code2      0  {1f * wire * cscale}
Cw_code1     code1      0  {1f * wire * cscale}
Cw_code0     code0      0  {1f * wire * cscale}
Cw_vcp       vcp        0  {1f * wire * cscale}
Cw_vref      vref       0  {2f * wire * cscale}
Cw_vctrl     vctrl      0  {2f * wire * cscale}
Cw_vpre      vpre       0  {1f * wire * cscale}
Cw_follow    pre_follow 0  {1f * wire * cscale}
Cw_charge    pre_charge 0  {1f * wire * cscale}
Cw_sel_pa    sel_pa     0  {1f * wire * cscale}
Cw_sel_mid   sel_mid    0  {1f * wire * cscale}
Cw_sel_pb    sel_pb     0  {1f * wire * cscale}

* ---- tap probes --------------------------------------------------------------
* Comparator inputs draw no DC current and are left out. These sources inject
* current into a preset tap for its source resistance.
Iprobe_mid 0  vmid   DC 0
Iprobe_pa  0  vpa    DC 0
Iprobe_pb  0  vpb    DC 0

* The iteration limits let the operating points and the restart at EN converge
* at ff. rshunt is 1 GOhm because at 1 TOhm, with the cp and the alf attached,
* two operating points failed in gmin and source stepping (ff with PRE high,
* ss_cold at 1.25 times its rscale). A point that ngspice still falls back on
* is reached through a transient from the supply's zero start, so every point
* checks its supply.
.options method=trap reltol=1e-4 itl1=1000 itl4=100 rshunt=1e9

.control
set vdd = $&vdd_nominal
set supply = $vdd
set probe = 100u

* ---- operating point ---------------------------------------------------------
op
if abs(v(vdd) - $supply) > 1m
  echo "error: the operating point did not solve at the set supply"
end
set icp_nominal = $&i(vmeter_cp)
set idd_nominal = $&i(vmeter_dd)
let value = i(vmeter_cp) * 1e6
echo "ibias_cp_ua = $&value"
let value = i(vmeter_alf) * 1e6
echo "ibias_alf_ua = $&value"
let value = v(ibias_cp)
echo "ibias_cp_pin_v = $&value"
let value = v(ibias_alf)
echo "ibias_alf_pin_v = $&value"
let value = v(vref)
echo "vref_v = $&value"
let value = v(vlo) / $vdd
echo "vlo_ratio = $&value"
let value = v(vhi) / $vdd
echo "vhi_ratio = $&value"
let value = i(vmeter_dd) * 1e6
echo "idd_ua = $&value"

* ---- output resistance -------------------------------------------------------
alter vmeter_cp dc = 0.05
op
if abs(v(vdd) - $supply) > 1m
  echo "error: the operating point did not solve at the set supply"
end
set icp_high = $&i(vmeter_cp)
alter vmeter_cp dc = -0.05
op
if abs(v(vdd) - $supply) > 1m
  echo "error: the operating point did not solve at the set supply"
end
let value = (i(vmeter_cp) - $icp_high) / $icp_nominal * 100
echo "ibias_cp_change_pct_per_100mv = $&value"
alter vmeter_cp dc = 0

* ---- preset ladder -----------------------------------------------------------
alter vpre dc = $vdd
op
if abs(v(vdd) - $supply) > 1m
  echo "error: the operating point did not solve at the set supply"
end
set vmid_open = $&v(vmid)
set vpa_open = $&v(vpa)
set vpb_open = $&v(vpb)
let value = v(vpa) / $vdd
echo "vpa_ratio = $&value"
let value = v(vmid) / $vdd
echo "vmid_ratio = $&value"
let value = v(vpb) / $vdd
echo "vpb_ratio = $&value"
let value = (i(vmeter_dd) - $idd_nominal) * 1e3
echo "preset_ladder_ma = $&value"
let value = (i(vmeter_cp) - $icp_nominal) / $icp_nominal * 100
echo "ibias_cp_shift_in_preset_pct = $&value"

alter iprobe_mid dc = $probe
op
if abs(v(vdd) - $supply) > 1m
  echo "error: the operating point did not solve at the set supply"
end
let value = (v(vmid) - $vmid_open) / $probe
echo "vmid_source_ohm = $&value"
alter iprobe_mid dc = 0
alter iprobe_pa dc = $probe
op
if abs(v(vdd) - $supply) > 1m
  echo "error: the operating point did not solve at the set supply"
end
let value = (v(vpa) - $vpa_open) / $probe
echo "vpa_source_ohm = $&value"
alter iprobe_pa dc = 0
alter iprobe_pb dc = $probe
op
if abs(v(vdd) - $supply) > 1m
  echo "error: the operating point did not solve at the set supply"
end
let value = (v(vpb) - $vpb_open) / $probe
echo "vpb_source_ohm = $&value"
alter iprobe_pb dc = 0
alter vpre dc = 0

* ---- disabled ----------------------------------------------------------------
alter ven dc = 0
op
if abs(v(vdd) - $supply) > 1m
  echo "error: the operating point did not solve at the set supply"
end
let value = i(vmeter_cp) * 1e9
echo "ibias_cp_off_na = $&value"
let value = i(vmeter_dd) * 1e6
echo "idd_off_ua = $&value"
alter ven dc = $vdd

* ---- supply tracking ---------------------------------------------------------
let shifted = 0.95 * $vdd
set low = $&shifted
let shifted = 1.05 * $vdd
set high = $&shifted
set supply = $low
alter vdd dc = $low
alter ven dc = $low
op
if abs(v(vdd) - $supply) > 1m
  echo "error: the operating point did not solve at the set supply"
end
set icp_low = $&i(vmeter_cp)
set supply = $high
alter vdd dc = $high
alter ven dc = $high
op
if abs(v(vdd) - $supply) > 1m
  echo "error: the operating point did not solve at the set supply"
end
let value = (i(vmeter_cp) / $icp_low) / (1.05 / 0.95)
echo "vdd_tracking = $&value"
set supply = $vdd
alter vdd dc = $vdd
alter ven dc = $vdd

* ---- start-up, preset and restart --------------------------------------------
tran 50p 500n 0 50p uic
meas tran icp_settled find i(vmeter_cp) at=245n > meas.txt
let level = 0.95 * icp_settled
meas tran t_start when i(vmeter_cp)=$&level rise=1 > meas.txt
meas tran t_restart when i(vmeter_cp)=$&level rise=1 from=400n > meas.txt
meas tran vmid_preset find v(vmid) at=325n > meas.txt
meas tran vmid_early find v(vmid) at=255n > meas.txt
meas tran icp_end find i(vmeter_cp) at=499n > meas.txt
let value = icp_settled * 1e6
echo "ibias_cp_transient_ua = $&value"
let value = t_start * 1e9
echo "startup_ns = $&value"
let value = (t_restart - 400n) * 1e9
echo "restart_ns = $&value"
let value = abs(vmid_early - vmid_preset) * 1e3
echo "vmid_settle_5ns_mv = $&value"
let value = icp_end * 1e6
echo "ibias_cp_end_ua = $&value"

* ---- resistor tracking -------------------------------------------------------
* Runs last, because reset reloads the deck with the new resistor scale.
let scaled = 1.25 * rscale_nominal
alterparam rscale = $&scaled
reset
op
if abs(v(vdd) - $supply) > 1m
  echo "error: the operating point did not solve at the set supply"
end
let value = i(vmeter_cp) * 1.25 / $icp_nominal
echo "rscale_tracking = $&value"
.endc

.end
