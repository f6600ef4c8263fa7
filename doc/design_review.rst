Design review findings
======================

A design review checked the architecture before any of guts was built. It
worked each fault on small cases with the kit, OpenSTA and ngspice, and the
architecture was changed for every finding. A second design review of the
architecture added three cases, and a review of the first built slice added
ten more. The tables below keep every finding with its failing case, its
severity, the fix and what covers the fix.

A test is named by its file and function, and you can run it alone with
``cargo test --release NAME``. A run is named by its command. Where a part is
not built yet, the fix is kept as the reason of its row in the open list
``signoff/pending``, and the row key is given instead of a test.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - OpenSTA adds every pin on a net to its load, the driver's own Z pin
       too. ebufn_8 driving one buf_1 sees 0.01194 pF, of which 0.00975 pF is
       its Z pin. A testbench that placed the whole index outside the cell
       looked ebufn_8 up at 20.6 fF while 10.9 fF was outside it, which made
       the stage 14 % to 23 % slow.
     - serious
     - Built. The written index of a tri-state output is the total net
       capacitance, which is the kit's power-table index_2 (the external
       load) plus the Z capacitance that guts writes. The testbench places
       the index less that Z capacitance outside the cell. signoff places the
       whole index outside the cell, so its delay and slew items for the Z
       tables of ebufn_1 stand as 'tool:' rows in the open list and
       ``guts check tables`` stands in for them. The timed-path check
       ``guts check paths`` is not built.
     - * ``tests/plan.rs::testbench_load_is_the_index_less_the_z_capacitance``
       * ``guts check tables``
       * part:sdf-bus
   * - 2
     - OpenSTA gives every load on the four-driver bus the worst slew of the
       four drivers, enabled or not. With only ebufn_8 enabled, the a2bb2o_1
       input gets the 0.397 ns rise slew of ebufn_1 instead of 0.0856 ns, and
       the path arrives at 0.4115 ns instead of 0.3422 ns (+20 %).
     - serious
     - Not built yet. Each enabled driver will be timed in its own OpenSTA
       session on the four-driver netlist, and ``set_assigned_transition``
       gives the bus loads that driver's slew. One SDF is written for each
       enabled driver.
     - part:sdf-bus
   * - 3
     - Once the enabled driver is disabled the bus floats and holds its
       level. The output never crosses 50 %, the run fails after its
       retries, and a path check that includes disable paths can never pass.
     - serious
     - Not built yet. The path check will time data and enable paths only,
       and disable arcs will be held to their bounds at cell level. The arc
       plan leaves the three_state_disable group out until then.
     - * ``tests/plan.rs::ebufn_1_arcs_and_external_loads``
       * part:disable-arcs
       * part:sdf-bus
   * - 4
     - A model with a worst error of 4.6 % meets the 5 % bound, but the
       table interpolation at a cell centre adds 1 % to 2 % and the
       simulator settings add 0.04 % to 0.4 %. The written table can then
       miss 5 %, and a missed delay may not stand on the open list.
     - serious
     - Built. An arc is written only if every target stays within 3 % or
       1.2 ps on the out-of-fold, test and selection points
       (``src/fit/arc.rs::fit_arc``). Index points are added
       to each written table until every cell centre lies within 1 % or
       0.4 ps of the model (``src/liberty/tables.rs::refine``). The checks hold the
       result to 5 % or 2 ps.
     - * ``src/fit/tests.rs::error_ratio_marks_misses_just_past_the_bound``
       * ``src/liberty/tables.rs::tests::refinement_gathers_points_at_a_bend`` and the
         other refinement tests in that module
       * ``guts check tables`` (grid point, middle and last cell centres,
         sharpest bend)
       * ``guts check unseen``
   * - 5
     - With six inputs, polynomials of degree 4 and 5 had more terms than a
       fold had rows. A proxy fit to the kit's 72 tables left 26 of them over
       5 % or 2 ps, and every A to Z table of einvp_2 and einvn_4 was 2 to 6.6
       times over (the A fall delay of einvn_4 runs from -48.8 ps to 856 ps).
       Trees and forests were 3 to 17 times over.
     - serious
     - Built differently from the architecture. The inputs are supply,
       temperature and the logarithms of the raw slew and load. Besides the
       polynomial, separable and hat families on the logarithm of the
       target, the candidates include mixed bases fitted to the value
       weighted by its bound (Chebyshev terms plus terms proportional to the
       load and to the slew), which win every target. Candidates are ranked
       by the worse of their out-of-fold and selection ratios. The sample
       holds the grid at the written corner and at the four corners of the
       supply and temperature range. At each of the 30 sample conditions it
       also holds the four corners of the slew and load plane, one point on
       each edge of the plane, and points drawn with the arcsine density.
       The temperatures are those of section II of "Fast and Low-Error
       Prediction of Logic Gate Cell Characterization". Trees and forests,
       the best models of section III of that paper, are not built. Three
       arcs still miss the write rule and stand in the open list with their
       errors.
     - * ``src/fit/tests.rs::candidate_with_too_many_terms_is_refused``
       * ``src/fit/tests.rs::selection_points_rank_in_either_order``
       * ``src/plan/sample.rs::tests::sample_holds_grids_plane_corners_and_edges``
       * ``guts run`` (its fitting report ``build/report/fit.md``)
       * ``guts check unseen``
   * - 6
     - Side states raised the sample to about 8,700 transients, 33 minutes
       on 2 cores. The load-unit fault changed every cache key, so its build
       simulated the whole sample again, and CI took over 60 minutes.
     - serious
     - Built. CI simulates ebufn_1 and mux2_4 afresh (7,962 runs).
       ``guts run --cells NAME --arcs ARC`` rebuilds one arc of one cell and
       keeps the other models, so the load-unit and pull-down faults each
       simulate one arc (993 runs) again. The cache skips runs whose deck,
       commands, model library and ngspice version are unchanged. The
       testbench decks set trtol=1, reltol=1e-5 and chgtol=1e-16, and the
       transient step is capped at 20 ps. The whole of ``.ci/run`` on a clean
       clone of commit 3171076, held to two cores, took 1,448 s, of which
       747 s were the sample and 408 s the fault runs.
     - * ``tests/ngspice.rs::step_agrees_with_one_picosecond``
       * ``src/simulate/cache.rs::tests::round_trip_and_key_changes``
       * ``.ci/run``
   * - 7
     - mux2_4 has two S to X groups, one positive and one negative unate.
       Keyed by pin, output, timing type and edge they collide, and the
       merged maximum makes the positive cell_rise 36 % slow and the negative
       cell_fall 105 % slow.
     - serious
     - Built. The arc key also holds the timing sense (``ArcKey`` in
       ``src/plan/arcs.rs``), so S to X is two arcs, each with its own side state
       and models.
     - ``tests/plan.rs::mux2_4_has_two_s_arcs_with_their_own_models``
   * - 8
     - OpenSTA ignores a two-value SDF IOPATH on TE_B to Z without a
       message. ``read_sdf`` prints nothing, ``report_annotated_delay``
       shows 0 of 20 arcs annotated, and the timing that follows uses the
       Liberty numbers.
     - serious
     - Not built yet. Enable pins will get six-value IOPATHs (01 10 0Z Z1 1Z
       Z0), and the SDF check must fail unless ``report_annotated_delay``
       shows every arc of the bus annotated.
     - part:sdf-bus
   * - 9
     - Yosys ``abc -liberty`` stops on a library that has only two cell
       classes once the tri-state cells are dropped.
     - minor
     - Not built yet. ``$_TBUF_`` will be mapped onto the drivers and muxes
       onto mux2_4 by techmap rules, and abc runs only where the library has
       enough classes.
     - part:yosys-mapping
   * - 10
     - The logarithm of a normalised value is log 0 at the training minimum.
     - minor
     - Built. The logarithm of the raw slew and load is taken first and then
       normalised with the bounds kept in the model (``Bounds`` in
       ``src/fit/model.rs``).
     - ``src/fit/tests.rs::bounds_come_from_the_data_and_guard_the_query``
   * - 11
     - The extra corners would carry the 1.8 V and 25 C of the typical
       header.
     - minor
     - Built in the writer. Each corner writes its own nom_voltage,
       nom_temperature, voltage_map and operating_conditions
       (``src/liberty/write.rs``). The extra corners are not built yet.
     - * ``tests/liberty_write.rs::library_text_is_well_formed`` (a 1.95 V,
         100 C corner)
       * guts:liberty:tt_100C_1v80/present
       * guts:liberty:ss_100C_1v60/present
       * guts:liberty:ff_100C_1v95/present
   * - 12
     - The AC capacitance at one bias differs from the ramp charge by up to
       48 %. For ebufn_1 the ramp gives 1.60 fF and AC gives 1.71 fF to
       2.37 fF over the bias.
     - minor
     - Built. ``guts check z-capacitance`` averages the AC capacitance at
       1 MHz over seven biases from 0 V to the supply with the driver off
       (``src/measure.rs::ac_capacitance``) and holds the written Z
       capacitance to 10 % of it.
     - * ``guts check z-capacitance``
       * ``src/measure.rs::tests::admittance_at_one_megahertz`` (one bias
         only)
   * - 13
     - A worker that took every testbench would read the model library about
       25 times.
     - minor
     - Built. Every testbench of a call goes to the workers at once, largest
       first, and a worker loads each testbench it runs once. Only when no
       testbench is left that nobody holds does an idle worker join one that
       others hold, and then only while at least 24 of its runs are left for
       each holder (``src/simulate/schedule.rs``).
     - * ``src/simulate/schedule.rs::tests::largest_testbench_goes_first_and_small_ones_stay_whole``
       * ``src/simulate/schedule.rs::tests::every_run_is_handed_out_once``
   * - 14
     - With 16 random unseen points a testbench, a model that misses on 8 %
       of the domain is caught only three times in four.
     - minor
     - Built. Each arc has 48 unseen points in a set, 16 of them on the
       faces of the fitted range, drawn from a fixed seed
       (``src/plan/sample.rs::unseen``). There are two sets, selection and
       acceptance, each with its own seed.
     - * ``src/plan/sample.rs::tests::unseen_sets_have_faces_and_their_own_seeds``
       * ``guts check unseen``
   * - 15
     - The budget had no line for building guts or for rebuilding it in
       fault copies.
     - minor
     - Built. ``.ci/run`` prints the elapsed time at every step, the build
       included.
     - ``.ci/run``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - signoff does not simulate three_state_disable tables, and no own
       check read them. A disable table written more than 5 % or 2 ps off
       would pass every check.
     - serious
     - Not built yet. When the disable arcs are built, ``guts check tables``
       must compare their written tables on both edges at a grid point, a
       cell centre and the last slew interval.
     - part:disable-arcs
   * - 2
     - The tri-state load meant the external load in the models and the
       total net capacitance in the Liberty index. A query that took the
       total net capacitance from OpenSTA as external load would count the Z
       capacitance twice (0.00975 pF of the 0.01194 pF for ebufn_8 on one
       buf_1).
     - serious
     - Built on the Liberty side. The models take the external load, and the
       written index is the total net capacitance. ``guts delay`` and the
       SDF writer are not built yet. They must take the total net
       capacitance as OpenSTA reports it and subtract the driver's written Z
       capacitance before the model is queried.
     - * ``tests/plan.rs::testbench_load_is_the_index_less_the_z_capacitance``
       * part:guts-delay
       * part:sdf-bus
   * - 3
     - The same unseen points chose the basis and then judged the shipped
       model, so the acceptance result was not independent of the choice.
     - serious
     - Built. The selection points (``selection_seed`` in ``[unseen]``)
       rank the candidates together with cross-validation and enter the
       Liberty write rule. The acceptance points (``acceptance_seed``) are
       read only by ``guts check unseen``. The configuration refuses equal
       seeds, and ``guts check unseen`` refuses acceptance points that
       coincide with a sample or selection point
       (``src/plan/sample.rs::check_apart``).
     - * ``src/config.rs::tests::faulty_configurations_fail``
       * ``src/plan/sample.rs::tests::unseen_point_in_the_sample_is_refused``
       * ``guts check unseen``

