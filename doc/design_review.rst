Design review findings
======================

This page tracks what became of each finding of the Design review of the
first plan, DR-1 to DR-12, and of two cases raised after that review. Use it
to see which fix is in the library now, which test or run shows it, and which
later step still owes work.

The table gives one finding per row. The failing case says what would go
wrong without the fix. The fix column gives the change to the design, or the
reason why no change is needed. The test column names the check or bench
that covers the fix. Where that column says *Planned*, the tests named after
that word do not exist yet and come with the step named in the status column.

The status is given as of the first macro drawn. By then the ten row cells
are drawn, characterised at tt and ss, placed and routed in a block, and
proven by every check of ``signoff`` that applies to them. The PLA macro
``uplatile_pla_wake_4x6x3`` is written from its personality as a netlist and
proven on the schematic at tt and ss by the vectors and race benches through
``signoff sim --schematic`` (``doc/pla_schematic.md``). Its five logic tiles
are drawn, characterised and signed off alone. Its plane tiles are drawn, the
assembler places every tile by abutment, and the macro is extracted,
characterised at tt and ss and listed in ``signoff/uplatile.toml``. On the
extracted netlist the two-stage delay chain gives a negative rising race
margin at tt and ss, so the race row fails there. The vectors and race
benches are not yet entries on that netlist. Each open
row names the row of ``signoff/pending`` that keeps it listed in every
sign-off run until the work is done.

The status words mean the following.

* **Done** means the fix is in the project and the named test or run
  exists.
