.. ----------------------------------------------------------------------
.. ci_budget.rst
.. CI time budget of dac10
.. ----------------------------------------------------------------------

====================
dac10 CI time budget
====================

1. Budget
=========

CI must end within 60 minutes on a machine of 2 cores. The plan split the
budget into 5 minutes for unit tests and layout builds, 15 minutes for DRC,
LVS and extraction, 20 minutes for benches and 20 minutes for faults. The
times below replace that split stage by stage as the stages come to exist.

2. Measured stages
==================

The stages were timed on a clean clone of commit 9318afa, on a machine of 8
cores with every command pinned to two of them (``taskset -c 0,1``), so the
figures stand for the 2-core CI machine. The command of each stage is the
one that ``.ci/run`` and ``make test`` call. The times are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 45 35 10

   * - Stage
     - Command
     - Time (s)
   * - Python set-up (venv, pytest from PyPI)
     - ``make build/venv/.done``
     - 4.8
   * - Unit tests (46)
     - ``make unit``
     - 0.4
   * - Layout build, ``cs_quarter`` and ``sw_cell``
     - ``make gds``
     - 0.3
   * - DRC, KLayout deck and Magic full rules
     - ``signoff run signoff/dac10.toml --only drc``
     - 3.3
   * - LVS, Magic extraction and Netgen
     - ``signoff run signoff/dac10.toml --only lvs``
     - 0.9
   * - Extraction for simulation
     - ``signoff run signoff/dac10.toml --only pex``
     - 0.8
   * - Whole sign-off run
     - ``signoff run signoff/dac10.toml``
     - 3.5
   * - ``make test`` after set-up
     - ``make test``
     - 4.3
   * - ``.ci/run`` on the clean clone, empty HOME
     - ``bash .ci/run``
     - 8.8

No bench and no fault exists yet, so the sign-off run simulates nothing.

The sizing step added the tests of the Pelgrom fit, the yield model and
the unit, whose yield bisections run 4,000 trials each. On a clean clone
of commit 2639896, pinned to two cores in the same way, the 84 unit tests
took 7.3 s (``make unit``) and ``.ci/run`` took 17.7 s with an empty HOME.
``make sizing`` is not part of CI.

The placement step added ``dac10_array`` (324 sites, 1,296 gates) to
DRC, LVS and extraction, the ``gradient`` bench and the ``rowfill_placer``
fault. It was timed on a clean clone of commit e8213ec, pinned to two
cores as before. The gradient command runs once at each of the five
corners, because signoff runs a command at every corner even when it
bears on none. The times are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 45 35 10

   * - Stage
     - Command
     - Time (s)
   * - Unit tests (230)
     - ``make unit``
     - 19.8
   * - Layout build, two leaf cells and ``dac10_array``
     - ``make gds``
     - 1.0
   * - DRC of three cells
     - ``signoff run signoff/dac10.toml --only drc``
     - 15.1
   * - LVS of three cells
     - ``signoff run signoff/dac10.toml --only lvs``
     - 10.3
   * - Extraction of three cells
     - ``signoff run signoff/dac10.toml --only pex``
     - 9.1
   * - Specification rows, five runs of the gradient command
     - ``signoff run signoff/dac10.toml --only spec``
     - 12.7
   * - One run of the gradient command
     - ``python -m transistorgrid.gradient build/gds/dac10_array.gds``
     - 1.5
   * - Row-fill fault, rebuild and ``spec:gradient_inl`` on the copy
     - ``signoff run signoff/dac10.toml --only faults``
     - 29.5
   * - Whole sign-off run
     - ``signoff run signoff/dac10.toml``
     - 40.7
   * - ``.ci/run`` on the clean clone, empty HOME
     - ``bash .ci/run``
     - 61.0

``make placement``, which is not part of CI, took 2.6 s. The array is
not routed yet, so its LVS fails and stands in
``signoff/pending``. Its DRC and extraction are the first figures on an
array of full size. The routed array and the rc extraction replace them
in step 4.

3. Linearity sweep of the planned core
======================================

The linearity bench is one ``.dc`` sweep of an index source, whose 67
points each steer one branch to IOUTP (design review DR-1). Its cost was
measured on a schematic-level core of the planned size, written by
``benches/core_timing.py``: 1,039 M1 units (W = 1 um, L = 6 um, the 1,023
branch units and the 16-unit reference diode), 67 cascodes and 134
switches, 1,240 devices in all. The run used the tt models, one ngspice
thread, IOUTP and IOUTN held at 0.13 V and VBC 2.1 V below VDD. The
command was ``taskset -c 0,1 python3 benches/core_timing.py`` at commit
9318afa, and its results are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 60 30

   * - Figure
     - Value
   * - Model load, kit library and one device ``op``
     - 3.5 s
   * - 67-point ``.dc`` sweep of the core, wall time
     - 15.2 s to 15.8 s
   * - ngspice analysis time of the sweep
     - 9.3 s to 9.9 s
   * - Wall time a point, load removed
     - 0.175 s
   * - Thermometer branch weight
     - 15.786 uA
   * - Binary weights
     - 0.990, 1.977, 3.952 and 7.897 uA

