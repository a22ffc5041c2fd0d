alf bench: op-amp inside the filter, transfer impedance and presets
* ==============================================================================
*  alf.sp
*  Loop filter gain, transfer impedance and preset settling
* ==============================================================================

.include corner.spice
.include ip/ulualf_alf.spice

* ---- supplies ------------------------------------------------------------------
* The alf has a source of its own so that its current is read alone.
VDD        vdd        0           {vdd}
VDD_LOAD   vdd_load   0           {vdd}

* ---- fixtures ------------------------------------------------------------------
* VREF is held at 0.35 V until the cp's replica drives it. The bias current
* follows k VDD / RB as the bias block makes it.
Vref       vref       0           DC 0.35 AC 0
Ibias      vdd_load   ibias       DC {10u * vdd / 0.7 / rscale}
Cw_ibias   ibias      0           {1f * wire * cscale}
Cw_vref    vref       0           {2f * wire * cscale}

* ---- pump as a current ---------------------------------------------------------
Ipump      0          vcp         DC 0 AC 0
Cw_vcp     vcp        0           {1f * wire * cscale}

* ---- integrator operating point --------------------------------------------------
* The integrator has no DC feedback of its own. 1 MOhm from VCTRL back to VCP
* sets VCTRL to VREF + Vhold for the .ac runs and the start of the transient,
* and the switch opens it at 1 ns.
Vhold      hold       vcp         DC {0.5*vdd - 0.35}
Rhold      hold_sw    hold        1Meg
Shold      vctrl      hold_sw     hold_on 0 hold_switch
Vhold_on   hold_on    0           PWL(0 1 1n 1 1.01n 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* ---- nodesets at the ends of the output range -------------------------------------
* At ss devices, -40 C and 0.665 V the operating point with VCTRL held at 0.08 V
* does not converge from scratch. The control section walks Vhold to each end in
* a DC sweep and loads the last step into these nodesets, which are off for the
* runs at VMID and the presets. Every node that no source fixes carries one,
* outside the buffer cells, because with part of them set the operating points
* met a singular matrix and one of them failed.
.param continued = 0
.param from_vctrl       = 0  from_hold        = 0  from_hold_sw     = 0  from_vcp         = 0
.param from_ibias       = 0  from_vpre        = 0  from_pre_follow  = 0  from_pre_charge  = 0
.param from_cmp_hi_in   = 0  from_cmp_lo_in   = 0  from_sum         = 0  from_rc1         = 0
.param from_tail        = 0  from_drain_m     = 0  from_drain_p     = 0  from_mirror      = 0
.param from_stage1      = 0  from_out         = 0  from_sink_gate   = 0  from_follow_b    = 0
.param from_charge_b    = 0  from_charge_on   = 0  from_charge_off  = 0  from_charge_mid  = 0
.if (continued == 1)
.nodeset v(vctrl)={from_vctrl}                 v(hold)={from_hold}
+        v(hold_sw)={from_hold_sw}             v(vcp)={from_vcp}
+        v(ibias)={from_ibias}                 v(vpre)={from_vpre}
+        v(pre_follow)={from_pre_follow}       v(pre_charge)={from_pre_charge}
+        v(cmp_hi_in)={from_cmp_hi_in}         v(cmp_lo_in)={from_cmp_lo_in}
+        v(xalf.sum)={from_sum}                v(xalf.rc1)={from_rc1}
+        v(xalf.tail)={from_tail}              v(xalf.drain_m)={from_drain_m}
+        v(xalf.drain_p)={from_drain_p}        v(xalf.mirror)={from_mirror}
+        v(xalf.stage1)={from_stage1}          v(xalf.out)={from_out}
+        v(xalf.sink_gate)={from_sink_gate}    v(xalf.follow_b)={from_follow_b}
+        v(xalf.charge_b)={from_charge_b}      v(xalf.charge_on)={from_charge_on}
+        v(xalf.charge_off)={from_charge_off}  v(xalf.charge_mid)={from_charge_mid}
.endif

* ---- preset sequence -------------------------------------------------------------
* From VMID, presets to VHI at 2 ns, VPA at 162 ns and VPB at 322 ns, each held
* for the sequencer's 120 ns. The ladder is 250 Ohm times rscale (300 Ohm at ss).
Vpre_src   pre_src    0           PWL(
+   0        {0.70*vdd}   162n     {0.70*vdd}   162.03n  {0.36*vdd}
+   322n     {0.36*vdd}   322.03n  {0.64*vdd})
Rpre       pre_src    vpre        {250 * rscale}
Cw_vpre    vpre       0           {1f * wire * cscale}

Vpreset    preset_in  0           PWL(
+   0        0        2n       0        2.03n    {vdd}    122n     {vdd}    122.03n  0
+   162n     0        162.03n  {vdd}    282n     {vdd}    282.03n  0
+   322n     0        322.03n  {vdd}    442n     {vdd}    442.03n  0)
Xfollow_buf 0 vdd_load preset_in pre_follow BUFx2_ASAP7_75t_R
Xcharge_buf 0 vdd_load preset_in pre_charge BUFx2_ASAP7_75t_R
Cw_follow  pre_follow 0           {1f * wire * cscale}
Cw_charge  pre_charge 0           {1f * wire * cscale}

* ---- block under test ------------------------------------------------------------
Xalf       vcp vref vpre pre_follow pre_charge ibias vctrl vdd 0 ulualf_alf

* ---- VCTRL load ----------------------------------------------------------------
* Stand-ins: about 5 fF of nMOS gate for the ring's control gates, whose file
* does not exist yet, and the comparators' two input filters of 40 kOhm into
* 250 fF. The comparator file is left out because its transient does not run yet.
Cw_vctrl   vctrl      0           {2f * wire * cscale}
Nring_standin vdd_load vctrl 0 0 nmos_lvt l=21n nfin=4 nf=28 asej=4.331e-14 adej=4.043e-14 psej=3.615e-06 pdej=3.374e-06
Rcmp_hi    vctrl      cmp_hi_in   {40k * rscale}
Ccmp_hi    cmp_hi_in  0           {250f * cscale}
Rcmp_lo    vctrl      cmp_lo_in   {40k * rscale}
Ccmp_lo    cmp_lo_in  0           {250f * cscale}

* reltol is tightened because the preset error is read to 10 uV.
.options method=trap reltol=1e-4

.control

* ---- operating point at VMID ---------------------------------------------------
op
set supply = $&v(vdd)
let power_uw = -i(vdd) * v(vdd) * 1e6
echo "power_uw = $&power_uw"

* ---- op-amp gain and transfer impedance, pump driven ---------------------------
* The gain comes from the pump run, so that the common-mode gain of the pair
* does not enter it.
alter @ipump[acmag] = 1
ac dec 40 1k 20g
let gain = -v(vctrl) / v(xalf.sum)
let gain_mag = mag(gain)
let gain_db = db(gain)
meas ac gbw_hz when gain_mag=1 > /dev/null
meas ac gain_1k find gain_db at=1k > /dev/null
let gbw_mhz = gbw_hz / 1e6
echo "gbw_mhz = $&gbw_mhz"
echo "dc_gain_db = $&gain_1k"

let r1 = @r.xalf.r1[resistance]
let c1 = @c.xalf.c1[capacitance]
let rp = @r.xalf.rp[resistance]
let cp = @c.xalf.cp[capacitance]
let s = j(2 * pi * frequency)
let ideal = -(r1 + 1 / (s * c1))
let lag_ideal = -cph(v(vctrl) / ideal) * 180 / pi
let lag_prefilter = -cph(v(vctrl) * (1 + s * rp * cp) / ideal) * 180 / pi
meas ac lag_all find lag_ideal at=10meg > /dev/null
meas ac lag_opamp find lag_prefilter at=10meg > /dev/null
echo "zt_lag_10mhz_deg = $&lag_all"
echo "zt_lag_opamp_10mhz_deg = $&lag_opamp"

* ---- op-amp loop inside the filter, VREF driven ----------------------------------
* sum / VREF is T / (1 + T) for the loop gain T that the network closes.
alter @ipump[acmag] = 0
alter @vref[acmag] = 1
ac dec 40 1k 20g
let back = v(xalf.sum) / v(vref)
let loop = back / (1 - back)
let loop_mag = mag(loop)
let loop_phase = 180 + cph(loop) * 180 / pi
meas ac fc_hz when loop_mag=1 > /dev/null
meas ac pm find loop_phase at=$&fc_hz > /dev/null
let loop_fc_mhz = fc_hz / 1e6
echo "loop_fc_mhz = $&loop_fc_mhz"
echo "loop_pm_deg = $&pm"

* ---- gain at the ends of the output range ------------------------------------------
* Each end is reached by a DC sweep of Vhold from VMID in steps of at most 5 mV,
* and the operating points there start from its last step. Vhold is then trimmed
* for the leakage that flows back through Rhold.
alter @vref[acmag] = 0
set ends = ( low high )
let top = $supply - 0.08
set targets = ( 0.08 $&top )
foreach index 1 2
  set end = $ends[$index]
  set target = $targets[$index]

  alterparam continued = 0
  reset
  let mid_hold = 0.5 * $supply - 0.35
  let end_hold = $target - 0.35
  let step = (end_hold - mid_hold) / ceil(abs(end_hold - mid_hold) / 5m)
  dc vhold $&mid_hold $&end_hold $&step
  let last = length(v(vctrl)) - 1
  foreach node vctrl hold hold_sw vcp ibias vpre pre_follow pre_charge cmp_hi_in cmp_lo_in
    let value = v($node)[last]
    alterparam from_$node = $&value
  end
  foreach node sum rc1 tail drain_m drain_p mirror stage1 out sink_gate follow_b charge_b charge_on charge_off charge_mid
    let value = v(xalf.$node)[last]
    alterparam from_$node = $&value
  end
  alterparam continued = 1
  reset

  * The reset drops every alter, so the pump's AC drive is set again here.
  alter @ipump[acmag] = 1
  let shift = $target - 0.35
  set hold_shift = $&shift
  repeat 10
    alter vhold dc = $hold_shift
    op
    let shift = $hold_shift + $target - v(vctrl)
    set hold_shift = $&shift
  end
  alter vhold dc = $hold_shift
  ac lin 1 1k 1k
  let end_db = db(-v(vctrl) / v(xalf.sum))
  echo "dc_gain_{$end}_end_db = $&end_db"
  op
  let miss_mv = abs(v(vctrl) - $target) * 1e3
  if miss_mv > 1
    echo "error: VCTRL missed $target V by $&miss_mv mV"
  end
end

* ---- presets -----------------------------------------------------------------------
* The reset drops every alter, so Vhold is back at VMID and the pump has no AC drive.
alterparam continued = 0
reset
save v(vctrl) v(vpre) v(xalf.sum) v(xalf.rc1) v(vcp) i(vpre_src) v(vdd)
tran 10p 470n 0 50p
let last = time[length(time) - 1]
if last < 470n * 0.999999
  echo "error: preset run stopped at $&last s"
end
meas tran vctrl_vhi find v(vctrl) at=142n > /dev/null
meas tran vctrl_vpa find v(vctrl) at=302n > /dev/null
meas tran vctrl_vpb find v(vctrl) at=462n > /dev/null
let error_vhi = (vctrl_vhi - 0.70 * $supply) * 1e3
let error_vpa = (vctrl_vpa - 0.36 * $supply) * 1e3
let error_vpb = (vctrl_vpb - 0.64 * $supply) * 1e3
echo "preset_error_vhi_mv = $&error_vhi"
echo "preset_error_vpa_mv = $&error_vpa"
echo "preset_error_vpb_mv = $&error_vpb"

* op-amp output current: C1 and RP currents at sum
let c1 = @c.xalf.c1[capacitance]
let rp = @r.xalf.rp[resistance]
let iout = c1 * deriv(v(xalf.rc1) - v(xalf.sum)) + (v(xalf.sum) - v(vcp)) / rp
let iout_abs = abs(iout)
meas tran iout_peak max iout_abs from=2n to=442n > /dev/null
let opamp_peak_ma = iout_peak * 1e3
echo "opamp_peak_ma = $&opamp_peak_ma"
.endc

.end
