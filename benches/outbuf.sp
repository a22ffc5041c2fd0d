outbuf bench: duty cycle, delay and power at 2.5, 5 and 8 GHz and from the ring
* ==============================================================================
*  outbuf.sp
*  Output buffer duty cycle, delay and power
* ==============================================================================

.include corner.spice
.include ip/ulualf_outbuf.spice
.include ip/ulualf_div.spice
.include ip/ulualf_ring.spice
.include ip/ulualf_band_dac.spice

* ---- settings ------------------------------------------------------------------
* skew delays N0 against P0, as an unequal ring phase pair would. band is the
* ring's band for the second buffer.
.param fin  = 5g
.param edge = 18p
.param skew = 0
.param band = 0
.func  bit(n, k) {floor(n / 2**k) - 2 * floor(n / 2**(k+1))}

* ---- supplies ------------------------------------------------------------------
* The buffer has a meter of its own. Its power includes charging CLK_OUT and
* DIV_IN, but not the kit cells, which have a supply of their own.
VDD        vdd       0         {vdd}
Vmeter     vdd       vdd_out   0
VDDL       vddl      0         {vdd}

* ---- ring phases ---------------------------------------------------------------
Vp_src     p_src     0         PULSE({vdd} 0 0 {edge} {edge} {0.5/fin-edge} {1/fin})
Vn_src     n_src     0         PULSE(0 {vdd} {skew} {edge} {edge} {0.5/fin-edge} {1/fin})
Rp         p_src     P0        200
Rn         n_src     N0        200
Cw_p0      P0        0         {1f * wire * cscale}
Cw_n0      N0        0         {1f * wire * cscale}

* ---- device under test -----------------------------------------------------------
Xoutbuf    P0 N0 CLK_OUT DIV_IN vdd_out 0 ulualf_outbuf

* ---- CLK_OUT load ----------------------------------------------------------------
Cw_clk_out CLK_OUT   0         {5f * wire * cscale}
Xtree1     0 vddl CLK_OUT tree1 BUFx4_ASAP7_75t_R
Xtree2     0 vddl CLK_OUT tree2 BUFx4_ASAP7_75t_R
Xtree3     0 vddl CLK_OUT tree3 BUFx4_ASAP7_75t_R
Xtree4     0 vddl CLK_OUT tree4 BUFx4_ASAP7_75t_R
Cw_tree1   tree1     0         {1f * wire * cscale}
Cw_tree2   tree2     0         {1f * wire * cscale}
Cw_tree3   tree3     0         {1f * wire * cscale}
Cw_tree4   tree4     0         {1f * wire * cscale}

* ---- DIV_OUT load: the divider at M = 8 -----------------------------------------
Cw_div_in  DIV_IN    0         {1f * wire * cscale}
Vm_high    m_high    0         {vdd}
Vm_low     m_low     0         0
Rm3        m_high    M3        1k
Rm2        m_low     M2        1k
Rm1        m_low     M1        1k
Rm0        m_low     M0        1k
Xdiv       DIV_IN M3 M2 M1 M0 FB CLK_DIV2 vdd 0 ulualf_div

* Stand-ins for the pfd FB input inverter and the logic clock buffer.
Nfbn       fb_b      FB        0     0     nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nfbp       fb_b      FB        vdd   vdd   pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Cfb_b      fb_b      0         {0.5f * cscale}
Cw_fb      FB        0         {1f * wire * cscale}
Xlogic     0 vddl CLK_DIV2 logic_clk BUFx2_ASAP7_75t_R
Cw_div2    CLK_DIV2  0         {1f * wire * cscale}
Cw_logic   logic_clk 0         {1f * wire * cscale}

