# Mirrors from NBIAS at half the reference's length

The core's reference diode MREF went to L = 1 um (10/1 um, 100 uA), while every mirror fed from NBIAS outside the
core kept L = 0.5 um. At tt, 27 C, with NBIAS at 0.480 V from the drawn MREF, the buffer's tail ran 2.79 mA against
2.2 mA, MIT 85.6 uA against 60 uA, MCR 48.8 uA against 40 uA, MRSK 63.1 uA against 55 uA, and the detector's
release hold-off was 31.5 to 61.4 ns (ff, 85 C to ss, -20 C) against 47 to 81 ns. The det bench built NBIAS from
its own copy of MREF at 10/0.5 um (0.441 V), so its threshold rows judged bias currents that the IP never runs.

## Cause

A mirror copies its reference only at the reference's length: a 0.5 um device at the Vgs of a 1 um diode carries
about 1.4 times the current per um. The det bench's copy of MREF hid the error, since it kept the mirrors' length.

## Fix

Every NMOS whose gate is NBIAS, the buffer's tail gate or the detector's DETG is at L = 1 um, sized from MREF's
10 uA per um. At MREF's density alone the first cut missed by up to 13% (tt, 27 C, full input): the tail 2.04 mA,
since its drain sits at 0.25 V against MREF's 0.48 V; MRSK 48.0 uA and MCR 35.9 uA, since the 2 um power-down
switches under their sources dropped 16 and 12 mV; MIX 3.5 uA, since a 0.4 um channel carries less per um. The
tail is 240 um (48 fingers of 5 um), the switches MSKS and MCRS 8 um, MRSK 5.7 um, MCR 4.1 um, and MIX and MRX
0.48 um; MIT and MRT keep 6 um, MREL 0.5 um.

The det bench now takes NBIAS from the IP's own reference, MREF in the extracted core and RNB in vco_bias, with
the core in power-down (BIAS_EN and PRE low, tank nodes at VDD, VCTRL at 0.6 V). Only the reference conducts:
NBIAS drives gates alone (MREF, the follower MVB, the buffer's and detector's switches) and reaches the tail
filter's capacitor through RF, which carries leakage alone, so the core's running state does not move it. NBIAS
reads 0.47998 V there against 0.47977 V with the whole IP enabled at tt, 27 C, 0.43552 against 0.43568 V at ff,
85 C, and 0.52616 V in both at ss, -20 C (operating points).

## Runs

Scratch transients of buffer, detector and wake logic at full input (0.7 V across the tank), NBIAS from the IP's
reference, averaged over 8 to 12 ns: at tt, 27 C the tail 2.224 mA, MRSK 55.3 uA, MIT 62.4 uA (60.0 uA in MRT at
the trip's drain voltage), MIX 4.16 uA, MCR 39.8 uA; over ss, -20 and 85 C and ff, -20 and 85 C the tail 2.11 to
2.28 mA, MIT 59.7 to 65.3 uA, MCR 38.1 to 41.6 uA. Release hold-off, EN rising with full input: 62.6 ns at typ,
80.6 ns at ss, -20 C, 52.4 ns at ff, 85 C. The tail current falls 5% below its saturated value at a drain voltage
of 0.19 to 0.22 V, where the tail sits at ss (2.11 mA at ss, 85 C).

With the designed 2.2 mA the buffer's gain rose, and the foot of the det staircase (0.20 V of source amplitude)
read 424 mV of buffered amplitude at slow, -20 C: a trip under 400 mV would have read 424 mV there, and the
planted RT fault read 423 mV. The staircase now starts three steps lower, at 0.1804 V (29 steps, the former
steps unchanged above it), so its foot reads 384 mV at slow, -20 C, where the fault now reads the foot, and the
fault reads 360 mV at typ, -20 C.

signoff sim det, nominal (ready_low_mv, trip_rise_mv, amp_full_mv): typ -20 C 478.2, 552.2, 831.4; typ 85 C 533.2,
619.2, 809.2; slow -20 C 477.1, 560.8, 835.1; slow 85 C 536.4, 614.4, 803.5; fast -20 C 464.1, 535.2, 811.6; fast
85 C 509.6, 600.6, 798.0; typ 27 C 504.3, 577.9, 825.5. The lowest nominal trip moved from slow to fast, -20 C.
With 12 mismatch samples, the lowest ready_low_mv is 447.9 at slow, -20 C and 433.9 at fast, -20 C (sample 2
both); on the same steps before the foot was lowered, 448.3 at typ, -20 C, 501.3 at typ, 85 C, 505.7 at slow,
85 C and 474.8 at fast, 85 C. pd at fast 1.393 uA (1.381 uA with the former buffer and detector); gm at slow,
85 C 2.748 (2.750 before). In the whole IP waking at typ the hold-off ends 68.4 ns after EN (46.7 ns before).

## Left open

The det bench with the reference takes 34 to 41 CPU s a run on this machine while other simulations share it (33.6
s at typ, -20 C, against 21.8 s for the bench with its own diode run just before it), over the 20 s aimed at for
its 72 mismatch runs. A transient of the powered-down core adds about 65 us of device evaluation to each Newton
iteration and vco_bias about 250 us, against about 880 us for the rest of the bench. The staircase's time step is
held at 10 to 20 ps by the buffer's switching edges at reltol 1e-4, so fewer points would read the trips less well.
