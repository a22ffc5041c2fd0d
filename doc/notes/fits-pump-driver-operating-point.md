# fits and pump path: operating points that stalled after the pump driver change

After each pump side was given its own inverter chain from UP or DN (note on the
static phase offset), a sign-off run stopped in three places where the blocks
had converged before:

- the cp fit's DC sweep at ss and at ss with doubled wire loads (gmin, source
  and transient stepping all failed at the first point, "trouble with node
  ibias_cp"),
- the pfd fit at tt with doubled wire loads (its transient operating point
  stalled at the first time point, "trouble with node ref_in"),
- the pump path's search run at ss with doubled wire loads (a time step of
  5e-23 s at 10.79 ns, "trouble with node code5"), in both the pump and the
  mismatch bench.

The same decks with the earlier cp converged, so the new devices only moved
Newton's path. Each failed deck was rerun by hand with other settings. The cp
sweep converges when ngspice's transient operating point is entered at once
(optran 1 1 1 10p 5n 0), and gives the same pump currents as the earlier cp to
within 1e-5 of their value. The pfd converges with a finer transient operating
point (optran 0 0 0 5p 5n 0), which leaves both flops clear; the optran of the
cp sweep also converged there but left UP high. The search run goes through
with a charge tolerance of 1e-16 (gear and a trtol of 1 did too).

A run that stalls in its operating point or its time step is now run once more
with those settings (fits.Corner.run with a fallback, used by the cp and pfd fits
and by the pump path's transient). A run that converges is unchanged, and the
bench logs every rerun.
