# dtc: low codes compressed when they cross too soon after the start

Seen: the first 16–64 codes gave 1.3–1.9 ps a code instead of about 2.4 ps, with carries of
2–4.6 ps between them: up to 12 ps of INL at code 0 at tt (34 ps at ss) and a first Fourier
component of the residue-sweep INL of 2.5 ps at tt, 4.4 ps at ss (bench dtc, design with the
inverter trip at 0.75 V). The upper codes were linear.

Cause: a low code starts the ramp only a little above the threshold inverter's trip, so it
crosses within the first 100–200 ps of the ramp. Early designs started the sink before or
with the DAC step (bit 7's plate took 150 ps to fall with a 6 µm driver); later the sink
start itself was the problem: the switched cascode's gate rises over about 100 ps and the
cascode source x (about 150 fF of mirror drains) charges from r, so the early ramp is fast
and uneven. The longer 1/1 µm mirror units made x larger and the effect worse.

Fix: plate drivers scaled with the bit (bit 7 24 µm); the sink's cascode gate is driven two
inverters after the plate drivers' input, so the ramp starts after the step; and the
threshold inverter made 2/1 µm (trip about 0.6 V instead of 0.75 V), which puts about 0.4 V
of ramp between the code-0 start and the trip. A scratch run at tt then gave 2.31 ps a code
over codes 0–16 against 2.40–2.44 ps above. The price is about 150 ps more offset.
Moving the code-0 start up with more fixed ramp capacitance instead was tried (22 µm square):
it helped less and costs power.
