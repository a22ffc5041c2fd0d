pfd bench: output widths against phase offset, reset pulse, CLK_REF delay and power
* ==============================================================================
*  pfd.sp
*  Phase detector widths, reset pulse, delay and power
* ==============================================================================

.include corner.spice
.include ip/ulualf_pfd.spice
.include ip/ulualf_cp.spice

* ---- timing ------------------------------------------------------------------
* Cycle k has its reference edge at first + k * period and its feedback edge
* offset by dk. Cycle 0 lets the detector settle. The -1 ns cycle comes before
* the +1 ns cycle to keep the feedback edges in order.
.param period = 3.2n
.param edge   = 30p
.param first  = 1.6n
.param d0  = 0      d1  = 0      d2  = 2p     d3  = -2p
.param d4  = 5p     d5  = -5p    d6  = 20p    d7  = -20p
.param d8  = -1n    d9  = 1n
.func  rise(k, d) {first + k * period + d}
.func  fall(k, d) {first + k * period + d + period / 2}

* ---- supplies ----------------------------------------------------------------
* The detector has a meter of its own so that its power is read alone.
VDD       vdd         0           {vdd}
Vmeter    vdd         vdd_pfd     0

* ---- reference and feedback --------------------------------------------------
Vref_src  ref_src     0           PULSE(0 {vdd} {first} {edge} {edge} {period/2-edge} {period})
Rref      ref_src     REF_IN      200
Cref      REF_IN      0           {5f * wire * cscale}

Vfb_src   fb_src      0           PWL(0 0
+ {rise(0,d0)}  0 {rise(0,d0)+edge}   {vdd} {fall(0,d0)}  {vdd} {fall(0,d0)+edge}   0
+ {rise(1,d1)}  0 {rise(1,d1)+edge}   {vdd} {fall(1,d1)}  {vdd} {fall(1,d1)+edge}   0
+ {rise(2,d2)}  0 {rise(2,d2)+edge}   {vdd} {fall(2,d2)}  {vdd} {fall(2,d2)+edge}   0
+ {rise(3,d3)}  0 {rise(3,d3)+edge}   {vdd} {fall(3,d3)}  {vdd} {fall(3,d3)+edge}   0
+ {rise(4,d4)}  0 {rise(4,d4)+edge}   {vdd} {fall(4,d4)}  {vdd} {fall(4,d4)+edge}   0
+ {rise(5,d5)}  0 {rise(5,d5)+edge}   {vdd} {fall(5,d5)}  {vdd} {fall(5,d5)+edge}   0
+ {rise(6,d6)}  0 {rise(6,d6)+edge}   {vdd} {fall(6,d6)}  {vdd} {fall(6,d6)+edge}   0
+ {rise(7,d7)}  0 {rise(7,d7)+edge}   {vdd} {fall(7,d7)}  {vdd} {fall(7,d7)+edge}   0
+ {rise(8,d8)}  0 {rise(8,d8)+edge}   {vdd} {fall(8,d8)}  {vdd} {fall(8,d8)+edge}   0
+ {rise(9,d9)}  0 {rise(9,d9)+edge}   {vdd} {fall(9,d9)}  {vdd} {fall(9,d9)+edge}   0)
Rfb       fb_src      FB          200
Cfb       FB          0           {1f * wire * cscale}

* ---- device under test -------------------------------------------------------
Xpfd      REF_IN FB UP UPB DN DNB CLK_REF vdd_pfd 0 ulualf_pfd

* ---- charge pump at code 32 --------------------------------------------------
Vhigh     code_high   0           {vdd}
Vlow      code_low    0           0
Rcode5    code_high   code5       1k
Rcode4    code_low    code4       1k
Rcode3    code_low    code3       1k
Rcode2    code_low    code2       1k
Rcode1    code_low    code1       1k
Rcode0    code_low    code0       1k
Ren       code_high   en          1k
Ibias     vdd         ibias       10u
Xcp       UP UPB DN DNB code5 code4 code3 code2 code1 code0 en ibias vcp vref vdd 0 ulualf_cp
Cup       UP          0           {1f * wire * cscale}
Cupb      UPB         0           {1f * wire * cscale}
Cdn       DN          0           {1f * wire * cscale}
Cdnb      DNB         0           {1f * wire * cscale}
Cvref     vref        0           {2f * wire * cscale}

* VCP is held at VREF through 1 Ohm, as the filter holds it in lock.
Evcp      vcp_copy    0           vref  0  1
Rvcp      vcp_copy    vcp         1

