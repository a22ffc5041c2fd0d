div bench: ratio and start-up at M = 4 to 8, speed range, CLK_DIV2 and power
* ==============================================================================
*  div.sp
*  Divider ratio, start-up, speed range and power
* ==============================================================================

.include corner.spice
.include ip/ulualf_outbuf.spice
.include ip/ulualf_div.spice

* ---- settings ------------------------------------------------------------------
* fin is the ring frequency, mK the bits of M and sK the flop states that the
* operating point is held at. The control section changes them run by run.
.param fin  = 5g
.param edge = 18p
.param m3 = 1  m2 = 0  m1 = 0  m0 = 0
.param s1 = 0  s2 = 1  s3 = 1  s4 = 1

* ---- supplies ------------------------------------------------------------------
* The divider has a meter of its own, and the kit cells a supply of their own.
VDD        vdd       0         {vdd}
Vmeter     vdd       vdd_div   0
VDDL       vddl      0         {vdd}

* ---- ring phases ---------------------------------------------------------------
* P0 starts high, so DIV_IN starts low and the divider clock is low at t = 0.
Vp_src     p_src     0         PULSE({vdd} 0 0 {edge} {edge} {0.5/fin-edge} {1/fin})
Vn_src     n_src     0         PULSE(0 {vdd} 0 {edge} {edge} {0.5/fin-edge} {1/fin})
Rp         p_src     P0        200
Rn         n_src     N0        200
Cw_p0      P0        0         {1f * wire * cscale}
Cw_n0      N0        0         {1f * wire * cscale}

* ---- output buffer and its CLK_OUT load -----------------------------------------
Xoutbuf    P0 N0 CLK_OUT DIV_IN vdd 0 ulualf_outbuf
Cw_clk_out CLK_OUT   0         {5f * wire * cscale}
Xtree1     0 vddl CLK_OUT tree1 BUFx4_ASAP7_75t_R
Xtree2     0 vddl CLK_OUT tree2 BUFx4_ASAP7_75t_R
Xtree3     0 vddl CLK_OUT tree3 BUFx4_ASAP7_75t_R
Xtree4     0 vddl CLK_OUT tree4 BUFx4_ASAP7_75t_R
Cw_tree1   tree1     0         {1f * wire * cscale}
Cw_tree2   tree2     0         {1f * wire * cscale}
Cw_tree3   tree3     0         {1f * wire * cscale}
Cw_tree4   tree4     0         {1f * wire * cscale}
Cw_div_in  DIV_IN    0         {1f * wire * cscale}

* ---- M, static through 1 kOhm ------------------------------------------------------
Vm3        m3_src    0         {m3 * vdd}
Vm2        m2_src    0         {m2 * vdd}
Vm1        m1_src    0         {m1 * vdd}
Vm0        m0_src    0         {m0 * vdd}
Rm3        m3_src    M3        1k
Rm2        m2_src    M2        1k
Rm1        m1_src    M1        1k
Rm0        m0_src    M0        1k
Cw_m3      M3        0         {1f * wire * cscale}
Cw_m2      M2        0         {1f * wire * cscale}
Cw_m1      M1        0         {1f * wire * cscale}
Cw_m0      M0        0         {1f * wire * cscale}

* ---- device under test -----------------------------------------------------------
Xdiv       DIV_IN M3 M2 M1 M0 FB CLK_DIV2 vdd_div 0 ulualf_div

* The flop states are held in the operating point with e2 high, that is with the
* divider clock low, so that no flop output drives against them.
.ic v(xdiv.state1)={s1 * vdd} v(xdiv.state2)={s2 * vdd} v(xdiv.state3)={s3 * vdd}
.ic v(xdiv.state4)={s4 * vdd} v(xdiv.e2)={vdd}

