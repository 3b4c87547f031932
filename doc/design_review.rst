Design review
=============

The plan was reviewed twice by working concrete cases through it, and the landed IP and the power-down
plan a third time (R27 to R35, P1 to P6). The table keeps each failing case, its
severity, the fix and the test or run that covers it. A case whose cover is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_1v62_m40 a PMOS cascode at L 0.5 needs its gate near 0.1 V, below the P booster's output
       floor, so the booster rails and the gain falls to about 45 dB.
     - serious
     - PMOS cascodes at L 0.15 and 2 uA/um in source-tied wells, P booster with an NMOS mirror output
       that reaches 0.25 V, cascode levels from replica-cascode diodes on res_high_po carrying the
       constant-gm current.
     - Row gain_swing (bench swing at 1.62 V, -40 C and 125 C), least 84.6 dB extracted, 84.2 dB schematic. Project deck
       bench/margins.sp (``make margins``); its misses at -40 C are in the design notes.
   * - R2
     - Transmission gates barely conduct from 0.6 V to 1.1 V at ss_1v62_m40.
     - serious
     - CMFB gates conduct only at their own levels (vcm, vbn and the reset outputs, 0.7 V to 0.8 V),
       where the RC share is under 0.011 of the phase. The dead band near 0.9 V stays.
     - Project deck bench/switches.sp at ss_1v62_m40 (``make switches``). The testbench stage's own
       switches miss the goal near 0.9 V; recorded in the design notes.
   * - R3
     - At gm/Id of 6 the pair leaves its tail 0.02 V to 0.13 V at ss_1v62_m40.
     - serious
     - Pair W 150, L 1 at gm/Id near 18, input common mode 1.2 V.
     - bench/margins.sp prints the tail's margin at the six 1.62 V cases.
   * - R4
     - A large step steers more than the PMOS source current into one side, collapsing a folding node.
     - serious
     - PMOS sources at 1.3 times the tail.
     - Bench settle prints fold_min_v, the lowest folding node during the steps; rows settling and
       model_agreement at ss_1v62_m40 and ss_1v62_125 (the model's slew current is fitted from a 1.4 V step).
   * - R5
     - Clocked benches start with the CMFB charge undefined.
     - serious
     - rst_n low through the operating point, and the cmfb node preset through the operating point to
       the refreshed charge by the servo (a 1e12 H inductor that holds no charge afterwards), in place of
       a .ic. A transient operating point fails the run (tools/check_log.py).
     - Benches stage and settle; tests/test_check_log.py.
   * - R6
     - A dead or stuck bias passes the start-up row.
     - serious
     - t_start_us is the run length when the core never reaches half its design current; i_start_pct is
       the start-up leg against the core current at the end of each ramp.
     - Rows startup and startup_release at five corners; the planted fault bias_startup_kick_to_vss (start-up
       legs held off) fails row startup.
   * - R7
     - CI time does not close.
     - serious
     - CMFB preset through the operating point, short transient decks, mismatch only where a row asks, a
       model bench of four short decks, circuit faults aimed at the start-up bench and the model bench.
     - CI time measured and written in the README (23 min 46 s wall, 136.0 min CPU on 8 cores).
   * - R8
     - Noise at 1 MHz exceeds 20 nV/rtHz with a 40 um2 pair.
     - serious
     - Pair at 150 um2, PMOS sources at 430 um2.
     - Row noise at five corners.
   * - R9
     - The folding node lies inside every P booster loop, costing 27 deg.
     - serious
     - Booster unity-gain frequency set by its MIM load below the folding-node pole.
     - Row booster_phase_margin at five corners, loops broken at the split booster ports of boota_core.
   * - R10
     - No configuration can check DRC, LVS or extraction.
     - serious
     - signoff/boota_core.toml of kind analog once the core is drawn.
     - signoff/boota_core.toml: DRC (zero errors), LVS (85 devices and 27 ports match) and its planted layout
       fault amp_cascode_gate_via, caught by LVS.
   * - R11
     - One 2 pF device against one 1 pF device follows the MIM corner, a 0.25% gain error.
     - moderate
     - Cs is two unit cells of Cf's size in every stage deck.
     - Row function at five corners.
   * - R12
     - The servo hid the CMFB's static common-mode error.
     - moderate
     - The servo holds output CM minus cmfb at vcm minus vbn, and each deck prints vocm_v.
     - vocm_v in ac, swing, noise, offset, cmloop, booster, stage and settle. Reset-held and clocked
       vocm_v agree within 5 mV at four of the six 1.62 V cases and within 6 mV at all (case C2).
   * - R13
     - The settling measure was ill-defined and below ngspice's default accuracy.
     - moderate
     - Each step referenced to the value just before the next edge, worse step reported, reltol 1e-5 with
       gear.
     - tests/test_settle.py (known exponential, both orders, garbled input). One run at ss_1v62_m40 with
       the largest step halved to 0.25 ns gave 91.364 ns against 91.318 ns (design notes).
   * - R14
     - The offset budget was half the real figure.
     - moderate
     - Pair gm/Id near 18 and PMOS sources of 430 um2.
     - Stretch row offset_sigma, 30 samples.
   * - R15
     - Budget arithmetic.
     - minor
     - Budgets redone after R3, R4 and R8.
     - Row supply_current.
   * - C1
     - The booster bench wired leaf cells itself, so it would not see the drawn core's wiring.
     - serious
     - One booster output and cascode gate per booster brought out as split boota_core ports (bn_outp,
       bn_gatep and the like), joined in boota like cmfb_out and cmfb_in.
     - Bench booster breaks all four loops at those ports of boota_core.
   * - C2
     - Gain over swing is measured at an ideal common mode, while the clocked CMFB leaves switch charge
       on Cs every period.
     - moderate
     - Measured: the clocked common mode settles 1.8 mV to 6.0 mV above the servo's in the first cut and
       6.4 mV at ff_1v62_m40 after the headroom revision (6.8 mV with the final P replica), not below it. Replacing one gate group at a time
       by an ideal switch showed that the two gates on each Cr top plate move it about 50 mV each in
       opposite directions, so the residue is their imbalance. Balancing them is open and listed in
       signoff/pending. The swing deck's cm_shift raises the held level; at 6 mV and 10 mV the first cut's
       least gain over swing stayed at 81.3 dB or more.
     - Row cm_clocked_agreement of bench/project.toml (bench cm_clocked, ``make cmcheck``) at the six
       1.62 V cases, outside CI; results in the design notes.
   * - C3
     - Reset stops the CMFB refresh, so a user who waits after power-up with rst_n low converts before
       the common mode has settled.
     - moderate
     - The port table states that the outputs are valid 32 periods after every reset release or clock
       restart, not after power-up.
     - Row reset_release_periods of bench/project.toml (bench reset_release), one run at tt_1v62_m40
       outside CI: 28 periods from a 0.45 V error (design notes).
   * - R16
     - DC gain 82.4 dB at ff, 1.62 V, -40 C (84.8 dB with res and cap high), 79.1 dB under mismatch there;
       the PMOS sources sit 52 mV above saturation at 1.62 V against 124 mV at 1.98 V, since the P replica
       does not follow the supply.
     - serious
     - P replica level from a generator of its own whose diode and cascode are L 0.5, so their Vsg does not
       follow their Vsd; every PMOS on vbp at half density; wider PMOS and NMOS cascodes. Sources now 131 mV
       to 135 mV above saturation at 1.62 V and 168 mV to 174 mV at 1.98 V, cold.
     - Rows dc_gain (twelve supply and temperature ends, least 91.4 dB on the extracted core in CI and on
       the schematic), dc_gain_mismatch (least 87.3 dB extracted, 89.2 dB schematic) and gain_swing_mismatch;
       bench/margins.sp at 1.62 V and 1.98 V (design notes).
   * - R17
     - Gain over swing under mismatch at ff, 1.62 V, -40 C: two of ten samples under 80 dB.
     - serious
     - As R16.
     - Row gain_swing_mismatch at every process, 1.62 V, both temperatures: least of 60 samples 82.3 dB on
       the extracted core in CI, 81.0 dB on the schematic.
   * - R18
     - Start-up takes 11.7 us with the 5 us ramp at ff, res and cap high, 1.62 V, 125 C.
     - serious
     - As R24.
     - Row startup_crossing of bench/project.toml (``make placement``), 4.65 us on the schematic.
   * - R19
     - The stage bench swings 1 Vpp; at 1.4 Vpp its 10/20 sampling gates do not settle at 1.025 V at
       ss, 1.62 V, -40 C.
     - serious
     - Stage inputs of plus and minus 0.35 V differential, sampling gates 40/80 in the testbench stage, RC
       under 0.033 of the sampling phase at every input level.
     - Rows function_typical and function (bench stage); ``make switches``.
   * - R20
     - The leaf schematics are a grid of symbols with no wire.
     - serious
     - Leaf cells drawn by hand in xschem with wires, sizes' reasons and operating points; the generator
       removed; each drawing compared with the first cut's netlist once in Netgen.
     - That comparison (design notes), then LVS of the drawn core against the leaves' netlists
       (signoff/boota_core.toml).
   * - R21
     - The booster placement between the closed-loop bandwidth and the folding-node pole is never shown.
     - moderate
     - The booster deck prints the least booster unity-gain frequency over the main loop's closed-loop
       bandwidth; N booster load 0.2 pF.
     - Row booster_placement of bench/project.toml, minimum 1.2 (``make placement``), 1.30 to 1.49 on the schematic.
   * - R22
     - A fixed 100 mV margin cold becomes about 164 mV hot and leaves the cascodes no room at the swing
       ends.
     - serious
     - Goals cold (100 mV sources and mirrors, 60 mV sinks), the stacks widened for the hot swing ends.
       The hot cascodes at 1.20 V and 0.41 V out still miss 50 mV (PMOS -100 mV to -40 mV, NMOS 19 mV
       to 35 mV), a conflict recorded in the design notes and listed in signoff/pending; the gain rows hold
       at the specification's 1.4 Vpp.
     - bench/margins.sp at the six 1.62 V cases; rows gain_swing and gain_swing_mismatch.
   * - R23
     - The swing ends move with the output common mode's error and spread.
     - serious
     - Stacks budgeted for 0.41 V to 1.20 V; the swing deck prints vocm_v in every sample.
     - Row gain_swing_mismatch (least 82.3 dB extracted, 81.0 dB schematic, its sample's vocm_v in the
       run's values).
   * - R24
     - Start-up slows as the sources grow, since vbp carries most of the gate capacitance.
     - serious
     - The kick now pulls vbp down and vbn up, and is released when a copy of the core sink current
       exceeds a weak pull-up.
     - Rows startup (4.78 us extracted, 4.85 us schematic, at worst) and startup_release at every corner;
       startup_crossing.
   * - R25
     - The N booster's PMOS mirror cannot reach its margin by its own width.
     - moderate
     - Its cascodes six times wider (W 30), so their lower Vsg leaves the mirror 105 mV at ff, 1.62 V,
       -40 C.
     - bench/margins.sp.
   * - R26
     - The CI estimate left out the model bench and the fault reruns.
     - minor
     - The README gives the measured CI time of the run whose figures it shows, with the model bench at five
       corners and the three circuit and logic faults' reruns in it (23 min 46 s wall, 136.0 min CPU on 8
       cores), the model bench's cost alone (111 s to 187 s of CPU a corner), and
       one extracted ac run (11.7 s CPU) and one extracted settle run (134 s CPU) timed alone.
     - README; the CI run of the drawn core.
   * - R27
     - The drawn core leaves each booster output and its cascode gate, and cmfb_out and cmfb_in, as separate
       pins that only spice/boota.spice joins, so a placed GDS has floating cascode and steered-sink gates.
     - serious
     - The datasheet's port table of boota_core lists every pin with its layer and place, and the five joins
       that boota makes, and says that an integrator must make them. Joining them in metal waits for boota
       to be drawn as a whole.
     - The datasheet (Ports of boota_core). The drawn boota and its LVS against spice/boota.spice are not
       built yet.
   * - R28
     - The least gain over swing at ff, 1.62 V, 125 C falls to 79.8 dB at mean minus three sigma on the
       extracted core, since every replica margin grows 1.6 times from cold to hot and leaves the hot PMOS
       cascodes out of saturation at 1.20 V out.
     - serious
     - The replica levels take their current from a margin core on a p-diffusion resistor, whose current
       rises 1.21 times from -40 C to 125 C against the constant-gm core's 1.44 times. Mean minus three sigma is now 85.5 dB
       (swing) and 88.9 dB (DC gain) at the least of the six 1.62 V cases, against 79.6 dB and 87.6 dB before.
     - ``make mc-gain`` (100 samples at each worst case, 30 at the other five, on the extracted core), before
       and after in the design notes; ``make margins``. The hot cascodes' 50 mV goal stays in
       signoff/pending (headroom_goals) with its best figures and the attempts recorded.
   * - R29
     - .ci/run installs pytest and numpy only, so the plot tests fail on a machine without matplotlib.
     - serious
     - .ci/run makes a venv of its own in build/venv and installs pytest, NumPy and Matplotlib there at
       fixed versions, and checks KLayout's module in $PYTHON_EXE.
     - The unit tests in a fresh venv after only .ci/run's install lines, and the whole .ci/run in a fresh
       clone with a fresh venv and an empty HOME (README, CI time).
   * - R30
     - The model's offset comes from a deck without mismatch, so every parameter file holds zero.
     - serious
     - The offset is set by the user (module parameter OFFSET_MV or plusarg +boota_model_offset_mv); each
       parameter file carries the offset bench's sigma from make mc, and make records runs at zero and at
       plus and minus three sigma.
     - An Icarus case in which plus and minus 1 mV move the settled output by plus and minus 3 mV
       (tests/test_model_icarus.py); doc/records_offset.csv.
   * - R31
     - A decimal comma in a parameter file is read as a smaller number and make records exits 0.
     - serious
     - The SystemVerilog and Python readers refuse any text after the number, unknown names and repeated
       names.
     - tests/cases/model_decimal_comma.txt, which must fail with "unreadable line" naming the file and line,
       in both readers.
   * - R32
     - The locked 15% agreement row passes a model without its doublet, second pole or slew.
     - moderate
     - A row of the project's own, model_step_agreement, holds every step of the settle stage to 2%; the
       comparison is a tested function; the doublet, the second pole, the input capacitance and the source
       resistance have known-answer Icarus cases.
     - Row model_step_agreement in signoff/boota.toml (0.56% to 1.64% over the five corners in CI); tests/test_model_bench.py and
       tests/test_model_icarus.py.
   * - R33
     - make records and the sequencer testbench can read parameters of an older circuit.
     - moderate
     - The model bench prints the largest relative difference between its fit and model/params/CORNER.txt.
     - Row model_params_current in signoff/boota.toml, at most 0.1% (0% at every corner in CI; 0.96% to 21% against the files of the circuit before the margin core).
   * - R34
     - The README has no installation steps or CPU times, make sim keeps one corner's results, make extract
       prints no LVS verdict, and a wrong corner is found only after the build.
     - moderate
     - README sections Installation and Use with the tools' versions and each target's CPU time; make sim
       keeps build/signoff/sim_CORNER with summary.txt; make extract prints netgen's verdict; CORNER and VIEW
       are checked when the Makefile is read.
     - ``make sim CORNER=ss_1v62_m4``, ``make extract VIEW=schematic`` and ``make model-check CORNER=ff`` stop
       with exit 2 before building; the README was not followed step by step on a fresh machine.
   * - R35
     - The bias_resistor_narrow fault's comment says the currents fall to a quarter; its run shows about 40%.
     - minor
     - The comment quotes the run's fitted slew (26.7 V/us against 66.3 V/us).
     - tests/faults/bias_resistor_narrow.patch, read against the run in the design notes (Planted faults).
   * - P1
     - Hold applied in reset would clamp the outputs in every open-loop testbench and in the settle run.
     - serious
     - hold follows pd and a low bias_ok only, and rst_n keeps its meaning.
     - Not built yet: the power-down stands in signoff/pending (pd_current, pd_current_typical, wakeup).
       Every locked row is to be rerun unchanged once it is added.
   * - P2
     - A preset with the CMFB node at vbn leaves the source imbalance in the output hold switches, so the
       outputs sit off vcm and the common-mode tail outlasts the 5 us wake-up.
     - serious
     - The cascode gates are pulled off while hold is high, and the phase counter is held in the sampling
       slot until hold falls.
     - Not built yet. The stage bench is to print the first period's output common mode after ready against
       its settled value, and one run at ss_1v62_m40 with a 3 sigma common-mode offset is to be recorded.
   * - P3
     - bias_ok rises at 4% to 10% of the design current, and pulling the sense node low in power-down would
       draw five times the typical budget through its pull-up, whose ss model fails ngspice's model check.
     - moderate
     - bias_ok is the start-up's release, the hold count covers the bias settling to 1%, series switches
       open the start-up transistors, and the pull-up takes a geometry whose model passes.
     - Not built yet. The stage bench is to print the core current at the release of hold against its final
       value.
   * - P4
     - A separate wake bench and a fitted wake time would add 64 to 102 CPU minutes to CI.
     - moderate
     - The stage bench starts in power-down and carries the wake-up; the model takes its wake time from a
       short bias restart without a clock.
     - Not built yet. The CI time in the README is to stay under 150 CPU minutes.
   * - P5
     - A thick-oxide tail cascode protects nothing, and an isolating pass device would need a gate above vdd.
     - moderate
     - Only the pair is thick oxide. The candidates, a native nfet_05v0_nvt pair and a nfet_g5v0d10v5 pair,
       were characterised (``make pairs``); the native pair is recommended.
     - The candidates' table in the design notes. The stress bench waits for the 3.3 V input stage.
   * - P6
     - Power-up without rst_n could start with ready high, since a synchronised bias_ok clears nothing for
       two clocks.
     - minor
     - A low bias_ok clears the sequencer asynchronously, like pd.
     - Not built yet. A power-up case without rst_n is to be added to the Icarus testbench.