Review after the first slice
----------------------------

After ebufn_1 and mux2_4 were built at tt_025C_1v80, the built code was read
against the requirements with small independent ngspice runs, and the
changes to the architecture that followed were reviewed again. The numbers follow on
from the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - ``guts check tables`` is the only judge of the tri-state output
       tables, yet it shares the testbench templates, input edge,
       thresholds, settling rule and measurement code with characterisation.
       An error in any of them moves the tables and the check alike.
     - serious
     - Built. The check has its own testbench template
       (``decks/check_table.sp``), includes the kit's SPICE file as it is,
       builds its input edge from the written header and measures with
       ngspice's ``meas`` statements (``src/check/tables.rs``). A project
       case plants a 25 % longer input ramp in the characterisation path,
       and the check catches it (worst 2.64 times the bound in a run of the
       patched copy).
     - * the input_ramp fault in ``signoff/guts.toml``
       * ``tests/checks.rs::every_own_check_reads_the_kits_netlist``
   * - 17
     - A cell with a left-out arc is written as if complete, and OpenSTA
       drops every path through the missing arc without a word.
     - serious
     - Built. Such a cell carries ``dont_use : true`` and a comment in its
       group naming each left-out arc with its error, and each arc that
       guts does not build yet (``src/liberty/build.rs``). The path check
       that lists the paths it must time is not built yet.
     - * ``tests/liberty_write.rs::incomplete_cell_is_marked``
       * ``src/liberty/build.rs::tests::left_out_arcs_mark_the_cell``
       * part:sdf-bus
   * - 18
     - Scheduling arc by arc loads the model library workers times
       testbenches, and halving the largest job leaves one worker with twice
       the work of another at 6 workers (62 % parallel efficiency on one
       993-run arc).
     - serious
     - Built. Every testbench of a run goes to the workers at once, largest
       first, and a worker joins a testbench that others hold only once no
       testbench is left that nobody holds (``src/simulate/schedule.rs``).
       ``guts run`` reports the run share of worker time and the parallel
       efficiency. The targets of 95 % and 90 % are not met at every worker
       count, because a library load takes about 8 s on this machine; the
       figures are in ``doc/performance.md`` and the open list.
     - * ``src/simulate/schedule.rs::tests::shares_are_equal_at_every_worker_count``
       * ``src/simulate/schedule.rs::tests::unequal_sizes_in_both_orders_end_together``
       * ``bench/schedule.sh``
   * - 19
     - The normalisation fault is caught by the Liberty writer refusing the
       mirrored surfaces, which judges the table against the model and not
       an arc value.
     - serious
     - Built. The fault entry builds guts only and runs ``guts check
       unseen`` on the committed models through an empty build folder. The
       mirrored queries put 557 of 576 values over the bound in a run of the
       patched copy. ``guts check unseen`` fails when a configured cell has
       no model to compare.
     - * the normalisation_swap fault in ``signoff/guts.toml``
       * ``tests/checks.rs::unseen_fails_for_a_cell_without_models``
   * - 20
     - A pin's charge integrated over its own ramp only under-reads Z by
       28 % at a 10 ps slew, because charge arrives late through the on
       data device.
     - serious
     - Built as planned. Pin and Z capacitances stay the settled charge
       over the swing, so rise and fall capacitance are equal, as the README
       says.
     - ``guts check z-capacitance``
   * - 21
     - The slew is multiplied by slew_derate_from_library where Liberty
       wants the measured time divided by it. The kit's derate of 1.0 hides
       the difference.
     - minor
     - Built. The table holds the time between the trip points divided by
       the derate, in characterisation (``src/measure.rs``) and in the table
       check alike.
     - ``src/measure.rs::tests::slew_is_the_trip_time_over_the_derate``
   * - 22
     - The kit's netlists have no diffusion areas or wiring parasitics, so
       guts is 14 % to 58 % faster than the shipped tables at small loads.
     - minor
     - Built. The README states the limit, and the kit median is judged at
       the plain bound of 25 %.
     - ``signoff run`` (reference item)
   * - 23
     - The pull-down fault cannot be seen by ``guts check unseen`` when the
       check and the characterisation read the same faulty working copy.
     - minor
     - Built. Every own check reads the kit's netlist, and the fault names
       ``guts check tables`` only.
     - * the pulldown_length fault in ``signoff/guts.toml``
       * ``tests/checks.rs::every_own_check_reads_the_kits_netlist``
   * - 24
     - A run share of 95 % cannot hold for a 48-point check session, where
       one library load is 10 % to 40 % of the session.
     - minor
     - Built. The share is a figure of ``guts run`` only.
     - ``build/report/fit.md``
   * - 25
     - The budget had the fault builds at one cell each, where they rebuild
       one arc each.
     - minor
     - Built. Each fault build rebuilds one arc with ``--arcs``.
     - ``signoff/guts.toml``

