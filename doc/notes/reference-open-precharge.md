# A reference with the precharge open from its operating point

A settled reference for the wake's frequency was tried that starts from the operating point with the precharge
open (AMP_OK held high at the wake logic's input, BIAS_OK high at the operating point), so that the operating point
holds every leakage drop across RB, RVF and RF. It does not give the settled frequency.

## Cause

At the operating point nothing oscillates, so the tank sits at its quiescent common mode. Once the tank runs, its
common mode rises (0.653 V to 0.709 V at typ), and with the precharge open the varactor gates follow it through the
6.5 pF coupling capacitors: VG rose from 0.1868 V (0.2 mV above VB) to 0.2451 V within 10 ns, 58 mV above VB, and
can only come back through RB, 8.7 us. The gate leakage that the open precharge was meant to hold is 0.2 mV. The
frequency read 2.4422 GHz after 50 ns against 2.4263 GHz at READY in the wake bench at the same control voltage,
16 MHz apart. The fast precharge path exists to absorb exactly this step at wake.

## Fix

None in the bench: the wake bench's reference keeps the precharge closed from its operating point until the tank
has started, and releases it in the wake's two steps. A reference that holds the leakage drops as well needs the
running levels of the slow nodes, which the closed precharge cannot give: either a run of several RB time
constants, or each node's running level found from the current that its precharge path carries while closed.

## Run

One scratch deck at typ, 1.2 V, 27 C, extracted core (2026-12-26, not kept): vco_osc, vco_buf, amp_det with its
output unused, the divider and the routed wake logic, AMP_OK from a kit buffer on VBENCH, VCTRL's source at
0.598 V through the loop filter, reltol 1e-3; frequency and amplitude over 5 ns windows to 60 ns. The frequency
then rose from 2.4392 to 2.4422 GHz with a time constant of about 15 ns, the NMOS gates settling through RG.
