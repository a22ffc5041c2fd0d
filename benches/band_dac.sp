band_dac bench: VBAND at every code, filter pole and settling with FAST high
* ==============================================================================
*  band_dac.sp
*  Band voltages, filter pole and FAST settling
* ==============================================================================

.include corner.spice
.include ip/ulualf_band_dac.spice
.include ip/ulualf_ring.spice
.include ip/ulualf_outbuf.spice

* ---- code sequence -----------------------------------------------------------
* The code is first_code until first_step, second_code until second_step and
* third_code after it. FAST is high until release. The static runs set all
* three codes equal.
.param first_code  = 8
.param second_code = 12
.param third_code  = 10
.param fast_level  = 1
.param first_step  = 5n
.param second_step = 110n
.param release     = 212n
.param edge        = 30p
.func  bit(n, k) {floor(n / 2**k) - 2 * floor(n / 2**(k+1))}
.func  level(n, k) {vdd * bit(n, k)}

* ---- supplies ----------------------------------------------------------------
* The DAC has a supply of its own for its current and for the pole, which is
* read as the response of VBAND to that supply.
VDD       vdd         0           {vdd}
Vdac      vdd_dac     0           {vdd} AC 1

* ---- code and FAST through kit buffers ----------------------------------------
Vband3    band3_in    0           PWL(0 {level(first_code, 3)} {first_step} {level(first_code, 3)}
+                                 {first_step + edge} {level(second_code, 3)} {second_step} {level(second_code, 3)}
+                                 {second_step + edge} {level(third_code, 3)})
Vband2    band2_in    0           PWL(0 {level(first_code, 2)} {first_step} {level(first_code, 2)}
+                                 {first_step + edge} {level(second_code, 2)} {second_step} {level(second_code, 2)}
+                                 {second_step + edge} {level(third_code, 2)})
Vband1    band1_in    0           PWL(0 {level(first_code, 1)} {first_step} {level(first_code, 1)}
+                                 {first_step + edge} {level(second_code, 1)} {second_step} {level(second_code, 1)}
+                                 {second_step + edge} {level(third_code, 1)})
Vband0    band0_in    0           PWL(0 {level(first_code, 0)} {first_step} {level(first_code, 0)}
+                                 {first_step + edge} {level(second_code, 0)} {second_step} {level(second_code, 0)}
+                                 {second_step + edge} {level(third_code, 0)})
Vfast     fast_in     0           PWL(0 {vdd * fast_level} {release} {vdd * fast_level} {release + edge} 0)
Xbuf3     0 vdd band3_in BAND3 BUFx2_ASAP7_75t_R
Xbuf2     0 vdd band2_in BAND2 BUFx2_ASAP7_75t_R
Xbuf1     0 vdd band1_in BAND1 BUFx2_ASAP7_75t_R
Xbuf0     0 vdd band0_in BAND0 BUFx2_ASAP7_75t_R
Xbuffast  0 vdd fast_in  FAST  BUFx2_ASAP7_75t_R

* ---- device under test -------------------------------------------------------
Xband     BAND3 BAND2 BAND1 BAND0 FAST VBAND vdd_dac 0 ulualf_band_dac

* ---- ring as load ------------------------------------------------------------
Vctrl     VCTRL       0           {0.5 * vdd}
Xring     VCTRL VBAND P3 P2 P1 P0 N3 N2 N1 N0 vdd 0 ulualf_ring
Xout      P0 N0 CLK_OUT DIV_IN vdd 0 ulualf_outbuf
Cload_out CLK_OUT     0           {10f * cscale}
Cload_div DIV_IN      0           {2f * cscale}

