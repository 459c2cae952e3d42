LEONS comparator noise and energy
* ------------------------------------------------------------------------------
* cmp_noise.sp  comparator noise of every stage, energy a decision
* ------------------------------------------------------------------------------
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so vn_uv is an estimate from .noise. Two copies of the core, each
* clocked by its own clock generator, decide at residues of +resid and -resid.
* Their 19th decision gives each stage's window, its levels halfway through
* the window and, from the difference of the copies, the gain from the residue
* to the stage's input. A frozen copy of the core is then set to each stage's
* levels in turn and run through .noise, and each stage is referred to the
* residue through its gain. vn_uv is the root sum of squares of the stages.

.param resid=2m

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Each clocked core has its own supply for its energy. Clock generators,
* drivers and loads run from vdrv.
vddpos vddpos 0 {vdd}
vddneg vddneg 0 {vdd}
vdrv   vdrv   0 {vdd}
vcms   vcmr   0 {vcm}
rcm    vcmr   vcm 10

* ------------------------------------------------------------------------------
* Residues
* ------------------------------------------------------------------------------
* Each top plate is fed through 1 kohm onto a MIM of 1.1 pF, about the CDAC's
* capacitance on it, so the residue pair sees its own kickback as in a
* conversion. V1 and V2 sit at VCM through 1 kohm, S1 and S2 open.
vtppos tppos 0 {vcm+resid/2}
vtnpos tnpos 0 {vcm-resid/2}
vtpneg tpneg 0 {vcm-resid/2}
vtnneg tnneg 0 {vcm+resid/2}

.subckt top_plate source top
r1 source top 1k
xc1 top 0 sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4
.ends top_plate

xtppos tppos topppos top_plate
xtnpos tnpos topnpos top_plate
xtpneg tpneg toppneg top_plate
xtnneg tnneg topnneg top_plate

r1ppos vcm v1ppos 1k
r1npos vcm v1npos 1k
r2ppos vcm v2ppos 1k
r2npos vcm v2npos 1k
r1pneg vcm v1pneg 1k
r1nneg vcm v1nneg 1k
r2pneg vcm v2pneg 1k
r2nneg vcm v2nneg 1k

* ------------------------------------------------------------------------------
* Clock generators
* ------------------------------------------------------------------------------
* The logic drops CEN when RDY rises and raises it when RDY falls, through the
* bridges' 3 ns and a kit buffer. Six kit delay gates of about 0.42 ns at
* tt_1v80_27 stand for that delay here, scaling with the corner as gates do.
* HOLD keeps CEN low for the first 5 ns, as the logic does in reset, because
* the loop through RDY and CLKC has no operating point of its own.
.subckt logic_delay rdy hold cen vdd
xin  rdy 0 0 vdd vdd r0 sky130_fd_sc_hd__buf_1
xd1  r0  0 0 vdd vdd r1 sky130_fd_sc_hd__dlygate4sd3_1
xd2  r1  0 0 vdd vdd r2 sky130_fd_sc_hd__dlygate4sd3_1
xd3  r2  0 0 vdd vdd r3 sky130_fd_sc_hd__dlygate4sd3_1
xd4  r3  0 0 vdd vdd r4 sky130_fd_sc_hd__dlygate4sd3_1
xd5  r4  0 0 vdd vdd r5 sky130_fd_sc_hd__dlygate4sd3_1
xd6  r5  0 0 vdd vdd r6 sky130_fd_sc_hd__dlygate4sd3_1
xout r6 hold 0 0 vdd vdd cen sky130_fd_sc_hd__nor2_2
.ends logic_delay

vhold holds 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)
rhold holds holdr 1k
xhold holdr 0 0 vdrv vdrv hold sky130_fd_sc_hd__buf_2

* TRKT, SREQ, S1, S2, RST low
xlo vdrv 0 0 vdrv vdrv lo sky130_fd_sc_hd__inv_2

