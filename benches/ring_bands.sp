ring bands bench: tuning curves, gain deviation and overlap of all 16 bands, and the 5 GHz point
* ==============================================================================
*  ring_bands.sp
*  Tuning curves of every band and the 5 GHz point
* ==============================================================================

.include corner.spice
.include ip/ulualf_ring.spice
.include ip/ulualf_band_dac.spice
.include ip/ulualf_outbuf.spice

* ---- run parameters ----------------------------------------------------------
.param band  = 8
.param share = 0.5
.func  bit(n, k) {floor(n / 2**k) - 2 * floor(n / 2**(k+1))}

* ---- supplies ----------------------------------------------------------------
VDD       vdd         0           {vdd}
Vmeter    vdd         vdd_ring    0

* ---- band code and FAST ------------------------------------------------------
Vband3    band3_src   0           {vdd * bit(band, 3)}
Vband2    band2_src   0           {vdd * bit(band, 2)}
Vband1    band1_src   0           {vdd * bit(band, 1)}
Vband0    band0_src   0           {vdd * bit(band, 0)}
Vfast     fast_src    0           0
Rband3    band3_src   BAND3       1k
Rband2    band2_src   BAND2       1k
Rband1    band1_src   BAND1       1k
Rband0    band0_src   BAND0       1k
Rfast     fast_src    FAST        1k
Xband     BAND3 BAND2 BAND1 BAND0 FAST VBAND vdd 0 ulualf_band_dac

* ---- control voltage fixture -------------------------------------------------
Vctrl     VCTRL       0           {share * vdd}

* ---- device under test -------------------------------------------------------
Xring     VCTRL VBAND P3 P2 P1 P0 N3 N2 N1 N0 vdd_ring 0 ulualf_ring

* ---- output buffer and its load ------------------------------------------------
Xout      P0 N0 CLK_OUT DIV_IN vdd 0 ulualf_outbuf
Xtree1    0 vdd CLK_OUT tree1 BUFx4_ASAP7_75t_R
Xtree2    0 vdd CLK_OUT tree2 BUFx4_ASAP7_75t_R
Xtree3    0 vdd CLK_OUT tree3 BUFx4_ASAP7_75t_R
Xtree4    0 vdd CLK_OUT tree4 BUFx4_ASAP7_75t_R

* The divider is replaced by its input stage to keep the 81 runs short. The
* buffer isolates the ring from it, and the ring bench, which has the whole
* divider, gives the same band edges in bands 0, 1, 8, 9, 14 and 15.
Ndiv_n    div_y       DIV_IN      0     0     nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Ndiv_p    div_y       DIV_IN      vdd   vdd   pmos_lvt l=21n nfin=3 asej=1.997e-15 adej=1.997e-15 psej=1.87e-07 pdej=1.87e-07
* A stand-in's output with no capacitor of its own stalls the run at ff.
Cw_div_y  div_y       0           {0.15f * wire * cscale}

* ---- wire loads --------------------------------------------------------------
Cw_vctrl  VCTRL       0           {2f * wire * cscale}
Cw_vband  VBAND       0           {2f * wire * cscale}
Cw_p0     P0          0           {1f * wire * cscale}
Cw_n0     N0          0           {1f * wire * cscale}
Cw_p1     P1          0           {0.15f * wire * cscale}
Cw_p2     P2          0           {0.15f * wire * cscale}
Cw_p3     P3          0           {0.15f * wire * cscale}
Cw_n1     N1          0           {0.15f * wire * cscale}
Cw_n2     N2          0           {0.15f * wire * cscale}
Cw_n3     N3          0           {0.15f * wire * cscale}
Cw_out    CLK_OUT     0           {5f * wire * cscale}
Cw_div_in DIV_IN      0           {1f * wire * cscale}
Cw_tree1  tree1       0           {1f * wire * cscale}
Cw_tree2  tree2       0           {1f * wire * cscale}
Cw_tree3  tree3       0           {1f * wire * cscale}
Cw_tree4  tree4       0           {1f * wire * cscale}

.ic v(P0)=0 v(N0)={vdd} v(P1)={vdd} v(N1)=0 v(P2)=0 v(N2)={vdd} v(P3)={vdd} v(N3)=0

* rshunt is needed for the operating point, as in the ring bench.
.options method=trap rshunt=1e9

.control
* ---- tuning curves -----------------------------------------------------------
* Six cycles from 1 ns on, at five VCTRL points from VLO (0.3 VDD) to VHI
* (0.7 VDD) in every band. Among the bands that hold 5 GHz, the one where it
* sits nearest the middle of the window is kept for the second part.
* Vectors that must outlive a run are made before the first one, so that they
* sit in the constant plot rather than in a run of their own.
let target = 5
let best = 1
let low = 0
let high = 0
let frequencies = vector(80)
let chosen = -1
let worst_overlap = 1e3
let worst_deviation = 0
let previous_low = 0
let previous_high = 0
let band = 0
set shares = ( 0.30 0.40 0.50 0.60 0.70 )
repeat 16
  if band < 3
    set stop = 6.5n
    set check = 6.49n
  else
    if band < 7
      set stop = 4.5n
      set check = 4.49n
    else
      if band < 11
        set stop = 3.5n
        set check = 3.49n
      else
        set stop = 2.8n
        set check = 2.79n
      end
    end
  end
  let shareindex = 1
  repeat 5
    set position = "$&shareindex"
    set share = $shares[$position]
    alterparam band = $&band
    alterparam share = $share
    reset
    tran 2p $stop
    meas tran last find v(P0) at=$check > /dev/null
    meas tran first_edge when v(P0)=v(N0) rise=1 td=1n > /dev/null
    meas tran last_edge when v(P0)=v(N0) rise=7 td=1n > /dev/null
    let frequencies[5 * band + shareindex - 1] = 6 / (last_edge - first_edge) / 1e9
    let shareindex = shareindex + 1
  end

