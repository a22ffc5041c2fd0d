alf bench: op-amp inside the filter, transfer impedance and presets
* ==============================================================================
*  alf.sp
*  Loop filter gain, transfer impedance and preset settling
* ==============================================================================

.include corner.spice
.include ip/ulualf_alf.spice
.include ip/ulualf_bias.spice
.include ip/ulualf_cp.spice
.include ip/ulualf_band_dac.spice
.include ip/ulualf_ring.spice
.include ip/ulualf_outbuf.spice
.include ip/ulualf_div.spice
.include ip/ulualf_cmp.spice

* ---- supplies ------------------------------------------------------------------
* The alf has a source of its own so that its current is read alone.
VDD        vdd        0           {vdd}
VDD_LOAD   vdd_load   0           {vdd}

* ---- logic levels, through kit buffers -------------------------------------------
* The bias block and the pump are enabled, the bias presets are off and the
* pump's switches idle, as the detector leaves them between pulses.
Vhigh      high_src   0           {vdd}
Xen_buf    0 vdd_load high_src en          BUFx2_ASAP7_75t_R
Xpre_buf   0 vdd_load 0        pre         BUFx2_ASAP7_75t_R
Xpump_buf  0 vdd_load high_src pump_en     BUFx2_ASAP7_75t_R
Xup_buf    0 vdd_load 0        up          BUFx2_ASAP7_75t_R
Xupb_buf   0 vdd_load high_src upb         BUFx2_ASAP7_75t_R
Xdn_buf    0 vdd_load 0        dn          BUFx2_ASAP7_75t_R
Xdnb_buf   0 vdd_load high_src dnb         BUFx2_ASAP7_75t_R

* ---- bias and pump -----------------------------------------------------------------
* The pump runs at code 32 and its replica gives VREF. Vref_drive is the AC
* input of the op-amp loop run and carries no DC.
Rcode5     high_src   code5       1k
Rcode4     0          code4       1k
Rcode3     0          code3       1k
Rcode2     0          code2       1k
Rcode1     0          code1       1k
Rcode0     0          code0       1k
Xbias      en pre ibias_cp ibias_alf vlo vmid vhi vpa vpb vdd_load 0 ulualf_bias
Xcp        up upb dn dnb code5 code4 code3 code2 code1 code0 pump_en ibias_cp vcp
+          vref_replica vdd_load 0 ulualf_cp
Vref_drive vref_replica vref      DC 0 AC 0

* ---- pump as a current ---------------------------------------------------------
Ipump      0          vcp         DC 0 AC 0

