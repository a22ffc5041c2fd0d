cp block bench: pump currents, matching and charge per pulse
* ==============================================================================
*  cp.sp
*  Charge pump currents, matching and charge per pulse
* ==============================================================================

.include corner.spice
.include ip/ulualf_cp.spice
.include ip/ulualf_alf.spice

* ---- supplies ------------------------------------------------------------------
* The cp has a supply of its own so that its current is read alone.
VDD       vdd       0  {vdd}
VDD_CP    vdd_cp    0  {vdd}

* ---- bias currents ---------------------------------------------------------------
* Both follow the bias block's law, I = k VDD / RB.
Ibias_cp  vdd  ibias_cp   DC {10u * vdd / 0.7 / rscale}
Ibias_alf vdd  ibias_alf  DC {10u * vdd / 0.7 / rscale}
Cw_ibias_cp  ibias_cp   0  {1f * wire * cscale}
Cw_ibias_alf ibias_alf  0  {1f * wire * cscale}

* ---- static inputs, 1 kOhm source ------------------------------------------------
Vcode5    code5_src  0  DC {vdd}
Vcode4    code4_src  0  DC 0
Vcode3    code3_src  0  DC 0
Vcode2    code2_src  0  DC 0
Vcode1    code1_src  0  DC 0
Vcode0    code0_src  0  DC 0
Ven       en_src     0  DC {vdd}
Rcode5    code5_src  code5  1k
Rcode4    code4_src  code4  1k
Rcode3    code3_src  code3  1k
Rcode2    code2_src  code2  1k
Rcode1    code1_src  code1  1k
Rcode0    code0_src  code0  1k
Ren       en_src     en     1k

* ---- UP and DN pulses ------------------------------------------------------------
* A 50 ps UP pulse at 3 ns, a 50 ps DN pulse at 5.5 ns and both together at
* 8 ns. The level sources add a DC step for the static readings.
.param edge=30p width=50p t_up=3n t_dn=5.5n t_both=8n
.param flat={width - edge}

Vup_pulse   up_pwl   0  PWL(0 0
+   {t_up} 0 {t_up+edge} {vdd} {t_up+edge+flat} {vdd} {t_up+2*edge+flat} 0
+   {t_both} 0 {t_both+edge} {vdd} {t_both+edge+flat} {vdd} {t_both+2*edge+flat} 0)
Vupb_pulse  upb_pwl  0  PWL(0 {vdd}
+   {t_up} {vdd} {t_up+edge} 0 {t_up+edge+flat} 0 {t_up+2*edge+flat} {vdd}
+   {t_both} {vdd} {t_both+edge} 0 {t_both+edge+flat} 0 {t_both+2*edge+flat} {vdd})
Vdn_pulse   dn_pwl   0  PWL(0 0
+   {t_dn} 0 {t_dn+edge} {vdd} {t_dn+edge+flat} {vdd} {t_dn+2*edge+flat} 0
+   {t_both} 0 {t_both+edge} {vdd} {t_both+edge+flat} {vdd} {t_both+2*edge+flat} 0)
Vdnb_pulse  dnb_pwl  0  PWL(0 {vdd}
+   {t_dn} {vdd} {t_dn+edge} 0 {t_dn+edge+flat} 0 {t_dn+2*edge+flat} {vdd}
+   {t_both} {vdd} {t_both+edge} 0 {t_both+edge+flat} 0 {t_both+2*edge+flat} {vdd})

Vup_level   up_in    up_pwl   DC 0
Vupb_level  upb_in   upb_pwl  DC 0
Vdn_level   dn_in    dn_pwl   DC 0
Vdnb_level  dnb_in   dnb_pwl  DC 0

Xup_buf     0  vdd  up_in   up   BUFx2_ASAP7_75t_R
Xupb_buf    0  vdd  upb_in  upb  BUFx2_ASAP7_75t_R
Xdn_buf     0  vdd  dn_in   dn   BUFx2_ASAP7_75t_R
Xdnb_buf    0  vdd  dnb_in  dnb  BUFx2_ASAP7_75t_R
Cw_up       up   0  {1f * wire * cscale}
Cw_upb      upb  0  {1f * wire * cscale}
Cw_dn       dn   0  {1f * wire * cscale}
Cw_dnb      dnb  0  {1f * wire * cscale}