* ---- wire loads --------------------------------------------------------------
Cw_band3  BAND3       0           {1f * wire * cscale}
Cw_band2  BAND2       0           {1f * wire * cscale}
Cw_band1  BAND1       0           {1f * wire * cscale}
Cw_band0  BAND0       0           {1f * wire * cscale}
Cw_fast   FAST        0           {1f * wire * cscale}
Cw_vband  VBAND       0           {2f * wire * cscale}
Cw_vctrl  VCTRL       0           {2f * wire * cscale}
Cw_p0     P0          0           {1f * wire * cscale}
Cw_n0     N0          0           {1f * wire * cscale}
Cw_p1     P1          0           {0.15f * wire * cscale}
Cw_p2     P2          0           {0.15f * wire * cscale}
Cw_p3     P3          0           {0.15f * wire * cscale}
Cw_n1     N1          0           {0.15f * wire * cscale}
Cw_n2     N2          0           {0.15f * wire * cscale}
Cw_n3     N3          0           {0.15f * wire * cscale}

* The ring phases are held in a differential state for the operating point,
* and rshunt lets it converge, as in the ring bench.
.ic v(P0)=0 v(N0)={vdd} v(P1)={vdd} v(N1)=0 v(P2)=0 v(N2)={vdd} v(P3)={vdd} v(N3)=0
.nodeset v(P0)=0 v(N0)={vdd} v(P1)={vdd} v(N1)=0 v(P2)=0 v(N2)={vdd} v(P3)={vdd} v(N3)=0
.options method=trap rshunt=1e9

.control
* ---- static codes ------------------------------------------------------------
* FAST is low, so VBAND is read through RF as in lock. These are also the final
* values for the settling runs below.
let code = 0
let final12 = 0
let final10 = 0
repeat 16
  alterparam first_code = $&code
  alterparam second_code = $&code
  alterparam third_code = $&code
  alterparam fast_level = 0
  reset
  op
  let vband_now = v(VBAND)
  echo vband_code{$&code}_v = $&vband_now
  if code = 8
    let ladder = -i(Vdac) * 1e6
    echo i_dac_code8_ua = $&ladder
  end
  if code = 10
    let final10 = vband_now
  end
  if code = 12
    let final12 = vband_now
  end
  let code = code + 1
end

* ---- filter pole -------------------------------------------------------------
* VBAND against the DAC supply at code 8 with FAST low. The pole is where the
* response has fallen 3 dB from its low-frequency value.
alterparam first_code = 8
alterparam second_code = 8
alterparam third_code = 8
alterparam fast_level = 0
reset
ac dec 40 1k 100meg
let response = mag(v(VBAND))
let threshold = response[0] / sqrt(2)
meas ac pole_hz when response=$&threshold fall=1 > /dev/null
let pole_mhz = pole_hz / 1e6
echo vband_pole_mhz = $&pole_mhz

* ---- FAST settling -----------------------------------------------------------
* BAND 8 to 12 at 5 ns and 12 to 10 at 110 ns, with FAST high until 212 ns.
* The error 100 ns after each step is taken against the static value of the
* new code, averaged over 1 ns against the ring's kickback. The time constant
* comes from the error 10 and 30 ns after the first step.
alterparam first_code = 8
alterparam second_code = 12
alterparam third_code = 10
alterparam fast_level = 1
reset
tran 2p 220n
meas tran last find v(VBAND) at=219.9n > /dev/null
meas tran v12_at10 avg v(VBAND) from=14.5n to=15.5n > /dev/null
meas tran v12_at30 avg v(VBAND) from=34.5n to=35.5n > /dev/null
meas tran v12_at100 avg v(VBAND) from=104.5n to=105.5n > /dev/null
meas tran v10_at100 avg v(VBAND) from=209.5n to=210.5n > /dev/null
meas tran v10_hold avg v(VBAND) from=210.5n to=211.5n > /dev/null
meas tran v10_released avg v(VBAND) from=218n to=219n > /dev/null
let error_8to12 = (v12_at100 - final12) * 1e3
let error_12to10 = (v10_at100 - final10) * 1e3
let tau = 20 / ln((final12 - v12_at10) / (final12 - v12_at30))
let release_shift = (v10_released - v10_hold) * 1e3
echo settle_err_8to12_mv = $&error_8to12
echo settle_err_12to10_mv = $&error_12to10
echo tau_fast_ns = $&tau
echo fast_release_shift_mv = $&release_shift
.endc

.end