The 0.175 s a point agrees with the 0.2 s of the plan. With ``VBC`` at 1.6
V below VDD the units left saturation (VDS of 0.36 V against a VDSAT of
0.52 V), so the bench of step 6 must set VBC with that margin in mind.

4. Routing step
===============

The routing step added ``GuardRing``, ``Router`` and the VDD grid, so
``dac10_array`` now passes LVS and is extracted with ``parasitics =
"rc"``. It also added the ``weight`` bench, whose ``branch_weight`` row
runs at the five corners, and the ``branch_short``, ``drain_cuts`` and
``poly_space`` faults. The stages were timed on a clean clone of commit
7f9a066, on a machine of 8 cores with every command pinned to cores 0 and
1 (``taskset -c 0,1``) and run one at a time. The times are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 45 35 10

   * - Stage
     - Command
     - Time (s)
   * - Python set-up
     - ``make build/venv/.done``
     - 5.1
   * - Unit tests (342 passed, 1 expected failure)
     - ``make unit``
     - 32.5
   * - Layout build, two leaf cells and the routed ``dac10_array``
     - ``make gds``
     - 1.3
   * - DRC of three cells
     - ``signoff run signoff/dac10.toml --only drc``
     - 7.6
   * - LVS of three cells
     - ``signoff run signoff/dac10.toml --only lvs``
     - 8.9
   * - Extraction of three cells, rc on ``dac10_array``
     - ``signoff run signoff/dac10.toml --only pex``
     - 24.5
   * - Specification rows, ``gradient`` and ``weight`` at five corners
     - ``signoff run signoff/dac10.toml --only spec``
     - 160.7
   * - Four faults, with the reference runs on the clean project
     - ``signoff run signoff/dac10.toml --only faults``
     - 198.8
   * - Whole sign-off run
     - ``signoff run signoff/dac10.toml``
     - 138.9
   * - ``weight`` at tt alone, after a fresh extraction
     - ``signoff sim signoff/dac10.toml weight --corner tt``
     - 50.9
   * - ``.ci/run`` on a second clean clone, empty HOME
     - ``bash .ci/run``
     - 175.7

The whole run and ``.ci/run`` both ended with ``SIGNOFF OPEN dac10 (not
signed off): 5 passed; open: spec; not applicable: lef, rebuilt, goals``,
and every failing row is listed in ``signoff/pending``. ``.ci/run``
returned exit status 0. Inside the whole run, signoff reported 7 s for
DRC, 13 s for LVS, 29 s for extraction, 106 s for the specification rows
and 33 s for the faults.

Run alone, ``--only faults`` first runs DRC, LVS and the specification
rows on the unpatched project as the reference for the faults, and the
reference run of the rows took 167 s of its 198.8 s. The whole run takes
that reference from its own checks, which is why its four faults took
only 33 s. The ``weight`` run at tt begins with an LVS and rc extraction
of ``dac10_array`` by ``signoff sim``, which took 23 s by the file times
of that run, and the bench itself took 27 s. By the file times of
``.ci/run``, the bench took 24.5 s to 27.4 s a corner (sf was the
slowest) and the ``gradient`` command 0.8 s a run.

Each layout fault was also timed alone in the way that signoff runs it. A
copy of the clean clone was patched with ``patch -p1``, rebuilt with
``make gds`` and checked with ``signoff run signoff/dac10.toml --only
lvs`` (or ``--only drc`` for ``poly_space``). The time of the copy itself
was not measured. Every named item failed, and the results are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 52

   * - Fault
     - Build (s)
     - Check (s)
     - Item that failed
   * - ``branch_short``
     - 1.2
     - 7.4
     - ``lvs:dac10_array``, ports BR0 and BR1 shorted
   * - ``drain_cuts``
     - 1.4
     - 7.0
     - ``lvs:dac10_array``, port BR64 open
   * - ``poly_space``
     - 1.2
     - 7.2
     - ``drc:sw_cell``, poly.2 in the KLayout and Magic decks (KLayout
       also reports npc.2)

5. rc slowdown of the routed array
==================================