* ---- integrator operating point --------------------------------------------------
* The integrator has no DC feedback of its own. 1 MOhm from VCTRL back to VCP
* sets VCTRL to VREF + Vhold for the .ac runs and the start of the transient,
* and the switch opens it at 1 ns. The control section sets Vhold from the
* replica's VREF, so that VCTRL sits at VMID.
Vhold      hold       vcp         DC 0
Rhold      hold_sw    hold        1Meg
Shold      vctrl      hold_sw     hold_on 0 hold_switch
Vhold_on   hold_on    0           PWL(0 1 1n 1 1.01n 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* ---- preset sequence -------------------------------------------------------------
* From VMID, presets to VHI at 2 ns, VPA at 162 ns and VPB at 322 ns, each held
* for the sequencer's 120 ns. The ladder is 250 Ohm times rscale (300 Ohm at ss).
Vpre_src   pre_src    0           PWL(
+   0        {0.70*vdd}   162n     {0.70*vdd}   162.03n  {0.36*vdd}
+   322n     {0.36*vdd}   322.03n  {0.64*vdd})
Rpre       pre_src    vpre        {250 * rscale}

Vpreset    preset_in  0           PWL(
+   0        0        2n       0        2.03n    {vdd}    122n     {vdd}    122.03n  0
+   162n     0        162.03n  {vdd}    282n     {vdd}    282.03n  0
+   322n     0        322.03n  {vdd}    442n     {vdd}    442.03n  0)
Xfollow_buf 0 vdd_load preset_in pre_follow BUFx2_ASAP7_75t_R
Xcharge_buf 0 vdd_load preset_in pre_charge BUFx2_ASAP7_75t_R

* ---- block under test ------------------------------------------------------------
Xalf       vcp vref vpre pre_follow pre_charge ibias_alf vctrl vdd 0 ulualf_alf

* ---- VCTRL load: ring in band 8 and its outputs ----------------------------------
Rband3     high_src   band3       1k
Rband2     0          band2       1k
Rband1     0          band1       1k
Rband0     0          band0       1k
Rfast      0          fast        1k
Xband      band3 band2 band1 band0 fast vband vdd_load 0 ulualf_band_dac
Xring      vctrl vband p3 p2 p1 p0 n3 n2 n1 n0 vdd_load 0 ulualf_ring
Xout       p0 n0 clk_out div_in vdd_load 0 ulualf_outbuf
Xtree1     0 vdd_load clk_out tree1 BUFx4_ASAP7_75t_R
Xtree2     0 vdd_load clk_out tree2 BUFx4_ASAP7_75t_R
Xtree3     0 vdd_load clk_out tree3 BUFx4_ASAP7_75t_R
Xtree4     0 vdd_load clk_out tree4 BUFx4_ASAP7_75t_R
Rm3        high_src   m3          1k
Rm2        0          m2          1k
Rm1        0          m1          1k
Rm0        0          m0          1k

* The divider is attached for the preset transient only. In the operating
* points the free ring rests at its balanced point, where every phase sits at
* one level, and with the divider behind the outbuf's balanced pair no
* operating point converged (tt), even with VCTRL from a source.
.param divider = 0
.if (divider == 1)
Xdiv       div_in m3 m2 m1 m0 fb clk_div2 vdd_load 0 ulualf_div
Xlogic     0 vdd_load clk_div2 logic_clk BUFx2_ASAP7_75t_R
.endif

* ---- VCTRL load: window comparators ----------------------------------------------
* The strobe is the 312.5 MHz reference through 200 Ohm and a kit buffer, low
* at time zero. A PULSE source stalled the time step at one of its corners (tt),
* so the source is a tanh of a cosine, which has none, with edges as steep as a
* 30 ps ramp.
Bclk       clk_src    0           V = {vdd / 2} * (1 - tanh(46.6 * cos(1.963495e9 * time)))
Rclk       clk_src    clk_drive   200
Xclk_buf   0 vdd_load clk_drive clk_ref BUFx2_ASAP7_75t_R
Xcmp       vctrl vlo vhi clk_ref cmp_hi cmp_lo vdd_load 0 ulualf_cmp
Xhi_buf    0 vdd_load cmp_hi hi_logic BUFx2_ASAP7_75t_R
Xlo_buf    0 vdd_load cmp_lo lo_logic BUFx2_ASAP7_75t_R

* ---- wire loads ------------------------------------------------------------------
Cw_en        en          0  {1f * wire * cscale}
Cw_pre       pre         0  {1f * wire * cscale}
Cw_pump_en   pump_en     0  {1f * wire * cscale}
Cw_up        up          0  {1f * wire * cscale}
Cw_upb       upb         0  {1f * wire * cscale}
Cw_dn        dn          0  {1f * wire * cscale}
Cw_dnb       dnb         0  {1f * wire * cscale}
Cw_code5     code5       0  {1f * wire * cscale}
Cw_code4     code4       0  {1f * wire * cscale}
Cw_code3     code3       0  {1f * wire * cscale}
Cw_code2     code2       0  {1f * wire * cscale}
Cw_code1     code1       0  {1f * wire * cscale}
Cw_code0     code0       0  {1f * wire * cscale}
Cw_ibias_cp  ibias_cp    0  {1f * wire * cscale}
Cw_ibias_alf ibias_alf   0  {1f * wire * cscale}
Cw_vlo       vlo         0  {1f * wire * cscale}
Cw_vhi       vhi         0  {1f * wire * cscale}
Cw_vmid      vmid        0  {1f * wire * cscale}
Cw_vpa       vpa         0  {1f * wire * cscale}
Cw_vpb       vpb         0  {1f * wire * cscale}
Cw_vref      vref        0  {2f * wire * cscale}
Cw_vcp       vcp         0  {1f * wire * cscale}
Cw_vpre      vpre        0  {1f * wire * cscale}
Cw_follow    pre_follow  0  {1f * wire * cscale}
Cw_charge    pre_charge  0  {1f * wire * cscale}
Cw_vctrl     vctrl       0  {2f * wire * cscale}
Cw_band3     band3       0  {1f * wire * cscale}
Cw_band2     band2       0  {1f * wire * cscale}
Cw_band1     band1       0  {1f * wire * cscale}
Cw_band0     band0       0  {1f * wire * cscale}
Cw_fast      fast        0  {1f * wire * cscale}
Cw_vband     vband       0  {2f * wire * cscale}
Cw_p0        p0          0  {1f * wire * cscale}
Cw_n0        n0          0  {1f * wire * cscale}
Cw_p1        p1          0  {0.15f * wire * cscale}
Cw_p2        p2          0  {0.15f * wire * cscale}
Cw_p3        p3          0  {0.15f * wire * cscale}
Cw_n1        n1          0  {0.15f * wire * cscale}
Cw_n2        n2          0  {0.15f * wire * cscale}
Cw_n3        n3          0  {0.15f * wire * cscale}
Cw_clk_out   clk_out     0  {5f * wire * cscale}
Cw_div_in    div_in      0  {1f * wire * cscale}
Cw_tree1     tree1       0  {1f * wire * cscale}
Cw_tree2     tree2       0  {1f * wire * cscale}
Cw_tree3     tree3       0  {1f * wire * cscale}
Cw_tree4     tree4       0  {1f * wire * cscale}
Cw_m3        m3          0  {1f * wire * cscale}
Cw_m2        m2          0  {1f * wire * cscale}
Cw_m1        m1          0  {1f * wire * cscale}
Cw_m0        m0          0  {1f * wire * cscale}
Cw_fb        fb          0  {1f * wire * cscale}
Cw_clk_div2  clk_div2    0  {1f * wire * cscale}
Cw_logic_clk logic_clk   0  {1f * wire * cscale}
Cw_clk_drive clk_drive   0  {1f * wire * cscale}
Cw_clk_ref   clk_ref     0  {1f * wire * cscale}
Cw_cmp_hi    cmp_hi      0  {1f * wire * cscale}
Cw_cmp_lo    cmp_lo      0  {1f * wire * cscale}
Cw_hi_logic  hi_logic    0  {1f * wire * cscale}
Cw_lo_logic  lo_logic    0  {1f * wire * cscale}

* The ring's phases start the transient in a differential state, so that it
* oscillates from the first cycle.
.ic v(p0)=0 v(n0)={vdd} v(p1)={vdd} v(n1)=0 v(p2)=0 v(n2)={vdd} v(p3)={vdd} v(n3)=0

* reltol is tightened because the preset error is read to 10 uV. The ring's
* tails lie between devices that are off at DC and need rshunt. With the DC
* iteration limit at its default of 100, operating points near VCTRL = 0.08 V
* failed in gmin and source stepping at some hold voltages and passed at others
* (ff), so it is raised to 1000. At ff, -40 C and 0.735 V with slow passives
* every operating point failed with 1 GOhm shunts (a floating node inside the
* UPB buffer cell) and passed with 10 GOhm, while at tt the operating point at
* VCTRL = VDD - 0.08 V fails with 10 GOhm and passes with 1 GOhm. The bench runs
* again with the fallback options where the first run fails, and prints
* fallback_options.
.options method=trap reltol=1e-4 itl1=1000 rshunt=1e10
* fallback options: .options method=trap reltol=1e-4 itl1=1000 rshunt=1e9

.control

* ---- operating point at VMID ---------------------------------------------------
* Vhold is trimmed for the replica's VREF and for the leakage that flows back
* through Rhold.
op
set supply = $&v(vdd)
set hold_shift = 0
repeat 3
  let shift = $hold_shift + 0.5 * $supply - v(vctrl)
  set hold_shift = $&shift
  alter vhold dc = $hold_shift
  op
end
let value = v(vref)
echo "vref_v = $&value"
let value = v(vctrl)
echo "vctrl_v = $&value"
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
alter @vref_drive[acmag] = 1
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
alter @vref_drive[acmag] = 0

* ---- gain at the ends of the output range ------------------------------------------
* Vhold is trimmed for the leakage that flows back through Rhold.
alter @ipump[acmag] = 1
set ends = ( low high )
let top = $supply - 0.08
set targets = ( 0.08 $&top )
foreach index 1 2
  set end = $ends[$index]
  set target = $targets[$index]
  let shift = $hold_shift + $target - 0.5 * $supply
  set end_shift = $&shift
  repeat 10
    alter vhold dc = $end_shift
    op
    let shift = $end_shift + $target - v(vctrl)
    set end_shift = $&shift
  end
  alter vhold dc = $end_shift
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
* The divider goes on DIV_IN for this run, and the reset drops every alter, so
* Vhold is set again and the pump has no AC drive. The ring ripples VCTRL by
* about 0.4 mV peak to peak between presets and 1 mV during them (tt), so each
* error is the mean of VCTRL over four ring cycles from 19.5 ns after release.
alterparam divider = 1
reset
alter vhold dc = $hold_shift
save v(vctrl) v(vpre) v(xalf.sum) v(xalf.rc1) v(vcp) i(vpre_src) v(vdd) v(p0) v(n0)
tran 10p 470n 0 3.95p
let last = time[length(time) - 1]
if last < 470n * 0.999999
  echo "error: preset run stopped at $&last s"
end
set presets = ( vhi vpa vpb )
set releases = ( 122n 282n 442n )
set shares = ( 0.70 0.36 0.64 )
foreach index 1 2 3
  set preset = $presets[$index]
  set release = $releases[$index]
  set share = $shares[$index]
  let start = $release + 19.5n
  meas tran window_from when v(p0)=v(n0) rise=1 from=$&start > /dev/null
  meas tran window_to when v(p0)=v(n0) rise=5 from=$&start > /dev/null
  meas tran vctrl_mean avg v(vctrl) from=$&window_from to=$&window_to > /dev/null
  let error_mv = (vctrl_mean - $share * $supply) * 1e3
  echo "preset_error_{$preset}_mv = $&error_mv"
end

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
