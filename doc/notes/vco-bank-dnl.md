# vco: binary bank with equal MIM units gives an uneven band step

**Seen.** With each bit made of 2^k equal MIM units (and switch width scaled with them), the
band steps at tt were 15-20 MHz except 29 MHz at the MSB change (band 7 to 8), and 35 MHz there at
ss: over the 30 MHz band-step target.

**Cause.** Solving the measured steps for the four bits gave 18, 40, 84 and 171 MHz, i.e.
22 MHz x 2^k minus a fixed 4 MHz a bit: each bit carries capacitance that does not scale with
it (the pull-up and pull-down devices, the switch junction edges), which takes the same share
off every bit.

**Fix.** Each bit's MIM is widened by 0.18 unit / 2^k (bit 0: 3.39 um, bit 3: 2.93 um, against
2.87 um units). Steps are now 19.0-22.4 MHz at tt, 23.3-28.9 MHz at ss and 15.0-17.8 MHz at ff.
