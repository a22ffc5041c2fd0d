# alf bench: VREF from the replica and the ring on VCTRL

The alf bench held VREF at 0.35 V at every corner and loaded VCTRL with a 112-fin nMOS stand-in for the ring, while the cp's replica gives 0.31 to 0.40 V across the corners and crossing points. The bench now takes VREF from the cp's replica, with the cp at code 32, EN high and its switches idle and both IBIAS inputs from the bias block. VCTRL drives the ring in band 8 with VBAND from the band_dac, the outbuf with its clock-tree buffers and the divider on the ring's outputs, and the whole comparator block, strobed at 312.5 MHz. Four parts of the bench had to change with it.

With the divider on DIV_IN, no operating point converged at tt (dynamic gmin, true gmin and source stepping and the transient fallback all failed), also with VCTRL from a source and without the alf, the cp and the bias block. The free ring has no DC state but its balanced point, where every phase sits at one level (0.32 V at tt), and the outbuf's cross-coupled pair then balances as well. With P0 and N0 held at that level by sources the outbuf and divider needed source stepping, and held at the rails they converged at once, so the chain of balanced stages ahead of the divider is the cause. The divider is therefore attached only for the preset transient, which starts from the ring's phases held apart and needs no balanced point. The operating points and .ac runs see the ring at its balanced point, whose VCTRL input stands for the load of the running ring.

With the strobe from a PULSE source, the preset transient stopped at 32 ns with a time step too small at the source, on a corner of the pulse (tt). As in the loop decks, the strobe is now a tanh of a cosine behind 200 Ohm and a kit buffer, which has no corner.

The running ring ripples VCTRL by 0.43 mV peak to peak between presets and by 1.1 mV during a preset (tt), where the bench had read VCTRL at one instant to 10 uV. Each preset error is now the mean of VCTRL over four ring cycles from 19.5 ns after release, which cancels the ripple at the ring's frequency and its harmonics. The errors repeat to within about 1 uV between runs whose operating points were reached by different paths (ff).

Operating points near VCTRL = 0.08 V then failed in gmin and source stepping at ff, at one hold voltage (VCTRL 79.8 mV) and not at another 2 mV away. The DC iteration limit was 100, and at 1000 that point and every operating point of the bench converge at the three corners and four crossing points. At ss_fast_passives 18 of them still reach their solution through source stepping. The nodesets of the note on the alf bench's crossing start are no longer needed.

The figures of the bench of commit d167c9b and of this one (commit 83c31f5, python3 -m ulualf.blockbench alf --corner C, schematic) compare as follows.

| Point | GBW (MHz) | Gain at VMID (dB) | Phase margin (deg) | Largest preset error (mV) |
|---|---|---|---|---|
| tt | 706 to 717 | 73.4 to 73.1 | 57.6 to 57.5 | -0.032 to -0.037 |
| ss | 403 to 413 | 65.6 to 65.2 | 60.1 to 60.2 | -0.143 to +0.134 |
| ff | 1215 to 1228 | 75.6 to 75.2 | 54.1 to 53.8 | -0.014 to -0.038 |
| ss_cold | 630 to 664 | 75.7 to 77.1 | 61.3 to 60.8 | +0.066 to +0.082 |
| ff_hot_low | 661 to 679 | 64.3 to 63.6 | 54.6 to 54.7 | -0.108 to -0.126 |
| ff_slow_passives | 755 to 767 | 75.2 to 74.7 | 56.9 to 56.7 | +0.062 to +0.101 |
| ss_fast_passives | 651 to 669 | 65.7 to 66.0 | 57.3 to 57.2 | -0.093 to -0.114 |

Every target is met with the real load. The unity-gain frequency rises by 1 to 5 %. IBIAS_ALF from the bias block runs 1.2 to 3.8 % above the ideal source of the old bench, and the input pair's gm follows its current in moderate inversion. At ss_cold, where the rise is largest, VREF also sits 37 mV below the old 0.35 V. The bench now takes 19 to 23 minutes of CPU at each point, against 5 to 7 s, nearly all of it in the 470 ns preset transient with the ring running at a 3.95 ps step.