xcenpos rdypos hold cenpos vdrv logic_delay
xcenneg rdyneg hold cenneg vdrv logic_delay
xcgpos vdrv 0 lo trkpos cenpos rdypos clkcpos forcepos lo sackpos leons_clkgen
xcgneg vdrv 0 lo trkneg cenneg rdyneg clkcneg forceneg lo sackneg leons_clkgen

* ------------------------------------------------------------------------------
* Clocked cores
* ------------------------------------------------------------------------------
xpos vddpos 0 vcm topppos topnpos v1ppos v1npos v2ppos v2npos lo lo lo clkcpos forcepos outppos outnpos rdypos leons_core
xneg vddneg 0 vcm toppneg topnneg v1pneg v1nneg v2pneg v2nneg lo lo lo clkcneg forceneg outpneg outnneg rdyneg leons_core

* Tails start near their settled level, which the first twelve decisions reach.
.ic v(xpos.xcmp.t0)=1.3 v(xpos.xcmp.t1)=1.3 v(xpos.xcmp.t2)=1.3
.ic v(xneg.xcmp.t0)=1.3 v(xneg.xcmp.t1)=1.3 v(xneg.xcmp.t2)=1.3

* loads of the converter's top level
xbppos outppos 0 0 vdrv vdrv bppos sky130_fd_sc_hd__buf_1
xbnpos outnpos 0 0 vdrv vdrv bnpos sky130_fd_sc_hd__buf_1
xbspos sackpos 0 0 vdrv vdrv bspos sky130_fd_sc_hd__buf_1
xbpneg outpneg 0 0 vdrv vdrv bpneg sky130_fd_sc_hd__buf_1
xbnneg outnneg 0 0 vdrv vdrv bnneg sky130_fd_sc_hd__buf_1
xbsneg sackneg 0 0 vdrv vdrv bsneg sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Frozen core, deciding
* ------------------------------------------------------------------------------
* CLKC is high, so ENB is low. DP, DN, the pair sources, VM, IP, IN, A and B
* are held by sources set to one stage's levels at a time, because in the
* transient they are capacitor nodes still charging. Differential currents are
* read as voltages, 1 V per mA.
vfdd fdd 0 {vdd}
vacpre ftp vcm dc 0 ac 1
xfz fdd 0 vcm ftp vcm vcm vcm vcm vcm 0 0 0 fdd 0 fop fon frdy leons_core

* preamplifier outputs and pair sources
vacmid xfz.xcmp.dp fdp dc 0 ac 0
vdp fdp 0 0.3
vdn xfz.xcmp.dn 0 0.3
vs0 xfz.xcmp.s0 0 1.3
vs1 xfz.xcmp.s1 0 1.3
vs2 xfz.xcmp.s2 0 1.3

* middle stage tail and outputs
vvm xfz.xcmp.vm 0 1.6
vaclatch xfz.xcmp.ip fip dc 0 ac 0
vip fip 0 0.25
vin xfz.xcmp.in 0 0.25

* latch nodes above the input pair
va xfz.xcmp.a 0 1.8
vb xfz.xcmp.b 0 1.8

hpre     outpre   pren   vdp 1k
hpren    pren     0      vdn -1k
hmid     outmid   midn   vip 1k
hmidn    midn     0      vin -1k
hlat     outlatch latchn va  1k
hlatn    latchn   0      vb  -1k

* ------------------------------------------------------------------------------
* Frozen core, in reset
* ------------------------------------------------------------------------------
* CLKC is low, so DP, DN, IP and IN sit on their reset switches. The tails and
* pair sources are held, the sources at VCM, so that the pairs are off as they
* are once a decision has drawn their sources down.
vacrst frt vcm dc 0 ac 1
xrs fdd 0 vcm frt vcm vcm vcm vcm vcm 0 0 0 0 0 rop ron rrdy leons_core
vr0 xrs.xcmp.t0 0 1.3
vr1 xrs.xcmp.t1 0 1.3
vr2 xrs.xcmp.t2 0 1.3
vq0 xrs.xcmp.s0 0 {vcm}
vq1 xrs.xcmp.s1 0 {vcm}
vq2 xrs.xcmp.s2 0 {vcm}

