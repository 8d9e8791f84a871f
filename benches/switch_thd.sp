Hilweigh sampling switch THD at 0.99 MHz, -1 dBFS
* =============================================================================
* switch_thd.sp -- coherent held-sample record of the sampler
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------

Vdda      vdda        0          {vdd}
Vddd      vddd        0          {vddd}
Vsampler  vdda        vdda_sampler 0
Vrefp     vrefp_src   0          1.5
Vcm       vcm_src     0          0.9
Vrefn     vrefn_src   0          0.3
Rrefp     vrefp_src   vrefp      10
Rcm       vcm_src     vcm        10
Rrefn     vrefn_src   vrefn      10

* -----------------------------------------------------------------------------
* Input, 99 cycles in 200 samples at 2 MS/s
* -----------------------------------------------------------------------------

.param fin       = 0.99meg
.param amplitude = 0.44548
Vinp      inp_src     0          sin(0.9 {amplitude}  {fin})
Vinn      inn_src     0          sin(0.9 {-amplitude} {fin})
Rinp      inp_src     vinp       50
Rinn      inn_src     vinn       50

* -----------------------------------------------------------------------------
* Track and reset, 2 T high in every 14 T
* -----------------------------------------------------------------------------

* One period of the 28 MHz master clock. Track falls at 14 periods, 500 ns,
* and every 500 ns after it, plus the buffer delay.
.param period = {1/28meg}
Vtrack    track_src   0          pulse(0 {vddd} {12*period-100p} 200p 200p {2*period-200p} {14*period})
Vlow      low_src     0          0
Rtrack    track_src   track_in   50
Rlow      low_src     low_in     50
Xbtrack   track_in    0 0 vddd vddd track    sky130_fd_sc_hd__buf_2
Xbrst     track_in    0 0 vddd vddd rst      sky130_fd_sc_hd__buf_2
Xblow     low_in      0 0 vddd vddd low      sky130_fd_sc_hd__buf_2
Cwtrack   track       0          8f          $ estimate: 80 um to both sampler sides
Cwrst     rst         0          8f          $ estimate: 80 um to both LSB resets

* -----------------------------------------------------------------------------
* Sampler and its DAC load, bottom plates at vcm
* -----------------------------------------------------------------------------

Xdut      vinp vinn topp topn track vdda_sampler 0 hilweigh_sampler
Xcdac     topp topn
+         vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+         low low low low low low low low low low low
+         vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+         low low low low low low low low low low low
+         low low low low low low low low low low low
+         rst vrefp vcm vrefn vdda 0 hilweigh_cdac
Cwtopp    topp        0          5f          $ estimate: 50 um sampler to comparator
Cwtopn    topn        0          5f          $ estimate: 50 um sampler to comparator

* -----------------------------------------------------------------------------
* Held differential top plate, 5 ns after each sampling instant
* -----------------------------------------------------------------------------

.save v(topp) v(topn) v(vdda) i(vsampler)
* The DAC's static drivers set the cost of each step. KLU and device bypass
* cut the run time by about a quarter, and neither bypass nor a 50 ns step limit
* moved the THD by more than 0.02 dB against a 1 ns limit on a 1 pF load.
.option klu bypass=1
.tran 1n 100.6u 0 50n

.control
run
meas tran supply_current avg i(vsampler) from=500n to=100.5u
meas tran supply_voltage avg v(vdda) from=500n to=100.5u
let power = supply_current * supply_voltage * 1e6
echo sampler_power_uw = $&power

* The first conversion is left out. The record is read on a 1 ns grid, so
* sample k is held at index (k + 2) x 500 + 5, and a run that ended early has
* no such index and stops here.
linearize v(topp) v(topn)
let held = vector(200) * 0 + 10
let k = 0
while k < 200
  let at = (k + 2) * 500 + 5
  let held[k] = v(topp)[at] - v(topn)[at]
  let k = k + 1
end

setplot new
let conversion = vector(200)
let held = tran2.held
setscale conversion
wrdata held.txt held
.endc

.end