``benches/array_timing.py`` runs the 67-point ``.dc`` sweep of the
linearity bench on ``dac10_array`` twice, on its schematic and on the rc
netlist of the sign-off run. Each sweep uses one ngspice thread, the KLU
solver and the tt models, and its wall time includes the model load. The
command ``taskset -c 0,1 build/venv/bin/python benches/array_timing.py``
was run twice after the whole sign-off run on the clone of commit
7f9a066, and its results are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 20 20

   * - Figure
     - First run
     - Second run
   * - 67-point sweep of the schematic
     - 13.2 s
     - 15.9 s
   * - 67-point sweep of the rc netlist
     - 27.9 s
     - 30.3 s
   * - rc slowdown
     - 2.10
     - 1.91

Both runs gave the same currents, with BR0 at 15.903 uA on the rc netlist
against 15.926 uA on the schematic at the first point. The rc netlist
(``build/signoff/dac10/netlists/dac10_array.spice``) holds 62,752 wire
resistors, 9,306 capacitors and 1,296 devices in 73,359 lines and 4.24
MB. Two runs of the same command at commit 876d701, whose netlist has the
same resistor count, gave 12.3 s and 18.0 s for the schematic and 32.1 s
and 41.7 s for the rc netlist (slowdowns of 2.62 and 2.31). Over the four
runs each sweep varied by up to half, which is taken as the variation of
a shared machine.

``signoff/dac10.toml`` selects KLU in its ``[spice]`` options because the
reduced rc network of the VDD grid is dense. Before the taps were thinned,
one operating point of the array took 6 min 10 s with the default solver
against 36 s with KLU. The contact pitch of the taps was then raised to 2
um, which cut the wire resistors from 232,212 to 62,752 and the
extraction from 95 s to 29 s. These earlier figures come from runs on a
machine of 8 cores that were not pinned.
6. Ring check step
==================

The ring check step added the ``rings`` command, moved the ``gradient``
command onto the routed connectivity of the GDS, and added the
``guard_ring`` fault. The stages were timed on a clean clone of commit
283fb7a, on a machine of 8 cores with every command pinned to cores 0 and
1 (``taskset -c 0,1``) and run one at a time. The times are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 45 35 10

   * - Stage
     - Command
     - Time (s)
   * - Unit tests (450 passed, 1 expected failure)
     - ``make unit``
     - 58
   * - One run of the ``rings`` command on ``dac10_array``
     - ``python -m transistorgrid.rings_check build/gds/dac10_array.gds --cell dac10_array``
     - 1.6 to 1.7
   * - One run of the ``gradient`` command on ``dac10_array``
     - ``python -m transistorgrid.gradient build/gds/dac10_array.gds``
     - 1.1 to 1.3
   * - Guard-ring fault, rebuild of the patched copy
     - ``make gds``
     - 1.3
   * - Guard-ring fault, one ``rings`` run on the patched copy
     - ``python -m transistorgrid.rings_check ...``
     - 4.9
   * - Whole sign-off run
     - ``signoff run signoff/dac10.toml``
     - 197
   * - ``.ci/run`` on the clean clone, empty HOME
     - ``bash .ci/run``
     - 295

Both the whole run and ``.ci/run`` ended with ``SIGNOFF OPEN dac10 (not
signed off): 5 passed; open: spec; not applicable: lef, rebuilt, goals``.
Inside the whole run, signoff reported 15 s for DRC, 9 s for LVS, 26 s
for extraction, 130 s for the specification rows and 66 s for the five
faults. signoff still runs each command once at each of the five corners,
so the ``rings`` and ``gradient`` rows took about 9 s and 4 s of wall
time by the file times of their runs. The guard-ring fault took 48 s in
the whole run, of which 21 s were the extraction of the patched
``dac10_array`` that the command's ``$SIGNOFF_NETLIST`` needs and the rest
five ``rings`` runs one at a time. A ring check of the broken ring takes
longer than one of the good ring, because every met1 polygon with a hole
is tried as the ring before the check gives up.

The unit tests grew from 32.5 s to 58 s, mostly from the drawn cases of
the ring check and the routed arrays of the gradient tests.


7. Bias step
============

The bias step added ``dac10_bias`` to DRC, LVS and rc extraction, the
``headroom`` bench with its rows ``branch_margin`` (5 corners, each at 3.0
and 3.6 V and at -40 and 125 C), ``bias_current`` and ``vbc_tracking``
(the own point of each corner), the ``startup`` bench with its row
``bias_start`` at ss and ff, and the ``vbc_stack`` fault. The stages were
timed on a clean clone of commit 8a3caa4, on a machine of 8 cores with
every command pinned to cores 0 and 1 (``taskset -c 0,1``) and run one at
a time. The ``startup`` bench was timed again at commit 39a0ae4, which
doubled its fixed step to 400 ns, and ``.ci/run`` at that commit. The
times are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 45 35 10

   * - Stage
     - Command
     - Time (s)
   * - Unit tests (604 tests)
     - ``make unit``
     - 56
   * - ``headroom``, 25 points with the extraction of three cells
     - ``signoff sim signoff/dac10.toml headroom``
     - 55
   * - One ``headroom`` run (operating point and two AC points)
     - run folder file times
     - 2.9 to 5.8
   * - ``startup`` at 400 ns, 2 corners with the extraction of three cells
     - ``signoff sim signoff/dac10.toml startup``
     - 56
   * - One ``startup`` run at 400 ns (1,000 fixed steps)
     - run folder file times
     - 30.5 to 44.1
   * - ``dc`` on the ``dac10`` schematic, 50 points, at commit c8f6f8c
     - ``signoff sim signoff/dac10.toml dc --schematic``
     - 116
   * - One ``dc`` run on the schematic (one operating point)
     - run folder file times
     - 3.4 to 6.8
   * - Whole sign-off run, ``startup`` still at 200 ns
     - ``signoff run signoff/dac10.toml``
     - 513
   * - ``.ci/run`` on the clean clone, empty HOME
     - ``bash .ci/run``
     - 658

