Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the requirements and working concrete
cases through it. Each finding below keeps its failing case, the fix taken into the design, and the test or run that
covers it. Rows whose cover is a part not built yet name that part, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 22 30 8 20 15

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - First-OTA offset is gained up by three
     - R_dac1 = Rin/2 stays on the summing node, so the input sees (1 + Rin/R_dac1) times the OTA offset. At the
       first plan's 2.5 mV sigma a 1-sigma part moves the density by 0.0094.
     - serious
     - OTA1 designed for sigma(Vos) of 1.3 mV at most, with matched devices as separate instances. The
       input-referred offset over mismatch goes in the datasheet.
     - ``offset_ota1`` (50 samples); mismatch runs of ``make corners``
   * - R2
     - The common-mode loop could not be opened
     - The CMFB loop closed inside the OTA cell, so no bench could break it.
     - serious
     - Each OTA brings out ``cms`` and ``cmi``, joined in ``integ1`` and ``integ2``. The stability benches build
       the integrator themselves and break there.
     - ``pm_ota1_cm``, ``pm_ota2_cm``
   * - R3
     - Loop polarities were not stated
     - With both networks on the same DAC phases and x1 wired straight, one feedback path is positive and the loop
       sticks at a rail (density 0.36 for an input of 0.5).
     - fatal as drawn
     - Non-inverting integrators, q = 1 when x2p > x2n, and both DACs subtract. The nets follow this in ``mod2``.
     - ``density_typ``, ``density`` at both signs of input
   * - R4
     - q changes at the decimator's clock edge
     - A decimator flop on the rising edge takes the new bit after fast decisions and the old one after slow ones.
     - serious
     - The decimator samples q on the falling edge. The density measurement samples q there too.
     - ``decim_bench``, ``decim_setup_slack`` and ``decim_hold_slack``; ``tests/test_mod_figures.py`` for the
       measurement
   * - R5
     - x2 over-swings at the fast RC corner
     - At RC 0.78 of nominal and -6 dBFS, x2 would reach 0.65 V a side with the first C2.
     - minor
     - C2 = 7.3 pF (k2 = 1/3).
     - ``density`` at ff; swing figures in the datasheet (not measured yet)
   * - R6
     - Power-down left latches and wake logic undefined
     - At ff, 1.9 V, 85 C a latch at its symmetric point draws tens of uA, and a synchroniser on a gated clock
       never sees en fall, so the next wake has no reset.
     - serious
     - en low clears the wake logic and the SR latch and parks the DACs, asynchronously. ``mod`` wakes from a
       power-down entered while running, and ``pd`` prints no current while a latch node is mid-rail.
     - ``pd_current``, ``wake``, ``density``
   * - R7
     - 22-bit output wraps at positive full scale
     - The sinc3 gain is 2^21, one code past 22 bits.
     - serious
     - 23-bit output words.
     - ``decim_bench``, whose full-scale cases must read exactly +-2^21
   * - R8
     - The wake figure passed a dead bias
     - With no bias current the outputs already sit at vcm through the reset switches, so the wake read 0.
     - minor
     - ``wake_us`` is printed only when the final bias current is at least half its design value, and
       ``bias_start`` counts the start-up branch's settled current.
     - ``wake``, ``bias_startup``, the planted start-up fault
   * - R9
     - The agreement bench named one input
     - ``model_agreement`` is locked at three inputs.
     - minor
     - One input a run, at each of the three.
     - ``model_agreement`` at each input and corner
   * - R10
     - The DAC pulse-width budget did not close
     - Break-before-make cut each pulse by the whole non-overlap time, 0.5 % of gain, for 0.0207 of density error
       at ss.
     - serious
     - Both edges of the reference connection pass through the same delay, and the edges match within 0.1 ns.
     - ``density`` at every corner; the ``dacdrv`` bench and its project rows
   * - R11
     - The CI time budget did not close
     - A fault aimed at density reruns nine long transients at the end of CI.
     - serious
     - Circuit faults aim at short rows (``bias_startup``, a phase margin). CI time is recorded with each run.
     - README, CI timing
   * - R12
     - Input-pair headroom at ss, 1.7 V, -40 C
     - With vcm at 0.8 V the pfet_01v8_lvt pair left the tail about 0.1 V.
     - watch
     - vcm = 0.7 V, input pair in its own n-well.
     - ``density`` at ss; the slow, cold corner with fast passives in ``signoff/crossing.toml``

Second review
-------------