* ---- block under test --------------------------------------------------------------
Xcp  up upb dn dnb code5 code4 code3 code2 code1 code0 en ibias_cp vcp_pin vref
+    vdd_cp 0  ulualf_cp

* The pump current is read at its pin, positive into the pump (UP sinks).
Vpin      vcp       vcp_pin  DC 0
Cw_vcp    vcp       0        {1f * wire * cscale}
Cw_vref   vref      0        {2f * wire * cscale}

* ---- VCP fixture for the static readings ---------------------------------------------
* Efix copies VREF plus Voffset onto VCP while the filter is unhooked. Before
* the transient Rfix is opened and Rlink closed.
Efix      fix_copy  0         vref  0  1
Voffset   fix       fix_copy  DC 0
Rfix      fix       vcp       1
Rlink     vcp       vcp_alf   1e15

* ---- loop filter as load -------------------------------------------------------------
* The filter runs with its presets off. Its integrator has no DC operating point
* of its own, so VCTRL is tied to VCP through 1 MOhm until 1 ns.
Vpreset   preset_src  0           DC 0
Rfollow   preset_src  pre_follow  1k
Rcharge   preset_src  pre_charge  1k
Vpre_src  pre_src     0           DC {0.5 * vdd}
Rpre      pre_src     vpre        {250 * rscale}
Cw_vpre   vpre        0           {1f * wire * cscale}

Vhold_on  hold_on     0           PWL(0 1 1n 1 1.01n 0)
Shold     vctrl       hold        hold_on 0  hold_switch
Rhold     hold        vcp_alf     1Meg
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15

Xalf  vcp_alf vref vpre pre_follow pre_charge ibias_alf vctrl vdd 0  ulualf_alf

* Stand-in for the ring's control gates, about 5 fF of nMOS gate.
Nring_standin  vdd  vctrl  0  0  nmos_lvt l=21n nfin=4 nf=28 asej=4.331e-14 adej=4.043e-14 psej=3.615e-06 pdej=3.374e-06
Cw_vctrl  vctrl  0  {2f * wire * cscale}

.options method=trap itl1=500 itl2=500

.control

* ---- operating point, code 32, pump idle ------------------------------------------
* Scalars that outlive an analysis are kept as variables, because every op
* starts a new plot.
op
set supply = "$&v(vdd)"
let low = -v(vdd)
set low = "$&low"
let ibias_ua = 1e6 * @ibias_cp[dc]
set ibias_ua = "$&ibias_ua"
let vref_v = v(vref)
let vbias_v = v(ibias_cp)
let idd_cp_ua = -1e6 * i(vdd_cp)
echo "ibias_ua = $&ibias_ua"
echo "vref_v = $&vref_v"
echo "vbias_v = $&vbias_v"
echo "idd_cp_code32_ua = $&idd_cp_ua"

* The pin current with both switches off is what flows between pulses in lock.
let idle_na = 1e9 * i(vpin)
echo "icp_idle_na = $&idle_na"

* ---- pump currents at codes 8, 32 and 63 -----------------------------------------------
foreach code 8 32 63
  let bits = $code
  let bit = 5
  let weight = 32
  while bit >= 0
    if bits >= weight
      alter vcode$&bit dc = $supply
      let bits = bits - weight
    else
      alter vcode$&bit dc = 0
    end
    let bit = bit - 1
    let weight = weight / 2
  end

  alter vup_level dc = $supply
  alter vupb_level dc = $low
  op
  set up_ua = "$&i(vpin)"
  alter vup_level dc = 0
  alter vupb_level dc = 0

  alter vdn_level dc = $supply
  alter vdnb_level dc = $low
  op
  let up_ua = 1e6 * $up_ua
  let dn_ua = -1e6 * i(vpin)
  alter vdn_level dc = 0
  alter vdnb_level dc = 0

  let error_pct = 100 * ((up_ua + dn_ua) / 2 / ($code * $ibias_ua / 5) - 1)
  echo "icp_up_code{$code}_ua = $&up_ua"
  echo "icp_dn_code{$code}_ua = $&dn_ua"
  echo "icp_error_code{$code}_pct = $&error_pct"
end