The whole run ended with ``SIGNOFF OPEN dac10 (not signed off): 5 passed;
open: spec; not applicable: lef, rebuilt, goals``, with 10 of 18 rows
met. Inside it signoff reported 26 s for DRC, 15 s for LVS, 40 s for
extraction, 306 s for the specification rows and 205 s for the six
faults. The ``vbc_stack`` fault costs about 120 s of that, one extraction
of the patched ``dac10_bias`` and the 20 ``headroom`` runs of
``branch_margin``. The 25 ``headroom`` points are the 20 crossings of
``branch_margin`` and the own points of the five corners. The own points
of ss and ff are also crossings, and signoff runs them twice, once for
each row.

``.ci/run`` at commit 39a0ae4 ended with the same verdict, its whole run
reporting 343 s for the specification rows and 216 s for the six faults,
and ``make test`` took 658 s.

The ``dc`` bench came after the rest of the step was timed. Until the
``dac10`` layout exists its rows run on the schematic, 45 points of
``full_scale`` and ``dc_margin`` and the 5 own points of
``supply_current``, 220 CPU seconds in all. The projection keeps its
``dc`` line for the rc top (45 points at 32.9 s), which this schematic
figure does not replace.

The ``startup`` run is the dearest bench of the step. The extracted bias
holds about 16,700 resistors, and the run covers 400 us, because with the
array's gates on VBP the branch current settles only after 130 us to
190 us. At a 200 ns step the run took 57.5 s to 58.7 s, and at 400 ns
30.5 s to 44.1 s with the same settling times within 0.3 us. The row runs
at ss and ff only, and ``make bias-report`` runs the other three corners
outside CI.


8. Projection for the full dac10
================================

The projection counts every line of the plan, section 9, in CPU minutes
with one ngspice thread a run, and divides each by 2 because signoff runs
two jobs at a time on 2 cores (its ``-j`` default is the number of cores
that it may use). The set-up and unit tests run alone, so they are
counted at their wall time. The lines follow design review DR-10 to
DR-12. The stretch transients run in CI, each fault counts as the check
that it names rerun on its patched copy, and ``dc`` and ``carry`` are
counted at their full size.

The measured extraction time and rc slowdown replace the two estimates of
the earlier projection. The ``dac10`` top adds 67 switch cells and the
bias, about 200 devices, to the 1,296 of the array, so the rc figures of
the array are scaled by 1.2 for ``dac10``. That factor is an estimate
until ``dac10`` is drawn. The figures that the lines are built from are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 12 38

   * - Figure
     - Value
     - Source
   * - 67-point sweep of the rc ``dac10``
     - 36.4 s
     - slower rc sweep of section 5 (30.3 s) times 1.2, estimate
   * - Operating point of the rc ``dac10``
     - 32.9 s
     - slowest ``weight`` corner in ``.ci/run`` (27.4 s) times 1.2,
       estimate
   * - rc slowdown of a transient
     - 2.10
     - larger slowdown of section 5, taken over from a ``.dc`` sweep,
       estimate
   * - 160 ns transient of the schematic core, 100 ps step
     - 22.7 s
     - the plan's figure
   * - DRC, LVS and extraction of three cells, CPU time
     - 45.3 s
     - user and system time of a second run of the three ``--only``
       commands on the same clone