* **Open** means nothing of the fix is built yet.
* A status that names a part, such as *layer map done*, means only that part
  is done and the rest is open.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 20 18

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
     - Status
   * - DR-1
     - An input that changes while CLK is high switches one literal on
       before its complement switches off. A product line it discharges
       cannot recharge until the next precharge, so OUT gives 0 where the
       function gives 1. Static timing would also accept an input that
       arrives just before CLK rises.
     - serious
     - Each input driver holds its input in a latch that is transparent
       while CLK is low. The Liberty file gets latch groups, setup and hold
       of each input to the rising edge of CLK, and delay arcs from CLK to
       each output only. The setup time includes the settling of the
       literal lines.
     - ``benches/pla.py vectors`` changes each input 100 ps after CLK
       rises, and ``tests/test_pla_bench.py`` runs it over all 16 vectors
       at tt on the written netlist. Planned, the logic and arcs checks of
       ``signoff`` on the macro.
     - Latch in the schematic and in the input driver tile. The tile holds
       a latch transparent while CLK is low, and the vectors bench gives 0
       mismatches at tt and ss on the schematic (``make pla-study``). The
       tile's Liberty has its latch group, setup and hold of D to CLK
       rising and the least CLK low width, found by search on the extracted
       tile, and ``signoff``'s logic and arcs checks pass on it. The
       macro's Liberty has a latch group per input and setup and hold of
       each input to CLK rising, searched on the extracted macro, so they
       hold the settling of the literal lines (``doc/pla.md``), and
       ``signoff``'s logic and arcs checks run on the macro. The vectors
       bench on the extracted macro is open (``uplatile:spec:*``).
   * - DR-2
     - The layer map had no ``areaid.diode`` (81/23), so the antenna diode
       would extract as plain diffusion and fail LVS. It also had no VIA2
       and no met3, so the macro's met3 power straps could not be drawn.
     - serious
     - ``AREAID_DIODE``, ``VIA2``, ``MET3`` and the met3 pin and label
       layers are in the layer map. The antenna diode is to be drawn under
       81/23.
     - ``tests/test_layers.py`` for the layer map, the lvs check of
       ``uplatile__antdiode_2`` and the lef check of the macro. Planned,
       the routed check of the block with the macro.
     - Done for the layer map, the antenna diode and the macro's straps.
       The macro's taps take each rail up to met3 through via and via2,
       and its LEF gives the met3 straps as VPWR and VGND, which
       ``signoff``'s lef check passes. The routed check of a block that
       holds the macro is open (``scope:block:macro``).
   * - DR-3
     - An nfet narrower than 0.42 um inside ``areaid.standardc`` extracts
       as ``special_nfet_01v8``. A schematic that names it ``nfet_01v8``
       fails LVS, and that model has no bin below 0.42 um.
     - serious
     - A schematic names each device under 0.42 um
       ``sky130_fd_pr__special_nfet_01v8`` or
       ``sky130_fd_pr__special_pfet_01v8_hvt``, as the kit's own netlists
       do.
     - The lvs check of ``signoff`` on every row cell with such a device.
     - The rule stands for later cells. No central cell has a device under
       0.42 um (the narrowest are the 0.42 um devices of ``conb_1``), so no
       cell uses the rule yet.
   * - DR-4
     - The delay chain fell as slowly as it rose. After a precharge phase
       shorter than the chain delay, clk_or was still high when CLK rose
       again, and the OR plane evaluated onto precharged product lines, so
       every output read 1.
     - serious
     - Each chain stage is a NAND with CLK followed by an inverter, so the
       chain resets within one stage of CLK falling.
     - ``benches/pla.py race``, whose falling margin is the time from
       clk_or falling to the first product buffer rising again. Planned,
       the period bench at the minimum pulse widths.
     - Chain in the schematic. ``cells/uplatile_pla__delay_stage.spice``
       is a NAND with CLK and an inverter, and the falling margin is
       positive at tt and ss on the schematic (``make pla-study``). The
       period bench is open (``scope:study:min_period``).
   * - DR-5
     - The reported period of 1.1 (t_p + t_e) fails with a 50% duty cycle
       clock whenever t_e exceeds 1.22 t_p, and no bench ran the macro at
       the period it reported.
     - serious
     - The macro reports the minimum high and low widths of CLK, the duty
       cycle and the period of a 50% clock beside the minimum period. The
       widths are the Liberty ``min_pulse_width`` of CLK. The vectors run
       at these widths and again 30% short of them.
     - Planned. The period bench, and the pulse width part of the arcs
       check.
     - Open. Comes with the PLA macro and its characterisation
       (``uplatile:spec:*``, ``scope:study:min_period``).
   * - DR-6
     - With ngspice's default gmin of 1e-12 S each junction gains 1.8 pA at
       1.8 V. The kit's ``inv_2`` read 3.8 pA with A low at that gmin and
       0.23 pA at 1e-16 S, so the leakage figures and their comparison with
       the kit would have measured gmin.
     - serious
     - ``gmin=1e-16`` is set in the locked ``[spice] options`` of
       ``signoff/uplatile.limits.toml``. ``signoff`` uses it, and every
       project deck is to use it. The leakage bench must lie within 1.35
       times of the kit's Liberty on the kit's ``inv_2``, and must move by
       less than 1% when gmin is cut tenfold.
     - The lock check of ``signoff`` keeps the limits file equal to its
       locked copy. ``tests/test_leakage.py`` holds the two tests of the
       leakage bench, and the arcs check of ``signoff`` compares each
       Liberty leakage state with ngspice.
     - The option is locked and the gmin test passes (under 0.2% at tt and
       ss). The Liberty test fails and is a listed miss in
       ``tests/misses.md``: the bench reads the kit's ``inv_2`` at 0.739
       and 0.682 of its tt Liberty, just past the 1/1.35 bound. The
       comparison of our other row cells comes with them
       (``scope:study:leakage_beside_kit``).
   * - DR-7
     - With a race bound of 1 ps only, a two-stage chain chosen for a 10%
       margin still passes with one stage removed, so the planted
       ``short_delay_chain`` fault is not caught.
     - serious
     - The locked row ``rise_margin_share`` asks for a rising margin of at
       least 10% of t_e at each corner. The chain has the fewest stages
       that meet it, so one stage less fails by construction.
     - ``benches/pla.py race`` prints ``rise_margin_pct``, and
       ``python -m uplatile.pla study`` (``make pla-study``) runs it at
       every stage count from 0 to 4 and takes the least that meets the
       locked rows. ``tests/test_pla_study.py`` tests that choice. Planned,
       the ``short_delay_chain`` fault.
     - Row locked. On the schematic the chain has the fewest stages that
       meet the share at tt and ss, and one stage fewer misses it at both
       (``doc/pla_schematic.md``). The count is settled on the extracted
       macro, and the fault comes then (DR-19,
       ``scope:fault:short_delay_chain``).
   * - DR-8
     - The time budget added up to exactly 60 minutes on 8 cores and to
       about 90 minutes on 2, with no time for drawing or extraction.
     - serious
     - Budgets are set for 2 cores with 15% spare. CI is to place and route
       only the block of the latest step. ``.ci/run`` prints the time of
       each stage.
     - The stage times that ``.ci/run`` prints, compared from run to run.
     - Done. ``.ci/run`` prints each stage's time.
   * - DR-9
     - One ngspice session per table spends 6 s loading models 156 times,
       and the macro's tables at 3 s a point take about 88 core-minutes.
     - serious
     - One ngspice session per cell and corner, with every table of an arc
       taken from the same transients. The macro's slowest vector is found
       once and confirmed at the corners of the grid.
     - The characterisation time that ``python -m uplatile.characterise``
       prints in the library stage of ``.ci/run``.
     - Done. Each session loads the models once and runs every grid point
       of a cell and corner as its own transient, and a long job is split
       into parts. ``uplatile.characterise.macro`` finds the slowest vector
       of each CLK to OUT arc at the centre of the grid and confirms it at
       the four corners, and ``tests/test_macro_characterise.py`` compares
       that choice with a plain deck over every vector at one point.
   * - DR-10
     - A fault whose build is ``make`` characterises and routes everything
       again, over 2 hours for five faults. A fault with no build never gets
       the patched Python into the GDS, so it is not caught.
     - serious
     - Each fault's build is a narrow target. A row cell's fault uses
       ``make gds CELL=<cell>``, and a fault in the macro uses
       ``make macro-gds``, which is added with the macro.
     - The faults check of ``signoff``.
     - Done for ``conb_no_output_contact`` and
       ``nand2b_swapped_inputs``, whose builds are ``make gds CELL=...``,
       and for the lvs entry of ``drop_and_crosspoint``, whose build is
       ``make macro-gds``. Its vectors entry and ``short_delay_chain`` come
       with the proof of the extracted macro (the ``scope:fault:`` rows).
   * - DR-11
     - The modified logical effort method held the last stage at a fan-out
       of 4, so the output inverter would have needed an input smaller than
       the smallest inverter that can be drawn.
     - minor
     - The stage ahead of the last is held at a fan-out of 4, as in table
       4.2 of the thesis Structured Logic Arrays as an Alternative to
       Standard Cell ASIC, and no stage is smaller than the smallest tile
       inverter.
     - ``tests/test_pla_effort.py`` checks ``uplatile.pla.effort.size_path``
       against hand calculations of the basic and the modified method, just
       either side of a stage effort of 2, and the floor at the smallest
       tile inverter.
     - Done on the schematic. In a path of two stages the stage ahead of
       the last is the fixed first stage, so the basic sizes stand there.
       The refit on the extracted tile is open
       (``scope:study:logical_effort``).
   * - DR-12
     - Beside a macro, OpenROAD leaves a row segment shorter than the tap
       distance without a tap, so a pfet there breaks the latch-up rule.
     - minor
     - ``uplatile__tap_1`` is also placed as the end cap.
     - The routed check of ``signoff`` (its DRC) on the block. Planned, the
       same check on the block with the macro.
     - ``flow/platform/tapcell.tcl`` places ``uplatile__tap_1`` as tap and
       end cap, and the central-cell block passes the routed check. The
       row segments beside a macro come with the block that holds it
       (``scope:block:macro``).