* ---- FB and CLK_DIV2 loads -------------------------------------------------------
* Stand-in for the pfd FB input: its two 2-fin input inverters. The pfd itself
* is left out because its operating point fails at ff from some divider states.
Nfb1n      fb_b      FB        0     0     nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nfb1p      fb_b      FB        vdd   vdd   pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nfb2n      fb_clk    fb_b      0     0     nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nfb2p      fb_clk    fb_b      vdd   vdd   pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Cw_fb      FB        0         {1f * wire * cscale}
Cw_fb_b    fb_b      0         {0.15f * wire * cscale}
Cfb_clk    fb_clk    0         {0.5f * cscale}
Xlogic     0 vddl CLK_DIV2 logic_clk BUFx2_ASAP7_75t_R
Cw_div2    CLK_DIV2  0         {1f * wire * cscale}
Cw_logic   logic_clk 0         {1f * wire * cscale}

* 10 GOhm node shunts: with junction areas the operating point of the CLK_DIV2
* run failed at ff, -40 C and 0.735 V with slow passives, and the 1 GHz run
* miscounted there, both without them.
.options method=trap rshunt=1e10

.control
save v(FB) v(CLK_DIV2) v(vdd) i(Vmeter)

* Vectors that must outlive a run are made before the first one.
let index = 1
let frequency = 0
let target = 0
let stop = 0
let step = 0
let first = 0
let previous = 0
let next = 0
let period_index = 0
let last_wrong = 0
let fastest = 0
let failed = 0
let speed_index = 1
let code_index = 0

set codes    = ( 4 5 6 7 8 )
set bits3    = ( 0 0 0 0 1 )
set bits2    = ( 1 1 1 1 0 )
set bits1    = ( 0 0 1 1 0 )
set bits0    = ( 0 1 0 1 0 )

* ---- ratio and start-up ----------------------------------------------------------
* Each M runs at its own lock frequency (625 MHz times M) from the flop state
* that takes longest to reach its cycle. The ratio is correct when every FB
* period after the third is 2M input periods, to a quarter period, and six
* periods are read.
set starts1  = ( 1 1 0 1 0 )
set starts2  = ( 1 0 1 0 1 )
set starts3  = ( 0 0 1 0 1 )
set starts4  = ( 1 1 1 1 1 )
repeat 5
  set position = "$&index"
  set code = $codes[$position]
  alterparam m3 = $bits3[$position]
  alterparam m2 = $bits2[$position]
  alterparam m1 = $bits1[$position]
  alterparam m0 = $bits0[$position]
  alterparam s1 = $starts1[$position]
  alterparam s2 = $starts2[$position]
  alterparam s3 = $starts3[$position]
  alterparam s4 = $starts4[$position]
  let frequency = 625e6 * $code
  alterparam fin = $&frequency
  reset
  let target = 2 * $code
  let stop = (7 * target + 20) / frequency
  let step = 4e-12
  tran $&step $&stop 0 $&step
  let end_time = 0.999 * stop
  meas tran end_check find v(FB) at=$&end_time > /dev/null

  * FB rising edges, interpolated, in time order
  let half = v(vdd)[0] / 2
  let count = length(time)
  let before = v(FB)[0,count-2]
  let after = v(FB)[1,count-1]
  let early = time[0,count-2]
  let late = time[1,count-1]
  let crossing = (before lt half) * (after ge half)
  let edges = crossing * (early + (late - early) * (half - before) / (after - before + 1e-30)) + (1 - crossing)
  let first = vecmin(edges)
  let previous = first
  let edges = edges + (edges le previous)
  let period_index = 1
  let last_wrong = 0
  repeat 6
    let next = vecmin(edges)
    let edges = edges + (edges le next)
    if abs((next - previous) * frequency - target) gt 0.25
      let last_wrong = period_index
    end
    let previous = next
    let period_index = period_index + 1
  end
  let ok = last_wrong le 3
  echo div_ok_m$code = $&ok
  echo div_start_periods_m$code = $&last_wrong

  * CLK_DIV2 frequency and power over whole FB periods, M = 8 at 5 GHz
  if $code = 8
    let before = v(CLK_DIV2)[0,count-2]
    let after = v(CLK_DIV2)[1,count-1]
    let crossing = (before lt half) * (after ge half)
    let times = crossing * (early + (late - early) * (half - before) / (after - before + 1e-30))
    let rises = mean(crossing) * length(crossing)
    let span = vecmax(times) - vecmin(times + (1 - crossing))
    let clk_div2 = (rises - 1) / span / 1e9
    echo clk_div2_ghz = $&clk_div2
    meas tran supply avg i(Vmeter) from=$&first to=$&previous > /dev/null
    let power = supply * v(vdd)[0] * 1e6
    echo div_power_5g_uw = $&power
  end
  let index = index + 1
