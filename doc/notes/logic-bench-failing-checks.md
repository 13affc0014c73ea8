# Logic bench checks that could not fail

## What failed
Several checks of the logic bench passed whatever the logic did. phase_noise_12ps saw no inwin low in 5000 cycles, because the 50 ps window is 4.2 sigma of 12 ps, so it passed with the loss rule cut to 1 of 16. lock_after_last_slip compared the last slip with the moment of lock and never looked at a slip after it. held_after_watchdog measured vctrl from the moment cp_en fell, so with the pump enable ungated it measured nothing and passed. no_lock_before ran with the reference absent from power-up, when the reference-domain reset holds lock low whatever the RTL says. Nothing checked ss_en or window in a gap, so removing the ref_lost gate on either failed no case.

## Fix
Each check now has a case in which it can fail.

| Check | Case | What it asserts |
|---|---|---|
| inwin_lows, lock_held_100us | phase_noise_18ps | 18 ps rms of phase error, correlated over 5 cycles, gives at least 10 inwin lows in 100 us, and lock holds |
| no_slip_after_lock | slow_kvco_2 to slow_kvco_11 | no slip in the 3 us after lock |
| droop_before_watchdog | reference_stop_fll | vctrl moves less than 146 mV (30 uA for 150 ns on C1 + C2) from the last reference edge until cp_en falls |
| pump_cleared, held_after_watchdog | reference_stop_fll | cp_en falls within 150 ns of the first missing edge, and vctrl moves less than 10 mV from then until the return |
| ss_en_falls, lock_falls | missing_reference, late_reference | both fall within 150 ns of the first missing edge |
| window_falls | gap_vmid_window, gap_vcal_window | window falls within four reference periods and 19 divider periods of the first missing edge |
| no_lock_before | missing_reference, late_reference | lock is low at the watchdog time and rises only after the sampling loop has run 60 cycles since the return |

The 8 of 16 rule holds lock at up to about 18 ps rms with the 50 ps window at tt. Six seeds at 18 ps gave 17 to 37 lows with lock held, while two of six seeds lost lock at 20 ps and the bench's seed lost it at 22 ps (runs on this machine from a copy of the testbench with the noise and seed as arguments, not committed). The case therefore runs 1.5 times the specification's 12 ps. The droop bound follows the watchdog's own time. The design review's 10 mV (DR7) is not met (97.9 mV) and stays on the pending list as dr7_vctrl_droop, because only the pfd or the cp could stop the pump within about 10 ns.

## Changed copies
Each change was applied as a patch to a copy of rtl/ and tests/ under /tmp, compiled with Icarus and run case by case. None of them is kept in the product. The bench's own run on the unchanged design passes every case.

| Change to the copy | Failing checks |
|---|---|
| loss of lock at 1 low in 16 (pll_sequencer) | phase_noise_18ps: lock_held_100us, inwin_lows (3 lows before the loss) |
| noise back to 12 ps rms (testbench) | phase_noise_18ps: inwin_lows (0 lows) |
| vctrl and C1 kicked by 0.15 V 1 us after lock (testbench) | slow_kvco_2 to slow_kvco_11: no_slip_after_lock (6 slips after lock), lock_held |
| two-cycle rule removed from the watchdog (pll_divider_domain) | reference_stop_fll: pump_cleared (419 ns), droop_before_watchdog (412 mV), held_after_watchdog |
| the planted fault logic_pump_enable_ungated | reference_stop_fll: pump_cleared, droop_before_watchdog, held_after_watchdog; reference_stop_flag: flag_150ns |
| ref_lost gate removed from ss_en (pll_logic) | missing_reference, late_reference: ss_en_falls |
| ref_lost gate removed from window (pll_logic) | gap_vmid_window, gap_vcal_window: window_falls |
| ref_lost gate removed from lock (pll_logic) | missing_reference, late_reference: lock_falls, no_lock_before |
| reference event ignored in the locked state (pll_sequencer) | missing_reference, late_reference: no_lock_before (lock back 0.36 us after the return, with no preset), band_and_gain_kept |
| the previous sequencer, which restarts the whole sequence on every event | missing_reference, late_reference: relock_5us (12.41 us), band_and_gain_kept; reference_stop_fll: lock_returns (12.39 us), band_and_gain_kept |

Under the previous testbench, phase_noise_12ps passed without the loss rule, missing_reference, late_reference and the gap cases passed without the gates on ss_en, window or lock, lock_after_last_slip passed with the kick after lock (the case failed only on lock_held), and held_after_watchdog passed with the planted fault.