Cases from the second review of the plan
----------------------------------------

Two cases were raised after the first review. Both concern the PLA macro,
which is not built yet. No deck of the macro was simulated in this step,
because no macro exists. The review of the changed plan in the next section
ran small decks of single lines with sizes of its own, which show each
mechanism but are not the macro's figures.

Case 1, no keeper on the dynamic lines
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

In the plan, the product lines and the OR lines of the clock-delayed PLA are
held high only by their charge while CLK is high. Consider a sum line that
must stay high so that OUT stays 0. If you hold CLK high for a long time, the
sum line leaks down through its off crosspoints, and OUT can rise to a
false 1. In a block that sleeps on this macro, that is a false wake. A product
line that is true, and so high, droops the same way. Its prod_buf then falls,
and the output that it should raise is lost.

Charge and current alone show the scale. A line of 10 fF that leaks 100 pA at
100 C loses 0.9 V in 90 us, while a 1 kHz clock with a 50% duty cycle stays
high for 500 us. The benches of the plan run only fast clocks, so none of them
would show the fault.

On reading, the case holds for the plan as written, which draws no keeper on
either kind of line.

The rule for the macro is the following. Each product line and each OR line
gets a weak ``pfet_01v8_hvt`` keeper whose gate is driven by the inverter that
the line drives. The generator always places both kinds. The sleep bench
bounds the lowest voltage of a line that is held high with CLK high, at ss and
at a hot corner with fast nfets, so that a missing or too weak keeper fails a
row. R2-3 below explains why a long hold in the vectors bench is not enough.

