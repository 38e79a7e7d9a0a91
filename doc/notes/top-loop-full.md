# Top: the full transistor settling run at tt (for the README)

`make loop-full CORNER=tt` (bench/loop.py --full through signoff sim loop; every block on
transistors, pll_top with the preset level select and the lock detector's delay lines, 2 us
closed from a 200 ps initial error, 1776 MHz, band 10, rtrim 4, gain word 3677) at c9c5375:
locked = 1, settle_ns 366.67, phase_err_ps 2.216, phase_rms_ps 1.352, phase_pp_ps 5.510,
drift_ps 0.413, vctrl 0.855 V (lock voltage 0.847 V); 1304.9 CPU s per simulated us;
2773.3 s user + 17.4 s sys (wall 2782 s) with the session's ngspice on a shared machine.
doc/img/lock_transient.png is that run's plot (lockcheck.plot from bench/loop.py), with a title
line naming the run added after it.
