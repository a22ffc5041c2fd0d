ring bench: frequency, gain, span, overlap and power in bands 0, 8 and 15
* ==============================================================================
*  ring.sp
*  Ring frequency against VCTRL in three bands
* ==============================================================================

.include corner.spice
.include ip/ulualf_ring.spice
.include ip/ulualf_band_dac.spice
.include ip/ulualf_outbuf.spice
.include ip/ulualf_div.spice

* ---- run parameters ----------------------------------------------------------
* share is VCTRL as a share of VDD. Each run is altered through these.
.param band  = 8
.param share = 0.5
.func  bit(n, k) {floor(n / 2**k) - 2 * floor(n / 2**(k+1))}

* ---- supplies ----------------------------------------------------------------
* The ring has a meter of its own so that its power is read alone.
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

* ---- output buffer and divider -----------------------------------------------
Vm3       m3          0           {vdd}
Vm2       m2          0           0
Vm1       m1          0           0
Vm0       m0          0           0
Xout      P0 N0 CLK_OUT DIV_IN vdd 0 ulualf_outbuf
Xdiv      DIV_IN m3 m2 m1 m0 FB CLK_DIV2 vdd 0 ulualf_div
Xtree1    0 vdd CLK_OUT tree1 BUFx4_ASAP7_75t_R
Xtree2    0 vdd CLK_OUT tree2 BUFx4_ASAP7_75t_R
Xtree3    0 vdd CLK_OUT tree3 BUFx4_ASAP7_75t_R
Xtree4    0 vdd CLK_OUT tree4 BUFx4_ASAP7_75t_R
Xlogic    0 vdd CLK_DIV2 logic_clk BUFx2_ASAP7_75t_R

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
Cw_fb     FB          0           {1f * wire * cscale}
Cw_div2   CLK_DIV2    0           {1f * wire * cscale}
Cw_tree1  tree1       0           {1f * wire * cscale}
Cw_tree2  tree2       0           {1f * wire * cscale}
Cw_tree3  tree3       0           {1f * wire * cscale}
Cw_tree4  tree4       0           {1f * wire * cscale}
Cw_logic  logic_clk   0           {1f * wire * cscale}

* The operating point is solved with the phases held in a differential state,
* so that every run starts at once with VBAND already at its DC value.
.ic v(P0)=0 v(N0)={vdd} v(P1)={vdd} v(N1)=0 v(P2)=0 v(N2)={vdd} v(P3)={vdd} v(N3)=0

* Without rshunt the operating point fails to converge in some bands. Its
* 1 GOhm to ground moves VBAND by under 15 uV through RF.
.options method=trap rshunt=1e9

.control
* ---- sweep -------------------------------------------------------------------
* Six cycles are timed from 1 ns on, by interpolated crossings of P0 - N0. The
* stop time covers the slowest frequency that the band gives at any corner.
* The step is held at 2 ps: at 5 ps a run stopped with a time step too
* small. Bands 1, 9 and 14 are run at the window edges only, for the overlap.
set bands  = ( 0 8 15 1 9 14 )
set stops  = ( 6.5n 3.5n 2.5n 6.5n 3.5n 2.5n )
set checks = ( 6.49n 3.49n 2.49n 6.49n 3.49n 2.49n )
set shares = ( 0.30 0.70 0.40 0.50 0.60 )
set labels = ( vdd0p30 vdd0p70 vdd0p40 vdd0p50 vdd0p60 )
let bandindex = 1
repeat 6
  set position = "$&bandindex"
  set band = $bands[$position]
  set stop = $stops[$position]
  set check = $checks[$position]
  let shareindex = 1
  repeat 5
    let wanted = 1
    if bandindex > 3
      if shareindex > 2
        let wanted = 0
      end
    end
    if wanted = 1
      set position = "$&shareindex"
      set share = $shares[$position]
      set label = $labels[$position]
      alterparam band = $band
      alterparam share = $share
      reset
      tran 2p $stop
      meas tran last find v(P0) at=$check > /dev/null
      meas tran first_edge when v(P0)=v(N0) rise=1 td=1n > /dev/null
      meas tran last_edge when v(P0)=v(N0) rise=7 td=1n > /dev/null
      meas tran supply avg i(Vmeter) from=$&first_edge to=$&last_edge > /dev/null
      let frequency = 6 / (last_edge - first_edge) / 1e9
      let power = supply * v(vdd)[0] * 1e6
      let window = 0.4 * v(vdd)[0]
      set f_{$label} = "$&frequency"
      set p_{$label} = "$&power"
      if bandindex <= 3
        echo f_band{$band}_{$label}_ghz = $&frequency
      end
    end
    let shareindex = shareindex + 1
  end
  set low_{$band} = "$f_vdd0p30"
  set high_{$band} = "$f_vdd0p70"

* KVCO is the secant over the window (0.3 to 0.7 VDD). Its deviation is the
* largest departure of one 0.1 VDD segment from the secant.
  if bandindex <= 3
    let f30 = $f_vdd0p30
    let f40 = $f_vdd0p40
    let f50 = $f_vdd0p50
    let f60 = $f_vdd0p60
    let f70 = $f_vdd0p70
    let secant = (f70 - f30) / window
    let span = 200 * (f70 - f30) / (f70 + f30)
    let deviation1 = abs(4 * (f40 - f30) / (f70 - f30) - 1)
    let deviation2 = abs(4 * (f50 - f40) / (f70 - f30) - 1)
    let deviation3 = abs(4 * (f60 - f50) / (f70 - f30) - 1)
    let deviation4 = abs(4 * (f70 - f60) / (f70 - f30) - 1)
    let worst12 = (deviation1 + deviation2 + abs(deviation1 - deviation2)) / 2
    let worst34 = (deviation3 + deviation4 + abs(deviation3 - deviation4)) / 2
    let worst = 50 * (worst12 + worst34 + abs(worst12 - worst34))
    echo kvco_band{$band}_ghz_per_v = $&secant
    echo kvco_dev_band{$band}_pct = $&worst
    echo span_band{$band}_pct = $&span
  end
  if bandindex = 2
    echo p_ring_band8_vdd0p50_uw = $p_vdd0p50
  end
  let bandindex = bandindex + 1
end

* ---- overlap of neighbouring bands ---------------------------------------------
* Shared range of two bands as a share of the narrower span.
set lower = ( 0 8 14 )
set upper = ( 1 9 15 )
set lowlow   = ( $low_0 $low_8 $low_14 )
set lowhigh  = ( $high_0 $high_8 $high_14 )
set highlow  = ( $low_1 $low_9 $low_15 )
set highhigh = ( $high_1 $high_9 $high_15 )
let pairindex = 1
repeat 3
  set position = "$&pairindex"
  set low = $lower[$position]
  set high = $upper[$position]
  let low30 = $lowlow[$position]
  let low70 = $lowhigh[$position]
  let high30 = $highlow[$position]
  let high70 = $highhigh[$position]
  let span_low = low70 - low30
  let span_high = high70 - high30
  let narrower = (span_low + span_high - abs(span_low - span_high)) / 2
  let shared = 100 * (low70 - high30) / narrower
  echo overlap_band{$low}_band{$high}_pct = $&shared
  let pairindex = pairindex + 1
end
.endc

.end
