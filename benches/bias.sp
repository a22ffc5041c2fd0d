bias block bench: currents, ladders, start-up and tracking
* ==============================================================================
*  bias.sp
*  Bias currents, ladders, start-up and supply tracking
* ==============================================================================

.include corner.spice
.include ip/ulualf_bias.spice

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

* ---- receiving diodes --------------------------------------------------------
* Stand-ins: the IBIAS input diodes of the cp (nmos_lvt l=84n, 10 fins) and of
* the alf (nmos_lvt l=63n, 8 fins) alone. With the whole cp or alf attached the
* operating points do not converge at every corner. The series sources read
* the currents and can shift the pin voltage for the output-resistance reading.
Vmeter_cp  ibias_cp   cp_in    DC 0
Vmeter_alf ibias_alf  alf_in   DC 0
Ncp_diode  cp_in      cp_in    0 0 nmos_lvt l=84n nfin=10 asej=8.234e-15 adej=8.234e-15 psej=5.65e-07 pdej=5.65e-07
Nalf_diode alf_in     alf_in   0 0 nmos_lvt l=63n nfin=8 asej=6.452e-15 adej=6.452e-15 psej=4.57e-07 pdej=4.57e-07

* ---- inter-block wire loads --------------------------------------------------
Cw_ibias_cp  ibias_cp   0  {1f * wire * cscale}
Cw_ibias_alf ibias_alf  0  {1f * wire * cscale}
Cw_vlo       vlo        0  {1f * wire * cscale}
Cw_vhi       vhi        0  {1f * wire * cscale}
Cw_vmid      vmid       0  {1f * wire * cscale}
Cw_vpa       vpa        0  {1f * wire * cscale}
Cw_vpb       vpb        0  {1f * wire * cscale}

* ---- tap probes --------------------------------------------------------------
* Comparator inputs draw no DC current and are left out. These sources inject
* current into a preset tap for its source resistance.
Iprobe_mid 0  vmid   DC 0
Iprobe_pa  0  vpa    DC 0
Iprobe_pb  0  vpb    DC 0

* The iteration limits and rshunt let the operating points and the restart at
* EN converge at ff. A point that ngspice still falls back on is reached through
* a transient from the supply's zero start, so every point checks its supply.
* The shunts are 10 GOhm: with junction areas the operating point failed at ss
* and -40 C with 1 TOhm.
.options method=trap reltol=1e-4 itl1=1000 itl4=100 rshunt=1e10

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
