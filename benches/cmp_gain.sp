LEONS comparator path gains
* ------------------------------------------------------------------------------
* cmp_gain.sp  path-gain ratios g1 and g2 from trip points
* ------------------------------------------------------------------------------
* Each trip point is found by bisection on the residue (TOPP - TOPN), one
* clocked decision from reset per step. Steps of both signs on V1 (and on V2)
* cancel the comparator offset: g1 = (trip(-s1) - trip(+s1)) / (2 s1).
* The steps keep the residue at the trip near 9 mV, well inside the linear
* range of pairs in weak inversion (about 2 n kT/q).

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
v2p s2p 0 {vcm}
v2n s2n 0 {vcm}
* Each top plate sees a MIM sized so that, with the core, it has the converter's
* top-plate capacitance in a conversion (990 fF at tt_1v80_27, CDAC, sampling
* switches and wiring estimates included). The kick from the comparator's common
* source divides over it, so g2 depends on it. V1 and V2 see their own C1, C2.
* The 1 Mohm paths only set the DC level, so every input floats during a
* decision, as in the converter.
xctp topp tps sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xctn topn tns sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
rtp tps topp 1meg
rtn tns topn 1meg
r1p s1p v1p 1meg
r1n s1n v1n 1meg
r2p s2p v2p 1meg
r2n s2n v2n 1meg

* ------------------------------------------------------------------------------
* Controls from kit cells
* ------------------------------------------------------------------------------
* S1, S2, RST and FORCE low, CLKC rises once at about 2.3 ns
xlo  vdrv 0 0 vdrv vdrv lo sky130_fd_sc_hd__inv_2
vclk ck 0 pulse({vdd} 0 2n 0.2n 0.2n 40n 80n)
rclk ck ckr 1k
xclk ckr 0 0 vdrv vdrv clkc sky130_fd_sc_hd__inv_2

xdut vdd 0 vcm topp topn v1p v1n v2p v2n lo lo lo clkc lo outp outn rdy leons_core

* ------------------------------------------------------------------------------
* Next-stage loads
* ------------------------------------------------------------------------------
xbp outp 0 0 vdrv vdrv bp sky130_fd_sc_hd__buf_1
xbn outn 0 0 vdrv vdrv bn sky130_fd_sc_hd__buf_1
xbr rdy  0 0 vdrv vdrv br sky130_fd_sc_hd__buf_1

.control
op
let common = v(vcm)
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
  let value = $vc + $d1/2
  alter v1p dc = $&value
  let value = $vc - $d1/2
  alter v1n dc = $&value
  let value = $vc + $d2/2
  alter v2p dc = $&value
  let value = $vc - $d2/2
  alter v2n dc = $&value

  set lo = -0.15
  set hi = 0.15
  repeat 14
    let middle = ($lo + $hi)/2
    set mid = $&middle
    let value = $vc + $mid/2
    alter vtp dc = $&value
    let value = $vc - $mid/2
    alter vtn dc = $&value
    tran 20p 14n
    meas tran out find v(outp) at=13.5n
    meas tran done find v(rdy) at=13.5n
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
let g1 = ($trip2 - $trip1)/(2*$sa)
let g2 = ($trip4 - $trip3)/(2*$sb)
let offset_mv = -($trip1 + $trip2)/2*1e3
print g1 g2 offset_mv
if $undecided > 0
  echo "Error: $undecided decisions did not complete"
end
.endc
.end
