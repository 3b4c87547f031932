Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix, or a run made outside
CI with its command. Figures come from the schematic with estimated wire loads, run through ``signoff sim``
unless a note says otherwise. The entries up to "Release from reset with an unrefreshed CMFB" belong to the
first cut; the later ones to the headroom revision.

Bias core stuck at the start-up current
---------------------------------------

The first netlist of boota_bias left the drain of the wide core device (xmcorek) on a net of its own, so
the PMOS mirror had no path to its diode. The operating point showed vbp at vdd and the start-up leg
supplying 5.8 uA into vbn. The drain now lands on vbp. The start-up bench catches a dead core through
t_start_us, which reads the run length when the core never reaches half its 20 uA design current.

Cascode generators off their targets
------------------------------------

The first vcn diode (W 1, L 2) put vrefn at 0.38 V and the first vcp diode (W 1, L 1) put vrefp at
1.10 V at tt, far from 50 mV to 80 mV above each source's saturation voltage. Resized lone diodes
(vcn W 2.2, L 2; vcp W 0.6, L 0.15) met the target at tt, but their margins spread with temperature: in
a bias-only ngspice deck on the kit's .lib the N replica ran from 52 mV to 94 mV and the P replica from
33 mV to 132 mV over the five corners, because a lone
diode's overdrive follows mobility at its own density and not the source's vdsat.

That spread failed the row gain_swing at ff with 1.62 V: 75.4 dB at 125 C and 77.7 dB at -40 C against
80 dB, at 1.4 Vpp. At 125 C the P replica put the folding node 117 mV above the source's vdsat, which
left the PMOS cascode (8 uA/um, vdsat near 0.23 V) in triode at the 1.15 V output. Four designs were run
with ``signoff sim signoff/boota.toml swing --corner tt_1v80_27,ss_1v62_m40,ff_1v98_125 --at vdd=1.62
--at temp=-40,125``:

.. list-table::
   :header-rows: 1

   * - Design
     - Least gain over swing
     - Where
   * - lone diodes, PMOS cascodes at 8 uA/um
     - 75.4 dB
     - ff, 125 C
   * - resistor generators (10 kOhm), PMOS cascodes at 4 uA/um
     - 75.7 dB
     - ff, -40 C
   * - resistor generators (12 kOhm on the P side), PMOS cascodes at 4 uA/um
     - 79.3 dB
     - ff, 125 C
   * - resistor generators (12 kOhm on the P side), PMOS cascodes at 2 uA/um
     - 81.9 dB
     - ff, -40 C

In the resistor generators a diode that copies the replica cascode (same length, density and well)
stands on a res_high_po resistor carrying the constant-gm current, so vrefn is the resistor's drop above
vss and vrefp the drop below vdd. The constant-gm current makes that drop follow a transistor's
overdrive over process and temperature. The PMOS cascodes are now W 80 (2 uA/um), which lowers their
vdsat at the 1.15 V output, and the replica cascode and the vcp diode follow their density.

Operating point lost in the bench servos
----------------------------------------

With the transistor bias in place, every open-loop deck fell back to a transient operating point, in which
the 1e12 H servo inductors do not move, so the printed figures belonged to a lopsided output stack. Two
causes were found by removing one element at a time from the deck at ss_1v62_m40.

* The bias has a stable zero-current state and the sequencer's flip-flops are bistable, so gmin and source
  stepping wandered. bench/nodeset_open.spice and bench/nodeset_core.spice give starting guesses for the
  bias, the core and the sequencer's reset state.
* The common-mode servo read the live vbn node, which ties the servo into the bias loop. Gmin stepping
  failed at -40 C and in 11 of 30 mismatch samples even with the guesses. The servo now reads vbnref, a
  source set to vbn from a first operating point, after which the second operating point converges at
  every corner and in every sample tried (30 offset samples at tt).

The log check (tools/check_log.py) first failed runs in which dynamic gmin stepping failed and true gmin
stepping then converged. Only a failed source stepping or a transient operating point now fails a run.

Output common mode 43 mV low
----------------------------

With the CMFB servo holding output CM minus cmfb at vcm minus vbn, the output common mode sat at 0.757 V
at every corner instead of 0.8 V (bench ac, ``signoff sim`` at the five corners). The PMOS sources run at 0.2 V of Vsd, where they deliver about 6.5% less
than the bias ratio of 13 predicts from the core diode at 1.1 V, so the steered sinks take 17 uA less and
their gate sits 43 mV below vbn. The sources are now 430 um wide instead of 400 um, which puts the output
common mode at 0.797 V at tt. The mismatch spread of the output common mode remains (sigma 20 mV over 30 samples at tt with these
sizes, 10 mV over 100 samples with the later generators and cascodes), since the steered quarter of each
sink sets the gain from current error to common mode.

Plots renamed by the extra operating point
------------------------------------------

The first operating point added for vbnref shifted ngspice's plot numbering, so the loop-gain decks read
a voltage-injection result from a plot that no longer held it, and the noise deck named a plot that did
not exist. The loop-gain decks now keep the name of each voltage-injection plot in a variable, and the
noise deck reads its spectrum from the current plot.

Transient stopped at the clock edges
------------------------------------

The 40 MHz stage deck stopped with "timestep too small" on the clock node at its first edges. Letting
source stepping bring the sequencer up in its reset state (gminsteps=0) removed the failure at t = 0.
Later failures at clock edges were met with an ideal stand-in for the bias and were not seen again once
the transistor bias and the starting guesses were in place. Their cause was not isolated.

Middlebrook current ratio of the wrong sign
-------------------------------------------

The first loop-gain decks took the current ratio as -i/(1 + i) for an injection source written from the
returning side to the driven side. With vinj written that way the ratio is +i/(1 - i), which the decks now use.

Switch on-resistance at ss_1v62_m40
-----------------------------------

``make switches`` (bench/switches.sp at ss_1v62_m40) sweeps each transmission gate from 0.3 V to 1.2 V in
50 mV steps and prints its RC against the 150 ns sampling phase, with a goal of a twentieth. Every gate
has a dead band near 0.9 V, where both devices are below threshold.

.. list-table::
   :header-rows: 1

   * - Gate (nfet/pfet W, L 0.15)
     - Load
     - Worst RC share, at 0.9 V
     - RC share at its own levels
   * - CMFB (4/4)
     - 50 fF
     - 0.122
     - 0.011 at 0.8 V (vcm and the reset outputs), 0.001 at 0.7 V (vbn, cmfb)
   * - stage sampling (10/20)
     - 2 pF
     - 1.07
     - 0.077 at 1.05 V, under 0.033 from 1.1 V up (inputs at 1.2 V plus or minus 0.125 V)
   * - stage summing-node reset (10/40)
     - 3.8 pF
     - 1.31
     - 0.032 at 1.1 V, 0.010 at 1.2 V (the input common mode)
   * - stage output reset (40/40)
     - 1.8 pF
     - 0.332
     - 0.024 at 0.8 V

The CMFB gates pass only vcm, vbn, the cmfb node and the outputs while they are reset, so they meet the
goal where they conduct. The stage gates belong to the testbench stage and meet it at the levels used in
the benches, except that the sampling gate lies between 0.033 and 0.077 at the stage bench's lowest
input of 1.075 V, so near the goal rather than under it. A stage that
samples across the 0.8 V to 1.05 V band at ss_1v62_m40 needs bootstrapped or wider switches.

Stage gain above 2 at ff_1v98_125
---------------------------------

The stage bench first gave a gain of 2.0016 at ff_1v98_125, a 0.079% error against the 0.05% limit of the
function row, while the other corners lay between 0.004% and 0.039%. The error was above 2, so it was not
finite gain. The testbench stage opened its sampling gates and its summing-node reset on the same ph1
edge, so part of the sampling gates' channel charge, which follows the input, stayed on Cs. Kit delay
cells (dlygate4sd3_1 and buf_2) now open the sampling gates after the reset, as bottom-plate sampling
needs, and the error is 0.013% at ff_1v98_125 and 0.012% at tt_1v80_27.

Headroom at 1.62 V
------------------

``make margins`` (bench/margins.sp) prints Vds minus Vdsat of every MOSFET of boota_amp, the four boosters
and boota_bias at the open-loop operating point, at tt, ss and ff with 1.62 V and -40 C or 125 C. The goal
is 50 mV. The CMFB gates and the bias start-up inverter and leg are switches and are left out. With the
resistor generators and the 2 uA/um PMOS cascodes these devices miss the goal (margins in mV, from
``signoff sim bench/project.toml margins`` at the six cases):

.. list-table::
   :header-rows: 1

   * - Case
     - N booster mirror output (xbnp.xmir1)
     - N booster sinks (xsink2, xsink1)
     - amp sinks (xm10, xm11)
     - amp steered sinks (xm12, xm13)
   * - tt_1v62_m40
     - 27
     - 39, 44
     - 49
     - over 50
   * - ss_1v62_m40
     - 31
     - 39, 44
     - over 50
     - over 50
   * - ff_1v62_m40
     - 23
     - 38, 43
     - 46
     - 49
   * - ff_1v62_125
     - over 50
     - 49, over 50
     - over 50
     - 41

