* =============================================================================
* hilweigh_comparator.sp -- StrongARM comparator with SR latch
* =============================================================================

.subckt hilweigh_comparator inp inn clk outp outn q qb valid vdda vssa

* -----------------------------------------------------------------------------
* StrongARM latch
* -----------------------------------------------------------------------------

* inp above inn discharges latchp first, so outp rises. The input pair is
* kept small because the top plates float during a conversion. Each um of
* input width kicked about 0.4 mV into them against the residue before the
* latch fired, and at 20 um that flipped decisions of the binary tail with
* residues up to 3.5 mV.
Xtail   tail    clk     vssa    vssa  sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ limits current, 0.26 ns integration at ss_hot
Xinp    drainp  inp     tail    vssa  sky130_fd_pr__nfet_01v8 w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ kickback against noise, see above
Xinn    drainn  inn     tail    vssa  sky130_fd_pr__nfet_01v8 w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ kickback against noise, see above
Xcnp    latchp  latchn  drainp  vssa  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ regeneration, light on latch nodes
Xcnn    latchn  latchp  drainn  vssa  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ regeneration, light on latch nodes
Xcpp    latchp  latchn  vdda    vdda  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ regeneration, matches cross NMOS
Xcpn    latchn  latchp  vdda    vdda  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ regeneration, matches cross NMOS
Xrlp    latchp  clk     vdda    vdda  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  $ precharge well inside the half period
Xrln    latchn  clk     vdda    vdda  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  $ precharge well inside the half period
Xrdp    drainp  clk     vdda    vdda  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ clears drain memory between decisions
Xrdn    drainn  clk     vdda    vdda  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ clears drain memory between decisions

* -----------------------------------------------------------------------------
* Output pair
* -----------------------------------------------------------------------------

Xbpp    outp    latchp  vdda    vdda  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  $ drives a D pin and 10 fF wire
Xbpn    outp    latchp  vssa    vssa  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ holds outp low in reset
Xbnp    outn    latchn  vdda    vdda  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  $ drives a D pin and 10 fF wire
Xbnn    outn    latchn  vssa    vssa  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ holds outn low in reset

* -----------------------------------------------------------------------------
* Valid detector
* -----------------------------------------------------------------------------

* valid is outp OR outn, delayed by three inverters so that the pair leads
* valid by more than the decision register's setup time at ff_hot.
Xvp1    either  outp    vdda    vdda  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ series pair, reset edge only
Xvp2    pending outn    either  vdda  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ series pair, reset edge only
Xvn1    pending outp    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ small load on the output pair
Xvn2    pending outn    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ small load on the output pair
Xd1p    delay1  pending vdda    vdda  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ lead delay
Xd1n    delay1  pending vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ lead delay
Xd2p    delay2  delay1  vdda    vdda  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ lead delay
Xd2n    delay2  delay1  vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ lead delay
Xvip    valid   delay2  vdda    vdda  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ drives a clkbuf_4 pin and 20 fF wire
Xvin    valid   delay2  vssa    vssa  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ drives a clkbuf_4 pin and 20 fF wire

* -----------------------------------------------------------------------------
* SR latch
* -----------------------------------------------------------------------------

* The latch hangs on the buffered pair, not on the latch nodes, because its
* state-dependent input load on latchp and latchn gave the StrongARM memory.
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
Xqbn1   qb      resetb  qbstack vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ series pair, twice the pull-up
Xqbn2   qbstack q       vssa    vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ series pair, twice the pull-up

* -----------------------------------------------------------------------------
* Wire estimates
* -----------------------------------------------------------------------------

Cwoutp  outp    vssa    10f   $ estimate, route to the sequencer D pin
Cwoutn  outn    vssa    10f   $ estimate, route to the sequencer D pin
Cwvalid valid   vssa    20f   $ estimate, route to the valid clock buffer
Cwq     q       vssa    5f    $ estimate, route to the macro edge
Cwqb    qb      vssa    5f    $ estimate, route to the macro edge

.ends hilweigh_comparator
