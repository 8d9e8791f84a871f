hilweigh_comparator decisions on floating top plates
* =============================================================================
* comparator_floating.sp -- comparator on floating top plates after large moves
* =============================================================================

.param period = 35.714n
.param half   = {period/2}
.param edge   = 200p
.param move   = 1n
.param cycle  = {4*period}

* =============================================================================
* Supplies and references
* =============================================================================

Vdda    vdda    0  {vdd}
Vddd    vddd    0  {vddd}
Vssd    vssd    0  0
Vcm     vcm_s   0  0.9
Rcm     vcm_s   vcm  10

* =============================================================================
* Clock gate
* =============================================================================

* The enable rises in the low phase ahead of the third period of each
* cycle and falls after the fourth, so each cycle holds two decisions.
Vclk    clk_s   0  pulse(0 {vddd} {half} {edge} {edge} {half-edge} {period})
Rclk    clk_s   clk_m  50
Ven     en_s    0  pulse(0 {vddd} {2.2*period} {edge} {edge} {1.9*period-edge} {cycle})
Ren     en_s    en_i   50
Xben    en_i    vssd vssd vddd vddd en  sky130_fd_sc_hd__buf_2
Xgate   clk_m   en   vssd vssd vddd vddd clk  sky130_fd_sc_hd__and2_1

* =============================================================================
* Sampled input
* =============================================================================

* Cycle k tracks -s*move + r, then moves the large capacitors by s so that
* the residue r (0.5 mV, either sign) is left on the floating top plates.
* s and r per cycle: (+,+) (+,-) (-,+) (-,-) (+,-) (-,+).
Vsign   sign    0  pwl(0 1 {2*cycle+0.15*period} 1 {2*cycle+0.15*period+edge} -1
+                      {4*cycle+0.15*period} -1 {4*cycle+0.15*period+edge} 1
+                      {5*cycle+0.15*period} 1 {5*cycle+0.15*period+edge} -1)
Vresid  resid   0  pwl(0 0.5m {cycle+0.15*period} 0.5m {cycle+0.15*period+edge} -0.5m
+                      {2*cycle+0.15*period} -0.5m {2*cycle+0.15*period+edge} 0.5m
+                      {3*cycle+0.15*period} 0.5m {3*cycle+0.15*period+edge} -0.5m
+                      {5*cycle+0.15*period} -0.5m {5*cycle+0.15*period+edge} 0.5m)
Vmove   movedc  0  0.392
Bsp     inp_s   0  v = v(vcm) + (v(resid) - v(sign)*v(movedc))/2
Bsn     inn_s   0  v = v(vcm) - (v(resid) - v(sign)*v(movedc))/2
Rinp    inp_s   inp  50
Rinn    inn_s   inn  50

* Sampling transmission gates, tracking for most of the first two periods.
* They are wide so that each sample settles to a few uV of the ~0.8 V step
* between cycles at ss_cold, which leaves one correction for all cycles.
Vtrk    trk_s   0  pulse(0 {vdd} {0.2*period} {edge} {edge} {1.7*period-edge} {cycle})
Vtrkb   trkb_s  0  pulse({vdd} 0 {0.2*period} {edge} {edge} {1.7*period-edge} {cycle})
Rtrk    trk_s   trk   50
Rtrkb   trkb_s  trkb  50
Xswpn   inp     trk   topp  0     sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8  as=5.8  pd=40.58 ps=40.58
Xswpp   inp     trkb  topp  vdda  sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xswnn   inn     trk   topn  0     sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8  as=5.8  pd=40.58 ps=40.58
Xswnp   inn     trkb  topn  vdda  sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* =============================================================================
* Top plates
* =============================================================================

* 44 units move (C11), 85 units stay on vcm, 6 units of wire to ground.
* Bottom plates move by 0.6 V, to vrefp or vrefn, in 1 ns after track ends,
* and return to vcm once the next track has begun.
Vmovew  movew   0  pulse(0 1 {2*period} {move} {move} {2.3*period} {cycle})
Bbotp   botp_s  0  v = v(vcm) + 0.6*v(sign)*v(movew)
Bbotn   botn_s  0  v = v(vcm) - 0.6*v(sign)*v(movew)
Rbotp   botp_s  botp  10
Rbotn   botn_s  botn  10
Xmovep  topp    botp  sky130_fd_pr__cap_mim_m3_1 w=14.11 l=14.11
Xmoven  topn    botn  sky130_fd_pr__cap_mim_m3_1 w=14.11 l=14.11
Xrestp  topp    vcm   sky130_fd_pr__cap_mim_m3_1 w=19.67 l=19.67
Xrestn  topn    vcm   sky130_fd_pr__cap_mim_m3_1 w=19.67 l=19.67
Cparp   topp    0  55f
Cparn   topn    0  55f

* =============================================================================
* Comparator and the core's buffers behind it
* =============================================================================

Xdut    topp topn clk outp outn q qb valid vdda 0  hilweigh_comparator
Xbdata  outp    vssd vssd vddd vddd data   sky130_fd_sc_hd__buf_2
Xbdatan outn    vssd vssd vddd vddd datan  sky130_fd_sc_hd__buf_2
Xbvalid valid   vssd vssd vddd vddd vclk   sky130_fd_sc_hd__clkbuf_4
Cdata   data    0  40f
Cdatan  datan   0  40f
Cvclk   vclk    0  60f

.options method=gear

* =============================================================================
* Run
* =============================================================================

.control
set wr_singlescale
set wr_vecnames
save clk topp topn outp outn vdda

* Two calibration passes. The sampled move is corrected by the residue left
* at each first decision instant, so that the capacitor ratio at this corner
* drops out, and the second pass removes what the sampler's gain of about
* 0.99 leaves of the first correction. The comparator is clocked in every
* pass, because its preamplifier tail, recovering through the input pair
* after each decision, moves the held top plates by up to 0.2 mV at ff_hot.
let move = 0.392
repeat 2
  alter vmove dc = $&move
  tran 1.7857n 864.28n
  linearize v(topp) v(topn)
  let k = 0
  while k < 6
    let index   = (4*k + 2)*20 + 9
    let residue = v(topp)[index] - v(topn)[index]
    let wanted  = 0.5m
    if k eq 1 or k eq 3 or k eq 4
      let wanted = -0.5m
    end
    let sign    = 1
    if k eq 2 or k eq 3 or k eq 5
      let sign  = -1
    end
    let move    = move + sign*(residue - wanted)/6
    let k       = k + 1
  end
end
print move

* decisions
alter vmove dc = $&move
tran 1.7857n 864.28n
wrdata comparator_floating.txt v(clk) v(topp) v(topn) v(outp) v(outn) v(vdda)
.endc
.end
