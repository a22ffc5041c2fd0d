vpre bench: gain-count presets from the bias taps through the selection into C1
* ==============================================================================
*  vpre.sp
*  Preset selection settling, path resistance and leakage
* ==============================================================================

.include corner.spice
.include ip/ulualf_bias.spice
.include ip/ulualf_vpre.spice
.include ip/ulualf_alf.spice

* ---- preset timing -----------------------------------------------------------
* Three presets as the gain count runs them: VHI to VPA, VPA to VMID and VMID
* to VPB, each held for preset_time and released for gap. The first run uses
* the sequencer's 140 ns. The second holds each preset for 600 ns, which gives
* the settled value, and steps probe_current into VCTRL in its middle for the
* path resistance.
.param preset_time   = 140n
.param probe_current = 0
.param gap           = 40n
.param t1 = 5n
.param r1 = {t1 + preset_time}
.param t2 = {r1 + gap}
.param r2 = {t2 + preset_time}
.param t3 = {r2 + gap}
.param r3 = {t3 + preset_time}
.param t_stop = {r3 + gap}
.param edge = 30p

* Replica VREF of the cp bench at each corner, told apart by the supply
.param vref_replica = {vdd < 0.68 ? 0.368 : (vdd > 0.72 ? 0.380 : 0.367)}

.csparam vdd_nominal = {vdd}
.csparam vref_nominal = {vref_replica}
.csparam preset_time = {preset_time}
.csparam probe_current = {probe_current}
.csparam t1 = {t1}
.csparam r1 = {r1}
.csparam t2 = {t2}
.csparam r2 = {r2}
.csparam t3 = {t3}
.csparam r3 = {r3}
.csparam t_stop = {t_stop}

* ---- supplies ----------------------------------------------------------------
VDD        vdd        0           {vdd}
VDD_LOAD   vdd_load   0           {vdd}

* ---- logic inputs through kit buffers ----------------------------------------
* The sequencer moves the select lines on the same edge that asserts
* PRE_FOLLOW and PRE_CHARGE. VMID is selected out of reset.
Ven        en_src     0  {vdd}
Vpre       pre_src    0  {vdd}
Vsel_pa    sel_pa_src 0  PWL(0 0 {t1} 0 {t1 + edge} {vdd} {t2} {vdd} {t2 + edge} 0)
Vsel_mid   sel_mid_src 0 PWL(0 {vdd} {t1} {vdd} {t1 + edge} 0 {t2} 0 {t2 + edge} {vdd}
+                            {t3} {vdd} {t3 + edge} 0)
Vsel_pb    sel_pb_src 0  PWL(0 0 {t3} 0 {t3 + edge} {vdd})
Vpreset    preset_src 0  PWL(0 0 {t1} 0 {t1 + edge} {vdd} {r1} {vdd} {r1 + edge} 0
+                            {t2} 0 {t2 + edge} {vdd} {r2} {vdd} {r2 + edge} 0
+                            {t3} 0 {t3 + edge} {vdd} {r3} {vdd} {r3 + edge} 0)
Xen_buf      0 vdd_load en_src      en          BUFx2_ASAP7_75t_R
Xpre_buf     0 vdd_load pre_src     pre         BUFx2_ASAP7_75t_R
Xsel_pa_buf  0 vdd_load sel_pa_src  sel_pa      BUFx2_ASAP7_75t_R
Xsel_mid_buf 0 vdd_load sel_mid_src sel_mid     BUFx2_ASAP7_75t_R
Xsel_pb_buf  0 vdd_load sel_pb_src  sel_pb      BUFx2_ASAP7_75t_R
Xfollow_buf  0 vdd_load preset_src  pre_follow  BUFx2_ASAP7_75t_R
Xcharge_buf  0 vdd_load preset_src  pre_charge  BUFx2_ASAP7_75t_R