The ``weight`` bench solves its operating point at a reltol of 1e-5, so
the operating-point figure errs on the safe side. The plan's 7.3 s for
one op with the model load, times a slowdown of 2.10, would give 15.3 s.
The lines of the projection are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 42 12 12 12

   * - Stage
     - Work counted
     - Basis
     - CPU (min)
     - 2 cores (min)
   * - Set-up, unit tests, layout builds
     - set-up and layout builds of section 4, unit tests of section 7
     - measured
     - 1.4
     - 1.4
   * - DRC, LVS, rc extraction of every cell
     - four cells, 81 s on 2 cores in the whole run of section 7
       (162 CPU seconds), and ``dac10`` at 1.2 times the three cells of
       section 4 (45.3 s)
     - measured, ``dac10`` scaled
     - 3.6
     - 1.8
   * - ``dc``
     - 45 operating points (5 corners, 3 supplies, 3 temperatures) at
       32.9 s
     - scaled
     - 24.7
     - 12.3
   * - ``linearity``
     - 5 corners nominal and 30 samples at tt, one 67-point sweep each at
       36.4 s
     - scaled
     - 21.2
     - 10.6
   * - ``carry``
     - 5 x (67 + 126) sweep points at 0.54 s a point
     - scaled
     - 8.7
     - 4.4
   * - ``psrr``
     - 5 corners, one AC point each, an operating point of 32.9 s
     - scaled
     - 2.7
     - 1.4
   * - ``fft`` (stretch, tt)
     - 64 samples and one settling sample at 100 MS/s (650 ns), fixed
       100 ps step, 22.7 s x 650 / 160 x 2.10
     - plan, scaled
     - 3.2
     - 1.6
   * - ``glitch`` (stretch, tt)
     - 63 major carries at 10 ns each (630 ns), fixed 100 ps step,
       22.7 s x 630 / 160 x 2.10
     - plan, scaled
     - 3.1
     - 1.6
   * - ``gradient``, ``rings``, ``headroom``
     - five ``gradient`` runs at 1.2 s and five ``rings`` runs at 1.7 s
       (section 6), 25 ``headroom`` runs, 89 s in all (section 7)
     - measured
     - 1.7
     - 0.9
   * - ``startup`` (own row, outside the plan's table)
     - 2 corners at 400 ns, 30.5 s and 44.1 s (section 7)
     - measured
     - 1.2
     - 0.6
   * - ``weight`` (own row, outside the plan's table)
     - 5 corners at 24.5 s to 27.4 s on the array
     - measured
     - 2.3
     - 1.1
   * - Faults in CI now
     - ``guard_ring``, ``rowfill_placer``, ``branch_short``,
       ``drain_cuts``, ``poly_space`` and ``vbc_stack``, 216 s on 2 cores
       in ``.ci/run`` of section 7, counted as 432 CPU seconds
     - measured
     - 7.2
     - 3.6
   * - W-cut fault
     - extraction of every cell (24.4 s of CPU time for the three cells
       and 1.2 times that for ``dac10``) and ``dnl_nominal`` at 5 corners
       (5 x 36.4 s)
     - scaled
     - 3.9
     - 2.0
   * - Total
     -
     -
     - 84.9
     - 43.3

The projection is 43.3 minutes against the 60-minute budget, after the
bias step replaced the headroom allowance with measurements and added the
``startup`` row, the fourth cell and the ``vbc_stack`` fault. It stays
under the 50 minutes at which the plan, section 9, turns to its levers,
so no lever is needed and no row, corner, sample count or fault changes.
The extraction of every cell, which the plan counted at 15 minutes, now
counts 1.8 minutes, and the rc slowdown measures 1.91 to 2.10 against
the estimate of 3. With the slowest runs of section 5 (41.7 s and a
slowdown of 2.62 at commit 876d701), the total is 50.3 minutes, just past
50, so the next step must take the first lever of the plan that is not
yet taken (transient decks with fewer but exact breakpoints) if its
measurements come out at the slow end.

The ``dc`` line is the largest because each of its 45 points is counted
as a full run with the model load and an rc operating point. The factor
of 1.2, the operating point and the transient slowdown remain estimates.
They are measured on ``dac10`` as the top and its benches are built, and
the whole run is timed again in step 7.


9. Top step
===========

The top step added ``dac10`` to DRC, LVS and rc extraction, moved the
rows ``full_scale``, ``supply_current`` and ``dc_margin`` from the
schematic to the rc extraction of ``dac10``, and added the
``gate_labels`` fault. The stages were timed on a clean clone of commit
7f306ab, on a machine of 8 cores with every command pinned to cores 0
and 1 (``taskset -c 0,1``) and run one at a time, and ``.ci/run`` was
timed on a second clean clone of the same commit pinned to cores 2 and 3
with an empty HOME. The times are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 45 35 10

   * - Stage
     - Command
     - Time (s)
   * - Python set-up
     - ``make build/venv/.done``
     - 5.1
   * - Layout build, nine cells with ``dac10``
     - ``make gds``
     - 4.5
   * - DRC of nine cells
     - ``signoff run signoff/dac10.toml --only drc``
     - 14.9
   * - LVS of nine cells
     - ``signoff run signoff/dac10.toml --only lvs``
     - 11.6
   * - Extraction of nine cells, rc on ``dac10``, ``dac10_array`` and
       ``dac10_bias``
     - ``signoff run signoff/dac10.toml --only pex``
     - 38.8
   * - Extraction of ``dac10`` alone
     - ``signoff extract signoff/dac10.toml dac10``
     - 38.5
   * - ``dc``, 45 points and the 5 own points, with LVS and extraction
     - ``signoff sim signoff/dac10.toml dc``
     - 486
   * - One ``dc`` run on the rc ``dac10`` (operating point)
     - run folder file times
     - 14 to 23
   * - 160 ns transient of the ``dac10`` schematic, fixed 100 ps step
     - ``python benches/dac10_timing.py``
     - 39.4
   * - The same on the rc ``dac10``
     - ``python benches/dac10_timing.py``
     - 389.4
   * - The same on the rc ``dac10``, 1 ns step ceiling
     - ``python benches/dac10_timing.py``
     - 118.7
   * - Unit tests (744 passed, 1 expected failure)
     - ``make unit`` inside ``.ci/run``
     - 43
   * - ``.ci/run`` on the clean clone, empty HOME
     - ``bash .ci/run``
     - 912

``.ci/run`` returned exit status 0 and ended with ``SIGNOFF OPEN dac10
(not signed off): 5 passed; open: spec; not applicable: lef, rebuilt,
goals``, with 13 of 19 rows met and 7 of 7 faults caught. Inside its
whole run signoff reported 26 s for DRC, 33 s for LVS, 59 s for
extraction, 678 s for the specification rows and 180 s for the faults.
The 50 ``dc`` runs took 893 CPU seconds, 17.9 s a run, against the
32.9 s that section 8 estimated.

The rc netlist of ``dac10`` holds 113,523 resistors, 100,938 of them on
VDD: 57,562 from the array's grid and sources, 40,229 from the sources,
taps and decoupling capacitors of ``dac10_bias``, and the rest from the
switch region. The transient deck of ``benches/dac10_timing.py`` drives
16 codes at 100 MS/s, four more thermometer branches and one more LSB a
code, with IREF sunk as in the other benches. On the rc netlist ngspice
spent 303 s of analysis on 1,730 time points (175 ms a point against
8.1 ms on the schematic), 246 s of it in matrix factorisation, so a
fixed-step transient of the rc top is 9.9 times its schematic. With the
same deck and a step ceiling of 1 ns, ngspice still lands on every
corner of the gate waveforms and took 352 points and 118.7 s, and the
output currents at 160 ns agree with the fixed-step run within 0.01 %
(969.64 uA against 969.69 uA on IOUTP).


10. Projection with the measured dac10
======================================

The projection now starts from the measured ``.ci/run`` of section 9,
which holds the set-up, the unit tests, the layout builds, DRC, LVS and
extraction of every cell with ``dac10``, every bench built so far and
the seven faults. The benches of steps 7 and 8 are added to it from the
``dac10`` figures of section 9, in CPU minutes divided by 2 for two runs
at a time. A 67-point sweep of the rc ``dac10`` is counted at 1.5 times
the mean ``dc`` run, because the array's sweep of section 5 took 1.1
times its operating point at a tighter tolerance. The lines are listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 46 12 10 10

   * - Stage
     - Work counted
     - Basis
     - CPU (min)
     - 2 cores (min)
   * - ``.ci/run`` today
     - section 9
     - measured
     -
     - 15.2
   * - ``linearity``
     - 35 sweeps of 67 points at 26.9 s
     - scaled
     - 15.7
     - 7.8
   * - ``carry``
     - 5 runs of 193 sweep points at 0.25 s a point and 10 s of load
     - scaled
     - 4.9
     - 2.4
   * - ``psrr``
     - 5 corners, one operating point and one AC point at 25 s
     - two runs on 4 cores
     - 2.1
     - 1.0
   * - ``fft`` (stretch, tt), fixed 100 ps step
     - 650 ns, 303 s of analysis per 160 ns and 86 s of load
     - measured, scaled
     - 22.0
     - 11.0
   * - ``glitch`` (stretch, tt), fixed 100 ps step
     - 1,260 ns, as above
     - measured, scaled
     - 41.2
     - 20.6
   * - W-cut fault
     - extraction of every cell (77 CPU s) and ``dnl_nominal`` at 5
       corners (5 x 26.9 s)
     - scaled
     - 3.5
     - 1.8
   * - Total with fixed-step transients
     -
     -
     -
     - 59.8

The total passes 50 minutes, so the levers of the plan, section 9, are
taken in their order. The first, running signoff's jobs on both cores,
is already counted. The second, transient decks with fewer but exact
breakpoints, is measured in section 9: with the corners of the gate
waveforms as breakpoints and a 1 ns step ceiling, the rc transient took
69.3 s of analysis per 160 ns and 49 s of load. The ``fft`` line then
counts 5.5 CPU minutes (2.8 on 2 cores) and the ``glitch`` line 9.9 (5.0),
and the total falls to 36.0 minutes. That is under 50, so the third and
fourth levers are not taken. The ``fft`` and ``glitch`` decks of step 8
are therefore written with breakpoints at the corners of their gate
waveforms and a 1 ns step ceiling instead of a fixed 100 ps step, and
each is checked once against a fixed-step run of the same deck when it
is built. No row, corner, sample count or fault changes.

The ``linearity``, ``carry`` and ``psrr`` lines remain estimates until
their benches exist, and the whole run is measured again when they do.


11. Supply rejection step
=========================

The psrr step added the ``psrr`` bench on the rc extraction of ``dac10``
with the locked ``psrr`` row at the five corners and the project's own
``psrr_temp`` row at -40 and 125 C, 15 operating points with one AC
point each. The cascode grew to L = 1 um and the bias to 124 decoupling
capacitors, which grew its extracted netlist. ``signoff sim
signoff/dac10.toml psrr`` was timed on a clean clone of commit cf00b81,
pinned to cores 0 and 1 of a machine of 8 cores, after ``make gds``. It
took 245 s, 47 s of them for LVS and the extraction of every cell and
the rest for 15 runs of 22 s to 31 s each (372 CPU seconds). In the
projection of section 10 the ``psrr`` line of 1.0 minute becomes 3.1
minutes on 2 cores with both rows, and the total 38.1 minutes.


12. Unit size sweep step
========================

The size sweep step added the two ends of the unit size sweep,
``sweep_w0p42_l0p5`` and ``sweep_w5_l20``, to the cells of
``signoff/dac10.toml`` for DRC, LVS and extraction, with no bench.
``.ci/run`` was timed on a clean clone of commit b3f316f with an empty
HOME, pinned to cores 0 and 1 of a machine of 8 cores. It returned exit
status 0 after 24 min 56 s, ``make test`` taking 1,496 s, and ended with
``SIGNOFF OPEN``, 15 of 20 rows met and 7 of 7 faults caught. Inside the
whole run signoff reported 68 s for DRC, 107 s for LVS and 122 s for the
extraction of eleven cells, 1,112 s for the specification rows and 303 s
for the faults. The two ends were not timed on their own.


13. Linearity step
==================

The linearity bench is one ``.dc`` sweep of 67 points on the rc
extraction of ``dac10``, and each point steers a different branch to
IOUTP, so that two switch pairs change state between points. The first
timing, ``signoff sim signoff/dac10_full.toml linearity --corner tt
--samples 0 -j 1`` at commit 6ccf714 on one otherwise idle core, took
302 s, 252 s of them in ngspice (about 20 s of netlist load and 3.5 s a
point). That is ten times the 26.9 s of section 10, which scaled one
operating point, while a switching point needs about 13 Newton
iterations with a factorisation of the whole matrix each.

13.1 Solver
-----------

Single decks taken from the run folders were run with ``ngspice -b``
and the start-up lines that signoff writes, over the first 9 points of
the sweep (``dc VIDX 0 8 1``), one core each. The extraction changes
from one run to the next in the order of its reduced network, and the
runs split into two kinds. On some extractions Newton stalls at the
switching points at the default pivrel of 1e-3 and falls back to gmin
stepping, and the tolerance decides it, not the compatibility mode. The
runs are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 34 12 12 12

   * - Deck
     - Setting
     - Newton iterations
     - Analysis (s)
     - gmin fallbacks
   * - tt, the extraction of the ``.ci/run`` of commit ff1883c
     - hsa (signoff's), pivrel 1e-3
     - 1,033
     - 453.6
     - 6
   * - the same
     - no compatibility mode, pivrel 1e-3
     - 371
     - 81.1
     - 1
   * - the same
     - spe, pivrel 1e-3
     - 520
     - 308.1
     - 1
   * - the same
     - hsa, pivrel 0.003
     - 117
     - 24.5
     - 0
   * - the same
     - hsa, pivrel 0.01
     - 117
     - 23.3
     - 0
   * - the same
     - hsa, pivrel 0.1
     - 117
     - 101.8
     - 0
   * - tt, the extraction of the ``make mc`` run of commit 6ccf714
     - hsa, pivrel 0.1
     - 117
     - 27.4
     - 0
   * - tt, the extraction of the first timing, VDD network as it is
     - hsa, pivrel 1e-3
     - 117
     - 32.6
     - 0
   * - the same with every VDD piece joined into one node
     - hsa, pivrel 1e-3
     - 117
     - 4.3
     - 0
   * - ff, the extraction of the ``make mc`` run of commit 6ccf714
     - hsa, pivrel 1e-3
     - 641
     - 124.7
     - 3
   * - the same
     - hsa, pivrel 0.01, rshunt 1e11
     - 189
     - 19.6
     - 0
   * - fs, the same extraction
     - no compatibility mode, pivrel 0.01
     - 354
     - 54.9
     - 1
   * - the same
     - hsa, pivrel 0.01, rshunt 1e12
     - 153
     - 14.9
     - 0

The deck therefore sets pivrel to 0.01. With it a five-corner run,
``signoff sim signoff/dac10_full.toml linearity --corner
tt,ss,ff,sf,fs --samples 0 -j 5`` on 5 cores with the deck of commit
4e9b94e, took 3.0 min at tt, 3.3 min at ss and 3.6 min at sf, and the
nominal figures fell to a sixth or less, to a worst |DNL| of 0.0011 to
0.0014 LSB against 0.0069 to 0.0166 LSB at pivrel 1e-3, because the
solves before were not accurate to the last 0.01 LSB. At ff
and fs most points still fell back to gmin stepping, and both runs were
cut at signoff's 30 minutes with 50 and 44 of 67 points done. rshunt
cured it at ff only from 1e11 ohm, and there it pulled VBP, which the
2 Mohm reference resistor feeds, so far that every branch carried 13 %
more current, so it is not used. The full configuration gives the
bench 90 minutes a run instead.

The joined VDD network bounds the third lever of the plan's time
budget: a VDD grid whose extracted network is smaller can make a point
at most 7.6 times faster, and only where no gmin stepping is left.

13.2 Runs
---------

The runs of the bench and of CI with it are listed in the following
table. Each names its command and commit, and CPU times are those of
the ngspice run alone, from the run folders.

.. list-table::
   :header-rows: 1
   :widths: 40 40 20

   * - Run
     - Command and commit
     - Time
   * - One sweep at tt on an idle core, pivrel 1e-3
     - ``signoff sim signoff/dac10_full.toml linearity --corner tt
       --samples 0 -j 1``, 6ccf714
     - 302 s, 252 s of it in ngspice
   * - 40 samples and 5 corners on 6 cores, beside ``.ci/run`` on the
       other two
     - ``make mc N=40``, 4e9b94e
     - 78 min, ff and fs setting the end
   * - One sample in that run
     - the same
     - 3.0 to 3.5 min
   * - ff and fs in that run
     - the same
     - 39 min and 43 min, 65 and 66 of 67 points with gmin stepping
   * - ``.ci/run`` on a clean clone, empty HOME, cores 0 and 1
     - ``bash .ci/run``, 4e9b94e
     - 34 min 32 s
   * - ``linearity_tt`` inside that run
     - the same
     - 4 min 43 s

Inside that ``.ci/run`` signoff reported 77 s for DRC, 113 s for LVS,
125 s for extraction, 1,381 s for the specification rows and 617 s for
the eight faults, against 303 s for seven at commit b3f316f. The W-cut
fault was caught by ``dnl_typical`` at 0.7499 LSB. The run ended with
``SIGNOFF FAIL`` for one reason only, a pending row for ``endpoint_fit``
under which nothing failed any more, and the row was removed at commit
704c0d5. ``dnl_typical`` read 0.0014 LSB, ``inl_typical`` 0.0035 LSB and
``endpoint_fit`` 1.5e-14 LSB. ``.ci/run`` at commit a58a709, on a clean
clone pinned to cores 0 and 1 in the same way, returned exit status 0
after 31 min 4 s (``make test`` 1,864 s) with ``SIGNOFF OPEN`` and 8 of
8 faults caught, while the full configuration ran on the other six
cores. In ``signoff run signoff/dac10_full.toml -j 6`` at commit
704c0d5 on six cores the specification rows took 4,476 s, with every
linearity row met.

13.3 Projection
---------------

In CPU minutes the whole linearity bench is 30 samples of about 3.5
minutes, three corners of about 3.5 minutes and ff and fs of about 40
minutes each, some 195 CPU minutes, and the W-cut fault on
``dnl_nominal`` adds an extraction and the same five corners, some 90
more. On 2 cores that is about 140 minutes on top of the 34.5 minutes
that CI takes today, so the corners and the samples cannot run in CI.
The first lever of the plan's time budget is already taken, and the
second applies to transients only. The third, a VDD grid whose extracted
network is smaller, can make a point at most 7.6 times faster (section
13.1), which would bring the 35 sweeps to about 25 minutes on 2 cores
only once ff and fs no longer fall back to gmin stepping. The fourth
does not apply, because every cell that the bench simulates is needed.
CI therefore runs the bench once at tt with the W-cut fault on it, and
``signoff/dac10_full.toml`` (``make signoff-full``) judges the locked
linearity rows. The carry bench of the next step meets the same limit,
so the third lever is to be drawn and measured before it is placed.