A second reading of the plan and the specification gave two more cases. Neither was simulated at the time. S1 is
covered by the model's block simulations and ``make sine``. For S2 the circuit's own share is simulated in the
``dacdrv`` testbench at every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 22 30 8 20 15

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The SNDR row comes from a linear model and cannot see distortion
     - If OTA1 compresses by 0.2 % at -6 dBFS, HD3 is near -66 dBc and the true SNDR is under 66 dB, while the
       density moves by only 0.001 and a linear model still prints about 76 dB.
     - serious
     - The model's integrators take each OTA's input error against output voltage and output current, limits
       included, from block simulations at the run's corner, and the SNDR run uses them.
     - ``sndr`` at every corner in CI, with the error tables of ``model/blocks_ota1.sp`` and
       ``model/blocks_ota2.sp``; ``make sine`` sets the transistor modulator's harmonics beside the model's
   * - S2
     - Clock duty cycle sets the ADC gain
     - The DAC pulse lasts for the clk low time. A 55 % high clock gives a pulse of 0.45 T and a density of 0.556
       for an input of 0.5.
     - serious
     - The clk port requires its low time to be T/2 within 0.15 ns, which is what the DAC gain budget leaves,
       and the clock buffer passes the duty cycle on within 0.05 ns.
     - Operating conditions and ports of the datasheet; ``dac_edges`` and ``clk_duty`` rows of the ``dacdrv``
       testbench on the circuit's own share

Review of the plans for the core and the model
----------------------------------------------

After the first circuit, the plans for the drawn core and for the model, decimator and datasheet were read against
the specification, the plan and the sign-off command's documentation. T2 to T4 bear on the corners and the drawn
core. T1, T5 and T6 were closed with the model and the decimator.

.. list-table::
   :header-rows: 1
   :widths: 5 22 30 8 20 15

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A circuit fault in a drawn block reaches nothing
     - Once ota1 and rnet1 have layout keys, every bench simulates the netlist extracted from their GDS, so a
       patch to ``ota1.spice`` leaves the model's figures alone.
     - serious
     - The model-moving fault goes into a block that stays schematic, and is shown to fail ``sndr`` first.
       ``ota1_bias_tenth`` draws the bias mirror that feeds OTA1 ten times too long. Before it was committed,
       ``signoff sim`` of ``model`` on a patched copy read 38.1, 52.2 and 43.1 dB at tt, ss and ff.
     - the ``ota1_bias_tenth`` fault entry, run in CI
   * - T2
     - The CI budget did not fit a 2-core machine
     - A tt ``mod`` run cost 13 CPU-minutes on one machine. Twelve of them plus nine agreement runs come to
       107 minutes on 2 cores before the model, the flow and the extraction.
     - serious
     - CI is counted in mod-units (one tt ``mod`` run of a180eb7 on the machine at hand, run beside the CI).
       The run length, step limit and tolerance of ``mod`` were cut and its rig moved to the KLU solver,
       without touching the circuit, and each change is judged on the corrected input estimate. CI is timed once pinned to two CPUs. The agreement runs start at their one
       wake, the dynamic-range sweep uses 16,384-clock records, and the model's block simulations are short
       decks of about 20 s a corner.
     - CPU seconds per bench and the pinned wall time in the README
   * - T3
     - Two crossings can't be kept as an ``at`` row
     - ``at`` moves supply, temperature and parameters only. A new corner in ``hursd2.toml`` would rerun every
       row without its own corners there, six modulator-length runs a corner.
     - serious
     - The hot crossings at 1.7 V are ``at`` rows on ss and ff (the ``hot_*`` rows). The cold crossings of
       transistors against passives are the two corners of ``signoff/crossing.toml``, with the short benches'
       rows only. ``make crossings`` runs every short bench and ``mod`` at all four, outside CI.
     - ``hot_*`` rows, ``signoff/crossing.toml``, the record in ``doc/crossings.md``
   * - T4
     - A 256-clock count can't resolve offset or small gain errors
     - One count is 0.0078 of full scale, 6.25 mV at the input, against about 2.6 mV of OTA1 sigma there. Eight
       mismatch samples would read 0 or one count, and a speed-up judged on the count would pass a 1.5 % DAC
       charge error.
     - serious
     - ``mod`` also prints ``input_estimate``, the count corrected by the first integrator's change across the
       window with k1 fitted from the same record. The offset spread and every speed-up are judged on it. The
       locked rows stay on the count.
     - ``tests/test_mod_figures.py``; the mismatch record of ``make corners``
   * - T5
     - The model's technique check lands on exact comparator ties
     - From reset at an input of 0 the discrete-time comparator input reaches exactly 0, so rounding flips a bit.
     - serious
     - Inputs off the quarter-step lattice (0.0137, 0.4321 and -0.618) from the state the model reaches 100
       clocks after a wake. The reference loop runs in exact integers, where a tie is an exact zero that both
       loops resolve as the model does, and the check counts the ties. The state error is counted from the
       start of each 1,000-clock segment, because two correct loops in double precision drift apart by about
       1e-8 of full scale over 10,000 clocks.
     - ``make technique``, run by ``make test`` in CI and first in ``make model``
   * - T6
     - A short CIC stage may never be caught
     - A stage one bit short differs only near full scale after millions of clocks.
     - minor
     - The logic fault is one the record reaches, and the bench runs 3,000 clocks at \|u\| of 0.5 or more first.
       ``decim_rising_edge`` clocks the decimator on the rising edge (case R4), and the bench read 426 failures
       with it before it was committed.
     - the ``decim_rising_edge`` fault entry, run in CI

