=======================================
maize-tank: design review of the plan
=======================================

Two design reviews of the plan, one before and one during the first circuit work, read the requirements and the
plan and worked concrete failing cases through them; nothing was simulated in them. The table keeps each case that held, its severity, the
fix taken into the design, and the run or test that covers it. Results of those runs are in the review table of
this folder and in signoff/pending.

Severity: high (a binding row fails at some corner or part), medium (a row is flattered or a hazard is unseen by
the benches), low (cost or schedule).

First review
============

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A DC-coupled complementary stack needs about 1.25 V at ss, -20 C, so the tail falls into triode at 1.14 V
       and the start-up ratio lands near 1.3 to 2.
     - high
     - NMOS pair cross-coupled through cap_cmim with rppd gate bias from a replica level; pairs re-budgeted.
     - gm bench at slow, -20 C and 85 C (ratio, v_tail_mv); device characterisation note
   * - R2
     - On wake the buffer's common mode falls faster than the peak-hold node droops, so the detector reads the
       step as amplitude and READY rises with no oscillation.
     - high
     - Replica peak-hold identical to the signal one, fed from the output common mode; both equalised while
       disabled.
     - wake bench (amp_at_ready_mv); deadtank bench (dead_tank_ready)
   * - R3
     - No varactor bias resistor meets both phase noise and the wake time: 1 Mohm settles in microseconds, tens
       of kohm add FM noise.
     - high
     - RB of 1 Mohm bypassed by a switch while PRE is high, as RF and RG.
     - wake bench (f_err_at_ready_mhz); pn bench (RB FM term)
   * - R4
     - A threshold set by device sizing drifts against the buffered amplitude over temperature; READY never
       rises at ss, 85 C.
     - high
     - Ratiometric threshold I x RT with RT matched to the buffer load; buffer fully switched.
     - det and wake rows at both temperature ends; det mismatch samples at every corner
   * - R5
     - Hysteresis below the rising trip puts the falling trip under 400 mV.
     - high
     - Falling trip held at 420 mV or more, hysteresis above it.
     - det staircase up and down (ready_low_mv)
   * - R6
     - An edge-triggered latch sticks after a short enable pulse or a supply ramp.
     - high
     - No state in the wake logic; AMP_OK forced low in power-down.
     - enpulse bench (pulses of 0.5 to 2 ns) and enpulse_long (20 and 300 ns); ramp bench; logic bench around
       the model and the Icarus reset test
   * - R7
     - READY and the buffer's bias release race when EN falls.
     - high
     - READY one gate from EN; the bias release follows about 1 ns later through two kit delay cells, which the
       stock flow keeps untouched.
     - wake bench (amp_at_release_mv) at every corner and temperature end; logic bench (release order)
   * - R8
     - The phase-noise budget's tank term was miscalculated.
     - medium
     - Budget corrected to about -119 dBc/Hz.
     - pn bench prints each contribution
   * - R9
     - The VCTRL FM term counted the bench's loop filter.
     - medium
     - Loop-filter resistors noiseless in the estimate; their term printed apart.
     - pn bench (pn_lf_dbc)
   * - R10
     - Tail noise reaches the frequency through the common mode and amplitude, unseen by a tank-node ISF.
     - medium
     - Impulses at the tail node as well; FM term from the tail gate; filter corner 100 kHz or lower.
     - pn bench (tail and tail FM terms)
   * - R11
     - A four-point model fit misses the 1% agreement at 0.6 V.
     - medium
     - Ten points at 0.1 V spacing without 0.6 V, and a tanh-shaped varactor curve that is monotonic.
     - model bench at every corner (model_agreement); make kvco-record
   * - R12
     - The benches as first planned take about 9 CPU-hours, over the CI time.
     - low
     - Impulse runs from one settled state, per-run CPU budgets, long records as make targets.
     - CPU-time table in the docs

