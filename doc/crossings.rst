Crossings
=========

The locked corners are tt, ss (1.08 V, 0 C, passives at wcs) and ff (1.32 V, 70 C, passives at bcs), each
also at 0 and 70 C and at 1.08 and 1.32 V where a row asks for it. The crossings below add the cases that
the specification's ranges allow beyond them: slow and cold, fast and hot at low supply, and the passives
(res, cap and hbt) at the opposite end from the transistors. They are the corners of
``crossings/crossings.toml``, which includes the channel's own configuration, so every row below is the
specification's row with its own limit.

The results come from one run of ``make crossings CROSSING_BENCHES='pulse noise stability startup firing'``
on the extracted core, at 00:27 to 00:45 UTC on 2026-12-23 (the design of commit 8d319dc). Each bench ran
at 0 and 70 C and at 1.08 and 1.32 V at each crossing; the table gives the worst of the four.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - slow_cold (ss, wcs)
     - fast_hot_low (ff, 1.08 V, bcs)
     - fast_mos_slow_passives (ff, wcs)
     - slow_mos_fast_passives (ss, bcs)
   * - Charge gain (at least 60 uV/e-)
     - 63.4
     - 69.8
     - 64.2
     - 68.9
   * - Width above 10% (at most 400 ns)
     - 309
     - 286
     - 306
     - 290
   * - Krummenacher tail headroom (at least 100 mV)
     - 141
     - 264
     - 266
     - 139
   * - Krummenacher reset headroom (at least 100 mV)
     - 445
     - 420
     - 417
     - 449
   * - Baseline less VBL (within 5 mV)
     - -0.49
     - -2.40
     - -2.40
     - -0.49
   * - ENC (at most 80 e- rms)
     - 69.7
     - 68.4
     - 69.4
     - 68.8
   * - Amplifier phase margin (at least 60 deg)
     - 88.9
     - 86.0
     - 88.9
     - 85.9
   * - Booster phase margin (at least 60 deg)
     - 73.2
     - 74.0
     - 73.7
     - 73.4
   * - Start-up to 2 mV (at most 1000 us)
     - 117
     - 66
     - 71
     - 92
   * - HIT delay at 1656 e-, reported (ns)
     - 17.1
     - 18.0
     - 23.3
     - 16.8
   * - HIT delay at 550 e-, reported (ns)
     - 31.1
     - 38.1
     - 48.4
     - 29.9
   * - Smallest charge that fires at the calibrated VTH, reported (e-)
     - 479
     - 505
     - 498
     - 479

Every row is met at every crossing, so no block needed mending and no crossing became a row of its own. The
45 e- ENC stretch row is missed there as at the corners.

The counter logic's shortest transistor bench, ``sel_swap``, ran at the same four crossings in one run of
``signoff sim crossings/crossings.toml sel_swap`` on 2026-12-23 at 12:04 to 12:13 UTC, on the design of
commit 52d18a4, with the trim register. On the logic before the register (commit ee25cf1, 08:41 to
08:54 UTC) the same sweep also gave 0 in each of the first four rows, with 29, 31, 31 and 29 lost hits. It sweeps a hit over -0.3 to +0.3 ns of both
SEL edges in 20 ps steps and reads each word back on SOUT.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - slow_cold
     - fast_hot_low
     - fast_mos_slow_passives
     - slow_mos_fast_passives
   * - Words read as neither N nor N + 1 (0)
     - 0
     - 0
     - 0
     - 0
   * - Steps in which both counters took the hit (0)
     - 0
     - 0
     - 0
     - 0
   * - Steps run (at least 62)
     - 62
     - 62
     - 62
     - 62
   * - Words on SOUT that differ from the flops (0)
     - 0
     - 0
     - 0
     - 0
   * - Hits lost after a SEL edge, reported
     - 19
     - 24
     - 26
     - 19

The lost hits are those that rise while SEL's delayed copy has not yet reached the counters, as the
README's timing rules for SEL describe. Not run at the crossings: the trim search and the whole-channel
decks, which run at the three locked corners only.
