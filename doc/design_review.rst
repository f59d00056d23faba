.. ----------------------------------------------------------------------
.. design_review.rst
.. dac10 design review findings and their cover
.. ----------------------------------------------------------------------

=========================
dac10 design review table
=========================

1. Findings
===========

The findings DR-1 to DR-8 come from the Design review of the dac10 plan,
made before design work started. A second reading of the plan added
the case of the off-switch gates (DR-9), which a simulation of one branch
confirmed. DR-10 to DR-12 come from a later review of the plan as revised
after the first step, and all three concern the CI time budget. DR-13 to
DR-16 come from the review after the array landed, AL-1 from a
remark of the same review, TP-1 from drawing the ``dac10`` top, PS-1
from the first psrr run on it, and PR-1 to PR-4 from a separate look for
failing cases of the change that PS-1 made. Each finding is listed with
its failing case, severity, fix and the test or run that covers it. Where the covering part is not built yet,
the plan step that builds it is named, and the part stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - One ``op`` after an ``alter`` took about 1.9 s on a 1,300-device core,
       so 30 linearity samples took 28 to 43 minutes on 2 cores.
     - blocker
     - The linearity bench is one ``.dc`` sweep of an index source a sample,
       and the W-cut fault fails the one-run ``dnl_nominal`` row.
     - CI time budget, section 3: the 67-point sweep of a 1,240-device core
       took 15.2 s to 15.8 s on 2 cores (0.175 s a point). Measured again
       in step 7.
   * - DR-2
     - With VBC referred to VSS the whole VDD ripple falls across M1, about
       9.7 % of full scale per volt (20.2 dB) at 1 MHz.
     - blocker
     - VBC comes from a PMOS diode stack from VDD and is decoupled to VDD.
     - ``psrr`` row at every corner on the rc ``dac10`` (47.3 dB to
       48.0 dB) and its path table against the budget at tt, in the
       dac10 datasheet, section 6.
   * - DR-3
     - 10 fF from VBP to VSS costs 0.2 % per volt, a 30 fF IREF sink 0.63 %
       per volt, and switch pairs in VDD wells 0.37 % per volt.
     - major
     - RC between the IREF pin and VBP with VBP decoupled to VDD, an IREF
       sink of 62.5 Mohm and 50 fF in the benches, and each switch pair in
       its own nwell tied to the common node.
     - LVS of ``sw_cell`` now holds M3 and M4 with their bulk on the common
       node. The ``psrr`` row with the non-ideal sink on the rc ``dac10``,
       whose sink path measures 0.016 % a volt at tt.
   * - DR-4
     - At a unit sigma of 2.3 % the INL yield is 94.7 % and the 30-sample
       row passes with a probability of about 0.52.
     - major
     - The unit is sized for a 0.99 probability that the 30-sample row
       passes (yields of 99.5 %, unit sigma at most 1.75 %), with WL of
       6 um2 or more.
     - Sizing report (``make sizing`` at commit cfae221): the unit is
       W = 1.005 um, L = 6.03 um, with sigma(dI/I) of 1.554 % predicted
       and 1.547 % measured at tt against a target of 1.813 %, so both
       rows pass with a probability of 0.9999. At ss and fs, -40 C, the
       measured sigma is 1.77 % and 1.84 %. Unit tests in
       ``tests/test_sizing.py``. The ``dnl_yield`` and ``inl_yield``
       rows and ``make mc N=500`` follow in step 7 (pending).
   * - DR-5
     - A centroid check that reads the previous build's GDS passes a
       row-filled array, and one that raises stops the fault build.
     - major
     - ``check_centroids()`` works in memory and raises only with
       ``strict=True``. The gradient and ring commands read the GDS just
       built and refuse an older one. The via fault removes every cut.
     - The ``rowfill_placer`` fault patches the placer to fill the grid
       row by row. Its build finishes and ``spec:gradient_inl`` catches it
       at 1.275 LSB against 0.000176 LSB for the drawn placement
       (``signoff run signoff/dac10.toml``, see the placement study).
       ``check_centroids()`` reads the group tags of the drawn instances,
       and ``tests/test_array.py`` swaps two instances to show it. The
       gradient command refuses a GDS older than its placement report,
       a missing or unreadable GDS, and a placement report that disagrees
       with the drawn units (``tests/test_gradient.py``). The router
       draws two cuts on every via level of every drain connection
       (``tests/test_router.py``), and the ``drain_cuts`` fault removes
       all of them at one connection. Its build finishes and
       ``lvs:dac10_array`` catches it (``signoff run
       signoff/dac10.toml`` at commit 876d701). The gradient command
       now names each unit by the branch pin that its drain reaches
       through the routed metal, and a routed array whose two quarter
       drains are swapped between two branches is refused with the
       branch named. The ``rings`` command judges the guard ring and the
       dummy ring on the same GDS, and the ``guard_ring`` fault, which
       builds the array without its guard ring, is caught by
       ``spec:guard_ring`` (``tests/test_rings_check.py``, section 3
       below, and the ring check step of the CI time budget).
   * - DR-6
     - No row used the carry figures, so signoff never ran the carry bench.
     - major
     - The locked row ``carry_error`` uses it.
     - ``carry_error`` row (step 7, pending).
   * - DR-7
     - Complementary drivers crossing at VDD/2 turn both switches off at
       ss, -40 C and 3.0 V, and the branch falls to 11.7 uA (about
       3.6 pV*s).
     - major
     - The gate that turns on reaches 0 V before the opposite gate starts
       to rise, in every bench and in the phase 2 latch.
     - ``glitch`` and ``fft`` benches and a sweep of the crossing level
       (step 8, pending).
   * - DR-8
     - The cascodes and switches sit outside ``dac10_array``, so the router
       had no pins to reach.
     - major
     - The router takes the branch nets to pins at the array edge, and the
       ``dac10`` build joins them to the switch cells.
     - ``sw_cell`` has its branch input BR as a met1 port. LVS of
       ``dac10_array`` passes with its 67 branch pins on met3 at the
       lower edge, in branch order (``signoff run signoff/dac10.toml`` at
       commit 876d701). LVS of ``dac10`` follows in step 6 (pending).
   * - DR-9
     - With all branches on IOUTP every SWN gate is high. A bench with
       ideal DC gate sources leaves VDD ripple off them, but in use the
       drivers hold them at VDD. The off gate couples 5.45 fF a branch
       into IOUTP, 0.214 % of full scale per volt over 63.94 branch
       equivalents, more than the largest path of the 0.4 % budget.
     - major
     - The ``psrr`` bench drives every high switch gate from the VDD node.
       The supply rejection budget is split again within 0.5 % per volt
       with this path in it when the bench is built.
     - ``benches/offgate_ripple.sp`` (one branch at tt, run below). The
       ``psrr`` row with the gates on VDD, and the off-gate path of the
       rc ``dac10`` (0.166 % a volt at tt) against the probe in the
       dac10 datasheet, section 6.
   * - DR-10
     - Stretch rows are measured in every run, so the ``fft`` and
       ``glitch`` transients run on the extracted ``dac10`` in CI. The
       39-minute projection had no line for them, and at a 10 ps step
       they alone take 35 to 53 minutes.
     - blocker
     - Both decks are bounded by count (65 samples, 63 carries) at a
       fixed 100 ps step, the ``fft`` figure is checked once outside CI
       against a 10 ps step, and both have lines in the projection.
     - CI time budget, projection section, redone in step 4 with the
       measured rc slowdown. It is redone again in each step that adds a
       bench, and the two benches follow in step 8 (pending).
   * - DR-11
     - Every fault is built and checked in a copy of the project, so the
       short and drain-cut faults rerun LVS and the poly fault reruns
       DRC. The stage was budgeted at 4 minutes.
     - major
     - Each fault counts as the check that it names, rerun on the patched
       copy, and the layout faults are timed when they are added.
     - CI time budget, fault lines: ``branch_short``, ``drain_cuts`` and
       ``poly_space`` timed alone on 2 cores in step 4. The W-cut fault
       is timed in step 7 (pending).
   * - DR-12
     - The ``full_scale`` row needs 45 operating points, 2.7 minutes at
       7.3 s each before any rc slowdown, and the carry bench cannot
       read the linearity bench's weights.
     - minor
     - The projection counts 45 operating points for ``dc`` and
       67 + 126 sweep points a corner for ``carry``, whose deck measures
       its own weights.
     - CI time budget, projection section, at these sizes with the
       measured rc slowdown. The ``dc`` and ``carry`` benches follow in
       steps 6 and 7 (pending).
   * - DR-13
     - A transient of the rc array with 67 switch cells took 16 times as
       long a time point as its schematic, because the reduced VDD grid
       holds about 63,000 resistors, so the ``fft`` and ``glitch`` lines
       were three times their earlier projection.
     - major
     - The projection counts the measured slowdown, and a transient of
       the rc top is timed when the top exists.
     - The ``startup`` transient of the rc bias is timed in the CI time
       budget, bias step, and a 160 ns transient of the rc ``dac10`` in
       its top step: 9.9 times the schematic at a fixed 100 ps step and
       3.0 times with the waveform corners as breakpoints and a 1 ns
       ceiling, the second lever of the plan, which the projection
       takes for the ``fft`` and ``glitch`` decks.
   * - DR-14
     - ``@m...[vdsat]`` needs the schematic's device names, and at sf,
       125 C and 3.0 V with X = 1.8 V, M1 sits 0.106 V below VDSAT while
       full scale still meets its row.
     - major
     - The margins come from node voltages of the extracted block against
       replica devices in the deck, and a row of the project's own holds
       them at 0.1 V or more.
     - The ``headroom`` bench and its ``branch_margin`` row at every
       corner, 3.0 and 3.6 V and -40 and 125 C, the replica check of the
       bias report against in-circuit margins on the schematic, the
       ``vbc_stack`` fault, and the ``dc_margin`` row of the ``dc`` bench
       over all 67 branches of the rc-extracted ``dac10`` at its 45
       points (smallest 0.155 V at ss, ``doc/dac10.rst`` section 4).
   * - DR-15
     - A glitch stimulus of 63 codes holds at most 31 major carries.
     - minor
     - The deck steps through 126 codes, 15, 16, 31, 32 and on to 1008.
     - The ``glitch`` bench in step 8 (pending).
   * - DR-16
     - With VBC and VBP ideal the cascode passes 0.053 % to 0.115 % per
       volt against 0.02 % budgeted, the IREF line needs at least
       1.2 Mohm, and ``sw_cell`` still had the 4 um switches.
     - minor
     - The budget counts the cascode at 0.12 %, the VBP resistor is
       1.989 Mohm (1.31 Mohm at the low-resistance corner and 125 C by
       the kit's coefficients) over a VDD well, and the switch pair of
       ``sw_cell`` is 2 um wide.
     - ``sw_cell`` in DRC and LVS, the ``headroom`` bench with the 2 um
       pair, and the bias report. ``dac10`` keeps ``dac10_bias`` as it
       landed (1.989 Mohm over a well on VDD), and LVS of ``dac10``
       matches the resistor. The psrr change kept the 10 segments
       (PR-1), and the path table in the dac10 datasheet, section 6,
       gives the IREF sink path at 0.016 % a volt.
   * - AL-1
     - In the review after the array landed, two swapped thermometer pins
       of ``dac10_array`` passed netgen ("Circuits match uniquely") and
       were caught only through the met1 labels on the drain pads.
     - major
     - The met1 drain labels stay, and the gradient command rebuilds
       every branch from the units whose drains reach its pin, so a
       swap of two pins disagrees with the placement report and names
       the branch.
     - ``test_swapped_thermometer_pins_named``. ``dac10`` is a flat copy
       without the array's labels, so the swap is judged there by the
       array's own LVS and the gradient command only.
   * - TP-1
     - Found while drawing ``dac10``: a branch wire or a pair of gate
       wires of the switch region that lands on another thermometer
       cell is the same circuit with two branches renamed, so netgen
       matches it. Labels BR0 to BR66 on the cells' branch pads in the
       top cell did not help: with the labels of branches 10 and 12
       exchanged, ``lvs:dac10`` still passed.
     - major
     - The region routes each net to its own cell by construction, and
       a unit test follows every branch and gate wire to the cell it
       reaches. Gate ports that are labelled the wrong way round within
       one cell change the circuit, and the ``gate_labels`` fault shows
       that LVS catches them.
     - ``test_every_net_reaches_its_own_cell`` and the ``gate_labels``
       fault (``lvs:dac10``).
   * - PS-1
     - The first layout of ``dac10`` gave 40.1 dB to 41.8 dB of psrr
       against 46 dB. With each path taken out at tt, VBP was 0.73 %
       of full scale a volt and VBC 0.29 %: the branch nets followed VDD
       to only 0.95, VBC to 0.977, and the array couples the branch nets
       into VBP through 559 fF of wiring besides the gate-drain
       capacitance.
     - blocker
     - The cascode is L = 1 um at the same W/L a finger in every cell and
       in MB, VBC has 100 decoupling capacitors of 10 x 10 um against 40,
       and VBP 24 against 4. The attempts are recorded in the dac10
       datasheet, section 6.
     - The ``psrr`` row at every corner and the ``psrr_temp`` row at -40
       and 125 C, on the rc extraction of ``dac10``; the path table of
       ``make dac10-report``.
   * - PR-1
     - Found by the review of that change: one attempt cut the VBP
       resistor to 7 segments, 1.18 Mohm at the low sheet and 0.94 Mohm
       at 125 C by the model's temperature terms, under the plan's
       1.2 Mohm. Scaling the resistor of the extracted netlist showed
       that the cut gave start-up time and no rejection (47.95 dB to
       48.00 dB at ff).
     - major
     - The resistor keeps 10 segments, 1.34 Mohm at the low sheet and
       125 C, and the VBP decoupling is held to 24 capacitors so that
       start-up stays inside its row. The build refuses a resistor under
       the floor.
     - ``test_bias_resistor_floor``, the check in ``dac10_bias`` and the
       ``bias_start`` row.
   * - PR-2
     - ngspice leaves the resistor's temperature terms out of its
       behavioural body, so the ``startup`` bench runs the -40 C corner
       with 17 % too little resistance: at ss the review measured 251 us
       with the terms put in by hand against 226.6 us without.
     - minor
     - None in the bench, which simulates the kit as signoff loads it.
       The margin of the ``bias_start`` row is kept for it: the settling
       is set by the VBP RC, and the row's 253.8 us at ss times 1.17 is
       297 us, under the 300 us of the row.
     - ``bias_start`` at ss and ff, and ``PolyResistor.resistance_at``
       with its tests.
   * - PR-3
     - The locked psrr row holds each corner at its own temperature only,
       and every corner was found worst cold: sf at -40 C gave 46.94 dB
       against 47.27 dB for the worst own point.
     - minor
     - A row of the project's own, ``psrr_temp``, holds the same figure
       at -40 and 125 C at every corner.
     - ``psrr_temp``.
   * - PR-4
     - The bias and binary-branch reports still described the cells
       before the change.
     - minor
     - Both reports and the dac10 datasheet were rebuilt after it.
     - ``make bias-report``, ``make branch-report`` and ``make
       dac10-report``.
   * - DS-1
     - Every SWPk and SWNk high, then a code: full scale reads far too
       high until VBP settles.
     - major
     - Datasheet start, section 1: SWPk and SWNk never high together.
     - No bench; a rule of use.

2. Off-gate run
===============

The figures of DR-9 come from ``ngspice -b benches/offgate_ripple.sp`` at
commit 9318afa, one thermometer branch at tt, 3.3 V and 27 C with 1 V of
AC at 1 MHz. The results are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Variant
     - IOUTP current
   * - SWN gate on an ideal 3.3 V source, ripple on VDD
     - 25.49 nA
   * - SWN gate tied to VDD, ripple on VDD
     - 50.90 nA
   * - Ripple on the SWN gate alone
     - 34.23 nA

The isolated current is 90 degrees ahead of the ripple, a capacitance of
5.45 fF. This matches the gate capacitance that ngspice reports for the
off switch (4.61 fF intrinsic plus 0.83 fF source overlap). Scaled to the
whole core the path reads 2.19 uA per volt, 0.214 % of full scale per
volt. A hand calculation with the whole 6.28 fF gate gives 0.236 %, within
11 % of the run.

3. Ring check findings
======================

The ring check and the gradient command on routed connectivity were
probed with small drawn cases (a 4 x 4 array with its rings, and the
dac10 array), by a look for failing cases that got only the requirements
of the two commands. Three findings came from the first runs of the check
itself. Each finding is listed with its failing case, severity, fix and
covering test, and every case now stands in ``tests/test_rings_check.py``,
``tests/test_gradient.py``, ``tests/test_extract.py`` or
``tests/test_router.py``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RC-1
     - ``GuardRing`` centred its contacts on each side, so the vertical
       rows began up to 2.61 um from the corner contacts of a 4 x 4
       array.
     - minor
     - The contacts run evenly from corner to corner at most 2 um apart.
       The first layout with a corner contact broke li.5 in both DRC
       decks, so the corner contacts of the upper and lower sides stand
       40 nm in.
     - ``test_guard_ring_cuts_round_the_corners``,
       ``test_spread_at_most_a_pitch``, and ``drc:dac10_array`` in the
       whole sign-off run.
   * - RC-2
     - One text layer carried the met3 and met4 labels, so the VDD label
       on the left met4 spine also named the VBP met3 spine under it, and
       the array without its guard ring read as VDD shorted to VBP.
     - major
     - Each metal gets its own label layer.
     - ``test_label_names_its_own_metal_only``
   * - RC-3
     - The ``rings`` command gave no value in ``signoff run``, because
       it never read ``$SIGNOFF_NETLIST``.
     - major
     - The command takes ``--netlist`` and refuses a GDS whose devices
       are not those of the extracted netlist, as the gradient command
       does.
     - The ``rings`` bench in ``signoff/dac10.toml``.
   * - RC-4
     - A missing corner licon or mcon passed, because the grown cuts
       beside the corner met across the inside of the ring.
     - major
     - The grown cuts are clipped to the ring that they sit on.
     - case ``corner_contact``
   * - RC-5
     - VDD was matched by name, so a met4 grid split in two, or a ring
       on a second net with its own VDD label, passed.
     - major
     - The VDD net is the net under the VDD pins, compared by identity.
       Pins on separate nets, or a VDD net that carries another pin,
       give 0 for both rings.
     - cases ``split_supply`` and ``supply_on_vbp``
   * - RC-6
     - A dummy site turned by 180 degrees or mirrored left to right
       passed, because its gate outlines and slot places are unchanged.
     - major
     - Every ring site must match an active site on diff, tap, poly,
       licon, li, nsdm, psdm and npc.
     - case ``dummy_turned``
   * - RC-7
     - A ring cut down to a 5 nm thread on one side passed.
     - minor
     - Each ring layer is shrunk by just under half its least width
       before the closure test.
     - case ``met1_thread``
   * - RC-8
     - An active site on the dummy ring stopped the check with an error
       about the placement grid instead of a 0.
     - minor
     - The report is checked against the drawing by its own units and
       centre, and an active unit on the ring is a reason for 0.
     - case ``active_on_ring``
   * - RC-9
     - A gradient error for an open drain, a lost pin label or a cut
       track named a place, not the branch.
     - minor
     - The unit is named by its branch in the placement.
     - ``test_open_drain_named_by_its_branch``,
       ``test_unconnected_unit_named_by_its_branch``
   * - RC-10
     - A ring dummy with its gate on VBP stopped the gradient command
       with a count of 1028 active slots.
     - minor
     - The grid check counts only the gates inside the grid, and the
       ring is left to the ring check.
     - ``test_ring_dummy_on_vbp_left_to_the_ring_check``
   * - RC-11
     - VDD labels moved off their metal gave 0 and 0 with 240 reasons.
     - minor
     - A pin label that lies on no metal of its own is an error.
     - ``test_supply_label_off_metal_refused``
   * - RC-12
     - A ring in an nwell of its own, cut from the well of the gates,
       passed.
     - minor
     - The ring tap must lie wholly inside the nwell that holds the
       gates.
     - case ``ring_own_well``
   * - RC-13
     - ``--after`` with a folder reads only the files directly in it, so
       a folder of folders accepts a stale GDS.
     - minor
     - No fix. A walk would take in ``__pycache__``, which is rewritten
       whenever the library is imported, and refuse every fresh GDS.
       The sign-off names the library folder, which has no other
       subfolder, and the rule is stated in the command help and the
       README.
     - ``test_newer_than_files_and_folders``

4. Bias findings
================

``dac10_bias`` was probed by a look for failing cases that got only the
requirements of the bias and the built cell, with scratch decks on the
extracted bias at commit 27a90d3 (one ngspice thread, fixed seeds) that
are not part of the project. Where it lumped the array, the other 63
branches stood as schematic devices, M1 with m = 1007 and M2 and both
switches with m = 126, without the array's wiring. BR-7 and BR-8 came
from the first extracted runs of the bias itself. Each finding is listed
with its failing case, severity, fix and covering test or run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - BR-1
     - With the array's gates on VBP (about 13 pF) the branch current
       settled 158 us after the start of the ramp at tt, 105 us at ff,
       125 C, 3.6 V and 187 us at ss, -40 C, 3.0 V, against the
       bias_start limit of 100 us, which the one-branch bench met at
       14 us to 20 us.
     - major
     - The startup bench carries the other 1007 M1 units on VBP, runs
       400 us, and the project's own row allows 300 us, because no row
       of the specification asks a start-up time and the row is there to
       show that the bias starts and settles. ngspice leaves out the
       resistor's temperature coefficient, which would make ss at -40 C
       about 17 % slower (220 us in the look's run with the sheet
       resistance raised to match).
     - ``bias_start`` at ss and ff (186.5 us at ss), the bias report at
       every corner with the hand check of the settling gap.
   * - BR-2
     - With the array lumped, the supply rejection at 1 MHz and 3.3 V was
       45.0 dB at fs, -40 C and 45.9 dB at ss, -40 C (46.5 dB at tt).
       With VBP ideal it rose to 53.2 dB at fs. The gate-drain
       capacitance of the array's M1 units couples the branch nets onto
       VBP, and the branch nets miss VDD by 3 % to 4 % through the output
       conductance of the cascode, so VBP misses VDD by 0.11 % rather
       than the 0.03 % of the plan's budget.
     - major
     - Not fixed in this step, because the psrr bench on the extracted
       ``dac10`` decides the path table. The look found 46.8 dB at fs
       with 5.6 pF more on VBP; a cascode that holds the branch nets
       closer to VDD and less capacitance from VBP to VSS-referred nodes
       are the other levers. The bias report no longer claims that the
       array lowers the VBP error ten times.
     - The ``psrr`` row (pending, with this finding named in its row).
   * - BR-3
     - With IREF 20 % high, the M2 margin at ss, 125 C and 3.0 V fell to
       0.126 V, and one of 12 mismatch samples gave 0.089 V.
     - minor
     - No fix. The stack drop grows with IREF, and the margins are
       balanced between cold (M1) and hot (M2) at 0.31 V. The sink's
       tolerance is a row of the phase 2 bias mirror, and at IREF 10 %
       off (14.4 uA and 17.6 uA) the smallest margin is 0.214 V at ss,
       125 C, 3.0 V and 17.6 uA (``signoff sim signoff/dac10.toml
       headroom --at iref=17.6u,14.4u`` at commit b79ae09).
     - The pending row of the phase 2 bias mirror names the tolerance.
   * - BR-4
     - VBC followed VDD to within 1.2 % to 1.4 % on the bench and 1.6 %
       with the array's cascode gates, against about 1 %, and no row
       judged it. VBC had 25 fF to VSS.
     - minor
     - The channel trunks span their own connections only, and VBC runs
       over the well. The VSS capacitance that is left is the sink's own
       drain wiring.
     - ``vbc_tracking`` (at least 0.985) at every corner.
   * - BR-5
     - With ``--samples`` each replica device draws its own mismatch, so
       replica and in-circuit margins differed by up to 32 mV.
     - minor
     - No fix. The rows run without mismatch, and the replica check of
       the bias report is nominal. A mismatch study must read VDSAT in
       the circuit on the schematic.
     - Replica check of the bias report, section 5.
   * - BR-6
     - The startup bench judges settling against its own operating point
       and so could call a wrong stable state settled.
     - minor
     - No fix. A run whose end lies more than 1 % from the operating
       point fails, and the headroom bench judges the margins of that
       operating point.
     - ``test_signal_off_at_the_end_fails``
   * - BR-7
     - In the first layout the met2 lines of the reference mirror ran
       0.42 um apart over 216 um, giving 36 fF from IREF to the mirror
       node ND, which the diode N1 holds to VSS. Its ripple moved the
       sink current, and VBC followed VDD to only 97.2 % at tt.
     - major
     - ``Mirror(line_pitch=...)``, 1.5 um in the bias, the ND trunk
       apart from the others, and 40 MOS capacitors on VBC. VBC now
       follows to 98.7 % to 98.9 %.
     - ``test_line_pitch_spreads_the_lines``, ``vbc_tracking``.
   * - BR-8
     - ``sw_cell.spice`` gave the cascode as one device of W = 4 um and
       the layout two fingers of 2 um, so the replica M2 of W = 2 um
       stood 21 mV from the in-circuit margin on the schematic.
     - minor
     - The schematic gives one line a finger, as the layout draws them.
     - Replica check of the bias report,
       ``test_replica_off_by_more_than_the_bar_fails``.

The look also found sound: the replica margins equal the in-circuit ones
of the extracted block at ss, 125 C, sf, -40 C and fs, 125 C at full
scale; every margin holds at full scale on IOUTP (0.298 V at least, M2
at ss, 125 C, 3.0 V); three mismatch samples at tt (M1 sigma 7 mV, M2
30 mV, X 12 mV); the bias current at IREF 20 % high (19.47 uA); the
resistor at 1.35 Mohm at ff and 125 C with its coefficient applied,
above the 1.2 Mohm of the plan; start-up with ramps of 100 ns to 1 ms;
and recovery from supply dips to 2.0 V and 0.5 V and from a step from
3.6 V to 3.0 V.


5. Linearity placement findings
===============================

The linearity bench could not join CI whole, so the placement of its
rows was looked at twice for failing cases, each time by a look that
got only the requirements, the timing and the proposed configuration.
The first look judged a split in which a second configuration took the
name ``dac10``. The second judged the split as built here, in which
``signoff/dac10_full.toml`` has a name of its own. LP-1 to LP-9 come
from the second look, LP-10 and LP-11 from the first, and LP-12 and LP-13
from the timing runs of the bench (CI time budget, section 13). Each
finding is listed with its failing case, severity, fix and covering test
or run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LP-1
     - With the bench only in the full configuration, a change that left
       binary bit 3 0.6 LSB short through ``sw_bit3`` or its branch net
       in the top would pass CI. The weight bench sees only the array,
       and it gates no bit error.
     - high
     - The same deck and post run in CI at tt as the bench
       ``linearity_tt``, judged by the own rows ``dnl_typical`` and
       ``inl_typical`` at the locked bars, and the W-cut fault of CI
       fails ``dnl_typical``. The four other corners and the 30 samples
       stay in the full configuration.
     - ``dnl_typical``, ``inl_typical`` and the ``wcut`` fault in CI.
   * - LP-2
     - ``signoff run signoff/dac10.toml --release`` fails on the open
       linearity rows, and a release from the full configuration would
       leave the ``dac10:`` rows on the list, against the rule of no
       release while the list holds a row.
     - high
     - No fix in this step. The design is not released while the yield
       and corner rows are judged outside CI, and the rows say so with
       the figures of the last full run.
     - The rows ``dac10:spec:dnl_yield``, ``inl_yield``, ``dnl_nominal``
       and ``inl_nominal`` of ``signoff/pending``.
   * - LP-3
     - A commit after the last full run can break the corner or yield
       figures, and nothing records which commit the full run judged.
     - medium
     - Each of the four pending rows gives the commit and the figures of
       the last full run, and the linearity report names its command
       and commit.
     - ``signoff/pending``, the Linearity report.
   * - LP-4
     - The pending rows and the budget named sections and figures that
       did not exist yet (26.9 s a sweep, 38.1 min, linearity not
       built).
     - medium
     - Section 13 of the CI time budget gives the measured sweep and the
       lever analysis, and the rows were rewritten.
     - ``signoff/pending`` as CI prints it.
   * - LP-5
     - The README gave about 5 min for ``make mc N=40`` and about 1 h
       for N=500, against 45 and 505 sweeps of about 5 min.
     - medium
     - The make target table gives the measured times, and
       ``make signoff-full`` has its own line.
     - The ``make mc N=40`` log.
   * - LP-6
     - The carry bench meets the same limit: its 193 points a corner
       cost near 3 s each on this network, not the 0.25 s of the
       projection.
     - medium
     - The third lever of the plan's time budget (a VDD grid with a
       smaller extracted network) is drawn and measured before the carry
       bench is placed. The bound measured here (the VDD network shorted)
       leaves about 1.5 s a point.
     - CI time budget, section 13, and the carry step (pending).
   * - LP-7
     - ``endpoint_fit`` stood in CI with no bench that could print its
       figure, so it needed a pending row for good.
     - low
     - It is judged on ``linearity_tt`` in CI, and ``endpoint_corners``
       holds the same bar at every corner in the full configuration.
     - ``endpoint_fit`` and ``endpoint_corners``.
   * - LP-8
     - A W-cut fault on the weight bench would be caught with a margin
       of 40 and would test nothing of the linearity deck or its post.
     - low
     - The W-cut fault fails ``dnl_typical`` in CI and ``dnl_nominal``
       in the full run. No fault rests on the weight bench.
     - ``wcut`` and ``wcut_nominal``.
   * - LP-9
     - Since the full deck never runs in CI, a hand edit of
       ``benches/linearity.sp`` would go unseen.
     - low
     - The committed deck is compared with its generator.
     - ``test_committed_deck_is_generated`` of the linearity bench tests.
   * - LP-10
     - A second configuration named ``dac10`` shares the pending rows of
       CI, so a row that covers a linearity row in CI has nothing under
       it in the full run, which then fails.
     - high
     - The full configuration keeps the name of its file, and rows meant
       for both are keyed ``dac10*``.
     - The full run (section 13 of the CI time budget).
   * - LP-11
     - ngspice in its ``hsa`` compatibility mode spends 9.2 Newton
       iterations on a static sweep point of the schematic core against
       2.8 without it, which looked like a fault of the sign-off tool's
       start-up file.
     - medium
     - No row. The same sweep with ``set ngbehavior=spe`` through
       ``[spice] init`` took 5 min 9 s on the rc ``dac10`` against
       5 min 2 s, because the switching points dominate (13 iterations
       a point either way), so the tool's setting costs no time here.
     - CI time budget, section 13.
   * - LP-12
     - On the extraction of one clean clone at tt, Newton stalled at the
       switching points and fell back to gmin stepping, 453.6 s for 9
       points against 23.3 s, and the nominal figures of every run
       carried about 0.01 LSB of solver error.
     - high
     - The deck sets pivrel to 0.01. The 9 points then took 117 Newton
       iterations on both extractions that were tried, and the worst
       nominal |DNL| fell to 0.0011 to 0.0014 LSB at tt, ss and sf.
     - ``linearity_tt`` in CI, ``test_committed_deck_is_generated``.
   * - LP-13
     - At ff and fs most points still fall back to gmin stepping, so a
       run takes about 40 minutes against 3 to 4 minutes at the other
       corners. A shunt of 1e11 ohm from every node cured it at ff but
       pulled VBP through its 2 Mohm resistor and raised every branch
       13 %, so the node that stalls was not found.
     - medium
     - No fix in this step. The full configuration gives the bench 90
       minutes a run, and the corners are judged there.
     - ``dnl_nominal`` and ``inl_nominal`` in the full run.