Case 2, the sleep bench with CLK high
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The sleep bench of the plan solves a DC operating point with CLK high for
each of the 16 input vectors. With CLK high the input latches hold, so the
input vector does not set the literal lines. The solver picks a latch state
of its own, possibly a metastable one that draws crowbar current. The
operating point also has no record of the precharge of the product and OR
lines. ``leak_clk_high_na`` can therefore be wrong, and with it
``leak_sleep_na`` and ``sleep_phase``.

On reading, the case holds for the plan as written, which asks for a DC
operating point with CLK high.

The rule for the macro is the following. For each vector, a transient applies
the inputs with CLK low and raises CLK. A DC operating point then starts from
the transient's end state, and the bench accepts it only when the literal
lines, the product lines, the OR lines and the outputs all match the Python
evaluation of the personality. The bench prints how many vectors it accepted
in each phase, and a row asks for all 16.

Status of the two cases
^^^^^^^^^^^^^^^^^^^^^^^

Neither rule is built yet. The rows below are in ``signoff/pending``, so
every sign-off run lists them as open until the macro and its benches exist.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Case
     - Status
     - Pending rows that keep it open
   * - Case 1, no keeper on the dynamic lines
     - not built yet
     - ``scope:tiles:*`` for the keepers in the tiles, and
       ``uplatile:spec:*`` for the bound on the held line
   * - Case 2, the sleep bench with CLK high
     - not built yet
     - ``uplatile:spec:*`` and ``scope:study:sleep_phase`` for the sleep
       bench

Review of the changed plan
--------------------------

