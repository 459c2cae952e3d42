LEONS comparator path gains
* ------------------------------------------------------------------------------
* cmp_gain.sp  path-gain ratios g1 and g2 from trip points
* ------------------------------------------------------------------------------
* Each trip point is found by bisection on the residue (TOPP - TOPN), one
* clocked decision per step. Steps of both signs on V1 (and on V2) cancel the
* comparator offset: g1 = (trip(-s1) - trip(+s1)) / (2 s1). The steps keep the
* residue at the trip near 9 mV, well inside the linear range of pairs in weak
* inversion (about 2 n kT/q).
*
* The comparator's tails settle over several decisions, so a first run of
* twelve decisions finds their settled levels, and every bisection step starts
* from them (.ic on the three tail nodes). Each trip point is searched within
* 15 mV of the loop's operating point in 11 steps, to 15 uV, which holds g1
* and g2 to 0.1%.

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd  vdd  0 {vdd}
vdrv vdrv 0 {vdd}
vcms vcmr 0 {vcm}
rcm  vcmr vcm 10

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
vtp tps 0 {vcm}
vtn tns 0 {vcm}
v1p s1p 0 {vcm}
v1n s1n 0 {vcm}
v2p s2p 0 {vcm+v2cm}
v2n s2n 0 {vcm+v2cm}
* Each top plate sees a MIM equal to what the CDAC and the sampling switches
* put on it in a conversion (932 fF at tt_1v80_27 by AC injection, against 929
* fF for this MIM), and the core adds its own load as in the converter. The
* kick from the pair sources divides over it. V1 and V2 see their own C1, C2.
* The 1 Mohm paths only set the DC level, so every input floats during a
* decision, as in the converter. ctop scales the top-plate MIM and v2cm offsets
* the common mode of V2, for the sensitivity runs outside CI.
.param ctop=1 v2cm=0
xctp topp tps sky130_fd_pr__cap_mim_m3_1 w={21.4*sqrt(ctop)} l={21.4*sqrt(ctop)}
xctn topn tns sky130_fd_pr__cap_mim_m3_1 w={21.4*sqrt(ctop)} l={21.4*sqrt(ctop)}
rtp tps topp 1meg
rtn tns topn 1meg
r1p s1p v1p 1meg
r1n s1n v1n 1meg
r2p s2p v2p 1meg
r2n s2n v2n 1meg

* ------------------------------------------------------------------------------
* Controls from kit cells
* ------------------------------------------------------------------------------
* S1, S2, RST and FORCE low. CLKC rises every 35 ns from about 2.3 ns and
* stays high for 30 ns, since the extracted core decides in 25 ns at
* ss_1v62_m20, and low for under 5 ns, as between a conversion's decisions.
.param tper=35n
.csparam tper={tper}
xlo  vdrv 0 0 vdrv vdrv lo sky130_fd_sc_hd__inv_2
vclk ck 0 pulse({vdd} 0 2n 0.2n 0.2n {tper-5n} {tper})
rclk ck ckr 1k
xclk ckr 0 0 vdrv vdrv clkc sky130_fd_sc_hd__inv_2

xdut vdd 0 vcm topp topn v1p v1n v2p v2n lo lo lo clkc lo outp outn rdy leons_core
.param tail0=1.3 tail1=1.3 tail2=1.3
.ic v(xdut.xcmp.t0)={tail0} v(xdut.xcmp.t1)={tail1} v(xdut.xcmp.t2)={tail2}

* ------------------------------------------------------------------------------
* Next-stage loads
* ------------------------------------------------------------------------------
xbp outp 0 0 vdrv vdrv bp sky130_fd_sc_hd__buf_1
xbn outn 0 0 vdrv vdrv bn sky130_fd_sc_hd__buf_1
xbr rdy  0 0 vdrv vdrv br sky130_fd_sc_hd__buf_1

.control
op
let common = v(vcm)
let v2offset = v(s2p) - v(vcm)
set v2o = $&v2offset
let half = v(vdd)/2
set vc = $&common
set vh = $&half
let step1 = 3m
let step2 = 0.75m
set sa = $&step1
set sb = $&step2
set undecided = 0
destroy all

* ------------------------------------------------------------------------------
* Settled tails
* ------------------------------------------------------------------------------
let settled = 12*tper + 1n
set tsettled = $&settled
tran 20p $tsettled
meas tran w0 find v(xdut.xcmp.t0) at=$tsettled
meas tran w1 find v(xdut.xcmp.t1) at=$tsettled
meas tran w2 find v(xdut.xcmp.t2) at=$tsettled
print w0 w1 w2