Second review
=============

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The varactor's series resistance is absent from a quasi-static MOS model with S=D=B, so start-up, phase
       noise and amplitude are flattered; 5 ohm would take the start-up ratio from 2.25 to 1.5.
     - high
     - Each varactor carries a stated series resistance computed from its finger geometry and wiring (channel,
       gate poly and wiring), in every schematic bench. Short fingers keep it near 0.5 ohm.
     - gm bench (ratio); pn bench; the extracted core is pending
   * - C2
     - With mismatch, READY can pulse high at wake with no oscillation while the threshold current and the
       comparator bias start from zero.
     - high
     - AMP_OK held low by a release hold-off for 52 to 81 ns after the detector is enabled, longer than its
       bias settling at the slow corner; AMP_OK cleared at once when EN falls.
     - deadtank bench, nominal and over six fixed-seed mismatch samples at every corner
   * - C3
     - The tune bench read frequency before the varactor bias had settled, up to 9 MHz off near the band edge.
     - high
     - The tune bench holds the bypasses closed while the oscillation builds, then opens them and reads.
     - tune bench; make tune-record compares its reading with a 400 ns run at each corner
   * - C4
     - A short EN-low pulse can switch the buffer off after READY has returned high, when the bias release is
       delayed.
     - high
     - BIAS_EN = EN or delayed EN; the detector is cleared from the undelayed EN.
     - enpulse bench: pulses of 0.5, 1, 1.5 and 2 ns around the release delay; enpulse_long: 20 and 300 ns

Review of the first whole circuit
=================================

A third review read the specification, the plan, the netlists, the benches and a finished clean-clone run of the
first whole circuit, and checked each case with short simulations of the gm bench at the slow corner and one long
transient at typ.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - With the kit's RF MOS model (gate and body resistance, non-quasi-static channel) the varactors and pairs
       lose far more than the stated series resistance, and the start-up ratio falls to about 2 at slow, 85 C.
     - high
     - Tank devices on the RF model in every bench, each with its drawn unit's geometry (equal units on the
       same nets as one instance with m); core current 3.0 mA, pairs widened, varactor cut to 16 units a side;
       the drawn units merged back after extraction.
     - gm bench at slow (startup_margin and its mismatch row); core row of the drawn core (core_startup_margin)
   * - R14
     - The gm bench judged every control point at 2.44 GHz, where the tank does not resonate once VCTRL moves it,
       flattering the ratio by about 8%.
     - medium
     - Each point's net conductance is read at the zero of the admittance's imaginary part.
     - gm bench (prints the resonance of each point)
   * - R15
     - Tank parasitics eat the margin at the high band edge; the MIM bottom plates were in no schematic, and a
       VSS return shared by the tail mirror moves the frequency.
     - medium
     - Tank nets mirrored and never crossing, capacitors outside the trunks, CT as the trim re-sized after
       extraction; Kelvin source return for the tail mirror.
     - tune rows on the extracted core; DRC and LVS of the drawn core
   * - R16
     - The threshold's mismatch row ran its samples at the typical corner only.
     - medium
     - The row runs its samples at every corner and both temperature ends.
     - det bench, 12 samples at each corner and temperature end (ready_threshold_mismatch)
   * - R17
     - No bench showed the divider dividing, the full tuning-gain sign, or the voltage across the core devices.
     - medium
     - The wake bench prints the divider's output frequency and swing; the divider fixture's latches were given
       the loop gain to divide at 85 C; a stress record lists the largest voltage across each core device; the
       full-range tuning-gain record shows the gain's sign at every corner and temperature end.
     - wake bench (f_div_ghz, div_amp_mv); make stress; make kvco-record
   * - R18
     - The frequency drifts by about 13 MHz over microseconds after READY, following the varactor gate behind
       its 1 Mohm.
     - medium
     - Replaced by R19: the drift was the NMOS pair's gate bias. The varactor gates are precharged in two steps
       (0.5 kohm until the amplitude is up, then 4 kohm until the bias flag) and wait near their running level in
       power-down.
     - make long-wake (long-wake record), wake bench f_drift_est_mhz