* KVCO is the secant over the window. Its deviation is the largest departure
* of one 0.1 VDD segment from the secant.
  let f30 = frequencies[5 * band]
  let f40 = frequencies[5 * band + 1]
  let f50 = frequencies[5 * band + 2]
  let f60 = frequencies[5 * band + 3]
  let f70 = frequencies[5 * band + 4]
  let low = f30
  let high = f70
  let window = 0.4 * v(vdd)[0]
  let kvco = (high - low) / window
  let span = 200 * (high - low) / (high + low)
  let deviation1 = abs(4 * (f40 - f30) / (f70 - f30) - 1)
  let deviation2 = abs(4 * (f50 - f40) / (f70 - f30) - 1)
  let deviation3 = abs(4 * (f60 - f50) / (f70 - f30) - 1)
  let deviation4 = abs(4 * (f70 - f60) / (f70 - f30) - 1)
  let worst12 = (deviation1 + deviation2 + abs(deviation1 - deviation2)) / 2
  let worst34 = (deviation3 + deviation4 + abs(deviation3 - deviation4)) / 2
  let deviation = 50 * (worst12 + worst34 + abs(worst12 - worst34))
  echo f_lo_band{$&band}_ghz = $&low
  echo f_hi_band{$&band}_ghz = $&high
  echo kvco_band{$&band}_ghz_per_v = $&kvco
  echo kvco_dev_band{$&band}_pct = $&deviation
  echo span_band{$&band}_pct = $&span
  if band = 0
    echo f_low_ghz = $&low
  end
  if band = 15
    echo f_high_ghz = $&high
  end

* The worst deviation counts only the bands that hold an output frequency
* (2.5 to 5.0 GHz) at this corner.
  if low <= 5
    if high >= 2.5
      if deviation > worst_deviation
        let worst_deviation = deviation
      end
    end
  end

  if band > 0
    let span_low = previous_high - previous_low
    let span_high = high - low
    let narrower = (span_low + span_high - abs(span_low - span_high)) / 2
    let shared = 100 * (previous_high - low) / narrower
    let lower_band = band - 1
    echo overlap_band{$&lower_band}_pct = $&shared
    if shared < worst_overlap
      let worst_overlap = shared
    end
  end
  let previous_low = low
  let previous_high = high

  if low <= target
    if high >= target
      let distance = abs((target - low) / (high - low) - 0.5)
      if distance < best
        let best = distance
        let chosen = band
      end
    end
  end
  let band = band + 1
end
echo overlap_min_pct = $&worst_overlap
echo kvco_dev_held_max_pct = $&worst_deviation

* ---- 5 GHz point -------------------------------------------------------------
* The VCTRL that gives exactly 5 GHz in the chosen band is interpolated from
* its tuning curve. A last run at that VCTRL checks the frequency and reads the
* ring power. If no band holds 5 GHz, chosen stays -1 and alterparam fails.
echo band_5ghz = $&chosen
let found = 0
let segment = 0
repeat 4
  let f_below = frequencies[5 * chosen + segment]
  let f_above = frequencies[5 * chosen + segment + 1]
  if found = 0
    if f_above >= target
      let share_5ghz = 0.3 + 0.1 * segment + 0.1 * (target - f_below) / (f_above - f_below)
      let kvco_5ghz = (f_above - f_below) / (0.1 * v(vdd)[0])
      let found = 1
    end
  end
  let segment = segment + 1
end
let vctrl_5ghz = share_5ghz * v(vdd)[0]
echo vctrl_5ghz_v = $&vctrl_5ghz
echo vctrl_5ghz_share = $&share_5ghz
echo kvco_5ghz_ghz_per_v = $&kvco_5ghz

alterparam band = $&chosen
alterparam share = $&share_5ghz
reset
tran 2p 3n
meas tran last find v(P0) at=2.99n > /dev/null
meas tran first_edge when v(P0)=v(N0) rise=1 td=1n > /dev/null
meas tran last_edge when v(P0)=v(N0) rise=7 td=1n > /dev/null
meas tran supply avg i(Vmeter) from=$&first_edge to=$&last_edge > /dev/null
let frequency = 6 / (last_edge - first_edge) / 1e9
let power = supply * v(vdd)[0] * 1e6
echo f_5ghz_check_ghz = $&frequency
echo p_ring_5ghz_uw = $&power
.endc

.end