* Each bisection step ends 6 ns after RDY of the last settled decision, counted
* from the first CLKC rise, and 2.5 ns before CLKC falls at the latest. A step
* near the trip point resolves a smaller input than these decisions and
* regenerates longer: with 4 ns, one step in 57 at ss_1v62_m20 had RDY still
* rising at the read. RDY is checked at the end of every step.
meas tran tck1 when v(clkc)=$vh rise=1
meas tran tck when v(clkc)=$vh rise=12
meas tran trd when v(rdy)=$vh rise=12
let tend = tck1 + trd - tck + 6n
let tlast = tper - 2.5n
if tend > tlast
  let tend = tlast
end
let tread = tend - 0.5n
set tstop = $&tend
set tat = $&tread
alterparam tail0 = $&w0
alterparam tail1 = $&w1
alterparam tail2 = $&w2
reset
destroy all

* ------------------------------------------------------------------------------
* Operating point of the loop
* ------------------------------------------------------------------------------
* In the converter the integrators settle where r = v1 = v2 = -offset/16, so
* every pair works near its own balance. The level x0 that one differential
* voltage on TOP, V1 and V2 together must have to balance the comparator is
* found first, and the trip points are taken around it. Around the residue
* trip at V1 = V2 = 0 instead, the residue pair would carry the whole offset
* (up to 38 mV with mismatch), where its gm is compressed by 5% at ss_1v62_m20.
set lo = -0.05
set hi = 0.05
repeat 12
  let middle = ($lo + $hi)/2
  set mid = $&middle
  let value = $vc + $mid/2
  alter vtp dc = $&value
  alter v1p dc = $&value
  let value = $vc - $mid/2
  alter vtn dc = $&value
  alter v1n dc = $&value
  let value = $vc + $v2o + $mid/2
  alter v2p dc = $&value
  let value = $vc + $v2o - $mid/2
  alter v2n dc = $&value
  tran 20p $tstop
  meas tran out find v(outp) at=$tat
  meas tran done find v(rdy) at=$tat
  if done < $vh
    let count = $undecided + 1
    set undecided = $&count
  end
  if out > $vh
    set hi = $mid
  else
    set lo = $mid
  end
  destroy all
end
let x0 = ($lo + $hi)/2
set base = $&x0

* ------------------------------------------------------------------------------
* Trip points, cases: +s1, -s1 on V1, then +s2, -s2 on V2
* ------------------------------------------------------------------------------
set case = 0
foreach d1 $sa -$sa 0 0
  let next = $case + 1
  set case = $&next
  set d2 = 0
  if $case = 3
    set d2 = $sb
  end
  if $case = 4
    set d2 = -$sb
  end
  let value = $vc + ($base + $d1)/2
  alter v1p dc = $&value
  let value = $vc - ($base + $d1)/2
  alter v1n dc = $&value
  let value = $vc + $v2o + ($base + $d2)/2
  alter v2p dc = $&value
  let value = $vc + $v2o - ($base + $d2)/2
  alter v2n dc = $&value

  let bound = $base - 0.015
  set lo = $&bound
  let bound = $base + 0.015
  set hi = $&bound
  repeat 11
    let middle = ($lo + $hi)/2
    set mid = $&middle
    let value = $vc + $mid/2
    alter vtp dc = $&value
    let value = $vc - $mid/2
    alter vtn dc = $&value
    tran 20p $tstop
    meas tran out find v(outp) at=$tat
    meas tran done find v(rdy) at=$tat
    if done < $vh
      let count = $undecided + 1
      set undecided = $&count
    end
    if out > $vh
      set hi = $mid
    else
      set lo = $mid
    end
    destroy all
  end
  let trip = ($lo + $hi)/2
  set trip$case = $&trip
end

* ------------------------------------------------------------------------------
* Gains
* ------------------------------------------------------------------------------
* The offset is referred to the residue input as the loop sees it, 16 x0.
let g1 = ($trip2 - $trip1)/(2*$sa)
let g2 = ($trip4 - $trip3)/(2*$sb)
let offset_mv = -16*$base*1e3
print g1 g2 offset_mv
if $undecided > 0
  echo "Error: $undecided decisions did not complete"
end
.endc
.end
