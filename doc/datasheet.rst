BOOTA datasheet
===============

BOOTA is a fully differential gain-boosted folded-cascode operational transconductance amplifier on SKY130
at 1.8 V, for the switched-capacitor residue stage of a 13-bit ADC. An NMOS input pair drives a folded PMOS
and NMOS cascode. Four boosters (two N-type with PMOS inputs, two P-type with NMOS inputs) hold the cascodes'
sources, and each takes its input level from a replica of the output stack in the bias block, so the
current sources stay a set margin above saturation over supply and temperature and the gain holds at full
swing at 1.62 V. A switched-capacitor CMFB with MIM sensing capacitors sets the output common mode, and a
sequencer of kit standard cells makes the stage's sampling and amplification phases from the master clock.

boota_core (the amplifier, the boosters and the CMFB, 135 um by 116 um) is drawn in Magic. boota_bias and
boota_sequencer are delivered as schematic and gate-level netlists.

.. image:: boota_core_layout.png
   :width: 500

Figure 1. The drawn boota_core (``make layout-plot`` from the layout of ``make layout``).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - Input common mode (inp, inn)
     - 1.1
     - 1.2
     - 1.3
     - V
   * - Output common-mode reference (vcm)
     -
     - 0.8
     -
     - V
   * - Master clock (clk)
     -
     - 40
     - 40
     - MHz
   * - Load on each output
     -
     - 2 pF and the stage's feedback network (Cs 2 pF, Cf 1 pF)
     -
     -
   * - Differential output swing
     -
     -
     - 1.4
     - Vpp

Process corners are tt, ss (res and cap high) and ff (res and cap low) of the kit's models.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V
   * - inp, inn
     - input
     - amplifier inputs, the summing nodes of the residue stage
   * - outp, outn
     - output
     - differential output, common mode at vcm
   * - vcm
     - input
     - output common-mode reference
   * - clk
     - input
     - master clock
   * - rst_n
     - input
     - asynchronous active-low reset; holds ph1 high and ph2 low
   * - ph1, ph1_b
     - output
     - sampling phase and its complement, for the stage's sampling and reset switches
   * - ph2, ph2_b
     - output
     - amplification phase and its complement, for the stage's bottom-plate switches

Ports of boota_core
-------------------

boota_core is the drawn cell. Its pins are placed as the table gives, in the cell's own coordinates with
the origin at the lower-left corner (``make layout`` lists them in build/layout/boota_core.log). The first
number of a pair is for the first port named.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Pin (layer, centre in um)
     - Description
   * - vdd, vss
     - supply
     - metal2 (1.0, 115.3); metal1 (3.5, 0.3)
     - 1.62 V to 1.98 V
   * - inp, inn
     - input
     - metal3 (65.5, 0.3); (69.5, 0.3)
     - amplifier inputs
   * - outp, outn
     - output
     - metal3 (98.9, 0.3); (36.1, 0.3)
     - differential output
   * - vcm
     - input
     - metal3 (9.3, 115.3)
     - output common-mode reference
   * - ph1, ph1_b, ph2, ph2_b
     - input
     - metal3 (69.0, 115.3); (68.0, 115.3); (67.0, 115.3); (66.0, 115.3)
     - the CMFB's switch phases, from boota_sequencer
   * - vbn, vbp, vcn, vcp
     - input
     - metal3 (54.0, 0.3); (6.12, 0.3); (7.12, 0.3); (8.12, 0.3)
     - bias voltages, from boota_bias
   * - vrefn, vrefp
     - input
     - metal3 (32.8, 0.3); (35.0, 0.3)
     - the boosters' input levels from the replica stacks, from boota_bias
   * - cmfb_out
     - output
     - metal4 (67.5, 0.3)
     - the CMFB's output
   * - cmfb_in
     - input
     - metal3 (81.0, 0.3)
     - gates of the amplifier's steered sinks
   * - bn_outp, bn_outn
     - output
     - metal3 (104.2, 20.6); (30.8, 20.6)
     - outputs of the N boosters
   * - bn_gatep, bn_gaten
     - input
     - metal3 (103.3, 20.6); (31.7, 20.6)
     - gates of the NMOS cascodes
   * - bp_outp, bp_outn
     - output
     - metal3 (103.2, 70.98); (31.8, 70.98)
     - outputs of the P boosters
   * - bp_gatep, bp_gaten
     - input
     - metal3 (102.2, 70.98); (32.8, 70.98)
     - gates of the PMOS cascodes