tt_1v62_125 and ss_1v62_125 have no miss. Every device stays in saturation, and the least gain over the
1.4 Vpp swing at 1.62 V is 81.9 dB (row gain_swing, limit 80 dB). The N booster sinks and the amp sinks sit
near the N replica's level, which the bias-only run put 55 mV to 90 mV above the replica sink's vdsat;
why the booster sinks read 10 mV to 15 mV less than that was not found. The N booster's PMOS mirror runs out of room at -40 C, where the
booster output (the NMOS cascode gate) is highest; only xbnp shows it, because the two boosters' outputs
differ by a few mV at the servo's operating point. Moving these margins to 50 mV is open.

Settling against the time step
------------------------------

The settle deck takes its largest time step as the parameter tmax (0.5 ns). One run outside CI,
``signoff sim signoff/boota.toml settle --corner ss_1v62_m40 --at tmax=0.25n``, gave t_settle_ns of
91.364 against 91.318 at 0.5 ns, a change of 0.05 ns against the 1 ns bound.

Noise operating point at ss_1v62_125
------------------------------------

At ss_1v62_125 the noise deck's own operating point fell back to a transient one, although the deck's
``op`` converged just before it, and it still did so with both servo loops held by sources and as the
first analysis of the run. The noise analysis sets the MOSFETs up again with source and drain resistance
nodes (ngspice prints "Source conductance reset to 1.0e3 mho" for 28 devices), and gmin stepping then
fails on that circuit. More gmin or source steps, more iterations, a smaller abstol or vntol, a larger
reltol and a shunt resistance on every node did not help. A gmin of 1e-11 S (100 GOhm on each junction,
against the outputs' own conductance near 40 nS) lets true gmin stepping converge, and the noise deck
alone sets it. The figures are unchanged: 17.217 nV/rtHz at ss_1v62_125 against 17.216 nV/rtHz from the
transient fallback.

Offset over 100 samples
-----------------------

``make mc`` ran the offset bench with 100 fixed-seed mismatch samples at tt_1v80_27. The input-referred
offset spread from -2.33 mV to 2.38 mV with a sigma of 1.15 mV, against the 2 mV stretch goal. The output
common mode at the servo's operating point spread from 0.772 V to 0.821 V with a sigma of 10 mV.

Clocked common mode against the servo
-------------------------------------

The open-loop decks hold output CM minus the cmfb node at vcm minus vbn, the charge that an ideal refresh
leaves on Cs. The clocked CMFB also leaves its switches' channel charge. bench/cm_clocked.sp runs the
40 MHz stage for 30 periods from the preset and prints the output common mode at the end of the last ph2,
which had stopped moving (under 4 uV over the last period). Against vocm_v of bench swing at zero swing:

.. list-table::
   :header-rows: 1

   * - Case
     - Clocked (V)
     - Servo (V)
     - Clocked minus servo (mV)
   * - tt_1v62_m40
     - 0.7937
     - 0.7900
     - 3.7
   * - tt_1v62_125
     - 0.8149
     - 0.8113
     - 3.6
   * - ss_1v62_m40
     - 0.7878
     - 0.7860
     - 1.8
   * - ss_1v62_125
     - 0.8095
     - 0.8060
     - 3.4
   * - ff_1v62_m40
     - 0.8007
     - 0.7946
     - 6.0
   * - ff_1v62_125
     - 0.8227
     - 0.8176
     - 5.1

The clocked common mode sits above the servo's, not below, and misses the 5 mV agreement by up to 1 mV at
ff. The swing deck takes a parameter cm_shift that raises the held common mode; with 6 mV and 10 mV the
least gain over swing at 1.62 V was 81.6 dB and 81.3 dB at ff and 125 C (81.9 dB and 81.9 dB at -40 C),
against 80 dB (``signoff sim signoff/boota.toml swing --corner ff_1v98_125,tt_1v80_27 --at vdd=1.62
--at temp=-40,125 --at cm_shift=0.006,0.01``).

One attempt to cut the shift doubled Cr to two units, so that a refresh error of the ph2 gates would
shrink by half. The shift grew instead, to 7.5 mV at ff_1v62_m40 and 6.5 mV at ff_1v62_125 (bench
cm_clocked on that variant), so the charge does not come from the refresh gates alone; the ph1 gates and
the stage's own output reset gate, which open at the ph1 to ph2 edge, remain to be separated. Cr stays at
one unit, and the shift stays open in signoff/pending.

Release from reset with an unrefreshed CMFB
-------------------------------------------

Reset holds ph1 high and ph2 low, so Cr is not refreshed while rst_n is low. bench/reset_release.sp holds
rst_n low for 1 us with Cs and Cr preset 0.45 V short of the refreshed charge (the source vpreset in the
servo, applied after the first operating point), releases it, and runs 45 periods at tt_1v62_m40
(``signoff sim bench/project.toml reset_release --corner tt_1v62_m40``, 22 minutes). The output common
mode started at 0.340 V against 0.794 V final. The first ph2 after release barely moved it, since Cr keeps
its old charge until that ph2 refreshes it, and from then on the error fell by 0.80 a period, Cs over Cs
plus Cr. The error was 182 mV after 5 periods and under 1 mV from the 28th period on (29th against the
settled value of bench/cm_clocked.sp). A 0.8 V error, about the largest the outputs allow, needs 31
periods by the same rate, so the port table gives 32 periods after every release of rst_n or restart of
the clock.

Leaf schematics drawn by hand
-----------------------------

The first cut's xschem files were typed out by a script from SPICE device lists as a grid of symbols with a
label on every pin. boota_amp, boota_booster_n, boota_booster_p and boota_cmfb were then drawn by hand
with wires (supplies at top and bottom, signal left to right, matched halves mirrored), each size's reason
beside its device and the typical operating point beside the nets, and the device lists were removed. Each
new netlist was compared once with the first cut's netlist of the same cell in Netgen with the kit's setup
(``netgen -batch lvs``), and the sorted device lines of the two netlists were compared as text, since
Netgen treats the kit's transistors as black boxes and does not compare their sizes:

.. list-table::
   :header-rows: 1

   * - Cell
     - Netgen
     - Devices, nets
     - Device lines
   * - boota_amp
     - match uniquely
     - 20, 18
     - equal
   * - boota_booster_n
     - match uniquely
     - 17, 15
     - equal
   * - boota_booster_p
     - match uniquely
     - 16, 14
     - equal
   * - boota_cmfb
     - match uniquely
     - 23, 15 (the ten MIM units merged into four parallel groups)
     - equal

boota_bias was drawn after the headroom revision below changed its topology, so its drawing was compared
with the revised device list in the same way (30 devices, 16 nets, match uniquely, device lines equal). The
sizes of the other four cells were then changed in the drawings, and each was compared again with the
revised device list (same results). Once the core was drawn, the four drawn leaves lost their estimated
wire-load capacitors.

Gain at 1.62 V
--------------

The first cut met dc_gain at its five corners, but with the supply at 1.62 V the gain fell to 82.4 dB at
ff and -40 C, and the least gain over the 1.4 Vpp swing there was 81.9 dB
(``signoff sim signoff/boota.toml ac swing --samples 0``). Swapping one change at a time in that
netlist showed that the PMOS sources set it: 52 mV above saturation at 1.62 V against 124 mV at 1.98 V.
Two causes were found. The P replica's cascode and the vcp diode are both L 0.15 devices, and the replica
cascode's Vsd moves one for one with the supply, so drain-induced barrier lowering moves its Vsg by about
27 mV each way between 1.62 V and 1.98 V, and vrefp with it. And every PMOS on vbp ran at 0.65 uA/um, so the
sources' own vdsat left little room. A larger drop alone gained the cold case and lost the hot one, where the
PMOS cascode leaves saturation at 1.15 V out.

Seven designs were run at ff, 1.62 V, both temperatures (ac deck for the gain at zero swing, swing deck for
the least gain over the swing):

.. list-table::
   :header-rows: 1

   * - Design
     - -40 C
     - 125 C over swing
   * - first cut
     - 82.4 dB
     - 82.0 dB
   * - vcp resistor 12 kOhm to 14.6 kOhm
     - 87.4 dB
     - 77.8 dB
   * - vbp at half density (every PMOS on vbp twice as wide), PMOS cascodes W 160
     - 88.9 dB
     - 81.2 dB
   * - as above, PMOS cascodes W 240, vcp resistor back at 12 kOhm
     - 85.2 dB
     - 85.7 dB
   * - as above, vcn resistor 10.7 kOhm, NMOS cascodes W 80, N booster mirror cascodes W 30
     - 86.4 dB
     - 86.5 dB
   * - as above, P replica from a generator of its own with L 0.5 diode and cascode, 13.6 kOhm
     - 88.6 dB
     - 88.1 dB
   * - as above, 14.6 kOhm (kept until the drawn core raised it to 16.5 kOhm, below)
     - 89.6 dB
     - 87.5 dB

The kept design gives each P replica its level from a diode and cascode of L 0.5, whose Vsg no longer
follows their Vsd, on a resistor of its own (vcpr); vcp still biases the boosters' L 0.15 cascodes from its
own generator. With 14.6 kOhm, dc_gain was 89.9 dB at the worst of its twelve cases (ff, 1.62 V, -40 C) and
gain_swing 87.8 dB (ff, 1.62 V, 125 C) on the schematic, and under 10 mismatch samples at each 1.62 V case
the least were 87.1 dB (dc_gain_mismatch) and 86.5 dB (gain_swing_mismatch). Doubling vbp's width also doubled the gate capacitance that the
start-up must charge (below).

Headroom against the goals
--------------------------

bench/margins.sp now prints each device's Vds minus Vdsat against its goal: 100 mV for the PMOS sources and
the booster mirrors and 60 mV for the sinks and booster sources when cold, 50 mV for every other device and
for every device hot, and 50 mV for the amplifier's cascodes at the swing ends (1.20 V and 0.41 V out, a
differential level of 0.79 V). It prints the least margin against its goal as margin_short_min_mv.

