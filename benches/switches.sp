switch bench: on-resistance of each integrator switch at its operating level
* Each line copies the size of a switch in int1 or int2 and biases it at the
* level its node sits at. A 1 mV drop gives the on-resistance, and the load
* that the switch settles gives the time constant.

vdda vdda 0 {vdd}
vss vss 0 0

.subckt nsw n op=0 w=1u
va n 0 {op}
vb nb 0 {op + 1m}
xm n g nb 0 sg13_lv_nmos w={w} l=0.13u ng=1 m=1
vg g 0 {vdd}
.ends
.subckt tgate n op=0 w=1u
va n 0 {op}
vb nb 0 {op + 1m}
xn n g nb 0 sg13_lv_nmos w={w} l=0.13u ng=1 m=1
xp nb 0 n vp sg13_lv_pmos w={w} l=0.13u ng=1 m=1
vg g 0 {vdd}
vp vp 0 {vdd}
.ends
.subckt psw n op=0 w=1u l=0.13u
va n 0 {op}
vb nb 0 {op - 1m}
xp nb 0 n vp sg13_lv_pmos w={w} l={l} ng=1 m=1
vp vp 0 {vdd}
.ends

* INT1
x1_mxs n1 nsw op=0.35 w=2u
x1_mhs n2 nsw op=0.35 w=1u
x1_msv n3 tgate op=0.55 w=8u
x1_msr n4 nsw op=0.3 w=4u
x1_mcr n5 nsw op=0.3 w=2u
x1_mcg n6 nsw op=0 w=2u
x1_myr n7 nsw op=0.3 w=8u
x1_myg n8 nsw op=0 w=8u
x1_mpre n9 psw op={vdd} w=4u
x1_mrs n10 tgate op=0.55 w=4u
x1_maz n11 nsw op=0.45 w=0.3u

* INT2
x2_mxs n21 nsw op=0.35 w=1u
x2_msv n22 tgate op=0.55 w=3u
x2_m12v n23 tgate op=0.55 w=4u
x2_m12r n24 tgate op=0.55 w=4u
x2_myr n25 nsw op=0.3 w=2u
x2_mrs n26 tgate op=0.55 w=2u
x2_maz n27 nsw op=0.45 w=0.3u

.control
set num_threads=1
op
* load each switch settles, in pF
let names = vector(18)
let r = vector(18)
let c = vector(18)
let r[0] = 1m/abs(i(v.x1_mxs.va))
let c[0] = 5.6
let r[1] = 1m/abs(i(v.x1_mhs.va))
let c[1] = 2.5
let r[2] = 1m/abs(i(v.x1_msv.va))
* Cs alone: the pad capacitance sits on the source side of the switch
let c[2] = 1.2
let r[3] = 1m/abs(i(v.x1_msr.va))
let c[3] = 1.2
let r[4] = 1m/abs(i(v.x1_mcr.va))
let c[4] = 0.5
let r[5] = 1m/abs(i(v.x1_mcg.va))
let c[5] = 0.5
let r[6] = 1m/abs(i(v.x1_myr.va))
let c[6] = 3.0
let r[7] = 1m/abs(i(v.x1_myg.va))
let c[7] = 3.0
let r[8] = 1m/abs(i(v.x1_mpre.va))
let c[8] = 3.1
let r[9] = 1m/abs(i(v.x1_mrs.va))
let c[9] = 4.4
let r[10] = 1m/abs(i(v.x1_maz.va))
let c[10] = 0.12
let r[11] = 1m/abs(i(v.x2_mxs.va))
let c[11] = 1.8
let r[12] = 1m/abs(i(v.x2_msv.va))
let c[12] = 0.3
let r[13] = 1m/abs(i(v.x2_m12v.va))
let c[13] = 0.4
let r[14] = 1m/abs(i(v.x2_m12r.va))
let c[14] = 0.4
let r[15] = 1m/abs(i(v.x2_myr.va))
let c[15] = 0.75
let r[16] = 1m/abs(i(v.x2_mrs.va))
let c[16] = 1.0
let r[17] = 1m/abs(i(v.x2_maz.va))
let c[17] = 0.06
let tau = r*c*1e-3
* the reset switches settle during the wake and start phases, 15 CLK long
let tau_reset_max_ns = max(tau[9], tau[16])
let tau[9] = 0
let tau[16] = 0
let r_vin_kohm = r[2]/1000
let r_vo1_reset_kohm = r[9]/1000
let r_c12_kohm = r[13]/1000
let r_az_kohm = r[10]/1000
let r_max_kohm = vecmax(r)/1000
let tau_sample_max_ns = vecmax(tau)
echo "r_vin_kohm = $&r_vin_kohm"
echo "r_vo1_reset_kohm = $&r_vo1_reset_kohm"
echo "r_c12_kohm = $&r_c12_kohm"
echo "r_az_kohm = $&r_az_kohm"
echo "r_max_kohm = $&r_max_kohm"
echo "tau_sample_max_ns = $&tau_sample_max_ns"
echo "tau_reset_max_ns = $&tau_reset_max_ns"
.endc
.end
