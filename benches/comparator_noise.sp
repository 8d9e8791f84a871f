hilweigh_comparator input-referred noise
* =============================================================================
* comparator_noise.sp -- comparator input-referred noise from .noise
* =============================================================================

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so this is an estimate. A transient finds the decision instant,
* where the mean of the latch nodes has fallen 0.5 V below the supply and the
* cross-coupled PMOS begin to regenerate, and the integration time T from the
* clock edge to it. The four integrating nodes are then held at their voltages
* of that instant, so .noise sees the devices biased as they are when the
* decision is taken. Their noise currents, summed on each side, integrate for
* T, which is a brick-wall bandwidth of 1/(2T), so the input-referred density
* is integrated from 1 kHz to 1/(2T).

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
* The sense source gives the difference of the two sides' summed hold
* currents. The cross-coupled NMOS only move charge between the two nodes of
* one side, so their noise drops out of the sum.
Vhdp   hdp    0  0
Vhdn   hdn    0  0
Vhlp   hlp    0  0
Vhln   hln    0  0
Rhdp   hdp    xdut.drainp  1e12  noisy=0
Rhdn   hdn    xdut.drainn  1e12  noisy=0
Rhlp   hlp    xdut.latchp  1e12  noisy=0
Rhln   hln    xdut.latchn  1e12  noisy=0
Bsense sense  0  v = 1e3*(i(vhdp) + i(vhlp) - i(vhdn) - i(vhln))

* =============================================================================
* Run
* =============================================================================

.control
save clk vdda xdut.drainp xdut.drainn xdut.latchp xdut.latchn

* decision instant
tran 2p 3n 0 2p
let supply     = v(vdda)[0]
let half       = supply/2
let knee       = supply - 0.5
let latch_mean = (v(xdut.latchp) + v(xdut.latchn))/2
meas tran clock_edge when v(clk)=$&half rise=1
meas tran decision   when latch_mean=$&knee fall=1
meas tran hold_dp    find v(xdut.drainp) at=$&decision
meas tran hold_dn    find v(xdut.drainn) at=$&decision
meas tran hold_lp    find v(xdut.latchp) at=$&decision
meas tran hold_ln    find v(xdut.latchn) at=$&decision
let integration_ps = 1e12*(decision - clock_edge)
let bandwidth      = 1/(2*(decision - clock_edge))
print integration_ps

* hold and noise
alter vhdp dc = $&hold_dp
alter vhdn dc = $&hold_dn
alter vhlp dc = $&hold_lp
alter vhln dc = $&hold_ln
alter rhdp = 1m
alter rhdn = 1m
alter rhlp = 1m
alter rhln = 1m

* The held operating point needs more Newton steps than the default at
* ff_hot, and without them it falls back to a transient one.
option itl1=1000
delete all
noise v(sense) vdm dec 20 1k $&bandwidth

* ngspice's inoise_total disagreed with its own spectrum by three orders of
* magnitude in this deck, so the post script integrates the density.
setplot noise1
wrdata noise_density.txt inoise_spectrum
.endc
.end