.save v(vdrv) v(tppos) v(tnpos) i(vddpos) i(vddneg)
.save v(clkcpos) v(rdypos) v(forcepos) v(clkcneg) v(rdyneg) v(forceneg)
.save v(xpos.xcmp.enb) v(xpos.xcmp.dp) v(xpos.xcmp.dn) v(xpos.xcmp.ip)
.save v(xpos.xcmp.in) v(xpos.xcmp.a) v(xpos.xcmp.b) v(xpos.xcmp.x)
.save v(xpos.xcmp.y) v(xpos.xcmp.vm) v(xpos.xcmp.s0) v(xpos.xcmp.s1)
.save v(xpos.xcmp.s2) v(xpos.xcmp.t0) v(xpos.xcmp.t1) v(xpos.xcmp.t2)
.save v(xneg.xcmp.enb) v(xneg.xcmp.dp) v(xneg.xcmp.dn) v(xneg.xcmp.ip)
.save v(xneg.xcmp.in) v(xneg.xcmp.a) v(xneg.xcmp.b) v(xneg.xcmp.x)
.save v(xneg.xcmp.y) v(xneg.xcmp.vm) v(xneg.xcmp.s0) v(xneg.xcmp.s1)
.save v(xneg.xcmp.s2) v(xneg.xcmp.t0) v(xneg.xcmp.t1) v(xneg.xcmp.t2)
.save i(vdp) i(vdn) i(vs0) i(vs1) i(vs2) i(vvm) i(vip) i(vin) i(va) i(vb)
.save v(xfz.xcmp.x) v(xfz.xcmp.y) v(xfz.xcmp.enb) v(frdy)

.control
* 21 decisions take under 800 ns at every corner
tran 20p 900n

let half = v(vdrv)[0]/2
set vh = $&half
let level = 1.8*v(vdrv)[0]
set vreg = $&level

* ------------------------------------------------------------------------------
* Windows of decision 19
* ------------------------------------------------------------------------------
*   preamplifier   CLKC rise to ENB fall
*   middle stage   ENB fall until the first of IP and IN reaches 0.4 V
*   latch          end of the middle stage's window until A + B has fallen
*                  by a tenth of 2 VDD
* The middle stage hands over at 0.4 V. The latch pair draws under 0.1 uA
* there and a tenth of its final current only near 0.92 V (the gm/ID tables,
* L = 0.5 um, at every corner), so the earlier level gives the middle stage
* the shorter window and the larger noise, and leaves the pair's whole
* conduction to the latch's window.
let firstpos = (v(xpos.xcmp.ip) + v(xpos.xcmp.in) + abs(v(xpos.xcmp.ip) - v(xpos.xcmp.in)))/2
let firstneg = (v(xneg.xcmp.ip) + v(xneg.xcmp.in) + abs(v(xneg.xcmp.ip) - v(xneg.xcmp.in)))/2
let latchpos = v(xpos.xcmp.a) + v(xpos.xcmp.b)
let latchneg = v(xneg.xcmp.a) + v(xneg.xcmp.b)

meas tran tckpos when v(clkcpos)=$vh rise=19
meas tran tckneg when v(clkcneg)=$vh rise=19
set atckpos = $&tckpos
set atckneg = $&tckneg
meas tran tenbpos when v(xpos.xcmp.enb)=$vh fall=1 td=$atckpos
meas tran tenbneg when v(xneg.xcmp.enb)=$vh fall=1 td=$atckneg
set atenbpos = $&tenbpos
set atenbneg = $&tenbneg
meas tran tippos when firstpos=0.4 rise=1 td=$atenbpos
meas tran tipneg when firstneg=0.4 rise=1 td=$atenbneg
meas tran tregpos when latchpos=$vreg fall=1 td=$atckpos
meas tran tregneg when latchneg=$vreg fall=1 td=$atckneg
meas tran trdypos when v(rdypos)=$vh rise=1 td=$atckpos
meas tran trdyneg when v(rdyneg)=$vh rise=1 td=$atckneg