end

* ---- speed range -------------------------------------------------------------------
* M = 5 from one fixed start, up the list to the first failure. The list ends
* at 24 GHz, so a top figure of 24 means at least 24.
alterparam s1 = 0
alterparam s2 = 0
alterparam s3 = 0
alterparam s4 = 0
set speeds = ( 9e9 14e9 19e9 24e9 )
repeat 4
  set position = "$&speed_index"
  let frequency = $speeds[$position]
  let code_index = 2
  repeat 1
    if failed = 0
      set position = "$&code_index"
      set code = $codes[$position]
      alterparam m3 = $bits3[$position]
      alterparam m2 = $bits2[$position]
      alterparam m1 = $bits1[$position]
      alterparam m0 = $bits0[$position]
      alterparam fin = $&frequency
      reset
      let target = 2 * $code
      let stop = (6 * target + 20) / frequency
      let step = 1 / frequency / 50
      tran $&step $&stop 0 $&step
      let end_time = 0.999 * stop
      meas tran end_check find v(FB) at=$&end_time > /dev/null
      let half = v(vdd)[0] / 2
      let count = length(time)
      let before = v(FB)[0,count-2]
      let after = v(FB)[1,count-1]
      let early = time[0,count-2]
      let late = time[1,count-1]
      let crossing = (before lt half) * (after ge half)
      let edges = crossing * (early + (late - early) * (half - before) / (after - before + 1e-30)) + (1 - crossing)
      let previous = vecmin(edges)
      let edges = edges + (edges le previous)
      let period_index = 1
      let last_wrong = 0
      repeat 5
        let next = vecmin(edges)
        let edges = edges + (edges le next)
        if abs((next - previous) * frequency - target) gt 0.25
          let last_wrong = period_index
        end
        let previous = next
        let period_index = period_index + 1
      end
      if last_wrong gt 2
        let failed = 1
      end
    end
    let code_index = code_index + 3
  end
  if failed = 0
    let fastest = frequency / 1e9
  end
  let speed_index = speed_index + 1
end
echo div_fmax_ghz = $&fastest

* ---- lowest frequency ----------------------------------------------------------
* At 1 GHz each dynamic node is held longest. The step is 2 ps, since 20 ps
* steps stop the run with a time step too small, and so did 4 ps at ss once
* every device carried its junctions.
alterparam m3 = 0
alterparam m2 = 1
alterparam m1 = 0
alterparam m0 = 0
alterparam fin = 1e9
reset
let frequency = 1e9
let stop = 68 / frequency
let step = 2e-12
tran $&step $&stop 0 $&step
let end_time = 0.999 * stop
meas tran end_check find v(FB) at=$&end_time > /dev/null
let half = v(vdd)[0] / 2
let count = length(time)
let before = v(FB)[0,count-2]
let after = v(FB)[1,count-1]
let early = time[0,count-2]
let late = time[1,count-1]
let crossing = (before lt half) * (after ge half)
let edges = crossing * (early + (late - early) * (half - before) / (after - before + 1e-30)) + (1 - crossing)
let previous = vecmin(edges)
let edges = edges + (edges le previous)
let last_wrong = 0
let period_index = 1
repeat 5
  let next = vecmin(edges)
  let edges = edges + (edges le next)
  if abs((next - previous) * frequency - 8) gt 0.25
    let last_wrong = period_index
  end
  let previous = next
  let period_index = period_index + 1
end
let ok = last_wrong le 2
echo div_ok_1ghz = $&ok
.endc

.end