Review of the first circuit
---------------------------

A reading of the first circuit and its benches found these cases. Each fix came with the part it guards.

.. list-table::
   :header-rows: 1
   :widths: 5 22 30 8 20 15

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The stability benches trusted the operating point
     - The OTA has a latched state with both outputs at a rail. An operating point found there gives a loop gain,
       and a margin, of a circuit that does not convert.
     - serious
     - ``pm1`` and ``pm2`` print the output common-mode error and no margin when it exceeds 50 mV.
     - ``cm_error_ota1``, ``cm_error_ota2``
   * - C2
     - The input draws current in power-down
     - With en low, Rin and the DAC1 resistors lead from the input to the DAC nodes parked at vcm. A ``pd`` run at
       ff with 0.3 of full scale drew 1.26 uA out of vinp, forty times the supply current.
     - minor
     - Stated in the datasheet as an input impedance in power-down and in operation, and held as a row.
     - ``pd_input_current``
   * - C3
     - Two datasheet figures had no committed bench
     - OTA1's input noise and the comparator's decision time came from block decks that were not kept.
     - minor
     - The ``noise1`` and ``comp`` benches, with rows at every corner.
     - ``noise_input``, ``noise_ota1``, ``comp_decision``, ``comp_resolve``, ``comp_kickback``
   * - C4
     - The DAC charge pulse had no figure
     - After a reference switch opens, the DAC node still drives the summing node until the vcm switch closes, so
       the charge can be longer than the gate pulse that ``dac_edges`` measures.
     - serious
     - ``dacdrv`` integrates the DAC1 current of each pulse and prints its width against the clock low time.
     - ``dac_charge``
   * - C5
     - The bias design values were written three times
     - A new bias resistor updated in one place would leave the wake and start-up figures judged against the old
       current.
     - minor
     - Both benches read the reference current as a device current, and the design current is in
       ``benches/bias.inc`` alone.
     - ``bias_startup``, ``wake``

Review of the plan after the specification
------------------------------------------