let tw_pre = (tenbpos - tckpos + tenbneg - tckneg)/2
let tw_mid = (tippos - tenbpos + tipneg - tenbneg)/2
let tw_latch = (tregpos - tippos + tregneg - tipneg)/2
let tw_pre_ns = tw_pre*1e9
let tw_mid_ns = tw_mid*1e9
let tw_latch_ns = tw_latch*1e9
let tdec_ns = (trdypos - tckpos + trdyneg - tckneg)/2*1e9
print tw_pre_ns tw_mid_ns tw_latch_ns tdec_ns

* no decision of the run may be forced
meas tran forcepos max v(forcepos)
meas tran forceneg max v(forceneg)
let forced = (forcepos gt $vh) + (forceneg gt $vh)
print forced

* ------------------------------------------------------------------------------
* Levels and gains halfway through each window
* ------------------------------------------------------------------------------
* Each copy is read halfway through its own windows. Levels are the mean of
* the two copies, and gains their difference over twice the residue, so the
* comparator's offset cancels.
let instant = (tckpos + tenbpos)/2
set prepos = $&instant
let instant = (tckneg + tenbneg)/2
set preneg = $&instant
let instant = (tenbpos + tippos)/2
set midpos = $&instant
let instant = (tenbneg + tipneg)/2
set midneg = $&instant
let instant = (tippos + tregpos)/2
set latpos = $&instant
let instant = (tipneg + tregneg)/2
set latneg = $&instant

let dpp = (v(xpos.xcmp.dp) + v(xpos.xcmp.dn))/2
let dpn = (v(xneg.xcmp.dp) + v(xneg.xcmp.dn))/2
let ddp = v(xpos.xcmp.dp) - v(xpos.xcmp.dn)
let ddn = v(xneg.xcmp.dp) - v(xneg.xcmp.dn)
let ipp = (v(xpos.xcmp.ip) + v(xpos.xcmp.in))/2
let ipn = (v(xneg.xcmp.ip) + v(xneg.xcmp.in))/2
let dip = v(xpos.xcmp.ip) - v(xpos.xcmp.in)
let din = v(xneg.xcmp.ip) - v(xneg.xcmp.in)
let abp = (v(xpos.xcmp.a) + v(xpos.xcmp.b))/2
let abn = (v(xneg.xcmp.a) + v(xneg.xcmp.b))/2

meas tran pre_dpp find dpp at=$prepos
meas tran pre_dpn find dpn at=$preneg
meas tran pre_s0p find v(xpos.xcmp.s0) at=$prepos
meas tran pre_s0n find v(xneg.xcmp.s0) at=$preneg
meas tran pre_s1p find v(xpos.xcmp.s1) at=$prepos
meas tran pre_s1n find v(xneg.xcmp.s1) at=$preneg
meas tran pre_s2p find v(xpos.xcmp.s2) at=$prepos
meas tran pre_s2n find v(xneg.xcmp.s2) at=$preneg
meas tran mid_dpp find dpp at=$midpos
meas tran mid_dpn find dpn at=$midneg
meas tran mid_vmp find v(xpos.xcmp.vm) at=$midpos
meas tran mid_vmn find v(xneg.xcmp.vm) at=$midneg
meas tran mid_ddp find ddp at=$midpos
meas tran mid_ddn find ddn at=$midneg
meas tran enb_ipp find ipp at=$atenbpos
meas tran enb_ipn find ipn at=$atenbneg
set atippos = $&tippos
set atipneg = $&tipneg
meas tran end_ipp find ipp at=$atippos
meas tran end_ipn find ipn at=$atipneg
meas tran lat_ipp find ipp at=$latpos
meas tran lat_ipn find ipn at=$latneg
meas tran lat_dip find dip at=$latpos
meas tran lat_din find din at=$latneg
meas tran lat_abp find abp at=$latpos
meas tran lat_abn find abn at=$latneg
meas tran tail0 find v(xpos.xcmp.t0) at=$atckpos
meas tran tail1 find v(xpos.xcmp.t1) at=$atckpos
meas tran tail2 find v(xpos.xcmp.t2) at=$atckpos

