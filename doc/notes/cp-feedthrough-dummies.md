# cp: feedthrough dummies removed

Half-size dummy switches on VCP, driven by UPB and DN with drain and source tied, were meant to cancel the switches' gate feedthrough. UPB and DN come from their own buffers and do not cross exactly with UP and DNB, so the dummies added spikes of their own and did not change the charge per pulse (a scratch deck at tt, schematic). With drain and source tied, ngspice also reported a singular matrix at the dummies' internal drain node, which the bench runner treats as a failure.

The dummies were removed. UPB and DN drive the steering devices instead.
