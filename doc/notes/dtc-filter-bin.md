# dtc: the ss run stopped on a model bin

Seen: `signoff sim ... dtc --corner ss` exited in 2 s with "Transient op failed, timestep too
small"; the deck log showed "Fatal: Pclm = -0.0043 is not positive" for the filter transistor.

Cause: the bias filter used two triode nfets of 0.42/20 µm. In the kit's ss corner the bin that
holds L = 20 µm gives a negative Pclm, which BSIM4 rejects. tt and ff ran.

Fix: four 0.42/10 µm devices in series (same resistance); an operating point at 0.42/10 was
checked at tt, ss and ff. The bench already exits non-zero on such a failure.
