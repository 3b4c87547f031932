boota input-referred noise from .noise across the differential output, sequencer held in reset
.include boota_open.spice
.include nodeset_open.spice
.include servo.spice
.include stage_load.spice

* the noise analysis adds source and drain resistance nodes to the devices and finds its own operating
* point, which gmin stepping reaches at ss_1v62_125 only from 1e-11 S (100 GOhm per junction, far below
* the outputs' own 40 nS)
.options gmin=1e-11

vdd vdd 0 {vdd}
vcm vcm 0 0.8
vclk clk 0 0
vrst rst_n 0 0
vcmi cmi 0 1.2

* differential input with the output servo, which acts only at dc
vac ac 0 dc 0 ac 1
einp inp cmi vol='0.5*v(corr) + 0.5*v(ac)'
einn inn cmi vol='-0.5*v(corr) - 0.5*v(ac)'
xservo outp outn 0 corr servo_dm

* cm servo
vbnref vbnref 0 0.7
xservocm outp outn vcm vbnref 0 cmfb servo_cm

xdut vdd 0 inp inn outp outn vcm clk rst_n cmfb vbn ph1 ph1_b ph2 ph2_b boota_open

* next stage on each output: 2 pF, then cf in series with cs
xloadp outp next_stage
xloadn outn next_stage
xfeedp outp feedback_load
xfeedn outn feedback_load

.control
* vbnref from a first operating point
op
let vbn_op = v(vbn)
alter vbnref dc = $&vbn_op

op
let vocm = 0.5*(v(outp)+v(outn))
echo "vocm_v = $&vocm"
* one point at 1 MHz, since meas does not work on noise analysis
noise v(outp,outn) vac lin 1 1e6 1e6
let vn_1mhz_nv = inoise_spectrum*1e9
let vout_1mhz_nv = onoise_spectrum*1e9
echo "vout_1mhz_nv = $&vout_1mhz_nv"
echo "vn_1mhz_nv = $&vn_1mhz_nv"

* spectrum for the datasheet plot, after the row's own point. The sweep leaves its integrated-noise
* plot current, and the spectrum is the plot before it.
noise v(outp,outn) vac dec 10 1e3 1e9
setplot previous
let vn_nv = inoise_spectrum*1e9
set wr_singlescale
set wr_vecnames
wrdata noise.dat vn_nv
.endc
.end