Review of the drawn core and of the plan for release 2
======================================================

The release with the drawn core was read against its netlists, its extraction and runs of the review's own; the
plan for release 2 was then read with hand calculations and no simulation. The rows below are those of the settled
wake; the coarse bank, the sign-off budget and the drawn blocks carry the others.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - READY rises while the NMOS pair's gate bias VBF is 0.3 V short of VBN: only the replica's 30 uA charges its
       7.1 pF, and the frequency then falls about 35 MHz over 10 us.
     - high
     - Replica at 300 uA (the PMOS mirror 10:1, so its reference stays at 30 uA); READY and the precharge wait for
       a bias flag (BIAS_OK) that needs VBF within 12 to 17 mV of VBN and a hold-off of about 300 ns; RVF 150 kohm
       with CVF 12.6 pF.
     - wake bench at every corner and temperature end (row wake_drift, f_drift_est_mhz); make long-wake at typ,
       slow and fast; settled-wake note
   * - R20
     - The wake bench reads its frequency inside the drift, and its f_err_at_ready_mhz compares two stale points;
       the tune rig reads 33 MHz lower at the same corner and control voltage.
     - medium
     - The wake bench runs a second transient from the operating point with EN high at the control voltage found
       at READY, holding its precharge as a wake does, and judges the frequency at READY against it.
     - wake bench f_err_at_ready_mhz and f_settled_ghz, tune bench at typ; review table
   * - R22
     - The mirrors fed from NBIAS kept L = 0.5 um when MREF went to 1 um (buffer tail 2.85 mA for 2.2, MIT 92 uA for
       60), and the det bench biased the detector from a copy of MREF at 0.5 um.
     - medium
     - Every mirror from NBIAS at 1 um with its designed current beside it; the det bench takes NBIAS from the
       IP's own reference (the drawn MREF with RNB, the core held in power-down).
     - det rows and power on the corrected circuit; NBIAS-mirror note
   * - R24
     - Releasing PRE late does not stop READY rising on the first amplitude, and a flag narrower than VBF's running
       offset would close PRE again in a run.
     - high
     - READY = EN and AMP_OK and BIAS_OK, PRE = EN and not (AMP_OK and BIAS_OK); BIAS_OK low at once while BIAS_EN
       is low; its trip (12 to 17 mV) wider than VBF's running offset (1 to 2 mV).
     - wake bench at every corner and end, including fast at 85 C; logic bench (every state, a run with BIAS_OK
       late) and reset test
   * - R25
     - A 5 us record cannot see the tail gate's error behind RF x CF = 47 us, and the varactor gate's weight was
       understated.
     - medium
     - RF 0.5 Mohm with CF 40 pF (same noise at 1 MHz), so the tail gate's leakage step at release is under 0.5 mV;
       f_drift_est_mhz weights the tail gate by 1.1 GHz/V and the varactor gates by 0.6 GHz/V, against the
       settled reference's levels.
     - wake bench f_drift_est_mhz; make bias-record (bias_dc); long-wake record
   * - R28
     - The per-run CPU limits of the plan summed to 12,880 CPU s before gm, imb, push, pd, the logic, the build and
       the drawn blocks' checks, more than a 2-core machine can run inside CI's 120 minutes.
     - low
     - An itemised table of runs times per-run limit summing to about 9,600 CPU s; every bench cut at its source
       (transients from a running or settled state, READY-placed pulses, shorter readings, fixed steps where the
       frequency allows), each figure shown against its old reading.
     - CPU table of every simulator run of a clean-clone CI run (doc/cpu-times.md, scripts/cputime.tcl)
   * - R29
     - A slip in an inverted output of the wake logic that leaves PRE right passes every row.
     - medium
     - The logic bench checks every output in every state; the benches that judge the running core take their
       control from the routed wake logic.
     - logic bench (logic_bench) and its planted fault pre_b_slip; tune, imb, push, gm, pn and model benches
