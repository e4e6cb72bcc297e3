# A wake that is settled when READY rises

In release 1 READY rose on the first detected amplitude while the NMOS pair's gate bias VBF was still about 0.3 V
short of VBN: only the replica's 30 uA charged VBF's 7.1 pF, and SVN, the NMOS half of its bypass, is off near
0.9 V. Once the precharge opened, VBF climbed through RVF (1.5 Mohm) for about 10 us and the frequency fell with
it by some 35 MHz. The wake now waits for the bias: READY = EN and AMP_OK and BIAS_OK, and the precharge stays
closed until both are high, so every slow node is released at its running level.

## Design

The sequence after EN rises is as follows.

| phase | what closes or opens | why |
|---|---|---|
| EN to AMP_OK | every bypass closed; the varactor gates through the fast path (0.5 kohm) | the gates follow the tank's 0.65 V common-mode fall as the NMOS pair turns on; the 300 uA replica charges VBF and the gates behind it (15.7 pF) |
| AMP_OK to BIAS_OK | the fast path opens, the slow one (4 kohm) stays | opening the fast path changes the tank's load and its common mode by about 11 mV, which CC couples onto the gates; the slow path (35 ns) takes them back to VB |
| BIAS_OK | every bypass opens, READY rises | BIAS_OK = the hold-off is over and VBF is within the comparator's trip of VBN and BIAS_EN is high |

BIAS_OK is made in vco_bias. A comparator in weak inversion compares VBF with VBN through a pair whose VBF side is
1.5 times wider, so it trips 12 to 17 mV below VBN (n Ut ln 1.5), wider than VBF's running offset. A current of
5 uA from the tail gate discharges 2.5 pF from VDD after enable (about 300 ns at typ) and holds the flag off while
NBIAS recovers from the tail gate's charge sharing and the varactor gates settle. An and3 with BIAS_EN drops the
flag at once in power-down.

## Failures met on the way

**The flag never rose.** The comparator's output could fall only to its tail node, about 0.6 V with inputs near
0.9 V, which the kit nor2 read as high. Fix: a PMOS common-source stage (MCS, with a 5 uA load) restores the level.

**The flag chattered and READY with it.** With PRE open, VBF ran 14 to 17 mV below VBN (typ, fast at 85 C): the
NMOS gates' tunneling current, rectified by their 0.9 V swing, is about 11 nA, and RVF was 1.5 Mohm. The first
trip was 8 mV, so each opening of PRE dropped the flag and closed PRE again (eleven edges at typ in 65 ns). Fix:
RVF 150 kohm and CVF 12.6 pF (the same R x C^2, so its own noise at 1 MHz is unchanged), which brings the running
offset to 1 to 2 mV, and a trip of 12 to 17 mV.

**The replica charged VBF too slowly.** At 30 uA the 15.7 pF at VBF took over 200 ns. The replica runs at 300 uA
(MPM ten times MPD, so the reference side stays at 30 uA); the first cut mirrored 300 uA on both sides and cost
0.6 mW more instead of 0.3 mW.

**The tail gate released 1 to 1.5 mV off its running level.** The tail gates' leakage (0.8 nA at 27 C, 1.5 nA at
ff, 85 C) flows through RF only once the bypass opens. RF is now 0.5 Mohm with CF 40 pF (again the same R x C^2):
the step at release is -0.23 mV at typ and -0.48 mV at ff, 85 C (bias_dc record).

**Opening the varactor-gate bypass kicked the gates.** With the 0.5 kohm path closed the frequency read 21 MHz
higher and the tank's common mode 11 mV higher; at release the common mode fell, CC coupled it onto the gates
(-6 to -9 mV against VB) and RB then took 8.7 us to return them (about 3 MHz of drift). Fix: the two-step release
above. A single 4 kohm path instead left the tune rig, which releases 40 ns after its operating point, about 20 mV
off at release (the gates follow the common mode's 60 mV rise as the oscillation starts, with a 35 ns time
constant).

**The open switches rectified the gates' swing at ff, 85 C.** The varactor gates carry 0.45 V of the tank's swing,
so the drain of an open bypass switch dips to -0.25 V while its gate sits at 0 V; at ff, 85 C the switch then
conducts on every negative peak and pumps current onto the gate: with a plain gate the gates climbed 16 mV per
microsecond after release. A capacitor from the drain to VSS would hold the swing off the switch, but behind the
series resistor it loads the gate with about 1/R at 2.4 GHz (0.25 mS with 4 kohm, a tenth of the tank's own
loss) for as long as the IP runs. Fix: each switch's gate is fed through 20 kohm and held at half its drain's swing by two equal
capacitors, so neither end of the open switch ever sits a threshold below its gate.

**The slow path's own opening kicked the gates.** The bootstrap capacitor of the slow path's switch takes 28 fC
from the path as its gate falls, 3 mV on the gate at ss, -20 C. A 25 fF capacitor from PRE_B, which rises as PRE
falls, puts it back. The switch's own channel charge stays: with the 8 um switch the gates open about 2 mV below
VB at ss, -20 C (time-weighted means over 40 ns windows of a scratch transient of the whole circuit).

**The tail filter settled too slowly at slow.** With CF at 40 pF the 6 um bypass (about 3.5 kohm at ss, 1.14 V,
-20 C) settled with 140 ns and released CF 1.1 mV short. The bypass is four times wider.

**The varactor gates waited at VSS in power-down.** At wake they then rose by 0.18 V, and the varactors moved
that much charge into VCTRL. In power-down VB now sits at 0.375 V(NBIAS) from a divider on NBIAS (1 uA of IREF,
open while running).

## Runs

The design was found with scratch transients of the whole circuit at tt, 1.2 V, 27 C, ff, 1.26 V, 85 C and ss,
1.14 V, -20 C on 2026-12-25 (EN at 50 ns, VCTRL 0.6 V through the loop filter, 10 ps steps, means over 40 ns
windows), with every slow node saved. Early readings of the varactor gates were plain means of the simulator's
uneven time points and read up to 4 mV off; the figures above are time-weighted. The final circuit then ran in
the clean-clone CI run of commit d70f4f4 (`signoff run signoff/maize_tank.toml`), whose wake bench at each corner
and temperature end gives the figures of the README and the datasheet: READY at 292.9 to 432.7 ns,
f_err_at_ready_mhz -0.71 to -1.38 MHz, and f_drift_est_mhz 1.02 to 2.93 MHz, over 2 MHz at four of the seven runs
(signoff/pending, wake_drift). The DC steps at release are from `make bias-record` of 2026-12-25 on the same
circuit (tail gate -0.07 to -0.30 mV, NMOS gate bias -0.77 to +0.16 mV, varactor gates +0.07 to +0.96 mV at VCTRL
0.6 V and up to 10.9 mV at VCTRL 1.1 V, ff, 85 C, where the tuning gain is 24 MHz/V).
