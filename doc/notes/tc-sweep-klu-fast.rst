tc's temperature sweep at fast on KLU
=====================================

``make pex`` on commit 428e46b (2026-12-27), the first run of tc at the fast corner with the
99-segment res_array and npn_array's own extraction, gave tc no value. The calibration went
through (code -1) and hold.ng found its operating point at 85 C on the sparse solver. The walk
to 25 C then ran on KLU, as tc set it for its sweeps, and its first point at 85 C failed:
dynamic and true gmin stepping and source stepping all failed, with a singular matrix reported
at the inner node of one rppd segment, and the transient operating point stopped on a time step
too small in an npn13G2 unit. The sweep from 25 C failed the same way, so no figure was printed.

KLU had been set for the sweeps when hold.ng still left the logic in the circuit, and the
sparse solver then found no point at 25 C at slow. hold.ng now takes the logic out before its
reset, and on a copy of that tree (long segments) with the sweeps on the sparse solver tc gave a value at all
three corners:

.. list-table:: ``signoff sim signoff/hanvex.toml tc --corner CORNER``, sweeps on the sparse solver
   :header-rows: 1

   * - Corner
     - trim_code
     - tc_ppm
     - crossover_c
     - On KLU, same tree
   * - typical
     - -1
     - 2.8791
     - 24.07
     - 2.8791 ppm/C
   * - slow
     - 0
     - 3.3653
     - 25.694
     - 3.3651 ppm/C
   * - fast
     - -1
     - 13.171
     - 22.942
     - no value

With npn_array on its schematic and the same res_array, KLU had given 13.171 ppm/C at fast, so
the extraction's npn13G2 units tipped the solver. The sparse solver is no cure either: with the
7.5 um segments and npn_array's own extraction (``make pex`` on commit c72bc9d), tc at slow on
the sparse solver found the walk's first point at -40 C only with gmin stepping, and after 20
minutes it had not reached 25 C, while typical and fast gave 2.6786 and 12.541 ppm/C. tc is
back on KLU for its sweeps, and npn_array back on its schematic in ``signoff/hanvex.toml``,
which is the pair that passed at every corner in CI on 35843d2, until a sweep is found that
holds at every corner with the extraction.
