LEONS comparator noise and energy
* ------------------------------------------------------------------------------
* cmp_noise.sp  comparator noise estimate and energy a decision
* ------------------------------------------------------------------------------
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so vn_uv is an estimate from .noise. A clocked copy of the core
* decides every 25 ns, with CLKC low for 5 ns between decisions as in a
* conversion, until its refreshed tails have settled, and gives the
* operating point halfway through the preamplifier's integration window (CLKC
* rise to the first fall of the latch nodes). A second copy is frozen there
* (outputs DP, DN and the three pair sources held by sources) and its output
* current noise, referred to the residue input, is weighted by the sinc^2
* response of a window of that length and integrated from 1 kHz. Later stages
* are not included.

.param tper=25n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd  vdd  0 {vdd}
vdrv vdrv 0 {vdd}
vcms vcmr 0 {vcm}
rcm  vcmr vcm 10

* ------------------------------------------------------------------------------
* Clocked core
* ------------------------------------------------------------------------------
* residue +1 mV, integrators at VCM
vtp tps 0 {vcm+0.5m}
vtn tns 0 {vcm-0.5m}
rtp tps topp 200
rtn tns topn 200
r1p vcm v1p 1k
r1n vcm v1n 1k
r2p vcm v2p 1k
r2n vcm v2n 1k

* controls from kit cells
xlo  vdrv 0 0 vdrv vdrv lo sky130_fd_sc_hd__inv_2
vclk ck 0 pulse({vdd} 0 2n 0.2n 0.2n {tper-5n} {tper})
rclk ck ckr 1k
xclk ckr 0 0 vdrv vdrv clkc sky130_fd_sc_hd__inv_2

xtr vdd 0 vcm topp topn v1p v1n v2p v2n lo lo lo clkc lo outp outn rdy leons_core

* Tails start near their settled level, which the first twelve decisions reach.
.ic v(xtr.xcmp.t0)=1.3 v(xtr.xcmp.t1)=1.3 v(xtr.xcmp.t2)=1.3

* next-stage loads
xbp outp 0 0 vdrv vdrv bp sky130_fd_sc_hd__buf_1
xbn outn 0 0 vdrv vdrv bn sky130_fd_sc_hd__buf_1
xbr rdy  0 0 vdrv vdrv br sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Frozen core
* ------------------------------------------------------------------------------
vfdd fdd 0 {vdd}
vfin ftp vcm dc 0 ac 1
xfz fdd 0 vcm ftp vcm vcm vcm vcm vcm 0 0 0 fdd 0 fop fon frdy leons_core
vhp xfz.xcmp.dp hp 0
vhn xfz.xcmp.dn hn 0
vbp hp 0 0.3
vbn hn 0 0.3
vb0 xfz.xcmp.s0 0 1.3
vb1 xfz.xcmp.s1 0 1.3
vb2 xfz.xcmp.s2 0 1.3

* differential output current as a voltage, 1 V per mA
hsp sp sn vhp 1k
hsn sn 0  vhn -1k

.control
tran 20p 502n

* ------------------------------------------------------------------------------
* Window and energy
* ------------------------------------------------------------------------------
* decision 19, and the charge of decisions 16 to 20
meas tran tck when v(clkc)=0.9 rise=19
let latch = v(xtr.xcmp.a) + v(xtr.xcmp.b)
let level = 1.8*v(vdd)[0]
set levelv = $&level
meas tran treg when latch=$levelv fall=19
meas tran trdy when v(rdy)=0.9 rise=19
let window = treg - tck
let middle = tck + window/2
set middlev = $&middle
meas tran vs0 find v(xtr.xcmp.s0) at=$middlev
meas tran vs1 find v(xtr.xcmp.s1) at=$middlev
meas tran vs2 find v(xtr.xcmp.s2) at=$middlev
meas tran vdpm find v(xtr.xcmp.dp) at=$middlev
meas tran vdnm find v(xtr.xcmp.dn) at=$middlev

let ivdd = -i(vdd)
meas tran qdd integ ivdd from=377n to=502n
let e_pj = qdd*v(vdd)[0]/5*1e12
let tw_ns = window*1e9
let tdec_ns = (trdy - tck)*1e9
print tw_ns tdec_ns e_pj

* ------------------------------------------------------------------------------
* Noise at the frozen point
* ------------------------------------------------------------------------------
let vout = (vdpm + vdnm)/2
alter vbp dc = vout
alter vbn dc = vout
alter vb0 dc = vs0
alter vb1 dc = vs1
alter vb2 dc = vs2
set windowv = $&window
noise v(sp) vfin dec 20 1k 100g
setplot previous
let x = pi*frequency*$windowv
let weight = (sin(x)/x)^2
let density = inoise_spectrum^2*weight
let points = length(frequency)
let total = 0
let k = 1
while k < points
  let total = total + 0.5*(density[k] + density[k-1])*(frequency[k] - frequency[k-1])
  let k = k + 1
end
let vn_uv = sqrt(total)*1e6
print vn_uv
.endc
.end