The rules of the two cases, and the width of three sites for ``inv_2`` and
``conb_1``, changed the plan. One reviewer who saw only the requirements and
the changed plan looked for cases where the changes fail. Its figures come
from small ngspice decks of single lines, with crosspoint, foot, precharge
and keeper sizes that it chose (keeper ``pfet_01v8_hvt`` W 0.42 um L 1.0 um,
lines of 10 fF), at ``gmin=1e-16``. They show each mechanism and are not the
macro's figures. Every finding concerns parts that are not built yet, except
R2-8, whose area part is stated in the user guide now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 14 14

   * - Id
     - Failing case
     - Severity
     - Fix for the macro
     - Test or run
     - Status
   * - R2-1
     - The keeper slows the evaluation of a product line, mostly by the gate
       load of its length on the first inter-plane inverter. In the
       reviewer's deck the fall of prod_buf took 18% longer at tt. A delay
       chain that met the 10% race rule without keepers by the fewest stages
       then misses it, and clk_or can rise while a prod_buf is still high.
     - serious
     - Size the first inter-plane inverter for the keeper's load, and choose
       the chain's stage count on the extracted macro with its keepers. The
       ``short_delay_chain`` fault is made against that chain.
     - Planned. The race and period benches.
     - Open (``uplatile:spec:*``, ``scope:tiles:*``).
   * - R2-2
     - Without a keeper on the product lines, a true product droops and the
       output that it should raise is lost after milliseconds at 100 C. The
       product keeper is needed for that reason, not against a false
       product.
     - serious
     - The generator always places both keepers. Race margin is won back by
       sizing, never by dropping product keepers.
     - Planned. The bound on the held line in the sleep bench.
     - Open (``scope:tiles:*``, ``uplatile:spec:*``).
   * - R2-3
     - A long hold in the vectors bench at ss catches only OR lines with
       several off crosspoints. In the reviewer's deck a line with one off
       crosspoint never flipped within 50 ms at ss and 100 C.
     - serious
     - Bound the lowest voltage of a held-high line with CLK high instead, at
       ss and at a hot corner with fast nfets. The vectors bench stays at 16
       vectors.
     - Planned. The sleep bench.
     - Open (``uplatile:spec:*``).
   * - R2-4
     - A ``pfet_01v8_hvt`` of W 0.42 um and L 0.5 um stops ngspice at ss
       with a model error, and a keeper of the least length fights the
       pull-down too hard at the kit's fs section.
     - minor
     - Take the keeper's length from geometries that run at every process
       section, and check the ratio of keeper to pull-down at fs too.
     - Planned. A test that solves an operating point of each device
       geometry at each section.
     - Open (``scope:tiles:*``).
   * - R2-5
     - A current read at the end of a transient has not settled. At tt and
       25 C a node between two off nfets read 4 times its DC current after
       1 ms.
     - serious
     - Use the transient only to set the state, then solve a DC operating
       point from its end state.
     - Planned. The sleep bench.
     - Open (``scope:study:sleep_phase``).
   * - R2-6
     - A sleep bench that drops vectors whose state does not match would
       take its largest current over fewer than 16 vectors. With keepers the
       lines are bistable too, so the literals alone do not prove the state.
     - serious
     - Compare literals, product lines, OR lines and outputs with the Python
       evaluation, print the count of accepted vectors, and bind it at 16.
     - Planned. The sleep bench.
     - Open (``scope:study:sleep_phase``).
   * - R2-7
     - A keeper on an OR line that is gated by the output inverter fights
       for as long as OUT takes to rise, which depends on the block's load
       on OUT.
     - minor
     - Drive the OR line's keeper from a small inverter of its own.
     - Planned. The effort bench and the CLK to OUT tables.
     - Open (``scope:tiles:*``).
   * - R2-8
     - The 0.67 um of diffusion for a gate with a contact on each side holds
       only under ``areaid.standardc``. Macro tiles need 0.68 um. Our
       three-site cells are 1.5 times the area of the kit's cells of the
       same function, because the row is 1.5 times taller.
     - minor
     - Take the contact-to-gate spacing from the cell's context, row cell or
       tile. State the area ratio beside the kit.
     - ``doc/library.md`` states the ratio. Planned. DRC of every tile.
     - Area stated. The tile rule is open (``scope:tiles:*``).

The reviewer found these parts of the changed plan sound. Both keepers
together held every line for 5 ms at each corner it ran. The keeper does not
shrink the falling-edge margin, and adds no current in the CLK-low sleep
phase, where its source and drain are both at VPWR. The CLK-low operating
point has no latch ambiguity, because the latches are transparent and
precharge drives every line. The tap distance and the end-cap taps do not
depend on the cell widths.

Findings of the review of sizing and the sleep bench
----------------------------------------------------

