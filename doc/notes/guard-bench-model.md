# Guard benches on the default MOS model

The enable-pulse and ramp benches judge READY against the buffered amplitude (rows ready_guard_pulse,
ready_recover_pulse, ready_guard_pulse_long, ready_recover_pulse_long, ready_guard_ramp, ready_recover_ramp). In
the clean-clone run of 405da0a they took 11,179 s of the sign-off's time over nine runs, the longest 2,236 s.

## Cause

Two things made them long. Each pulse run began with a whole wake from power-down, which the wake bench already
judges, and waited a fixed 250 ns (short pulses) or 500 ns (long pulses) between pulses, ten times the recovery.
And with the tank devices on the kit's RF MOS model the truncation error holds the step near 2 ps while the tank
runs, against 4.5 ps with the default model, and each step evaluates the non-quasi-static channel as well.

## Fix

The pulse runs start from the operating point with EN high, every bias node at its source and both hold-offs
over, and a 0.4 pC kick into the tank. EN drops 20 ns after READY is high and each later pulse 20 ns after READY
has returned (benches/enable_pulses.inc, `stop when` and `alter` of the enable's PWL during the run), so the gaps
follow the recovery at each corner. Every run ends 60 ns after READY's last return, which holds two periods of the
relaxation between the bias flag and the precharge that an enable glitch has shown. The ramp run keeps its 1 us
ramp and ends 60 ns, not 200 ns, after READY is high with the ramp over.

These benches run through benches/guard.tcl, which sets rfmode=1 to 0 on the tank devices of the netlist that
signoff gives and then runs the deck and scripts/ready_guard.tcl. The frequency is no figure of theirs, and the
default model moves it by about +23 MHz at typ (kicked whole circuit, 60 ns), the amplitude by +5 %.

## Runs

Each at typ, 1.2 V, 27 C, on the extracted core, the machine loaded with six to nine other simulations
(2026-12-26). Old: 405da0a's deck, `signoff sim signoff/maize_tank.toml BENCH --corner typ --samples 0`. New, RF:
the new deck as a plain signoff deck. New, default: the same run folder with rfmode=0 in its cells.spice.

| bench | run | CPU s | bad_ns | recover_ns | READY's returns |
|---|---|---|---|---|---|
| enpulse | old | 907 | 0 | 35.88 | 0.44, 0.84, 14.1, 35.9 ns after the 0.5, 1, 1.5 and 2 ns pulses |
| enpulse | new, RF | 172 | 0 | 52.83 | 0.42, 0.81, 38.95, 52.83 ns |
| enpulse | new, default | 63 | 0 | 52.76 | 0.44, 0.83, 38.71, 52.76 ns |
| enpulse_long | old | 897 | 0 | 343.2 | 329.5 ns after the 20 ns pulse, 343.2 ns after the 300 ns one |
| enpulse_long | new, RF | 507 | 0 | 343.22 | 290.6 ns after the 20 ns pulse, 343.2 ns after the 300 ns one |
| enpulse_long | new, default | 225 | 0 | 343.22 | 290.5 and 343.2 ns |
| ramp | old | 427 | 0 | 0.000 | READY high 615 ns into the ramp |
| ramp | new, RF | 369 | 0 | 0.000 | READY high 615 ns into the ramp |
| ramp | new, default | 131 | 0 | 1.124 | READY high 611 ns into the ramp |

Every READY edge of the default-model runs lies within 0.3 ns of the RF runs'. The longer returns after the 1.5 and
2 ns pulses than in the old deck come from the shorter gaps: 20 ns after a return the detector's release node has
only just passed its trip, so a pulse that recharges it part way leaves a longer hold-off than one 250 ns later.
That is the harder case, and it is what the row now judges. After the 20 ns pulse READY returns 39 ns sooner than
in the old deck, whose pulse came 48 ns after the wake's READY with the bias flag's hold-off node still near its
trip; from the operating point that node sits at VSS, as it does once the oscillator has run for a microsecond, and
20 ns of power-down lift it less far. The worst return, after the 300 ns pulse, is the same in both.

The ramp's recover_ns differs because READY falls and rises every 11 ns from 830 ns to the end of the ramp in all
three runs (35 edges each, the amplitude above 400 mV throughout, so bad_ns stays 0), and the end of the ramp falls
in a low phase of that pattern in one run and a high phase in the others. The chatter is the relaxation between the
bias flag and the precharge of design-review finding R34, here with the supply moving; it is listed in
signoff/pending (ready_chatter) until READY holds once given.