Findings while building the disable arcs
----------------------------------------

These came from runs and tests of the disable arcs and of ebufn_8, not from
a design review. Each changed the design as the table says.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - An enable run that measured both edges in one transient started its
       second edge from a driver whose inner nodes were still moving after
       the data input changed. ebufn_1's enable fall read 163.13 ps against
       165.45 ps from the operating point (1.80 V, 25 C, 0.2823 ns,
       6.16 fF), and ebufn_8's enable runs at 1.60 V and loads under 2 fF
       never settled within 1 % before the edge, so they failed.
     - major
     - Built. Every enable and disable run takes one edge, from the operating
       point of a driver that has sat in the run's data state.
     - ``tests/ngspice.rs``, the enable and disable tests against hand-built decks
   * - 27
     - Disable runs repeat at every load of the grid, because the held output
       makes the load irrelevant. Two workers finishing the same run wrote
       one cache entry at once, and the rename of the second failed.
     - major
     - Built. A run that repeats one already queued in the same call takes
       its answer, and temporary cache files carry a count.
     - ``guts run`` on ebufn_1 and ebufn_8
   * - 28
     - At the 5 % criterion the 1 to Z disable delay steps with slew (53.3 ps
       at 0.15 ns and 39.9 ps at 0.17 ns for ebufn_1 at 1.80 V, 25 C), so no
       smooth model meets the write rule on it, and a whole disable arc would
       be left out although its 0 to Z delays meet it.
     - major
     - Built. The write rule is applied to each output edge of an arc, as the
       architecture defines an arc. A missed edge leaves out its tables, marks
       the cell and stands on the open list by arc and edge.
     - ``src/liberty/build.rs::tests::left_out_arcs_mark_the_cell``, and the
       arc rows in ``signoff/pending``
   * - 29
     - With every disable table left out under the write rule,
       ``guts check kit-disable`` would have nothing to judge and could never
       pass, although the architecture allows the disable arcs to be left
       out and listed.
     - minor
     - Built, and changed by finding 46. The gate names each left-out
       table and judges the written ones. A written driver without a disable
       table that no summary lists as missed still fails. It first said N/A
       when no table was written. It now fails then, because the gate is
       N/A only when the configuration has no driver.
     - ``src/check/kit_disable.rs::tests::a_driver_without_a_disable_group_fails``
   * - 30
     - A model served by its out-of-fold figure alone can miss 5 % or 2 ps
       on its own test set: ebufn_8's A to Z rise slew is 0.48 of that bound
       out of fold and 1.07 of it on the test set (1.95 V, 100 C, 1.5 ns,
       1.5 fF), so ``guts delay`` would answer it while its error is known
       to be over the bound.
     - major
     - Built. An edge is served only when each of its models stays within
       5 % or 2 ps on its out-of-fold, test and selection points, and
       ``guts check unseen`` holds every served edge against direct runs.
     - ``src/fit/arc.rs::tests::the_use_ratio_is_the_worst_of_the_three_sets``,
       ``tests/delay.rs``

Repairs after the review of the built slice
-------------------------------------------

A review of the six cells at commit cf0782f ran CI on a clean clone, read the
changes since the first slice and fed bad inputs to a clone. Every finding
below was shown with a concrete case, and each fix has the test named.
Findings 31 to 39 belong to the review of the plan for corners, processes and
the bus, and are kept with the parts that they change.