let pre_dp = (pre_dpp + pre_dpn)/2
let pre_s0 = (pre_s0p + pre_s0n)/2
let pre_s1 = (pre_s1p + pre_s1n)/2
let pre_s2 = (pre_s2p + pre_s2n)/2
let mid_dp = (mid_dpp + mid_dpn)/2
let mid_vm = (mid_vmp + mid_vmn)/2
let latch_ip = (lat_ipp + lat_ipn)/2
let latch_ab = (lat_abp + lat_abn)/2
let residue = v(tppos)[0] - v(tnpos)[0]

* magnitudes, since DP - DN falls for a positive residue
let gain_mid = abs((mid_ddp - mid_ddn)/(2*residue))
let gain_latch = abs((lat_dip - lat_din)/(2*residue))
print tail0 tail1 tail2 pre_dp mid_dp latch_ip gain_mid gain_latch

* ------------------------------------------------------------------------------
* Energy
* ------------------------------------------------------------------------------
* decisions 16 to 20 of each copy, CLKC rise to CLKC rise
meas tran t16pos when v(clkcpos)=$vh rise=16
meas tran t21pos when v(clkcpos)=$vh rise=21
meas tran t16neg when v(clkcneg)=$vh rise=16
meas tran t21neg when v(clkcneg)=$vh rise=21
set from16pos = $&t16pos
set to21pos = $&t21pos
set from16neg = $&t16neg
set to21neg = $&t21neg
let ipos = -i(vddpos)
let ineg = -i(vddneg)
meas tran qpos integ ipos from=$from16pos to=$to21pos
meas tran qneg integ ineg from=$from16neg to=$to21neg
let e_pj = (qpos + qneg)*v(vdrv)[0]/10*1e12
print e_pj

* Vectors of the transient plot are read in the .noise plots below through
* these variables.
set twpre = $&tw_pre
set twmid = $&tw_mid
set twlatch = $&tw_latch
set gmid = $&gain_mid
set glatch = $&gain_latch

* ------------------------------------------------------------------------------
* Frozen preamplifier
* ------------------------------------------------------------------------------
* Nodes that a stage does not drive keep the levels of the nearest stage.
alter vdp dc = pre_dp
alter vdn dc = pre_dp
alter vs0 dc = pre_s0
alter vs1 dc = pre_s1
alter vs2 dc = pre_s2
alter vvm dc = mid_vm
alter vip dc = latch_ip
alter vin dc = latch_ip
alter va dc = latch_ab
alter vb dc = latch_ab

* A failed operating point would pass silently into .noise, so the held
* currents are printed for each stage.
op
let op_pre_dp_ua = i(vdp)*1e6
let op_pre_dn_ua = i(vdn)*1e6
let op_pre_tail_ua = -(i(vs0) + i(vs1) + i(vs2))*1e6
print op_pre_dp_ua op_pre_dn_ua op_pre_tail_ua

* The transient's save list would leave .noise with nothing to save.
delete all
noise v(outpre) vacpre dec 20 1k 100g
setplot previous
let x = pi*frequency*$twpre
let density = inoise_spectrum^2*(sin(x)/x)^2
let last = length(frequency) - 1
let total = mean((density[1,last] + density[0,last-1])*(frequency[1,last] - frequency[0,last-1]))*last/2
let noise_pre = sqrt(total)*1e6
set vnpre = $&noise_pre

* ------------------------------------------------------------------------------
* Reset of DP, DN, IP and IN
* ------------------------------------------------------------------------------
* Each reset switch leaves its node's kT/C when CLKC rises, which the stage
* after it reads as an offset of that decision. The differential output noise
* in reset, integrated over all frequencies, is that kT/C. ngspice gives the
* integral as an rms voltage.
noise v(xrs.xcmp.dp,xrs.xcmp.dn) vacrst dec 20 1k 100g
let reset_dp = onoise_total*1e6
set vnrstdp = $&reset_dp
noise v(xrs.xcmp.ip,xrs.xcmp.in) vacrst dec 20 1k 100g
let reset_ip = onoise_total*1e6
set vnrstip = $&reset_ip

