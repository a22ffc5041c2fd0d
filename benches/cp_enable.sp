cp_enable bench: VREF and VCTRL at the edges of PUMP_EN
* ==============================================================================
*  cp_enable.sp
*  VREF and VCTRL moves at the pump enable edges
* ==============================================================================

.include corner.spice
.include ip/ulualf_bias.spice
.include ip/ulualf_cp.spice
.include ip/ulualf_alf.spice

* ---- timing --------------------------------------------------------------------
* PUMP_EN falls at t_off and rises at t_on. The 38 ns between them are about
* ten time constants of VREF against its replica.
.param edge=30p t_off=2n t_on=40n t_stop=80n
.csparam t_off = {t_off}
.csparam t_on = {t_on}
.csparam t_stop = {t_stop}

* ---- supplies ------------------------------------------------------------------
VDD       vdd       0  {vdd}
VDD_LOAD  vdd_load  0  {vdd}

* ---- logic inputs --------------------------------------------------------------
* Codes come through 1 kOhm. PUMP_EN, UP, UPB, DN and DNB come through kit
* buffers, and the pfd outputs sit in their idle state.
.param code = 32
Vcode5    code5_src  0  DC {vdd * (floor(code / 32) - 2 * floor(code / 64))}
Vcode4    code4_src  0  DC {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Vcode3    code3_src  0  DC {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vcode2    code2_src  0  DC {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vcode1    code1_src  0  DC {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vcode0    code0_src  0  DC {vdd * (code - 2 * floor(code / 2))}
Rcode5    code5_src  code5  1k
Rcode4    code4_src  code4  1k
Rcode3    code3_src  code3  1k
Rcode2    code2_src  code2  1k
Rcode1    code1_src  code1  1k
Rcode0    code0_src  code0  1k

Vpump     pump_drive  0  PWL(0 {vdd} {t_off} {vdd} {t_off+edge} 0 {t_on} 0 {t_on+edge} {vdd})
Rpump     pump_drive  pump_src  1k
Xpump_buf 0  vdd_load  pump_src  pump_en  BUFx2_ASAP7_75t_R

Vlow      low   0  DC 0
Vhigh     high  0  DC {vdd}
Xup_buf   0  vdd_load  low   up   BUFx2_ASAP7_75t_R
Xupb_buf  0  vdd_load  high  upb  BUFx2_ASAP7_75t_R
Xdn_buf   0  vdd_load  low   dn   BUFx2_ASAP7_75t_R
Xdnb_buf  0  vdd_load  high  dnb  BUFx2_ASAP7_75t_R

Ven       en_src   0  DC {vdd}
Vpre      pre_src  0  DC {vdd}
Xen_buf   0  vdd_load  en_src   en   BUFx2_ASAP7_75t_R
Xpre_buf  0  vdd_load  pre_src  pre  BUFx2_ASAP7_75t_R

* ---- blocks under test ---------------------------------------------------------
Xbias  en pre ibias_cp ibias_alf vlo vmid vhi vpa vpb vdd 0  ulualf_bias
Xcp    up upb dn dnb code5 code4 code3 code2 code1 code0 pump_en ibias_cp vcp vref
+      vdd 0  ulualf_cp

* ---- loop filter ---------------------------------------------------------------
* Presets off, VPRE on the bias block's VMID tap. The integrator has no DC
* operating point of its own, so 1 MOhm holds VCTRL at mid-supply until 1 ns.
Vpreset   preset_src  0  DC 0
Rfollow   preset_src  pre_follow  1k
Rcharge   preset_src  pre_charge  1k
Vhold     hold        vcp         DC {0.5*vdd - 0.37}
Rhold     hold_sw     hold        1Meg
Shold     vctrl       hold_sw     hold_on 0 hold_switch
Vhold_on  hold_on     0           PWL(0 1 1n 1 1.01n 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15

Xalf  vcp vref vmid pre_follow pre_charge ibias_alf vctrl vdd 0  ulualf_alf

* ---- VCTRL load ----------------------------------------------------------------
* Stand-ins, as in the alf bench: nMOS gate for the ring's control gates and
* the comparators' two input filters.
Nring_standin  vdd_load  vctrl  0  0  nmos_lvt l=21n nfin=4 nf=28 asej=4.331e-14 adej=4.043e-14 psej=3.615e-06 pdej=3.374e-06
Rcmp_hi   vctrl      cmp_hi_in  {40k * rscale}
Ccmp_hi   cmp_hi_in  0          {250f * cscale}
Rcmp_lo   vctrl      cmp_lo_in  {40k * rscale}
Ccmp_lo   cmp_lo_in  0          {250f * cscale}

* ---- wire loads ----------------------------------------------------------------
Cw_code5      code5      0  {1f * wire * cscale}
Cw_code4      code4      0  {1f * wire * cscale}
Cw_code3      code3      0  {1f * wire * cscale}
Cw_code2      code2      0  {1f * wire * cscale}
Cw_code1      code1      0  {1f * wire * cscale}
Cw_code0      code0      0  {1f * wire * cscale}
Cw_pump_en    pump_en    0  {1f * wire * cscale}
Cw_up         up         0  {1f * wire * cscale}
Cw_upb        upb        0  {1f * wire * cscale}
Cw_dn         dn         0  {1f * wire * cscale}
Cw_dnb        dnb        0  {1f * wire * cscale}
Cw_en         en         0  {1f * wire * cscale}
Cw_pre        pre        0  {1f * wire * cscale}
Cw_ibias_cp   ibias_cp   0  {1f * wire * cscale}
Cw_ibias_alf  ibias_alf  0  {1f * wire * cscale}
Cw_vlo        vlo        0  {1f * wire * cscale}
Cw_vmid       vmid       0  {1f * wire * cscale}
Cw_vhi        vhi        0  {1f * wire * cscale}
Cw_vpa        vpa        0  {1f * wire * cscale}
Cw_vpb        vpb        0  {1f * wire * cscale}
Cw_vcp        vcp        0  {1f * wire * cscale}
Cw_vref       vref       0  {2f * wire * cscale}
Cw_vctrl      vctrl      0  {2f * wire * cscale}

.options method=trap reltol=1e-4

.control

* ---- codes 32 and 63 -------------------------------------------------------------
* Every selected DAC bit adds its gate charge to the kick, so code 63 is the
* largest. Each code is set by its parameter and solved from a reset circuit.
let before_off = t_off - 0.1n
let before_on = t_on - 0.1n
let end_off = t_off + 36n
let end_on = t_on + 36n
let drift_from = t_on - 10.1n
let settled_on = t_on + 30n

foreach code 32 63
  alterparam code = $code
  reset

  save v(vref) v(vctrl) v(vcp) v(ibias_cp) v(pump_en)
  tran 1p $&t_stop 0 5p
  let last = length(time) - 1
  if time[last] < t_stop * 0.999999
    echo "error: transient stopped at $&time[$&last] s"
  end

* Moves against the level 0.1 ns before each edge, over 36 ns after it. The
* drift of VCTRL over the 10 ns before the rise is printed beside them.
  meas tran vref_off_start find v(vref) at=$&before_off > /dev/null
  meas tran vref_off_max max v(vref) from=$&t_off to=$&end_off > /dev/null
  meas tran vref_off_min min v(vref) from=$&t_off to=$&end_off > /dev/null
  meas tran vctrl_off_start find v(vctrl) at=$&before_off > /dev/null
  meas tran vctrl_off_max max v(vctrl) from=$&t_off to=$&end_off > /dev/null
  meas tran vctrl_off_min min v(vctrl) from=$&t_off to=$&end_off > /dev/null
  meas tran vref_on_start find v(vref) at=$&before_on > /dev/null
  meas tran vref_on_max max v(vref) from=$&t_on to=$&end_on > /dev/null
  meas tran vref_on_min min v(vref) from=$&t_on to=$&end_on > /dev/null
  meas tran vref_on_end find v(vref) at=$&settled_on > /dev/null
  meas tran vctrl_on_start find v(vctrl) at=$&before_on > /dev/null
  meas tran vctrl_on_max max v(vctrl) from=$&t_on to=$&end_on > /dev/null
  meas tran vctrl_on_min min v(vctrl) from=$&t_on to=$&end_on > /dev/null
  meas tran vctrl_on_end find v(vctrl) at=$&settled_on > /dev/null
  meas tran vctrl_drift_start find v(vctrl) at=$&drift_from > /dev/null
  meas tran ibias_on_start find v(ibias_cp) at=$&before_on > /dev/null
  meas tran ibias_on_min min v(ibias_cp) from=$&t_on to=$&end_on > /dev/null

  let value = vref_on_start
  echo "vref_code{$code}_v = $&value"
  let value = 1000 * (vref_on_max - vref_on_start)
  echo "vref_on_rise_code{$code}_mv = $&value"
  let value = 1000 * (vref_on_min - vref_on_start)
  echo "vref_on_fall_code{$code}_mv = $&value"
  let value = 1000 * (vref_on_end - vref_on_start)
  echo "vref_on_30ns_code{$code}_mv = $&value"
  let value = 1000 * (vctrl_on_max - vctrl_on_start)
  echo "vctrl_on_rise_code{$code}_mv = $&value"
  let value = 1000 * (vctrl_on_min - vctrl_on_start)
  echo "vctrl_on_fall_code{$code}_mv = $&value"
  let value = 1000 * (vctrl_on_end - vctrl_on_start)
  echo "vctrl_on_30ns_code{$code}_mv = $&value"
  let value = 1000 * (ibias_on_min - ibias_on_start)
  echo "ibias_on_dip_code{$code}_mv = $&value"
  let value = 1000 * (vctrl_on_start - vctrl_drift_start)
  echo "vctrl_drift_10ns_code{$code}_mv = $&value"
  let value = 1000 * (vref_off_max - vref_off_start)
  echo "vref_off_rise_code{$code}_mv = $&value"
  let value = 1000 * (vref_off_min - vref_off_start)
  echo "vref_off_fall_code{$code}_mv = $&value"
  let value = 1000 * (vctrl_off_max - vctrl_off_start)
  echo "vctrl_off_rise_code{$code}_mv = $&value"
  let value = 1000 * (vctrl_off_min - vctrl_off_start)
  echo "vctrl_off_fall_code{$code}_mv = $&value"

  set wr_singlescale
  wrdata waves_code{$code}.txt v(vref) v(vctrl) v(vcp) v(ibias_cp) v(pump_en)
end

.endc
.end