* ---- up and down matching, VCP over VREF +-100 mV, code 32 -------------------------------
* Each state is swept out from VREF in both directions, so that every point
* starts from its neighbour.
alter vcode5 dc = $supply
alter vcode4 dc = 0
alter vcode3 dc = 0
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vcode0 dc = 0

alter vup_level dc = $supply
alter vupb_level dc = $low
dc voffset 0 0.1 0.01
let up_high = i(vpin)
set up_high_plot = $curplot
dc voffset 0 -0.1 -0.01
let up_low = i(vpin)
set up_low_plot = $curplot
alter vup_level dc = 0
alter vupb_level dc = 0

alter vdn_level dc = $supply
alter vdnb_level dc = $low
dc voffset 0 0.1 0.01
let mismatch_high = 200 * ({$up_high_plot}.up_high + i(vpin)) / ({$up_high_plot}.up_high - i(vpin))
set mismatch_high_plot = $curplot
dc voffset 0 -0.1 -0.01
let mismatch_low = 200 * ({$up_low_plot}.up_low + i(vpin)) / ({$up_low_plot}.up_low - i(vpin))
alter vdn_level dc = 0
alter vdnb_level dc = 0

let mismatch_high = {$mismatch_high_plot}.mismatch_high
if length(mismatch_low) <> 11 | length(mismatch_high) <> 11
  echo "error: VCP sweep stopped short"
end
let worst = mismatch_low[0]
let index = 0
while index < length(mismatch_low)
  if abs(mismatch_low[index]) > abs(worst)
    let worst = mismatch_low[index]
  end
  if abs(mismatch_high[index]) > abs(worst)
    let worst = mismatch_high[index]
  end
  let index = index + 1
end
let last = length(mismatch_low) - 1
let at_vref = mismatch_low[0]
let at_low = mismatch_low[last]
let at_high = mismatch_high[last]
echo "mismatch_vref_pct = $&at_vref"
echo "mismatch_m100mv_pct = $&at_low"
echo "mismatch_p100mv_pct = $&at_high"
echo "mismatch_worst_pct = $&worst"
alter voffset dc = 0

* ---- pump disabled ------------------------------------------------------------------------
* EN is swept down from high, because an op from scratch with EN low can fail
* to converge at the cold corners. The supply current is read at its end.
let enable_step = -v(vdd) / 25
set enable_step = "$&enable_step"

alter vup_level dc = $supply
alter vupb_level dc = $low
dc ven $supply 0 $enable_step
let last = length(i(vpin)) - 1
if last <> 25
  echo "error: EN sweep stopped short"
end
let up_off_na = 1e9 * i(vpin)[last]
let idd_off_ua = -1e6 * i(vdd_cp)[last]
echo "icp_off_up_na = $&up_off_na"
echo "idd_cp_off_code32_ua = $&idd_off_ua"
alter vup_level dc = 0
alter vupb_level dc = 0

alter vdn_level dc = $supply
alter vdnb_level dc = $low
dc ven $supply 0 $enable_step
let last = length(i(vpin)) - 1
if last <> 25
  echo "error: EN sweep stopped short"
end
let dn_off_na = -1e9 * i(vpin)[last]
echo "icp_off_dn_na = $&dn_off_na"
alter vdn_level dc = 0
alter vdnb_level dc = 0
alter ven dc = $supply

* ---- charge per pulse into the loop filter, code 32 ----------------------------------------
alter rfix resistance = 1e15
alter rlink resistance = 1m
tran 1p 10.5n 0 1p
let last = length(time) - 1
if time[last] < 10.49e-9
  echo "error: transient stopped at $&time[$&last] s"
end
meas tran charge_up integ i(vpin) from=2.9n to=5.2n > /dev/null
meas tran charge_dn integ i(vpin) from=5.4n to=7.7n > /dev/null
meas tran charge_both integ i(vpin) from=7.9n to=10.4n > /dev/null
let q_up_fc = 1e15 * charge_up
let q_dn_fc = -1e15 * charge_dn
let q_both_fc = 1e15 * charge_both
echo "q_up_fc = $&q_up_fc"
echo "q_dn_fc = $&q_dn_fc"
echo "q_both_fc = $&q_both_fc"

.endc
.end