The plan then gained leakage-first sizing of the logic row cells and a sleep
bench that sets each vector's state by a transient before its DC point. One
reviewer read the requirements and the changed plan, ran small ngspice decks
with the combined models at ``gmin=1e-16``, and reported five faults, DR-13
to DR-17. The logic row cells are built now. DR-16 and DR-17 concern the
sleep bench of the macro, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 14 14

   * - Id
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
     - Status
   * - DR-13
     - In the combined models the off current of ``pfet_01v8_hvt`` at
       25 C is almost all GIDL, which falls steeply with L. A trial
       inverter with longer channels met a tenth of the kit's leakage at
       25 C but not the aim at 100 C.
     - serious
     - Size with the combined continuous models, report channel current
       and GIDL apart, hold the aim at 25 C and 100 C, and reject a size
       whose leakage per um differs more than twofold from its grid
       neighbours.
     - ``python -m uplatile.sizing`` and ``doc/sizing.md``,
       ``tests/test_sizing.py``, and the leakage rows at 25 C and 100 C
       of ``signoff/uplatile.toml``.
     - Done. The study's pick meets the gating rows. No pair within 1.2
       times the kit's FO4 delay meets the aims, and the stretch rows
       print the misses.
   * - DR-14
     - A delay bound at a fixed 10 fF load let the input capacitance
       double.
     - serious
     - Bound the fan-out-of-4 delay at 1.2 times the kit's at tt and ss,
       and report the worst ratio over the 7 by 7 table.
     - The rows ``inv_2_fo4``, ``buf_4_fo4`` and ``nand2b_1_fo4`` on
       ``benches/versus_kit.py``, and ``doc/leakage.md``.
     - Done.
   * - DR-15
     - ``special_nfet_01v8`` and ``special_pfet_01v8_hvt`` are modelled only
       for W from 0.36 to 0.42 um and L from 0.15 to 0.18 um, so a long
       narrow device is clean in LVS and cannot be characterised.
     - serious
     - A device under 0.42 um keeps L from 0.15 to 0.17 um.
     - ``tests/test_devices.py`` checks every schematic, and the
       characteriser simulates every drawn cell.
     - Done. No drawn device is under 0.42 um, and the generators of
       buf_4 and nand2b_1 refuse a narrow device with a longer channel.
   * - DR-16
     - The keeper hold bound was placed at the section named fs, but fs has
       the slow nfets in the combined models, so eight off crosspoints
       leak far more at sf.
     - minor
     - Run the hold bound at ss and at the section whose nfets leak most,
       found by measurement, and check the keeper ratio at ss and fs.
     - Planned. The sleep bench and a keeper geometry test.
     - Open (``scope:tiles:*``, ``scope:study:sleep_phase``).
   * - DR-17
     - With CLK low every product and OR line is high and every output 0,
       so comparing the CLK-low state with the evaluation of the
       personality accepts fewer than 16 vectors.
     - minor
     - With CLK low the expected state is literals following the inputs,
       lines high and outputs 0. The evaluator gives the CLK-high state
       only.
     - Planned. The sleep bench's vector count.
     - Open (``scope:study:sleep_phase``).

Findings of the review of the PLA plan
--------------------------------------

