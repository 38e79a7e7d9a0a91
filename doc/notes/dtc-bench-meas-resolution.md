# dtc bench: edge times measured to 1 ps only

Seen: DR-3 shifts came out as exact multiples of 0.1 ps and the DNL showed 5 LSB spikes.

Cause: `.meas ... when v(out)=0.9 rise=k` prints an absolute time of up to 2.1 µs with six
significant digits, so each edge time was rounded to 1 ps before the bench subtracted them.

Fix: measure each delay directly with `trig v(in) ... targ v(out) ...`, whose printed value
(about 1e-9 s) keeps 1 fs.