* ---- CLK_REF load ------------------------------------------------------------
* The comparator strobe is a stand-in of the 3-fin clock inverter at the cmp input.
Xlogic    0 vdd CLK_REF logic_clk BUFx2_ASAP7_75t_R
Nstrobe_n strobe      CLK_REF     0     0     nmos_lvt l=21n nfin=3 asej=1.997e-15 adej=1.997e-15 psej=1.87e-07 pdej=1.87e-07
Nstrobe_p strobe      CLK_REF     vdd   vdd   pmos_lvt l=21n nfin=3 asej=1.997e-15 adej=1.997e-15 psej=1.87e-07 pdej=1.87e-07
Cclk_ref  CLK_REF     0           {1f * wire * cscale}
Clogic    logic_clk   0           {1f * wire * cscale}
Cstrobe   strobe      0           {0.5f * cscale}

.options method=trap

.control

* operating point
* Newton and gmin stepping settle both flops half set, and the pump dummies go
* singular on the way. A 40 ns ramp-free transient reaches the idle state.
optran 0 0 0 10p 40n 0

* run
* The step is held at 1 ps. At 2 to 10 ps, gate chains driven from REF_IN stop
* with a time step too small at some corners.
tran 1p 32n 0 1p
meas tran end_check find v(UP) at=31.999n > /dev/null
let half = v(vdd)[0] / 2
let period = 3.2e-9
let first = 1.6e-9

* widths in each cycle
set cycles = ( 1 2 3 4 5 6 7 8 9 )
set labels = ( p0 p2 m2 p5 m5 p20 m20 m1000 p1000 )
let index = 1
repeat 9
  set position = "$&index"
  set label = $labels[$position]
  let start = first + $cycles[$position] * period - period / 2
  meas tran up_rise when v(UP)=$&half rise=1 td=$&start > /dev/null
  meas tran up_fall when v(UP)=$&half fall=1 td=$&start > /dev/null
  meas tran dn_rise when v(DN)=$&half rise=1 td=$&start > /dev/null
  meas tran dn_fall when v(DN)=$&half fall=1 td=$&start > /dev/null
  let up_width = (up_fall - up_rise) * 1e12
  let dn_width = (dn_fall - dn_rise) * 1e12
  let difference = up_width - dn_width
  echo up_width_{$label}_ps = $&up_width
  echo dn_width_{$label}_ps = $&dn_width
  echo width_diff_{$label}_ps = $&difference
  set diff_{$label} = "$&difference"
  let index = index + 1
end

* gain of the width difference against offset
let gain_2 = ($diff_p2 - $diff_m2) / 4
let gain_5 = ($diff_p5 - $diff_m5) / 10
let gain_20 = ($diff_p20 - $diff_m20) / 40
let gain_1000 = ($diff_p1000 - $diff_m1000) / 2000
echo gain_2ps = $&gain_2
echo gain_5ps = $&gain_5
echo gain_20ps = $&gain_20
echo gain_1ns = $&gain_1000

* reset pulse, crossings, delay and power in lock
let start = first + period / 2
let stop = first + 3 * period / 2
meas tran up_rise when v(UP)=$&half rise=1 td=$&start > /dev/null
meas tran up_fall when v(UP)=$&half fall=1 td=$&start > /dev/null
meas tran dn_rise when v(DN)=$&half rise=1 td=$&start > /dev/null
meas tran dn_fall when v(DN)=$&half fall=1 td=$&start > /dev/null
meas tran upb_fall when v(UPB)=$&half fall=1 td=$&start > /dev/null
meas tran upb_rise when v(UPB)=$&half rise=1 td=$&start > /dev/null
meas tran dnb_fall when v(DNB)=$&half fall=1 td=$&start > /dev/null
meas tran dnb_rise when v(DNB)=$&half rise=1 td=$&start > /dev/null
let overlap_start = (up_rise + dn_rise + abs(up_rise - dn_rise)) / 2
let overlap_end = (up_fall + dn_fall - abs(up_fall - dn_fall)) / 2
let reset_width = (overlap_end - overlap_start) * 1e12
echo reset_width_ps = $&reset_width

let skew_on = abs(up_rise - upb_fall)
let skew_off = abs(up_fall - upb_rise)
let up_skew = (skew_on + skew_off + abs(skew_on - skew_off)) / 2 * 1e12
let skew_on = abs(dn_rise - dnb_fall)
let skew_off = abs(dn_fall - dnb_rise)
let dn_skew = (skew_on + skew_off + abs(skew_on - skew_off)) / 2 * 1e12
echo up_cross_skew_ps = $&up_skew
echo dn_cross_skew_ps = $&dn_skew

meas tran ref_cross when v(REF_IN)=$&half rise=1 td=$&start > /dev/null
meas tran clk_cross when v(CLK_REF)=$&half rise=1 td=$&start > /dev/null
let clk_delay = (clk_cross - ref_cross) * 1e12
echo ref_to_clk_ref_ps = $&clk_delay

meas tran supply avg i(Vmeter) from=$&start to=$&stop > /dev/null
let power = supply * v(vdd)[0] * 1e6
echo power_uw = $&power
.endc

.end
