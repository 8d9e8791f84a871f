* =============================================================================
* hilweigh_comparator.sp -- double-tail comparator with SR latch
* =============================================================================

.subckt hilweigh_comparator inp inn clk outp outn q qb valid vdda vssa

* -----------------------------------------------------------------------------
* Dynamic preamplifier
* -----------------------------------------------------------------------------

* inp above inn discharges integp first. The latch fires once the integrating
* nodes have fallen near the hold devices' threshold, so the preamplifier's
* gain ahead of the latch is about gm/I times that fall, whatever the speed.
* The top plates float during a conversion, so the input pair stays narrow
* (each um of width kicks charge into them) and gains its match from length.
Xtail1  tail    clk     vssa    vssa  sky130_fd_pr__nfet_01v8 w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ weak, low overdrive on the pair for gain
Xinp    integp  inp     tail    vssa  sky130_fd_pr__nfet_01v8 w=3   l=0.5  ad=0.87  as=0.87  pd=6.58  ps=6.58  $ long for match and gm/I, narrow against kickback
Xinn    integn  inn     tail    vssa  sky130_fd_pr__nfet_01v8 w=3   l=0.5  ad=0.87  as=0.87  pd=6.58  ps=6.58  $ long for match and gm/I, narrow against kickback
Xrip    integp  clk     vdda    vdda  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ precharge well inside the half period
Xrin    integn  clk     vdda    vdda  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ precharge well inside the half period

* -----------------------------------------------------------------------------
* Latch
* -----------------------------------------------------------------------------

* Both latch nodes are held low in reset by the hold devices and rise from
* the second tail once the clock has risen, so the latch draws no current
* when idle.
Xckp    clkb    clk     vdda    vdda  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ second tail gate, delay harmless
Xckn    clkb    clk     vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ second tail gate, delay harmless
Xtail2  ltail   clkb    vdda    vdda  sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ strong, keeps ltail near the supply
Xlpp    latchp  latchn  ltail   vdda  sky130_fd_pr__pfet_01v8 w=2   l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ high overdrive, small share and drift
Xlpn    latchn  latchp  ltail   vdda  sky130_fd_pr__pfet_01v8 w=2   l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ high overdrive, small share and drift
Xlnp    latchp  latchn  vssa    vssa  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ regeneration, share near zero
Xlnn    latchn  latchp  vssa    vssa  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ regeneration, share near zero
Xhp     latchp  integp  vssa    vssa  sky130_fd_pr__nfet_01v8 w=6   l=0.5  ad=1.74  as=1.74  pd=12.58 ps=12.58 $ latch input, wide for gm and match
Xhn     latchn  integn  vssa    vssa  sky130_fd_pr__nfet_01v8 w=6   l=0.5  ad=1.74  as=1.74  pd=12.58 ps=12.58 $ latch input, wide for gm and match

* -----------------------------------------------------------------------------
* Output pair
* -----------------------------------------------------------------------------

Xapp    risep   latchp  vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, equal load on both latch nodes
Xapn    risep   latchp  vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, equal load on both latch nodes
Xanp    risen   latchn  vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, equal load on both latch nodes
Xann    risen   latchn  vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, equal load on both latch nodes
Xbpp    outp    risep   vdda    vdda  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ drives a buffer pin and 10 fF wire
Xbpn    outp    risep   vssa    vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ holds outp low in reset
Xbnp    outn    risen   vdda    vdda  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ drives a buffer pin and 10 fF wire
Xbnn    outn    risen   vssa    vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ holds outn low in reset

* -----------------------------------------------------------------------------
* Valid detector
* -----------------------------------------------------------------------------

* valid is outp OR outn, delayed so that the output pair leads it by more
* than the decision registers' data path and setup at every corner. The
* delay sits in two long devices that act on the rising edge of valid alone,
* so valid still falls within a few gate delays of the clock's fall.
Xvp1    either  outp    vdda    vdda  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ series pair, reset edge only
Xvp2    pending outn    either  vdda  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ series pair, reset edge only
Xvn1    pending outp    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ small load on the output pair
Xvn2    pending outn    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ small load on the output pair
Xd1p    delay1  pending vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=1.2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the lead on the rise of delay1
Xd1n    delay1  pending vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, fast reset edge
Xd2p    delay2  delay1  vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, fast reset edge
Xd2n    delay2  delay1  vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=1.2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the lead on the fall of delay2
Xd3p    delay3  delay2  vdda    vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ restores the slow edge of delay2
Xd3n    delay3  delay2  vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ restores the slow edge of delay2
Xd4p    delay4  delay3  vdda    vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ drives the output inverter
Xd4n    delay4  delay3  vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ drives the output inverter
Xvip    valid   delay4  vdda    vdda  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ drives a clkbuf_4 pin and 20 fF wire
Xvin    valid   delay4  vssa    vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ drives a clkbuf_4 pin and 20 fF wire

* -----------------------------------------------------------------------------
* SR latch
* -----------------------------------------------------------------------------

* The latch hangs on the buffered pair, not on the latch nodes, because its
* state-dependent input load on the latch nodes gave the comparator memory.
* The clock clears it while low (qb high, q low), so it holds a decision from
* valid to the clock's fall and has a defined state through the macro's reset.
* Without the clear a DC operating point leaves both NAND gates metastable,
* about 10 uA each, for as long as the clock stays low.
Xssp    setb    outp    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, off the timing path
Xssn    setb    outp    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the timing path
Xsrp    resetb  outn    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, off the timing path
Xsrn    resetb  outn    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the timing path
Xqp1    q       setb    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ NAND pull-up
Xqp2    q       qb      vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ NAND pull-up
Xqn1    q       setb    qstack  vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ series pair, twice the pull-up
Xqn2    qstack  qb      vssa    vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ series pair, twice the pull-up
Xqbp1   qb      resetb  vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ NAND pull-up
Xqbp2   qb      q       vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ NAND pull-up
Xqbp3   qb      clk     vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ clear pull-up
Xqbn1   qb      resetb  qbstack vssa  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ series three, three times the pull-up
Xqbn2   qbstack q       qbclear vssa  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ series three, three times the pull-up
Xqbn3   qbclear clk     vssa    vssa  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ series three, three times the pull-up

* -----------------------------------------------------------------------------
* Wire estimates
* -----------------------------------------------------------------------------

Cwintp  integp  vssa    1f    $ estimate, preamplifier to latch input
Cwintn  integn  vssa    1f    $ estimate, preamplifier to latch input
Cwoutp  outp    vssa    10f   $ estimate, route to the sequencer D pin
Cwoutn  outn    vssa    10f   $ estimate, route to the sequencer D pin
Cwvalid valid   vssa    20f   $ estimate, route to the valid clock buffer
Cwq     q       vssa    5f    $ estimate, route to the macro edge
Cwqb    qb      vssa    5f    $ estimate, route to the macro edge

.ends hilweigh_comparator
