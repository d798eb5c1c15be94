Simulation cost
===============

Every bench runs one ngspice process on one thread. A converter transient
costs about 8 to 11 CPU seconds per simulated microsecond at tt, because the
benches that carry the standard-cell logic need Gear integration with
trtol = 1 and a 5 ns step limit (see the design notes). The table gives the
runs that one whole ``signoff run`` makes, and the CPU time of one run at tt as
measured by ``signoff sim`` on an 8-core machine with other runs beside it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - Runs in a whole CI
     - CPU minutes a run (tt)
   * - vpos
     - 40 us
     - 32 (8 codes at 3 corners, 8 mismatch samples)
     - COST_VPOS
   * - load50
     - 30 us
     - 3
     - 5.5
   * - load5
     - 50 us
     - 11 (3 corners, 8 mismatch samples)
     - 3.4
   * - load5_forced
     - 30 us
     - 3
     - COST_FORCED
   * - quiescent
     - 30 us, no switching
     - 1
     - 0.5
   * - logic_set
     - 56 us of logic alone
     - 3
     - 0.8 (2.4 under full load)
   * - ea_loop, startup, ladder_ratio, sense_loop, comparator, ramp_slope,
       blanking, vco_law, zcd_trip, driver_dead, power_ron
     - AC, DC or under 2 us
     - 3 each
     - under 0.15 each
   * - ea_miller_cap fault (ea_loop again)
     - AC
     - 3
     - under 0.05

The converter runs add to about COST_TOTAL CPU minutes. The whole CI run took
CI_WALL minutes of wall time on 8 cores (the run at the end of this change).
Each converter transient misses the aim of 2 CPU minutes, and CI misses the aim
of 30 minutes. The cost is set by the logic's step limit and by the loop's slow
settling, which needs runs of 30 to 50 us.

The review benches (``make review``) and the sweeps (``make sweep``) are not
part of CI. Their cost is given with their results in the design review.
