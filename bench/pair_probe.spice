* one side of an input pair at its tail current, and its twin for matching; the deck defines the
* candidate subcircuit and the parameters avt (mV um, the kit's threshold mismatch) and area (um2)
.param vicm=1.2
.param ipair=100u
vfold fold 0 {vdd-0.26}
vg gate 0 dc {vicm} ac 1
vcurrent current 0 {ipair}
vavt avt 0 {avt}
vsigma sigma 0 {avt/sqrt(area)}

* drain at the folding node's level at dc, and on a noiseless 10 Ohm at ac, so its current is gm times
* the gate voltage
xa drain gate tail 0 candidate
ldrain fold drain 1e6
rload drain fold 10 noisy=0
itail tail 0 {ipair}
ctail tail 0 1

xb fold gate twin 0 candidate
itwin twin 0 {ipair}
ctwin twin 0 1

.control
op
let vgs = v(gate) - v(tail)
let tail_v = v(tail)
let vicm_needed = vgs + 0.2
let dvgs_mv = 1000*(v(tail) - v(twin))
let avt_mv_um = v(avt)
let sigma_vt_mv = v(sigma)
let ibias = v(current)
set ibias = $&ibias
echo "vgs_v = $&vgs"
echo "tail_v = $&tail_v"
echo "vicm_needed_v = $&vicm_needed"
echo "dvgs_mv = $&dvgs_mv"
echo "avt_mv_um = $&avt_mv_um"
echo "sigma_vt_mv = $&sigma_vt_mv"

* gate capacitance with source and drain held at ac ground
ac dec 10 1e3 1e7
let gm = mag(v(drain))/10
let cin = -imag(i(vg))/(2*pi*frequency)
meas ac gm_s find gm at=1e3
meas ac cin_f find cin at=1e6
let gm_id = gm_s/$ibias
let cin_ff = 1e15*cin_f
echo "gm_id = $&gm_id"
echo "cin_ff = $&cin_ff"

* the drain current noise referred to the gate, thermal and flicker
noise v(drain) vg lin 1 1e6 1e6
setplot noise1
let vn_1mhz_nv = 1e9*inoise_spectrum
echo "vn_1mhz_nv = $&vn_1mhz_nv"
.endc