After the repairs every fault was run again by ``signoff run`` in CI on a
clean clone of commit ec8493b, and each failed on a value. The table gives
the count of values over the bound and one of them.

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Fault
     - Failed by
     - Values over the bound, and one of them
   * - enable_disable_swap
     - ``guts check tables``
     - 80, such as ebufn_1's disable cell_rise at 0.429 ns and 7.7 fF,
       0.2798 ns in the table against 0.0597 ns in the run (73.7 times)
   * - input_ramp
     - ``guts check tables``
     - 18, such as ebufn_1's A to Z cell_fall at 0.282 ns and 7.7 fF,
       0.2235 ns against 0.2029 ns (2.04 times)
   * - pulldown_length
     - ``guts check tables``
     - 44, such as ebufn_1's A to Z fall_transition at 0.282 ns and 8.0 fF,
       0.0815 ns against 0.0553 ns (9.47 times)
   * - z_capacitance_driver_on
     - ``guts check z-capacitance``
     - 1, ebufn_1's Z capacitance, 64.55 fF written against 1.57 fF by AC
       with the driver off (400.7 times)
   * - normalisation_swap
     - ``guts check unseen``
     - 2,898, such as ebufn_1's A to Z rise slew at 1.60 V, 5.3 C,
       0.0245 ns and 1.70 fF, 0.4087 ns against 0.0694 ns (97.8 times)
   * - load_unit
     - ``signoff`` arcs
     - mux2_4's S to X fall delay at 10 ps and 536.5 fF, 217.9 ps in the
       table against 727.1 ps in signoff's run

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - The verdict of an own check printed "0 values over the bound and 1
       other failures" when no value missed, and five [[fault]] entries
       looked for "values over the bound". A fault run in which only a sense
       or a transition check failed, or a run failed, satisfied them.
     - major
     - Built. The count of values over the bound is printed only when it is
       above zero, and only a value's miss line prints the text
       "over the bound: expected", which every such fault now looks for.
     - * ``src/check/compare.rs::tests::only_a_miss_prints_the_miss_text``
       * ``tests/checks.rs::every_fault_of_an_own_check_must_fail_on_a_value``
   * - 41
     - A model file copied under another cell, arc, edge or quantity was
       used without a word. ebufn_1's enable rise delay placed under ebufn_8
       answered 0.714 ns against ebufn_8's own 0.218 ns, and the same swap
       reached a written Liberty.
     - serious
     - Built. Every model file is read through one function, which refuses
       a file whose recorded cell, arc, edge or quantity differs from its
       place and names the field.
     - * ``src/models.rs::tests::a_model_file_in_another_place_is_refused_for_each_field``
       * ``tests/delay.rs::every_reader_refuses_a_model_file_copied_from_another_cell``
   * - 42
     - Model files did not record the header they were measured under. With
       a kit whose typical Liberty says 10/90 % slew thresholds, models
       measured at 20/80 % were written as if measured at 10/90 %.
     - major
     - Built. ``cell.json`` records the process and the header facts
       (thresholds, slew derate, units, and the driver waveform as its ramp
       factor), and every reader refuses models measured under other facts,
       naming the fact. A summary without facts is refused.
     - * ``src/models.rs::tests::models_measured_under_other_facts_are_refused_naming_the_fact``
       * ``src/liberty/build.rs::tests::the_driver_waveform_must_be_one_straight_ramp``
       * ``tests/liberty_write.rs::models_are_written_only_under_the_facts_they_were_measured_under``
       * ``tests/delay.rs::every_reader_refuses_models_measured_under_other_facts``
   * - 43
     - A model whose normalisation bounds lay outside its sample was served.
       With ``ln_load.max`` set to 2.0, ebufn_1's A to Z rise delay at
       11.5 fF went from 0.250 ns to -10.62 ns, marked written. A
       coefficient of 1e308 printed a delay of 309 digits.
     - major
     - Built. Each arc summary records the supply and temperature range of
       its sample, and a model's bounds must equal the arc's sample range.
       Each model file records the least and greatest measured value of its
       data, and an answer more than one span beyond them is refused. None
       of the 3,456 predictions of the served models at the acceptance
       points was refused by it.
     - * ``src/models.rs::tests::normalisation_bounds_must_be_the_range_of_the_sample``
       * ``src/fit/tests.rs::answers_far_beyond_the_measured_values_are_refused``
       * ``tests/delay.rs::every_reader_refuses_bounds_outside_the_sample_and_wild_answers``
   * - 44
     - A tri-state output without a Z capacitance in ``cell.json`` was taken
       as zero. ebufn_1's A to Z at 2.5 fF total then answered 0.1333 ns and
       0.1848 ns against 0.1081 ns and 0.1718 ns, marked written.
     - serious
     - Built. An output with an enable or disable arc must have a finite Z
       capacitance above zero at every recorded corner, or every reader
       refuses the summary.
     - * ``src/models.rs::tests::a_tristate_output_needs_a_z_capacitance_above_zero``
       * ``tests/delay.rs::every_reader_refuses_a_tristate_output_without_a_z_capacitance_above_zero``
   * - 45
     - The targets of an arc summary were paired with edges by position, so
       a short list dropped an edge with no miss, note or dont_use.
     - major
     - Built. Targets are found by name, and a summary with a missing,
       extra, repeated or renamed target is refused when it is read.
     - * ``src/models.rs::tests::targets_pair_up_by_name``
       * ``tests/delay.rs::every_reader_refuses_a_summary_whose_targets_do_not_pair_up``
   * - 46
     - ``guts check kit-disable`` judged only the drivers that it found in
       the written Liberty. With ebufn_8 and einvn_4 deleted it passed at
       13.74 % over two drivers.
     - major
     - Built. Every configured driver must be written with its three_state,
       and a missing one fails the gate by name. The gate is N/A only when
       the configuration has no driver.
     - * ``src/check/kit_disable.rs::tests::every_configured_driver_must_be_written``
       * ``src/check/kit_disable.rs::tests::the_gate_is_not_applicable_only_without_a_configured_driver``
       * ``tests/checks.rs::kit_disable_judges_every_configured_driver``
   * - 47
     - ``guts check disable-criterion`` passed with a single candidate
       (0.05 alone gave "the least median error, 23.8 %"), and the slowest
       side state was kept with ``f64::max``, which drops a NaN.
     - major
     - Built. Fewer than two candidates, a repeated one and a configured
       fraction that is not a candidate are refused before any run. The
       judgement is a function of its own, and a side state that is not
       finite is refused.
     - * ``src/check/disable_criterion.rs::tests::the_configured_fraction_must_have_the_least_median``
       * ``src/check/disable_criterion.rs::tests::a_study_that_cannot_choose_is_refused``
       * ``src/check/disable_criterion.rs::tests::the_slowest_state_keeps_every_value``
   * - 48
     - Mutants of three limits passed the whole suite: the serve rule with
       ``<= 2.0``, the criterion judgement switched off, and the Z
       capacitance bound at 1000 %. ``guts check unseen`` had no case of a
       garbled model or of the edges it selects, the input edge of the table
       check no test of its interpolation, and no test showed that a missing
       Liberty fails the table check.
     - minor
     - Built. Each limit has a case just past it and just under it, with
       unequal values in both orders, and the three mutants now fail.
     - * ``src/models.rs::tests::an_edge_is_served_up_to_the_use_bound_and_its_ratio_is_the_worst``
       * ``src/check/z_capacitance.rs::tests::z_capacitance_just_past_ten_percent_fails``
       * ``tests/checks.rs::unseen_fails_on_a_garbled_model``
       * ``tests/checks.rs::unseen_checks_the_served_edges_only``
       * ``src/check/tables.rs::tests::input_edge_interpolates_between_the_waveforms_slews``
       * ``src/check/tables.rs::tests::input_edge_refuses_a_slew_outside_the_waveform``
       * ``tests/checks.rs::tables_fails_without_the_written_liberty``
   * - 49
     - ``guts check pending`` took the miss line "CELL has no arc ..." as
       the key ``arc:CELL/has``, never compared the figure of an arc row
       with the run's, and refused only two of the accuracy gates by name.
     - major
     - Built. Miss lines are parsed strictly, a cell left out whole has the
       key ``cell:CELL``, an arc row must quote the run's worst error, and
       the kit median, unseen points, kit-disable and timed paths are each
       refused by name.
     - * ``src/check/pending.rs::tests::miss_lines_are_parsed_strictly``
       * ``src/check/pending.rs::tests::a_whole_cell_miss_has_its_own_key``
       * ``src/check/pending.rs::tests::a_row_must_give_the_runs_figure``
       * ``src/check/pending.rs::tests::every_accuracy_gate_is_named_and_refused``
   * - 50
     - ``guts check tables`` held a disabled output at a constant 50 % of
       the supply, whatever the written header's output threshold.
     - minor
     - Built. The held level is the header's output threshold of the
       table's edge (rise for cell_rise, fall for cell_fall).
     - ``src/check/tables.rs::tests::the_held_level_follows_the_headers_output_thresholds``
   * - 51
     - A write that failed after the fit left new models beside the old
       Liberty and misses list. With ``max_points = 7`` and a tighter write
       bound, ebufn_1's new A to Z models stood at 1.51 to 2.34 times the
       write bound while the old misses list let ``guts check pending``
       pass.
     - serious
     - Built. A run writes its models, Liberty, fitting report and misses
       list into ``build/staging``, which starts from the build's models,
       and moves them into place only once all are written. Finding 68
       replaced the staging folder by generations and one link.
     - * ``tests/run.rs::a_write_that_fails_leaves_the_build_as_it_was``
       * ``tests/run.rs::a_run_replaces_models_library_and_misses_together``
   * - 52
     - Configuration values that fail late or never were accepted: a
       supply range end that is not finite, both write-bound parts zero,
       sample temperatures that do not reach the range, an empty supply
       list, ``max_points`` below the shipped grid (which failed only at
       the Liberty write). The comment on the use bound said that
       ``guts delay`` reads it, which it does not.
     - major
     - Built. Each is refused when the configuration or the shipped grid is
       read, naming the key, and the comment says that the fit records the
       serve verdict that ``guts delay`` reads.
     - * ``src/config.rs::tests::faulty_configurations_fail``
       * ``src/config.rs::tests::values_at_the_limits_are_accepted``
       * ``tests/command.rs::a_table_limit_below_the_shipped_grid_is_refused``
   * - 53
     - The fit stage ignored ``--jobs`` and took every core through rayon
       (18.4 s of processor time in 10.7 s of wall time at one job).
     - minor
     - Built. The fit runs on a rayon pool of the worker count.
     - ``tests/run.rs::the_fit_runs_on_a_pool_of_the_worker_count``
   * - 54
     - ``guts delay --temperature -25`` was refused by the argument parser,
       and ``--benchmark`` ignored ``--json`` and had no upper count.
     - major
     - Built. Negative numbers reach guts's own range checks, and the
       benchmark takes 1 to 1,000,000 queries and prints one JSON object
       with ``--json``.
     - * ``tests/command.rs::negative_values_reach_the_range_checks``
       * ``tests/command.rs::benchmark_counts_past_the_limit_are_refused``
       * ``tests/command.rs::benchmark_prints_its_figures_as_json``
   * - 55
     - The README and the fitting guide stated the write rule for each arc
       where the code applies it to each output edge. The Z capacitances
       recorded as rise and fall differ by 6 % (ebufn_1 1.5995 fF and
       1.5003 fF). They are the two ramps of the state with A at 1, whose
       charge has not settled 1 ns after the ramp, and not two data states
       as the review took them to be. The README's example showed an
       absolute path of the development machine.
     - minor
     - Built. The documents state the rule for each edge. ``cell.json``
       keeps each state's rising and falling ramp, a state's capacitance is
       the mean of the two, and the written capacitance is the largest
       state, as the README states. The unsettled ramps are stated in the
       README and not mended, because a longer window changes every written
       capacitance. ``guts delay`` shows the model folder relative to the
       working folder.
     - * ``src/measure.rs::tests::capacitance_keeps_the_largest_state_in_either_order``
       * ``src/delay.rs::tests::folders_below_the_working_folder_are_shown_relative``
       * ``guts check z-capacitance``