Before its tiles were drawn, the plan gained a design order that proves the
macro on its schematic first, tiles with logic signed off on their own, the
macro's outline and pins, a comparison with the same personality built from
``sky130_fd_sc_hd``, block leakage by one bench on both sides, and a faster
characteriser. One reviewer read the requirements, the changed plan and the
manual of ``signoff``, and reported DR-18 to DR-22. DR-23 comes from the
manual's pulse width rule, which the reviewer left open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 14 14

   * - Id
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
     - Status
   * - DR-18
     - The schematic proof needs driver sizes, but the effort fit and the
       line loads were defined on the extracted inverter tile and the drawn
       tile sizes, which do not exist at that step.
     - serious
     - For the schematic step, fit on the inverter tile's schematic and
       estimate the line loads from the planned pitches. Refit and resize
       after extraction.
     - ``python -m uplatile.pla study`` (``make pla-study``) fits tau_int
       and R_eff on ``uplatile_pla__output_inverter_1`` at five loads per
       corner and gives the line loads of equations 3.5 to 3.9 in
       ``doc/pla_schematic.md``. ``tests/test_pla_effort.py`` checks the
       loads by hand.
     - Schematic step done. The refit on the extracted tile is open
       (``scope:study:logical_effort``).
   * - DR-19
     - A chain count set on the schematic with a wiring allowance can be
       one stage long on the extracted macro, so the copy with one stage cut
       still meets the share and the ``short_delay_chain`` fault is not
       caught.
     - serious
     - The count is the least that meets the share on the extracted macro
       at tt and ss, set after resizing, and the count minus one must miss
       it.
     - Planned. The race bench on the extracted macro and the fault. The
       schematic sweep in ``doc/pla_schematic.md`` gives the starting count
       and, with the planned wiring as capacitors, how much the wiring may
       take.
     - Open. On the extracted macro the two-stage chain gives a negative
       rising margin at tt and ss, so the race row fails
       (``uplatile:spec:*``, ``scope:fault:short_delay_chain``).
   * - DR-20
     - Under a planted layout fault ``signoff`` probes only nets labelled
       in the top cell, so the race bench could not read clk_or and
       prod_buf on the shortened copy and the fault would count as a crash.
     - serious
     - The assembler labels every net that a bench probes in the macro's
       top cell.
     - ``tests/test_pla_layout.py`` checks that every probed net has a
       label on its metal in the drawn macro's top cell. Planned, the
       ``short_delay_chain`` fault, which must fail by the margin share.
     - Labels done. The fault is open (``scope:fault:short_delay_chain``).
   * - DR-21
     - The ten row cells alone took about 21 core-minutes of
       characterisation against a budget of about 20 for every cell and the
       macro. Spreading points over workers shortens the wall time only on
       idle cores.
     - serious
     - Per-point transients must cut core time, measured on 2 cores. Tile
       tables span only the macro's own slews and loads.
     - The characterisation times printed by the build, and
       ``tests/test_characterise.py``, which compares one grid point of
       ``uplatile__inv_2`` with a plain ngspice deck.
     - Done for the row cells and the logic tiles. On 2 cores the ten row
       cells took 925 s before the change, at commit e581f57, and 188 s
       after it, with the characteriser of commit a5dae3a (core time
       1664 s and 375 s), each held to two cores by ``taskset`` while
       other runs shared the machine. Each logic tile has a grid of 5 by 5 over the
       slews and loads that the macro gives it. The macro's own
       characterisation time is printed by the build, and ``doc/pla.md``
       gives it on 8 and 2 cores.
   * - DR-22
     - ``signoff extract`` takes only cells of the configuration or of the
       kit, so the synthesised kit version of the personality has no
       extracted netlist, and without its wiring its delay is not like the
       macro's.
     - serious
     - Simulate the kit version as its kit cells, each as extracted, with
       each net's capacitance from the SPEF of the same netlist routed on
       the kit's platform, and check its sleep state on the latch outputs
       and OUT.
     - Planned. The comparison table in ``doc/pla.md``.
     - Open (``scope:study:sleep_phase``).
   * - DR-23
     - The arcs check of ``signoff`` requires the macro to be disturbed 30%
       short of each stated pulse width. The thesis's widths, with 10%
       added to a figure measured at a generous threshold, could leave it
       working at 70% and fail the check.
     - serious
     - The Liberty widths are the shortest at which all 16 vectors come out
       right, found by search. The thesis's widths are reported beside them
       and must be at least as long.
     - The arcs check of ``signoff`` on the macro. Planned, the period
       bench with the thesis's widths beside the searched ones.
     - Searched widths in the Liberty: ``uplatile.characterise.macro``
       finds the shortest CLK high and low widths at which all 16 vectors
       come out right on the extracted macro. The arcs check does not
       simulate the high width, and notes that no allowed input sequence
       shows it. It finds the macro still working 30% short of the low
       width, since the search's rule is stricter than the check's, and
       ``signoff/pending`` lists that item. The period bench
       is open (``scope:study:min_period``).
