# porting decks: traps met while building bench/port_*.sp

**Seen / cause / fix**, one line each (session ngspice, the decks of `make porting`):
- The varactor deck's gate sweep never ran ("RHS pcm - 0.6 invalid"): a `.param` is not a vector
  of the control section. Fix: the deck sets `let pcm = 1.37` beside `.param pcm=1.37`.
- The coil deck's `meas ac ... find imag(z)/w` and `when imag(z)=0` failed ("no such vector"): a
  meas takes plain vectors only. Fix: `let zre`, `let zim`, `let lz` first, then measure those.
- The coil model never crosses Im Z = 0 below 100 GHz, so a `when zim=0` meas fails ("out of
  interval"): its lossy substrate branches and no capacitance across the winding keep it
  inductive. Fix: the deck prints the least Im Z and where Im Z peaks instead of a self-resonance.
- The MOS varactor's Q read 319-1459 at 3.6 GHz: the kit's BSIM4 cards are quasi-static
  (acnqsmod = 0), so the gate's AC admittance holds no channel resistance. Fix: bench/port.py
  adds the channel's resistance, measured with 10 mV across a copy of the devices, as R/12 in
  series with the inverted part; the report marks that Q an estimate.
- The pw2nd diode's Q read over 4e8: with area in um2 (the units its cj takes) the card's
  rs = 981e-12 over the area is about 1e-11 ohm. Not fixed (the kit's card): the report gives the
  model's figure and, marked as an interpretation, the Q if rs is read as 981 ohm um2.
- A channel-resistance Q taken as 12 / (w dC R) went to 4e-4 where the channel is off (R near
  1e9 ohm): it is the low-R limit of a series RC. Fix: the exact branch conductance
  (w dC)^2 R / (1 + (w dC R)^2).