The library whole
-----------------

Findings 32 to 34 and 36 of the review of the plan for corners, processes and
the bus belong to the model tree and the disable criterion, which were built
with the library whole. The other rows came from the runs and checks of that
work, each shown by the case named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The serve rule shipped the first kind within 5 % or 2 ps, so the
       model tree could never rescue an edge that the MLR served but did not
       write (mux2_4's A1 rise slew, 0.70 of the use bound and 1.16 of the
       write bound).
     - major
     - Built. Each target ships the MLR where it meets the write bound,
       otherwise the model tree where that does, and otherwise the tree only
       where it meets the use bound that the MLR misses. ebufn_8's A to Z
       rise edge is written by it (rise slew 0.81).
     - * ``src/fit/arc.rs::tests::a_tree_ships_only_where_it_meets_a_bound_that_the_mlr_misses``
       * ``src/fit/tree.rs::tests::the_least_score_wins_in_either_order``
   * - 33
     - A model tree whose leaves meet only roughly has a step at each split,
       and bilinear interpolation across it stays halfway up the step.
     - major
     - Built. Each leaf is fitted on its rows and those within 0.1 of the
       normalised range beyond its bounds, the two sides are blended
       linearly across that band, each leaf keeps its basis within half the
       rows of a fold's training part in it, and knot terms outside a leaf
       are dropped.
     - * ``src/fit/tree.rs::tests::the_blended_model_is_continuous_at_every_split``
       * ``src/fit/tree.rs::tests::a_leaf_keeps_only_terms_it_can_hold``
       * ``src/fit/split.rs::tests::the_known_best_split_is_found``
   * - 34
     - A continuity test against three times the neighbouring steps or 1 ps
       finds ebufn_1's step at 0.16 ns but hides a 13.4 ps jump at 1.0 ns,
       where ordinary steps are 7.5 ps to 8.4 ps.
     - major
     - Built. A point fails when its step less the mean of the two beside
       it passes 1.5 % or 0.6 ps, half the write bound.
     - * ``src/check/continuity.rs::tests::a_jump_just_past_the_limit_fails_and_one_just_under_passes``
       * ``src/check/continuity.rs::tests::the_ebufn_1_step_fails``
       * ``src/check/continuity.rs::tests::a_jump_at_slow_slews_among_large_steps_fails``
       * ``src/check/continuity.rs::tests::smooth_curvature_passes``
       * ``src/check/continuity.rs::tests::a_failed_run_fails_the_sweep``
   * - 36
     - A charge criterion without a reference charge and an end moves with
       the window, because a driver held at mid-supply keeps a settled
       current, and the window doubles on a retry.
     - minor
     - Built. The settled current is subtracted, the window has a fixed
       length (2.5 ns) and must end where the current has settled within
       1 %, and the criterion goes through the same sweep.
     - * ``src/measure.rs::tests::charge_criterion_against_a_hand_calculation``
       * ``tests/ngspice.rs::charge_criterion_agrees_with_ngspice_integ``
   * - 56
     - The disable runs took a step of up to 20 ps, and a share of a few
       percent of the current moved with it: ebufn_1's 0 to Z at 2 %,
       1.80 V, 100 C and 0.0693 ns read 56.84 ps against 57.64 ps with a
       1 ps step (1.4 %), which put points past the trend that the circuit
       does not have. The Measurement rule of 0.2 % against a 1 ps step was
       broken.
     - major
     - Built. The rule reads 0.2 % or 0.08 ps, whichever is larger (1/25 of
       the use bound in both parts, because delays that cross zero make a
       relative rule alone unmeetable), and the disable runs take a 10 ps
       cap, which meets it for every kept candidate. The 1 % and 2 % shares
       of the current miss it at every cap above 1 ps and are no longer
       candidates.
     - * ``tests/ngspice.rs::disable_runs_at_the_ten_picosecond_cap_meet_the_step_rule``
       * ``tests/ngspice.rs::disable_runs_take_the_ten_picosecond_step``
   * - 57
     - Judged on the sweeps of all four drivers, no share of the current
       below 50 % is continuous on 0 to Z, because einvp_2's 0 to Z release
       runs through the node between its series devices, as the other
       drivers' 1 to Z releases do. The study then chose current 50 % and
       charge 50 %, and kit-disable read 63.70 %, over its 25 % gate.
     - serious
     - Built. A candidate is continuous for the choice when it is
       continuous on the study cells, whose tables its median is judged
       against. Every driver's sweep is still run and printed, and the check
       fails when a written disable table's criterion steps on its own
       driver or when a configured driver is in no sweep. The study chooses
       current 4 % and charge 50 %, and kit-disable reads 21.35 %.
     - * ``src/check/disable_criterion.rs::tests::the_choice_ignores_the_report_cells_steps``
       * ``src/check/disable_criterion.rs::tests::a_written_edge_must_be_continuous_on_its_driver``
       * ``src/check/disable_criterion.rs::tests::a_driver_without_models_fails``
       * ``tests/checks.rs::disable_criterion_fails_for_a_configured_driver_without_a_sweep``
   * - 58
     - A cell summary did not record the disable criteria that its disable
       arc was measured by, so models measured at current 5 % were read and
       written under a configuration of current 4 % without a word.
     - major
     - Built. Each disable arc's summary records the criterion of each
       edge, and every reader refuses models measured by others, naming
       both.
     - ``src/models.rs::tests::models_measured_by_other_disable_criteria_are_refused``
   * - 59
     - A dense region found its cell by comparing hashes of cell and arc
       names, and a region that named a cell the configuration does not
       list applied to nothing without a word, so a misspelt name dropped
       its points silently.
     - minor
     - Built. A region takes its cells by name, and a region that names a
       cell the configuration does not list is refused with its key.
     - * ``src/config.rs::tests::faulty_configurations_fail``
       * ``src/plan/sample.rs::tests::regions_apply_by_cell_and_arc``

