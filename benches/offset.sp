offset bench: static phase offset of detector and pump in lock timing
* ==============================================================================
*  offset.sp
*  Static phase offset of detector and pump
* ==============================================================================

.include corner.spice
.include ip/ulualf_pfd.spice
.include ip/ulualf_cp.spice
.include ip/ulualf_alf.spice

* ---- timing ------------------------------------------------------------------
* Cycle k has its REF source edge at first + k * period and its FB source edge
* dk later. Cycle 0 lets the detector and the pump's drains settle. FB passes the
* divider's output inverter, so FB reaches its pin 5 to 9 ps after its source.
.param period = 3.2n
.param edge   = 30p
.param first  = 1.6n
.param d0 = 0  d1 = -10p  d2 = -5p  d3 = 0
.func  rise(k, d) {first + k * period + d}
.func  fall(k, d) {first + k * period + d + period / 2}

* ---- supplies ----------------------------------------------------------------
VDD       vdd         0           {vdd}

* ---- reference, 200 Ohm source and the REF_IN route --------------------------
Vref_src  ref_src     0           PULSE(0 {vdd} {first} {edge} {edge} {period/2-edge} {period})
Rref      ref_src     REF_IN      200
Cw_ref_in REF_IN      0           {5f * wire * cscale}

* ---- feedback from the divider's output inverter ------------------------------
* The source is inverted, because the divider's 2-fin inverter drives FB.
Vfb_src   fb_src      0           PWL(0 {vdd}
+ {rise(0,d0)} {vdd} {rise(0,d0)+20p} 0 {fall(0,d0)} 0 {fall(0,d0)+20p} {vdd}
+ {rise(1,d1)} {vdd} {rise(1,d1)+20p} 0 {fall(1,d1)} 0 {fall(1,d1)+20p} {vdd}
+ {rise(2,d2)} {vdd} {rise(2,d2)+20p} 0 {fall(2,d2)} 0 {fall(2,d2)+20p} {vdd}
+ {rise(3,d3)} {vdd} {rise(3,d3)+20p} 0 {fall(3,d3)} 0 {fall(3,d3)+20p} {vdd})
Nfb_p     FB          fb_src      vdd   vdd   pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nfb_n     FB          fb_src      0     0     nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Cw_fb     FB          0           {1f * wire * cscale}

* ---- detector and its CLK_REF load --------------------------------------------
Xpfd      REF_IN FB UP UPB DN DNB CLK_REF vdd 0 ulualf_pfd
Xlogic    0 vdd CLK_REF logic_clk BUFx2_ASAP7_75t_R
Nstrobe_n strobe      CLK_REF     0     0     nmos_lvt l=21n nfin=3 asej=1.997e-15 adej=1.997e-15 psej=1.87e-07 pdej=1.87e-07
Nstrobe_p strobe      CLK_REF     vdd   vdd   pmos_lvt l=21n nfin=3 asej=1.997e-15 adej=1.997e-15 psej=1.87e-07 pdej=1.87e-07
Cclk_ref  CLK_REF     0           {1f * wire * cscale}
Clogic    logic_clk   0           {1f * wire * cscale}
Cstrobe   strobe      0           {0.5f * cscale}
Cw_up     UP          0           {1f * wire * cscale}
Cw_upb    UPB         0           {1f * wire * cscale}
Cw_dn     DN          0           {1f * wire * cscale}
Cw_dnb    DNB         0           {1f * wire * cscale}

* ---- bias currents, the bias block's law ----------------------------------------
Ibias_cp  vdd         ibias_cp    DC {10u * vdd / 0.7 / rscale}
Ibias_alf vdd         ibias_alf   DC {10u * vdd / 0.7 / rscale}
Cw_ibias_cp  ibias_cp   0         {1f * wire * cscale}
Cw_ibias_alf ibias_alf  0         {1f * wire * cscale}

* ---- pump at code 32 -------------------------------------------------------------
Vhigh     code_high   0           {vdd}
Vlow      code_low    0           0
Rcode5    code_high   code5       1k
Rcode4    code_low    code4       1k
Rcode3    code_low    code3       1k
Rcode2    code_low    code2       1k
Rcode1    code_low    code1       1k
Rcode0    code_low    code0       1k
Ren       code_high   en          1k
Xcp       UP UPB DN DNB code5 code4 code3 code2 code1 code0 en ibias_cp vcp_pin vref vdd 0 ulualf_cp

* The pump current is read at its pin, positive into the pump (UP sinks).
Vpin      vcp         vcp_pin     DC 0
Cw_vcp    vcp         0           {1f * wire * cscale}
Cw_vref   vref        0           {2f * wire * cscale}

* ---- loop filter, presets off -----------------------------------------------------
* The integrator has no DC operating point of its own, so VCTRL is tied to VCP
* through 10 kOhm until 1 ns, as in the cp bench.
Vpreset   preset_src  0           DC 0
Rfollow   preset_src  pre_follow  1k
Rcharge   preset_src  pre_charge  1k
Vpre_src  pre_src     0           DC {0.5 * vdd}
Rpre      pre_src     vpre        {250 * rscale}
Cw_vpre   vpre        0           {1f * wire * cscale}

