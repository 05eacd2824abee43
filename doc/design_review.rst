Second review of the plan: cases and their status
==================================================

Cases found by reading the plan and the specification (no simulation), entered here where they held for
the plan, with what the project did about each. Figures name their runs; all are schematic.

1. Comparator offset can stop REF at 6.5 V
------------------------------------------
At 6.5 V (code 2) RUN starts at D = 1, where the coil current is about 0.16 A peak and QNA's V_DS swings
only +/-16 mV. ab_zcd's hysteresis is centred on its offset (trip points at offset +/- about 5 mV), so an
offset of -12 mV (3 sigma of the 4 mV budget) puts the falling trip at -17 mV: ZC never falls, REF has no
edges, RUN clears after 4 periods and the receiver cycles through ACQUIRE. Held for the plan; ab_zcd's
mismatch run (8 samples at tt, ``bench/zcd.sp``) gives sigma 3.85 mV, so the case is real.
Status: still open, listed in ``signoff/pending`` (``zcd-offset-trim``): ab_zcd needs an offset trim sized so
that the residual offset plus half the hysteresis stays well below the smallest V_DS peak, and a RUN-entry
run at 6.5 V, D = 1, with both worst residual offsets.

2. The output row could pass on C_OUT's preset charge
----------------------------------------------------
With VOUT preset at 4.2 V, a bridge that delivers too little still passes ``vout_v`` for tens of
microseconds. Held for the plan. Fixed in ``bench/rectifier.sp`` and ``tools/rectifier_post.py``: the deck
runs at the VERR preset and 20 mV above it with the same settle and window, the post interpolates to the zero
of C_OUT's mean current and prints ``vout_v`` there only when that zero lies within two steps of the preset,
VERR there is inside the EA's range and the duty is off its floor (0.5) and ceiling (1); otherwise it prints
-1, a miss, and ``vout_valid = 0`` (DR18). Tested by ``tests/test_posts.py``. Status: run at the four
corners from whole states at each corner's operating point (``make presets``, ``make trim``, ``make resnap``);
the first resnapped run at tt put the zero 2.13 steps from its preset and printed -1, as intended, until the
preset was trimmed again (``docs/outside_ci.md``); CI's figures are in the README.

3. Production test sees the previous code's LOCK
-----------------------------------------------
LOCK drops only after 4 misses beyond T/8, so a one-tap step (T/16) never drops it, and a dead tap passes.
Held for the plan. Status: not built yet (the test-mode logic). The rule is written into its pending row
(``testmode-logic``): in test mode LOCK and its counter are cleared whenever a new code takes effect, and the
lock count starts there; the logic bench gets a dead-tap case.

4. OVP has no accuracy budget
-----------------------------
OVP sets VOUT over much of the load range, with 24 mV of room to the 2% limit. Held for the plan. ab_ovp's
budget is now +/-20 mV on VOUT at 3 sigma, divider included. ``bench/blocks/ovp.sp`` (8 mismatch samples at
tt) gives sigma 6.4 mV on the rising trip, so mismatch alone is about 19 mV at 3 sigma and the systematic
shift over corners (down to -4.6 mV at ff_cold) takes it past 20 mV. Status: fixed in ab_ovp (a divider of
71 equal poly units with the hysteresis in the divider, a larger input pair): the project's rows
ovp_trip_error_up/_dn (10 fixed-seed samples at tt, mean +/- 3 sigma -5.7 to +8.1 mV rising and -6.1 to
+7.9 mV falling) and ovp_trip_corner_up/_dn (every corner, within 2.0 mV) are met in CI (schematic); the
model is not built yet, so it does not yet take both trip extremes.

5. PH went straight to the tap mux
----------------------------------
Held for the plan. Fixed: ab_timing's code register (PHR0..PHR3, driving ab_tapmux) is clocked at P0's
rising edge, where the power codes' feedback taps (P9..P15) are all high, so bit skew cannot pass a code
whose tap is moving; in RUN the hand-off sequencer steps it one tap toward PH every 8 periods
(``bench/blocks/timing.sp`` at tt: 2, 3, 4, 5 at 8-period steps with PH = 5, the gear released 8 periods
after the last step). The taps bench starts each code 0-7 from a state reached through the sequencer,
one code at a time (``make taps-states``). Still
open, listed (``ph-stepping``): a PH change on the register's clock edge runs in ``bench/blocks/timing.sp`` at
the four corners (one-tap steps only); in the receiver, the case of PH set to 9 in RUN (``make cases``) was
stopped by its 60-minute limit on a loaded machine, with no figure.
