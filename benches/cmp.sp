cmp bench: window decisions, VCTRL kickback, clock-to-output delay and power
* ==============================================================================
*  cmp.sp
*  Window comparator decisions, kickback, delay and power
* ==============================================================================

.include corner.spice
.include ip/ulualf_pfd.spice
.include ip/ulualf_cmp.spice

* ---- supplies ----------------------------------------------------------------
* The block has a supply source of its own so that its power is read alone.
VDD       vdd        0  {vdd}
VDD_CMP   vdd_cmp    0  {vdd}

* ---- reference and strobe ----------------------------------------------------
* FB is fed the reference itself, so the pfd runs as in lock.
Vref_src  ref_src    0          PULSE(0 {vdd} 1n 30p 30p 1.57n 3.2n)
Rref      ref_src    ref_in     200
Cref      ref_in     0          {5f * wire * cscale}
Rfb       ref_src    fb         200
Cfb       fb         0          {1f * wire * cscale}
Xpfd      ref_in fb up upb dn dnb clk_ref vdd 0 ulualf_pfd
Cup       up         0          {1f * wire * cscale}
Cupb      upb        0          {1f * wire * cscale}
Cdn       dn         0          {1f * wire * cscale}
Cdnb      dnb        0          {1f * wire * cscale}
Cclk_ref  clk_ref    0          {1f * wire * cscale}

* ---- logic inputs (stand-in) ---------------------------------------------------
* Input stage of BUFx2_ASAP7_75t_R on CLK_REF, CMP_HI and CMP_LO. The kit cell
* itself is left out because its extracted netlist costs more CPU than the block.
Nlogic_clk_n  logic_clk  clk_ref  0    0    nmos_rvt l=20n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nlogic_clk_p  logic_clk  clk_ref  vdd  vdd  pmos_rvt l=20n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nlogic_hi_n   logic_hi   cmp_hi   0    0    nmos_rvt l=20n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nlogic_hi_p   logic_hi   cmp_hi   vdd  vdd  pmos_rvt l=20n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nlogic_lo_n   logic_lo   cmp_lo   0    0    nmos_rvt l=20n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nlogic_lo_p   logic_lo   cmp_lo   vdd  vdd  pmos_rvt l=20n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Clogic_clk    logic_clk  0        0.5f
Clogic_hi     logic_hi   0        0.5f
Clogic_lo     logic_lo   0        0.5f
Ccmp_hi       cmp_hi     0        {1f * wire * cscale}
Ccmp_lo       cmp_lo     0        {1f * wire * cscale}

* ---- control voltage -----------------------------------------------------------
* Two runs, one at each threshold (side 1 upper, side 0 lower). Each starts
* settled 3 mV outside the window, steps 6 mV to inside, then goes to the far
* end of the control range and, in the upper run, to VMID. 300 Ohm stands for
* the op-amp output.
.param side     = 1
.param outside  = {side ? 0.7*vdd+3m : 0.3*vdd-3m}
.param inside   = {side ? 0.7*vdd-3m : 0.3*vdd+3m}
.param far      = {side ? vdd-0.08 : 0.08}
Vctrl_src vctrl_src 0 PWL(
+   0        {outside}     30n      {outside}
+   30.5n    {inside}      100n     {inside}
+   100.5n   {far}         145n     {far}
+   145.5n   {0.5*vdd}     185n     {0.5*vdd})
Rctrl     vctrl_src  vctrl      300
Cctrl     vctrl      0          {2f * wire * cscale}

* ---- thresholds ----------------------------------------------------------------
Vhi_src   vhi_src    0          {0.7*vdd}
Rhi       vhi_src    vhi        20k
Chi       vhi        0          {1f * wire * cscale}
Vlo_src   vlo_src    0          {0.3*vdd}
Rlo       vlo_src    vlo        20k
Clo       vlo        0          {1f * wire * cscale}

* ---- block under test ----------------------------------------------------------
Xcmp      vctrl vlo vhi clk_ref cmp_hi cmp_lo vdd_cmp 0 ulualf_cmp

.options method=trap
.save v(vdd) v(clk_ref) v(vctrl) v(vctrl_src) v(cmp_hi) v(cmp_lo) i(vdd_cmp)

.control
set num_threads=1
set power_max = 0
set kick_max = 0
set ripple_max = 0