Before the revision the old deck, which held every device to 50 mV at zero swing, printed the misses in
"Headroom at 1.62 V" above; at ff, 1.62 V, -40 C the amplifier's PMOS sources sat 52 mV above saturation
(124 mV at 1.98 V), its sinks 46 mV and the N booster's mirror 23 mV. With the final P replica resistor
(16.5 kOhm), ``make margins`` (the six 1.62 V cases) and ``signoff sim bench/project.toml margins --corner
tt_1v62_m40,ss_1v62_m40,ff_1v62_m40 --at vdd=1.98`` printed:

.. list-table::
   :header-rows: 1

   * - Case
     - PMOS sources (goal 100 cold)
     - N booster mirror output (100 cold)
     - N booster sinks (60 cold)
     - Amplifier sinks (60 cold)
     - Cascodes at 1.20 V and 0.41 V out (50)
   * - tt, 1.62 V, -40 C
     - 133
     - 111
     - 56, 60
     - 67
     - over 50
   * - ss, 1.62 V, -40 C
     - 131
     - 115
     - 55, 59
     - 68
     - over 50
   * - ff, 1.62 V, -40 C
     - 135
     - 105
     - 55, 60
     - 65
     - over 50
   * - tt, ss and ff, 1.98 V, -40 C
     - 168 to 174
     - 160 to 174
     - 67, 68
     - over 60
     - not run
   * - tt, 1.62 V, 125 C
     - over 50
     - over 50
     - over 50
     - over 50
     - PMOS -62, NMOS 29
   * - ss, 1.62 V, 125 C
     - over 50
     - over 50
     - over 50
     - over 50
     - PMOS -40, NMOS 35
   * - ff, 1.62 V, 125 C
     - over 50
     - over 50
     - over 50
     - over 50
     - PMOS -100, NMOS 19

Every other device meets its goal. Two goals stay missed. The N booster's sinks sit up to 5 mV short of
60 mV cold, since they copy the N replica at its density. And hot, the cascodes have no 50 mV left at the
swing ends that the common-mode error and spread reach (1.20 V and 0.41 V out). The replica margins are
resistor drops that grow about 1.6 times from -40 C to 125 C, as every vdsat does, so the stack that holds
100 mV cold under the sources needs about 0.45 V hot, and 1.62 V less 1.20 V leaves 0.42 V. The gain rows
at the specification's 1.4 Vpp (1.15 V and 0.45 V around a common mode of 0.80 V to 0.82 V) are met with the
cascodes at the ends at these margins (rows gain_swing and gain_swing_mismatch). These are the figures
before the margin core; "Replica margins against temperature" below gives them with it.

Start-up with twice the gate on vbp
-----------------------------------

With vbp at half density, the start-up row read 14.0 us at ff_1v98_125 and 10.3 us at ff_1v98_m40 with the
5 us ramp (``signoff sim signoff/boota.toml startup --samples 0``). A transient at ff_1v98_125 showed the
cause: the sense inverter (a strong L 0.15 PMOS on vbp against a weak NMOS) released the kick when vbp was
only 0.46 V below vdd, and the core then crept up from a few nA for 8 us. The start-up now senses a copy of
the core sink (xmsense, W 4 L 1 on vbn) against a weak pull-up, and while that copy carries less than the
pull-up the kick node holds two legs on: xmstart lifts vbn and xmkick pulls vbp down, so the sources' gate
capacitance no longer waits on the core current. The row reads 4.85 us at worst, which is the ramp, and
0.47 us to 0.67 us with the 100 ns ramp; the legs carry under 1e-4 % of the core current once it runs
(row startup_release). The passive crossing of the first review (ff, res and cap high, 1.62 V, 125 C) is now
row startup_crossing of bench/project.toml: 4.63 us (``make placement``), 4.65 us with the P replica resistor
of 16.5 kOhm.

``signoff sim bench/project.toml supply_events --corner ff_1v62_125_rchigh,ss_1v62_m40`` ramps the supply
in 1 ms and then dips it to 0.6 V for 5 us with 1 us edges. The core current was within 1% of its final
value from 0.959 ms and 0.973 ms on, before the ramp ends, and it recovered within 0.48 us and 0.24 us of the
dip's end.

Booster placement against the closed loop
-----------------------------------------

The booster deck now also closes every booster loop, measures the main loop's unity-gain frequency and
divides the least booster unity-gain frequency by the closed-loop bandwidth, taken as that frequency times
Cf over Cf plus Cs (1/3). The input pair's capacitance is left out of the feedback factor, so the printed
ratio errs low. With the N boosters' 0.3 pF load the ratio was 1.11 to 1.23 at the five corners, under the
1.2 of row booster_placement in bench/project.toml. The N boosters' MIM is now 10 um by 10 um (0.2 pF), and
``make placement`` gives 1.28 to 1.47 over the five corners and the fast 1.62 V cases, with the least booster
phase margin 73.2 deg (row booster_phase_margin); with the P replica resistor of 16.5 kOhm it gives, on the schematic, 1.30 to
1.49, least at ff_1v62_m40.

Stage bench at 1.4 Vpp
----------------------

The stage bench now drives plus and minus 0.35 V differential, so the outputs cover the whole 1.4 Vpp, and
each side's input reaches 1.025 V. There only the PMOS of a sampling gate conducts at ss, 1.62 V, -40 C, so
the testbench stage's sampling gates are 40/80 (NMOS/PMOS W, L 0.15). ``make switches`` gives their RC at
most 0.032 of the 150 ns sampling phase over the inputs' 1.025 V to 1.375 V, about 30 time constants, where
0.001% needs 11.5. The residue gain error is 0.0069% to 0.0119% over the five corners (rows function_typical
and function), and the supply current 0.80 mA at typical.

Swing deck operating points under mismatch
------------------------------------------

The first mismatch run of gain_swing_mismatch lost the operating point of one swing level in 5 of its 60
runs, all at ff, 1.62 V, -40 C: gmin stepping and source stepping failed, and the transient fallback left
the output at -1.57 V. The log check failed those runs. A gmin of 1e-11 S in the swing deck, as in the noise
deck, lets gmin stepping converge in them (sample 7 of that case then gives 89.9 dB).

Which gates leave the clocked common-mode charge
------------------------------------------------

With the headroom revision, bench cm_clocked gave 6.39 mV at ff_1v62_m40 (``signoff sim bench/project.toml
cm_clocked --corner ff_1v62_m40``, schematic), against the 5 mV of row cm_clocked_agreement. That run's
netlist was then rerun five times with one group of gates at a time replaced by an ideal switch (ngspice's
``sw`` at vdd/2, 100 Ohm on, no channel charge), outside the project's files:

.. list-table::
   :header-rows: 1

   * - Gates made ideal
     - Clocked minus servo (mV)
     - Their own share (mV)
   * - none
     - 6.4
     -
   * - Cr top plate to the cmfb node, ph1 (xmn3, xmp3, xmn4, xmp4)
     - 51.4
     - -45
   * - Cr bottom plate to the outputs, ph1 (xmn1, xmp1, xmn2, xmp2)
     - 3.8
     - 2.6
   * - Cr top plate to vbn, ph2 (xmn7, xmp7, xmn8, xmp8)
     - -48.0
     - 54
   * - Cr bottom plate to vcm, ph2 (xmn5, xmp5, xmn6, xmp6)
     - 10.0
     - -3.6
   * - the stage's output reset gate
     - 5.2
     - 1.2

The charge comes from the two gates on each Cr top plate. Both switch 0.7 V, where the PMOS half barely
conducts at ff and -40 C, so each releases mostly the NMOS channel's charge; the ph1 gate releases its share
into the cmfb node, which holds it on Cs, while the ph2 gate releases its share into vbn, which absorbs it.
Each alone moves the common mode by about 50 mV, and the two cancel to within 6.4 mV. A mend at this cause
would balance the two top-plate gates' charge, for example with half-size dummy devices on the Cr top plate
clocked on the opposite phase; it was not made, and the row stays listed in signoff/pending.

With the P replica resistor of 16.5 kOhm, ``make cmcheck`` on the schematic gave 4.8 mV, 2.3 mV, 3.0 mV,
2.8 mV, 6.8 mV and 2.9 mV at tt, ss and ff, 1.62 V, -40 C and 125 C in that order: the miss stays at ff,
1.62 V, -40 C, and tt, 1.62 V, -40 C sits 0.2 mV inside the limit. ``make cmcheck`` stops on that miss, so
its reset_release run was not repeated.

Crossings
---------

Each block's shortest benches ran once outside CI on the schematic of the headroom revision (``signoff sim
bench/project.toml ac booster cmloop startup --corner ss_1v62_m40_rclow,ss_1v62_125_rclow,ff_1v62_m40_rchigh,
ff_1v62_125_rchigh,ff_1v62_m40,ff_1v62_125,ss_1v98_m40,ss_1v98_125``): passives against transistors at 1.62 V
and both temperatures, fast at 1.62 V and slow at 1.98 V:

