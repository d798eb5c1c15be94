Simulation cost
===============

Every bench runs one ngspice process on one thread. A converter transient
costs about 10 to 16 CPU seconds per simulated microsecond, because the
converter benches need Gear integration with trtol = 1 and a 1 ns step limit
for the standard-cell flops (see the design notes). The table gives the
runs that one whole ``signoff run`` makes and the mean time of one run in the
whole run made at the end of the last change, on 8 cores with eight runs at a
time (one thread each, so wall time is close to CPU time).

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - Runs in a whole CI
     - Minutes a run (mean over its runs)
   * - vpos
     - 40 us
     - 32 (8 codes at 3 corners, 8 mismatch samples)
     - 11.1 (the first eight ran beside other work and took up to 21.5)
   * - load50
     - 30 us
     - 3
     - 6.9
   * - load5
     - 50 us
     - 11 (3 corners, 8 mismatch samples)
     - 6.1
   * - load5_forced
     - 30 us
     - 3
     - 8.1
   * - quiescent
     - 30 us, no switching
     - 1
     - 0.6
   * - logic_set
     - 56 us of logic alone
     - 3
     - 1.1
   * - ea_loop, startup, ladder_ratio, sense_loop, comparator, ramp_slope,
       blanking, vco_law, zcd_trip, driver_dead, power_ron
     - AC, DC or under 2 us
     - 3 each
     - under 0.15 each
   * - ea_miller_cap fault (ea_loop again)
     - AC
     - 3
     - under 0.05

The converter runs add to about 470 CPU minutes. The whole sign-off took 64
minutes of wall time on 8 cores, and the whole of .ci/run 65 minutes.
Each converter transient misses the aim of 2 CPU minutes, and CI misses the aim
of 30 minutes. The cost is set by the logic's step limit and by the loop's slow
settling, which needs runs of 30 to 50 us.

The review benches (``make review``) are not part of CI. At tt, nine of them
at a time on 8 cores took 8 to 16 minutes each, and the two 150 us FORCE_PWM
runs (with a 5 ns step limit) 23 minutes each. The
sweep (``make sweep``, 40 runs) has not been run.
