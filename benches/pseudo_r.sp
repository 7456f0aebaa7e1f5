* kenit pseudo_r: corner frequency of each pseudo-resistor path at its own DC point, with init released
.include benches/loads.inc
* ngspice's 1 pS gmin across every junction would swamp the pseudo-resistors.
.options gmin=1e-15
vecho vin_src 0 dc 0
rsrc vin_src vin 1k
xvcm vdd 0 ibn_vcm vref vsplit vcm_rst vcm_rst 0 0 vdd 0 vdd vcm
xinv vdd 0 vin vsplit init init_b ibn_inv vneg vneg split_inv
xnoninv vdd 0 vin vsplit init init_b ibn_noninv vpos vpos split_noninv
xfollow vdd 0 vint ibn_out 0 vout follower

* HELD LEVELS
* Each held node sits pr_mv from the node that its init switch joins it to, as just after the release.
* Left to leakage alone it would creep over seconds to hundreds of mV away, which no measurement sees.
* The inductors carry that DC level and are open at 10 Hz.
.param pr_mv=3
lhold_inv xinv.sum hold_inv 1e15
vhold_inv hold_inv vneg dc {pr_mv*1m}
lhold_noninv xnoninv.hi hold_noninv 1e15
vhold_noninv hold_noninv vsplit dc {pr_mv*1m}
lhold_gp xcore.xsqr.gp hold_gp 1e15
vhold_gp hold_gp ibp_rep dc {pr_mv*1m}
lhold_gn xcore.xsqr.gn hold_gn 1e15
vhold_gn hold_gn ibp_rep dc {pr_mv*1m}

* AC current into each held node, one at a time
* The sink gates in rep have no pseudo-resistor, because the null sets them in every measurement.
iinj_inv 0 xinv.sum dc 0 ac 0
iinj_noninv 0 xnoninv.hi dc 0 ac 0
iinj_gp 0 xcore.xsqr.gp dc 0 ac 0
iinj_gn 0 xcore.xsqr.gn dc 0 ac 0

.control
* CORNER OF EACH PATH
* With 1 A injected at 10 Hz the admittance is G + j*2*pi*10*C, so the corner G/(2*pi*C) is 10 Hz
* times Re/Im. Each ac run makes a new plot, so the corners are carried to the end as variables.
alter @iinj_inv[acmag] = 1
ac lin 1 10 10
let y = 1/(v(xinv.sum) - v(vneg))
let inv_r_gohm = 1e-9/real(y)
let inv_c_pf = 1e12*imag(y)/(2*pi*10)
let inv_corner_hz = 10*real(y)/imag(y)
print inv_r_gohm inv_c_pf inv_corner_hz
set inv_hz = $&inv_corner_hz
alter @iinj_inv[acmag] = 0

alter @iinj_noninv[acmag] = 1
ac lin 1 10 10
let y = 1/v(xnoninv.hi)
let noninv_r_gohm = 1e-9/real(y)
let noninv_c_pf = 1e12*imag(y)/(2*pi*10)
let noninv_corner_hz = 10*real(y)/imag(y)
print noninv_r_gohm noninv_c_pf noninv_corner_hz
set noninv_hz = $&noninv_corner_hz
alter @iinj_noninv[acmag] = 0

alter @iinj_gp[acmag] = 1
ac lin 1 10 10
let y = 1/v(xcore.xsqr.gp)
let pair_p_r_gohm = 1e-9/real(y)
let pair_p_c_pf = 1e12*imag(y)/(2*pi*10)
let pair_p_corner_hz = 10*real(y)/imag(y)
print pair_p_r_gohm pair_p_c_pf pair_p_corner_hz
set pair_p_hz = $&pair_p_corner_hz
alter @iinj_gp[acmag] = 0

alter @iinj_gn[acmag] = 1
ac lin 1 10 10
let y = 1/v(xcore.xsqr.gn)
let pair_n_r_gohm = 1e-9/real(y)
let pair_n_c_pf = 1e12*imag(y)/(2*pi*10)
let pair_n_corner_hz = 10*real(y)/imag(y)
print pair_n_r_gohm pair_n_c_pf pair_n_corner_hz
set pair_n_hz = $&pair_n_corner_hz
alter @iinj_gn[acmag] = 0

* WORST PATH
let pr_corner_hz = $inv_hz
let corner = $noninv_hz
if corner > pr_corner_hz
  let pr_corner_hz = corner
end
let corner = $pair_p_hz
if corner > pr_corner_hz
  let pr_corner_hz = corner
end
let corner = $pair_n_hz
if corner > pr_corner_hz
  let pr_corner_hz = corner
end
print pr_corner_hz
.endc
.end
