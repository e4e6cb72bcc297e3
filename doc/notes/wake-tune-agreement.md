# Wake and tune benches at the same corner and control voltage

In release 1 the wake bench read 2.46331 GHz at typ and VCTRL 0.6 V while the tune rig, which starts from its
operating point, read 2.430 to 2.435 GHz there: the wake bench read its frequency from 500 ns, inside the 10 us
ramp of the NMOS gate bias (settled-wake note).

## Cause

READY, and so the release of the precharge, came on the first detected amplitude, with the NMOS gate bias 0.3 V
short of its running level. The wake bench's steady state was not steady, and its f_err_at_ready_mhz compared two
points of the same ramp.

## Fix

The wake now releases every slow node at its running level, and the wake bench judges the frequency at READY
against a settled reference of its own: a second run from the operating point with EN high, at the control
voltage found at READY, which holds its precharge as a wake does.

In the clean-clone CI run of commit d70f4f4 at typ (tt, 1.2 V, 27 C, extracted core) the figures are:

| bench | what it reads | frequency (GHz) |
|---|---|---|
| tune rig, model bench's transistor point | VCTRL 0.6 V, 4 ps steps, 44 to 52 ns | 2.43126 |
| wake bench, f_ghz | 40 periods from 500 ns, 10 ps steps | 2.43071 |
| wake bench, f_ready_ghz | 20 periods after READY | 2.43090 |
| wake bench, f_settled_ghz | 20 periods after the reference run's READY, VCTRL at 0.5981 V | 2.43188 |

The wake bench's steady frequency is 0.55 MHz (0.02 %) under the tune rig's, inside the tune rig's stated 0.15 %
step error and the wake bench's 0.4 % at 10 ps. The frequency at READY is 0.98 MHz under the settled reference
(f_err_at_ready_mhz -0.98); over the seven wake runs of that CI run it is -0.71 to -1.38 MHz.

Both benches have since changed their numerics (wake-bench CPU and tune-point CPU notes): the wake bench reads at
reltol 1e-3, about 0.23 % under a 1 ps step, and the tune rig on fixed 8 ps trapezoidal steps, about 0.11 % under
it, so at the same state the wake bench now reads about 3 MHz under the tune rig by the numerics alone. The two
were not compared again in one run.
