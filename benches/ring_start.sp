ring start bench: start from the common-mode latched state in bands 0, 8 and 15
* ==============================================================================
*  ring_start.sp
*  Ring start-up from the common-mode latch
* ==============================================================================

.include corner.spice
.include ip/ulualf_ring.spice
.include ip/ulualf_band_dac.spice
.include ip/ulualf_outbuf.spice

* ---- run parameters ----------------------------------------------------------
* setting 0, 1 and 2 put VCTRL at 0.08 V, VDD / 2 and VDD - 0.08 V, the limits
* of the op-amp and the middle of the window.
.param band    = 8
.param setting = 1
.func  bit(n, k) {floor(n / 2**k) - 2 * floor(n / 2**(k+1))}

* ---- supplies ----------------------------------------------------------------
VDD       vdd         0           {vdd}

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
Vctrl     VCTRL       0           {0.08 + setting * (vdd / 2 - 0.08)}

* ---- device under test and its load ------------------------------------------
Xring     VCTRL VBAND P3 P2 P1 P0 N3 N2 N1 N0 vdd 0 ulualf_ring
Xout      P0 N0 CLK_OUT DIV_IN vdd 0 ulualf_outbuf
Xtree1    0 vdd CLK_OUT tree1 BUFx4_ASAP7_75t_R
Xtree2    0 vdd CLK_OUT tree2 BUFx4_ASAP7_75t_R
Xtree3    0 vdd CLK_OUT tree3 BUFx4_ASAP7_75t_R
Xtree4    0 vdd CLK_OUT tree4 BUFx4_ASAP7_75t_R

* The divider is replaced by its input stage: the start-up is decided in the
* ring, and the buffer isolates it from what follows.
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

* ---- latched state -----------------------------------------------------------
* P = N in every stage, alternating around the ring. The operating point is
* solved with these held, then released at t = 0 with no imbalance at all.
.ic v(P0)={vdd} v(N0)={vdd} v(P1)=0 v(N1)=0 v(P2)={vdd} v(N2)={vdd} v(P3)=0 v(N3)=0

* rshunt is needed for the operating point, as in the ring bench.
.options method=trap rshunt=1e9

.control
* ---- sweep -------------------------------------------------------------------
* The start time is the first moment that |P0 - N0| exceeds 0.8 VDD. Five more
* rising crossings of P0 - N0 must follow before the stop time, or the
* measure fails and so does the bench. Band 0 runs to 20 ns, because it
* falls to 0.55 GHz at VDD / 2 with slow devices at -40 C.
set labels = ( vctrl_min vdd0p50 vctrl_max )
foreach band 0 8 15
  let labelindex = 1
  if $band = 0
    set stop = 20n
    set check = 19.99n
  else
    set stop = 6n
    set check = 5.99n
  end
  repeat 3
    set position = "$&labelindex"
    set label = $labels[$position]
    let setting = labelindex - 1
    alterparam band = $band
    alterparam setting = $&setting
    reset
    tran 2p $stop
    meas tran last find v(P0) at=$check > /dev/null
    let swing = abs(v(P0) - v(N0))
    let threshold = 0.8 * v(vdd)[0]
    meas tran started when swing=$&threshold rise=1 > /dev/null
    meas tran fifth when v(P0)=v(N0) rise=5 td=$&started > /dev/null
    let start_ps = started * 1e12
    echo start_band{$band}_{$label}_ps = $&start_ps
    let labelindex = labelindex + 1
  end
end
.endc

.end
