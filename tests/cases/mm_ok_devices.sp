* Each device kind of the macro, once with its mismatch and once with mm_ok=0
* Included after a header with the mismatch corner and a seed. Prints the current of every
* resistor, transistor and diode at a fixed bias, and the 1 MHz current of each capacitor.

Vbase base 0 0.75
Vgate_n gate_n 0 1.2
Vgate_p gate_p 0 -1.2

Vq_on q_on 0 1
Vq_off q_off 0 1
XQon q_on base 0 0 npn13G2 nx=1 selft=0
XQoff q_off base 0 0 npn13G2 nx=1 selft=0 mm_ok=0

Vn_on n_on 0 1
Vn_off n_off 0 1
XNon n_on gate_n 0 0 sg13_hv_nmos w=1u l=1u
XNoff n_off gate_n 0 0 sg13_hv_nmos w=1u l=1u mm_ok=0

Vp_on p_on 0 -1
Vp_off p_off 0 -1
XPon p_on gate_p 0 0 sg13_hv_pmos w=1u l=1u
XPoff p_off gate_p 0 0 sg13_hv_pmos w=1u l=1u mm_ok=0

Vr_on r_on 0 1
Vr_off r_off 0 1
XRon r_on 0 0 rppd w=0.5u l=20u
XRoff r_off 0 0 rppd w=0.5u l=20u mm_ok=0

Vc_on c_on 0 dc 0 ac 1
Vc_off c_off 0 dc 0 ac 1
XCon c_on 0 cap_cmim w=30u l=30u
XCoff c_off 0 cap_cmim w=30u l=30u mm_ok=0

.control
op
let q_on = i(Vq_on)
let q_off = i(Vq_off)
let n_on = i(Vn_on)
let n_off = i(Vn_off)
let p_on = i(Vp_on)
let p_off = i(Vp_off)
let r_on = i(Vr_on)
let r_off = i(Vr_off)
print q_on q_off n_on n_off p_on p_off r_on r_off
ac lin 1 1meg 1meg
let c_on = mag(i(Vc_on))
let c_off = mag(i(Vc_off))
print c_on c_off
.endc