Once the specification stood, the plan for the work past it (every block drawn with the top level, one transistor
record for density and agreement, the model closed, the decimator's modes) was read against the circuit as
committed. U4 and U5 bear on the model and the decimator, and are taken up with those parts. U3 and the V rows
were met while drawing the second integrator and the comparator, U1, U2 and the W rows while drawing the bias, the
clock buffer, the DAC driver, the wake chain and the top level.

.. list-table::
   :header-rows: 1
   :widths: 5 22 30 8 20 15

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The bias current probes stop working once bias is drawn
     - ``mod`` read the bias current as the drain current of mn2 and ``bias_start`` probed six bias devices.
       Extraction renumbers devices, so every run of both would void on the drawn bias, and the keeper fault
       would become a crash.
     - serious
     - A copy of the reference resistor's strips at the voltage of nres carries the bias current, with its meter
       at the grounded end. The output currents pass 0 V meters in the bench, and the start-up state is read from
       arm, armb and su. On the schematic every ``mod`` figure at tt, ss and ff (input 0) printed as with the
       probes. ``bias_start`` printed the same bias current within 1e-5, while its error figure lost the start-up
       leakage term (0.4 nA, about 0.017 %), which no net shows.
     - ``bias_startup``, ``wake``, the keeper fault, and ``mod`` in top.toml, whose tap reads the flat net
       xbias_nres of mod2 extracted whole
   * - U2
     - mod2's wire estimates could not pass LVS and still be simulated
     - mod2.spice held 18 ideal capacitors as wire estimates and integ1 and integ2 one each. LVS of the drawn
       mod2 fails on them, and stripped from the simulated files they would leave the leaf-listed runs of
       hursd2.toml with no wiring between the blocks.
     - serious
     - make writes copies of the three without them into build/lvs/, which top.toml's LVS reads. The values in
       mod2.spice, integ1 and integ2 are now the extraction of the drawn mod2 less the leaf cells' own, and the
       comparator and DAC driver benches take the same. ck, q and qb came out two to five times their estimates.
     - top.toml LVS, ``comp_decision``, ``dac_charge``, ``density``, ``dc_error``, and ``top_density`` and
       ``top_dc_error`` on mod2 extracted whole, which see the wiring as drawn rather than as lumped values
   * - U3
     - The planned top-level row was tighter than the leaf rows it repeats
     - The corrected estimate carries the DAC gain error. ``dac_charge`` alone allows 1.28e-3 of full scale at
       +0.5 and ``rnet1_ratio`` another 1.0e-3, so a 1e-3 row fails a design that meets both.
     - serious
     - The estimate is held within 2.5e-3 of full scale, the DAC gain share of the density budget, as a signed
       figure at -0.5, 0 and +0.5 at every corner, and top.toml holds the same limit and the density error on
       mod2 extracted whole at +0.5 at tt, ss and ff.
     - ``dc_error``, ``top_dc_error``, ``top_density``
   * - V1
     - The agreement compared the model with a record that no density row saw
     - ``agree`` woke the transistors once from the operating point, while the density rows wake them after a
       power-down. At five of nine points the two records' densities differed by one count, so the gap was not
       the gap of the figure that the density rows judge, and CI paid for nine more modulator runs.
     - minor
     - ``mod`` runs the model after its own record, woken at the same time, over the same 256 clocks.
     - ``model_agreement``
   * - V2
     - The model bench could not be built on a fresh clone
     - Verilator's ``-Mdir build/model/bench`` needs build/model, which only the technique check's rule made, so
       ``make model-bench`` and ``make sine`` stopped with "Can't write file" when run first.
     - minor
     - Each build rule makes its folder. ``make test`` builds the model bench into an empty folder first.
     - ``make model-fresh``, in CI
   * - V3
     - The model was built with Verilator's warnings off
     - With them on, ``ready`` had two drivers (the power-down and rising-edge processes), which a later change to
       either could turn into a race that no figure shows.
     - minor
     - One process drives q and ready. The build runs with the default warnings fatal, and the ZERODLY waivers
       that stay are named beside each delay, with the reason.
     - the model build in ``make test``
   * - V4
     - OTA2's open-loop bench found the latched state
     - On the extracted OTA2 at tt, the 1 Gohm DC loop settled with both outputs at 1.8 V and a gain of -111 dB, so
       no unity-gain frequency was printed.
     - minor
     - Nodesets on OTA2's first-stage outputs and tail in its own deck.
     - ``ota2_dc_gain``, ``ota2_ugf``
   * - V5
     - The drawn comparator had millivolts of offset from its wiring
     - The tail jumps by about 1 V at each rising edge, and the first layout coupled fp, lp and their twins to it
       unequally. Extracted, the comparator read 4.4 mV of built-in offset at tt against 0.006 mV on the
       schematic, so no decision at 1 mV went its input's way and the model's staircase found no threshold.
     - serious
     - The core drawn as one half and its mirror image, each crossing on the axis balanced on met2 and met4, the
       latch and tail sized for the extracted wiring. About 7 uV remains, which misses the 10 uV resolve row at
       tt and ss (on the pending list).
     - ``comp_cell_decision``, ``comp_cell_offset``, ``comp_decision``, ``comp_resolve``
   * - V6
     - A decision stall at the falling edge cost the DC estimate a whole count
     - With OTA2 and rnet2 extracted, one decision at tt and +0.5 of full scale stalled for 98 ns under the 10 ns
       step limit and crossed the falling edge, and ``dc_error`` read 8.0e-3 against 2.5e-3.
     - serious
     - Decision breakpoints in the modulator rig, as the sine record had them. The run read -2.7e-5 at that point.
     - ``dc_error``, ``density``
   * - W1
     - A multi-finger device in the schematic does not simulate as its drawn fingers
     - The bias's output mirrors and mn2 carry nf in the schematic, and Magic extracts each finger as a device
       of its own. Extracted, the bias outputs read 3.448 uA at ss against 3.527 on the schematic (5.062 against
       5.068 at tt), and a schematic with one instance a finger gives the extracted figures exactly, so the gap is
       the model's treatment of nf, not the wiring.
     - minor
     - Every bench that holds the bias runs it extracted. The cell's own row is judged at tt, where the gap is
       0.1 %, and the blocks' rows at ss and ff run with the extracted current.
     - ``bias_cell_current``, ``bias_startup``
   * - W2
     - Long tracks in the clock buffer undid its twin
     - With every stage in one row pair, gated, buffered and drive carried 27 to 32 fF against 2 fF estimates,
       and the clock low time changed by 0.092 ns at ss against 0.05.
     - serious
     - A row pair a stage, stacked in signal order. 0.027 ns at ss.
     - ``clkbuf_duty``, ``clk_duty``
   * - W3
     - The extracted DAC driver widened the DAC pulse
     - hold and twinp carried 76 and 70 fF, and the modulator's DAC driver bench read a charge error of 0.38 ns
       at ss against 0.25.
     - serious
     - Tracks trimmed and mirrored, and the twin NOR's pull-ups from 4.8 to 6 um. 0.156 ns at ss.
     - ``dacdrv_cell_width``, ``dac_charge``, ``dac_edges``
   * - W4
     - The top-level wiring on q and qb slowed the comparator's decision past its limit
     - With the comparator above rnet2, q and qb carried 93.9 and 69.7 fF of wiring, and the decision took 10.94 ns
       at ss against 10.
     - serious
     - The comparator moved into the digital strip beside the DAC driver, q's column kept clear of its
       neighbours. 24.3 and 12.7 fF, 9.94 ns at ss.
     - ``comp_decision``
   * - W5
     - The DAC phases reached the two networks through unequal lengths
     - Rising straight from the DAC driver's pins, dp reached rnet1 through 10.8 um less wire than dn and rnet2
       through 9.2 um more (dpb and dnb 5.2 and 6.8 um), from the drawn coordinates.
     - minor
     - Each phase hops on met4 into a group of columns under the lines, placed so that dp and dn, and dpb and
       dnb, reach each network within 1.6 um. The wiring values of the phases come from the new extraction.
     - top.toml DRC and LVS, ``dac_edges``, ``dac_charge``
   * - W6
     - The decoupling was sized on a sample of ringing, at tt
     - The 5 mA peak that sized 39 pF was the integration method's ringing on the ideal supply's current, and
       at ff the charge of an edge, 2.74 pC, would droop the supply by 79 mV on the two MIMs at the kit's low MIM
       capacitance, if the pins gave none of it.
     - minor
     - The charge above the average at each rising edge is a mod figure with tests, and a third MIM brings the
       decoupling to 60.6 pF at ff, 45 mV.
     - the datasheet's whole-modulator table, from the top-level runs; top.toml LVS
   * - W7
     - The modulator rig could not run on mod2 extracted whole
     - The rig included mod2.spice, integ1 and integ2, which beside an extracted mod2 define the cell twice, and
       the bias meter's tap named the hierarchical node xbias.nres, which the flat extraction calls xbias_nres.
     - minor
     - The deck takes the levels above the leaf cells, and the tap, from benches/mod_levels.inc or from
       benches/mod_drawn.inc. The leaf-listed mod printed the same figures before and after.
     - ``top_density``, ``top_dc_error``, ``density``
   * - W8
     - A top-level wiring slip would pass every leaf cell's check
     - A bias line stopped 3 um short of OTA2's track leaves OTA2 unbiased and the bias output on vdd, and every
       leaf cell still passes DRC and LVS on its own.
     - serious
     - top.toml's LVS compares mod2 whole with its netlist. The slip is planted as a patch.
     - the ``top_ota2_bias_off`` fault of top.toml
   * - W9
     - The fully drawn modulator is noisier than the model
     - The ``make sine`` record of 9b1bf02, every leaf cell extracted, holds its in-band noise at -79.1 dBFS,
       7 dB above the quiet model and the record with only ota1 and rnet1 drawn, and its SNDR at 74.8 dB against
       the model's 80.9 dB. The SNDR row is judged on the model and does not see the gap.
     - serious
     - Not fixed: the record is in the datasheet, and the cause is traced when the model is closed against the
       transistors.
     - ``make sine`` (outside CI); pending, model-closed
   * - W10
     - Wake edges counted on the gated clock
     - en rose while clk was high; ready rose on the fourth clk edge, not the fifth or sixth stated.
     - minor
     - Ports text counts clk pin edges.
     - text only, no bench

Every check named under Covered by for U1 to U3 and W5 to W8 ran in the CI run named in the README's Results.