* ---- second buffer, driven by the ring ----------------------------------------
* VCTRL is held at VDD / 2. The copy has the same loads as the first buffer.
Vband3     band3_src 0         {vdd * bit(band, 3)}
Vband2     band2_src 0         {vdd * bit(band, 2)}
Vband1     band1_src 0         {vdd * bit(band, 1)}
Vband0     band0_src 0         {vdd * bit(band, 0)}
Vfast      fast_src  0         0
Rband3     band3_src BAND3     1k
Rband2     band2_src BAND2     1k
Rband1     band1_src BAND1     1k
Rband0     band0_src BAND0     1k
Rfast      fast_src  FAST      1k
Xband      BAND3 BAND2 BAND1 BAND0 FAST VBAND vdd 0 ulualf_band_dac
Vctrl      VCTRL     0         {0.5 * vdd}
Xring      VCTRL VBAND ring_p3 ring_p2 ring_p1 ring_p0 ring_n3 ring_n2 ring_n1 ring_n0 vdd 0 ulualf_ring
Cw_vctrl   VCTRL     0         {2f * wire * cscale}
Cw_vband   VBAND     0         {2f * wire * cscale}
Cw_ring_p0 ring_p0   0         {1f * wire * cscale}
Cw_ring_n0 ring_n0   0         {1f * wire * cscale}
Cw_ring_p1 ring_p1   0         {0.15f * wire * cscale}
Cw_ring_p2 ring_p2   0         {0.15f * wire * cscale}
Cw_ring_p3 ring_p3   0         {0.15f * wire * cscale}
Cw_ring_n1 ring_n1   0         {0.15f * wire * cscale}
Cw_ring_n2 ring_n2   0         {0.15f * wire * cscale}
Cw_ring_n3 ring_n3   0         {0.15f * wire * cscale}

* The phases are held apart in the operating point, so the ring starts at once.
.ic v(ring_p0)=0 v(ring_n0)={vdd} v(ring_p1)={vdd} v(ring_n1)=0
.ic v(ring_p2)=0 v(ring_n2)={vdd} v(ring_p3)={vdd} v(ring_n3)=0

Xoutbuf_ring ring_p0 ring_n0 ring_out ring_div_in vdd 0 ulualf_outbuf
Cw_ring_out  ring_out    0     {5f * wire * cscale}
Xring_tree1  0 vddl ring_out ring_tree1 BUFx4_ASAP7_75t_R
Xring_tree2  0 vddl ring_out ring_tree2 BUFx4_ASAP7_75t_R
Xring_tree3  0 vddl ring_out ring_tree3 BUFx4_ASAP7_75t_R
Xring_tree4  0 vddl ring_out ring_tree4 BUFx4_ASAP7_75t_R
Cw_ring_t1   ring_tree1  0     {1f * wire * cscale}
Cw_ring_t2   ring_tree2  0     {1f * wire * cscale}
Cw_ring_t3   ring_tree3  0     {1f * wire * cscale}
Cw_ring_t4   ring_tree4  0     {1f * wire * cscale}
Cw_ring_div  ring_div_in 0     {1f * wire * cscale}
Xring_div    ring_div_in M3 M2 M1 M0 ring_fb ring_div2 vdd 0 ulualf_div
Nring_fbn    ring_fb_b   ring_fb  0    0    nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nring_fbp    ring_fb_b   ring_fb  vdd  vdd  pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Cring_fb_b   ring_fb_b   0     {0.5f * cscale}
Cw_ring_fb   ring_fb     0     {1f * wire * cscale}
Xring_logic  0 vddl ring_div2 ring_logic_clk BUFx2_ASAP7_75t_R
Cw_ring_d2   ring_div2   0     {1f * wire * cscale}
Cw_ring_lg   ring_logic_clk 0  {1f * wire * cscale}

* The ring's operating point needs a DC path on its floating nodes in some bands.
.options method=trap rshunt=1e9

.control
save v(P0) v(CLK_OUT) v(DIV_IN) v(ring_out) v(ring_div_in) v(vdd) i(Vmeter)