.. list-table::
   :header-rows: 1

   * - Case
     - DC gain
     - UGB, PM
     - CM loop PM
     - Least booster PM, placement ratio
     - Start-up (5 us ramp)
   * - ss, res and cap low, 1.62 V, -40 C
     - 98.0 dB
     - 139 MHz, 65.6 deg
     - 86.0 deg
     - 70.9 deg, 1.40
     - 4.38 us
   * - ss, res and cap low, 1.62 V, 125 C
     - 98.4 dB
     - 132 MHz, 68.7 deg
     - 86.9 deg
     - 70.6 deg, 1.50
     - 4.76 us
   * - ff, res and cap high, 1.62 V, -40 C
     - 90.2 dB
     - 74 MHz, 74.2 deg
     - 86.6 deg
     - 80.1 deg, 1.28
     - 4.83 us
   * - ff, res and cap high, 1.62 V, 125 C
     - 92.0 dB
     - 72 MHz, 75.4 deg
     - 87.0 deg
     - 79.0 deg, 1.37
     - 4.80 us
   * - ff, 1.62 V, -40 C and 125 C
     - 89.9 dB, 91.2 dB
     - 122 MHz to 126 MHz, 69.3 deg to 71.0 deg
     - 86.2 deg to 86.6 deg
     - 75.0 deg to 76.1 deg, 1.30 to 1.39
     - 4.82 us, 4.50 us
   * - ss, 1.98 V, -40 C and 125 C
     - 103.9 dB, 103.7 dB
     - 81 MHz to 86 MHz, 72.6 deg to 74.0 deg
     - 87.6 deg to 87.7 deg
     - 74.8 deg to 75.3 deg, 1.46 to 1.55
     - 4.84 us, 4.78 us

Every case meets every row's limit (booster placement at least 1.2). The input common mode at 1.1 V and 1.3 V
(``signoff sim signoff/boota.toml ac --samples 0 --at vicm=1.1,1.3`` at the five corners and the twelve supply
and temperature ends) gave a DC gain of 89.8 dB at worst, a unity-gain frequency of 76 MHz at worst and a
phase margin of 69.9 deg at worst. The supply ramp of 1 ms and the dip to 0.6 V are in "Start-up with twice
the gate on vbp" above. The settle run from a wrong .ic with a long warm-up was not run.

The drawn core
--------------

Each block is drawn by its own Magic Tcl script in layout/ from the kit's device generators (the two
boosters' scripts share their paint, via and device procedures in layout/booster_draw.tcl; moving them
there left the extracted core's netlist unchanged line for line), and
layout/boota_core.tcl reads the four blocks' GDS files, places them and wires them on metal2 and metal3
tracks, with metal4 for the bias lines outside the boosters and for cmfb_out. While drawing, each block was
checked alone with ``signoff extract`` and signoff's DRC in a configuration of its own, and then the core:

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Matching
   * - boota_amp
     - 61.0 by 88.8
     - input pair as a cross-quad (A B B A over B A A B) of four units per side with dummy fingers at the
       row ends; PMOS sources interdigitated in two complementary rows; PMOS cascodes in source-tied
       n-wells; steered sinks interleaved with the fixed ones; halves mirrored about the axis
   * - boota_booster_n, boota_booster_p
     - 18.0 by 41.8, 21.1 by 44.2
     - input pairs common-centroid in one row with end dummies; wells tied to the pair's tail and to each
       mirror cascode's source
   * - boota_cmfb
     - 123.6 by 15.6
     - ten MIM units and two dummies in one row, the outp and outn Cs units interleaved (A B A B B A B A),
       the gates at both ends, halves mirrored
   * - boota_core
     - 135.0 by 115.6
     - amplifier in the centre, N boosters beside the sinks and P boosters beside the folding nodes on
       each side, CMFB along the top; the wiring mirrors about the amplifier's axis except the CMFB's vcm
       and vbn hook-ups

A Magic extraction of the amplifier alone gave equal capacitance on each pair of matched nets to within
1 fF (outp and outn 68.3 fF, foldp and foldn 287.0 fF, inp 45.8 fF and inn 45.1 fF). The first extracted runs
lost the operating point of the stage and settle decks at ss_1v62_m40 and tt_1v80_27: source stepping alone,
which those decks used, failed on the flat netlist. They now use gmin stepping from 1e-11 S, as the swing and
noise decks do, and the first-cut starting guesses were moved to the revised levels. The extracted core has
356 transistor fingers and 523 capacitors, and the swing deck took 130 s on it against 47 s on the schematic.
Dropping the operating point that each swing level ran before its ac analysis, which finds its own, and the
KLU solver in every deck but the noise deck (KLU breaks .noise) brought it to 41 s with the same figure;
KLU was later dropped again, since it lost the schematic's operating point (below).

