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

4. Projection for the full dac10
================================

The projection below counts one ngspice thread a run and two runs at a
time on 2 cores. The extracted netlist with ``parasitics = "rc"`` is not
built yet, so its slowdown is an estimate of three times the schematic
sweep (about 50 s a linearity run with the model load). This figure must
be replaced by a measurement in step 4.

.. list-table::
   :header-rows: 1
   :widths: 75 15

   * - Stage
     - Minutes
   * - Set-up, unit tests and layout builds (measured now)
     - 1
   * - DRC, LVS and rc extraction of ``dac10`` and ``dac10_array`` (plan)
     - 15
   * - ``linearity`` at 5 corners, nominal
     - 2.1
   * - ``linearity``, 30 mismatch samples at tt
     - 12.5
   * - ``dc`` at 5 corners, 9 supply and temperature points each
     - 2
   * - ``carry`` and ``psrr`` at 5 corners
     - 2
   * - ``gradient`` and ``rings`` commands (gradient measured, 0.2)
     - 0.5
   * - Faults: W-cut (``dnl_nominal`` at 5 corners) and the layout faults
     - 4
   * - Total on 2 cores
     - 39

The projection is 39 minutes against the 60-minute budget, so the plan's
choice of one ``.dc`` sweep per sample holds. The extraction stage and the
extracted-netlist slowdown are the two estimates with the largest spread,
and both are measured again when the full ``dac10`` exists.