boota (spice/boota.spice) connects boota_bias and boota_sequencer to the pins of the same names and makes
five joins:

.. list-table::
   :header-rows: 1

   * - Net of boota
     - Pins of boota_core joined
   * - cmfb
     - cmfb_out, cmfb_in
   * - bnp
     - bn_outp, bn_gatep
   * - bnn
     - bn_outn, bn_gaten
   * - bpp
     - bp_outp, bp_gatep
   * - bpn
     - bp_outn, bp_gaten

The drawn boota_core has these ten pins as separate pins, and its CMFB loop and four booster loops stay
open in metal until boota is drawn with them joined. An integrator who places the GDS of boota_core must
join each pair, since the cascode gates and the steered sinks' gates otherwise float. Each booster output
ends on metal3 about 1 um from the end of the gate line that it drives. LVS of the drawn core compares it
with spice/boota_core.spice, which is split the same way, so it cannot find a pair left open. Every figure
in this datasheet is simulated with the joins of spice/boota.spice made in the netlist.

Timing
------

A stage period is 16 master clocks (400 ns at 40 MHz). The sequencer counts the clock in slots 0 to 15 and
registers each phase on the clock edge that starts its slot:

.. list-table::
   :header-rows: 1

   * - Slots
     - ph1
     - ph2
     - Duration at 40 MHz
   * - 0 to 5
     - high
     - low
     - 150 ns, sampling
   * - 6
     - low
     - low
     - 25 ns, non-overlap
   * - 7 to 14
     - low
     - high
     - 200 ns, amplification
   * - 15
     - low
     - low
     - 25 ns, non-overlap

ph1_b and ph2_b are the exact complements of ph1 and ph2 from their own flip-flops. While rst_n is low the
count is 0, ph1 is high and ph2 is low; the first rising clock edge after release moves the count to slot 1.
The CMFB refreshes its capacitors only during ph2, so no refresh happens in reset or while the clock is
stopped. The outputs are valid 32 stage periods (12.8 us at 40 MHz) after every release of rst_n and every
restart of the clock, not after power-up: after release, the first period leaves the common-mode error as
it was and each later one removes a fifth of it.

Electrical characteristics
--------------------------

Every figure below comes from ``signoff run signoff/boota.toml``, the run that ``.ci/run`` makes (``make
test``), of this revision. The amplifier's figures are simulated on the extracted layout: boota_core from
its extracted netlist (capacitance, no wire resistance), with boota_bias and boota_sequencer as schematic and
gate-level netlists; signoff's own table marks those rows "met on the schematic" because the bias and the
sequencer have no layout. The model rows compare the real-number model in Icarus with the same transistors.
Each figure is the worst at its corner.

The gain rows run each process at the supply and temperature ends given, ss with res and cap high and ff
with them low:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Unit
     - tt
     - ss
     - ff
   * - DC gain at 1.62 V and 1.98 V, -40 C and 125 C
     - at least 85
     - dB
     - 95.7
     - 99.6
     - 90.6
   * - Least gain over the 1.4 Vpp swing at 1.62 V, -40 C and 125 C
     - at least 80
     - dB
     - 93.1
     - 97.0
     - 88.0
   * - DC gain at 1.62 V, -40 C and 125 C, 10 mismatch samples each
     - at least 85
     - dB
     - 95.0
     - 99.0
     - 89.8
   * - Least gain over swing at 1.62 V, -40 C and 125 C, 10 mismatch samples each
     - at least 80
     - dB
     - 92.2
     - 96.2
     - 87.2