* ------------------------------------------------------------------------------
* Frozen middle stage
* ------------------------------------------------------------------------------
* VM still charges through XMH in the window, so neither its level halfway
* through nor its settled level gives the pair's current over the window. VM
* is set where the frozen pair draws the window's average, the charge that
* IP's capacitance takes from the enable to the hand-over divided by the
* window.
setplot tran1
alter vdp dc = mid_dp
alter vdn dc = mid_dp
alter vacpre acmag = 0
alter vip acmag = 1
ac lin 1 100meg 100meg
let cap = -imag(i(vip))/(2*pi*frequency)
set capv = $&cap
alter vip acmag = 0

setplot tran1
let current = $capv*((end_ipp + end_ipn) - (enb_ipp + enb_ipn))/2/tw_mid
set currentv = $&current
let start = mid_dp
let stop = v(vdrv)[0]
set startv = $&start
set stopv = $&stop
dc vvm $startv $stopv 2m
meas dc vm_level when i(vip)=$currentv
alter vvm dc = vm_level
alter vacmid acmag = 1
op
let op_mid_cap_ff = $capv*1e15
let op_mid_target_ua = $currentv*1e6
let op_mid_ip_ua = i(vip)*1e6
let op_mid_in_ua = i(vin)*1e6
print op_mid_cap_ff op_mid_target_ua op_mid_ip_ua op_mid_in_ua

noise v(outmid) vacmid dec 20 1k 100g
setplot previous
let x = pi*frequency*$twmid
let density = inoise_spectrum^2*(sin(x)/x)^2
let last = length(frequency) - 1
let total = mean((density[1,last] + density[0,last-1])*(frequency[1,last] - frequency[0,last-1]))*last/2
let noise_mid = sqrt(total)*1e6
set vnmid = $&noise_mid

* ------------------------------------------------------------------------------
* Frozen latch input pair
* ------------------------------------------------------------------------------
* In the transient X and Y are still above B and A here, so XL3 and XL4 are
* off and the pair discharges X and Y. Frozen, the pair's current passes XL3
* and XL4 to the held A and B.
setplot tran1
alter vip dc = latch_ip
alter vin dc = latch_ip
alter vacmid acmag = 0
alter vaclatch acmag = 1
op
let op_latch_a_ua = i(va)*1e6
let op_latch_b_ua = i(vb)*1e6
print op_latch_a_ua op_latch_b_ua

noise v(outlatch) vaclatch dec 20 1k 100g
setplot previous
let x = pi*frequency*$twlatch
let density = inoise_spectrum^2*(sin(x)/x)^2
let last = length(frequency) - 1
let total = mean((density[1,last] + density[0,last-1])*(frequency[1,last] - frequency[0,last-1]))*last/2
let noise_latch = sqrt(total)*1e6
set vnlatch = $&noise_latch

* ------------------------------------------------------------------------------
* Referred to the residue
* ------------------------------------------------------------------------------
* Not counted: the precharge of A, B, X and Y, which the latch pair's own
* gain divides as well.
let vn_pre_uv = $vnpre
let vn_dp_reset_own_uv = $vnrstdp
let vn_mid_own_uv = $vnmid
let vn_ip_reset_own_uv = $vnrstip
let vn_latch_own_uv = $vnlatch
let vn_dp_reset_uv = vn_dp_reset_own_uv/$gmid
let vn_mid_uv = vn_mid_own_uv/$gmid
let vn_ip_reset_uv = vn_ip_reset_own_uv/$glatch
let vn_latch_uv = vn_latch_own_uv/$glatch
let vn_uv = sqrt(vn_pre_uv^2 + vn_dp_reset_uv^2 + vn_mid_uv^2 + vn_ip_reset_uv^2 + vn_latch_uv^2)
print vn_dp_reset_own_uv vn_mid_own_uv vn_ip_reset_own_uv vn_latch_own_uv
print vn_pre_uv vn_dp_reset_uv vn_mid_uv vn_ip_reset_uv vn_latch_uv vn_uv
.endc
.end
