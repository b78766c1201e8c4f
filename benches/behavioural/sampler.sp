* sampler, behavioural
* Tracks while ref_s is high; the pump's gm follows the steered current iss.
.subckt sampler vdd vss in_p in_n ref_s ref_sb pulse iss hold vctrl
Vsense vdd iss 0
Strack_p in_p held_p ref_s vss sampler_switch
Strack_n in_n held_n ref_s vss sampler_switch
Chold_p held_p vss 5f
Chold_n held_n vss 5f
Bpump vss vctrl i = -{beh_tail}*i(Vsense)*tanh({beh_gm_per_a}*i(Vsense)*v(held_p,held_n)/({beh_tail}*i(Vsense)+1e-12))*u(v(pulse)-0.35)*(1-u(v(hold)-0.35))
.model sampler_switch sw(vt={vdd/2} vh=0 ron=200 roff=1e12)
.ends sampler