The other rows run at the five corners:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Unit
     - tt_1v80_27
     - ss_1v62_m40
     - ss_1v62_125
     - ff_1v98_m40
     - ff_1v98_125
   * - Unity-gain frequency
     - at least 40
     - MHz
     - 98.8
     - 78.8
     - 74.8
     - 129.2
     - 122.0
   * - Phase margin
     - at least 60
     - deg
     - 66.4
     - 68.2
     - 68.5
     - 65.5
     - 64.9
   * - Common-mode loop phase margin
     - at least 45
     - deg
     - 88.5
     - 87.8
     - 88.2
     - 88.4
     - 88.1
   * - Least booster loop phase margin
     - at least 60
     - deg
     - 70.3
     - 71.4
     - 71.1
     - 71.2
     - 70.3
   * - Settling of a 1 Vpp step to 0.01%
     - at most 180
     - ns
     - 74.5
     - 95.3
     - 93.5
     - 59.1
     - 59.3
   * - Input-referred noise at 1 MHz
     - at most 20
     - nV/rtHz
     - 14.3
     - 13.4
     - 17.2
     - 12.5
     - 15.7
   * - Residue gain error of the clocked stage
     - at most 0.05
     - %
     - 0.0082
     - 0.0065
     - 0.0078
     - 0.012
     - 0.013
   * - Start-up after a supply ramp
     - at most 10
     - us
     - 4.75
     - 4.52
     - 4.70
     - 4.78
     - 4.73
   * - Start-up leg current once started
     - at most 1
     - %
     - 4.7e-07
     - 7.5e-10
     - 5.0e-05
     - 2.5e-09
     - 8.8e-05
   * - Model against transistors, 0.01% settling
     - at most 15
     - %
     - 0.160
     - 0.556
     - 0.923
     - 0.172
     - 0.082
   * - Model's own 0.01% settling
     - at most 180
     - ns
     - 74.4
     - 94.8
     - 92.6
     - 59.0
     - 59.3

At tt_1v80_27 alone, the clocked stage draws 0.843 mA from vdd (limit 1.6 mA), including the bias, the
boosters, the CMFB and the sequencer, and its residue gain error is 0.0082% (limit 0.05%). Over 30 mismatch
samples at tt_1v80_27 the input-referred offset has a sigma of 1.23 mV (stretch goal 2 mV, untrimmed; 0.996 mV
over the 100 samples of ``make mc``, whose first 30 are these), and the DC gain at ss_1v62_m40 is 101.1 dB
(stretch goal 95 dB).

The sequencer's rows are met in the same run: its testbench reports 0 failures and its reset test 0 unknown
outputs (Icarus, RTL and gate-level netlist), and its stock flow ends with 0 routing and design-rule
violations, 17.6 ns of worst setup slack and 0.18 ns of worst hold slack at 40 MHz with a 5% derate.

Noise
-----

The input-referred noise density of the open-loop amplifier is taken from .noise (row noise, limit
20 nV/rtHz at 1 MHz; figure 5). ngspice has no periodic noise analysis and its devices are silent in a
transient, so the noise of the clocked stage is an estimate: the density, multiplied by the stage's noise
gain 1/beta (beta = Cf over Cf, Cs and the summing node's own capacitance, from the model's parameter
file), through one closed-loop pole at beta times the unity-gain frequency, gives 233 uV to 353 uV rms at the
output over the five corners (``make plots``), 1.4 to 2.1 LSB of 13 bits over the 1.4 Vpp output. Most of it
is the thermal floor integrated over the closed-loop bandwidth, since the row limits only the density at
1 MHz. The sampling capacitors add their own kT/C, about 64 uV rms
differential for 2 pF on each side, which is the stage's and not the amplifier's.

Real-number model
-----------------

rtl/boota_model.sv is a real-number SystemVerilog model of the amplifier in its residue stage for the
chip's simulations:

.. code-block:: systemverilog

   boota_model #(.PARAMS("model/params/tt_1v80_27.txt")) amplifier (
     .ph1(ph1), .ph2(ph2), .vin(vin), .vout(vout));

ph1 samples vin (the differential voltage on the Cs bottom plates) and resets the output, ph2 amplifies, and
vout is the differential output in volts. The model holds the gain as a function of the differential output
(1/A at the seven levels of the swing bench), the slew current, a dominant pole, one booster doublet and a
second pole. Between phase edges it computes the output in closed form, so a run over the whole code range
takes seconds. Its parameters come from the model bench (``make model-check CORNER=...``), which fits them
from short runs of the extracted core at that corner, and are committed in model/params, one file per
corner. Nothing in the model is tuned by hand.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Description
   * - PARAMS
     - none
     - parameter file (or +boota_model_params=FILE)
   * - OFFSET_MV
     - 0
     - input-referred offset in mV (or +boota_model_offset_mv=MV, which takes precedence)
   * - SOURCE_KOHM
     - 0
     - source resistance to each Cs bottom plate in kOhm; 0 drives the plates directly
   * - CS_UNITS, CF_UNITS
     - 2, 1
     - Cs and Cf in unit capacitors
   * - UPDATE_NS
     - 0.1
     - interval of the vout updates between events; 0 updates vout at events only

