hilweigh_comparator decision sequence and timing
* =============================================================================
* comparator_sequence.sp -- comparator decision sequence, delay and power
* =============================================================================

.param period = 35.714n
.param half   = {period/2}
.param edge   = 200p
.param small  = 0.5m
.param large  = 100m

* =============================================================================
* Supplies and references
* =============================================================================

Vdda   vdda   0  {vdd}
Vddd   vddd   0  {vddd}
Vcm    vcm_s  0  0.9
Rcm    vcm_s  vcm  10

* =============================================================================
* Clock gate
* =============================================================================

Vclk   clk_s  0  pulse(0 {vddd} {half} {edge} {edge} {half-edge} {period})
Rclk   clk_s  clk_m  50
Ven    en_s   0  pulse(0 {vddd} 5n {edge} {edge} 1 2)
Ren    en_s   en_i   50
Xben   en_i   vssd vssd vddd vddd en  sky130_fd_sc_hd__buf_2
Xgate  clk_m  en   vssd vssd vddd vddd clk  sky130_fd_sc_hd__and2_1
Vssd   vssd   0  0

* =============================================================================
* Inputs
* =============================================================================

* The differential input steps in the middle of each reset phase. Decision k
* is taken at the clock edge k*period + half, so the input for it is set at
* k*period + 0.25*period. Sequence 1-0-1-0 small, 1-0 large, then 0-1 small.
Vdif   dif    0  pwl(
+ 0                     {small}
+ {1.25*period}         {small}
+ {1.25*period+edge}    {-small}
+ {2.25*period}         {-small}
+ {2.25*period+edge}    {small}
+ {3.25*period}         {small}
+ {3.25*period+edge}    {-small}
+ {4.25*period}         {-small}
+ {4.25*period+edge}    {large}
+ {5.25*period}         {large}
+ {5.25*period+edge}    {-large}
+ {6.25*period}         {-large}
+ {6.25*period+edge}    {-small}
+ {7.25*period}         {-small}
+ {7.25*period+edge}    {small} )
Bsp    inp_s  0  v = v(vcm) + v(dif)/2
Bsn    inn_s  0  v = v(vcm) - v(dif)/2
Rinp   inp_s  inp  50
Rinn   inn_s  inn  50

* DAC top plates, about 129 units
Ctopp  inp    0  1.3p
Ctopn  inn    0  1.3p

* =============================================================================
* Comparator and its loads
* =============================================================================

Xdut   inp inn clk outp outn q qb valid vdda 0  hilweigh_comparator

* Decision register D pins and the valid clock buffer of the sequencer
Xregp  vclk outp vddd vssd vssd vddd vddd rqp  sky130_fd_sc_hd__dfrtp_1
Xregn  vclk outn vddd vssd vssd vddd vddd rqn  sky130_fd_sc_hd__dfrtp_1
Xvbuf  valid    vssd vssd vddd vddd vclk       sky130_fd_sc_hd__clkbuf_4

* 22 more register clock pins and the clock wire, estimate
Cvclk  vclk   0  80f

* =============================================================================
* Run
* =============================================================================

* integration method
.options method=gear

.control
save clk inp inn outp outn valid vdda vdda#branch
tran 5p 290n 0 10p
let p_vdda = -v(vdda)*i(vdda)
let i_vdda = -i(vdda)
meas tran p_avg avg p_vdda from=35.714n to=285.714n

* Idle current from the transient, with the comparator clock still gated
* low after the operating point. A DC solution can leave a latch
* metastable, so the operating point alone would not show it.
meas tran idle_avg avg i_vdda from=2n to=17n
let idle_na = idle_avg*1e9
let energy_pj = p_avg*35.714n*1e12
let power_uw  = energy_pj*24e6*1e-6
print energy_pj power_uw idle_na
set wr_singlescale
set wr_vecnames
wrdata comparator_sequence.txt v(clk) v(inp,inn) v(outp) v(outn) v(valid) v(vdda)
.endc
.end