Vhold_on  hold_on     0           PWL(0 1 1n 1 1.01n 0)
Shold     vctrl       hold        hold_on 0  hold_switch
Rhold     hold        vcp         10k
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15

Xalf      vcp vref vpre pre_follow pre_charge ibias_alf vctrl vdd 0 ulualf_alf

* Stand-in for the ring's control gates, about 5 fF of nMOS gate.
Nring_standin  vdd  vctrl  0  0  nmos_lvt l=21n nfin=4 nf=28 asej=4.331e-14 adej=4.043e-14 psej=3.615e-06 pdej=3.374e-06
Cw_vctrl  vctrl       0           {2f * wire * cscale}

.options method=trap itl1=500 itl2=500

.control

* operating point
* As in the pfd bench, a transient from zero leaves both flops idle.
optran 0 0 0 10p 40n 0

* run
tran 1p 14.4n 0 1p
let last = length(time) - 1
if time[last] < 14.39e-9
  echo "error: transient stopped at $&time[$&last] s"
end
let half = v(vdd)[0] / 2
let period = 3.2e-9
let first = 1.6e-9

* offset, charge and widths in each cycle
* Each charge is taken over one whole period from 0.4 ns before the edges.
set labels = ( m10 m5 p0 )
let index = 1
repeat 3
  set position = "$&index"
  set label = $labels[$position]
  let edge_at = first + index * period
  let start = edge_at - 0.4e-9
  let stop = start + period
  meas tran ref_cross when v(REF_IN)=$&half rise=1 td=$&start > /dev/null
  meas tran fb_cross when v(FB)=$&half rise=1 td=$&start > /dev/null
  meas tran up_rise when v(UP)=$&half rise=1 td=$&start > /dev/null
  meas tran up_fall when v(UP)=$&half fall=1 td=$&start > /dev/null
  meas tran dn_rise when v(DN)=$&half rise=1 td=$&start > /dev/null
  meas tran dn_fall when v(DN)=$&half fall=1 td=$&start > /dev/null
  meas tran charge integ i(vpin) from=$&start to=$&stop > /dev/null
  let quiet_start = edge_at + 0.6e-9
  let quiet_stop = edge_at + period - 0.5e-9
  meas tran idle avg i(vpin) from=$&quiet_start to=$&quiet_stop > /dev/null
  meas tran vcp_avg avg v(vcp) from=$&quiet_start to=$&quiet_stop > /dev/null
  meas tran vref_avg avg v(vref) from=$&quiet_start to=$&quiet_stop > /dev/null
  let offset = (fb_cross - ref_cross) * 1e12
  let charge_fc = charge * 1e15
  let difference = (up_fall - up_rise - dn_fall + dn_rise) * 1e12
  let idle_na = idle * 1e9
  let vcp_mv = (vcp_avg - vref_avg) * 1e3
  echo "fb_lag_{$label}_ps = $&offset"
  echo "charge_{$label}_fc = $&charge_fc"
  echo "width_diff_{$label}_ps = $&difference"
  set offset_{$label} = "$&offset"
  set charge_{$label} = "$&charge_fc"
  set difference_{$label} = "$&difference"
  set idle_{$label} = "$&idle_na"
  set vcp_{$label} = "$&vcp_mv"
  let index = index + 1
end

* zeros of the least-squares lines
* The static offset is the FB lag at which the net charge of a cycle is zero.
* The detector's share is the lag at which UP and DN are equally wide at
* mid-supply, and the pump's share is the rest.
let x1 = $offset_m10
let x2 = $offset_m5
let x3 = $offset_p0
let mean_x = (x1 + x2 + x3) / 3
let spread_x = (x1 - mean_x)^2 + (x2 - mean_x)^2 + (x3 - mean_x)^2

let y1 = $charge_m10
let y2 = $charge_m5
let y3 = $charge_p0
let mean_y = (y1 + y2 + y3) / 3
let slope = ((x1 - mean_x) * (y1 - mean_y) + (x2 - mean_x) * (y2 - mean_y) + (x3 - mean_x) * (y3 - mean_y)) / spread_x
let static_offset = mean_x - mean_y / slope

let y1 = $difference_m10
let y2 = $difference_m5
let y3 = $difference_p0
let mean_y = (y1 + y2 + y3) / 3
let gain = ((x1 - mean_x) * (y1 - mean_y) + (x2 - mean_x) * (y2 - mean_y) + (x3 - mean_x) * (y3 - mean_y)) / spread_x
let detector_offset = mean_x - mean_y / gain
let pump_offset = static_offset - detector_offset

* current between pulses and its share
let icp_ua = slope / gain * 1e3
let idle_na = ($idle_m10 + $idle_m5 + $idle_p0) / 3
let idle_offset = -idle_na * 1e-9 * period / (icp_ua * 1e-6) * 1e12
let vcp_mv = ($vcp_m10 + $vcp_m5 + $vcp_p0) / 3

echo "charge_slope_fc_per_ps = $&slope"
echo "width_gain = $&gain"
echo "icp_ua = $&icp_ua"
echo "static_offset_ps = $&static_offset"
echo "detector_offset_ps = $&detector_offset"
echo "pump_offset_ps = $&pump_offset"
echo "idle_na = $&idle_na"
echo "idle_offset_ps = $&idle_offset"
echo "vcp_vref_mv = $&vcp_mv"
.endc

.end