* Vectors that must outlive a run are made before the first one.
let index = 1
let frequency = 0
let stop = 0
let step = 0
let start = 0

* ---- duty cycle, delay and power -----------------------------------------------
* The last case repeats 5 GHz with N0 5 ps late. OUT is in phase with P0, and
* the delay is from P0 rising to CLK_OUT rising, both at VDD / 2. The ring
* copy is read in the first two runs, in its lowest and highest band.
set speeds = ( 2.5e9 5e9 8e9 5e9 )
set skews  = ( 0 0 0 5e-12 )
set labels = ( f2g5 f5g f8g f5g_skew )
set bands  = ( 0 15 15 15 )
repeat 4
  set position = "$&index"
  set label = $labels[$position]
  let frequency = $speeds[$position]
  alterparam fin = $&frequency
  alterparam skew = $skews[$position]
  alterparam band = $bands[$position]
  reset
  let stop = 20 / frequency
  let step = 1 / frequency / 50
  if step gt 4e-12
    let step = 4e-12
  end
  tran $&step $&stop 0 $&step
  let end_time = 0.999 * stop
  meas tran end_check find v(CLK_OUT) at=$&end_time > /dev/null

  let half = v(vdd)[0] / 2
  let start = 10 / frequency
  meas tran out_rise when v(CLK_OUT)=$&half rise=1 td=$&start > /dev/null
  meas tran out_fall when v(CLK_OUT)=$&half fall=1 td=$&out_rise > /dev/null
  meas tran out_next when v(CLK_OUT)=$&half rise=1 td=$&out_fall > /dev/null
  let duty = 100 * (out_fall - out_rise) / (out_next - out_rise)
  echo out_duty_{$label}_pct = $&duty

  meas tran div_rise when v(DIV_IN)=$&half rise=1 td=$&start > /dev/null
  meas tran div_fall when v(DIV_IN)=$&half fall=1 td=$&div_rise > /dev/null
  meas tran div_next when v(DIV_IN)=$&half rise=1 td=$&div_fall > /dev/null
  let duty = 100 * (div_fall - div_rise) / (div_next - div_rise)
  echo div_out_duty_{$label}_pct = $&duty

  meas tran in_rise when v(P0)=$&half rise=1 td=$&start > /dev/null
  meas tran out_after when v(CLK_OUT)=$&half rise=1 td=$&in_rise > /dev/null
  let delay = (out_after - in_rise) * 1e12
  echo delay_{$label}_ps = $&delay

  let window = out_rise + 8 / frequency
  meas tran supply avg i(Vmeter) from=$&out_rise to=$&window > /dev/null
  let power = supply * v(vdd)[0] * 1e6
  echo power_{$label}_uw = $&power

  if index le 2
    set band = $bands[$position]
    meas tran ring_rise when v(ring_out)=$&half rise=1 td=$&start > /dev/null
    meas tran ring_fall when v(ring_out)=$&half fall=1 td=$&ring_rise > /dev/null
    meas tran ring_next when v(ring_out)=$&half rise=1 td=$&ring_fall > /dev/null
    let duty = 100 * (ring_fall - ring_rise) / (ring_next - ring_rise)
    let ring_frequency = 1 / (ring_next - ring_rise) / 1e9
    echo ring_band{$band}_ghz = $&ring_frequency
    echo out_duty_ring_band{$band}_pct = $&duty
    meas tran ring_div_rise when v(ring_div_in)=$&half rise=1 td=$&start > /dev/null
    meas tran ring_div_fall when v(ring_div_in)=$&half fall=1 td=$&ring_div_rise > /dev/null
    meas tran ring_div_next when v(ring_div_in)=$&half rise=1 td=$&ring_div_fall > /dev/null
    let duty = 100 * (ring_div_fall - ring_div_rise) / (ring_div_next - ring_div_rise)
    echo div_out_duty_ring_band{$band}_pct = $&duty
  end
  let index = index + 1
end
.endc

.end
