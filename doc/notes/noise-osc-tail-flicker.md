# noise: the oscillator's phase noise is set by the tail current's flicker, through p

Seen (model bench, `make model CORNER=...` at 6ce976f, worst channel 1795.3 MHz):

| corner | oscillator L(1 MHz) at 3.6 GHz | jit_vco_ps (budget line 1.0) | jitter_ps (row 2.5, stretch 2.0) |
|---|---|---|---|
| tt | -94.0 dBc/Hz | 1.087 | 1.166 |
| ss | -91.8 dBc/Hz | 1.470 | 1.575 |
| ff | -100.0 dBc/Hz | 0.497 | 0.614 |

At 235bc54 (CI-form run) the oscillator's share was 0.980 ps at tt and 1.344 ps at ss. At tt the
oscillator in band 5 at 0.78 V gave -94.0 dBc/Hz at 1 MHz against -116.5 dBc/Hz from its white
sources alone (device thermal noise and the coil's loss, Γ_rms 0.74); its low-frequency part
dominated up to about 10 MHz and was the largest share of the jitter at every corner, over the
architecture's 1.0 ps line at tt and ss. The rows were met (a model estimate).

Cause: the tail's current noise moves the frequency through the tank's common mode. With the
tank nodes held at a peak of the cycle, `.noise` of the tank's current at 10 kHz read 3.6 nA/√Hz
in the differential part (7.2 nA/√Hz of tail current), nearly all of it (3.61 of 3.62) from the
tail mirror's diode MB0 (4/0.5 µm at 20 µA), whose flicker reached the 2.6 mA tail through the
130:1 mirror with no filter on the tail's gate. A step of 50 µA into the tail node moves p by
9 mV and the frequency by -1.5 MHz (k_s = -30 MHz/mA at tt): the tail's current flows through p's
PMOS network, and p is the node that tunes this oscillator (-128 MHz/V at p, the others held).
The differential kicks of the ISF and the held tank cannot see this path (they estimate the same
noise 9 dB lower, -103.1 dBc/Hz at 1 MHz); the model takes the larger of the two estimates
(model/noise.py). The same diode fed the tuning network's sinks (MSA, MNU, MSB) unfiltered.

The DTC's sink had the same fault and fix (dtc-sink-flicker).

## Fix (vco_core)

Every mirror of the diode (the tail MT1 and the tuning network's sinks MSA, MNU, MSB) now takes its
gate from `ibf`, behind an RC: four triode nfets 0.42/10 µm, gate at vdd, in series (about 1.3 MΩ
at 0.75 V, tt; 1.5 ss, 1.1 ff) into a 42 × 42 µm MIM capacitor (3.6 pF) plus the mirror gates
(about 1.5 pF): a corner near 25 kHz (21 kHz ss, 29 kHz ff), τ about 6 µs. The triode devices carry
no dc current, so they add thermal noise only. Filtering the tail alone left 0.31 ps (scratch
`.noise` at tt); the three sinks bring it to 0.25. A corner at 10 kHz instead of 50 kHz gained
only 0.03 ps in the same scratch runs, since what is left is MT1's and the tuning network's own
flicker.

Start-up: with ib off, and for 3.2-3.9 µs after it comes, a self-timed bypass (the dtc leaf's:
sensor, timer, two inverters; nfet switch 0.42/0.15) ties ibf to the diode, so the 5 pF settles
through MB0 (20 µA slewing it to 0.75 V in about 0.17 µs) instead of through the 6 µs filter. When
the bypass opens, its charge moves the tail by 0.05 %, which the filter's τ then removes. The vco
bench's start-up run (bench/vco_start.sp: 20 µA stepped into ib, tank shorted as at dc) prints
`tail_ready_ns`, the time from the step until the tail current stays within 0.1 % (78 kHz, 22 ppm
at the oscillator) of its settled value, and `tail_bypass_ns`. Those times lie inside the DTC's own
ready time (2.0 µs at tt from bias start, dtc-bias-filter-startup), so the lock time's start-up
part does not grow; the model bench's start run does not yet include the tail.

Area added: MIM 1764 µm² (it may sit over the tail), four 0.42/10 nfets, the bypass's twelve small
devices and its 10/10 MOS timing capacitor: about 2100 µm² in all, most of it the MIM.

First attempt, dropped: the resistor as a chain of xhigh_po 0.35 × 80 µm segments (2.4 MΩ). The
model bench's band-step deck at ss then failed: ngspice's first Newton step of the operating point
overflowed the kit's body-resistor expression (`Error: 1.59934e+194, 2 out of range for ^ in line
b.xvco.xcore.xrf4.x0.brbody`), seen only with signoff's `.spiceinit` (`ngbehavior=hsa`); the run
went on through gmin stepping, but the bench rejects any ngspice error. Two 160 µm segments failed
the same way; one 320 µm segment did not. Triode nfets, as in the dtc leaf, have no such
expression.

## Measured after the fix (signoff sim, session ngspice, worktree on 9198a22 with this change)

Model bench, `signoff sim signoff/tanktune.toml model --corner C`; model estimates; worst of the
three fractional channels:

| corner | oscillator L(1 MHz) | jit_vco_ps (line 1.0) | jitter_ps | CPU s (user) |
|---|---|---|---|---|
| tt | -107.1 dBc/Hz | 0.2435 (0.980 before) | 0.5188 (1.0698 before) | 213 |
| ss | -105.5 dBc/Hz | 0.279 (1.344 before) | 0.6713 | 207 |

Every model row stayed met at both corners (tt: bw_min 1.781 MHz, bw_max 2.378, pm 59.8 deg,
frac_spur -52.2 dBc, lock_us 36.657; ss: 1.725, 2.397, 56.5, -49.2, 37.33).

Rerun of the model bench on 07bf213 (this change landed on the pump repair 13949cd), same command:

| corner | oscillator L(1 MHz) | jit_vco_ps | jitter_ps | lock_us | CPU s (user) |
|---|---|---|---|---|---|
| tt | -107.1 dBc/Hz | 0.2437 | 0.5156 | 36.657 | 212 |
| ss | -105.5 dBc/Hz | 0.2819 | 0.6670 | 36.796 | 208 |
| ff | -109.1 dBc/Hz | 0.1753 | 0.4312 | 35.456 | 226 |

Every model row met at all three corners (ff: bw_min 1.629 MHz, bw_max 2.624, pm 57.8 deg,
frac_spur -51.6 dBc).

vco bench, `signoff sim signoff/tanktune.toml vco --corner C` (before: the figures at 235bc54):

| corner | fmin GHz | fmax GHz | overlap % | kvco_ratio | idd mA | tail_ready_ns | tail_bypass_ns | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 3.3761 (3.374) | 3.7454 (3.742) | 70.8 (70.1) | 1.201 (1.43) | 2.656 (2.612) | 785 | 3625 | 85 |
| ss | 3.3306 (3.331) | 3.7723 (3.770) | 65.8 (65.1) | 1.272 (1.36) | 2.536 | 1455 | 3870 | 83 |
| ff | 3.4202 (3.416) | 3.7292 (3.726) | 73.8 (73.6) | 1.548 (1.85) | 2.747 | 505 | 3230 | 88 |

Every vco row stays met. The band edges move by 0-4 MHz; the supply current rises 1.7 % at tt, as
the filter keeps the oscillation's ripple on the tail's gate from shifting the diode's mean. The
oscillator-gain ratio falls because the lowest gain, at the ramp's low end (0.42-0.54 V, 10-20 ns
after the start kick), rises: with the diode's node unfiltered the old core's bias was still
settling from the oscillation's start there. A scratch run of the old core in band 15 at tt with a
40 ns rest before the ramp instead of 10 ns raised its gain at 0.42 V from 40 to 45 MHz/V (the new
core: 47), the rest of the curve unchanged to 1-2 MHz/V; so part of the old kvco_ratio was the
bench's start-up, not the circuit. The loop bench at tt on a323350 (`LOOP_JOBS=1 signoff sim signoff/tanktune.toml loop --corner tt`,
630 CPU s): locked 1, step_agree_pct 12.23, freq_err_ppm 3.36, vctrl at lock 0.847 V in band 10,
count and sign right. Not run here: the loop bench at ss and ff, and the power bench, with this core.