The input offset comes from mismatch, which the fitted decks leave out, so it is set by the user and is zero
by default. Each parameter file gives its sigma as offset_sigma_mv: 0.996 mV, from 100 mismatch samples of
the offset bench on the extracted core at tt_1v80_27 (``make mc``, model/offset_sigma.txt), at every corner. A parameter file holds one ``name = number``
per line, and the model stops on any line that holds more.

The model's 0.01% settling time in the settle stage agrees with the transistors' within 0.5% at every
corner (row model_agreement, limit 15%; 0.08% to 0.92%). Step by step, over the four steps of the settle
stage, it agrees within 1.7% (row model_step_agreement, the project's own, limit 2%: 1.25% at tt_1v80_27,
0.56% at ss_1v62_m40, 0.92% at ss_1v62_125, 0.94% at ff_1v98_m40 and 1.64% at ff_1v98_125). Row model_params_current, also the project's own, holds the committed parameter files
within 0.1% of the model bench's own fit at each corner, so that they cannot go stale.

``make records`` runs the model over 8192 input levels from -0.35 V to 0.35 V at each corner (figure 7),
with no input offset and at plus and minus three sigma (2.99 mV). With no offset the residue gain error is
-0.003% to -0.009% and the worst transfer error 0.14 to 0.36 LSB of 13 bits over the 1.4 Vpp output
(doc/records.csv). At plus and minus three sigma the output moves by the offset over the feedback factor,
66 to 71 LSB, and the worst error after gain and offset stays within 0.011 LSB (doc/records_offset.csv). The
model leaves out the switches' charge injection and resistance, the common-mode loop and noise, so the
transistor stage's gain error (row function) is about twice the model's.

Sequencer
---------

boota_sequencer is synthesised by Yosys to sky130_fd_sc_hd cells (syn/boota_sequencer.ys), and every clocked
transistor bench simulates that netlist from the kit's cell SPICE. Its Icarus testbench checks every edge of
the four phases against a reference count, the non-overlap and the asynchronous reset, and drives the
model in the residue stage over seven inputs whose residues must be within 0.17 mV; the reset test reads
the outputs of the RTL and of the gate netlist after reset and fails on any unknown. The stock OpenROAD
flow on sky130hd routes it with no DRC or antenna violation in 414 um2 of cells (47 cells with taps), and
OpenSTA with a 5% derate gives 17.6 ns of setup slack at the slow corner and 0.18 ns of hold slack at the
fast one at 40 MHz (7.6 ns of setup slack at 80 MHz).

Plots
-----

Every plot is made by ``make plots`` (tools/datasheet_plots.py), which runs ``signoff sim
signoff/boota.toml ac swing settle noise --samples 0`` at the five corners and the model bench at
tt_1v80_27 and ss_1v62_m40, and names its run and its view in its footnote. "Extracted layout" means
boota_core from its extracted netlist with boota_bias and boota_sequencer as schematics.

.. image:: plots/gain_phase.png

Figure 2. Open-loop differential gain and phase at the five corners, bench ac, extracted layout.

.. image:: plots/gain_swing.png

Figure 3. Small-signal gain against the differential output at 1.62 V, bench swing at tt, ss and ff, -40 C
and 125 C, extracted layout.

.. image:: plots/settling.png

Figure 4. Distance of the differential output from its final value after the slower input step of the
gain-of-2 settle stage, with the 0.01% band, bench settle at the five corners, extracted layout.

.. image:: plots/noise.png

Figure 5. Input-referred noise density from .noise of the open-loop amplifier, bench noise at the five
corners, extracted layout. The clocked noise is an estimate.

.. image:: plots/model_settling.png

Figure 6. The real-number model in Icarus against the transistors in the settle stage, model bench at
tt_1v80_27 and ss_1v62_m40; the model's parameters are fitted from the extracted layout.

.. image:: plots/residue_error.png

Figure 7. Transfer error of the residue stage against code, ``make records`` from the model at the five
corners' parameter files.

The leaf schematics, exported from xschem by ``make plots``:

.. image:: plots/schematic_boota_amp.png

Figure 8. boota_amp.

.. image:: plots/schematic_boota_booster_n.png

Figure 9. boota_booster_n.

.. image:: plots/schematic_boota_booster_p.png

Figure 10. boota_booster_p.

.. image:: plots/schematic_boota_cmfb.png

Figure 11. boota_cmfb.

.. image:: plots/schematic_boota_bias.png

Figure 12. boota_bias.