* ---- blocks under test -------------------------------------------------------
* Meters between the taps and the selection read the off switches' leakage.
Xbias      en pre ibias_cp ibias_alf vlo vmid vhi vpa vpb vdd 0 ulualf_bias
Vmeter_pa  vpa        vpa_in      DC 0
Vmeter_mid vmid       vmid_in     DC 0
Vmeter_pb  vpb        vpb_in      DC 0
Xvpre      vpa_in vmid_in vpb_in sel_pa sel_mid sel_pb vpre vdd 0 ulualf_vpre
Xalf       vcp vref vpre pre_follow pre_charge ibias_alf vctrl vdd 0 ulualf_alf

* ---- fixtures ----------------------------------------------------------------
* The cp's receiving diode stands in for the cp on IBIAS_CP (as in the bias
* bench). 1 MOhm from VCTRL back to VCP holds VCTRL at VHI for the operating
* point and opens at 1 ns.
Vref       vref       0           {vref_replica}
Ncp_diode  ibias_cp   ibias_cp    0 0 nmos_lvt l=84n nfin=10 asej=8.234e-15 adej=8.234e-15 psej=5.65e-07 pdej=5.65e-07
Vhold      hold       vcp         DC {0.70 * vdd - vref_replica}
Rhold      hold_sw    hold        1Meg
Shold      vctrl      hold_sw     hold_on 0 hold_switch
Vhold_on   hold_on    0           PWL(0 1 1n 1 1.01n 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
Iprobe     0          vctrl       PWL(0 0 {t1 + 0.4 * preset_time} 0 {t1 + 0.4 * preset_time + 1n} {probe_current}
+   {t1 + 0.75 * preset_time} {probe_current} {t1 + 0.75 * preset_time + 1n} 0
+   {t2 + 0.4 * preset_time} 0 {t2 + 0.4 * preset_time + 1n} {probe_current}
+   {t2 + 0.75 * preset_time} {probe_current} {t2 + 0.75 * preset_time + 1n} 0
+   {t3 + 0.4 * preset_time} 0 {t3 + 0.4 * preset_time + 1n} {probe_current}
+   {t3 + 0.75 * preset_time} {probe_current} {t3 + 0.75 * preset_time + 1n} 0)

* ---- VCTRL load --------------------------------------------------------------
* Stand-ins, as in the alf bench: nMOS gate for the ring's control gates and
* the comparators' two input filters. The ring itself would set a 4 ps time
* step for a run that is about microseconds long.
Nring_standin vdd_load vctrl 0 0 nmos_lvt l=21n nfin=4 nf=28 asej=4.331e-14 adej=4.043e-14 psej=3.615e-06 pdej=3.374e-06
Rcmp_hi    vctrl      cmp_hi_in   {40k * rscale}
Ccmp_hi    cmp_hi_in  0           {250f * cscale}
Rcmp_lo    vctrl      cmp_lo_in   {40k * rscale}
Ccmp_lo    cmp_lo_in  0           {250f * cscale}

* ---- inter-block wire loads --------------------------------------------------
Cw_en         en          0  {1f * wire * cscale}
Cw_pre        pre         0  {1f * wire * cscale}
Cw_sel_pa     sel_pa      0  {1f * wire * cscale}
Cw_sel_mid    sel_mid     0  {1f * wire * cscale}
Cw_sel_pb     sel_pb      0  {1f * wire * cscale}
Cw_follow     pre_follow  0  {1f * wire * cscale}
Cw_charge     pre_charge  0  {1f * wire * cscale}
Cw_ibias_cp   ibias_cp    0  {1f * wire * cscale}
Cw_ibias_alf  ibias_alf   0  {1f * wire * cscale}
Cw_vlo        vlo         0  {1f * wire * cscale}
Cw_vhi        vhi         0  {1f * wire * cscale}
Cw_vpa        vpa_in      0  {1f * wire * cscale}
Cw_vmid       vmid_in     0  {1f * wire * cscale}
Cw_vpb        vpb_in      0  {1f * wire * cscale}
Cw_vpre       vpre        0  {1f * wire * cscale}
Cw_vcp        vcp         0  {1f * wire * cscale}
Cw_vref       vref        0  {2f * wire * cscale}
Cw_vctrl      vctrl       0  {2f * wire * cscale}

* reltol is tightened because the settling error is read to a few uV. The
* shunts are 10 GOhm: with junction areas the operating point failed at ss and
* -40 C with 1 TOhm, and 10 GOhm moves the release errors by under 0.1 uV.
.options method=trap reltol=1e-4 rshunt=1e10

.control

* ---- off-switch leakage, VMID selected ---------------------------------------
op
let value = abs(i(vmeter_pa)) * 1e9
echo "vpa_off_leakage_na = $&value"
let value = abs(i(vmeter_pb)) * 1e9
echo "vpb_off_leakage_na = $&value"

* ---- sequencer presets -------------------------------------------------------
save v(vctrl) v(vpre) v(vcp) v(xalf.sum) v(xalf.rc1) v(vpa) v(vmid) v(vpb)
tran 10p $&t_stop 0 50p
let last = time[length(time) - 1]
if last < t_stop * 0.999999
  echo "error: sequencer run stopped at $&last s"
end
* C1 voltage against its nominal value for each preset, so that the
* measures, which keep seven digits, resolve well under 1 uV.
let c1_volts = v(xalf.rc1) - v(xalf.sum)
let vpa_offset = c1_volts - (0.36 * vdd_nominal - vref_nominal)
let vmid_offset = c1_volts - (0.50 * vdd_nominal - vref_nominal)
let vpb_offset = c1_volts - (0.64 * vdd_nominal - vref_nominal)
meas tran start_a find c1_volts at=$&t1 > /dev/null
meas tran vpa_a find vpa_offset at=$&r1 > /dev/null
meas tran vmid_a find vmid_offset at=$&r2 > /dev/null
meas tran vpb_a find vpb_offset at=$&r3 > /dev/null

* op-amp output current: C1 and RP currents at sum
let c1 = @c.xalf.c1[capacitance]
let rp = @r.xalf.rp[resistance]
let iout = c1 * deriv(v(xalf.rc1) - v(xalf.sum)) + (v(xalf.sum) - v(vcp)) / rp
let iout_abs = abs(iout)
meas tran vpa_peak max iout_abs from=$&t1 to=$&r1 > /dev/null
meas tran vmid_peak max iout_abs from=$&t2 to=$&r2 > /dev/null
meas tran vpb_peak max iout_abs from=$&t3 to=$&r3 > /dev/null

* ---- settled presets and path resistance -------------------------------------
* The sequencer run's figures are read later from its plot, tran1.
alterparam preset_time = 600n
alterparam probe_current = 10u
reset
save v(vctrl) v(vpre) v(vcp) v(xalf.sum) v(xalf.rc1) v(vpa) v(vmid) v(vpb)
tran 10p $&t_stop 0 50p
let last = time[length(time) - 1]
if last < t_stop * 0.999999
  echo "error: settled run stopped at $&last s"
end

let c1_volts = v(xalf.rc1) - v(xalf.sum)
let vpa_offset = c1_volts - (0.36 * vdd_nominal - vref_nominal)
let vmid_offset = c1_volts - (0.50 * vdd_nominal - vref_nominal)
let vpb_offset = c1_volts - (0.64 * vdd_nominal - vref_nominal)
let before = 0.4 * preset_time - 1n
let during = 0.75 * preset_time - 1n
let at = t1 + before
meas tran vpa_settled find vpa_offset at=$&at > /dev/null
meas tran vpa_rc1_0 find v(xalf.rc1) at=$&at > /dev/null
meas tran vpa_vpre_0 find v(vpre) at=$&at > /dev/null
meas tran vpa_tap_0 find v(vpa) at=$&at > /dev/null
let at = t1 + during
meas tran vpa_rc1_1 find v(xalf.rc1) at=$&at > /dev/null
meas tran vpa_vpre_1 find v(vpre) at=$&at > /dev/null
meas tran vpa_tap_1 find v(vpa) at=$&at > /dev/null
let at = t2 + before
meas tran vmid_settled find vmid_offset at=$&at > /dev/null
meas tran vmid_rc1_0 find v(xalf.rc1) at=$&at > /dev/null
meas tran vmid_vpre_0 find v(vpre) at=$&at > /dev/null
meas tran vmid_tap_0 find v(vmid) at=$&at > /dev/null
let at = t2 + during
meas tran vmid_rc1_1 find v(xalf.rc1) at=$&at > /dev/null
meas tran vmid_vpre_1 find v(vpre) at=$&at > /dev/null
meas tran vmid_tap_1 find v(vmid) at=$&at > /dev/null
let at = t3 + before
meas tran vpb_settled find vpb_offset at=$&at > /dev/null
meas tran vpb_rc1_0 find v(xalf.rc1) at=$&at > /dev/null
meas tran vpb_vpre_0 find v(vpre) at=$&at > /dev/null
meas tran vpb_tap_0 find v(vpb) at=$&at > /dev/null
let at = t3 + during
meas tran vpb_rc1_1 find v(xalf.rc1) at=$&at > /dev/null
meas tran vpb_vpre_1 find v(vpre) at=$&at > /dev/null
meas tran vpb_tap_1 find v(vpb) at=$&at > /dev/null

* ---- figures -----------------------------------------------------------------
let step = vpa_settled + 0.36 * vdd_nominal - vref_nominal - tran1.start_a
let error = tran1.vpa_a - vpa_settled
let value = error * 1e3
echo "vpa_error_mv = $&value"
let value = abs(error / step) * 100
echo "vpa_error_pct = $&value"
let value = tran1.vpa_peak * 1e3
echo "vpa_opamp_peak_ma = $&value"
let value = (vpa_rc1_1 - vpa_rc1_0) / probe_current
echo "vpa_path_ohm = $&value"
let value = (vpa_tap_1 - vpa_tap_0) / probe_current
echo "vpa_tap_ohm = $&value"
let value = (vpa_vpre_1 - vpa_vpre_0 - vpa_tap_1 + vpa_tap_0) / probe_current
echo "vpa_switch_ohm = $&value"
let value = (vpa_rc1_1 - vpa_rc1_0 - vpa_vpre_1 + vpa_vpre_0) / probe_current
echo "vpa_tee_ohm = $&value"

let step = vmid_settled - vpa_settled + 0.14 * vdd_nominal
let error = tran1.vmid_a - vmid_settled
let value = error * 1e3
echo "vmid_error_mv = $&value"
let value = abs(error / step) * 100
echo "vmid_error_pct = $&value"
let value = tran1.vmid_peak * 1e3
echo "vmid_opamp_peak_ma = $&value"
let value = (vmid_rc1_1 - vmid_rc1_0) / probe_current
echo "vmid_path_ohm = $&value"
let value = (vmid_tap_1 - vmid_tap_0) / probe_current
echo "vmid_tap_ohm = $&value"
let value = (vmid_vpre_1 - vmid_vpre_0 - vmid_tap_1 + vmid_tap_0) / probe_current
echo "vmid_switch_ohm = $&value"
let value = (vmid_rc1_1 - vmid_rc1_0 - vmid_vpre_1 + vmid_vpre_0) / probe_current
echo "vmid_tee_ohm = $&value"

let step = vpb_settled - vmid_settled + 0.14 * vdd_nominal
let error = tran1.vpb_a - vpb_settled
let value = error * 1e3
echo "vpb_error_mv = $&value"
let value = abs(error / step) * 100
echo "vpb_error_pct = $&value"
let value = tran1.vpb_peak * 1e3
echo "vpb_opamp_peak_ma = $&value"
let value = (vpb_rc1_1 - vpb_rc1_0) / probe_current
echo "vpb_path_ohm = $&value"
let value = (vpb_tap_1 - vpb_tap_0) / probe_current
echo "vpb_tap_ohm = $&value"
let value = (vpb_vpre_1 - vpb_vpre_0 - vpb_tap_1 + vpb_tap_0) / probe_current
echo "vpb_switch_ohm = $&value"
let value = (vpb_rc1_1 - vpb_rc1_0 - vpb_vpre_1 + vpb_vpre_0) / probe_current
echo "vpb_tee_ohm = $&value"
.endc

.end
