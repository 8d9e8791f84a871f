hilweigh_comparator input-referred noise
* =============================================================================
* comparator_noise.sp -- comparator input-referred noise from .noise
* =============================================================================

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so this is an estimate. A transient finds the decision instant,
* where the mean of the latch nodes has risen to 0.4 V and the cross-coupled
* NMOS begin to regenerate, and the integration time T from the clock edge to
* it. The preamplifier's integrating nodes are then held at their voltages of
* that instant, so .noise sees the input pair and tail biased as they are
* when the decision is taken. Their noise currents integrate for T, which is
* a brick-wall bandwidth of 1/(2T), so the input-referred density is
* integrated from 1 kHz to 1/(2T). The latch's own noise reaches the input
* divided by the preamplifier's gain (about 11) and is left out.

* =============================================================================
* Supplies and references
* =============================================================================

Vdda   vdda   0  {vdd}
Vddd   vddd   0  {vddd}
Vssd   vssd   0  0
Vcm    vcm_s  0  0.9
Rcm    vcm_s  vcm  10

* =============================================================================
* Clock held high
* =============================================================================

Vclk   clk_s  0  dc {vddd} pulse(0 {vddd} 1n 200p 200p 10n 20n)
Rclk   clk_s  clk_m  50
Ven    en_s   0  {vddd}
Ren    en_s   en_i   50
Xben   en_i   vssd vssd vddd vddd en  sky130_fd_sc_hd__buf_2
Xgate  clk_m  en   vssd vssd vddd vddd clk  sky130_fd_sc_hd__and2_1

* =============================================================================
* Inputs
* =============================================================================

Vdm    inp_s  vcm  dc 0 ac 1
Rinp   inp_s  inp  50
Rinn   vcm    inn  50

* DAC top plates, about 129 units
Ctopp  inp    0  1.3p
Ctopn  inn    0  1.3p

* =============================================================================
* Comparator and its loads
* =============================================================================

Xdut   inp inn clk outp outn q qb valid vdda 0  hilweigh_comparator

Xregp  vclk outp vddd vssd vssd vddd vddd rqp  sky130_fd_sc_hd__dfrtp_1
Xregn  vclk outn vddd vssd vssd vddd vddd rqn  sky130_fd_sc_hd__dfrtp_1
Xvbuf  valid    vssd vssd vddd vddd vclk       sky130_fd_sc_hd__clkbuf_4

* 22 more register clock pins and the clock wire, estimate
Cvclk  vclk   0  80f

* =============================================================================
* Decision-instant hold
* =============================================================================

* The holds are open (1 Tohm) in the transient and closed (1 mohm) for .noise.
* The sense source gives the difference of the two sides' hold currents.
Vhip   hip    0  0
Vhin   hin    0  0
Rhip   hip    xdut.integp  1e12  noisy=0
Rhin   hin    xdut.integn  1e12  noisy=0
Bsense sense  0  v = 1e3*(i(vhip) - i(vhin))

* With mismatch (sample 5 at ss_hot) the held operating point still fell back
* to a transient one, and the density then read volts. A 1 Tohm shunt from
* every node to ground lets it converge and moved the integration time by
* 0.04 %. Seven of 20 samples of the fast process at 1.8 V and 27 C needed
* more gmin steps and a gmin of 100 pS as well (below).
.options rshunt=1e12

* =============================================================================
* Run
* =============================================================================

.control
save clk vdda xdut.integp xdut.integn xdut.latchp xdut.latchn

* decision instant
tran 2p 6n 0 2p
let supply     = v(vdda)[0]
let half       = supply/2
let latch_mean = (v(xdut.latchp) + v(xdut.latchn))/2
meas tran clock_edge when v(clk)=$&half rise=1
meas tran decision   when latch_mean=0.4 rise=1
meas tran hold_ip    find v(xdut.integp) at=$&decision
meas tran hold_in    find v(xdut.integn) at=$&decision
let integration_ps = 1e12*(decision - clock_edge)
let bandwidth      = 1/(2*(decision - clock_edge))
print integration_ps

* hold and noise
alter vhip dc = $&hold_ip
alter vhin dc = $&hold_in
alter rhip = 1m
alter rhin = 1m

* The held operating point needs more Newton steps than the default at
* ff_hot, and without them it falls back to a transient one.
option itl1=5000 gminsteps=100 srcsteps=100 gmin=1e-10
delete all
noise v(sense) vdm dec 20 1k $&bandwidth

* ngspice's inoise_total disagreed with its own spectrum by three orders of
* magnitude in this deck, so the post script integrates the density.
setplot noise1
wrdata noise_density.txt inoise_spectrum
.endc
.end
