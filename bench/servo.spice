* dc servos of the open-loop testbenches: each drives through a large inductor, so it holds the operating
* point and passes nothing at the frequencies of an ac or noise analysis

* differential: corr is the input correction that holds outp minus outn at target
.subckt servo_dm outp outn target corr
edrive drive 0 vol='-2000*(v(outp)-v(outn)-v(target))'
ldrive drive corr 1e12
chold corr 0 1
.ends servo_dm

* common mode: output cm minus the cmfb node held at vcm minus vbn, less shift, which is the charge the
* refresh leaves on cs; vbnref carries vbn from a first operating point, because the live vbn node in the
* servo stops gmin stepping
.subckt servo_cm outp outn vcm vbnref shift cmfb
edrive drive 0 vol='0.5*(v(outp)+v(outn)) - v(vcm) + v(vbnref) - v(shift)'
ldrive drive cmfb 1e12
.ends servo_cm