Repairs after the probe of 7ad6acc
----------------------------------

A clone at commit 7ad6acc was given 91 bad inputs (71 handled, 1 crash, 4
silent wrong numbers, 10 accepted wrongly, 3 unclear errors), the last repairs
were read for mutants that no test kills (4 of 6 survived), and the pin and Z
capacitances were measured again with plain batch ngspice. Each row below has
a test that fails on its fault: the guard was taken out, the named tests were
run and failed, and the guard was put back.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 60
     - A ``[[corner]]`` named tt_025C_1v80 with ``voltage = 1.60`` and
       ``temperature = 100.0`` was accepted. ``guts run --cells
       sky130_fd_sc_hd__ebufn_1 --arcs A_Z_combinational_positive_unate``
       then wrote guts__tt_025C_1v80.lib with nom_voltage 1.6 and ebufn_1's
       Z measured at 1.6 V and 100 C (1.6368 fF) beside five cells read at
       1.80 V and 25 C. ``guts check kit-disable`` passed that Liberty at
       3.16 % (19.79 % for the true build), and ``guts delay`` subtracted
       the wrong Z (0.249714 ns for 0.251699 ns).
     - serious
     - Built. The configuration read parses each corner's name (process,
       temperature as 025C or n40C, supply as 1v80), refuses another
       spelling, and refuses a name that disagrees with the corner's
       process, voltage or temperature, naming corner[N].KEY. ``cell.json``
       records the process, supply and temperature of the charge runs of
       each corner, and every reader of a summary (the Liberty build,
       ``guts delay``, ``guts check unseen``, kit-disable,
       disable-criterion and a ``--arcs`` run) refuses one whose recorded
       conditions differ from the configured corner of that name, naming
       both. The checks that read a written Liberty (tables, kit-disable,
       z-capacitance) refuse one whose name, nom_voltage, nom_temperature
       or default operating conditions differ from the corner they judge,
       or whose process figures differ from the kit's nom_process. Every
       sky130 corner has nom_process 1.0, so that figure cannot tell tt
       from ss; the library and operating-conditions names carry the
       process.
     - * ``src/config.rs::tests::corner_names_are_read_strictly``
       * ``src/config.rs::tests::faulty_configurations_fail``
       * ``src/models.rs::tests::capacitances_measured_at_other_conditions_than_the_configured_corner_are_refused``
       * ``src/models.rs::tests::the_conditions_of_every_corner_are_recorded_and_read_only_where_configured``
       * ``src/models.rs::tests::the_recorded_conditions_are_those_of_the_charge_runs``
       * ``src/check/mod.rs::tests::a_library_written_at_other_conditions_than_its_corner_is_refused``
       * ``src/check/mod.rs::tests::each_nominal_and_default_figure_must_be_the_corners``
       * ``tests/delay.rs::every_reader_refuses_capacitances_measured_at_other_conditions_than_the_corner``
       * ``tests/checks.rs::every_liberty_check_refuses_a_library_written_at_other_conditions``
   * - 61
     - ebufn_1's disable fall_delay model file copied over its rise_delay
       file, with only ``"edge"`` edited, was served: 0 to Z read
       0.034801 ns against 0.061745 ns, and 0.033637 ns against 0.051372 ns
       at 1.80 V, 25 C, 0.1 ns and 0.01 pF.
     - serious
     - Built. ``cell.json`` records the SHA-256 of each model file of its
       arcs, taken when the models are stored, and a store that keeps arcs
       of an earlier run checks each kept file against its record before it
       copies it. Every reader reads model files through one function,
       which refuses a file whose digest differs and names the file. A
       summary with a missing, garbled or stray record is refused when it
       is opened. ``cell.json`` itself carries no digest.
     - * ``src/models.rs::tests::a_model_file_changed_after_the_store_is_refused_naming_it``
       * ``src/models.rs::tests::a_summary_must_record_the_digest_of_each_model_file_once``
       * ``src/models.rs::tests::committed_models_match_their_records``
       * ``tests/delay.rs::every_reader_refuses_a_model_file_moved_into_another_edge``
       * ``tests/run.rs::a_store_records_the_digest_of_every_model_file``
   * - 62
     - A Z state {A: 1, TE_B: 0} of 6 fF added to ebufn_1's cell.json was
       used as its Z capacitance (0.182395 ns for 0.251699 ns).
     - serious
     - Built. A summary is read against the cell in the kit's Liberty, and
       every Z state must make the output's three_state function true, or
       every reader refuses the summary, naming the state and the function.
       A state that leaves out the enable level is refused too.
     - * ``src/models.rs::tests::a_z_state_must_turn_the_driver_off``
       * ``tests/delay.rs::every_reader_refuses_a_z_state_with_the_driver_on``
   * - 63
     - ``CellModels::z_capacitance`` decided from the summary's own arcs
       whether an output is tri-state. With the TE_B arcs and Z removed from
       cell.json, ``guts delay`` answered with 0.011600 pF outside the cell
       (0.275631 ns for 0.251699 ns). No test held the Liberty build's guard
       against a zero Z.
     - serious
     - Built. Whether an output is tri-state is read from the kit's
       three_state attribute. Every output that the kit tri-states must have
       its Z capacitance at every recorded corner whatever arcs the summary
       holds, and a Z capacitance or an enable or disable arc of an output
       that the kit does not tri-state is refused. The build's guard has a
       test that fails without it.
     - * ``src/models.rs::tests::the_kits_three_state_decides_which_outputs_need_a_z``
       * ``src/liberty/build.rs::tests::a_tristate_output_whose_models_give_no_z_is_refused``
       * ``tests/delay.rs::every_reader_refuses_a_tristate_output_stripped_of_its_arcs_and_z``
   * - 64
     - ``drawn_per_condition = 100000000000`` passed the configuration read,
       and ``guts run`` aborted on a 4 GB allocation.
     - major
     - Built. Every count has an upper limit (10,000 drawn, dense and
       unseen points, 256 table points, 100 AC biases and sweep slews a
       decade, 16 capacitance window lengths), refused with its key. The
       read refuses a configuration whose drawn, dense and unseen points of
       one arc a cell pass 10^6 runs, naming the largest key, and ``guts
       run`` refuses a plan counted from the kit above 10^6 before any
       point is drawn.
     - * ``src/config.rs::tests::faulty_configurations_fail``
       * ``src/config.rs::tests::values_at_the_limits_are_accepted``
       * ``src/config.rs::tests::the_largest_count_is_named``
       * ``tests/plan.rs::runs_are_counted_before_any_point_is_drawn``
   * - 65
     - A cell listed twice was blamed on the kit's Liberty, and a duplicated
       corner, a ``[settle.X]`` of no configured cell, a reference_corner
       that is no corner and a single disable candidate had no test at the
       read. ``guts delay --build`` on a regular file read the committed
       models without a word. A ``build/staging`` left behind as a file
       stopped ``guts run`` only after the simulation and the fit.
     - minor
     - Built. The read refuses each with its key, and a study or report
       cell listed twice or in both lists. ``guts delay`` and its benchmark
       refuse a ``--build`` that is not a folder. The staging starts right
       after the build folder is locked, before any simulation; a
       ``build/staging`` of an older guts is removed whatever it is, and
       anything where a folder, a link or nothing must be is refused with
       its path and left as it was.
     - * ``src/config.rs::tests::faulty_configurations_fail``
       * ``tests/delay.rs::a_build_that_is_a_file_is_refused``
       * ``tests/run.rs::a_build_that_blocks_the_staging_is_refused_before_any_simulation``
       * ``src/report.rs::tests::a_build_that_blocks_the_staging_is_refused_at_the_start``
       * ``src/report.rs::tests::leftovers_are_cleared_at_the_start``
   * - 66
     - ``guts check pending`` accepted a left-out edge at -4.65 or 0.5 times
       the write bound, and showed 4.650000001 as 4.65.
     - minor
     - Built. The Liberty build rounds a miss ratio up to two places, so an
       edge left out just past the bound reads 1.01 and never 1.00, and a
       misses figure must be finite and above 1. ``guts delay`` and ``guts
       check kit-disable`` name a left-out edge by the same figure. The
       run's figure is shown as the line gives it.
     - * ``src/check/pending.rs::tests::a_miss_must_be_past_the_bound``
       * ``tests/delay.rs::a_served_edge_left_out_shows_the_figure_of_the_open_list``
       * ``src/check/pending.rs::tests::the_runs_figure_is_shown_as_written``
       * ``src/liberty/build.rs::tests::a_miss_figure_is_rounded_up``
   * - 67
     - No test ran the write stage of ``guts run`` through the staging, so
       ``models::store_all(build, …)`` in place of the staging folder passed
       every test.
     - major
     - Built. ``run::run`` hands the fitted arcs and the staging to
       ``run::write``. A test runs it on ebufn_1's data arc, fitted on a
       small sample. A Liberty write that fails after the fit leaves the
       build unchanged, and a whole write replaces the data arc's models, the
       Liberty, fit.md and misses.txt together while it keeps the other arcs
       and the checks' reports. Writing the models, the Liberty or the
       report into the build, or leaving out the replacement, fails the
       test.
     - * ``tests/run.rs::a_whole_run_replaces_models_library_and_report_together``
       * ``src/report.rs::tests::a_generation_that_misses_a_part_is_not_placed``
   * - 68
     - ``Staging::replace`` renamed folder by folder and ``Drop`` removed
       ``staging/retired``, so a rename that failed part way lost the old
       models.
     - serious
     - Built. A run writes into a new ``build/generations/N``. The build's
       models, liberty, report/fit.md and report/misses.txt are links
       through the link ``build/current``, which one rename turns to the new
       generation, and the old generation is removed only after it. A build
       written before the generations is moved into one at the start. The
       paths that the readers use are unchanged. A copy of the build whose
       links name the same places by absolute paths, as ``signoff run``
       makes for its faults, is taken, and its links are written again
       through ``build/current`` before the turn (the first CI run of this
       change failed every fault's build on such a copy). Readers take no
       lock, so a reader part way through when a run removes the old
       generation can find a file missing.
     - * ``src/report.rs::tests::a_failed_rename_of_the_replacement_leaves_the_old_build_whole``
       * ``src/report.rs::tests::a_failed_rename_of_the_start_leaves_the_old_build_whole``
       * ``src/report.rs::tests::a_run_replaces_the_build_through_one_link``
       * ``src/report.rs::tests::a_real_folder_made_after_the_start_is_not_replaced_around``
       * ``src/report.rs::tests::a_removed_link_is_made_again``
       * ``src/report.rs::tests::a_copy_with_absolute_links_into_itself_is_replaced``
   * - 69
     - The finite-range test in config.rs passed with the finite check
       removed, because the span message names the same key.
     - minor
     - Built. The infinite and NaN range cases assert the finite message
       itself.
     - ``src/config.rs::tests::faulty_configurations_fail``
   * - 70
     - ``guts check disable-criterion`` had no test that it refuses before
       any run, and no NaN case sat on the configured candidate itself.
     - minor
     - Built. A test holds the build folder's lock, so a command that
       reaches the simulator fails at once, and asserts each refusal (one
       candidate, a study driver without models, a driver without a sweep)
       and an untouched folder. Two NaN medians sit on the configured
       candidate where it would otherwise be chosen.
     - * ``tests/checks.rs::disable_criterion_refuses_before_any_run``
       * ``tests/checks.rs::disable_criterion_fails_for_a_configured_driver_without_a_sweep``
       * ``src/check/disable_criterion.rs::tests::a_study_that_cannot_choose_is_refused``
   * - 71
     - ``guts check unseen`` stopped with an error that named no value when
       the one-span rule refused a prediction. With the normalisation fault
       written as (value - min) / (min - max) it stopped at a slew without
       the miss text that the fault's entry looks for.
     - major
     - Built. A prediction that the model refuses as more than one span
       beyond its values is a value over the bound, with the refused value,
       the model's value range and the usual miss text. Any other refusal
       still stops the check. Both forms of the swap fail on arc values
       (2995 and 2997 of 3072 values over the bound, 708 of them refused
       predictions in the second, ``guts check unseen --jobs 2`` at commit
       308565c on the committed models).
     - * ``src/check/unseen.rs::tests::a_refused_prediction_is_a_value_over_the_bound``
       * ``src/check/unseen.rs::tests::any_other_refusal_stops_the_check``
   * - 72
     - The refusal of ``guts delay`` named 5 % or 2 ps whatever use bound
       the fit had.
     - minor
     - Built. Each target report in ``cell.json`` records the use bound of
       its fit, and the refusal names that bound. A recorded bound that is
       not finite, negative, or zero in both parts is refused when the
       summary is read.
     - * ``tests/delay.rs::a_refused_edge_names_the_use_bound_of_its_fit``
       * ``src/bound.rs::tests::a_bound_is_named_in_percent_and_ps``
   * - 73
     - Pin and Z capacitances were read from two ramps 1 ns apart in one
       run, so the second ramp started before the first had settled, and
       every written Z capacitance was 3.2 % to 3.3 % below its settled
       value (ebufn_1 1.5499 fF against 1.6006 fF).
     - major
     - Built. Each ramp is its own run from the operating point of its
       start level, with backward Euler steps to 100 ms. The charge, less
       the current of an ``op`` analysis of the final state, is read at
       window lengths of 1 ns to 100 ms, and a ramp settles at the first
       length from which the length before and every longer one lie
       within 0.1 %. The lengths reach 100 ms rather than the 10 ms that
       the repair asked for, because six ramps that end with a driver off
       still moved by more than 0.1 % between 1 ms and 10 ms (einvn_4's A
       with TE_B at 1 from 5.7709 fF to 5.9275 fF); and a single pair of
       lengths within 0.1 % is not taken as settled, because mux2_4's A0
       with A1 at 0 and S at 1 read 1.38106 fF at 1 us and 1.38060 fF at
       10 us, then 1.38661 fF from 1 ms on. A ramp that never settles fails
       with its figures, and a state whose ramps differ by more than 1 % is
       refused. In the run of commit cc27816 all 136 ramps settled, the
       ramps of a state agreed within 0.195 %, and ``guts check
       z-capacitance`` passed at 0.45 of its bound at most.
     - * ``src/measure.rs::tests::charge_of_a_ramp_into_a_capacitor_with_leakage``
       * ``src/measure.rs::tests::charge_settles_within_a_tenth_of_a_percent``
       * ``src/measure.rs::tests::charge_refuses_a_missing_or_garbled_input``
       * ``src/measure.rs::tests::step_integral_takes_each_sample_for_the_step_that_ends_at_it``
       * ``src/measure.rs::tests::ramps_that_differ_by_more_than_one_percent_are_refused``
       * ``src/measure.rs::tests::capacitance_keeps_the_largest_state_in_either_order``
       * ``src/simulate/deck.rs::tests::each_charge_ramp_starts_from_its_own_level``
       * ``tests/ngspice.rs::charge_of_a_capacitor_with_a_leaking_resistor_matches_the_hand_value``
   * - 74
     - With the settled charge of finding 73, the fault that takes the Z
       capacitance with the driver on no longer reaches ``guts check
       z-capacitance``: in ``guts run --cells sky130_fd_sc_hd__ebufn_1
       --jobs 2`` on a copy of commit ea8e5ba with
       ``tests/faults/z_capacitance_driver_on.patch`` applied, the rising
       ramp of Z with A at 0 and TE_B at 0 read -3.244547 fF at every
       length from 1 ns to 100 us, and the run failed. The fault's entry ran
       the check after that run in its build, so a catch would have rested
       on a failed build.
     - minor
     - Built. A ramp whose charge runs against it is refused with its
       figures at every length, and the fault's entry builds guts only and
       runs ``guts run`` and then ``guts check z-capacitance`` as its
       command, looking for that refusal. A test holds every fault entry
       with a command to a value's miss line of an own check, or, where the
       command runs ``guts run``, to this refusal of the measurement.
     - * ``tests/checks.rs::every_fault_of_an_own_check_must_fail_on_a_value``
       * ``signoff run`` (faults)
   * - 75
     - ``ArcSummary::edge_written`` took an edge as written unless its
       ratio was above 1, and the edge ratio was a maximum that drops a
       NaN, so a target whose fit gave a NaN ratio would have been written.
     - minor
     - Built. The edge ratio keeps a NaN, an edge is written only at a
       ratio of 1 or less, and a summary whose target holds a ratio that is
       not finite or is negative is refused.
     - ``src/models.rs::tests::an_edge_is_written_up_to_the_write_bound``

A bus of four drivers
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 76
     - An off driver's full-swing Z capacitance far exceeds its charge to a
       rising bus edge's 50 % point, so OpenSTA is late on the rising paths
       of a four-driver bus.
     - major
     - Not built; the README's Limits state it.
     - ``part:sdf-bus``