Under mismatch the extracted core first gave 84.7 dB at ff, 1.62 V, -40 C in one sample of dc_gain_mismatch
(CI run of the drawn core, limit 85 dB), where the schematic's least had been 87.1 dB; the layout's fingers
draw their mismatch one by one, so its samples are other draws. Rerunning that sample's netlist with one
change at a time showed the P side setting it again: a vcn resistor of 11.7 kOhm or 12.7 kOhm moved it by
0.2 dB to 0.3 dB, and a P replica resistor of 15.6 kOhm, 16.5 kOhm or 17.5 kOhm gave 86.1 dB, 87.3 dB and
88.3 dB. A larger drop costs the hot swing end: the least gain over swing at ff, 1.62 V, 125 C went from
88.0 dB to 86.8 dB and 84.6 dB nominal, and from 86.9 dB to 85.1 dB and 82.3 dB in its worst sample. The P
replica's resistor was set to 16.5 kOhm, which left about 2 dB to each of the two limits in those samples
(16.0 kOhm on the margin core's current since, see "Replica margins against temperature").
The CI run of the drawn core with it gave 87.3 dB (dc_gain_mismatch) and 82.3 dB (gain_swing_mismatch) at
worst on the extracted core; the schematic run of the same revision, whose samples are other draws, gave
89.2 dB and 81.0 dB, so the hot swing end keeps 1 dB there.

The KLU solver on the schematic
-------------------------------

A run of every bench of signoff/boota.toml on the schematic (``signoff sim signoff/boota.toml ac swing settle
noise stage booster startup cmloop offset --schematic``) after the drawn core's CI run hung: with KLU, the
ac deck at tt, 1.62 V, -40 C, the booster deck at ss_1v62_m40 and several swing levels and mismatch samples
lost every stepping of the operating point and fell into ngspice's transient operating point, which the
decks' log check refuses and which once ran for over 20 minutes of CPU. The extracted core had converged in
every CI run by true gmin stepping. Rerunning the ac deck at tt, 1.62 V, -40 C alone, under signoff's own
.spiceinit (one thread, ngbehavior hsa), gave:

.. list-table::
   :header-rows: 1

   * - Solver options
     - Operating point
     - dc gain
   * - KLU (as in CI)
     - transient fallback, then timed out
     - none
   * - KLU, gmin 1e-11
     - transient fallback
     - 96.120 dB
   * - KLU, rshunt 1e12 (1 pA per volt from each node)
     - transient fallback in the signoff run, true gmin stepping alone
     - 96.139 dB
   * - KLU, pivrel 0.1, rshunt 1e12
     - true gmin stepping
     - 96.139 dB
   * - default solver (Sparse)
     - true gmin stepping
     - 96.139 dB

Issue 301 of SuiteSparse's tracker records that KLU in ngspice has no absolute pivot tolerance and reports
the matrix singular during gmin stepping where Sparse does not. The pivot threshold of 0.1 with rshunt looked
like a cure in that one case, but the whole schematic run with it lost 34 operating points. So every deck
now uses the default solver: the whole schematic run then found every operating point by stepping, with
every row met (its figures are the schematic column of the README). It costs time: on the extracted core at
ss_1v62_m40 (the first CI run's decks rerun with ``ngspice -b`` under signoff's .spiceinit, with and without
the KLU line) one swing level took 24.5 s of CPU with KLU and 38.4 s without, one ac run 9.1 s and 14.9 s, with
the same figures to 5 digits.

Real-number model
-----------------

rtl/boota_model.sv models the amplifier in its residue stage. The input pair is a transconductance gm whose
drive passes through the booster doublet and a second pole, is clipped at the slew current, and charges
the output node (c_out with cf). The summing node follows from charge conservation on cs, cf and the
input capacitance, with the charge that ph1 leaves. The static gain is 1/A at the seven output levels of
the swing deck, interpolated linearly, and the input offset is set by the user (zero by default). Between
events the model is linear, or slewing, in three or four states; it evaluates each state's exponential in
closed form from the eigenvalues and finds the end of slewing by regula falsi, so a phase costs a few
evaluations whatever its length.

The model bench (tools/model_bench.py, bench ``model``) runs four decks at the corner on the extracted core
with the bias and the sequencer: the stage of bench/settle.sp held in its amplifying phase in ac, whose vo/vx
from 100 kHz to 1 GHz is fitted with the pole, the doublet, the second pole and the feedthrough of cf; the
open-loop gain at seven levels over plus and minus 0.7 V (bench/model/swing.sp); a 1.4 V step of the same
stage, whose slope from 10% to 40% of the step gives the slew rate; and bench/settle.sp itself. The fitted
model then runs the same stimulus in Icarus, and both waveforms are measured by tools/settle.py.

Two first attempts failed. The open-loop curve of bench/ac.sp (cf in series with cs as the load) gave a
closed-loop time constant of 6.2 ns at tt against the transistors' 7.4 ns, because in the stage cf loads the
output in full and the 1 kOhm source slows the feedback, so the fit now uses the stage itself. 1/A over
the swing was first a polynomial of degree 4; at ss_1v62_125, where the gain falls from 104k at zero to 56k
at 0.7 V, it missed by 2.2% rms, so the model now interpolates between the swing levels. A second pole
(180 MHz to 300 MHz) was needed beside the dominant pole and the doublet.

``make model-check CORNER=...`` at each corner (one at a time on the extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors (ns)
     - Model (ns)
     - settle_error_pct
     - CPU (s)
   * - tt_1v80_27
     - 74.42
     - 74.3
     - 0.16
     - 111
   * - ss_1v62_m40
     - 95.36
     - 94.9
     - 0.49
     - 163
   * - ss_1v62_125
     - 93.01
     - 92.6
     - 0.44
     - 147
   * - ff_1v98_m40
     - 59.36
     - 59.1
     - 0.43
     - 187
   * - ff_1v98_125
     - 59.48
     - 59.2
     - 0.47
     - 171

The fitted parameters are committed in model/params, one file per corner, and serve ``make records`` and the
sequencer's testbench. The model leaves out charge injection and switch resistance in ph1 and the ph2 join,
the common-mode loop, noise, and the gain beyond 0.7 V, where it holds its end values.

Model offset
------------

The fit first took the input offset from the operating point of bench/model/ac.sp, which holds no mismatch,
so every parameter file gave about 1e-9 mV and the records showed no offset. The offset is now set by the
user, as the module parameter OFFSET_MV or at run time as +boota_model_offset_mv=MV (which takes
precedence), and is zero by default. A plusarg with anything after the number stops the run.

Every parameter file carries offset_sigma_mv beside the fitted values, so that a run can place the offset
at a chosen number of sigmas. The figure is 1.15 mV, the sigma of ``make mc``'s 100 fixed-seed samples of
bench offset at tt_1v80_27 (see Offset over 100 samples). That run was made before boota_core was drawn,
and the CI's 30 samples on the extracted core give 0.97 mV; the larger figure, from the larger sample, is
kept. It is written once, in model/offset_sigma.txt with a comment that names its run, and the model bench
copies both into every parameter file it writes. Every corner's file therefore carries the tt_1v80_27
figure, the only corner with mismatch samples. After a new ``make mc``, model/offset_sigma.txt takes the
new sigma and ``make model-check`` is rerun at each corner.

tests/test_model_icarus.py sets plus 1 mV through the parameter and minus 1 mV through the plusarg on the
single-pole case (beta of 1/3). The settled output moves by plus and minus 3 mV within 1 uV.

Parameter files
---------------

The SystemVerilog reader took ``inv_gain_3 = 1,07e-05`` as 1.0, because $sscanf stops at the comma, and
``make records`` then ran to the end with a gain error of -70%. Both readers now refuse a line with any text
after its number. The SystemVerilog reader scans for one more word after the number, and the Python reader
(read_parameters in tools/model_fit.py, used by ``make records``, the model bench and the datasheet plots)
matches the whole value against a decimal number, which also refuses Python's own forms (1_0, nan, inf).
Both also refuse an unknown name and a name given twice, and both name the file and the line. On
tests/cases/model_decimal_comma.txt each stops with ``model_decimal_comma.txt line 13: unreadable line
'inv_gain_3 = 1,0e-09'``, and ``make records`` stops on it before any run.

With the regenerated model/params/tt_1v80_27.txt, ``make logic`` gives the same figures as before: 1812
checks with no failure and a worst residue error of 29.54 uV.

Step-by-step agreement
----------------------

Row model_agreement (locked, 15%) compares the slowest step alone and passes a model without its doublet.
The model bench now also compares each of the four steps of the settle stage and prints step_error_pct, the
largest relative difference between the model's and the transistors' 0.01% settling times. Row
model_step_agreement of signoff/boota.toml, the project's own, holds it to at most 2% at every corner. The
comparison is step_difference in tools/model_bench.py; the two lists must hold the same steps, at the same
times within 1 ns and in the same direction, or the bench fails.

Each part of the model has a known-answer case in tests/test_model_icarus.py, a small parameter file in
tests/cases whose stage has a closed form. The cases below are held within 1 mV at 16 instants after two
input steps. The two-state cases use the exponential of a 2 by 2 matrix (Sylvester's formula).

.. list-table::
   :header-rows: 1

   * - Part
     - Case
     - Closed form
   * - Doublet
     - zero at 4 MHz, pole at 6 MHz
     - output and doublet state; the drive is gm k at once and gm (1 - k) through the pole, k = 1.5
   * - Second pole
     - 0.25 rad/ns, twice the loop's 0.125 rad/ns
     - output and pole state, damping 1/sqrt(2), so the output overshoots
   * - Input capacitance
     - 1 pF on the summing node
     - one pole, beta 1/4, time constant 11 ns, jump 0.18 of the input step
   * - Source resistance
     - 1 kOhm to the cs bottom plates
     - output and the charge on cs; the output does not jump

Each case also checks that its part moves the output by more than 10 mV against the single-pole case (or
the doublet's zero and pole swapped), so a missing part cannot pass.

Stale parameter files
---------------------

``make records`` and the sequencer's testbench read model/params, which only ``make model-check`` rewrites.
The model bench now reads the corner's committed file and prints params_difference_pct, the largest relative
difference over the fitted values between its own fit and that file (offset_sigma_mv aside, since it is not
fitted). Row model_params_current of signoff/boota.toml, the project's own, holds it to at most 0.1%. A
missing or unreadable file prints no figure, and the row fails. The parameter files are written with 9
significant digits. Because the row compares the fit with the file that ``make model-check`` is about to
replace, model-check installs the new file when every other row of the bench is met, and keeps the old one
otherwise.

The new rows were run with ``make model-check CORNER=...`` (``signoff sim signoff/boota.toml model --corner
CORNER --samples 0``, one core) on the extracted core, first at tt_1v80_27 and ss_1v62_m40 and then at the
other three corners, which rewrote all five files in the new format. The first run at each corner found the
earlier file in the old format (an offset_mv line and no offset_sigma_mv), so model_params_current was not
measured there. The fitted values came out equal to the earlier files' in every digit at all five corners.
A second ``make model-check`` at tt_1v80_27 and at ss_1v62_m40, and ``signoff sim signoff/boota.toml model
--corner ss_1v62_125,ff_1v98_m40,ff_1v98_125 --samples 0 -j 1`` at the other three, then gave
params_difference_pct of 0.0000 everywhere (the fit repeats exactly), with the same step figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Steps, model against transistors
     - step_error_pct
     - params_difference_pct
     - CPU (s)
   * - tt_1v80_27
     - +1.34%, -0.16%, +1.33%, +0.51%
     - 1.342
     - 0.0000 (second run)
     - 126, 124
   * - ss_1v62_m40
     - +0.39%, -0.49%, +0.14%, +0.42%
     - 0.485
     - 0.0000 (second run)
     - 163, 166
   * - ss_1v62_125
     - +0.60%, -0.44%, +0.38%, -0.09%
     - 0.599
     - 0.0000 (second run)
     - 144, 171
   * - ff_1v98_m40
     - +0.97%, -0.43%, +0.87%, +0.42%
     - 0.973
     - 0.0000 (second run)
     - 165, 183
   * - ff_1v98_125
     - +1.47%, -0.47%, +0.71%, +0.44%
     - 1.475
     - 0.0000 (second run)
     - 143, 137

The steps are -0.5 V, +1 V, +0.5 V and -1 V at the output. The model settles the 0.5 V steps up to 1.5%
slower than the transistors, and the 1 V steps within 0.5%.

Model records
-------------

``make records`` (tools/model_records.py with tb/boota_records_tb.sv) runs the model in the residue stage of
bench/stage.sp (40 MHz, ph2 of 200 ns) over 8192 input levels from -0.35 V to 0.35 V at each corner's
parameter file. Each corner runs with no input offset and at plus and minus three times its offset_sigma_mv
(3.45 mV), in 57 s for the five corners. The runs with no offset go to doc/records.csv and all three to
doc/records_offset.csv, and each run prints its summary. Errors are against twice the sampled input, in LSB
of 13 bits over the 1.4 Vpp output (170.9 uV). With no offset:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain error
     - Worst error
     - Worst error after gain and offset
   * - tt_1v80_27
     - -0.0042%
     - -0.173 LSB
     - -0.0015 LSB
   * - ss_1v62_m40
     - -0.0038%
     - 0.157 LSB
     - 0.0011 LSB
   * - ss_1v62_125
     - -0.0038%
     - 0.171 LSB
     - 0.0144 LSB
   * - ff_1v98_m40
     - -0.0070%
     - -0.286 LSB
     - -0.0013 LSB
   * - ff_1v98_125
     - -0.0072%
     - -0.308 LSB
     - -0.0112 LSB

Every corner stays within a third of an LSB. The records hold finite gain, static nonlinearity and
incomplete settling only; the transistor stage (row function, 0.0081% at tt) shows about twice the model's
gain error, the rest being the switches' charge, which the model does not hold.

At plus and minus three sigma of offset the output moves by the offset over beta (13.4 mV at tt_1v80_27),
and the gain error and the worst error after gain and offset stay as above within 0.002 LSB:

.. list-table::
   :header-rows: 1

   * - Corner
     - Output offset at +3.45 mV
     - Worst error at +3.45 mV
     - Worst error at -3.45 mV
   * - tt_1v80_27
     - 78.31 LSB
     - 78.48 LSB
     - -78.48 LSB
   * - ss_1v62_m40
     - 76.67 LSB
     - 76.82 LSB
     - -76.82 LSB
   * - ss_1v62_125
     - 75.84 LSB
     - 76.01 LSB
     - -76.01 LSB
   * - ff_1v98_m40
     - 81.51 LSB
     - 81.80 LSB
     - -81.80 LSB
   * - ff_1v98_125
     - 80.42 LSB
     - 80.72 LSB
     - -80.72 LSB

An untrimmed stage at three sigma is thus about 80 LSB off. The offset moves the whole transfer curve and leaves its shape, so the zero-offset records still
describe the stage's linearity.

Sequencer testbench
-------------------

tb/boota_sequencer_tb.sv runs the RTL at 40 MHz against a reference count of the 16-clock period. Every edge
of ph1, ph2 and their complements must fall on the clock or reset edge at which the reference changes that
output, edges are counted against the reference, ph1 and ph2 must never both be high, each must rise at
least one clock after the other falls, and the complements must be exact inverses at every mid-clock and
just after every clock and reset edge. Reset is held from the start over three clock edges and asserted
asynchronously inside ph2 (held over two edges), inside ph1 (a 5 ns pulse) and in each gap, with release
between clock edges. The first seven periods drive the real-number model (model/params/tt_1v80_27.txt) with
inputs from -0.35 V to 0.35 V; the output at the end of ph2 must equal twice the sample within 0.17 mV
(1 LSB of 13 bits over 1.4 V). The run makes 1812 checks; the worst residue error is 30 uV.

A reset asserted during ph2 raises ph1 at the instant that ph2 falls, through two flip-flops, so in gates
the two can overlap by tens of picoseconds. Reset holds the stage in its sampling phase by design, so the
testbench exempts edges made by reset from its gap check.

tb/boota_sequencer_reset_tb.sv asserts reset with the clock stopped from the power-up state, holds it over
clock edges and asserts it again mid-period. It reads the four outputs at 94 points and fails on any x or
z, on the RTL and on build/seq/boota_sequencer.v with the kit's functional cell models (-DFUNCTIONAL
-DUNIT_DELAY=#1). Both pass. tools/logic_bench.py runs both in Icarus in about 2 s.

Sequencer flow
--------------

flow/run.sh takes rtl/boota_sequencer.sv through the stock OpenROAD flow on sky130hd with flow/config.mk and
flow/constraint.sdc. The flow writes only into its work folder, under a variant named after the clock
period, and runs on one thread.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Die, core
     - 0 0 60 60 um, 10 10 50 50 um
   * - Placement density
     - 0.4
   * - Corners
     - slow ss_n40C_1v60, fast ff_n40C_1v95
   * - Repair margins
     - setup 0.2 ns, hold 0.1 ns
   * - Clock
     - clk, 25 ns, uncertainty 0.25 ns (setup) and 0.1 ns (hold)
   * - Ports
     - rst_n from buf_2 with 20% of the period as input delay, phases with 50 fF and 20% output delay
   * - Transition limit
     - 0.5 ns
   * - Repair after the clock tree
     - POST_CTS_TCL with the clock propagated (SKIP_CTS_REPAIR_TIMING = 1)

The slow view is the cold one, because at 1.60 V the ss cells are slower at -40 C than at 100 C (16.91 ns
against 17.32 ns of setup slack on the same layout). The kit has no 1.62 V or 1.98 V cell views, so 1.60 V
and 1.95 V stand in. Without the transition limit the flow drove the phases through clkdlybuf4s15_1 cells
with 1.03 ns edges at the slow corner; with it the drivers are buf_4 and the edges 0.12 ns.

tools/flow_bench.py times 6_final.odb in OpenSTA with the flow's SPEF, one Liberty at a time, with a 5%
derate (0.95 early, 1.05 late). Routing ends with no DRC or antenna violation. The SPEF is the flow's
single nominal extraction, used at both corners.

.. list-table::
   :header-rows: 1

   * - Clock
     - Setup slow
     - Setup fast
     - Hold slow
     - Hold fast
   * - 40 MHz
     - 17.621 ns
     - 19.136 ns
     - 0.780 ns
     - 0.176 ns
   * - 80 MHz (``make flow PERIOD=12.5``, outside CI)
     - 7.621 ns
     - 9.136 ns
     - 0.780 ns
     - 0.176 ns

The routed block holds 47 standard cells in 414.1 um2 (27% of the 1506 um2 core): 8 flip-flops, 11 logic
cells, 4 clock-tree buffers, 8 port and repair buffers and 16 tap cells.

Planted faults
--------------

Each fault is a patch in tests/faults that signoff applies to a copy of the project. Before the entries were
written, each slip was made by hand in a copy of the tree, rebuilt with ``make build layout``, and run with
``signoff sim signoff/boota.toml startup --corner tt_1v80_27``, ``signoff sim signoff/boota.toml model
--corner tt_1v80_27`` and ``--corner ss_1v62_m40,ss_1v62_125``, or ``signoff sim signoff/boota.toml logic``;
those runs gave the figures below. The CI run then caught all three (signoff's faults check, 3 of 3).

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Caught by
     - Run on the copy
   * - bias_startup_kick_to_vss
     - the start-up's kick node labelled vss in boota_bias, so the legs never conduct
     - row startup
     - t_start_us 15 (the run length) at tt_1v80_27, the core current 36 pA
   * - bias_resistor_narrow
     - rcore at the kit's narrowest res_high_po width (0.35 um), so the bias currents fall to about 40%, as
       the fitted slew shows (the patch said a quarter until its comment was matched to the run)
     - row model_settling (model_settle_ns at most 180 ns)
     - model 161.2 ns at tt_1v80_27, 213.7 ns at ss_1v62_m40 and 193.9 ns at ss_1v62_125 (slew 26.7 V/us at tt
       against 66.3 V/us)
   * - seq_ph2_early
     - ph2 from slot 6, one clock early, so the gap before amplification is gone
     - row sequencer_bench
     - 81 failed checks
   * - amp_cascode_gate_via (signoff/boota_core.toml)
     - a via2 of the PMOS cascodes' gate strap left out
     - lvs
     - LVS mismatch

A bias resistor of twice the length (L 12.6 um) was tried first for the second fault. It gave a model
settling of 140.2 ns at tt_1v80_27 and 184.6 ns at ss_1v62_m40, caught only at that corner by 5 ns, so the
narrower width, which cuts the current further, was kept. The transistors' own settling row also misses
with that fault (191 ns to 195 ns at the ss corners), as a slower amplifier should.

Input pair candidates for 3.3 V inputs
--------------------------------------

Inputs tolerant of 3.3 V need a thick-oxide input pair, and two kinds in the kit can serve: the native
nfet_05v0_nvt (L of 0.9 um or more) and nfet_g5v0d10v5. Each was run as one side of the pair at 150/1 and
100 uA, beside the product's nfet_01v8 150/1, with its drain held at the folding node's level (vdd minus
0.26 V) and a twin device for matching (bench/pair_lv.sp, bench/pair_native.sp and bench/pair_thick.sp on
bench/pair_probe.spice). The native device is two of 75/1 in parallel, since the kit bins it by width only
up to 101 um. ``make pairs`` ran them at ss_1v62_m40 and ff_1v62_125, with 30 mismatch samples and at input
common modes of 1.1 V, 1.2 V and 1.3 V. The gate capacitance is taken with source and drain at ac ground,
the noise is the drain current noise (thermal and flicker) referred to the gate at 1 MHz, and Avt is the
kit's threshold mismatch parameter for the device (models_global.spice of the kit).

.. list-table::
   :header-rows: 1

   * - Pair, case
     - Vgs at 1.2 V (V)
     - Tail at 1.1, 1.2, 1.3 V (V)
     - Input CM for 0.2 V of tail (V)
     - gm/Id (1/V)
     - Noise at 1 MHz (nV/rtHz)
     - Gate capacitance (fF)
     - Avt (mV um)
     - Vgs mismatch sigma, 30 samples (mV)
   * - nfet_01v8, ss, 1.62 V, -40 C
     - 0.775
     - 0.34, 0.42, 0.51
     - 0.98
     - 21.9
     - 5.0
     - 1633
     - 3.36
     - 0.43
   * - nfet_01v8, ff, 1.62 V, 125 C
     - 0.671
     - 0.45, 0.53, 0.61
     - 0.87
     - 15.9
     - 6.8
     - 1514
     - 3.36
     - 0.44
   * - nfet_05v0_nvt, ss, 1.62 V, -40 C
     - 0.407
     - 0.71, 0.79, 0.88
     - 0.61
     - 27.7
     - 3.1
     - 359
     - 6.0
     - 0.71
   * - nfet_05v0_nvt, ff, 1.62 V, 125 C
     - 0.237
     - 0.88, 0.96, 1.05
     - 0.44
     - 17.1
     - 4.9
     - 434
     - 6.0
     - 0.72
   * - nfet_g5v0d10v5, ss, 1.62 V, -40 C
     - 1.042
     - 0.08, 0.16, 0.23
     - 1.24
     - 18.9
     - 4.6
     - 750
     - 8.2
     - 0.83
   * - nfet_g5v0d10v5, ff, 1.62 V, 125 C
     - 0.864
     - 0.26, 0.34, 0.41
     - 1.06
     - 11.9
     - 6.6
     - 742
     - 8.2
     - 0.85

The thick nfet_g5v0d10v5 pair needs an input common mode of 1.24 V for 0.2 V of tail at ss, 1.62 V,
-40 C, so it cannot hold the specification's input range from 1.1 V, where its tail keeps 85 mV. It would
also lose a quarter of the pair's gm hot (gm/Id of 11.9 against 15.9) and double the pair's matching
sigma.

The native pair is recommended. Its Vgs of 0.24 V to 0.41 V leaves the tail 0.7 V or more over the whole
input range, its gm/Id is higher than the thin pair's at both ends, its noise is lower, and its gate
capacitance is about a quarter, which also raises the stage's feedback factor. Its cost is matching: the
Vgs mismatch sigma is 0.71 mV against 0.43 mV, which by root-sum-square moves the amplifier's offset sigma
from 1.15 mV (100 samples at tt_1v80_27) to about 1.3 mV, inside the 2 mV stretch row. Hot, at 1.3 V of
input common mode, its drain-source voltage against the folding node shrinks to 0.31 V, which an amplifier
built with it must hold above its vdsat. The figures are of the device alone. No amplifier was built with
either candidate, no stress run with vdd at 0 V and an input at 3.63 V was made, and the product is
unchanged.

Gain rows at 3 sigma of mismatch
--------------------------------

Ten samples a case show only the middle of the distribution, so ``make mc-gain`` runs the two gain rows
under mismatch on the extracted core at 100 samples at each row's worst 1.62 V case and 30 at the other five
(the same fixed seeds as CI, whose ten are the first ten), and tools/mc_sigma.py prints each case's mean,
sigma, mean minus three sigma and worst sample with its output common mode. The goal is a mean minus three
sigma of at least 82 dB for the least gain over the 1.4 Vpp swing and 88 dB for the DC gain at every case.
The run on the design with the 16.5 kOhm P replica, before the margin revision below:

.. list-table::
   :header-rows: 1

   * - Case
     - Swing: mean, sigma (dB)
     - Swing: mean minus 3 sigma (dB)
     - Swing: worst (dB), its vocm (V)
     - DC: mean, sigma (dB)
     - DC: mean minus 3 sigma (dB)
     - DC: worst (dB), its vocm (V)
   * - ff, 1.62 V, 125 C
     - 84.15, 1.50 (100)
     - 79.64
     - 79.88, 0.814
     - 91.96, 0.51
     - 90.43
     - 90.71, 0.825
   * - ff, 1.62 V, -40 C
     - 90.91, 1.36
     - 86.82
     - 86.97, 0.806
     - 91.33, 1.24 (100)
     - 87.62
     - 87.03, 0.818
   * - tt, 1.62 V, 125 C
     - 89.94, 1.58
     - 85.20
     - 86.59, 0.808
     - 96.66, 0.54
     - 95.05
     - 95.39, 0.821
   * - tt, 1.62 V, -40 C
     - 95.61, 1.39
     - 91.44
     - 91.64, 0.804
     - 96.08, 1.44
     - 91.76
     - 91.98, 0.804
   * - ss, 1.62 V, 125 C
     - 94.35, 1.49
     - 89.87
     - 91.06, 0.805
     - 100.41, 0.54
     - 98.77
     - 99.16, 0.818
   * - ss, 1.62 V, -40 C
     - 99.49, 1.40
     - 95.28
     - 95.52, 0.803
     - 100.04, 1.46
     - 95.67
     - 95.93, 0.803

Two goals were missed: the swing at ff, 1.62 V, 125 C, where mean minus three sigma (79.64 dB) is under even
the 80 dB limit of row gain_swing_mismatch and one sample of 100 (79.88 dB) misses it, and the DC gain at
ff, 1.62 V, -40 C (87.62 dB against 88 dB, worst sample 87.03 dB). The ff, 1.62 V, 125 C case of the swing
ran first as its own ``signoff sim`` with ``-j 4``; the Makefile then stopped on signoff's non-zero exit for
the missed sample, so the target now goes on past it and lets mc_sigma require every sample, and the other
five runs were made from the same commands.

Replica margins against temperature
-----------------------------------

Each replica level was a res_high_po drop carrying the constant-gm current. That current goes as
1/(mu R^2), so the drop goes as 1/(mu R), as a Vdsat does, and every margin grew about 1.7 times from
-40 C to 125 C. At 1.62 V the PMOS sources sat 131 mV to 135 mV above saturation cold and 226 mV to 230 mV
hot, so hot the PMOS cascodes had no room left at 1.20 V out (-100 mV to -40 mV, table below). Forty
mismatch samples of that design at ff, 1.62 V, 125 C gave the least gain over swing a mean of 84.3 dB and
a sigma of 1.5 dB on the extracted core, 79.8 dB at mean minus three sigma. A level built from the core
current, poly resistors and transistors of one type scales in the same way, so a Vgs difference between
two densities or two lengths of the same device moves with the drop (attempt 1 below).

The replica levels now take their current from a margin core, a copy of the constant-gm core (xmmp1,
xmmp2, xmmn, xmmnk) on a p-diffusion resistor (xrm, res_generic_pd, W 1 L 20, 3.9 kOhm). Its temperature
coefficient (1.26e-3/K against 0.51e-3/K for the poly body) makes the margin core's current rise 1.21 times
from -40 C to 125 C against the core's 1.44 times, at the same 19.3 uA at 27 C. Its process corners
(15.7%) are close to the poly's (14% to 15%), so the levels keep their place against Vdsat at every res corner.
The vcpr generator's sink (xmcprsnk) takes its whole current from the margin core and the vcn generator
half of it (xmcnsrcm beside xmcnsrc), because a flatter N level leaves the amplifier's sinks and steered
sinks under 50 mV at ff, 1.62 V, 125 C (attempt 4). rcpr is 16.0 kOhm and rcn 11.2 kOhm. The vcpr diode
and the P replica cascode run at 1 uA/um, which lowers the diode's Vsg and keeps the vcpr sink (xmcprsnk)
at least 120 mV above saturation. A seed from vbp (xmseed, 1.3 uA) keeps the margin core out of its
zero-current state, so it starts with the core. The amplifier, the boosters and the drawn core are unchanged.

Margins in mV from ``make margins`` (the six 1.62 V cases), before the margin core / with it, goals in
parentheses (50 mV for every device hot):

.. list-table::
   :header-rows: 1

   * - Case
     - PMOS sources (goal 100 cold)
     - N booster mirror output (100 cold)
     - N booster sinks (60 cold)
     - Amplifier sinks (60 cold)
     - Steered sinks
     - PMOS cascodes at 1.20 V out (50)
     - NMOS cascodes at 0.41 V out (50)
   * - tt, 1.62 V, -40 C
     - 133 / 152
     - 111 / 109
     - 56, 60 / 62, 66
     - 67 / 73
     - 71 / 77
     - 159 / 139
     - 173 / 166
   * - ss, 1.62 V, -40 C
     - 131 / 152
     - 115 / 114
     - 55, 59 / 62, 66
     - 68 / 75
     - 74 / 81
     - 170 / 148
     - 174 / 167
   * - ff, 1.62 V, -40 C
     - 135 / 152
     - 105 / 104
     - 55, 60 / 60, 65
     - 65 / 71
     - 67 / 72
     - 146 / 129
     - 169 / 164
   * - tt, 1.62 V, 125 C
     - 228 / 187
     - 237 / 241
     - 78, 81 / 63, 65
     - 87 / 71
     - 78 / 63
     - -62 / -9
     - 29 / 46
   * - ss, 1.62 V, 125 C
     - 226 / 187
     - 235 / 239
     - 78, 80 / 64, 66
     - 89 / 74
     - 84 / 70
     - -40 / 6
     - 35 / 50
   * - ff, 1.62 V, 125 C
     - 230 / 179
     - 238 / 244
     - 77, 80 / 58, 61
     - 83 / 64
     - 70 / 51
     - -100 / -23
     - 19 / 40

Every cold goal is now met, and every device other than the cascodes keeps 50 mV hot. The cascodes at the
swing ends still miss 50 mV hot, the PMOS cascodes by up to 73 mV (ff) and the NMOS cascodes by up to
10 mV. At ff, 1.62 V, 125 C the 0.41 V between vdd and 1.21 V out holds the PMOS source's 316 mV (Vdsat
136 mV) and leaves its cascode 92 mV against a Vdsat of 115 mV. A cascode 50 mV above saturation there
needs the source level to stay at its cold 235 mV when hot, where the margin core gives 1.34 times that,
and the cold level is what holds the DC gain under mismatch at -40 C. On the N side the same case leaves a
window of 6 mV between 50 mV on the sinks and 50 mV on the cascodes. What is left is the cascodes' own
Vdsat, that is wider cascodes in boota_amp and its layout.

Attempts, each on the extracted core with 30 mismatch samples at the two worst cases (``signoff sim
signoff/boota.toml swing --corner ff_1v98_125 --at vdd=1.62 --at temp=125 --samples 30 -j 3`` and ``ac``
with ``--at temp=-40``, then ``tools/mc_sigma.py``), margins from ``make margins``; the intermediate designs
were netlists of the schematic with the sizes changed:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Margins hot at 1.62 V (mV)
     - Least gain over swing, ff, 1.62 V, 125 C
     - DC gain, ff, 1.62 V, -40 C
   * - 1: vcpr diode (xmcpr) at a quarter of the replica cascode's density, rcpr 21 kOhm
     - P sources 207 to 210 (116 to 119 cold), PMOS cascodes -62 to -16
     - not run
     - not run
   * - 2: rcpr and rcn as res_xhigh_po, whose model gives the body -1.47e-3/K
     - not run (see below)
     - not run
     - not run
   * - 3: margin core on res_generic_nd (W 1 L 33), vcn half from it, rcn 11.2 kOhm, rcpr 16.5 kOhm
     - PMOS cascodes -25 to 8, NMOS cascodes 40 to 50, steered sinks 42 at ff; N booster sinks 56 cold
       at ff
     - mean 87.50 dB, sigma 0.48 dB, 86.05 dB at mean minus 3 sigma
     - mean 91.53 dB, sigma 0.96 dB, 88.64 dB
   * - 4: as 3, vcn three quarters from the margin core, rcn 11.9 kOhm, rcpr 16.7 kOhm, vcpr diode and P
       replica cascode at 1 uA/um
     - PMOS cascodes -42 to -13, NMOS cascodes 32 to 58; at ff the sinks 49, the steered sinks 34 and the
       N booster sinks 43
     - mean 87.46 dB, sigma 0.50 dB, 85.96 dB
     - mean 92.12 dB, sigma 0.91 dB, 89.40 dB
   * - 5 (kept): margin core on res_generic_pd (W 1 L 20), vcn half from it, rcn 11.2 kOhm, rcpr 16.0 kOhm
     - PMOS cascodes -23 to 6, NMOS cascodes 40 to 50; every other device 50 or more
     - mean 87.71 dB, sigma 0.59 dB, 85.93 dB
     - mean 92.23 dB, sigma 0.89 dB, 89.56 dB

A variant between 3 and 4, rcpr 17.4 kOhm with vcn three quarters from the margin core and rcn 11.6 kOhm,
gave 85.68 dB and 89.45 dB at mean minus three sigma (87.30 dB and 92.10 dB mean).

In attempt 1, with rcpr raised to 21 kOhm, the P sources' margin still fell 16 mV cold and 20 mV hot, so the
hot margin stayed 1.8 times the cold one, and a resistor retuned to the cold level gives the hot room back.
Attempt 2 was dropped before any amplifier run: an ngspice deck holding one resistor of each type at 10 uA on
the kit's tt library read the res_xhigh_po at 148.16 mV at -40 C and 147.96 mV at 125 C, against 160.8 mV and
175.3 mV for res_high_po. The kit builds the res_xhigh_po body as a resistor whose value is an expression of
its own voltage, and that run shows ngspice applying no temperature coefficient to it, so the simulated level
would not follow the silicon. The n-diffusion resistor of attempts 3 and 4 moves 10% between the res corners
against the poly's 14% to 15%, which set the P sources 38 mV apart cold between ss and ff (176 mV and 138 mV)
and left ss, 1.62 V, 125 C at -25 mV to -42 mV on the PMOS cascodes. The p-diffusion resistor moves 15.7%, and
the P sources sit at 152 mV at all three cold cases.

With the kept design every locked row run here is met on the extracted core (``signoff sim
signoff/boota.toml ac swing startup booster noise cmloop --samples 0 -j 3`` at every row's corners, and
``signoff sim signoff/boota.toml stage settle --corner tt_1v80_27,ss_1v62_m40,ff_1v98_125 --samples 0 -j 3``):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - dc_gain
     - at least 85 dB
     - 90.6 dB
     - ff, 1.62 V, 125 C
   * - gain_swing
     - at least 80 dB
     - 88.0 dB
     - ff, 1.62 V, 125 C
   * - ugb
     - at least 40 MHz
     - 74.8 MHz
     - ss_1v62_125
   * - phase_margin
     - at least 60 deg
     - 64.9 deg
     - ff_1v98_125
   * - cm_phase_margin
     - at least 45 deg
     - 87.8 deg
     - ss_1v62_m40
   * - noise
     - at most 20 nV/rtHz
     - 17.2 nV/rtHz
     - ss_1v62_125
   * - booster_phase_margin
     - at least 60 deg
     - 70.3 deg
     - ff_1v98_125
   * - startup
     - at most 10 us
     - 4.78 us
     - ff_1v98_m40
   * - startup_release
     - at most 1%
     - 8.8e-5 %
     - ff_1v98_125
   * - gain_cold_stretch (stretch)
     - at least 95 dB
     - 101.1 dB
     - ss_1v62_m40
   * - settling
     - at most 180 ns
     - 95.3 ns
     - ss_1v62_m40 (of the three corners run)
   * - supply_current
     - at most 1.6 mA
     - 0.84 mA
     - tt_1v80_27
   * - function_typical
     - at most 0.05%
     - 0.0082%
     - tt_1v80_27
   * - function
     - at most 0.05%
     - 0.013%
     - ff_1v98_125 (of the three corners run)

``make mc-gain MC_JOBS=3`` (tools/mc_sigma.py on the extracted core) printed:

.. list-table::
   :header-rows: 1

   * - Row and case
     - Samples
     - Mean
     - Sigma
     - Mean minus 3 sigma
     - Least
   * - gain_swing_mismatch, ff, 1.62 V, 125 C
     - 100
     - 87.66 dB
     - 0.71 dB
     - 85.54 dB
     - 84.32 dB
   * - gain_swing_mismatch, ff, 1.62 V, -40 C
     - 30
     - 91.76 dB
     - 0.87 dB
     - 89.15 dB
     - 89.34 dB
   * - gain_swing_mismatch, ss, 1.62 V, -40 C
     - 30
     - 100.43 dB
     - 0.89 dB
     - 97.75 dB
     - 97.97 dB
   * - gain_swing_mismatch, ss, 1.62 V, 125 C
     - 30
     - 96.75 dB
     - 0.65 dB
     - 94.81 dB
     - 94.83 dB
   * - gain_swing_mismatch, tt, 1.62 V, -40 C
     - 30
     - 96.50 dB
     - 0.89 dB
     - 93.84 dB
     - 94.02 dB
   * - gain_swing_mismatch, tt, 1.62 V, 125 C
     - 30
     - 92.79 dB
     - 0.66 dB
     - 90.81 dB
     - 90.80 dB
   * - dc_gain_mismatch, ff, 1.62 V, -40 C
     - 100
     - 92.17 dB
     - 0.93 dB
     - 89.39 dB
     - 89.48 dB
   * - dc_gain_mismatch, ff, 1.62 V, 125 C
     - 30
     - 90.55 dB
     - 0.54 dB
     - 88.95 dB
     - 89.42 dB
   * - dc_gain_mismatch, ss, 1.62 V, -40 C
     - 30
     - 101.04 dB
     - 0.93 dB
     - 98.26 dB
     - 98.50 dB
   * - dc_gain_mismatch, ss, 1.62 V, 125 C
     - 30
     - 99.54 dB
     - 0.52 dB
     - 97.98 dB
     - 98.35 dB
   * - dc_gain_mismatch, tt, 1.62 V, -40 C
     - 30
     - 97.02 dB
     - 0.92 dB
     - 94.27 dB
     - 94.48 dB
   * - dc_gain_mismatch, tt, 1.62 V, 125 C
     - 30
     - 95.65 dB
     - 0.52 dB
     - 94.10 dB
     - 94.49 dB

Every 1.62 V case meets the goals of 82 dB (least gain over swing) and 88 dB (DC gain) at mean minus three
sigma. The run took 68 minutes of wall time on 3 cores. signoff draws sample k with seed k, so samples 1 to 10
of these runs are the draws of the rows dc_gain_mismatch and gain_swing_mismatch as CI runs them; their worst
are 89.8 dB (dc_gain_mismatch, limit 85 dB) and 87.2 dB (gain_swing_mismatch, limit 80 dB), both at ff,
1.62 V, 125 C. ``signoff sim signoff/boota.toml ac swing -j 3`` itself was not run separately, nor were
``make margins`` at 1.98 V, the planted faults of signoff/boota.toml on the new bias or a full ``signoff run``. The
CI run that followed (README) then ran the whole ``signoff run`` on this bias: every locked row was met and
the three planted faults of signoff/boota.toml were caught.

Model refitted on the margin core
---------------------------------

With the margin core in place, ``make model-check`` at each of the five corners first met every row of the
model bench but model_params_current, which read the new fit 0.96% (tt_1v80_27), 10.3% (ss_1v62_m40), 21.2%
(ss_1v62_125), 5.6% (ff_1v98_m40) and 16.0% (ff_1v98_125) away from the committed files, so the row catches a
changed circuit. The offset bench then ran over 100 samples at tt_1v80_27 on the extracted core (the offset
line of ``make mc``): sigma 0.996 mV, offsets from -2.42 mV to 3.78 mV, output common mode sigma 9.9 mV. Its
first 30 samples, the CI's, give 1.23 mV. model/offset_sigma.txt now holds 0.996 mV, and a second ``make
model-check`` at every corner wrote the parameter files, with model_params_current at 0% against the first
refit and model_step_agreement at 0.56% to 1.64%.

``make records`` on them gave a residue gain error of -0.0034% (ss_1v62_m40) to -0.0086% (ff_1v98_125) and a
worst error of 0.14 LSB to 0.36 LSB with no offset. At plus and minus 2.99 mV the output offset is 65.7 LSB
to 70.6 LSB and the worst error after gain and offset stays within 0.011 LSB. The CPU cost of ``make
model-check`` was 155 s to 203 s a corner with the five corners and the offset run sharing the 8 cores.