foreach side 1 0
  alterparam side = $side
  reset

  * A 2 ps ceiling on the step avoids the timestep failures that ASAP7
  * devices show on fast edges with longer steps.
  if $side eq 1
    set stop = 185n
  else
    set stop = 145n
  end
  tran 2p $stop 0 2p

  * ---- run length --------------------------------------------------------------
  let last = time[length(time) - 1]
  if last lt $stop * 0.999999
    echo "error: run stopped at $&last s"
    quit 1
  end

  * ---- decisions ---------------------------------------------------------------
  * Each point is judged on its last 8 strobes, each sampled 2.6 ns after
  * the strobe.
  let half = v(vdd)[0] / 2
  if $side eq 1
    compose point_end values 30n 100n 145n 185n
    compose expect_hi values 1   0    1    0
    compose expect_lo values 0   0    0    0
  else
    compose point_end values 30n 100n 145n
    compose expect_hi values 0   0    0
    compose expect_lo values 1   0    1
  end
  compose ok values 0 0 0 0
  let point = 0
  while point lt length(point_end)
    let stop_at = point_end[point]
    let first = floor((stop_at - 0.1n - 1n - 2.6n) / 3.2n) - 7
    let strobe = first
    while strobe lt first + 8
      let at_time = 1n + strobe * 3.2n + 2.6n
      meas tran sample_hi find v(cmp_hi) at=$&at_time > /dev/null
      meas tran sample_lo find v(cmp_lo) at=$&at_time > /dev/null
      let want_hi = expect_hi[point]
      let want_lo = expect_lo[point]
      let got_hi = sample_hi gt half
      let got_lo = sample_lo gt half
      if (got_hi eq want_hi) and (got_lo eq want_lo)
        let ok[point] = ok[point] + 1
      end
      let strobe = strobe + 1
    end
    let point = point + 1
  end
  let ok_outside = ok[0]
  let ok_inside  = ok[1]
  let ok_far     = ok[2]
  let ok_mid     = ok[3]
  if $side eq 1
    set ok_vhi_plus_3mv = "$&ok_outside"
    set ok_vhi_minus_3mv = "$&ok_inside"
    set ok_far_high = "$&ok_far"
    set ok_mid = "$&ok_mid"
  else
    set ok_vlo_minus_3mv = "$&ok_outside"
    set ok_vlo_plus_3mv = "$&ok_inside"
    set ok_far_low = "$&ok_far"
  end

  * ---- kickback on VCTRL -------------------------------------------------------
  * Peak departure of VCTRL from its source over the judged strobes of the
  * two threshold points, where the input filters have settled.
  let offset = v(vctrl) - v(vctrl_src)
  let departure = abs(offset)
  meas tran kick_outside max departure from=4n to=30n > /dev/null
  meas tran kick_inside  max departure from=74n to=100n > /dev/null
  let kick = kick_outside
  if kick_inside gt kick
    let kick = kick_inside
  end
  if kick gt $kick_max
    set kick_max = "$&kick"
  end

  * Reference-frequency part of the departure, over the last 8 periods of
  * the inside point
  let phase = 2 * pi * 312.5e6 * time
  let offset_cos = offset * cos(phase)
  let offset_sin = offset * sin(phase)
  meas tran part_cos integ offset_cos from=74.4n to=100n > /dev/null
  meas tran part_sin integ offset_sin from=74.4n to=100n > /dev/null
  let ripple = 2 / 25.6n * sqrt(part_cos^2 + part_sin^2)
  if ripple gt $ripple_max
    set ripple_max = "$&ripple"
  end

  * ---- clock to output ---------------------------------------------------------
  * The step to inside flips the output on a strobe that sees the filtered
  * input at most about 1 mV past the threshold (slow case). The step to the
  * far end flips it back with tens of mV (fast case).
  meas tran clock_first when v(clk_ref)=$&half rise=1 > /dev/null
  if $side eq 1
    meas tran edge_slow when v(cmp_hi)=$&half fall=1 td=30n > /dev/null
    meas tran edge_fast when v(cmp_hi)=$&half rise=1 td=100n > /dev/null
  else
    meas tran edge_slow when v(cmp_lo)=$&half fall=1 td=30n > /dev/null
    meas tran edge_fast when v(cmp_lo)=$&half rise=1 td=100n > /dev/null
  end
  let delay_slow = (edge_slow - clock_first - floor((edge_slow - clock_first) / 3.2n) * 3.2n) * 1e12
  let delay_fast = (edge_fast - clock_first - floor((edge_fast - clock_first) / 3.2n) * 3.2n) * 1e12
  if $side eq 1
    set clk_to_hi_fall_ps = "$&delay_slow"
    set clk_to_hi_rise_ps = "$&delay_fast"
  else
    set clk_to_lo_fall_ps = "$&delay_slow"
    set clk_to_lo_rise_ps = "$&delay_fast"
  end

  * ---- power -------------------------------------------------------------------
  meas tran supply_current avg i(vdd_cmp) from=5n to=$stop > /dev/null
  let power = -supply_current * v(vdd)[0] * 1e6
  if power gt $power_max
    set power_max = "$&power"
  end
end

* ---- figures -------------------------------------------------------------------
echo "strobes_per_point = 8"
echo "ok_vhi_plus_3mv = $ok_vhi_plus_3mv"
echo "ok_vhi_minus_3mv = $ok_vhi_minus_3mv"
echo "ok_vlo_plus_3mv = $ok_vlo_plus_3mv"
echo "ok_vlo_minus_3mv = $ok_vlo_minus_3mv"
echo "ok_far_high = $ok_far_high"
echo "ok_far_low = $ok_far_low"
echo "ok_mid = $ok_mid"
let kick_uv = $kick_max * 1e6
echo "vctrl_kick_peak_uv = $&kick_uv"
let ripple_uv = $ripple_max * 1e6
echo "vctrl_ripple_fref_uv = $&ripple_uv"
echo "clk_to_hi_rise_ps = $clk_to_hi_rise_ps"
echo "clk_to_hi_fall_ps = $clk_to_hi_fall_ps"
echo "clk_to_lo_rise_ps = $clk_to_lo_rise_ps"
echo "clk_to_lo_fall_ps = $clk_to_lo_fall_ps"
echo "power_uw = $power_max"
.endc

.end
